TOLNAR level shifter block bench
* ------------------------------------------------------------
* level_shift_op.sp  level shifter delays, idle current, lowest vdd
* ------------------------------------------------------------
.include ../kit_models.inc
.include ../../spice/level_shift.sp

.param vdd=2.5 vdd_d=1.2

* supplies
vcc vcc 0 {vdd}
vdd vdd 0 {vdd_d}

* standard-cell drive
vin ins 0 pulse(0 {vdd_d} 20n 100p 100p 40n 200n)
rin ins in 1k

x1 in out outb vdd vcc 0 level_shift
cout out 0 100f
coutb outb 0 100f

.options method=gear reltol=1e-4

.control
tran 10p 100n

* delays at half swing
let vhi = v(vdd)[0]
let vch = v(vcc)[0]
meas tran t_in_rise when v(in)=$&vhi/2 rise=1
meas tran t_in_fall when v(in)=$&vhi/2 fall=1
meas tran t_out_rise when v(out)=$&vch/2 rise=1
meas tran t_out_fall when v(out)=$&vch/2 fall=1
meas tran t_outb_fall when v(outb)=$&vch/2 fall=1
meas tran t_outb_rise when v(outb)=$&vch/2 rise=1
let rise_ns = (t_out_rise - t_in_rise)*1e9
let fall_ns = (t_out_fall - t_in_fall)*1e9
let outb_fall_ns = (t_outb_fall - t_in_rise)*1e9
let outb_rise_ns = (t_outb_rise - t_in_fall)*1e9
echo "delay_rise_ns = $&rise_ns"
echo "delay_fall_ns = $&fall_ns"
echo "delay_outb_fall_ns = $&outb_fall_ns"
echo "delay_outb_rise_ns = $&outb_rise_ns"

* levels and idle current in both states
meas tran out_high find v(out) at=58n
meas tran outb_low find v(outb) at=58n
meas tran out_low find v(out) at=98n
meas tran outb_high find v(outb) at=98n
meas tran icc_high find i(vcc) at=58n
meas tran icc_low find i(vcc) at=98n
meas tran idd_high find i(vdd) at=58n
meas tran idd_low find i(vdd) at=98n
let icc_na = -icc_high*1e9
let icc_low_na = -icc_low*1e9
let idd_na = -idd_high*1e9
let idd_low_na = -idd_low*1e9
echo "out_high_v = $&out_high"
echo "out_low_v = $&out_low"
echo "outb_high_v = $&outb_high"
echo "outb_low_v = $&outb_low"
echo "icc_high_na = $&icc_na"
echo "icc_low_na = $&icc_low_na"
echo "idd_high_na = $&idd_na"
echo "idd_low_na = $&idd_low_na"

* lowest vdd that still switches, in 50 mV steps
set vch = $&vch
set vtry = $&vhi
set vmin = $&vhi
repeat 14
  let next = $vtry - 0.05
  set vtry = $&next
  alterparam vdd_d = $vtry
  reset
  tran 10p 100n
  meas tran hi find v(out) at=58n
  meas tran lo find v(out) at=98n
  let hi_limit = 0.9*$vch
  let lo_limit = 0.1*$vch
  if hi < hi_limit
    break
  end
  if lo > lo_limit
    break
  end
  set vmin = $vtry
end
echo "vdd_min_v = $vmin"
.endc
.end
