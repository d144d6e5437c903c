TOLNAR VBB loop gain, broken at the replica's collector
* ------------------------------------------------------------
* vbb_loop.sp  Tian's two injections at the probe vloop
* ------------------------------------------------------------
.include kit_models.inc
.param nren=1 vcc_ac=0
.include fixture.inc

rsrc rfin 0 50
rload load 0 50

* current injection on the compensation side of the probe
iloop 0 xdut.xbias.rep dc 0 ac 0

.save v(xdut.xbias.rep) i(v.xdut.xbias.vloop)
.control
set wr_singlescale
set wr_vecnames

* voltage injection
alter @v.xdut.xbias.vloop[acmag] = 1
ac dec 40 1 20g
wrdata vbb_loop_voltage.dat v(xdut.xbias.rep) i(v.xdut.xbias.vloop)

* current injection
alter @v.xdut.xbias.vloop[acmag] = 0
alter @iloop[acmag] = 1
ac dec 40 1 20g
wrdata vbb_loop_current.dat v(xdut.xbias.rep) i(v.xdut.xbias.vloop)
.endc
.end
