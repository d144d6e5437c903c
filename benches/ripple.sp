TOLNAR supply ripple from VCC to RFOUT
* ------------------------------------------------------------
* ripple.sp  AC from the VCC pin to the 50 ohm load
* ------------------------------------------------------------
.include kit_models.inc
.param nren=1 vcc_ac=1
.include fixture.inc

rsrc rfin 0 50
rload load 0 50

.control
ac dec 20 1meg 1g
meas ac out_db max vdb(load) from=1meg to=1g
.endc
.end
