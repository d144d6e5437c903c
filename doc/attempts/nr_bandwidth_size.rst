.. ------------------------------------------------------------
.. nr_bandwidth_size.rst  NR bandwidth attempt on device size and tap
.. ------------------------------------------------------------

NR bandwidth: device size and tap inductance
============================================

Each NR cell is a common-base npn13G2 of Nx 2 over a 56 ohm emitter
resistor (xrs), fed 1.6 mA by its own cascode, with Lg of 175 pH at its
base. Its tap sits directly on the base line at b3 or b4. The
nr_bandwidth row asks for a -3 dB bandwidth with NR enabled at least 6%
above that with NR disabled, at typical, and the extracted cells give
95.28 and 92.22 GHz (+3.31%). This attempt enlarges the device and puts
an inductance between the base line and the cell's tap.

1. Set-up
---------

Every run was made on 2026-12-23 at tt (2.5 V, 27 C), in a scratch copy
of commit 8c06acf with one diff of section 2 applied and ``make gds
rtl`` run. The larger device is inside the NR cell, so its runs are on
the schematic. The tap inductance is in the amplifier and reaches the
extracted cells, so it was run both ways. The schematic runs are
compared with the schematic baseline (97.34 and 92.32 GHz, +5.44%) and
the extracted runs with the extracted baseline. Each run had its own
output folder, and the commands were, with ``--schematic`` left out for
the extracted cells:

.. code-block:: text

   signoff sim -j 1 signoff/tolnar.toml bandwidth --corner tt --samples 0 --schematic --out /tmp/attempt_runs/nx3_lg130_sch
   signoff sim -j 1 signoff/nr_cell.toml nr_admittance --corner tt --samples 0 --schematic --out /tmp/attempt_runs/adm_nx3_lg130

For the admittance runs the bench's own Lg (xlg, xlg2) was set to the
amplifier's. The NR cell's emitter current is the voltage across xrs in
an operating point of the bandwidth run's own deck (``ngspice -b`` on
its ``run.sp`` with the control block replaced by ``op``).

2. Changes
----------

The larger cell has Nx 3, 1.5 times the feed current and an emitter
resistor of 37.0 ohm (rppd 6.1 by 0.6 um), with Lg of 130 and 150 pH.
The current was first raised through the replica's sink xmnc (60u, 6
fingers, 150 uA). The diff for Lg of 130 pH follows.

.. code-block:: diff

   --- a/spice/amplifier.sp
   +++ b/spice/amplifier.sp
   @@ -10,3 +10,3 @@
    .subckt amplifier rfin rfout vbb vcas vcol ct vnf pcas pen gnd
   -+ l_line=125p l_nr=107.5p l_mid=90p l_g=175p
   ++ l_line=125p l_nr=107.5p l_mid=90p l_g=130p

   --- a/spice/bias.sp
   +++ b/spice/bias.sp
   @@ -18,3 +18,3 @@
    xmnp pg iref gnd gnd sg13_hv_nmos w=40u l=2u ng=4         ; 100 uA into the VCCF PMOS reference
   -xmnc pcr iref gnd gnd sg13_hv_nmos w=40u l=2u ng=4        ; 100 uA into the NR feed replica
   +xmnc pcr iref gnd gnd sg13_hv_nmos w=60u l=2u ng=6        ; 100 uA into the NR feed replica
    xmnf vbbi iref gnd gnd sg13_hv_nmos w=60u l=2u ng=6       ; 150 uA, follower bias
   --- a/spice/nr_cell.sp
   +++ b/spice/nr_cell.sp
   @@ -9,4 +9,4 @@
    * common-base device
   -xq1 col base e gnd npn13G2 Nx=2           ; 1.5 mA
   -xrs e gnd gnd rppd w=4u l=0.6u b=0 m=1    ; 56 ohm emitter resistor
   +xq1 col base e gnd npn13G2 Nx=3           ; 1.5 mA
   +xrs e gnd gnd rppd w=6.1u l=0.6u b=0 m=1    ; 56 ohm emitter resistor

With that sink the cells reached only 2.17 mA (section 3), so the cell's
own feed was then widened by 1.5 (switch 180u, r1 12 um wide, cascode
72u) with the replica left at 100 uA, and the cell carries 24 times the
replica's current. These cells were run on the drawn lines and with the
lines retuned for their C_ek (45.9 fF at 130 pH and 46.1 fF at 150 pH,
the middle of the span of tap capacitance with NR enabled and disabled).
The retuned diff for 130 pH follows. At 150 pH l_mid, l_nr and C_e were
115.3 pH, 120.1 pH and 5.49 um.

