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

The line equations of the planning model, since folded into the model
of record, showed the same limit before the cells were tuned: on the
plan's lines the planned cells gave +2.1% and at most +4.1%, and on
125 pH and 50 fF +5.2%, where 6% needed 1.74 times the planned NR
strength. Variants of attempt 2 (Lg of 150 to 300 pH, a 5.8 um coupling
MIM, 2 mA tails, Nx 3) gave between -2.7% and +5.4%. An NR cell of Nx 4
with Lg of 600 pH reported +6.6%, but only through a notch in the NR-off
response at 61 GHz, which is not a band edge, so it was rejected.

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
the extracted cells at typical the bandwidth bench read 95.0 and
92.1 GHz, +3.1% (95.3 and 92.2 GHz before the bias repairs of note 18
raised the cells' current). With the NR feed redrawn (note 19) it reads
95.1 and 93.0 GHz, +2.2%: the NR-off edge rose by 0.9 GHz and the NR-on
edge by 0.1 GHz. The edge sits on the lines' cut-off cliff, where S21
falls 0.3 dB per GHz: NR lifts the plateau below it but cannot move it
(design review, finding F6). Three attempts were run again on
2026-12-23 at typical and are recorded under ``doc/attempts/``: NR
strength (Lg and feed current), coupling (the coupling MIM with the
lines retuned for its C_ek) and size (Nx 3 and a series tap
inductance). On the schematic several variants pass 6% (Lg of 200 pH
and more, Nx 3 retuned, a 30 pH tap inductance), but each lowers the
NR-off edge or puts a notch at the NR-on edge, and on the extracted
cells none passes. The best run that lowers neither edge is a 2.0 mA
feed on the schematic, +5.6%, which on the extracted cells lowers the
NR-on edge. The row stays unmet, recorded out of reach, with its best
figure in signoff/pending. The NR-on edge is now an own row at typical
(at least 94 GHz), so that a later change cannot cost bandwidth unseen.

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

The vbb_step bench printed an overshoot figure, the first dip of VBB
after the 10 uA step against its final value, with a limit of 0.2. It
read 0.45 to 0.95. The figure mixed two things. The first dip is the
20 pF on VBB discharging before the loop acts, which says nothing of the
loop's margin, and the final value came after a 0.5 us drift. The row
was replaced by the loop's phase margin, from the new bench
``benches/vbb_loop.sp``. It breaks the loop at the replica's collector
with a series probe (vloop) and injects a voltage and then a current
there (Tian's method), so that both sides keep their loading.

On the old bias that bench read 49.6, 58.9, 56.6 and 45.2 degrees at tt,
slow_hot, slow_cold and fast_cold (schematic bias, extracted cells), with
crossovers of 42 to 68 MHz, but only 15 to 32 dB of loop gain at DC,
because the replica's source sat in triode (note 18). With that source
mended the loop gain at DC rises by 30 to 50 dB and the crossover stays
near the follower's pole (its 1/gm at 150 uA plus R_iso, on the 20 pF
of VBB), where the loop would have lost its margin. R_iso is now 200
ohm, which keeps the 20 pF out of the loop above about 40 MHz, and the
replica's base resistor rb is 4.0 kohm, 16 x (R_TG + R_iso), so the
cells' base-current drop is still cancelled. The bench now reads 81 to
86 degrees at 43 to 81 MHz at the four corners.

The step at slow_hot shows the change. Before, VBB dipped 0.78 mV
within 6 ns, came back to 0.15 mV at 15 to 20 ns, went down to 0.37 mV
at 30 ns and drifted to its final 0.40 mV over 0.5 us. After, VBB falls
without ringing to 2.08 mV at 107 ns and settles at 2.04 mV. The final
value is larger because the step's 10 uA now flows through the 200 ohm
R_iso outside the loop, which regulates the follower's output. The
cells' DC base current through R_iso is cancelled by rb, and the tester
reads VBB through its own follower copy, so nothing else loads it. The
vbb_loop row reads 1e-8 to 5e-8 at the four corners.

15. NR cell disabled at a hot crossing
--------------------------------------

``make crossings`` found the disabled NR cell reading 0.27 mS and 75 fF
at its tap at ff, 2.375 V and 85 C, against 0.1 mS and 46.8 fF. With NR
off the cascode's gate is grounded, so the HV enable switch's leakage at
85 C reaches the collector and biases the HBT a little. A weak sink in
the bias (0.5/10 um HV NMOS, about 10 uA) now holds each cell's nb at
ground while NR is disabled, so that leakage leaves through rdc and the
base stays off. The extracted cell of note 19 reads 0.071 mS and 38.4 fF
there (``signoff sim crossings/nr_cell_crossings.toml nr_admittance
--corner fast_hot``). A sink on the switch's drain was tried on the
schematic and changed nothing, because the disabled cell's loss near
22 GHz comes through the cascode's drain junction, r1 and the switch's
drain capacitance, not through its channel.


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


18. Replica source out of headroom
----------------------------------

The replica's 875 uA PMOS source hung from vcol, which falls by the NR
feeds' 3.3 mA through R_TD when NR is on. At slow_cold and 2.375 V it had
0.33 V across it with NR on, left saturation, and VBB followed the
collector line: the first gain cell carried 2.89 mA with NR on against
3.32 mA with NR off. ISG's copy had 1.8 V across it, so it reported the
intended current.

A cascoded source from VCCF was tried first. It held the current within
1% and the cells within 0.2% between NR states, but the ripple bench
read -16.6 dB at fast_cold, against -36.9 dB now. The cascode's gate and
source follow VCCF, so its Cgd and drain junction, about 1 pF on a
1400 um device, coupled the VCC ripple into the replica's collector.

The source now stays on vcol, which carries no VCC ripple, as one wide
device (1050/1 um at 0.83 uA/um) that is saturated from 0.29 V of Vsd.
Its reference holds its own device at about 0.3 V of Vsd through a
cascode, so that the ratio holds over the replica side's range of 0.29
to 0.85 V. The reference's NMOS sink is cascoded too, because with pr
on its drain it ran 2 to 3% over the IREF diode. That cascode's gate
was first put on VCAS, which stalled the dc bench's operating point at
slow_cold, 2.625 V, with NR off; it is on the replica's collector now.
ISG copies the source with a cascode whose gate sits on the VBB copy,
one Vbe under the replica's collector, so the copy's drain follows the
replica's (within 0.06 V) and loses headroom with it.

The dc bench now prints the replica's collector current, the source's
Vsd and each gain cell's collector current in both NR states. At 2.375
and 2.625 V at the four corners the replica reads 864.8 to 884.4 uA
(within 1.2% of 875 uA), and the cells move by at most 0.83% between
the NR states (``signoff sim signoff/tolnar.toml dc``, schematic bias,
extracted cells).


19. NR feed out of headroom at slow_hot
---------------------------------------

At slow_hot the NR tap read 0.31 mS in band with NR on (limit 0.1 mS),
and 0.14 mS at slow_cold. The feed's 48/0.35 um LV cascode carried
31 uA/um with 0.62 V of overdrive at ss and 85 C, and had 0.46 V across
it against a saturation voltage of 0.49 V: vnf sat 0.29 V under the bias
tee, the switch and r1 took 0.46 V, and the collector sat 0.24 V above
the base because the slow HBT's base current (about 6 uA) crossed rdc.
The triode cascode's output conductance reached the tap.

Widening the cascode alone, with the same replica, only raised the
current. With the replica scaled too, a wider cascode helped, but each
finger adds drain capacitance at the collector, which raised the tap's
capacitance over 46.8 fF and cost the 100 GHz row at slow_cold. A
360 um switch saved 0.09 V of headroom but raised the disabled tap's
loss near 22 GHz to 0.12 mS, because its drain capacitance grounds r1 at
RF. The headroom now comes mostly from the collector level. The bias
supplies 4.6 uA of each NR HBT's base current at nb, so the collector
sits within about 0.1 V of the base at every corner, and rdc grew from
39 to 48 kohm, which also lowers the loss it adds in band. The cascode
is 60/0.35 um (25 uA/um) over 150 ohm, with the replica and the ISN copy
scaled with it, and the coupling MIM shrank from 0.29 to 0.17 pF to keep
the tap's capacitance near C_ek.

On the extracted cell the in-band rows now read 0.066 to 0.090 mS with
NR on and 0.060 to 0.097 mS with NR off at the four corners, and at most
0.094 mS at the four crossings (``signoff sim
crossings/nr_cell_crossings.toml nr_admittance`` at each corner). The
rows at 80 and 100 GHz at slow_hot stay missed, since the HBT itself
cannot give them there (``doc/attempts/nr_cell_slow_hot.rst``).


20. NR enable edges
-------------------

Enabling NR in mission mode drove the NR HBT's collector toward vnf.
The switches' gate fell through 5 kohm in about 3 ns, while pcas took 15
to 20 ns to charge and the HBT's base tens of ns through rdc, so the
feed current arrived before the HBT could take it. With NR_EN toggled
off, on and off at 2.625 V the NR HBT read 2.44 V of Vce at tt and
2.45 V at fast_cold, the feed cascode's gate-source 1.90 and 1.84 V, and
VBB moved by 22 mV. Disabling stopped the feeds' 3.2 mA in a few ns, and
the bias tee's inductor kicked the collector line up by about 0.17 V,
which put G4's CB device at 1.52 V.

The feed current now ramps both ways, and pcas and nb move at fixed
points of the ramp:

- Enabled, the nb share starts at once and an IREF-derived 2.5 uA sink
  lowers pen at about 1.2 V/us, so the switches conduct from about
  0.6 us, when nb has charged, and reach the full current near 1.3 us.
- Disabled, pen rises through 68 kohm and the feeds are cut off within
  0.21 to 0.34 us. The nb share moves to its sink about 0.4 us after the
  edge, through a 255 kohm and 2 pF delay, so the HBTs conduct until
  the feeds are off.
- pcas is released and grounded, through 10 kohm, where pen crosses
  about 1.2 V and the switches alone carry most of the current. In
  trials of the toggle bench at tt, pcas released at the enable edge
  and grounded after the switches had cut off put the ISN copy's
  cascode at 1.78 V, because its drain sits on 10 kohm and falls with
  its current, and the cells' cascodes at 1.34 V. Disabled, a second
  pull-down lowers pen's threshold, because the cascodes then hold the
  switches in triode and the current falls earlier in pen.

The delay and pen's rise are set by resistors, so NR_EN low grounds
pcas and nb also without IREF. The steady levels of pcas, pen and nb are
those of before in both states.

The toggle bench now runs the sequence. The table gives the largest
HBT Vce, the largest voltage across the thin-oxide feed devices, VBB's
largest movement and the time until NR settles after the enable edge.
The rows before the fix come from ``signoff sim signoff/tolnar.toml
toggle --schematic`` on the bias and the 72 um cascode of commit
d5c016e, and the rows after it from the same bench on the extracted
cells of the drawn 60 um cascode (``signoff sim signoff/tolnar.toml
toggle`` at each corner).

.. table:: NR_EN toggled in mission mode, 2.625 V

   ====== ========= ========== =========== ======== ========= ==========
   Bias   Corner    Netlist    Largest Vce Feed MOS VBB moved NR settled
   ====== ========= ========== =========== ======== ========= ==========
   before tt        schematic  2.443 V     1.898 V  21.6 mV   0.11 us
   before fast_cold schematic  2.449 V     1.835 V  22.2 mV   0.09 us
   after  tt        extracted  1.393 V     1.194 V  3.6 mV    2.18 us
   after  slow_hot  extracted  1.433 V     1.106 V  1.6 mV    2.49 us
   after  slow_cold extracted  1.441 V     1.197 V  2.8 mV    2.22 us
   after  fast_cold extracted  1.405 V     1.272 V  4.9 mV    1.89 us
   ====== ========= ========== =========== ======== ========= ==========

After the fix the largest Vce is the CB devices' steady level, and the
NR HBTs read 0.91 to 1.26 V. NR settles within 1% of its enabled
current 0.20 to 0.32 us after the disable edge. VBB moves most about
0.1 us after the disable edge, while pcas falls.

21. Standby split held by the replica
-------------------------------------

The first standby circuit grounded the replica's collector and held
VCAS at about 1.64 V from a 15 uA divider. The replica cascode's base
sits on VCAS, so its base-collector junction conducted into the
grounded collector and clamped VCAS near 0.75 V, and the CB devices
read 1.95 V in standby at tt (``signoff sim signoff/tolnar.toml
standby``, extracted cells). The cascode's base now reaches VCAS
through a switch that opens in standby.

After mission mode the cells' middle nodes then stayed stranded at
2.1 V on cut-off cascodes, because VBB fell while VCAS still sat at its
mission level (fast_cold, CE devices 2.17 V for the whole second hold).
VBB and the replica's collector are now grounded about 0.5 us after
IREF goes, once VCAS has fallen to its hold, so both histories end at
the same split.

22. Positive loop through the reference cascode
-----------------------------------------------

The IREF-range dc runs lowered the replica's collector (Nx 4
followers), which brought xmnr toward triode. The cascode xmnrc had
its gate on that collector, so xmnr's output conductance, mirrored 8.75
times, closed a positive loop at the replica's collector. At IREF 80 uA
the loop-gain bench read a phase of -180 degrees at 1 Hz at tt,
slow_hot and fast_cold (``signoff sim signoff/tolnar.toml vbb_loop
--at iref=80u``). xmnrc's gate now comes from a stack of its own Vgs
and the IREF diode's, fed by 160 kohm from vcol. A first stack fed
from pr had a second, dead operating point and the operating point
failed at every corner. The margin now reads 81 to 89 degrees from 80
to 120 uA.

