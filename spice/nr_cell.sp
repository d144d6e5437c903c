* ------------------------------------------------------------
* nr_cell.sp  common-base negative-resistance cell with its feed
* ------------------------------------------------------------
.subckt nr_cell in base nb vfeed pcas pen gnd

* coupling
xcc col in cap_cmim w=10.75u l=10.75u     ; 0.17 pF, top plate on the collector, C_ek about 36 fF drawn

* common-base device
xq1 col base e gnd npn13G2 Nx=2           ; 1.5 mA
xrs e gnd gnd rppd w=4u l=0.6u b=0 m=1    ; 56 ohm emitter resistor

* base AC ground and DC level
* The cell sets its own level: the feed current is fixed, and rdc
* carries the base current from the collector to nb, so the collector
* sits Ib x rdc above the base. The bias supplies a fixed share of the
* base current at nb, which holds the collector near the base level at
* the slow corners, where the base current is largest. rdc is the only
* DC path at the collector, so it must stay above about 30 kohm.
xcb nb gnd cap_cmim w=36.5u l=36.5u       ; 2 pF under Lg
xrdc col nb gnd rhigh w=0.5u l=15u b=0 m=1 ; 48 kohm

* ============================================================
* collector feed
* ============================================================
* vfeed is the collector line's DC behind an RC filter, not VCC. From
* VCC the feed's 70 to 280 uA/V of ripple met the cell's bias loop,
* which peaks near 100 MHz, and reached RFOUT at -14 dB.
* The cascode's source sees only r1 and the switch behind it. A
* mirror device there put 0.1 pF on the source, which shorted it at
* RF and let the cascode's own gds reach the collector.
* A wider switch was tried for headroom: its drain capacitance grounds
* r1 at RF with NR off and raised the disabled tap's conductance.
xmsw top pen vfeed vfeed sg13_hv_pmos w=120u l=0.45u ng=24 ; NR enable, about 0.35 V across switch and r1
xr1 top x gnd rppd w=8u l=4.5u b=0 m=1                 ; 150 ohm degeneration
xmc col pcas x x sg13_lv_pmos w=60u l=0.35u ng=12      ; 25 uA/um, saturated at slow_hot; own well, so no oxide sees VCC when off
xcpc pcas vfeed cap_cmim w=18u l=18u                     ; 0.5 pF, gate AC ground at the device
.ends nr_cell
