TOLNAR settling after a 20 ps input pulse, NR enabled
* ------------------------------------------------------------
* kick.sp  pulse response of the whole IP
* ------------------------------------------------------------
.include kit_models.inc
.param nren=1 vcc_ac=0
.include fixture.inc

vsrc src 0 dc 0 pulse(0 0.2 0.2n 5p 5p 10p 100n)
rsrc src rfin 50
rload load 0 50

.save v(src) v(load)
.control
tran 1p 4.5n
set wr_singlescale
set wr_vecnames
wrdata kick.dat v(src) v(load)
.endc
.end
