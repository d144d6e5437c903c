.. ------------------------------------------------------------
.. nr_bandwidth_strength.rst  NR bandwidth attempt on NR strength
.. ------------------------------------------------------------

NR bandwidth: NR strength
=========================

The two NR cells sit in the middle of the base line, and each is a
common-base npn13G2 (Nx 2) on a 0.29 pF coupling MIM, with Lg (175 pH)
at its base and 1.6 mA from its own cascode feed. The nr_bandwidth row
asks for a -3 dB bandwidth with NR enabled at least 6% above that with
NR disabled, at typical. The extracted cells give 95.28 and 92.22 GHz
(+3.31%). This attempt raises the cells' negative conductance near the
edge through Lg and through the feed current.

1. Set-up
---------

Every run was made on 2026-12-23 at tt (2.5 V, 27 C), in a scratch copy
of commit 8c06acf with one diff of section 2 applied and ``make gds
rtl`` run. A change of Lg or of the bias reaches the extracted cells, so
those runs were made both on the schematic and on the extracted cells. A
change inside the NR cell was run on the schematic only. Each run had
its own output folder, and the command was, with ``--schematic`` left
out for the extracted cells:

.. code-block:: text

   signoff sim -j 1 signoff/tolnar.toml bandwidth --corner tt --samples 0 --schematic --out /tmp/attempt_runs/lg225_sch

The cell's admittance at its tap was read with the same diff applied, on
the schematic, with the bench's own Lg set to the amplifier's:

.. code-block:: text

   signoff sim -j 1 signoff/nr_cell.toml nr_admittance --corner tt --samples 0 --schematic --out /tmp/attempt_runs/adm_lg225

The NR cell's emitter current is the voltage across xrs in an operating
point of the bandwidth run's own deck (``ngspice -b`` on its ``run.sp``
with the control block replaced by ``op``).

2. Changes
----------

Lg is the amplifier's l_g, run at 150, 200, 225 and 250 pH. The diff for
225 pH follows, with the admittance bench's Lg set to match.

.. code-block:: diff

   --- a/spice/amplifier.sp
   +++ b/spice/amplifier.sp
   @@ -10,3 +10,3 @@
    .subckt amplifier rfin rfout vbb vcas vcol ct vnf pcas pen gnd
   -+ l_line=125p l_nr=107.5p l_mid=90p l_g=175p
   ++ l_line=125p l_nr=107.5p l_mid=90p l_g=225p

.. code-block:: diff

   --- a/benches/nr_admittance.sp
   +++ b/benches/nr_admittance.sp
   @@ -25,5 +25,5 @@
    xdut tap base nb vnf pcas pen 0 nr_cell
   -xlg base nb ind_q10 l=175p
   +xlg base nb ind_q10 l=225p
    xtwin tap2 base2 nb2 vnf pcas pen 0 nr_cell
   -xlg2 base2 nb2 ind_q10 l=175p
   +xlg2 base2 nb2 ind_q10 l=225p
    vtap2 tap2 0 dc 0.87

The feed current was set by the replica's sink xmnc, since each cell
carries 16 times the replica's current. Its width and fingers were 30u
and 3, 50u and 5, and 60u and 6 for 1.2, 2.0 and 2.4 mA a cell. The diff
for 2.0 mA follows.

.. code-block:: diff

   --- a/spice/bias.sp
   +++ b/spice/bias.sp
   @@ -18,3 +18,3 @@
    xmnp pg iref gnd gnd sg13_hv_nmos w=40u l=2u ng=4         ; 100 uA into the VCCF PMOS reference
   -xmnc pcr iref gnd gnd sg13_hv_nmos w=40u l=2u ng=4        ; 100 uA into the NR feed replica
   +xmnc pcr iref gnd gnd sg13_hv_nmos w=50u l=2u ng=5        ; 100 uA into the NR feed replica
    xmnf vbbi iref gnd gnd sg13_hv_nmos w=60u l=2u ng=6       ; 150 uA, follower bias

Because the feed cascode ran short of headroom at 2.0 and 2.4 mA
(section 3), two more runs widened the cell's own feed instead and left
the replica at 100 uA. The switch, r1 and the cascode were widened by
1.25 and 1.5, so the cell carries 20 or 24 times the replica's current.
The diff for 1.25 follows.

