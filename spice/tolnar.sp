* ------------------------------------------------------------
* tolnar.sp  whole TOLNAR IP with bias, detector and test access
* ------------------------------------------------------------
.include ../spice/amplifier.sp
.include ../spice/bias.sp
.include ../spice/detector.sp
.include ../spice/test_mux.sp
.include ../spice/level_shift.sp

* ============================================================
* sequencer models
* ============================================================
* The sequencer is sg13g2_stdcell logic on VDD, run here as its RTL in
* d_cosim. Verilator's build is loaded, because Icarus's libvvp runs only
* once in an ngspice process and several benches run two analyses.
* The bridges give the 0.3 ns edge of a sg13g2_dfrbp_1 into 65 fF (a
* level shifter's 23 fF and the route to it) at 1.2 V in the kit's
* Liberty. With the 0.1 ns edge of the bare load the solver stalled on
* d_cosim's events.
.model seq_rtl d_cosim simulation="$ROOT/build/rtl/tolnar_seq_cosim.so"

* One input threshold, because a level between two would reach the RTL as
* x, and 0 to x to 1 counts as two rising edges of TCK.
.model seq_in adc_bridge in_low={0.5*vdd_d} in_high={0.5*vdd_d}
.model seq_out dac_bridge out_low=0 out_high={vdd_d}
+ t_rise=0.3n t_fall=0.3n

.subckt tolnar rfin rfout vcc vdd gnd iref test tck tmode rst_n nr_en

* signal path
xamp rfin rfout vbb vcas vcol vline vnf pcas pen n1 n2 gnd amplifier

* bias and detector
xbias vcc gnd iref nr_en_h vccf vccd vcol vline vnf vbb vcas pcas pen ibd isg isn vsup vbbs n1 n2 bias
xdet rfout det detref vccd ibd isd gnd detector

* NR enable
* TMODE hands the NR enable from the pin to the sequencer here, so that
* mission mode never waits on the test logic. The sequencer's d_cosim
* model also holds its outputs at 0 through every operating point, which
* would disable NR in the AC, S-parameter and noise benches.
xnrsel nr_sel nr_en qnr tmode vdd gnd sg13g2_mux2_1
xlsnr nr_sel nr_en_h nr_en_hb vdd vcc gnd level_shift

* ============================================================
* test access
* ============================================================
* din and dout are vectors, because vlnggen reorders scalar ports
* (din = {nr_en, tmode, rst_n, tck}, dout = {nr_en, dis, sel[7:0]}).
aseqin [nr_en tmode rst_n tck] [dnr_pin dtmode drst dtck] seq_in
aseq [dnr_pin dtmode drst dtck] [dnr ddis ds7 ds6 ds5 ds4 ds3 ds2 ds1 ds0] seq_rtl
aseqout [dnr ddis ds7 ds6 ds5 ds4 ds3 ds2 ds1 ds0] [qnr qdis q7 q6 q5 q4 q3 q2 q1 q0] seq_out

xmux det detref isg isn isd vsup vbbs gnd test
+ s0 s0b s1 s1b s2 s2b s3 s3b s4 s4b s5 s5b s6 s6b s7 s7b dis vcc gnd test_mux
xls0 q0 s0 s0b vdd vcc gnd level_shift
xls1 q1 s1 s1b vdd vcc gnd level_shift
xls2 q2 s2 s2b vdd vcc gnd level_shift
xls3 q3 s3 s3b vdd vcc gnd level_shift
xls4 q4 s4 s4b vdd vcc gnd level_shift
xls5 q5 s5 s5b vdd vcc gnd level_shift
xls6 q6 s6 s6b vdd vcc gnd level_shift
xls7 q7 s7 s7b vdd vcc gnd level_shift
xlsd qdis dis disb vdd vcc gnd level_shift

* pin loads
xwtck tck gnd cparasitic c=5f
xwtmode tmode gnd cparasitic c=5f
xwrst rst_n gnd cparasitic c=5f
xwnr nr_en gnd cparasitic c=5f
.ends tolnar
