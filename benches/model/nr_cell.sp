TOLNAR model: NR cell with its feed and bias as a three-port, NR enabled
* ------------------------------------------------------------
* nr_cell.sp  Y parameters at the tap, the base and nb
* ------------------------------------------------------------
* The cell is held as in nr_admittance.sp, with Lg left out so that the
* model closes base and nb with its own. An ideal 1 mH choke keeps the
* DC path of Lg and is open at RF. The levels come from
* operating_point.sp, written above this deck.
.include ../kit_models.inc
.include ../../spice/ind_q10.sp
.include ../../spice/nr_cell.sp
.include ../../spice/bias.sp

* supplies and reference
vvcc vcc 0 dc {vdd}
biref 0 iref i=100u*max(0, 1 - exp((v(iref) - 1.5)/0.02))
riref iref 0 10meg
venable nr_en_h 0 dc {vdd}

* collector line's DC through R_TD, from the line's end level of the whole IP
vtee tee 0 dc {line_end_level}
xrtd tee vcol 0 rsil w=4u l=26u b=0 m=1
xctd vcol 0 cap_cmim w=57.7u l=57.7u

* bias as in the amplifier, its other outputs at their loads
xbias vcc 0 iref nr_en_h vccf vccd vcol tee vnf vbb vcas pcas pen ibd isg isn vsup vbbs nb nb2 bias

* ============================================================
* cell under test and its twin on the same feed supply
* ============================================================
xdut tap base nb vnf pcas pen 0 nr_cell
ldc base nb 1m
xtwin tap2 base2 nb2 vnf pcas pen 0 nr_cell
xlg2 base2 nb2 ind_q10 l=175p
vtap2 tap2 0 dc {tap2_level}

* The ISN copy's source node (xbias.xs) meets a singular matrix in this
* deck's operating point at fast_cold. A 1 Tohm shunt on every node keeps
* it solvable and carries 2 pA at most.
.option rshunt=1e12

.nodeset v(xdut.col)={collector_level} v(xtwin.col)={collector_level} v(nb)={nb_level} v(nb2)={nb_level}

* ports
vtap tap 0 dc {tap1_level} ac 1
vbase sbase 0 dc 0 ac 0
cbase sbase base 1u
vnb snb 0 dc 0 ac 0
cnb snb nb 1u

.control
set wr_singlescale
set wr_vecnames

op
let value = v(xdut.col)
echo level col = $&value
let value = v(nb)
echo level nb = $&value

ac lin 600 0.1e9 60e9
let y_tap = -i(vtap)
let y_base = -i(vbase)
let y_nb = -i(vnb)
wrdata nr_cell_tap.dat y_tap y_base y_nb

alter @vtap[acmag] = 0
alter @vbase[acmag] = 1
ac lin 600 0.1e9 60e9
let y_tap = -i(vtap)
let y_base = -i(vbase)
let y_nb = -i(vnb)
wrdata nr_cell_base.dat y_tap y_base y_nb

alter @vbase[acmag] = 0
alter @vnb[acmag] = 1
ac lin 600 0.1e9 60e9
let y_tap = -i(vtap)
let y_base = -i(vbase)
let y_nb = -i(vnb)
wrdata nr_cell_nb.dat y_tap y_base y_nb
.endc
.end
