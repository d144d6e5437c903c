.. ------------------------------------------------------------
.. nr_cell_slow_hot.rst  NR cell rows at 80 and 100 GHz, slow_hot
.. ------------------------------------------------------------

NR cell at slow_hot: 80 and 100 GHz
===================================

The NR cell is a common-base npn13G2 (Nx 2, 56 ohm emitter resistor)
on a 0.18 pF coupling MIM, with Lg (175 pH) at its base and about
1.5 mA from its own cascode feed. Its own rows ask for at least 1.3 mS
of negative conductance at the tap at 80 GHz and 2.0 mS at 100 GHz at
every corner. After the feed was resized for saturation, the schematic
cell reads 1.38 and 1.87 mS at tt and 0.89 and 0.39 mS at slow_hot (ss,
2.375 V, 85 C, worst-case HBT and passives). Three attempts follow, each
changing one thing that sets the cell's negative conductance: the feed,
the base inductance, and the device's own strength.

1. Set-up
---------

Every run was made on 2026-12-23 on the schematic cell, in a scratch
copy of commit d5c016e with one change of section 2 applied, and each
run had its own output folder:

.. code-block:: text

   signoff sim -j 2 signoff/nr_cell.toml nr_admittance --corner tt,slow_hot --samples 0 --schematic --out /tmp/attempt_runs/NAME

The extracted cell adds the wiring's capacitance, which lowers the
negative conductance at 100 GHz a little further, so a change that
misses on the schematic also misses extracted.

2. Changes
----------

The changes are listed below with the names of their runs.

.. table:: Changes of the three attempts

   ======= ================= ===================================================================
   Attempt Run               Change
   ======= ================= ===================================================================
   1       ideal_feed        xmc replaced by an ideal 1.5 mA source from vfeed to the collector
   2       lg100 to lg250    the bench's Lg (both cells) at 100, 125, 150, 200 and 250 pH
   2       ideal_lg250       ideal 1.5 mA feed and Lg of 250 pH
   3       feed2ma           replica sink xmnc 50u, 5 fingers, so 2.0 mA a cell
   3       nx3_2p4ma         xq1 at Nx 3 and xmnc 60u, 6 fingers, so 2.4 mA a cell
   3       ideal_nx3_2p4ma   xq1 at Nx 3 on an ideal 2.4 mA feed
   3       re37              emitter resistor xrs at w=6u, 37 ohm
   ======= ================= ===================================================================

3. Results
----------

The table gives -Re(Y) at the tap in mS, and the largest in-band
conductance with NR on (limit 0.1 mS).

.. table:: Negative conductance at the tap (schematic)

   ================= ======== ========= ============= ============= ==================
   Run               tt 80    tt 100    slow_hot 80   slow_hot 100  slow_hot in band
   ================= ======== ========= ============= ============= ==================
   drawn feed        1.38     1.87      0.89          0.39          0.094
   ideal_feed        1.56     2.29      0.98          0.28          0.040
   lg100             0.71     0.92      0.41          0.36          0.094
   lg125             0.92     1.24      0.57          0.49          0.094
   lg150             1.14     1.57      0.73          0.54          0.094
   lg200             1.64     2.05      1.05          -0.14         0.094
   lg250             2.22     0.90      1.29          -3.19         0.094
   ideal_lg250       2.77     0.86      1.56          -4.90         0.040
   feed2ma           1.39     1.94      0.19          -0.18         0.350
   nx3_2p4ma         2.21     2.19      -0.60         -3.18         1.211
   ideal_nx3_2p4ma   3.13     3.18      2.07          -2.58         0.051
   re37              1.73     2.05      1.07          -0.16         0.093
   ================= ======== ========= ============= ============= ==================

4. Analysis
-----------

Attempt 1 removes the feed. With an ideal current source the cell gives
0.98 and 0.28 mS at slow_hot, so the feed costs little there and the
shortfall is the HBT's own. At ss and 85 C its transit time is longer,
and the frequency at which the base inductance and the emitter's input
capacitance make the emitter look negative moves down, so the negative
conductance peaks below 100 GHz and falls away above it.

Attempt 2 moves that peak with Lg. A smaller Lg weakens the cell at
both frequencies. A larger one lifts 80 GHz (1.29 mS at slow_hot with
250 pH, 1.56 mS on an ideal feed) but pulls the resonance under 100 GHz,
where the conductance turns positive (-3.2 mS of loss at slow_hot) and
the typical corner loses its own 100 GHz row (0.90 mS). No Lg holds both
rows at slow_hot, and the bandwidth of the amplifier needs the 100 GHz
figure, since the NR-on edge sits near 95 GHz.

Attempt 3 makes the device stronger. More current or a larger device
raises the cell's drive, but its feed then leaves saturation at 2.375 V
(0.35 and 1.21 mS in band), and on an ideal 2.4 mA feed an Nx 3 device
gives 2.07 mS at 80 GHz and a loss again at 100 GHz. A smaller emitter
resistor acts like a larger Lg. Both rows at 80 and 100 GHz at slow_hot
are therefore out of reach for this HBT at this corner, and they stay
pending with their best figures: 0.89 mS at 80 GHz and 0.39 mS at
100 GHz on the schematic with the drawn feed.

5. The cell as drawn
--------------------

The cell was then drawn with a narrower cascode (60/0.35 um), a
0.17 pF coupling MIM, rdc of 48 kohm and a 4.6 uA base-current share at
nb, which keep its tap capacitance and its disabled loss inside their
rows (``doc/failures.rst``, note 19). On the extracted cell it reads
1.62 and 2.34 mS at tt, 1.58 and 2.03 mS at slow_cold, 1.80 and
3.08 mS at fast_cold, and 1.12 and 0.64 mS at slow_hot (``signoff run
signoff/nr_cell.toml``), which are the best figures of the two rows.
