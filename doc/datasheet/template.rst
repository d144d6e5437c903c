.. ------------------------------------------------------------
.. template.rst  text of the TOLNAR datasheet
.. ------------------------------------------------------------

TOLNAR loss-compensated distributed amplifier
=============================================

1. Description
--------------

TOLNAR is a four-cell distributed amplifier in IHP SG13G2, delivered as hard
IP for a broadband microwave receiver. It gives at least 8 dB of gain from 1
to 22 GHz between 50 ohm ports, and a production tester reads its test mode
at DC.

Four npn13G2 cascode gain cells sit on two artificial 50 ohm lines of 125 pH
and 50 fF sections. Each cell loads the base line with a conductance that
rises with frequency, so the line's loss rises too. Two common-base
negative-resistance (NR) cells are placed in the middle of the base line as
T sections, and their negative conductance, which also rises with
frequency, cancels part of that loss and extends the -3 dB bandwidth. The
collector line carries matching capacitors at the same positions, so both
lines keep equal delay.

Each NR cell has its own collector feed, a 60/0.35 um LV PMOS cascode over
150 ohm with an HV enable switch behind the resistor, and the bias supplies
part of the NR HBT's base current, which keeps its collector near its base
level at the slow corners. The feed hangs from the collector line's DC
through an RC filter, and no coil touches the collector. When NR_EN changes,
the feed current ramps over about 1 us, so that no HBT or thin-oxide device
is overstressed through the change. A mirror from IREF biases the whole IP. An emitter-follower
square-law detector reads the output level, and an 8:1 MOS mux brings the
detector and the bias nodes to the TEST pin. The line inductors and the NR
cells' base inductors are lumped models with a Q of 10 at 20 GHz, placed
outside the drawn cells.

The block diagram is shown below.

::

   base line   RFIN--C_IN--L/2--G1--L--G2--L'--NR1--Lm--NR2--L'--G3--L--G4--L/2--R_TG--VBB
                                   |      |       |          |       |      |
   collector   vcol--R_TD--L/2-----G1--L--G2--L'--Ce---Lm----Ce--L'--G3--L--G4--L/2--RFOUT
   line          |   (vline)                                                          |
               C_TD                                       bias tee and load ----------+--C_TAP--detector

   bias (from IREF): VBB, VCAS (from vline), NR feed supply vnf (from vcol), pcas, VCCF, sense voltages
                     (DET, DETREF, ISG, ISN, ISD, VSUP, a copy of VBB) --> test_mux (8:1) --> TEST
   TCK, TMODE, RST_N, NR_EN --> tolnar_seq --> level_shift (x9) --> mux selects, TEST discharge
   NR_EN, tolnar_seq's nr_en --> mux2 (by TMODE) --> level_shift --> NR feed switches and pcas

2. Ports
--------

The ports of the IP are listed below.

.. list-table:: Ports
   :header-rows: 1
   :widths: 14 12 18 56

   * - Port
     - Kind
     - Level
     - Use
   * - RFIN
     - RF in
     - 50 ohm
     - DC-blocked on chip by C_IN (10 pF)
   * - RFOUT
     - RF out
     - 50 ohm
     - DC feed from an external bias tee at the VCC voltage
   * - VCC
     - supply
     - 2.375 to 2.625 V
     - Bias, NR feeds, detector, mux and level shifters
   * - VDD
     - supply
     - 1.08 to 1.32 V
     - Sequencer and level-shifter inputs
   * - GND
     - ground
     - 0 V
     - Common and substrate
   * - IREF
     - bias in
     - 100 uA
     - Reference current, sourced from outside
   * - TEST
     - analog out
     - 0 to VCC
     - Test-mode reading into the tester's 1 Mohm and 50 pF, open in mission mode
   * - TCK
     - digital in
     - VDD
     - Tester clock, 2 MHz at most
   * - TMODE
     - digital in
     - VDD
     - Test mode when high
   * - RST_N
     - digital in
     - VDD
     - Asynchronous reset, active low
   * - NR_EN
     - digital in
     - VDD
     - Mission mode: wideband when high, low noise when low