.. code-block:: diff

   --- a/spice/amplifier.sp
   +++ b/spice/amplifier.sp
   @@ -10,3 +10,3 @@
    .subckt amplifier rfin rfout vbb vcas vcol ct vnf pcas pen gnd
   -+ l_line=125p l_nr=107.5p l_mid=90p l_g=175p
   ++ l_line=125p l_nr=119.9p l_mid=114.8p l_g=130p

   @@ -46,4 +46,4 @@
    * C_e, the NR cells' twins
   -xce1 c3 gnd cap_cmim w=4.85u l=4.85u         ; 36 fF
   -xce2 c4 gnd cap_cmim w=4.85u l=4.85u
   +xce1 c3 gnd cap_cmim w=5.48u l=5.48u         ; 36 fF
   +xce2 c4 gnd cap_cmim w=5.48u l=5.48u

   --- a/spice/nr_cell.sp
   +++ b/spice/nr_cell.sp
   @@ -9,4 +9,4 @@
    * common-base device
   -xq1 col base e gnd npn13G2 Nx=2           ; 1.5 mA
   -xrs e gnd gnd rppd w=4u l=0.6u b=0 m=1    ; 56 ohm emitter resistor
   +xq1 col base e gnd npn13G2 Nx=3           ; 1.5 mA
   +xrs e gnd gnd rppd w=6.1u l=0.6u b=0 m=1    ; 56 ohm emitter resistor

   @@ -29,5 +29,5 @@
    * RF and let the cascode's own gds reach the collector.
   -xmsw top pen vfeed vfeed sg13_hv_pmos w=120u l=0.45u ng=24 ; NR enable, 0.41 V across switch and r1 at tt, 0.46 V at slow_hot
   -xr1 top x gnd rppd w=8u l=6u b=0 m=1                   ; 200 ohm degeneration
   -xmc col pcas x x sg13_lv_pmos w=48u l=0.35u ng=8       ; own well, so no oxide sees VCC when off
   +xmsw top pen vfeed vfeed sg13_hv_pmos w=180u l=0.45u ng=36 ; NR enable, 0.41 V across switch and r1 at tt, 0.46 V at slow_hot
   +xr1 top x gnd rppd w=12u l=6u b=0 m=1                   ; 200 ohm degeneration
   +xmc col pcas x x sg13_lv_pmos w=72u l=0.35u ng=12       ; own well, so no oxide sees VCC when off
    xcpc pcas vfeed cap_cmim w=18u l=18u                     ; 0.5 pF, gate AC ground at the device

The tap inductance is an ind_q10 of 30 or 60 pH between b3 and xnr1's
tap, and between b4 and xnr2's. The diff for 30 pH follows.

.. code-block:: diff

   --- a/spice/amplifier.sp
   +++ b/spice/amplifier.sp
   @@ -66,6 +66,8 @@
    * collectors.
   -xnr1 b3 g1 n1 vnf pcas pen gnd nr_cell
   -xnr2 b4 g2 n2 vnf pcas pen gnd nr_cell
   +xnr1 t3 g1 n1 vnf pcas pen gnd nr_cell
   +xnr2 t4 g2 n2 vnf pcas pen gnd nr_cell
    xlg1 g1 n1 ind_q10 l={l_g}
    xlg2 g2 n2 ind_q10 l={l_g}
   +xlt1 b3 t3 ind_q10 l=30p
   +xlt2 b4 t4 ind_q10 l=30p

3. NR cell
----------

The cell's admittance at its tap is given below (schematic). The in-band
figure is the largest Re(Y) from 1 to 22 GHz, and the capacitance spans
1 to 60 GHz. The drawn cell's schematic, run the same way, reads 1.55
mA, 0.102 mS, 1.58 and 2.28 mS and 27.7 to 33.7 fF.

.. table:: NR tap of the Nx 3 cell, typical

   ==================== ======== ======== ======== ======== ========== ==========
   Cell                 Emitter  Re(Y) in -Re(Y)   -Re(Y)   C, NR on   C, NR off
                        current  band     80 GHz   100 GHz
                        (mA)     (mS)     (mS)     (mS)     (fF)       (fF)
   ==================== ======== ======== ======== ======== ========== ==========
   Replica, Lg 130 pH   2.17     0.510    1.45     2.35     46.4-59.4  32.7-33.2
   Replica, Lg 150 pH   2.17     0.495    2.02     2.28     46.5-59.4  32.7-33.2
   Wide feed, Lg 130 pH 2.30     0.178    2.35     3.22     43.4-49.0  42.7-43.4
   Wide feed, Lg 150 pH 2.30     0.178    2.90     3.14     43.5-49.4  42.7-43.4
   ==================== ======== ======== ======== ======== ========== ==========