.. code-block:: diff

   --- a/spice/nr_cell.sp
   +++ b/spice/nr_cell.sp
   @@ -29,5 +29,5 @@
    * RF and let the cascode's own gds reach the collector.
   -xmsw top pen vfeed vfeed sg13_hv_pmos w=120u l=0.45u ng=24 ; NR enable, 0.41 V across switch and r1 at tt, 0.46 V at slow_hot
   -xr1 top x gnd rppd w=8u l=6u b=0 m=1                   ; 200 ohm degeneration
   -xmc col pcas x x sg13_lv_pmos w=48u l=0.35u ng=8       ; own well, so no oxide sees VCC when off
   +xmsw top pen vfeed vfeed sg13_hv_pmos w=150u l=0.45u ng=30 ; NR enable, 0.41 V across switch and r1 at tt, 0.46 V at slow_hot
   +xr1 top x gnd rppd w=10u l=6u b=0 m=1                   ; 200 ohm degeneration
   +xmc col pcas x x sg13_lv_pmos w=60u l=0.35u ng=10       ; own well, so no oxide sees VCC when off
    xcpc pcas vfeed cap_cmim w=18u l=18u                     ; 0.5 pF, gate AC ground at the device

A last run put Lg of 225 pH and 2.0 mA from the replica together.

3. NR cell
----------

The cell's admittance at its tap is given below, on the schematic except
for the first row. The in-band figure is the largest Re(Y) from 1 to 22
GHz, and the capacitance spans 1 to 60 GHz. The schematic cell reads
less capacitance and less conductance than the extracted one.

.. table:: NR tap with NR enabled, typical

   ===================== ========= ======== ========= ========== ============
   Cell                  Emitter   Re(Y) in -Re(Y)    -Re(Y)     C, NR on
                         current   band     80 GHz    100 GHz
   ===================== ========= ======== ========= ========== ============
   As drawn, extracted             0.099 mS 1.88 mS   2.86 mS    34.4-42.0 fF
   As drawn, schematic   1.55 mA   0.102 mS 1.58 mS   2.28 mS    27.7-33.7 fF
   Lg 150 pH                       0.102 mS 1.28 mS   1.86 mS    27.6-33.5 fF
   Lg 200 pH                       0.102 mS 1.91 mS   2.57 mS    27.7-33.9 fF
   Lg 225 pH                       0.102 mS 2.27 mS   2.48 mS    27.7-34.1 fF
   Lg 250 pH                       0.102 mS 2.65 mS   1.47 mS    27.7-34.4 fF
   1.2 mA, replica       1.19 mA   0.077 mS 1.53 mS   2.11 mS    24.9-31.7 fF
   2.0 mA, replica       1.88 mA   0.185 mS 1.32 mS   2.07 mS    36.0-38.0 fF
   2.4 mA, replica       2.12 mA   0.885 mS 0.10 mS   0.84 mS    48.7-73.3 fF
   2.0 mA, wider feed    1.92 mA   0.138 mS 1.56 mS   2.30 mS    35.3-40.6 fF
   2.4 mA, wider feed    2.28 mA   0.196 mS 1.41 mS   2.15 mS    44.5-48.4 fF
   ===================== ========= ======== ========= ========== ============

As Lg grows, -Re(Y) at 80 GHz rises steadily, while at 100 GHz it is
largest at 200 pH and falls to 1.47 mS at 250 pH, so the peak of
negative conductance moves down in frequency. With NR disabled the tap
reads 30.5 to 31.0 fF at every Lg.

Above 1.6 mA, more current from the replica does not reach the cells.
The cell's cascode has 0.72 V from source to drain at 1.6 mA, but 0.53 V
at 2.0 mA and 0.40 V at 2.4 mA, so the cells carry 1.88 and 2.12 mA, the
in-band loss rises to 0.185 and 0.885 mS, and the negative conductance
falls. The wider feed keeps the cascode at 0.62 and 0.52 V and delivers
1.92 and 2.28 mA, but the cell's -Re(Y) at 100 GHz stays between 2.15
and 2.30 mS while the feed's own capacitance raises the tap's, also with
NR disabled (35.8 to 36.3 fF and 40.7 to 41.3 fF).

4. Bandwidth
------------

