.. ------------------------------------------------------------
.. nr_bandwidth_coupling.rst  NR bandwidth attempt on the coupling MIM
.. ------------------------------------------------------------

NR bandwidth: coupling MIM and C_ek
===================================

Each NR cell reaches the base line through its coupling MIM xcc (14 by
14 um, 0.29 pF), and the tap capacitance C_ek that the cell puts on the
line is absorbed into the NR sections. The sections are tuned for C_ek
of 36 fF, with L' = (L + Z0^2 C_ek)/2 on either side (l_nr, 107.5 pH),
Lm = Z0^2 C_ek between the cells (l_mid, 90 pH) and the collector line's
C_e (xce1, xce2, 4.85 um square) equal to C_ek. The nr_bandwidth row
asks for a -3 dB bandwidth with NR enabled at least 6% above that with
NR disabled, at typical, and the extracted cells give 95.28 and 92.22
GHz (+3.31%). This attempt trades the cell's negative conductance
against its tap capacitance through the MIM, with the lines retuned for
each.

1. Set-up
---------

Every run was made on 2026-12-23 at tt (2.5 V, 27 C), in a scratch copy
of commit 8c06acf with the diff of section 2 applied and ``make gds
rtl`` run. The MIM is inside the NR cell, so every run is on the
schematic and is compared with the schematic baseline (97.34 and 92.32
GHz, +5.44%). Each run had its own output folder. C_ek was read first
with the MIM alone changed, then the bandwidth was run with the MIM and
the lines:

.. code-block:: text

   signoff sim -j 1 signoff/nr_cell.toml nr_admittance --corner tt --samples 0 --schematic --out /tmp/attempt_runs/adm_mim8
   signoff sim -j 1 signoff/tolnar.toml bandwidth --corner tt --samples 0 --schematic --out /tmp/attempt_runs/mim8_lines_sch

2. Change
---------

The MIM was run at 8, 10 and 18 um square. The diff for 8 um follows.
Its trailing comments were left as they stood.

.. code-block:: diff

   --- a/spice/amplifier.sp
   +++ b/spice/amplifier.sp
   @@ -10,3 +10,3 @@
    .subckt amplifier rfin rfout vbb vcas vcol ct vnf pcas pen gnd
   -+ l_line=125p l_nr=107.5p l_mid=90p l_g=175p
   ++ l_line=125p l_nr=94.8p l_mid=64.5p l_g=175p

   @@ -46,4 +46,4 @@
    * C_e, the NR cells' twins
   -xce1 c3 gnd cap_cmim w=4.85u l=4.85u         ; 36 fF
   -xce2 c4 gnd cap_cmim w=4.85u l=4.85u
   +xce1 c3 gnd cap_cmim w=4.09u l=4.09u         ; 36 fF
   +xce2 c4 gnd cap_cmim w=4.09u l=4.09u

   --- a/spice/nr_cell.sp
   +++ b/spice/nr_cell.sp
   @@ -6,3 +6,3 @@
    * coupling
   -xcc col in cap_cmim w=14u l=14u           ; 0.29 pF, top plate on the collector, C_ek about 36 fF drawn
   +xcc col in cap_cmim w=8u l=8u           ; 0.29 pF, top plate on the collector, C_ek about 36 fF drawn

The line values for each MIM are given below. C_ek is the middle of the
span of tap capacitance read from 1 to 60 GHz with NR enabled and
disabled. Lm is 2.5 pH per fF of C_ek, and C_e is the cap_cmim square of
the same capacitance. The MIM capacitance is the kit model's area and
edge terms. The 14 um row retunes the lines for the schematic's own C_ek
with the MIM unchanged, which separates the retuning from the MIM.

.. table:: Line values for each MIM

   ========== ======= ======= ========== =========== ==========
   MIM        MIM C   C_ek    l_mid      l_nr        C_e square
              (fF)    (fF)    (pH)       (pH)        (um)
   ========== ======= ======= ========== =========== ==========
   As drawn   296     36      90         107.5       4.85
   8 um       97      25.8    64.5       94.8        4.09
   10 um      152     28.2    70.5       97.8        4.28
   14 um      296     30.7    76.8       100.9       4.47
   18 um      489     31.8    79.5       102.3       4.55
   ========== ======= ======= ========== =========== ==========

