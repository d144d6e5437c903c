TOLNAR NR enable toggled in mission mode, stress maxima over time
* ------------------------------------------------------------
* toggle.sp  NR off, on and off in one transient
* ------------------------------------------------------------
.include kit_models.inc
.param nren=0 vcc_ac=0
.include fixture.inc

rsrc rfin 0 50
rload load 0 50

.save v(xdut.det) v(xdut.detref) v(xdut.vcas) v(xdut.vccf) v(xdut.vbb) v(xdut.vbbs)
+ v(xdut.xamp.c1) v(xdut.xamp.c2) v(xdut.xamp.c5) v(xdut.xamp.c6)
+ v(xdut.xamp.xg1.mid) v(xdut.xamp.xg2.mid) v(xdut.xamp.xg3.mid) v(xdut.xamp.xg4.mid)
+ v(xdut.xamp.xnr1.col) v(xdut.xamp.xnr2.col) v(xdut.xamp.xnr1.e) v(xdut.xamp.xnr2.e)
+ v(xdut.xamp.xnr1.x) v(xdut.xamp.xnr2.x) v(xdut.pcas)
+ v(xdut.xbias.rc) v(xdut.xbias.rep) v(xdut.xbias.vbbi) v(xdut.xbias.vcd)
+ v(xdut.xbias.vcf) v(xdut.xbias.vcfs) v(xdut.xbias.pcr) v(xdut.xbias.xr)
+ v(xdut.xbias.xs) v(xdut.isn)
+ v(xdut.xdet.bias) v(xdut.xdet.mid) v(xdut.xdet.col) v(xdut.xdet.colref)
+ @q.xdut.xamp.xnr1.xq1.qnpn13g2[ic] @q.xdut.xamp.xnr2.xq1.qnpn13g2[ic]

.control
let vdd_final = @vvdd[dc]
let t_on = 4e-6
let t_off = 8e-6
let t_end = 12e-6
let t_on_edge = t_on + 2e-9
let t_off_edge = t_off + 2e-9
alter @vnren[pwl] = [ 0 0 $&t_on 0 $&t_on_edge $&vdd_final $&t_off $&vdd_final $&t_off_edge 0 ]
tran 2n $&t_end

* ============================================================
* HBT collector-emitter voltages
* ============================================================
let vce_g1_ce = vecmax(v(xdut.xamp.xg1.mid))
let vce_g1_cb = vecmax(v(xdut.xamp.c1) - v(xdut.xamp.xg1.mid))
let vce_g2_ce = vecmax(v(xdut.xamp.xg2.mid))
let vce_g2_cb = vecmax(v(xdut.xamp.c2) - v(xdut.xamp.xg2.mid))
let vce_g3_ce = vecmax(v(xdut.xamp.xg3.mid))
let vce_g3_cb = vecmax(v(xdut.xamp.c5) - v(xdut.xamp.xg3.mid))
let vce_g4_ce = vecmax(v(xdut.xamp.xg4.mid))
let vce_g4_cb = vecmax(v(xdut.xamp.c6) - v(xdut.xamp.xg4.mid))
let vce_nr1 = vecmax(v(xdut.xamp.xnr1.col) - v(xdut.xamp.xnr1.e))
let vce_nr2 = vecmax(v(xdut.xamp.xnr2.col) - v(xdut.xamp.xnr2.e))
let vce_rep_cb = vecmax(v(xdut.xbias.rep) - v(xdut.xbias.rc))
let vce_rep_ce = vecmax(v(xdut.xbias.rc))
let vce_vbb_follower = vecmax(v(xdut.xbias.vcf) - v(xdut.xbias.vbbi))
let vce_vbb_copy = vecmax(v(xdut.xbias.vcfs) - v(xdut.vbbs))
let vce_vcas_diode = vecmax(v(xdut.vcas) - v(xdut.xbias.vcd))
let vce_det_follower = vecmax(v(xdut.xdet.col) - v(xdut.det))
let vce_det_load = vecmax(v(xdut.vccf) - v(xdut.xdet.col))
let vce_ref_follower = vecmax(v(xdut.xdet.colref) - v(xdut.detref))
let vce_ref_load = vecmax(v(xdut.vccf) - v(xdut.xdet.colref))
let vce_det_stack_top = vecmax(v(xdut.xdet.bias) - v(xdut.xdet.mid))
let vce_det_stack_bottom = vecmax(v(xdut.xdet.mid))

let vce_max_v = 0
foreach name vce_g1_ce vce_g1_cb vce_g2_ce vce_g2_cb vce_g3_ce vce_g3_cb vce_g4_ce vce_g4_cb vce_nr1 vce_nr2 vce_rep_cb vce_rep_ce vce_vbb_follower vce_vbb_copy vce_vcas_diode vce_det_follower vce_det_load vce_ref_follower vce_ref_load vce_det_stack_top vce_det_stack_bottom
  if $name > vce_max_v
    let vce_max_v = $name
  end
  print $name
end