The bandwidth bench's edges on the schematic are given below, each
against the schematic baseline (97.34 and 92.32 GHz).

.. table:: Edges on the schematic, typical

   ========================= ========== ========== ======== ========== ==========
   Run                       NR-on edge NR-off     Increase NR-on      NR-off
                             (GHz)      edge (GHz) (%)      change     change
   ========================= ========== ========== ======== ========== ==========
   Baseline                  97.34      92.32      5.44
   Lg 150 pH                 96.81      92.41      4.76     -0.53      +0.09
   Lg 200 pH                 97.79      92.18      6.09     +0.45      -0.14
   Lg 225 pH                 97.98      91.95      6.56     +0.64      -0.37
   Lg 250 pH                 97.63      91.59      6.60     +0.29      -0.74
   1.2 mA, replica           96.91      92.32      4.96     -0.44      0.00
   2.0 mA, replica           97.52      92.32      5.63     +0.18      0.00
   2.4 mA, replica           95.40      92.32      3.33     -1.95      0.00
   2.0 mA, wider feed        97.75      93.42      4.62     +0.40      +1.10
   2.4 mA, wider feed        97.20      93.82      3.60     -0.14      +1.50
   Lg 225 pH, 2.0 mA replica 98.02      91.95      6.60     +0.67      -0.37
   ========================= ========== ========== ======== ========== ==========

The runs that reach the extracted cells are given next, against the
extracted baseline (95.28 and 92.22 GHz).

.. table:: Edges on the extracted cells, typical

   ========================= ========== ========== ======== ========== ==========
   Run                       NR-on edge NR-off     Increase NR-on      NR-off
                             (GHz)      edge (GHz) (%)      change     change
   ========================= ========== ========== ======== ========== ==========
   Baseline                  95.28      92.22      3.31
   Lg 150 pH                 94.91      92.31      2.81     -0.37      +0.09
   Lg 200 pH                 95.63      92.09      3.85     +0.35      -0.14
   Lg 225 pH                 95.81      91.87      4.29     +0.53      -0.36
   Lg 250 pH                 95.41      91.53      4.24     +0.14      -0.69
   1.2 mA, replica           95.07      92.22      3.09     -0.21      0.00
   2.0 mA, replica           95.14      92.22      3.16     -0.14      0.00
   2.4 mA, replica           92.97      92.22      0.81     -2.30      0.00
   Lg 225 pH, 2.0 mA replica 95.62      91.87      4.08     +0.34      -0.36
   ========================= ========== ========== ======== ========== ==========

5. Effect on the NR-on edge
---------------------------

Lg of 200 to 250 pH raises the NR-on edge by 0.29 to 0.64 GHz on the
schematic and by 0.14 to 0.53 GHz on the extracted cells. It lowers the
NR-off edge by 0.14 to 0.74 GHz in both, and that fall carries part of
every increase above 6% on the schematic. Lg of 150 pH lowers the NR-on
edge.

The feed current leaves the NR-off edge where it is. From the replica,
only 2.0 mA raises the NR-on edge, by 0.18 GHz on the schematic, and the
same change lowers it by 0.14 GHz on the extracted cells. With NR
enabled that run also loses 0.16 dB of S21 at 1 GHz (14.29 against 14.45
dB), and the edge is taken 3 dB below that lower figure. The wider feed
raises the NR-on edge by 0.40 GHz at 2.0 mA, but the NR-off edge rises
more, and at 2.4 mA the NR-on edge falls. Lg of 225 pH with 2.0 mA gives
0.03 GHz more NR-on edge than Lg alone on the schematic and 0.19 GHz
less on the extracted cells.

6. Conclusion
-------------

No change of Lg or of the feed current lifts the extracted cells near
6%. Their best increase is 4.29% (Lg 225 pH), and every run there that
raises the NR-on edge also lowers the NR-off edge. On the schematic the
row reads 6.09 to 6.60% with Lg of 200 pH or more, but each of those
runs lowers the NR-off edge. The best run that lowers neither edge is
2.0 mA from the replica, +5.63% on the schematic (NR-on edge 97.52 GHz),
and it lowers the NR-on edge on the extracted cells. The negative
conductance per cell at 100 GHz stays at 2.6 mS or less on the
schematic, against about 8 mS that 6% needs on these lines (design
review, finding F6).