3. Operating conditions
-----------------------

${ranges}
The reference current of 100 uA is sourced into IREF from outside, and the
source must comply up to 1.5 V. The output line takes its DC from a bias tee
at the VCC voltage. The power-up figures of section 6 hold with a bias tee of
5.6 uH with 0.5 ohm and a 1 uF DC block into the 50 ohm load, as in the
sequence bench.

The sign-off corners are listed below. The slow corners take the kit's
worst-case resistors, capacitors and HBTs, and the fast corner its
best-case ones. Rows that the specification gives at typical only run at
tt, and the DC headroom rows run at the highest supply at every corner.

${corners}
4. Electrical characteristics
-----------------------------

Every figure in this section comes from one of the sign-off runs listed
below. Minimum and maximum are taken over the corners that the run
simulated, and the typical value is the one at tt. Mismatch rows use fixed
seeds at tt and have no typical value. In the source column, *extracted
core* means that the gain and NR cells are their extracted layouts while the
other blocks are simulated from their schematics, and *extracted cell*
means the drawn cell alone.

${runs}
4.1 Binding rows
~~~~~~~~~~~~~~~~

${binding}
4.2 Additional rows
~~~~~~~~~~~~~~~~~~~

${own}
4.3 Stretch rows
~~~~~~~~~~~~~~~~

The stretch rows are printed and gate nothing. The noise figure is an
estimate from ``.noise``, with the 50 ohm source at the simulation
temperature rather than at 290 K, so it reads low at 85 C and high at -20 C.

${stretch}
4.4 Drawn cells
~~~~~~~~~~~~~~~

The gain cell's transconductance and the NR cell's admittance at its tap,
with its feed, are judged on the extracted cells alone.

${cells}
4.5 Unmet rows
~~~~~~~~~~~~~~

${unmet}
4.6 Plots
~~~~~~~~~

${plots}
5. Modes
--------

TOLNAR has two mission modes, chosen on NR_EN while TMODE is low. In the
wideband mode the NR cells are enabled, and the specification's binding
rows apply. With NR enabled, the NR cells' collector noise reaches the base
line through the coupling MIM and raises the noise figure in band. In the
low-noise mode the NR cells are disabled, and the amplifier keeps its gain,
match and stability at every corner with a lower noise figure and a
slightly lower -3 dB edge. NR_EN may change in mission mode, because the
feed current ramps through the change.

Standby is entered by taking IREF to 0. Without IREF the NR cells are forced
off whatever NR_EN says, and every bias current stops. The held standby
state and the return to mission mode meet their current and recovery rows.
The entry and the return themselves do not yet hold every HBT under 1.5 V:
the bias follows IREF down faster than the IREF-present gate acts. The held
standby state also misses the Vce row at 85 C and 2.625 V: the hold divider
keeps VCAS at 0.65 of the line's DC, and each gain cell's CE device, with
its base at 0 V, carries nearly all of it. The rows ``standby_vce``,
``standby_vce_fast_hot`` and ``standby_feed_lv`` stand as missed in
``signoff/pending``. NR_EN should be taken low before IREF is removed, which
keeps the thin-oxide feed devices within their rating. The test mode is
described in section 7.

${modes}
5.1 Low-noise mode
~~~~~~~~~~~~~~~~~~

The noise figure is an estimate from ``.noise``, with the 50 ohm source at
the simulation temperature rather than at 290 K, so it reads low at 85 C and
high at -20 C.

${low_noise}
5.2 Standby
~~~~~~~~~~~

${standby}
5.3 Plots
~~~~~~~~~

${mode_plots}
6. Power-up
-----------

