# TOLNAR

TOLNAR is a loss-compensated distributed amplifier in IHP SG13G2, built as
hard IP for a broadband microwave receiver. It gives at least 8 dB of gain
from 1 to 22 GHz with 50 ohm ports, and has a test mode that a production
tester reads at DC. Four npn13G2 cascode cells sit on two artificial 50 ohm
lines. Two common-base negative-resistance (NR) cells in the middle of the
base line cancel the line's rising loss and extend the -3 dB bandwidth.

Every analog block is transistors on the kit. The gain and NR cells are
drawn, and every bench simulates their extracted netlists; the other
blocks are simulated from their schematics. A small SystemVerilog
sequencer on sg13g2_stdcell steps the test mux and the NR enable on the
tester's clock, and runs in every whole-IP bench through ngspice's
d_cosim. A Python model rebuilds the amplifier from block simulations at
each corner. The datasheet, `doc/datasheet.rst`, is generated from the
last sign-off runs by `make datasheet`, and holds every row with its
minimum, typical and maximum, the test sequence, the drawn cells and the
model's Touchstone files.

## 1. Block diagram

```
 base line   RFIN--C_IN--L/2--G1--L--G2--L'--NR1--Lm--NR2--L'--G3--L--G4--L/2--R_TG--VBB
                                 |      |       |          |       |      |
 collector   vcol--R_TD--L/2-----G1--L--G2--L'--Ce---Lm----Ce--L'--G3--L--G4--L/2--RFOUT
 line          |   (vline)                                                          |
             C_TD                                       bench bias tee and load ----+--C_TAP--detector

 bias (from IREF): VBB, VCAS (from vline), NR feed supply vnf (from vcol), pcas, VCCF, sense voltages
                   (DET, DETREF, ISG, ISN, ISD, VSUP, a copy of VBB) --> test_mux (8:1) --> TEST
 TCK, TMODE, RST_N, NR_EN --> tolnar_seq --> level_shift (x9) --> mux selects, TEST discharge
 NR_EN, tolnar_seq's nr_en --> mux2 (by TMODE) --> level_shift --> NR feed switches and pcas
```

Each NR cell carries its own collector feed: a 60/0.35 um LV PMOS cascode
over 150 ohm, with an HV enable switch behind the resistor, hung from the
collector line's DC through an RC filter. No coil touches the collector.
The bias supplies 4.6 uA of each NR HBT's base current at its base's
decoupled end, which keeps the collector near the base level, so the
cascode stays saturated at 2.375 V and 85 C. With NR disabled that end is
held at ground. When NR_EN changes, the switches' gate ramps, so the feed
current starts only after the HBT's base has charged and stops before the
base is released.
The line inductors and Lg stay outside the drawn cells as models.

## 2. Ports

The ports are listed below.

| Port | Kind | Level | Use |
|---|---|---|---|
| RFIN | RF in | 50 ohm | AC-coupled by C_IN (10 pF) |
| RFOUT | RF out | 50 ohm | DC feed from a bias tee at the supply voltage; the power-up figures hold with a tee of 5.6 uH with 0.5 ohm and a 1 uF DC block into the 50 ohm load, as in the sequence bench |
| VCC | supply | 2.375 to 2.625 V | Bias reference, detector, mux, level shifters; may rise before or after the bias tee |
| VDD | supply | 1.08 to 1.32 V | Sequencer and level-shifter inputs |
| GND | ground | 0 V | Common and substrate |
| IREF | bias in | 100 uA, 80 to 120 uA | Sourced by the bench, 0.92 V on the pin at typical; 0 puts the IP in standby |
| TEST | analog out | 0 to VCC | Open in mission mode, for a tester of 1 Mohm and 50 pF |
| TCK, TMODE, RST_N | digital in | VDD | Tester clock (2 MHz at most), test mode, asynchronous reset |
| NR_EN | digital in | VDD | NR enable while TMODE is low: wideband (1) or low noise (0); NR stays off without IREF or VCC |

## 3. Results