23. Follower loads in the replica's headroom
--------------------------------------------

Moving the VBB followers' loads from VCCF to vcol put their 0.33 mA
through R_TD. vcol fell by about 16 mV and the replica ran 1.56% low at
slow_cold, 2.375 V (it was 1.23%), and 4.2% low at IREF 120 uA. The
loads now hang from vline, each behind its own switch so that no
switch sits on the line's RF, the source is 1750/1 um and the followers
Nx 4. The replica reads within 2% at 80 to 120 uA.

24. Feeds conducting on a fast supply ramp
------------------------------------------

On a 10 ns ramp of every supply pen's 2 pF to ground held the switches'
gates low, so the feeds conducted before the enable gate had an
output. The feed cascodes read 1.9 V and the NR HBTs 2.1 V for about
0.1 us at tt (``signoff sim signoff/tolnar.toml sequence``, order 3).
pen's capacitor now returns to vnf, so pen rises with it. VCAS rose
through 49 kohm on 5 pF after such a ramp, and a 10 pF capacitor from
vcol now starts it near its split.

25. A switch's well on the line's end
-------------------------------------

The VCAS divider's top switch sat between vline and its 2.2 kohm
resistor, so the switch's n-well hung on the output line's
termination. Both -3 dB edges fell by about 2.4 GHz, and nr_edge_on
read 92.7 GHz at tt against 94 (``signoff sim signoff/tolnar.toml
bandwidth --corner tt``). The switch now sits behind the resistor, and
the hold divider hangs from vcol. The edge reads 95.3 GHz with NR on.

