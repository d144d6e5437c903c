TOLNAR model: the four gain cells as two-ports at the whole IP's levels
* ------------------------------------------------------------
* gain_cells.sp  Y parameters and noise operating point
* ------------------------------------------------------------
* The base, collector and cascode levels are the whole IP's, from
* operating_point.sp. The model bench writes them above this deck.
.include ../kit_models.inc
.include ../../spice/gain_cell.sp

* ============================================================
* cells, each held at its own base and collector level
* ============================================================
vcas vcas 0 dc {cascode_level}

vb1 b1 0 dc {base1_level} ac 1
vc1 c1 0 dc {collector1_level} ac 0
xg1 b1 c1 vcas 0 gain_cell

vb2 b2 0 dc {base2_level} ac 1
vc2 c2 0 dc {collector2_level} ac 0
xg2 b2 c2 vcas 0 gain_cell

vb3 b3 0 dc {base3_level} ac 1
vc3 c3 0 dc {collector3_level} ac 0
xg3 b3 c3 vcas 0 gain_cell

vb4 b4 0 dc {base4_level} ac 1
vc4 c4 0 dc {collector4_level} ac 0
xg4 b4 c4 vcas 0 gain_cell

.control
set wr_singlescale
set wr_vecnames

* ============================================================
* operating point of each CE device
* ============================================================
op

* The extracted cell keeps the schematic's device names. Should an
* extraction rename xq1, these lines fail and so does the bench.
let value = @q.xg1.xq1.qnpn13g2[ic]
echo level ic1 = $&value
let value = @q.xg1.xq1.qnpn13g2[ib]
echo level ib1 = $&value
let value = @q.xg1.xq1.qnpn13g2[gx]
echo level gx1 = $&value
let value = v(xg1.xq1.t)
echo level rise1 = $&value

let value = @q.xg2.xq1.qnpn13g2[ic]
echo level ic2 = $&value
let value = @q.xg2.xq1.qnpn13g2[ib]
echo level ib2 = $&value
let value = @q.xg2.xq1.qnpn13g2[gx]
echo level gx2 = $&value
let value = v(xg2.xq1.t)
echo level rise2 = $&value

let value = @q.xg3.xq1.qnpn13g2[ic]
echo level ic3 = $&value
let value = @q.xg3.xq1.qnpn13g2[ib]
echo level ib3 = $&value
let value = @q.xg3.xq1.qnpn13g2[gx]
echo level gx3 = $&value
let value = v(xg3.xq1.t)
echo level rise3 = $&value

let value = @q.xg4.xq1.qnpn13g2[ic]
echo level ic4 = $&value
let value = @q.xg4.xq1.qnpn13g2[ib]
echo level ib4 = $&value
let value = @q.xg4.xq1.qnpn13g2[gx]
echo level gx4 = $&value
let value = v(xg4.xq1.t)
echo level rise4 = $&value

* rbx and re are fixed by the model card, so one cell gives them for all four.
let value = @xg1.xq1:npn13g2_nx_vbic[rbx]
echo level rbx = $&value
let value = @xg1.xq1:npn13g2_nx_vbic[xrb]
echo level xrb = $&value
let value = @xg1.xq1:npn13g2_nx_vbic[re]
echo level re = $&value
let value = @xg1.xq1:npn13g2_nx_vbic[xre]
echo level xre = $&value
let value = @xg1.xq1:npn13g2_nx_vbic[tnom]
echo level tnom = $&value

* ============================================================
* base driven, then collector driven
* ============================================================
ac lin 600 0.1e9 60e9
let y11_1 = -i(vb1)
let y21_1 = -i(vc1)
let y11_2 = -i(vb2)
let y21_2 = -i(vc2)
let y11_3 = -i(vb3)
let y21_3 = -i(vc3)
let y11_4 = -i(vb4)
let y21_4 = -i(vc4)
wrdata gain_cells_base.dat y11_1 y21_1 y11_2 y21_2 y11_3 y21_3 y11_4 y21_4

alter @vb1[acmag] = 0
alter @vb2[acmag] = 0
alter @vb3[acmag] = 0
alter @vb4[acmag] = 0
alter @vc1[acmag] = 1
alter @vc2[acmag] = 1
alter @vc3[acmag] = 1
alter @vc4[acmag] = 1
ac lin 600 0.1e9 60e9
let y12_1 = -i(vb1)
let y22_1 = -i(vc1)
let y12_2 = -i(vb2)
let y22_2 = -i(vc2)
let y12_3 = -i(vb3)
let y22_3 = -i(vc3)
let y12_4 = -i(vb4)
let y22_4 = -i(vc4)
wrdata gain_cells_collector.dat y12_1 y22_1 y12_2 y22_2 y12_3 y22_3 y12_4 y22_4
.endc
.end