Every figure below was made by `.ci/run` (`make test`: `signoff run` on
`signoff/tolnar.toml`, `signoff/gain_cell.toml` and
`signoff/nr_cell.toml`) on a fresh clone of commit f3c4ff6 on
2026-12-23, in 1294 s. The gain and NR cells are the extracted netlists of their
drawn layouts (capacitance only); the bias, detector, test mux, level
shifters and the line inductors are simulated from their schematics and
models, and the sequencer from its RTL. The corners are tt (2.5 V,
27 C), slow_hot (ss, 2.375 V, 85 C), slow_cold (ss, 2.375 V, -20 C) and
fast_cold (ff, 2.625 V, -20 C). The vce and toggle rows run at 2.625 V,
and the replica rows at 2.375 and 2.625 V, at every corner. Mismatch
rows use fixed seeds at typical. `doc/datasheet.rst` gives every row
with its minimum, typical and maximum.

The table gives the whole IP's rows.

| Row | Limit | Typical | Worst | Worst at |
|---|---|---|---|---|
| S21, 1 to 22 GHz | at least 8 dB | 14.49 dB | 11.82 dB | slow_hot |
| S11, 1 to 15 GHz | at most -7 dB | -13.11 dB | -11.55 dB | fast_cold |
| S22, 1 to 15 GHz | at most -7 dB | -24.70 dB | -15.10 dB | fast_cold |
| Rollett k, 0.1 to 60 GHz | above 1 | 14.56 | 12.06 | slow_cold |
| \|Delta\|, 0.1 to 60 GHz | below 1 | 0.29 | 0.38 | fast_cold |
| VCC ripple at RFOUT, 1 MHz to 1 GHz | at most -20 dB | -45.2 dB | -44.0 dB | fast_cold |
| Largest HBT Vce, 2.625 V | at most 1.5 V | 1.334 V | 1.366 V | slow_hot |
| Largest HBT Vce, 20 mismatch samples | at most 1.5 V | | 1.367 V | tt |
| NR bandwidth gain (typical only) | at least 6% | 2.3% (missed, recorded out of reach) | | |
| Detector prediction of S21 at 10 GHz | within 1.5 dB | 0.03 dB (calibrated here) | 0.79 dB | slow_hot |
| Detector prediction, 8 mismatch samples | within 1.5 dB | | 0.21 dB | tt |
| Detector time constant | under 20 ns | 4.13 ns | 5.74 ns | slow_hot |
| Power at 2.5 V (typical only) | at most 70 mW | 50.3 mW | | |
| Model against the extracted S21, 1 to 22 GHz | within 1 dB | 0.02 dB | 0.09 dB | slow_hot |
| Tone gain, 2, 10 and 20 GHz, whole IP | at least 8 dB | 14.45 dB | 11.79 dB | slow_hot |
| Kick residue 3 to 4 ns after 20 ps | at most -30 dB | -63.3 dB | -60.4 dB | fast_cold |
| S21 with 20 mismatch samples | at least 8 dB | | 13.64 dB | tt |
| VBB loop decay after a 10 uA step | at most 0.1 | 3e-8 | 6e-8 | fast_cold |
| Test-mode steps read outside their window | 0 | 0 | 0 | every corner |
| Test-mode steps checked, NR both ways | at least 6 | 8 | 8 | every corner |
| Sequencer testbench failures, unknowns after reset | 0 | 0, 0 | | |
| Sequencer setup and hold slack, slow and fast | at least 0 ns | | 148.69 ns, 0.17 ns | |
| Sequencer violations after routing | 0 | 0 | | |
| VBB loop phase margin (own row) | at least 45 degrees | 84.6 degrees | 82.6 degrees | fast_cold |
| Replica current against 875 uA, NR on and off (own row) | within 2% | 0.78% | 1.06% | slow_cold, 2.375 V |
| Gain-cell current change between NR states (own row) | under 2% | 0.69% | 0.82% | slow_cold, 2.375 V |
| NR-on -3 dB edge, typical only (own row) | at least 94 GHz | 95.3 GHz | | |
| NR start-up from a 1 us supply ramp (own row) | at most 3 us | 2.27 us | 2.44 us | slow_hot |
| NR feed thin-oxide voltage, 2.625 V (own row) | at most 1.32 V | 1.10 V | 1.22 V | fast_cold |
| Largest HBT Vce through NR_EN toggles, 2.625 V (own row) | at most 1.5 V | 1.411 V | 1.436 V | fast_cold |
| NR feed thin-oxide voltage through NR_EN toggles, 2.625 V (own row) | at most 1.32 V | 1.18 V | 1.26 V | fast_cold |
| NR settling after NR_EN rises, 2.625 V (own row) | at most 3 us | 1.95 us | 2.16 us | slow_hot |
| Noise figure at 10 GHz (stretch) | at most 6 dB | 6.31 dB | 6.62 dB | slow_cold |
| Gain ripple, 1 to 22 GHz (stretch) | at most 1 dB | 0.15 dB | 1.64 dB | slow_hot |

