TOLNAR supply order and IREF presence, stress maxima over time
* ------------------------------------------------------------
* sequence.sp  VCC and bias tee in four orders
* ------------------------------------------------------------
.include kit_models.inc
.param nren=1 vcc_ac=0 order=1 iref_on=1
.include fixture.inc

rsrc rfin 0 50
rload load 0 50

* history selectors, read by the control section
vorder order_level 0 dc {order}
viref_on iref_on_level 0 dc {iref_on}

.include stress_save.inc
.save v(vcc) v(tee) v(ion) i(vitee)
+ @q.xdut.xamp.xnr1.xq1.qnpn13g2[ic] @q.xdut.xamp.xnr2.xq1.qnpn13g2[ic]

.control
let vcc_final = @vvcc[dc]
let vdd_final = @vvdd[dc]
let nren_final = @vnren[dc]
* rounded, because a parameter of 3.0 reads 4e-16 over 3
let order = floor(@vorder[dc] + 0.5)
let iref_on = floor(@viref_on[dc] + 0.5)

* ============================================================
* supply order
* ============================================================
* order  VCC and VDD                 bias tee
*   1    0 to 1 us                   5 to 6 us
*   2    5 to 6 us                   0 to 1 us
*   3    0 to 10 ns                  0 to 10 ns
*   4    0 to 50 us                  0 to 50 us
let lag = 5e-6
let settle = 6e-6
let ramp = 1e-6
let vcc_start = 0
let tee_start = 0
let known = 0
if order = 1
  let tee_start = lag
  let known = 1
end
if order = 2
  let vcc_start = lag
  let known = 1
end
if order = 3
  let ramp = 10e-9
  let known = 1
end
if order = 4
  let ramp = 50e-6
  let known = 1
end
if known = 0
  echo Error: the parameter order takes 1, 2, 3 or 4
end
if iref_on <> 0
  if iref_on <> 1
    echo Error: the parameter iref_on takes 0 or 1
  end
end

let vcc_top = vcc_start + ramp
let tee_top = tee_start + ramp
let t_end = vcc_top + settle
if tee_top > vcc_top
  let t_end = tee_top + settle
end

* ramps
* A ramp that starts at 0 is written without its start, because ngspice
* warns of a repeated PWL time. NR_EN and RST_N rise in 10 ns once VDD is
* up, because on a slow ramp they crossed the sequencer's input threshold
* with d_cosim's time behind the solver's, and the tee-first run took
* twice as long.
let pin_top = vcc_top + 10e-9
if vcc_start > 0
  alter @vvcc[pwl] = [ 0 0 $&vcc_start 0 $&vcc_top $&vcc_final ]
  alter @vvdd[pwl] = [ 0 0 $&vcc_start 0 $&vcc_top $&vdd_final ]
else
  alter @vvcc[pwl] = [ 0 0 $&vcc_top $&vcc_final ]
  alter @vvdd[pwl] = [ 0 0 $&vcc_top $&vdd_final ]
end
if tee_start > 0
  alter @vtee[pwl] = [ 0 0 $&tee_start 0 $&tee_top $&vcc_final ]
else
  alter @vtee[pwl] = [ 0 0 $&tee_top $&vcc_final ]
end
alter @vnren[pwl] = [ 0 0 $&vcc_top 0 $&pin_top $&nren_final ]
alter @vrst[pwl] = [ 0 0 $&vcc_top 0 $&pin_top $&vdd_final ]

* IREF is there from the start or never
alter vion dc = $&iref_on
tran 2n $&t_end

* ============================================================
* waveforms for measure/sequence.py
* ============================================================
.include stress_write.inc

let vcc = v(vcc)
let tee = v(tee)
let iref_level = v(ion)
* The fixture's vitee reads the current into RFOUT. The tee source's
* own current also charges the load's DC block for about 50 us.
let i_tee = i(vitee)
let ic_nr1 = @q.xdut.xamp.xnr1.xq1.qnpn13g2[ic]
let ic_nr2 = @q.xdut.xamp.xnr2.xq1.qnpn13g2[ic]
set wr_singlescale
set wr_vecnames
wrdata sequence.dat vcc tee iref_level i_tee ic_nr1 ic_nr2
.endc
.end