Fed from the replica, the cell's cascode has 0.45 V from source to
drain, against 0.72 V in the drawn cell, and the cell loses in band
(0.51 mS) with no more negative conductance than Nx 2. The wide feed
keeps the cascode at 0.59 V and gives 3.1 to 3.2 mS at 100 GHz, about
40% more than the drawn cell's schematic, but on 43 to 49 fF, so the
conductance per fF of tap stays near 0.07 mS. Every Nx 3 cell misses the
NR cell's own in-band row (at most 0.1 mS) and its highest tap
capacitance (at most 46.8 fF).

4. Bandwidth
------------

The bandwidth bench's edges on the schematic are given below, against
the schematic baseline.

.. table:: Edges on the schematic, typical

   =============================== ========== ========== ======== ========== ==========
   Run                             NR-on edge NR-off     Increase NR-on      NR-off
                                   (GHz)      edge (GHz) (%)      change     change
   =============================== ========== ========== ======== ========== ==========
   Baseline                        97.34      92.32      5.44
   Nx 3, replica, Lg 130 pH        96.91      92.42      4.86     -0.44      +0.09
   Nx 3, replica, Lg 150 pH        96.39      92.01      4.76     -0.95      -0.31
   Nx 3, wide feed, Lg 130 pH      98.23      93.29      5.29     +0.88      +0.97
   Nx 3, wide feed, Lg 150 pH      97.64      92.82      5.20     +0.30      +0.49
   Nx 3, wide feed, 130 pH, lines  96.60      90.28      7.00     -0.74      -2.05
   Nx 3, wide feed, 150 pH, lines  95.37      89.86      6.14     -1.97      -2.47
   Tap 30 pH                       98.68      91.77      7.52     +1.33      -0.55
   Tap 60 pH                       84.69      81.34      4.11     -12.66     -10.98
   =============================== ========== ========== ======== ========== ==========

The tap inductance on the extracted cells is given next, against the
extracted baseline (95.28 and 92.22 GHz).

.. table:: Edges on the extracted cells, typical

   =============================== ========== ========== ======== ========== ==========
   Run                             NR-on edge NR-off     Increase NR-on      NR-off
                                   (GHz)      edge (GHz) (%)      change     change
   =============================== ========== ========== ======== ========== ==========
   Baseline                        95.28      92.22      3.31
   Tap 30 pH                       90.95      86.78      4.81     -4.33      -5.45
   Tap 60 pH                       76.45      71.13      7.47     -18.83     -21.09
   =============================== ========== ========== ======== ========== ==========

5. Effect on the NR-on edge
---------------------------

Nx 3 fed from the replica lowers the NR-on edge by 0.44 and 0.95 GHz.
With the wide feed it raises the NR-on edge by 0.88 GHz at Lg of 130 pH,
but the NR-off edge rises by 0.97 GHz, as the wider feed's capacitance
stays on the tap with NR disabled (42.7 to 43.4 fF against 30.6 to 31.0
fF), and the increase falls to 5.29%. Retuning the lines for the larger
C_ek brings the increase to 7.00% and 6.14%, but only by lowering both
edges, the NR-on edge by 0.74 and 1.97 GHz.

The tap inductance puts a deep notch in S21 with NR enabled, and the
NR-on edge is set by its skirt. With 30 pH the notch lies at 103 GHz on
the schematic (20.0 dB under the 1 GHz figure) and at 95 GHz on the
extracted cells (29.9 dB), and with 60 pH at 86 and 78 GHz. With NR
disabled S21 falls nowhere more than 10 dB under its 1 GHz figure up to
120 GHz. With 60 pH both edges fall by 11 to 21 GHz. The 30 pH run
raises the NR-on edge by 1.33 GHz on the schematic, but the notch moves
down on the extracted cells and both edges fall there, by 4.33 and 5.45
GHz. The 7.47% of 60 pH on the extracted cells comes with edges near 76
and 71 GHz.

6. Conclusion
-------------

Neither a larger device nor a tap inductance raises the extracted row
toward 6% without making the amplifier worse. The best run that lowers
neither edge is Nx 3 with the wide feed at Lg of 130 pH, +5.29% on the
schematic (NR-on edge 98.23 GHz), below the baseline's +5.44%, and that
cell misses its own in-band and capacitance rows. Every run that reads
6% or more lowers the NR-off edge, and all but the 30 pH run on the
schematic lower the NR-on edge too. The 30 pH run's edge rests on a
notch that the extracted cells move into the band.
