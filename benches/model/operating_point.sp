TOLNAR model: whole-IP operating point for the block runs
* ------------------------------------------------------------
* operating_point.sp  DC levels of the whole IP, NR enabled
* ------------------------------------------------------------
.include ../kit_models.inc
.param nren=1 vcc_ac=0
.include ../fixture.inc

rsrc rfin 0 50
rload load 0 50

.save v(xdut.vbb) v(xdut.vcas) v(xdut.vline) v(xdut.vcol) v(xdut.vnf) v(xdut.pcas)
+ v(xdut.xamp.b1) v(xdut.xamp.b2) v(xdut.xamp.b3) v(xdut.xamp.b4) v(xdut.xamp.b5) v(xdut.xamp.b6)
+ v(xdut.xamp.bt) v(xdut.xamp.c1) v(xdut.xamp.c2) v(xdut.xamp.c5) v(xdut.xamp.c6)
+ v(xdut.n1) v(xdut.xamp.xnr1.col)

.control
* A failed operating point silently turns into a transient one, so the
* levels are read at the end of a transient, and their drift over its
* last 10% shows whether it has settled.
tran 2n 2u
linearize
let last = length(time) - 1
let before = last - 100
foreach node vbb vcas vline vcol vnf pcas n1
  let level = v(xdut.$node)
  let final = level[last]
  let drift = final - level[before]
  echo level $node = $&final
  echo level drift_$node = $&drift
end
foreach node b1 b2 b3 b4 b5 b6 bt c1 c2 c5 c6
  let level = v(xdut.xamp.$node)
  let final = level[last]
  let drift = final - level[before]
  echo level $node = $&final
  echo level drift_$node = $&drift
end
let level = v(xdut.xamp.xnr1.col)
let final = level[last]
let drift = final - level[before]
echo level nr_col = $&final
echo level drift_nr_col = $&drift
.endc
.end