26. A PMOS pass gate under its threshold
----------------------------------------

The switch that cuts pcr from pcas without IREF was a lone PMOS. At
slow_hot and 2.375 V pcr sits near 0.6 V, under the PMOS's threshold
with its gate at ground, so pcas charged through leakage and the NR
cells settled 5.9 us after a supply ramp (row nr_startup, at most
3 us). An NMOS in parallel, gated by prsn, makes it a transmission
gate, and the row reads 2.1 to 2.4 us.

27. VSUP's reference lost by gating its divider
-----------------------------------------------

VSUP's divider was switched by the test mux's select, to save its
0.5 mA in standby. The test-mode bench reads each node just before its
select opens, so it saw VSUP at VCC with the divider off, and
test_mode counted one step error at every corner. The divider is now
cut by the IREF-present level, as every other standby path, and draws
its current in mission and test modes.

28. VCAS behind the cells' decoupling
-------------------------------------

After a supply ramp with IREF absent VCAS rose through the 49 kohm hold
divider onto its own 5 pF and the cells' 8 pF at the cascode bases,
1.5 us behind the line. The 10 pF from vcol of note 24 set only 0.43 of
the line at the first instant. The cells' middle nodes, charged only
through the CB junctions, lagged further, and the CB devices read 1.56
to 1.77 V (sequence bench, orders 1 to 3 with IREF absent). A
high-pass from vcol now turns on the divider's top and a 5.8 kohm
bottom of its own for about a microsecond after each ramp of the line,
and the worst HBT reads 1.45 V (slow_cold, 10 ns ramp).