The stretch rows are missed and gate nothing. The noise figure is an
estimate from .noise, with the 50 ohm source at the simulation
temperature rather than at 290 K, so it reads low at 85 C and high
at -20 C. The NR bandwidth row is printed unmet and is recorded out of
reach in the locked limits, with three attempt records in
`doc/attempts/` (design review, finding F6). The other missed rows
stand in `signoff/pending` with their reasons, and `doc/failures.rst`
records the attempts on them. The four planted faults of
`signoff/tolnar.toml` (a base termination to ground, caught by s21;
G4's collector on G1's node, caught by model_s21; a dwell one period
short, caught by logic_bench; the VCAS divider left on in standby,
caught by standby_current) are caught. The layout fault of
`signoff/gain_cell.toml` (a Via1 row left out) is caught by LVS, and
that of `signoff/nr_cell.toml` (the NR collector hub narrowed beside its
riser) by `make density`.

The modes and supply conditions have rows of their own, from the same
run. The low-noise rows run the sparam, noise and power benches with
NR_EN low. The standby rows come from `benches/standby.sp`, which ramps
the supplies with IREF at 0, restores IREF, removes it in 100 ns after
mission mode and restores it again, with NR_EN low and high (the ff
rows at 2.625 V and 85 C). The supply-order rows come from
`benches/sequence.sp` with VCC first, the tee first and both in 10 ns,
IREF present and absent; the 50 us ramps run in `make sequence`
(`doc/sequence.rst`, every order at every corner, no row missed). The
IREF rows run the dc and loop-gain benches at 80 and 120 uA.

| Row | Limit | Typical | Worst | Worst at |
|---|---|---|---|---|
| Low-noise S21, 1 to 22 GHz | at least 8 dB | 14.40 dB | 11.90 dB | slow_hot |
| Low-noise S11, 1 to 15 GHz | at most -7 dB | -12.99 dB | -11.45 dB | fast_cold |
| Low-noise S22, 1 to 15 GHz | at most -7 dB | -24.74 dB | -15.10 dB | fast_cold |
| Low-noise Rollett k, \|Delta\| | above 1, below 1 | 16.19, 0.33 | 6.45, 0.39 | fast_cold |
| Low-noise noise figure at 10 GHz | at most 5 dB | 4.42 dB | 4.82 dB | slow_cold |
| Low-noise power at 2.5 V (typical only) | at most 70 mW | 42.4 mW | | |
| Standby supply current | at most 50 uA | 12.0 uA | 15.1 uA | fast_cold |
| Standby supply current, ff, 2.625 V, 85 C | at most 50 uA | | 19.3 uA | NR_EN high |
| Standby recovery after IREF returns | at most 2 us | 0.49 us (NR_EN low), 1.72 us (high) | 1.83 us | slow_hot |
| Standby current, the two histories apart | at most 5 uA | 0.02 uA | 0.04 uA | ff, 85 C |
| Largest HBT Vce over the standby run | at most 1.5 V | 2.19 V (missed) | 2.68 V | ff, 85 C |
| Feed thin-oxide voltage over the standby run | at most 1.32 V | 0.87 V (NR_EN low), 2.55 V (high, missed) | 2.72 V | fast_cold |
| Largest HBT Vce while the supplies rise | at most 1.5 V | 1.34 V | 1.42 V | slow_cold, 10 ns |
| Feed thin-oxide voltage while the supplies rise | at most 1.32 V | 0.99 V | 1.21 V | fast_cold, tee first |
| NR current with VCC absent | at most 1% | 7e-6% | 1e-5% | slow_cold |
| Largest HBT Vce, IREF 80 and 120 uA | at most 1.5 V | 1.37 V | 1.43 V | slow_hot, 120 uA |
| Replica current against 8.75 x IREF | within 2% | 1.14% | 1.93% | slow_cold, 120 uA, 2.375 V |
| Gain-cell current change between NR states, IREF range | under 2% | 0.98% | 1.40% | slow_cold, 120 uA, 2.375 V |
| VBB loop phase margin, IREF range | at least 45 degrees | 83.1 degrees | 80.8 degrees | fast_cold, 80 uA |
| NR feed thin-oxide voltage, IREF range, 2.625 V | at most 1.32 V | 1.24 V | 1.327 V (missed) | fast_cold, 80 uA |

