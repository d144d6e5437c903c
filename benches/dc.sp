TOLNAR largest HBT collector-emitter voltage, NR enabled and disabled
* ------------------------------------------------------------
* dc.sp  every HBT's Vce from the end of short transients
* ------------------------------------------------------------
.include kit_models.inc
.param nren=1 vcc_ac=0
.include fixture.inc

rsrc rfin 0 50
rload load 0 50

.save v(xdut.det) v(xdut.detref) v(xdut.vcas) v(xdut.vccd) v(xdut.xamp.c1) v(xdut.xamp.c2)
+ v(xdut.xamp.c5) v(xdut.xamp.c6) v(xdut.xamp.xnr1.col) v(xdut.xamp.xnr2.col) v(xdut.xamp.xg1.mid) v(xdut.xamp.xg2.mid)
+ v(xdut.xamp.xg3.mid) v(xdut.xamp.xg4.mid) v(xdut.xamp.xnr1.e) v(xdut.xamp.xnr2.e) v(xdut.xbias.rc) v(xdut.xbias.rep)
+ v(xdut.xbias.vbbi) v(xdut.xamp.xnr1.x) v(xdut.xamp.xnr2.x) v(xdut.pcas) v(xdut.xbias.vcd) v(xdut.xbias.vcf) v(xdut.xbias.vcfs) v(xdut.vbbs) v(xdut.xdet.bias) v(xdut.xdet.col)
+ v(xdut.xdet.colref) v(xdut.xdet.mid) v(xdut.vcol) v(xdut.xbias.ssg) i(v.xdut.xbias.vloop)
+ i(l.xdut.xamp.xlc0.l1) i(l.xdut.xamp.xlc1.l1) i(l.xdut.xamp.xlc2.l1) i(l.xdut.xamp.xlc4.l1)
+ i(l.xdut.xamp.xlc5.l1) i(l.xdut.xamp.xlc6.l1)
+ @q.xdut.xamp.xnr1.xq1.qnpn13g2[ic] @q.xdut.xamp.xnr1.xq1.qnpn13g2[ie]
+ @q.xdut.xamp.xnr2.xq1.qnpn13g2[ic] @q.xdut.xamp.xnr2.xq1.qnpn13g2[ie]