29. Follower loads ahead of the replica
---------------------------------------

With IREF present, the line rose to 1.4 V within 0.1 us of a 10 ns
ramp, while the replica's collector was still at ground. The VBB
followers, cut off, carried the whole line across them (1.55 V at tt).
A second switch in each load now waits for st, the replica's start-up
level, through 200 kohm onto 1 pF returned to vcol, so the switch is
held open while the line rises and the followers read 1.01 V.

30. Standby entered by removing IREF
------------------------------------

The standby bench removes IREF in 100 ns after mission mode. The bias
follows IREF down within the edge, while the IREF-present gate, with its
weak pull-up, acts 0.15 to 0.2 us later. By then the line's current has
dropped and the tee has lifted the line, the cells' middle nodes have
risen on a VCAS still at its mission level (CE devices 1.8 V at tt),
the VBB followers' emitters have fallen under their loads (2.2 V), and
with NR enabled pcas has followed pcr up and cut the feed cascodes
while their switches still conduct (2.5 V on the thin-oxide copy, 2.36 V
on the NR HBTs). Three attempts and the analysis are in
``doc/attempts/standby_removal.rst``. The rows stay pending.

31. Loads on the line's end outside the model
---------------------------------------------

Once the VBB followers' loads hung from vline, about 0.8 kohm of the
bias sat across the collector line's 50 ohm termination, and the
model's termination deck held R_TD alone. model_s21 read 0.22 dB at
slow_hot (it was 0.10 dB) with its largest error at 4 to 6 GHz. The
deck now holds the bias at its own levels with its vline port on the
line's end, so its loads count in the termination, and the row reads
0.09 dB.

32. Standby split at 85 C
-------------------------

With IREF at 0 the IP settles to one DC state, whichever way standby is
entered. At 85 C and 2.625 V, at ss and ff, a gain cell's CE device reads
over 1.5 V in that state, and entered from mission mode it reads higher
still while it settles, which lasts well beyond the standby bench's 40 us
holds. The hold divider keeps VCAS at 0.65 of the line's DC, the cut-off
cascode's middle node settles a little under VCAS, and the CE device,
with its base at 0 V, carries nearly all of it, the more so when hot. No
fix is built; standby_vce and standby_vce_fast_hot stay in
``signoff/pending``.
