TOLNAR NR enable toggled in mission mode, stress maxima over time
* ------------------------------------------------------------
* toggle.sp  NR off, on and off in one transient
* ------------------------------------------------------------
.include kit_models.inc
.param nren=0 vcc_ac=0
.include fixture.inc

rsrc rfin 0 50
rload load 0 50

.include stress_save.inc
.save v(xdut.vbb) v(nr_en) @q.xdut.xamp.xnr1.xq1.qnpn13g2[ic] @q.xdut.xamp.xnr2.xq1.qnpn13g2[ic]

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
* every stressed device
.include stress_write.inc

* enable pin, VBB and the NR cells' current
let nr_en = v(nr_en)
let vbb = v(xdut.vbb)
let ic_nr1 = @q.xdut.xamp.xnr1.xq1.qnpn13g2[ic]
let ic_nr2 = @q.xdut.xamp.xnr2.xq1.qnpn13g2[ic]

set wr_singlescale
set wr_vecnames
wrdata toggle.dat nr_en vbb ic_nr1 ic_nr2
.endc
.end
