TOLNAR noise figure at 10 GHz from .noise
* ------------------------------------------------------------
* noise.sp  noise figure against a 50 ohm source
* ------------------------------------------------------------
.include kit_models.inc
.param nren=1 vcc_ac=0
.include fixture.inc

vsrc src 0 dc 0 ac 1
rsrc src rfin 50
* The load is noiseless, as in the definition of noise figure.
rload load 0 50 noisy=0
btemp tempc 0 v=temper
rtemp tempc 0 1meg

.control
op
let kelvin = v(tempc) + 273.15
set kelvin = "$&kelvin"
noise v(load) vsrc lin 1 10e9 10e9
setplot noise1
let nf_db = 10*log10(inoise_spectrum^2/(4*1.380649e-23*$kelvin*50))
print nf_db
.endc
.end
