# TOLNAR

TOLNAR is a loss-compensated distributed amplifier in IHP SG13G2, built as
hard IP for a broadband microwave receiver. It gives at least 8 dB of gain
from 1 to 22 GHz with 50 ohm ports, and has a test mode that a production
tester reads at DC. Four npn13G2 cascode cells sit on two artificial 50 ohm
lines. Two common-base negative-resistance (NR) cells in the middle of the
base line cancel the line's rising loss and extend the -3 dB bandwidth.

This release is the first transistor circuit. Every analog block is
transistors on the kit, simulated from its schematic. The test-mode
sequencer, the layout of the gain and NR cells, the Python model and the
datasheet are not built yet (see `signoff/pending`).

## 1. Block diagram

```
 base line   RFIN--C_IN--L/2--G1--L--G2--L'--NR1--Lm--NR2--L'--G3--L--G4--L/2--R_TG--VBB
                                 |      |       |          |       |      |
 collector   vcol--R_TD--L/2-----G1--L--G2--L'--Ce---Lm----Ce--L'--G3--L--G4--L/2--RFOUT
 line          |                                                                    |
             C_TD                                       bench bias tee and load ----+--C_TAP--detector

 bias (from IREF): VBB, VCAS, VNRC, VBN, NR tails, VCCF, sense voltages --> test_mux (8:1) --> TEST
 NR_EN --> level_shift --> NR tails and VNRC source
```

The NR collectors are fed from VNRC through a 0.7 nH spiral and a damped
4 nH spiral, outside the drawn core like the line inductors and Lg.

## 2. Ports

The ports are listed below.

| Port | Kind | Level | Use |
|---|---|---|---|
| RFIN | RF in | 50 ohm | AC-coupled by C_IN (10 pF) |
| RFOUT | RF out | 50 ohm | DC feed from the bench bias tee at the supply voltage |
| VCC | supply | 2.375 to 2.625 V | Bias, NR, detector, mux, level shifters |
| VDD | supply | 1.08 to 1.32 V | Level-shifter inputs |
| GND | ground | 0 V | Common and substrate |
| IREF | bias in | 100 uA | Sourced by the bench, 0.92 V on the pin at typical |
| TEST | analog out | 0 to VCC | Open in mission mode |
| TCK, TMODE, RST_N | digital in | VDD | Tester clock, test mode, reset (sequencer not built) |
| NR_EN | digital in | VDD | NR enable |

## 3. Results

Every figure below is from the schematic (no layout is drawn yet), made by
`signoff run signoff/tolnar.toml` in `.ci/run` on 2026-12-22, which ended
in SIGNOFF OPEN. The corners are tt (2.5 V, 27 C), slow_hot (ss, 2.375 V, 85 C),
slow_cold (ss, 2.375 V, -20 C) and fast_cold (ff, 2.625 V, -20 C). The
dc rows run at 2.625 V at every corner. Mismatch rows use fixed seeds at
typical.

| Row | Limit | Typical | Worst | Worst at |
|---|---|---|---|---|
| S21, 1 to 22 GHz | at least 8 dB | 13.49 dB | 11.07 dB | slow_hot |
| S11, 1 to 15 GHz | at most -7 dB | -12.50 dB | -10.92 dB | fast_cold |
| S22, 1 to 15 GHz | at most -7 dB | -21.39 dB | -14.49 dB | slow_hot |
| Rollett k, 0.1 to 60 GHz | above 1 | 5.47 | 3.18 | fast_cold |
| \|Delta\|, 0.1 to 60 GHz | below 1 | 0.54 | 0.60 | fast_cold |
| VCC ripple at RFOUT, 1 MHz to 1 GHz | at most -20 dB | -34.3 dB | -31.7 dB | fast_cold |
| Largest HBT Vce, 2.625 V | at most 1.5 V | 1.366 V | 1.425 V | slow_hot |
| Largest HBT Vce, 20 mismatch samples | at most 1.5 V | | 1.394 V | tt |
| NR bandwidth gain (typical only) | at least 6% | 7.24% | | |
| Detector prediction of S21 at 10 GHz | within 1.5 dB | 0.00 dB (calibrated here) | 0.79 dB | slow_hot |
| Detector prediction, 8 mismatch samples | within 1.5 dB | | 0.12 dB | tt |
| Detector time constant | under 20 ns | 4.26 ns | 5.78 ns | slow_hot |
| Power at 2.5 V (typical only) | at most 70 mW | 50.6 mW | | |
| Tone gain, 2, 10 and 20 GHz, whole IP | at least 8 dB | 13.46 dB | 11.27 dB | slow_hot |
| Kick residue 3 to 4 ns after 20 ps | at most -30 dB | -50.8 dB | -48.7 dB | fast_cold |
| S21 with 20 mismatch samples | at least 8 dB | | 12.98 dB | tt |
| VBB loop decay after a 10 uA step | at most 0.1 | 6e-9 | 4e-8 | slow_cold |
| Noise figure at 10 GHz (stretch) | at most 6 dB | 6.68 dB | 7.36 dB | slow_cold |
| Gain ripple, 1 to 22 GHz (stretch) | at most 1 dB | 0.63 dB | 2.01 dB | slow_hot |

The stretch rows are missed and gate nothing. The noise figure is an
estimate from .noise. The test-mode, model and logic rows are not measured
yet and stand in `signoff/pending` with their reasons. The VBB loop row is
the project's own.

## 4. Set-up and use

The project needs ngspice 45 with the OSDI models of the kit, the IHP
SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`), Python 3.11 with the
packages in `requirements.txt` (numpy, scipy, scikit-rf, matplotlib,
pytest), GNU make and patch, and the sign-off command `signoff`. `signoff`
judges every row of the specification. Only a run that ends in
SIGNOFF PASS is signed off. This release ends in SIGNOFF OPEN.

On a fresh machine two commands do all the set-up:

| Command | Result |
|---|---|
| `make` | Simulates the whole amplifier at typical and writes `build/tolnar_tt.s2p` with a short summary |
| `make test` | Runs exactly what CI runs: the model and measurement tests, then `signoff run` on every configuration in `signoff/` |

`make sim BENCH=name [VDD=2.625]` runs one bench at typical by hand, and
`make calibrate` remakes the detector calibration in
`benches/detector_calibration.toml` (generated, committed).
`python3 -m model.nr_bandwidth model/planned.toml` runs the line
equations for the NR bandwidth gain. `.ci/run` installs what CI uses and
calls `make test`. On 2026-12-22 `.ci/run` on a fresh clone with an empty
HOME took 278 s of wall time on this machine's eight cores, of which
the sign-off run is nearly all.

## 5. Files

| Folder | Contents |
|---|---|
| `spice/` | One block a file: gain_cell, nr_cell, ind_q10, choke, bias, detector, test_mux, level_shift, and the levels above (amplifier, tolnar) |
| `benches/` | ngspice decks named as the specification's benches, the fixture and the detector calibration |
| `measure/` | Measurements that the benches' post steps run |
| `model/` | Line equations and the NR bandwidth run |
| `signoff/` | The locked limits, the configuration and the pending list |
| `tests/` | Tests of the model and the measurements, their cases, and planted faults |
| `doc/` | Design review and design failures |
