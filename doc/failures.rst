.. ------------------------------------------------------------
.. failures.rst  design failures met and their fixes
.. ------------------------------------------------------------

Design failures
===============

Each failure below was met in simulation of the schematic at the typical
corner unless it says otherwise. The note gives the cause and the fix.

1. NR bandwidth gain on the plan's lines
----------------------------------------

The bandwidth row asks for at least 6% more -3 dB bandwidth with NR
enabled. Three attempts are recorded.

.. table:: Attempts on the NR bandwidth gain (schematic, typical)

   ======= ============================================== ============ ===================================
   Attempt Change                                         Gain         Cause of the shortfall
   ======= ============================================== ============ ===================================
   1       Plan's lines (150 pH, 60 fF), Lg 400 to 200 pH +0.55%       Edge near 94 GHz set by cut-off
   2       Lines of 125 pH and 50 fF, Lg 200 pH           +5.3%        Edge 97.7 to 102.9 GHz, NR too weak
   3       Realisable choke feed, 51 fF coupling, Lg 175p +7.2% (met)  none
   ======= ============================================== ============ ===================================

The line equations showed the same limit before the cells were tuned. On
the plan's lines the planned cells give +2.1% and at most +4.1%
(``python3 -m model.nr_bandwidth model/planned.toml``). On 125 pH and
50 fF they give +5.2%, and 6% needs 1.74 times the planned NR strength
(``model/first_cut.toml``). Variants of attempt 2 (Lg of 150 to 300 pH,
a 5.8 um coupling MIM, 2 mA tails, Nx 3) gave between -2.7% and +5.4%.
An NR cell of Nx 4 with Lg of 600 pH reported +6.6%, but only through a
notch in the NR-off response at 61 GHz, which is not a band edge, so it
was rejected.

2. NR choke without self-resonance
----------------------------------

The NR collectors were fed through 20 nH of ind_q10, which has no
self-resonance. A realisable 20 nH spiral resonates near 4.4 GHz and puts
its capacitance on the NR collector. With the spiral model of
``spice/choke.sp`` in its place the NR bandwidth gain fell to +0.4%. The
feed is now a 0.7 nH spiral at the collector (self-resonance 79 GHz) in
series with a 4 nH spiral damped by 250 ohm, and the coupling MIM grew
from 35 to 51 fF. This also removed a 1 dB notch near 4.5 GHz from the
20 nH choke and the coupling MIM. The damped resonance still leaves a dip
of about 1.7 dB near 35 to 40 GHz and 1.3 dB near 10 GHz.

3. NR cell oscillating on its tail
----------------------------------

With the NR emitter resistor returned to a bare current sink, the base
inductance and Cbe oscillated near 5 GHz, and the kick bench read -0.8 dB
of residue. A 1 pF MIM from the tail to ground gives the emitter resistor
an AC ground.

4. ngspice crash on the whole IP
--------------------------------

ngspice stopped with a segmentation fault on every deck of the whole IP.
``spice/tolnar.sp`` included ``detector.sp`` by bare name, and ngspice
found ``benches/detector.sp`` first, because it searches the folder of
the deck's earlier includes. The bench included the IP again, and the
recursion overflowed the stack. Every include in ``spice/`` now names
``../spice/NAME.sp``, which resolves to the same file from either folder.

5. VNRC regulator
-----------------

The VNRC source was sized as if the kit's MOS width were per finger, so it
gave half the tails' current and VNRC collapsed to 0.19 V. With the
source corrected, VNRC rose to 2.41 V with NR disabled, because a 40 um
shunt PMOS could not take the whole 3.3 mA. The tails' 3 mA share of the
source is now switched with nr_en, so the shunt carries only its own
share in both states and VNRC moves by 40 mV between them.

Three more faults of this regulator showed at the corners:

- The shunt's gate was set by 25 uA in an rhigh resistor, which spreads
  by about 40% over the corners. At slow_cold and 2.625 V, VNRC rose to
  2.0 V and the NR HBT saw 1.60 V. The resistor is now rppd (10%).
- With a 0.3 mA share, a few mismatch samples of the dc bench had tails
  drawing more than the source gave, and VNRC collapsed to 0.3 V. The
  share is now 0.6 mA and the tail reference device is twice the area.
