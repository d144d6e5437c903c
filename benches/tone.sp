TOLNAR transient gain of 2, 10 and 20 GHz tones
* ------------------------------------------------------------
* tone.sp  three tones through the whole IP
* ------------------------------------------------------------
.include kit_models.inc
.param nren=1 vcc_ac=0
.include fixture.inc

* -30 dBm a tone into 50 ohm
vs2 src m1 dc 0 sin(0 20m 2e9)
vs10 m1 m2 dc 0 sin(0 20m 10e9)
vs20 m2 0 dc 0 sin(0 20m 20e9)
rsrc src rfin 50
rload load 0 50

.save v(src) v(load)
.control
tran 0.5p 3n
set wr_singlescale
set wr_vecnames
wrdata tone.dat v(src) v(load)
.endc
.end