To see the MIM alone, 8, 10 and 18 um were also run on the drawn lines.

3. NR cell
----------

The cell's admittance at its tap is given below (schematic, Lg 175 pH).
The in-band figure is the largest Re(Y) from 1 to 22 GHz, and the
capacitance spans 1 to 60 GHz. The extracted cell, run the same way
without ``--schematic``, reads 34.4 to 42.0 fF with NR enabled, 38.5 to
39.1 fF disabled and 2.86 mS at 100 GHz.

.. table:: NR tap against the coupling MIM, typical

   ===== ======== ======== ======== ========== ========== ===========
   MIM   Re(Y) in -Re(Y)   -Re(Y)   C, NR on   C, NR off  -Re(Y) at
         band     80 GHz   100 GHz                        100 GHz
         (mS)     (mS)     (mS)     (fF)       (fF)       over C_ek
                                                          (mS/fF)
   ===== ======== ======== ======== ========== ========== ===========
   8 um  0.072    1.02     1.42     24.3-27.3  25.2-25.6  0.055
   10 um 0.086    1.27     1.80     26.1-30.4  27.8-28.2  0.064
   14 um 0.102    1.58     2.28     27.7-33.7  30.6-31.0  0.074
   18 um 0.110    1.74     2.53     28.3-35.2  31.9-32.3  0.080
   ===== ======== ======== ======== ========== ========== ===========

A fivefold MIM moves C_ek only from 25.8 to 31.8 fF, because the rest of
the tap capacitance sits at the collector in series with the MIM. The
negative conductance at 100 GHz follows the MIM more closely, so the
larger MIM gives the most conductance for each fF of tap. The 8 and 10
um cells miss the NR cell's own 80 and 100 GHz rows, and the 8 um cell
also its lowest tap capacitance (24.3 fF against 25.2 fF). The 14 and 18
um cells miss its in-band row by 0.002 and 0.010 mS.

4. Bandwidth
------------

The bandwidth bench's edges are given below, against the schematic
baseline.

.. table:: Edges on the schematic, typical

   ================== ========== ========== ======== ========== ==========
   Run                NR-on edge NR-off     Increase NR-on      NR-off
                      (GHz)      edge (GHz) (%)      change     change
   ================== ========== ========== ======== ========== ==========
   Baseline           97.34      92.32      5.44
   8 um, retuned      98.83      96.34      2.59     +1.48      +4.01
   10 um, retuned     98.37      95.45      3.06     +1.03      +3.13
   14 um, retuned     98.12      94.61      3.72     +0.78      +2.28
   18 um, retuned     98.13      94.27      4.09     +0.79      +1.95
   8 um, drawn lines  95.26      90.02      5.82     -2.09      -2.31
   10 um, drawn lines 96.44      91.42      5.49     -0.90      -0.90
   18 um, drawn lines 97.70      92.61      5.50     +0.36      +0.28
   ================== ========== ========== ======== ========== ==========

5. Effect on the NR-on edge
---------------------------

Retuning the lines for the smaller C_ek raises both edges, the NR-on
edge by 0.78 to 1.48 GHz, but the NR-off edge rises two and a half to
three times as much, so the increase falls to between 2.59% and 4.09%.
The smaller the MIM, the higher the NR-off edge and the lower the
increase. Much of this comes from the retuning itself, as the 14 um row
shows with the MIM unchanged.

On the drawn lines, 8 and 10 um lower both edges, and the 8 um run reads
5.82% only because the NR-off edge falls further than the NR-on edge.
The 18 um MIM raises both edges a little (0.36 and 0.28 GHz) and leaves
the increase at 5.50%.

6. Conclusion
-------------

The coupling MIM sets the cell's negative conductance far more than its
tap capacitance, and no MIM size brings the row near 6%. The best run
that lowers neither edge is 18 um on the drawn lines, +5.50% on the
schematic (NR-on edge 97.70 GHz), against +5.44% for the baseline. The
highest NR-on edge is 98.83 GHz, with 8 um and the lines retuned, at
+2.59%. The line values here fit the schematic cell, whose tap reads
7 to 8 fF less than the extracted cell's, so they would have to be
retuned again for a drawn cell.
