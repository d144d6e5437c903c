TOLNAR total power at 2.5 V, NR disabled
* ------------------------------------------------------------
* power_low_noise.sp  power in the low-noise mode
* ------------------------------------------------------------
.include kit_models.inc
.param nren=0 vcc_ac=0
.include fixture.inc

rsrc rfin 0 50
rload load 0 50

.save v(vcc) v(vddd) v(iref) v(tee) i(vvcc) i(vvdd) i(vtee)
.control
tran 1n 400n
let p_vcc = -v(vcc)*i(vvcc)
let p_vdd = -v(vddd)*i(vvdd)
let p_tee = -v(tee)*i(vtee)
let p_iref = v(iref)*@biref[i]
let i_all = -(i(vvcc) + i(vvdd) + i(vtee))
meas tran vcc_w avg p_vcc from=300n to=400n
meas tran vdd_w avg p_vdd from=300n to=400n
meas tran tee_w avg p_tee from=300n to=400n
meas tran iref_w avg p_iref from=300n to=400n
meas tran supply_a avg i_all from=300n to=400n
let total_mw = 1000*(vcc_w + vdd_w + tee_w + iref_w)
let supply_ma = 1000*(supply_a + @biref[i])
print total_mw
print supply_ma
.endc
.end
