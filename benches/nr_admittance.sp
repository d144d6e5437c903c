TOLNAR NR cell admittance at its tap, NR enabled and disabled
* ------------------------------------------------------------
* nr_admittance.sp  one NR cell with its feed and bias
* ------------------------------------------------------------
.include kit_models.inc
.include ../spice/ind_q10.sp
.include ../spice/nr_cell.sp
.include ../spice/bias.sp

* supplies and reference
vvcc vcc 0 dc {vdd}
biref 0 iref i=100u*max(0, 1 - exp((v(iref) - 1.5)/0.02))
riref iref 0 10meg
venable nr_en_h 0 dc {vdd}

* collector line's DC from the bias tee through R_TD, as in the amplifier
vtee tee 0 dc {vdd}
xrtd tee vcol 0 rsil w=4u l=26u b=0 m=1
xctd vcol 0 cap_cmim w=57.7u l=57.7u

* bias as in the amplifier, its other outputs at their loads
xbias vcc 0 iref nr_en_h vccf vccd vcol tee vnf vbb vcas pcas pen ibd isg isn vsup vbbs nb nb2 bias

* the cell under test and its twin, whose current shares the feed supply
xdut tap base nb vnf pcas pen 0 nr_cell
xlg base nb ind_q10 l=175p
xtwin tap2 base2 nb2 vnf pcas pen 0 nr_cell
xlg2 base2 nb2 ind_q10 l=175p
vtap2 tap2 0 dc 0.87

* The self-biased cells need a hint to find their operating point at the
* cold corners.
.nodeset v(xdut.col)=1.1 v(xtwin.col)=1.1 v(nb)=0.95 v(nb2)=0.95 v(vnf)={vdd-0.2}

* tap at the base line's DC level
vtap tap 0 dc 0.87 ac 1

.control
* NR enabled
ac dec 40 1e9 120e9
let y = -i(vtap)
let g = 1000 * real(y)
let c = 1e15 * imag(y) / (2 * pi * frequency)
meas ac g_band_on_ms max g from=1e9 to=22e9
meas ac g80 find g at=80e9
meas ac g100 find g at=100e9
meas ac c_min_on_ff min c from=1e9 to=60e9
meas ac c_max_on_ff max c from=1e9 to=60e9
let neg_g80_ms = -g80
let neg_g100_ms = -g100
print neg_g80_ms neg_g100_ms

* NR disabled
alter venable dc = 0
ac dec 40 1e9 120e9
let y = -i(vtap)
let g = 1000 * real(y)
let c = 1e15 * imag(y) / (2 * pi * frequency)
meas ac g_band_off_ms max g from=1e9 to=22e9
meas ac c_min_off_ff min c from=1e9 to=60e9
meas ac c_max_off_ff max c from=1e9 to=60e9
.endc
.end
