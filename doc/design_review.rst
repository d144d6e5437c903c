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
                 by the lines' cut-off, not by loss, and Lg       50 fF. Lg resonance above the NR-off edge. NR collector   (rollett_k, rollett_delta), kick (settling),
                 resonated inside the band                        fed by an active cascode (F1). Line equations run first   ``model.nr_bandwidth`` in the model's tests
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

