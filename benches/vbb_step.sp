TOLNAR VBB loop response to a current step
* ------------------------------------------------------------
* vbb_step.sp  10 uA step out of VBB, 2.5 us of decay
* ------------------------------------------------------------
.include kit_models.inc
.param nren=1 vcc_ac=0
.include fixture.inc

rsrc rfin 0 50
rload load 0 50

* step load on VBB, 1 ns edge
istep xdut.vbb 0 dc 0 pwl(0 0 0.5u 0 0.501u 10u)

.save v(xdut.vbb)
.control
tran 0.5n 3u
meas tran whole_pp pp v(xdut.vbb) from=0.5u to=3u
meas tran late_pp pp v(xdut.vbb) from=2.5u to=3u

* A loop that rings or grows keeps its swing to the end of the run.
let step_mv = 1000 * whole_pp
let decay_ratio = late_pp / whole_pp
print step_mv decay_ratio
.endc
.end
