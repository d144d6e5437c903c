TOLNAR detector block bench
* ------------------------------------------------------------
* detector_op.sp  detector shift, time constant and tap load
* ------------------------------------------------------------
.include ../kit_models.inc
.include ../../spice/detector.sp

.param vdd=2.5 vdd_d=1.2
.param ton=20n

* filtered supply and reference
vsup vccs 0 {vdd-0.1}
rccf vccs vccf 100
iibd vccf ibd 10u

* output line at 45, 90 and 180 mV peak
vrf1 src1 0 dc {vdd} sin({vdd} 0.045 10g {ton})
vrf2 src2 0 dc {vdd} ac 1 sin({vdd} 0.09 10g {ton})
vrf3 src3 0 dc {vdd} sin({vdd} 0.18 10g {ton})
rs1 src1 rfout1 25
rs2 src2 rfout2 25
rs3 src3 rfout3 25

* devices under test
* Only the middle copy feeds ibd and isd, the others take their own
* reference so that each copy sits at the same bias.
x1 rfout1 det1 detref1 vccf ibd1 isd1 0 detector
x2 rfout2 det2 detref2 vccf ibd isd 0 detector
x3 rfout3 det3 detref3 vccf ibd3 isd3 0 detector
iibd1 vccf ibd1 10u
iibd3 vccf ibd3 10u

* mux load on the outputs
cdet det2 0 20f
cref detref2 0 20f
cisd isd 0 20f

.options method=gear reltol=1e-5 abstol=1e-13 vntol=1e-7

.control
save v(det1) v(det2) v(det3) v(detref2) v(ibd) v(isd) v(x2.col) v(x2.colref) v(x2.bias) i(vsup) v(rfout2) i(vrf2)
tran 2p 50n 0 2p

* levels before the tone
meas tran det_v     avg v(det2)     from=18n to=20n
meas tran detref_v  avg v(detref2)  from=18n to=20n
meas tran ibd_v     avg v(ibd)      from=18n to=20n
meas tran isd_v     avg v(isd)      from=18n to=20n
meas tran bias_v    avg v(x2.bias)  from=18n to=20n
meas tran col_v     avg v(x2.col)   from=18n to=20n
meas tran colref_v  avg v(x2.colref) from=18n to=20n
meas tran isup      avg i(vsup)     from=18n to=20n

* shift with the tone on
meas tran off1 avg v(det1) from=18n to=20n
meas tran off3 avg v(det3) from=18n to=20n
meas tran on1  avg v(det1) from=48n to=50n
meas tran on2  avg v(det2) from=48n to=50n
meas tran on3  avg v(det3) from=48n to=50n
let shift1 = (on1 - off1)*1e3
let shift2 = (on2 - det_v)*1e3
let shift3 = (on3 - off3)*1e3
let level63 = det_v + 0.632*(on2 - det_v)
meas tran t63 when v(det2)=level63 rise=1 from=20n
let tau = (t63 - 20n)*1e9

* output power in mW at 90 mV peak on 50 ohm
let pout = 0.09^2/100*1e3
let slope = shift2/pout

let vce = col_v - det_v
let vceref = colref_v - detref_v
let vce_max = vce
if vceref > vce
  let vce_max = vceref
end

echo "det_v = $&det_v"
echo "detref_v = $&detref_v"
echo "ibd_v = $&ibd_v"
echo "isd_v = $&isd_v"
echo "bias_v = $&bias_v"
echo "vce_max_v = $&vce_max"
let isup_ua = -isup*1e6/3
echo "supply_ua = $&isup_ua"
echo "shift_45_mv = $&shift1"
echo "shift_90_mv = $&shift2"
echo "shift_180_mv = $&shift3"
echo "slope_mv_per_mw = $&slope"
echo "tau_ns = $&tau"

* tap load on rfout
ac lin 1 10g 10g
let y10 = -i(vrf2)/v(rfout2)
let c10 = imag(y10)/(2*3.14159265*10e9)*1e15
let g10 = real(y10)*1e6
echo "load_c_ff = $&c10"
echo "load_g10_us = $&g10"
ac lin 1 22g 22g
let y22 = -i(vrf2)/v(rfout2)
let g22 = real(y22)*1e6
echo "load_g22_us = $&g22"
.endc
.end
