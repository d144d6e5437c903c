.. ------------------------------------------------------------
.. design_review.rst  review findings and the runs that cover them
.. ------------------------------------------------------------

Design review
=============

The plan was reviewed before circuit work by reviewers who had only the
specification and the plan. A second review of the plan followed, and its
cases are listed after the first. Each finding names the run that covers
it. Rows are the specification's, and benches are the files in
``benches/`` run by ``signoff run signoff/tolnar.toml``.

1. First review
---------------

The table below gives each finding of the first review.

.. table:: First review

   ==== ======== ================================================ ========================================================= =================================================
   ID   Severity Failing case                                     Fix                                                       Covered by
   ==== ======== ================================================ ========================================================= =================================================
   R1   blocker  NR bandwidth gain out of reach: the edge was set Lines sized for a cut-off near 100 GHz, later 125 pH and   bandwidth bench (nr_bandwidth), sparam to 60 GHz
                 by the lines' cut-off, not by loss, and Lg       50 fF. Lg resonance above the NR-off edge. NR collector   (rollett_k, rollett_delta), kick (settling). The
                 resonated inside the band                        fed by an active cascode (F1). Line equations run first   row is recorded out of reach (F6 below)
   R2   blocker  Gain cell too weak at slow_hot (Nx 2, 3 mA)      CE and CB at Nx 4 and 3.5 mA with no emitter resistor     sparam (s21) at slow_hot, tone (function)
   R3   major    NR HBT over 1.5 V Vce with its tail off          With NR off the feed is switched off and the collector    dc bench with NR enabled and disabled (vce,
                                                                  falls to ground with the base                             vce_mismatch)
   R4   major    Supply ripple through the cells' self-heating    VCAS from the collector line's DC. Replica current        ripple bench (supply_ripple) at every corner,
                                                                  source also fed from it                                   thermal nodes active
   R5   major    Detector offset larger than its signal           Reading is DET with RF on less DET with RF off, on the    detector bench (detector_error,
                                                                  same device. DETREF is a drift check                      detector_mismatch with 8 samples)
   R6   major    Test readings do not settle, and the tester's    TEST discharged between selections, eight TCK periods     testmode bench (test_mode, test_steps), not built
                 charge upsets VBB                                of dwell, series resistors at the VBB and DET taps        yet and listed in signoff/pending
   R7   minor    Replica not self-heated like the cells           Replica is a one-emitter copy of the cascode, with its    power bench (power), dc bench printing each
                                                                  lower device held at the cells' Vce by VCAS               cell's Vce
   R8   minor    CPU budget left out faults and drawn cells       Budget redone                                             CI wall time, recorded in the README
   ==== ======== ================================================ ========================================================= =================================================

2. Second review
----------------

The second review found two cases by reading the plan. Both held. The
choke of C1 was later removed with the whole coil feed (F1 below).

.. table:: Second review

   ==== ======== ================================================ ========================================================= =================================================
   ID   Severity Failing case                                     Fix                                                       Covered by
   ==== ======== ================================================ ========================================================= =================================================
   C1   major    NR choke modelled without self-resonance. A      Choke model with winding and substrate capacitance and    bandwidth, sparam and kick benches, all with
                 realisable 20 nH coil resonates far below the    loss (``spice/choke.sp``). Feed is 0.7 nH at the          ``spice/choke.sp``
                 band and loads the NR node, so gain, match,      collector and a damped 4 nH behind it. Its capacitance
                 k and the NR bandwidth gain could all pass on    is counted in C_ek
                 the ideal model and fail on silicon
   C2   major    The VBB loop could oscillate without failing     VBB loop compensated at the replica's collector, with     vbb_step bench (vbb_loop, now a locked row) at
                 any row, because the small-signal benches        the follower isolated from the 20 pF by 25 ohm. A 10 uA   every corner
                 linearise and the kick bench looks only 3 to 4   step out of VBB runs for 2.5 us, and the swing in the
                 ns after its pulse                               last 0.5 us must be under a tenth of the whole swing
   ==== ======== ================================================ ========================================================= =================================================

3. Third review
---------------

The third review measured the first circuit's NR cells at their tap and
found the coil feed loading the base line. Its findings and the runs that
now cover them are given in the table below. Figures are from the runs
named in ``doc/failures.rst``.