.control
let vce_max_v = 0
let feed_lv_max_v = 0
let replica_error_pct = 0
let on = vector(4)
let off = vector(4)
let pass = 0
foreach state on off
  tran 2n 2u
  let last = length(time) - 1

  * replica and its source, 8.75 x IREF by design
  let irep = -i(v.xdut.xbias.vloop)
  let final = 1e6 * irep[last]
  echo replica_ua_$state = $&final
  let design = 8.75e6 * @biref[i]
  let error = abs(final / design - 1) * 100
  if error > replica_error_pct
    let replica_error_pct = error
  end
  let vsd = v(xdut.vcol) - v(xdut.xbias.rep)
  let final = vsd[last]
  echo replica_source_vsd_$state = $&final
  let vsd = v(xdut.vcol) - v(xdut.xbias.ssg)
  let final = vsd[last]
  echo isg_copy_vsd_$state = $&final

  * gain cells' collector currents from the line's branch currents
  let cells = vector(4)
  let ic = i(l.xdut.xamp.xlc0.l1) - i(l.xdut.xamp.xlc1.l1)
  let final = 1e3 * ic[last]
  echo ic_g1_ma_$state = $&final
  let cells[0] = final
  let ic = i(l.xdut.xamp.xlc1.l1) - i(l.xdut.xamp.xlc2.l1)
  let final = 1e3 * ic[last]
  echo ic_g2_ma_$state = $&final
  let cells[1] = final
  let ic = i(l.xdut.xamp.xlc4.l1) - i(l.xdut.xamp.xlc5.l1)
  let final = 1e3 * ic[last]
  echo ic_g3_ma_$state = $&final
  let cells[2] = final
  let ic = i(l.xdut.xamp.xlc5.l1) - i(l.xdut.xamp.xlc6.l1)
  let final = 1e3 * ic[last]
  echo ic_g4_ma_$state = $&final
  let cells[3] = final
  if pass = 0
    let on = cells
  else
    let off = cells
  end
  let pass = pass + 1

  * gain cells
  let vce = v(xdut.xamp.xg1.mid)
  let final = vce[last]
  echo vce_g1_ce_$state = $&final
  if final > vce_max_v
    let vce_max_v = final
  end

  let vce = v(xdut.xamp.c1) - v(xdut.xamp.xg1.mid)
  let final = vce[last]
  echo vce_g1_cb_$state = $&final
  if final > vce_max_v
    let vce_max_v = final
  end

  let vce = v(xdut.xamp.xg2.mid)
  let final = vce[last]
  echo vce_g2_ce_$state = $&final
  if final > vce_max_v
    let vce_max_v = final
  end

  let vce = v(xdut.xamp.c2) - v(xdut.xamp.xg2.mid)
  let final = vce[last]
  echo vce_g2_cb_$state = $&final
  if final > vce_max_v
    let vce_max_v = final
  end

  let vce = v(xdut.xamp.xg3.mid)
  let final = vce[last]
  echo vce_g3_ce_$state = $&final
  if final > vce_max_v
    let vce_max_v = final
  end

  let vce = v(xdut.xamp.c5) - v(xdut.xamp.xg3.mid)
  let final = vce[last]
  echo vce_g3_cb_$state = $&final
  if final > vce_max_v
    let vce_max_v = final
  end

  let vce = v(xdut.xamp.xg4.mid)
  let final = vce[last]
  echo vce_g4_ce_$state = $&final
  if final > vce_max_v
    let vce_max_v = final
  end

  let vce = v(xdut.xamp.c6) - v(xdut.xamp.xg4.mid)
  let final = vce[last]
  echo vce_g4_cb_$state = $&final
  if final > vce_max_v
    let vce_max_v = final
  end

  * NR cells
  let vce = v(xdut.xamp.xnr1.col) - v(xdut.xamp.xnr1.e)
  let final = vce[last]
  echo vce_nr1_$state = $&final
  if final > vce_max_v
    let vce_max_v = final
  end

  let vce = v(xdut.xamp.xnr2.col) - v(xdut.xamp.xnr2.e)
  let final = vce[last]
  echo vce_nr2_$state = $&final
  if final > vce_max_v
    let vce_max_v = final
  end

  * bias
  let vce = v(xdut.xbias.rep) - v(xdut.xbias.rc)
  let final = vce[last]
  echo vce_rep_cb_$state = $&final
  if final > vce_max_v
    let vce_max_v = final
  end

  let vce = v(xdut.xbias.rc)
  let final = vce[last]
  echo vce_rep_ce_$state = $&final
  if final > vce_max_v
    let vce_max_v = final
  end

  let vce = v(xdut.xbias.vcf) - v(xdut.xbias.vbbi)
  let final = vce[last]
  echo vce_vbb_follower_$state = $&final
  if final > vce_max_v
    let vce_max_v = final
  end

  let vce = v(xdut.xbias.vcfs) - v(xdut.vbbs)
  let final = vce[last]
  echo vce_vbb_copy_$state = $&final
  if final > vce_max_v
    let vce_max_v = final
  end

  let vce = v(xdut.vcas) - v(xdut.xbias.vcd)
  let final = vce[last]
  echo vce_vcas_diode_$state = $&final
  if final > vce_max_v
    let vce_max_v = final
  end

  * detector and replica
  let vce = v(xdut.xdet.col) - v(xdut.det)
  let final = vce[last]
  echo vce_det_follower_$state = $&final
  if final > vce_max_v
    let vce_max_v = final
  end

  let vce = v(xdut.vccd) - v(xdut.xdet.col)
  let final = vce[last]
  echo vce_det_load_$state = $&final
  if final > vce_max_v
    let vce_max_v = final
  end

  let vce = v(xdut.xdet.colref) - v(xdut.detref)
  let final = vce[last]
  echo vce_ref_follower_$state = $&final
  if final > vce_max_v
    let vce_max_v = final
  end

  let vce = v(xdut.vccd) - v(xdut.xdet.colref)
  let final = vce[last]
  echo vce_ref_load_$state = $&final
  if final > vce_max_v
    let vce_max_v = final
  end

  let vce = v(xdut.xdet.bias) - v(xdut.xdet.mid)
  let final = vce[last]
  echo vce_det_stack_top_$state = $&final
  if final > vce_max_v
    let vce_max_v = final
  end

  let vce = v(xdut.xdet.mid)
  let final = vce[last]
  echo vce_det_stack_bottom_$state = $&final
  if final > vce_max_v
    let vce_max_v = final
  end

  * NR cells' currents, for the drawn paths
  let inr = @q.xdut.xamp.xnr1.xq1.qnpn13g2[ic]
  let final = 1e3 * inr[last]
  echo nr1_ic_ma_$state = $&final
  let inr = -@q.xdut.xamp.xnr1.xq1.qnpn13g2[ie]
  let final = 1e3 * inr[last]
  echo nr1_ie_ma_$state = $&final
  let inr = @q.xdut.xamp.xnr2.xq1.qnpn13g2[ic]
  let final = 1e3 * inr[last]
  echo nr2_ic_ma_$state = $&final
  let inr = -@q.xdut.xamp.xnr2.xq1.qnpn13g2[ie]
  let final = 1e3 * inr[last]
  echo nr2_ie_ma_$state = $&final

  * NR feed cascodes, thin oxide
  let vmos = abs(v(xdut.xamp.xnr1.x) - v(xdut.xamp.xnr1.col))
  let final = vmos[last]
  echo feed1_vds_$state = $&final
  if final > feed_lv_max_v
    let feed_lv_max_v = final
  end

  let vmos = abs(v(xdut.xamp.xnr1.x) - v(xdut.pcas))
  let final = vmos[last]
  echo feed1_vgs_$state = $&final
  if final > feed_lv_max_v
    let feed_lv_max_v = final
  end

  let vmos = abs(v(xdut.xamp.xnr1.col) - v(xdut.pcas))
  let final = vmos[last]
  echo feed1_vgd_$state = $&final
  if final > feed_lv_max_v
    let feed_lv_max_v = final
  end

  let vmos = abs(v(xdut.xamp.xnr2.x) - v(xdut.xamp.xnr2.col))
  let final = vmos[last]
  echo feed2_vds_$state = $&final
  if final > feed_lv_max_v
    let feed_lv_max_v = final
  end

  let vmos = abs(v(xdut.xamp.xnr2.x) - v(xdut.pcas))
  let final = vmos[last]
  echo feed2_vgs_$state = $&final
  if final > feed_lv_max_v
    let feed_lv_max_v = final
  end

  let vmos = abs(v(xdut.xamp.xnr2.col) - v(xdut.pcas))
  let final = vmos[last]
  echo feed2_vgd_$state = $&final
  if final > feed_lv_max_v
    let feed_lv_max_v = final
  end

  alter vnren dc = 0
end

* cells' current between NR states
let cell_shift_pct = vecmax(abs(on / off - 1)) * 100
print vce_max_v feed_lv_max_v replica_error_pct cell_shift_pct
.endc
.end
