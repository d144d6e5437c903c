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
+ v(nr_en) @q.xdut.xamp.xnr1.xq1.qnpn13g2[ic] @q.xdut.xamp.xnr2.xq1.qnpn13g2[ic]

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
* waveforms for measure/toggle.py
* ============================================================
* HBT collector-emitter voltages
let vce_g1_ce = v(xdut.xamp.xg1.mid)
let vce_g1_cb = v(xdut.xamp.c1) - v(xdut.xamp.xg1.mid)
let vce_g2_ce = v(xdut.xamp.xg2.mid)
let vce_g2_cb = v(xdut.xamp.c2) - v(xdut.xamp.xg2.mid)
let vce_g3_ce = v(xdut.xamp.xg3.mid)
let vce_g3_cb = v(xdut.xamp.c5) - v(xdut.xamp.xg3.mid)
let vce_g4_ce = v(xdut.xamp.xg4.mid)
let vce_g4_cb = v(xdut.xamp.c6) - v(xdut.xamp.xg4.mid)
let vce_nr1 = v(xdut.xamp.xnr1.col) - v(xdut.xamp.xnr1.e)
let vce_nr2 = v(xdut.xamp.xnr2.col) - v(xdut.xamp.xnr2.e)
let vce_rep_cb = v(xdut.xbias.rep) - v(xdut.xbias.rc)
let vce_rep_ce = v(xdut.xbias.rc)
let vce_vbb_follower = v(xdut.xbias.vcf) - v(xdut.xbias.vbbi)
let vce_vbb_copy = v(xdut.xbias.vcfs) - v(xdut.vbbs)
let vce_vcas_diode = v(xdut.vcas) - v(xdut.xbias.vcd)
let vce_det_follower = v(xdut.xdet.col) - v(xdut.det)
let vce_det_load = v(xdut.vccf) - v(xdut.xdet.col)
let vce_ref_follower = v(xdut.xdet.colref) - v(xdut.detref)
let vce_ref_load = v(xdut.vccf) - v(xdut.xdet.colref)
let vce_det_stack_top = v(xdut.xdet.bias) - v(xdut.xdet.mid)
let vce_det_stack_bottom = v(xdut.xdet.mid)

* thin-oxide feed cascodes, every terminal pair
let feed1_vgs = v(xdut.xamp.xnr1.x) - v(xdut.pcas)
let feed1_vgd = v(xdut.xamp.xnr1.col) - v(xdut.pcas)
let feed1_vds = v(xdut.xamp.xnr1.x) - v(xdut.xamp.xnr1.col)
let feed2_vgs = v(xdut.xamp.xnr2.x) - v(xdut.pcas)
let feed2_vgd = v(xdut.xamp.xnr2.col) - v(xdut.pcas)
let feed2_vds = v(xdut.xamp.xnr2.x) - v(xdut.xamp.xnr2.col)
let feed_replica_vgs = v(xdut.xbias.xr) - v(xdut.xbias.pcr)
let feed_copy_vgs = v(xdut.xbias.xs) - v(xdut.pcas)
let feed_copy_vgd = v(xdut.isn) - v(xdut.pcas)
let feed_copy_vds = v(xdut.xbias.xs) - v(xdut.isn)

* enable pin, VBB and the NR cells' current
let nr_en = v(nr_en)
let vbb = v(xdut.vbb)
let ic_nr1 = @q.xdut.xamp.xnr1.xq1.qnpn13g2[ic]
let ic_nr2 = @q.xdut.xamp.xnr2.xq1.qnpn13g2[ic]

set wr_singlescale
set wr_vecnames
wrdata toggle.dat nr_en vbb ic_nr1 ic_nr2
+ vce_g1_ce vce_g1_cb vce_g2_ce vce_g2_cb vce_g3_ce vce_g3_cb vce_g4_ce vce_g4_cb
+ vce_nr1 vce_nr2 vce_rep_cb vce_rep_ce vce_vbb_follower vce_vbb_copy vce_vcas_diode
+ vce_det_follower vce_det_load vce_ref_follower vce_ref_load vce_det_stack_top vce_det_stack_bottom
+ feed1_vgs feed1_vgd feed1_vds feed2_vgs feed2_vgd feed2_vds
+ feed_replica_vgs feed_copy_vgs feed_copy_vgd feed_copy_vds
.endc
.end
