TOLNAR detector reading at 10 GHz, RF off then on
* ------------------------------------------------------------
* detector.sp  detector shift, time constant and S21 at 10 GHz
* ------------------------------------------------------------
.include kit_models.inc
.param nren=1 vcc_ac=0
.include fixture.inc

* -24 dBm incident from 50 ohm (INCIDENT_W of measure/detector.py), switched on at 60 ns.
* make detector-transfer sweeps det_vpk. The post's error figures hold at 40 mV only.
.param det_vpk=40m
vsrc src 0 dc 0 ac 1 sin(0 {det_vpk} 10e9 60n)
rsrc src rfin 50
rload load 0 50

.save v(src) v(load) v(xdut.det)
.control
ac lin 1 10e9 10e9
set wr_singlescale
set wr_vecnames
wrdata detector_ac.dat v(src) v(load)

tran 2p 100n
linearize v(xdut.det)
wrdata detector.dat v(xdut.det)
.endc
.end
