TOLNAR test mode, one full sequence at TCK 2 MHz
* ------------------------------------------------------------
* testmode.sp  whole IP with the sequencer and the tester on TEST
* ------------------------------------------------------------
.include kit_models.inc
.param nren=1 vcc_ac=0
.include fixture.inc

* RF off
rsrc rfin 0 50
rload load 0 50

.save v(test) v(vcc) v(xdut.vbb) v(xdut.det) v(xdut.detref) v(xdut.isg) v(xdut.isn) v(xdut.isd)
+ v(xdut.vsup) v(xdut.xmux.disg) v(xdut.nr_en_h) v(xdut.s0) v(xdut.s1) v(xdut.s2) v(xdut.s3)
+ v(xdut.s4) v(xdut.s5) v(xdut.s6) v(xdut.s7)

.control
set num_threads=1
let vdd_final = @vvdd[dc]

* tester pins
* Reset is held until 1 us and TMODE rises at 1.5 us, both with the
* tester's 2 ns edges. TCK starts at 2 us, so the first edge opens step 0
* and 72 periods later the last dwell ends at 38 us.
alter @vrst[pwl] = [ 0 0 1e-6 0 1.002e-6 $&vdd_final ]
alter @vtmode[pwl] = [ 0 0 1.5e-6 0 1.502e-6 $&vdd_final ]
alter @vtck[pulse] = [ 0 $&vdd_final 2e-6 2e-9 2e-9 248e-9 500e-9 ]
tran 2n 38.6u

set wr_singlescale
set wr_vecnames
wrdata testmode.dat v(test) v(vcc) v(xdut.vbb) v(xdut.det) v(xdut.detref) v(xdut.isg)
+ v(xdut.isn) v(xdut.isd) v(xdut.vsup) v(xdut.xmux.disg) v(xdut.nr_en_h) v(xdut.s0) v(xdut.s1)
+ v(xdut.s2) v(xdut.s3) v(xdut.s4) v(xdut.s5) v(xdut.s6) v(xdut.s7)
.endc
.end