.. table:: Third review

   ==== ======== ================================================ ========================================================= =================================================
   ID   Severity Failing case                                     Fix                                                       Covered by
   ==== ======== ================================================ ========================================================= =================================================
   F1   major    The coil feed loads the base line in band        Collector fed by a short LV PMOS cascode degenerated by   nr_admittance bench on the extracted cell
                 (+2.7 mS at 10 GHz), in both NR states, and      200 ohm, with the HV enable switch behind the resistor.   (``signoff/nr_cell.toml``), sparam and noise
                 its tap capacitance swings from 65 fF to 0       The DC level is set by rdc (39 kohm) from the collector   benches at every corner
                                                                  to the base's decoupled end
   F2   major    A cell row of -1 mS at 80 GHz is too weak for    Cell rows of -1.3 mS at 80 GHz and -2.0 mS at 100 GHz     nr_admittance (nr_80, nr_100); bandwidth bench
                 the bandwidth row                                                                                          (nr_bandwidth). Both miss, see signoff/pending
   F3   blocker  A PMOS feed of real size divides the NR          Short LV cascode (48/0.35 um) at the collector, coupling  nr_admittance (nr_c_low_on to nr_c_high_off),
                 conductance away                                 MIM grown to 0.29 pF, C_ek 36 fF with L' 107.5 pH, Lm     bandwidth and ripple benches
                                                                  90 pH and C_e 36 fF
   F4   blocker  A spiral between feed and collector resonates    No coil touches the collector                             bandwidth bench to 120 GHz, NR on and off
                 in band
   F5   major    Test mode disturbs VBB by 6 to 7.4 mV            VBB is read through a copy of its follower (xqfs, on the  testmode bench (test_mode) at every corner, VBB
                                                                  replica's base, 175 uA), so the tester's charge never     moves at most 0.19 mV while TEST is loaded
                                                                  leaves VBB
   ==== ======== ================================================ ========================================================= =================================================

4. Review of the drawn core
---------------------------

The fourth review measured the drawn core at the corners and read the
drawn cells. The findings that are built are given in the table below,
with the runs of ``signoff run signoff/tolnar.toml`` that cover them.

.. table:: Fourth review, built

   ==== ======== ================================================ ========================================================= =================================================
   ID   Severity Failing case                                     Fix                                                       Covered by
   ==== ======== ================================================ ========================================================= =================================================
   F6   out of   The NR bandwidth row cannot reach 6%: the edge   nr_bandwidth carries out_of_reach in the locked limits,   bandwidth bench (nr_bandwidth, printed unmet; own
        reach    sits on the lines' cut-off cliff, and 6% needs   with three attempt records under ``doc/attempts/``, each  row nr_edge_on at typical, at least 94 GHz); the
                 about -8 mS per NR cell at 100 GHz against the   run again on 2026-12-23. The NR cells stay as they are    records of NR strength, coupling and size
                 drawn cell's -2.9 mS
   F7   major    The VBB loop rings after a load step, and the    R_iso raised from 25 to 200 ohm, which keeps the 20 pF on vbb_loop bench at every corner (own row
                 overshoot row read neither the loop's margin     VBB out of the loop, with rb at 16 x (R_TG + R_iso). The  vbb_phase_margin, at least 45 degrees, from Tian's
                 nor the load step alone                          overshoot row is replaced by the loop's phase margin      injections at the replica's collector); vbb_step
                                                                                                                            (vbb_loop)
   F14  major    The replica's PMOS source leaves saturation on   One wide source on vcol, saturated from 0.29 V, with a    dc bench at 2.375 and 2.625 V at every corner, NR
                 vcol when NR is on, so the cells' current        reference held at its Vsd by a cascode, and a cascoded    on and off (own rows replica_current, within 2% of
                 follows the NR state, and ISG's copy cannot see  NMOS sink. ISG's copy has a cascode on the VBB copy, so   875 uA, and cell_current_nr, under 2%); ripple
                 it                                               its drain follows the replica's                           bench (supply_ripple)
   F8   major    The drawn cells' DC paths exceed the kit's       Every DC path of both cells sized from its largest        make density (layout/density.py, an own check
                 current densities (the gain cell's collector     current at 2.625 V over the corners, with margin for the  that signoff does not make) on both GDS files in
                 port on 2 um of Metal1, the NR collector hub on  mismatch samples (gain cell 6.0 mA, NR cell 1.8 mA), the  CI, 44 paths, with a planted narrow NR hub caught
                 0.4 um), and nothing checks them                 figures beside each strap in layout/core.py               (signoff/nr_cell.toml); gain_y21 and the NR rows
   F11  major    Enabling NR in mission mode takes the NR HBT's   The feed current ramps both ways: pen falls on a 2.5 uA   toggle bench (NR_EN off, on and off at 2.625 V)
                 Vce to 2.4 V and the feed cascode's Vgs to 1.9   sink and rises through 68 kohm, pcas moves where pen      at every corner: own rows toggle_vce (1.5 V),
                 V, because the feed current arrives before the   crosses about 1.2 V, and nb's base-current share, which   toggle_feed_lv (1.32 V) and toggle_settle (3 us)
                 HBT's base has charged                           pre-charges the base, moves to its sink 0.4 us late
   F9   major    With NR on, the NR cells' collector noise        Two mission modes on NR_EN: wideband (NR enabled, judged  sparam_low_noise, noise_low_noise and
                 reaches the base line through the coupling MIM   by the locked rows) and low noise (NR disabled), each     power_low_noise benches at every corner (own rows
                 and costs about 2 dB of noise figure in band     with its own rows at every corner, and both in the        low_noise_s21, low_noise_s11, low_noise_s22,
                                                                  datasheet                                                 low_noise_k, low_noise_delta, low_noise_nf at 5.0
                                                                                                                            dB and low_noise_power)
   F10  major    With IREF at 0 the bias has no defined state,    Two IREF-present gates (absn on vnf, absc on vccf) flip   standby bench (supply ramp with IREF at 0, return,
                 and the dividers stay on (0.7 mA at typical)     near 37 uA. Without IREF the references' gates go to      mission, removal, return) with NR_EN high and low
                                                                  their rails, VBB, the replica's collector and the copy    at every corner and at ff, 2.625 V, 85 C: own rows
                                                                  follower go to ground, the VCAS divider and the           standby_current (50 uA), standby_recovery (2 us),
                                                                  followers' loads open, the detector's supply and VSUP's   standby_history (5 uA); planted fault
                                                                  divider open                                              standby_divider_on.patch
   F12  major    Switching every current off leaves no defined    A 15 uA divider holds VCAS at 0.65 of the line's DC, a    standby bench, own rows standby_vce and
                 voltage split across the HBTs                    kick of the divider sets the split after a ramp, VBB is   standby_vce_fast_hot (1.5 V over the whole run;
                                                                  grounded about 0.5 us after IREF goes, and the replica    missed at the removal and returns of IREF, and
                                                                  cascode's base opens                                      in the held state at 85 C and 2.625 V, in
                                                                                                                            ``signoff/pending``)
   F13  major    NR_EN high with IREF absent puts 2 to 2.6 V on   absn forces NR off through the enable gate, which sits on standby bench with NR_EN high, own rows
                 the thin-oxide feed devices                      vnf, and pcr is cut off from pcas by a transmission gate  standby_feed_lv and standby_feed_lv_fast_hot (met
                                                                  once IREF is missing                                      in standby; missed while IREF falls, in
                                                                                                                            ``signoff/pending``)
   ==== ======== ================================================ ========================================================= =================================================

The NR cell's own in-band rows at the slow corners and its disabled loss
at the hot crossing were found by its sign-off and by the crossings
rather than by a review. The nr_admittance bench covers both at every
corner, and the crossings record at the crossing corners
(``doc/failures.rst``, notes 15 and 19).

5. Review of the bias repairs
-----------------------------

The fifth review ran the repaired bias at the supply's and IREF's limits
and through supply ramps in both orders. Its findings are built as
below.

.. table:: Fifth review, built

   ==== ======== ================================================ ========================================================= =================================================
   ID   Severity Failing case                                     Fix                                                       Covered by
   ==== ======== ================================================ ========================================================= =================================================
   F15  major    Whichever supply leads overstresses the HBTs on  The followers' loads hang from vline behind their own     sequence bench (VCC first, tee first, both in 10 ns;
                 it, because the followers' loads hang from VCCF  switches, the replica's collector has a start-up path     IREF present and absent; NR_EN high) at every
                 and the replica and cells from the tee           (xmst), pen is referred to vnf, a ramp of the line kicks  corner: own rows sequence_vce and sequence_feed_lv;
                                                                  the VCAS divider for about 1 us, the followers' loads     the 50 us ramp in ``make sequence``
                                                                  wait for the replica, and the detector's base has a
                                                                  start-up path
   F16  major    NR runs with VCC absent, because the enable      The enable gate, the pass gate's well and the pull-ups    sequence bench, tee first: own row
                 inverter and the pass gate's well sit on VCC     of pen, pon, poff and nrd sit on vnf                      sequence_nr_vcc_absent (1%)
   F17  major    The bias holds only at IREF 100 uA               Replica source 1750/1 um with its reference 200/1 um,     dc bench at IREF 80 and 120 uA, 2.375 and 2.625 V,
                                                                  Nx 4 followers, VCAS raised by about 0.1 V (bottom        and vbb_loop at IREF 80 and 120 uA, every corner:
                                                                  resistor 8 to 15 kohm), followers' loads off R_TD, and    own rows iref_vce, iref_replica_current,
                                                                  xmnrc's gate on its own Vgs stack instead of the          iref_cell_current_nr, iref_phase_margin and
                                                                  replica's collector                                       iref_feed_lv
   ==== ======== ================================================ ========================================================= =================================================

Rows of these findings that are still missed stand in ``signoff/pending``
with their figures.
