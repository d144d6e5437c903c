.. ------------------------------------------------------------
.. standby_removal.rst  HBT and feed stress when IREF is removed
.. ------------------------------------------------------------

Standby entered by removing IREF
================================

The standby bench ramps the supplies with IREF at 0, restores IREF at
41 us, removes it in 100 ns at 46 us and restores it at 86 us. The
rows standby_vce (at most 1.5 V) and standby_feed_lv (at most 1.32 V)
take the largest value over the whole run. The supply ramp and both
holds meet both rows at tt. The removal and the two returns do not: at
tt, 2.5 V, the committed bias reads 2.19 V on the VBB follower's copy
and 1.80 V on the CE devices during the removal with NR_EN low, 2.36 V
on the NR HBTs and 2.55 V on the thin-oxide ISN copy with NR_EN high,
and 1.60 and 1.77 V on the CE devices at the returns. The detector
follower's 2.03 V at the first return is the detector supply's own step
and is not treated here.

1. Set-up
---------

Every run was made on 2026-12-23 on the schematic at tt with NR_EN low,
each from the bias of commit d045f95 with one change, in its own
output folder:

.. code-block:: text

   signoff sim signoff/tolnar.toml standby --corner tt --at nren=0 --samples 0 -j 1 --out /tmp/NAME

The same command with ``--at nren=0,1 -j 4`` and no corner gave the
committed figures at every corner (run sb2).

.. table:: Changes of the three attempts

   ======= ====== =================================================================
   Attempt Run    Change
   ======= ====== =================================================================
   1       sb3    the VCAS kick of note 28 also triggered by absd's rising edge,
                  through 1 pF onto 1 Mohm and a NOR with the ramp's kick
   2       sb4    attempt 1, with absd's delay cut from 0.5 us to about 20 ns
                  (xradu 10 kohm)
   3       sb5    attempt 1 with the kick and the followers' load switches on a
                  fast IREF-absent level (an inverter of prsn), the kick's bottom
                  at 7.5 kohm (0.75 of the line) and absd's delay about 50 ns
   4       sb6    the divider's top in two switches, the second gated by st, so
                  that VCAS returns once the replica is up, and the kick's bottom
                  enabled by st instead of absn
   5       sb7    attempt 4 with the second switch on repd (st delayed 0.2 us)
   ======= ====== =================================================================

2. Results
----------

The table gives the largest HBT Vce over the run, the device that sets
it and the CE devices' peak, at tt and at ff, 2.625 V, 85 C.

.. table:: Largest HBT Vce over the standby run (schematic, NR_EN low)

   ============= ========== ==================== ========== ===========
   Run           tt         Device at tt         CE at tt   ff, 85 C
   ============= ========== ==================== ========== ===========
   committed     2.194 V    VBB follower copy    1.802 V    2.612 V
   sb3           2.194 V    VBB follower copy    1.80 V     2.463 V
   sb4           2.385 V    VBB follower copy    1.617 V    2.503 V
   sb5           2.146 V    VBB follower copy    1.692 V    2.311 V
   sb6           2.230 V    VBB follower copy    1.582 V    2.515 V
   sb7           2.229 V    VBB follower copy    1.744 V    2.514 V
   ============= ========== ==================== ========== ===========

In sb6 the CE devices' peak sits at the first return (41.30 us), and in
sb7 the CB devices take 1.744 V at 41.33 us.

3. Analysis
-----------

Every peak falls within 0.2 us of the removal's start, and most of them
before the IREF-present gate has switched. The replica, the VBB
followers' sinks and the NR feeds' replica all mirror IREF, so they
follow it down within its 100 ns edge. The gate compares a 2.5 uA copy
of IREF against a weak pull-up and flips near 37 uA, 0.15 to 0.2 us
after the edge starts. Acting on absd's edge (attempt 1) comes after
the cells have already lost their current. Cutting VBB at once
(attempt 2) grounds the followers' emitters while their loads still
conduct, and moves the CE peak to the return of IREF, where VCAS comes
back through 2.2 kohm ahead of the cells' current. Acting on a fast
level at the gate's flip (attempt 3) lowers the peaks, but the gate
itself is too late.

At 2.625 V the two devices of a cascode share about 2.6 V, so each
has under 0.2 V of margin, and the middle node must move with the
cells' Vbe within that. At the returns VBB rises from 0.04 to 0.8 V in
about 0.1 us. VCAS, switched back on st (attempt 4), leads it by about
50 ns and the middle nodes rise with VCAS (CE 1.58 V). Switched on
repd (attempt 5), it lags by about as much and the cells pull the
middle nodes down (CB 1.74 V). No switch timing holds the split. VCAS
must instead follow VBB itself, for example from a divider whose
bottom returns to a copy of VBB, so that it drops by about half of
VBB's swing when the cells go off.

The VBB followers are limited the same way. Their load's drop is set by
their sink, a copy of IREF, so as IREF falls the drop vanishes and the
follower's Vce rises towards the line less its emitter, 1.7 V at tt
with the replica still at its mission level.

With NR enabled the limit is quasi-static as well. At 2.625 V the feed
cascode reads 1.22 V at IREF 100 uA and 1.33 V at 80 uA (row
iref_feed_lv), because its source rises as r1 and the switch drop less.
Any IREF under about 75 uA with the switches on puts more than 1.32 V
across the thin-oxide device, so no IREF-present threshold inside the
IREF range can protect it, however fast.

Three changes together would meet both rows. The mirror gates would
follow IREF down through an asymmetric filter (fast to rise, about
2 us to fall), so that the bias holds while the gate acts. VCAS would
follow a copy of VBB as above. The feed cascodes' gate would be
referred to the collector side, with the current set at the switch, so
that the thin-oxide device's source can never rise above its gate by
more than a Vgs. The rows stay pending with the committed figures, and
the datasheet asks for NR_EN low before IREF is removed.
