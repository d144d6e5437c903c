TOLNAR model: the lines' terminations as drawn, at the whole IP's levels
* ------------------------------------------------------------
* terminations.sp  R_TG and R_TD with the bias's line-end loads
* ------------------------------------------------------------
* rsil spans about 35 to 64 ohm over the corners, so the model takes
* both resistors from this run. Each is driven at its line end with its
* other end held at the level that the whole IP gives it.
.include ../kit_models.inc

* R_TG, base line's end to VBB
vtg bt 0 dc {base_end_level} ac 1
xrtg bt vbb 0 rsil w=4u l=26u b=0 m=1
vvbb vbb 0 dc {vbb_level}

* R_TD, collector line's end into vcol
vtd ct 0 dc {collector_end_level} ac 1
xrtd ct vcol 0 rsil w=4u l=26u b=0 m=1
vvcol vcol 0 dc {vcol_level}

* The bias hangs the VCAS divider and the VBB followers' loads on the
* line's end, about 0.8 kohm in all, so it is held here at its own
* levels and its current at ct counts in R_TD's admittance.
.include ../../spice/bias.sp
vvcc vcc 0 dc {vdd}
biref 0 iref i=100u*max(0, 1 - exp((v(iref) - 1.5)/0.02))
riref iref 0 10meg
venable nr_en_h 0 dc {vdd}
xbias vcc 0 iref nr_en_h vccf vccd vcol ct vnf vbb vcas pcas pen 0 isg isn vsup vbbs 0 0 bias

.control
set wr_singlescale
set wr_vecnames
ac lin 600 0.1e9 60e9
let y_tg = -i(vtg)
let y_td = -i(vtd)
wrdata terminations.dat y_tg y_td
.endc
.end
