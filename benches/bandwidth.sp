TOLNAR -3 dB bandwidth with NR enabled and disabled
* ------------------------------------------------------------
* bandwidth.sp  S21 to 120 GHz, NR on and off
* ------------------------------------------------------------
.include kit_models.inc
.param nren=1 vcc_ac=0
.include fixture.inc

v1 rfin 0 dc 0 ac 1 portnum 1 z0 50
v2 load 0 dc 0 ac 0 portnum 2 z0 50

.control
set wr_singlescale
set wr_vecnames
sp lin 1200 0.1e9 120e9
wrdata bandwidth_on.dat s_1_1 s_2_1 s_1_2 s_2_2

alter vnren dc=0
sp lin 1200 0.1e9 120e9
wrdata bandwidth_off.dat s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
