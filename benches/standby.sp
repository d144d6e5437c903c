TOLNAR standby from a supply ramp and after mission mode
* ------------------------------------------------------------
* standby.sp  IREF removed and restored, two standby histories
* ------------------------------------------------------------
.include kit_models.inc
.param nren=0 vcc_ac=0
.include fixture.inc

rsrc rfin 0 50
rload load 0 50

.include stress_save.inc
.save v(ion) i(vvcc) i(vvdd) i(vitee)

.control
let vcc_final = @vvcc[dc]
let vdd_final = @vvdd[dc]
let nren_final = @vnren[dc]

* ============================================================
* timeline
* ============================================================
* Without IREF the bias settles slowly, so each hold lasts 40 us. At tt the
* standby current still moved by 0.4 to 1.1 uA per us after 20 us, and by
* under 0.11 uA per us after 40 us.
let ramp = 1e-6
let edge = 100e-9
let hold = 40e-6
let mission = 5e-6
let t_return = ramp + hold
let t_return_top = t_return + edge
let t_remove = t_return + mission
let t_remove_low = t_remove + edge
let t_again = t_remove + hold
let t_again_top = t_again + edge
let t_end = t_again + mission

* supplies and the tester's pins rise together, with IREF at 0
alter @vvcc[pwl] = [ 0 0 $&ramp $&vcc_final ]
alter @vvdd[pwl] = [ 0 0 $&ramp $&vdd_final ]
alter @vtee[pwl] = [ 0 0 $&ramp $&vcc_final ]
alter @vnren[pwl] = [ 0 0 $&ramp $&nren_final ]
alter @vrst[pwl] = [ 0 0 $&ramp $&vdd_final ]
alter @vion[pwl] = [ 0 0 $&t_return 0 $&t_return_top 1 $&t_remove 1 $&t_remove_low 0 $&t_again 0 $&t_again_top 1 ]
tran 10n $&t_end

* ============================================================
* waveforms for measure/standby.py
* ============================================================
.include stress_write.inc

let iref_level = v(ion)
let i_vcc = -i(vvcc)
let i_vdd = -i(vvdd)
* The fixture's vitee reads the current into RFOUT. The tee source's
* own current also charges the load's DC block for about 50 us.
let i_tee = i(vitee)
set wr_singlescale
set wr_vecnames
wrdata standby.dat iref_level i_vcc i_vdd i_tee
.endc
.end
