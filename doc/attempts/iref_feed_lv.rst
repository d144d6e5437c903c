.. ------------------------------------------------------------
.. iref_feed_lv.rst  NR feed cascode Vds at IREF 80 uA, fast_cold
.. ------------------------------------------------------------

NR feed cascode at IREF 80 uA
=============================

Each NR cell's collector is fed from vnf through a thick-oxide switch,
r1 (150 ohm) and a thin-oxide cascode (xmc, 60/0.35 um), whose
terminal voltages must stay under 1.32 V. The collector sits near the
NR device's base level, about 1 V, so the cascode takes what vnf leaves
after the switch and r1. At fast_cold, 2.625 V, IREF 80 uA the feed
carries 80% of its current, r1 and the switch drop about 50 mV less,
and the cascode's Vds reads 1.327 V on the schematic (dc bench, row
iref_feed_lv). At 100 uA the same point reads 1.220 V against the same
limit (row nr_feed_lv). The slow_hot corner at 2.375 V pulls the other
way: there the feed barely stays saturated, and the NR cell's in-band
conductance with NR on (row nr_band_on, at most 0.1 mS) reads
0.090 mS. Three attempts follow.

1. Set-up
---------

Every run was made on 2026-12-23 on the schematic, each in its own
output folder, with one change applied to a scratch copy:

.. code-block:: text

   signoff sim signoff/tolnar.toml dc --corner fast_cold,slow_hot --samples 0 -j 3 --out /tmp/NAME
   signoff sim signoff/nr_cell.toml nr_admittance --samples 0 -j 4 --out /tmp/NAME_nr

Attempts 1 and 3 were applied to commit d045f95. Attempt 2 was applied
to the bias of commit d533d31 and ran the dc bench at every corner.

.. table:: Changes of the three attempts

   ======= ============= =============================================================
   Attempt Run           Change
   ======= ============= =============================================================
   1       att_rnf12     vnf filter xrnf at 8/13.7 um, about 12 ohm instead of 5
   2       dcd           VBB followers' loads (xrcf, xrcfs) from vcol instead of vline
   3       dcf, nra1     base-current share xmbc1 and xmbc2 at 8.3 um, 10% less
   ======= ============= =============================================================

2. Results
----------

The table gives the row's figure and the figures that each change
moved.

.. table:: Results (schematic)

   ============= ============== =================================================
   Run           iref_feed_lv   Cost
   ============= ============== =================================================
   as committed  1.327 V        nr_band_on 0.0901 mS at slow_hot
   att_rnf12     1.311 V        nr_band_on 0.0959 mS at slow_hot
   dcd           1.318 V        iref_replica_current 5.21% at slow_hot, 120 uA,
                                2.375 V (limit 2%)
   dcf, nra1     1.312 V        nr_band_on 0.0944 mS at slow_hot
   ============= ============== =================================================

3. Analysis
-----------

Each change that lowers the cascode's Vds at fast_cold, 2.625 V takes
the same voltage from the feed at slow_hot, 2.375 V, or from the
replica's source. A larger filter resistor drops more where the feed
needs headroom most. The followers' current on vcol passes R_TD and
takes 16 mV from the replica's source, which at 120 uA and 2.375 V has
none to spare. A smaller base-current share lifts the collector at
every corner, and at slow_hot the feed loses saturation. Each cost is
more than a tenth of the other row's margin (nr_band_on has 0.0099 mS
of margin), so none is taken. The row stays pending with its best
figure as committed, 1.327 V, 7 mV over the limit at one point of the
IREF range. A share that tracks the HBT's base current (small at fast
corners, large at slow_hot) would lift the collector only where the
feed has room, and is the next step.