The standby rows on Vce and the feed's thin-oxide voltage are missed at
the removal and the returns of IREF, where the bias follows IREF faster
than the IREF-present gate acts. The held standby state also misses the
Vce row at 85 C and 2.625 V: the hold divider keeps VCAS at 0.65 of the
line's DC, and each gain cell's CE device, with its base at 0 V, carries
nearly all of it. The NR feed's thin-oxide voltage at IREF 80 uA misses
by 7 mV. These rows stand in `signoff/pending`, with their attempts in
`doc/attempts/`.

The VBB loop's phase margin comes from `benches/vbb_loop.sp`, which
breaks the loop at the replica's collector with a series probe (vloop,
a wire on silicon) and injects a voltage and then a current there
(Tian's method). `measure/vbb_loop.py` turns the two runs into the loop
gain and reads the worst margin over its unity crossings. The dc bench
prints the replica's collector current, its source's Vsd and each gain
cell's collector current in both NR states.

The drawn cells' own rows are given next. The gain cell signs off. The NR
cell meets its in-band and capacitance rows at every corner, and misses
its 80 and 100 GHz rows at slow_hot only, where the HBT itself cannot
give them (three attempts in `doc/attempts/nr_cell_slow_hot.rst`).

| Row | Limit | Typical | Worst | Worst at |
|---|---|---|---|---|
| Gain cell \|y21\| at 22 GHz | at least 32.4 mS | 61.8 mS | 52.7 mS | slow_hot |
| NR tap Re(Y), 1 to 22 GHz, NR on | at most 0.1 mS | 0.067 mS | 0.090 mS | slow_hot |
| NR tap Re(Y), 1 to 22 GHz, NR off | at most 0.1 mS | 0.075 mS | 0.098 mS | slow_hot |
| NR tap -Re(Y) at 80 GHz | at least 1.3 mS | 1.63 mS | 1.13 mS | slow_hot |
| NR tap -Re(Y) at 100 GHz | at least 2.0 mS | 2.34 mS | 0.64 mS | slow_hot |
| NR tap C, 1 to 60 GHz, NR on | 25.2 to 46.8 fF | 33.6 to 40.7 fF | 45.2 fF | slow_hot |
| NR tap C, 1 to 60 GHz, NR off | 25.2 to 46.8 fF | 38.9 to 39.4 fF | 41.1 fF | slow_hot |

The NR enable's edges are ordered in the bias, so that NR_EN can change in
mission mode. The toggle bench (`benches/toggle.sp`, read by
`measure/toggle.py`) runs NR_EN off, on and off in one transient at
2.625 V and gives every HBT's Vce and every thin-oxide feed device's
terminal voltages as maxima over time. Before the edges were ordered it
read 2.44 V on the NR HBT and 1.90 V on the feed cascode at tt
(schematic). `make crossings` ran every block's benches, the toggle bench
among them, at the four crossing corners on the redrawn cells
(`doc/crossings.rst`): the NR cell's in-band rows hold there, and its 80
and 100 GHz rows miss at ss, 85 C as at slow_hot and its 100 GHz row at
ss, -20 C with best-case passives (1.86 mS).

Every DC path of both drawn cells is sized from its largest current by
the kit's maximum current densities (SG13G2 process specification,
section 2.15, eleven years at 105 C), with its current and allowed figure
beside each strap in `layout/core.py`. The gain cell's paths carry
6.0 mA, the largest of 3.72 mA at fast_cold and 5.67 mA over the dc
bench's 20 mismatch samples at tt, both at 2.625 V. The NR cell's paths
carry 1.8 mA against 1.61 mA. signoff does not check current density, so
`make density` (`layout/density.py`, the project's own check, run in CI)
measures the 44 paths listed in `layout/density.toml` on the GDS and
fails when one is narrower, or has fewer vias, than its current needs.
The contacts inside the kit's PCells are not checked.

The drawn cells are shown below (`make layout-png`). The gain cell is
55.3 by 37.7 um with the CB device over the CE device; the NR cell is
73.3 by 45.2 um.

![gain cell](doc/img/gain_cell_layout.png)
![NR cell](doc/img/nr_cell_layout.png)

## 4. Test mode

The test mux is stepped by tolnar_seq (`rtl/tolnar_seq.sv`), a step
counter and a period counter in one TCK domain, placed and routed on
sg13g2_stdcell by the kit's stock OpenROAD flow. With TMODE high, each
step opens with one TCK period in which every select is off, then dwells
for eight periods on its mux input, and the tester reads TEST at the end
of the dwell. The discharge is asserted by the rising edge that opens a
step and released by the falling edge half a period later, so TEST floats
for half a period before the next select closes. A step takes 4.5 us at
2 MHz and the whole sequence 36 us, after which it starts again. With
TMODE or RST_N low, every select and the discharge are off at once and
the counters are held at their start.

The steps are listed below. Mux input 7 (ground) is never selected.

| Step | nr_en | Mux input |
|---|---|---|
| 0 | 1 | DET, detector output |
| 1 | 1 | DETREF, detector replica |
| 2 | 1 | ISG, replica current copy (7 kohm) |
| 3 | 1 | ISN, NR bias current (10 kohm) |
| 4 | 0 | ISN with NR disabled |
| 5 | 1 | ISD, detector bias current |
| 6 | 1 | VSUP, VCC divided by two |
| 7 | 1 | VBB, through a copy of its follower |

`benches/testmode.sp` runs one whole sequence on the IP at every corner,
with TCK at 2 MHz through 1 kohm and the tester's 1 Mohm and 50 pF on
TEST. A reading counts as an error when TEST at the end of the dwell is
off the selected node, taken as the node was just before its select
closed, by more than 1.5% plus 2 mV: the tester's own load across the
9.1 kohm taps and a gate reads up to 1.1% low, and eight time constants
leave 0.03%. VBB must also move less than 5 mV while TEST is loaded, two
selects or a select and the discharge must never overlap, and ISN with NR
disabled must read under a tenth of ISN enabled. The sequencer runs in
d_cosim as Verilator's build of `rtl/tolnar_seq_cosim.sv`, whose one
input and one output vector carry {nr_en_pin, tmode, rst_n, tck} and
{nr_en, discharge, sel[7:0]}. Its outputs reach the level shifters
through bridges with 0.3 ns edges. In the d_cosim build (Verilator, two
states) the counters take their start state only on a falling edge of
RST_N or TMODE while the other is high, so a simulation takes RST_N low
once after TMODE has risen and before the first TCK edge. Without that
edge the first step has no open period or discharge, and every step runs
one period early. `doc/failures.rst` (note 17) gives
why Verilator rather than Icarus, and why a sg13g2_mux2_1 hands NR_EN
from the pin to the sequencer.

Two command benches verify the logic. `sequencer`
(`tests/rtl/run_sequencer.sh`) runs a self-checking Icarus testbench
against a reference model of the step table through two whole
sequences, with TMODE and RST_N dropped mid-sequence with TCK running
and stopped, and an Icarus reset test over 108 combinations of unknown
and known inputs. `flow` (`flow/run.sh`) runs the stock ORFS flow for
ihp-sg13g2 with TCK at 500 ns and times the routed database at the slow
and fast corners one at a time, with a 5% derate. The planted fault
`tests/faults/seq_short_dwell.patch` shortens the dwell to seven periods.

## 5. Model

The Python model in `model/` rebuilds the amplifier from its blocks at
each corner. Its command bench `model` simulates the whole IP's operating
point, then the four gain cells as two-ports at their own levels, one NR
cell with its feed and bias, and the two rsil terminations, all on the
extracted core. It cascades both lines' T sections with scikit-rf, using
the line values typed in `model/design.toml`, and compares the result
with the sparam deck's S21 from 1 to 22 GHz. `make model` runs it at the
four corners and writes `build/model/tolnar_C_model.s2p` beside the
transistors' `build/model/tolnar_C.s2p`, and the picture below. In the
closing CI run the model's noise figure at 10 GHz (4.52 to 4.97 dB over
the corners, model, from `make model` in the same clone) lies 1.63 to
1.75 dB below the noise bench's (.noise
on the extracted core), because the model treats the NR cells and their
feeds as noiseless. The planted fault
`tests/faults/gain_cell_wrong_collector_node.patch` moves G4's collector
to G1's line node, which the model, with its own line values, does not
follow.