* ============================================================
* thin-oxide feed cascodes, every terminal pair
* ============================================================
let feed1_vgs = vecmax(abs(v(xdut.xamp.xnr1.x) - v(xdut.pcas)))
let feed1_vgd = vecmax(abs(v(xdut.xamp.xnr1.col) - v(xdut.pcas)))
let feed1_vds = vecmax(abs(v(xdut.xamp.xnr1.x) - v(xdut.xamp.xnr1.col)))
let feed2_vgs = vecmax(abs(v(xdut.xamp.xnr2.x) - v(xdut.pcas)))
let feed2_vgd = vecmax(abs(v(xdut.xamp.xnr2.col) - v(xdut.pcas)))
let feed2_vds = vecmax(abs(v(xdut.xamp.xnr2.x) - v(xdut.xamp.xnr2.col)))
let feed_replica_vgs = vecmax(abs(v(xdut.xbias.xr) - v(xdut.xbias.pcr)))
let feed_copy_vgs = vecmax(abs(v(xdut.xbias.xs) - v(xdut.pcas)))
let feed_copy_vgd = vecmax(abs(v(xdut.isn) - v(xdut.pcas)))
let feed_copy_vds = vecmax(abs(v(xdut.xbias.xs) - v(xdut.isn)))

let feed_lv_max_v = 0
foreach name feed1_vgs feed1_vgd feed1_vds feed2_vgs feed2_vgd feed2_vds feed_replica_vgs feed_copy_vgs feed_copy_vgd feed_copy_vds
  if $name > feed_lv_max_v
    let feed_lv_max_v = $name
  end
  print $name
end

* ============================================================
* VBB and the NR cells' settling after each edge
* ============================================================
* Both windows use 1% of the enabled current as the band, because the
* disabled current is close to zero.
let vbb = v(xdut.vbb)
let ic1 = @q.xdut.xamp.xnr1.xq1.qnpn13g2[ic]
let ic2 = @q.xdut.xamp.xnr2.xq1.qnpn13g2[ic]
let t_on_late = t_off - 10e-9
let t_off_late = t_end - 10e-9
let invalid = 0

let vbb_on_final = -1
let vbb_off_final = -1
let ic1_on = -1
let ic2_on = -1
let ic1_off = -1
let ic2_off = -1
meas tran vbb_on_final find vbb at=$&t_on_late
meas tran vbb_off_final find vbb at=$&t_off_late
meas tran ic1_on find ic1 at=$&t_on_late
meas tran ic2_on find ic2 at=$&t_on_late
meas tran ic1_off find ic1 at=$&t_off_late
meas tran ic2_off find ic2 at=$&t_off_late
if vbb_on_final < 0 | vbb_off_final < 0 | ic1_on < 0 | ic2_on < 0
  let invalid = 1
end

let vbb_on_max = vbb_on_final
let vbb_on_min = vbb_on_final
let vbb_off_max = vbb_off_final
let vbb_off_min = vbb_off_final
meas tran vbb_on_max max vbb from=$&t_on to=$&t_off
meas tran vbb_on_min min vbb from=$&t_on to=$&t_off
meas tran vbb_off_max max vbb from=$&t_off to=$&t_end
meas tran vbb_off_min min vbb from=$&t_off to=$&t_end
let vbb_move_mv = 0
foreach deviation vbb_on_max-vbb_on_final vbb_on_final-vbb_on_min vbb_off_max-vbb_off_final vbb_off_final-vbb_off_min
  if 1e3 * ($deviation) > vbb_move_mv
    let vbb_move_mv = 1e3 * ($deviation)
  end
end

let nr1_ic_on_ma = 1e3 * ic1_on
let nr2_ic_on_ma = 1e3 * ic2_on
let nr1_ic_off_ua = 1e6 * ic1_off
let nr2_ic_off_ua = 1e6 * ic2_off
let err1_on = abs(ic1 - ic1_on) / ic1_on
let err2_on = abs(ic2 - ic2_on) / ic2_on
let err1_off = abs(ic1 - ic1_off) / ic1_on
let err2_off = abs(ic2 - ic2_off) / ic2_on

* A window that never leaves the band has no crossing, so the meas
* fails and keeps its sentinel. That reads as settled at the edge, once
* the band is checked at the window's start.
let settle_on_us = 0
let settle_off_us = 0
foreach error err1_on err2_on
  let crossing = -1
  let start = -1
  meas tran crossing when $error=0.01 cross=LAST from=$&t_on to=$&t_off
  meas tran start find $error at=$&t_on
  if crossing > 0
    let settle = 1e6 * (crossing - t_on)
    if settle > settle_on_us
      let settle_on_us = settle
    end
  else
    if start > 0.01 | start < 0
      let invalid = 1
    end
  end
end
foreach error err1_off err2_off
  let crossing = -1
  let start = -1
  meas tran crossing when $error=0.01 cross=LAST from=$&t_off to=$&t_end
  meas tran start find $error at=$&t_off
  if crossing > 0
    let settle = 1e6 * (crossing - t_off)
    if settle > settle_off_us
      let settle_off_us = settle
    end
  else
    if start > 0.01 | start < 0
      let invalid = 1
    end
  end
end

if invalid > 0
  echo toggle: a settled value or a crossing was not measured
  quit 1
end
print vbb_move_mv nr1_ic_on_ma nr2_ic_on_ma nr1_ic_off_ua nr2_ic_off_ua
print settle_on_us settle_off_us vce_max_v feed_lv_max_v
.endc
.end