- The gated source's reference was passed by a PMOS alone. At slow_cold
  the reference sits near 0.9 V, the PMOS did not pass it, the tails
  took VNRC down and the operating point failed, so tone gave no value.
  The pass switch is now a transmission gate.

6. Supply ripple through the replica's current source
------------------------------------------------------

The ripple bench read -16.2 dB against the -20 dB limit, with a peak near
40 MHz. The replica's 875 uA PMOS source hung from VCCF, and its output
resistance let about 0.24 mA/V of VCC ripple into the replica, which the
loop turned into VBB ripple. The source and its reference now hang from
the collector line's DC (vcol), like VCAS. The bench then read -33.5 dB.

7. Detector
-----------

A resistor collector load saturated the follower while it sourced the
tester's charge through the mux, so the collector load is a diode. A
follower of Nx 1 spread the square-law slope too far over the corners,
so it is Nx 2. The hold capacitor was resized for a time constant of 2
to 4 ns.

8. Bench supplies at the corners
--------------------------------

The first decks set ``vdd`` and ``vdd_d`` in their own ``.param`` line.
ngspice takes the last definition, so every bench ran at 2.5 V whatever
the corner. The decks now leave both to the sign-off run, and runs by
hand go through ``signoff sim``.

9. VBB disturbance from the tester
----------------------------------

When the mux connects the discharged tester load (50 pF) to VBB through
9.1 kohm, about 100 uA flows out of VBB at first. With the bias's
25 ohm isolation resistor the vbb_step bench scaled to 100 uA gives a
dip of 6.8 mV for about 5 ns and 2.5 mV settled. A disturbance over 5 mV
counts as a step error in the test-mode bench, which is not built yet,
so this stays open there.

10. Active NR feed loading the collector
----------------------------------------

The first active feed was a PMOS mirror device under a short LV
cascode. The mirror device put about 0.1 pF on the cascode's source,
which shorted it above a few GHz and let the cascode's own output
conductance reach the collector: 0.2 to 0.3 mS at the tap from 10 to
22 GHz. An HV cascode was slower still and turned the tap positive at
80 GHz. The feed is now a resistor-degenerated LV cascode (200 ohm under
a 48/0.35 um device), with the HV enable switch behind the resistor, so
only the resistor and the cascode's own capacitance sit at its source.
On the extracted cell at typical the tap reads 0.10 mS in band and
-1.9 mS at 80 GHz (``signoff sim signoff/nr_cell.toml nr_admittance``).

11. Supply ripple through the NR cells' bias loop
--------------------------------------------------

With the feeds hung from VCC the ripple bench read -13.8 dB at typical.
Each cell biases itself through rdc, and that loop rings near 100 MHz,
so the feed's 70 to 280 uA/V of VCC dependence swung the collector,
which the coupling MIM put on the base line. Three fixes were tried on
the schematic: a lead network at the base's decoupled end (-23 dB, but
the small capacitor it needs at Lg raised the in-band tap conductance
to 0.22 mS), a PMOS current source under the resistor (-22 dB), and a
cascoded sink for the pcas replica (-14 dB). The feeds now hang from
the collector line's DC (vcol) through about 5 ohm and 10 pF, as VCAS
and the replica already do. The bench reads -42.5 dB at typical. The
cost is about 0.2 V of headroom, because the cells' 3.3 mA also flows
through R_TD, and at slow_hot the cascode leaves saturation: see the
NR cell rows in signoff/pending.

12. NR bandwidth gain
---------------------

The locked row asks for 6% more -3 dB bandwidth with NR on than off. On
the extracted cells at typical the bandwidth bench reads 95.3 and
92.2 GHz, +3.3% (``signoff run signoff/tolnar.toml``, 2026-12-22). Three attempts were recorded on the schematic:

- NR strength: Lg of 200 and 225 pH, feed current from 1.2 to 2 mA.
  The best was +5.0% (225 pH), with the NR-on edge unmoved at 97.8 GHz.
- Coupling MIM and C_ek: MIMs of 8, 10, 14 and 18 um, and the lines
  retuned for C_ek of 25 and 35 fF. Between +3.4% and +5.6%, and the
  NR-on edge stayed between 96.9 and 99.5 GHz.