![model against transistors](doc/img/model_s21.png)

## 6. Set-up and use

The project needs ngspice 45 with the OSDI models of the kit and its
vlnggen script, the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`),
Icarus Verilog and Verilator, OpenROAD-flow-scripts in `FLOW_HOME` with
OpenROAD and Yosys, Python 3.11 with the packages in `requirements.txt`
(numpy, scipy, scikit-rf, matplotlib, pytest), a Python with the klayout
module in `PYTHON_EXE` for the layout script, GNU make and patch, and the
sign-off command `signoff`. `signoff`
judges every row of the specification. Only a run that ends in
SIGNOFF PASS is signed off. This release ends in SIGNOFF OPEN.

On a fresh machine two commands do all the set-up:

| Command | Result |
|---|---|
| `make` | Draws the gain and NR cells into `build/gds/`, builds the sequencer for d_cosim into `build/rtl/`, simulates the whole amplifier at typical on the extracted cells and writes `build/tolnar_tt.s2p` |
| `make test` | Runs exactly what CI runs: the model and measurement tests, the current-density check of the drawn cells, then `signoff run` on every configuration in `signoff/` |

`signoff sim signoff/tolnar.toml NAME --corner tt [--at vdd=2.625]` runs one bench at typical by hand.
`make layout-png` redraws the cells' pictures, `make crossings` reruns the
crossing corners, `make sequence` runs every supply order at every corner, and `make calibrate` remakes the detector calibration in
`benches/detector_calibration.toml` (generated, committed).
`make model` runs the model at the four corners, and `make datasheet`
redraws `doc/img/sparam.png`, `bandwidth.png`, `noise.png`,
`modes_sparam.png` and `modes_noise.png` and writes
`doc/datasheet.rst` from the run folders that `make test` leaves in
`build/signoff/`. `.ci/run` installs what CI uses and
calls `make test`. On 2026-12-23 `.ci/run` on a fresh clone of commit
87ba316 with an empty HOME took 557 s of wall time on this machine's
eight cores, of which the whole IP's sign-off run is nearly all.

## 7. Files

| Folder | Contents |
|---|---|
| `spice/` | One block a file: gain_cell, nr_cell, ind_q10, bias, detector, test_mux, level_shift, and the levels above (amplifier, tolnar) |
| `layout/` | The klayout.db script that draws gain_cell and nr_cell into `build/gds/`, the current-density check and its table of paths, and the script for their pictures in `doc/img/` |
| `crossings/` | The crossing corners, run outside CI by `make crossings` into `doc/crossings.rst` |
| `sequence/` | Every supply order at every corner, run outside CI by `make sequence` into `doc/sequence.rst` |
| `benches/` | ngspice decks named as the specification's benches, the fixture, the detector calibration and the stressed-device includes that `measure/stress.py` generates |
| `measure/` | Measurements that the benches' post steps run |
| `rtl/` | The test-mode sequencer and its wrapper for d_cosim |
| `flow/` | The ORFS configuration, constraints and the script of the `flow` bench |
| `model/` | The Python model and its bench |
| `signoff/` | The locked limits, the configurations (whole IP, gain cell, NR cell) and the pending list |
| `tests/` | Tests of the model, the measurements, the current-density check and the datasheet, the sequencer's Icarus benches (`tests/rtl/`), their cases, and planted faults |
| `doc/` | The datasheet and its generator (`doc/datasheet/`), design review, design failures, the NR bandwidth attempts (`doc/attempts/`), the crossings' record and the pictures |
