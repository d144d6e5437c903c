* ------------------------------------------------------------
* fixture.inc  supplies, bias tee and tester around TOLNAR
* ------------------------------------------------------------
* The including deck defines vdd, vdd_d, nren and vcc_ac, and feeds
* rfin and load itself.
.include ../spice/tolnar.sp

* supplies
vvcc vcc 0 dc {vdd} ac {vcc_ac}
vvdd vddd 0 dc {vdd_d}

* IREF source, iref up to its 1.5 V compliance, 10 Mohm out
* Benches switch it with vion's level (1 on, 0 off).
.param iref=100u
vion ion 0 dc 1
biref 0 iref i={iref}*v(ion)*max(0, 1 - exp((v(iref) - 1.5)/0.02))
riref iref 0 10meg

* bias tee, from a clean supply equal to vdd
vtee tee 0 dc {vdd}
* vitee reads the IP's own current, without the block's charging.
ltee tee teel 5.6u
rtee teel teeo 0.5
vitee teeo rfout dc 0
cblk teeo load 1u

* digital pins, driven through 1 kohm
vnren nrs 0 dc {nren*vdd_d}
rnren nrs nr_en 1k
vtck tcks 0 dc 0
rtck tcks tck 1k
vtmode tmodes 0 dc 0
rtmode tmodes tmode 1k
vrst rsts 0 dc {vdd_d}
rrst rsts rst_n 1k

* tester on TEST
rtest test 0 1meg
ctest test 0 50p

xdut rfin rfout vcc vddd 0 iref test tck tmode rst_n nr_en tolnar