- Larger device and series inductance: Nx 3 reached +7.0%, and 30 to
  70 pH between the tap and the cell +15 to +19%, but only because the
  NR-off edge fell (to 91 and 75 to 88 GHz), while the NR-on edge fell
  too. Neither was taken, since both make the amplifier worse.

With ideal capacitors in place of the NR cells the edge is 94.9 GHz for
30 fF and 96.6 GHz for 11 fF, so the NR cells add only 3 to 4 GHz. They
can restore the signal only for G3 and G4, which follow them on the base
line, and the collector line's loss is out of their reach. The row stays
open in signoff/pending with its best figure.

13. Noise of the NR cells
-------------------------

The noise bench reads 6.56 dB at typical on the extracted cells against
the 6 dB target. A ``.noise`` run of the schematic at typical, broken
down by device, ranks the NR cells first: each cell's HBT (shot noise
and base resistance), then its 56 ohm emitter resistor, then its feed
cascode, each about as large as one CE device. The feed's share follows
from its current and the 0.5 V across its degeneration, so it can only
fall with less NR current.

14. VBB loop phase margin
-------------------------

The vbb_step bench now also prints the overshoot of VBB after the 10 uA
step. It reads 0.53 at typical and up to 0.95 at slow_hot against 0.2
(about 48 degrees): VBB rings near 50 MHz. The replica's collector
integrates at about 270 MHz of unity gain, above the pole that the
follower makes with R_iso and the 20 pF on VBB. Three changes were
tried: twice the compensation at the replica (0.44 at typical), 2.7
times the follower current (0.98), and a resistor in series with the
compensation (0.40 to 0.99). None met the row, which stays open in
signoff/pending.


15. NR cell disabled at a hot crossing
--------------------------------------

``make crossings`` found the disabled NR cell reading 0.27 mS and 75 fF
at its tap at ff, 2.375 V and 85 C, against 0.1 mS and 46.8 fF. With NR
off the cascode's gate is grounded, so the HV enable switch's leakage at
85 C reaches the collector and biases the HBT a little. A pull-down on
the switch's drain while disabled would hold the collector at ground.
It is not mended yet and stands in signoff/pending.


16. Test-mode readings
----------------------

The first runs of benches/testmode.sp (the whole IP, one sequence at TCK
2 MHz with the tester's 1 Mohm and 50 pF) found three faults. VBB read
straight through its 9.1 kohm tap dipped 6.1 mV at typical while TEST
charged, against 5 mV (F5 of the design review). VBB is now read through
a copy of its follower on the replica's base, and moves under 0.2 mV. ISN
came from a 1:32 copy of the feed into 20 kohm, whose 1 us with the
tester's load left TEST 3.2% low after eight periods. It is now a 1:16
copy into 10 kohm (1.0% low, from the tester's own load). The level
shifters switch on fast and off slowly, so the discharge closed 1.4 ns
before the select it follows had opened. The discharge gate now rises
through a weak pull-up, and passes 1 V 4 to 9 ns after the select's gate
has fallen below 0.7 V (testmode runs at the four corners).

17. The sequencer in ngspice
----------------------------

Four faults came from d_cosim rather than from the circuit. An
adc_bridge with two thresholds gives x between them, and 0 to x to 1 is
two rising edges of TCK, so the sequence ran twice as fast: the bridges
now have one threshold. Icarus's libvvp runs once in an ngspice process,
so the second analysis of the dc, startup, detector and bandwidth benches
found the sequencer with no ports and was voided: the netlist loads
Verilator's build of the same RTL, and Icarus runs the RTL benches.
d_cosim holds every output at 0 through an operating point, which
disabled NR in the AC, S-parameter and noise benches: a sg13g2_mux2_1
ahead of the NR level shifter takes NR_EN from the pin while TMODE is
low. With the 0.1 ns output edges of the bare load the transient stopped
at a d_cosim event with a timestep near 1e-21 s, whatever else was
changed (the output delay, the largest step, the tolerances, the
integration method, kit buffer cells at the outputs, Verilator for
Icarus). With 0.3 ns edges (65 fF of load with its route) it runs at
every corner.