VCC and the bias tee may come up in either order or together, each in
10 ns to 50 us, with IREF present or absent, where the tee is 5.6 uH with
0.5 ohm and a 1 uF DC block into the 50 ohm load, as in the sequence bench.
With a 1 uH tee, supplies that rise together in 10 ns take the cascode HBTs
above 1.5 V. The sequence bench runs the supply orders at every corner. It
reads every HBT's Vce and every feed MOS's terminal voltages as maxima over
time, and the NR cells' current while VCC is absent.

6.1 Supply order
~~~~~~~~~~~~~~~~

${sequence}
6.2 Reference current
~~~~~~~~~~~~~~~~~~~~~

${iref}
7. Test mode
------------

With TMODE low every mux select and the TEST discharge are off, and the NR
enable follows NR_EN. With TMODE high the sequencer (``rtl/tolnar_seq.sv``,
on sg13g2_stdcell) steps on TCK through the eight selections below. Each
selection is preceded by one TCK period with every select open. TEST is
discharged to ground in the first half of that period, so that no two mux
inputs are ever joined and no input is charged from the tester's 50 pF.
Each selection then dwells for eight TCK periods, and the tester reads
TEST at the end of the dwell. A step takes 4.5 us at 2 MHz. Taking TMODE
or RST_N low restarts the sequence at step 0. The tester's 1 Mohm reads
TEST up to 1.1% below the selected node, through the 9.1 kohm taps of
DET, DETREF and the VBB copy and through the sources of ISG (7 kohm) and
ISN (10 kohm). VBB is read through a copy of its follower, so the
tester's charge never leaves VBB.

.. list-table:: Test sequence
   :header-rows: 1
   :widths: 10 10 80

   * - Step
     - NR enable
     - Mux input
   * - 0
     - 1
     - DET, detector output
   * - 1
     - 1
     - DETREF, detector replica
   * - 2
     - 1
     - ISG, gain-cell bias current
   * - 3
     - 1
     - ISN, NR bias current
   * - 4
     - 0
     - ISN, NR bias current with NR disabled
   * - 5
     - 1
     - ISD, detector bias current
   * - 6
     - 1
     - VSUP, supply node divided by two
   * - 7
     - 1
     - VBB, base-line bias, through a copy of its follower

The detector reading is DET with the RF applied less DET without it. DETREF
is a drift check and is not subtracted: read as DET less DETREF, the
prediction of S21 is off by more than 1.5 dB with mismatch.

In the d_cosim build of the sequencer (Verilator, two states) the counters
take their start state only on a falling edge of RST_N or TMODE while the
other is high, so a simulation takes RST_N low once after TMODE has risen
and before the first TCK edge. Without that edge the first step has no open
period or discharge, and every step runs one period early.

${test}
8. Layout
---------

Only the gain and NR cells are drawn, by ``layout/core.py`` with the kit's
PCells, and ``make gds`` writes them into ``build/gds/``. The line inductors
and the base inductors stay outside the cells as models, so each cell's RF
ports sit on its edge where the coils land. The gain cell's CB device is
placed directly above its CE device, so the cascode's mid node is one short
strap. Every DC path of both cells is sized from its largest current over
the corners by the kit's maximum current densities (SG13G2 process
specification, section 2.15), and ``make density`` checks the listed paths
on the GDS. signoff does not check current density.

${layout}
.. figure:: img/gain_cell_layout.png
   :alt: gain cell layout

   Gain cell, drawn by ``layout/core.py`` (``make layout-png``).

.. figure:: img/nr_cell_layout.png
   :alt: NR cell layout

   NR cell, drawn by ``layout/core.py`` (``make layout-png``).

9. Model
--------

The Python model builds both lines from T-section ABCD matrices with the
inductors' resistance, and loads them with the gain cell's two-port and the
NR cell's admittance from block simulations at the same corner. ``make
model`` writes, for each corner, the model's S-parameters into
``build/model/tolnar_CORNER_model.s2p`` and those of the whole amplifier on
transistors into ``build/model/tolnar_CORNER.s2p``. Both are Touchstone
files with port 1 at RFIN and port 2 at RFOUT, and can be read by any
circuit simulator or by scikit-rf (``skrf.Network``).

${model}
