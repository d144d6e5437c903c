TOLNAR gain cell transadmittance at 22 GHz
* ------------------------------------------------------------
* gain_cell_y21.sp  |y21| of one gain cell at the amplifier's bias
* ------------------------------------------------------------
.include kit_models.inc
.include ../spice/bias.sp
.include ../spice/gain_cell.sp

* supply, IREF and the bias block
* NR is disabled, and the detector's 10 uA is returned to ground,
* since neither the NR cells nor the detector is in the bench.
vvcc vcc 0 dc {vdd}
biref 0 iref i=100u*max(0, 1 - exp((v(iref) - 1.5)/0.02))
riref iref 0 10meg
xbias vcc 0 iref 0 vccf vccd vcol tee vnf vbb vcas pcas pen 0 isg isn vsup vbbs nb1 nb2 bias

* collector termination and bias tee, both from the tee voltage
vtee tee 0 dc {vdd}
xrtd tee vcol 0 rsil w=4u l=26u b=0 m=1
lfc tee c 1u

* base termination from VBB
xrtg vbb bt 0 rsil w=4u l=26u b=0 m=1
lfb bt b 1u

* RF ports held by ideal sources through DC blocks
vb bs 0 dc 0 ac 1
cbb bs b 1u
vc cs 0 dc 0 ac 0
cbc cs c 1u

xdut b c vcas 0 gain_cell

.control
set num_threads=1
ac lin 1 22e9 22e9
let y21_ms = 1000*abs(i(vc))/abs(v(b))
print y21_ms
.endc
.end
