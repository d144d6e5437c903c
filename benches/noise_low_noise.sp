TOLNAR noise figure, 1 to 22 GHz, NR disabled, from .noise
* ------------------------------------------------------------
* noise_low_noise.sp  noise figure in the low-noise mode
* ------------------------------------------------------------
.include kit_models.inc
.param nren=0 vcc_ac=0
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
noise v(load) vsrc lin 22 1e9 22e9
setplot noise1
let nf_sweep_db = 10*log10(inoise_spectrum^2/(4*1.380649e-23*$kelvin*50))
set wr_singlescale
set wr_vecnames
wrdata noise.dat nf_sweep_db

* 10 GHz is the tenth point of the 1 GHz grid.
let nf_db = nf_sweep_db[9]
print nf_db
.endc
.end
