TOLNAR S-parameters, 0.1 to 60 GHz, NR disabled
* ------------------------------------------------------------
* sparam_low_noise.sp  S-parameters in the low-noise mode
* ------------------------------------------------------------
.include kit_models.inc
.param nren=0 vcc_ac=0
.include fixture.inc

v1 rfin 0 dc 0 ac 1 portnum 1 z0 50
v2 load 0 dc 0 ac 0 portnum 2 z0 50

* measure.sparam reads sparam.dat, as for the NR-enabled deck
.control
sp lin 600 0.1e9 60e9
set wr_singlescale
set wr_vecnames
wrdata sparam.dat s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
