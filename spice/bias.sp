* ------------------------------------------------------------
* bias.sp  supply-filtered bias mirror from IREF
* ------------------------------------------------------------
.subckt bias vcc gnd iref nr_en_h vccf vcol vbb vcas vnrc vbn tail1 tail2
+ ibd isg isn vsup

* ============================================================
* supply filter and reference
* ============================================================
xrf vcc vccf gnd rppd w=20u l=2.6u b=0 m=1               ; about 40 ohm, 30 mV at 0.75 mA
xcf1 vccf gnd cap_cmim w=57.7u l=57.7u                    ; 2 x 5 pF, corner near 400 MHz
xcf2 vccf gnd cap_cmim w=57.7u l=57.7u

xmref iref iref gnd gnd sg13_hv_nmos w=40u l=2u ng=4      ; 100 uA, wide to keep IREF low in its compliance
xciref iref gnd cap_cmim w=25.8u l=25.8u                  ; 1 pF against the bench lead

* NMOS sinks from IREF, all at the same current density
xmnp pg iref gnd gnd sg13_hv_nmos w=40u l=2u ng=4         ; 100 uA into the VCCF PMOS reference
xmnv pv iref gnd gnd sg13_hv_nmos w=40u l=2u ng=4         ; 100 uA into the VCC PMOS reference
xmnf vbbi iref gnd gnd sg13_hv_nmos w=60u l=2u ng=6       ; 150 uA, follower bias
xmnr pr iref gnd gnd sg13_hv_nmos w=40u l=2u ng=4         ; 100 uA into the collector-line PMOS reference

* PMOS references
xmpg pg pg vccf vccf sg13_hv_pmos w=10u l=1u ng=2         ; unit, 10 uA per um
xmpv pv pv vcc vcc sg13_hv_pmos w=10u l=1u ng=2

* The replica's current source is fed from the collector line's DC,
* like VCAS. From VCCF its output resistance let 0.24 mA/V of VCC
* ripple into the replica, which reached RFOUT at -16 dB.
xmpr pr pr vcol vcol sg13_hv_pmos w=10u l=1u ng=2

* ============================================================
* VBB from a replica gain cell
* ============================================================
* The replica is one emitter of the cell's cascode at the cells'
* 0.875 mA per emitter, with its lower device held at the cells'
* Vce by VCAS, so that it self-heats as they do.
xmprep rep pr vcol vcol sg13_hv_pmos w=87.5u l=1u ng=16   ; 875 uA
xqrc rep vcas rc gnd npn13G2 Nx=1                          ; cascode at VCAS, as in the cell
xqr rc rb gnd gnd npn13G2 Nx=1                             ; replica of one CE emitter
xrrb vbbi rb gnd rppd w=1u l=4.5u b=0 m=1                ; 1.2 kohm, 16 x (R_TG + R_iso), cancels the cells' base-current drop

* The replica's collector is the loop's dominant pole. The follower
* output is kept off the 20 pF on VBB by R_iso, so that the second
* pole stays above the loop's crossover.
xccomp rep gnd cap_cmim w=57.7u l=57.7u                    ; 4 x 5 pF compensation
xccomp2 rep gnd cap_cmim w=57.7u l=57.7u
xccomp3 rep gnd cap_cmim w=57.7u l=57.7u
xccomp4 rep gnd cap_cmim w=57.7u l=57.7u

xqf vcf rep vbbi gnd npn13G2 Nx=1                          ; follower, sources the tester's charge
xrcf vccf vcf gnd rppd w=1u l=10.2u b=0 m=1                   ; 2.7 kohm, keeps the follower's Vce under 1.4 V
xriso vbbi vbb gnd rsil w=8u l=26u b=0 m=1                 ; 25 ohm R_iso, 2.5 mV for 100 uA out of VBB

* ============================================================
* VCAS from the collector line's DC
* ============================================================
* vcas - Vbe is about vcol / 2, so the supply is
* shared by both devices of each cascode.
xrct vcol vcas gnd rppd w=1u l=4.1u b=0 m=1                 ; 1.1 kohm
xqcd vcas vcas vcd gnd npn13G2 Nx=1                        ; tracks the cascode devices' Vbe
xrcb vcd gnd gnd rppd w=1u l=15.2u b=0 m=1                 ; 4.0 kohm, 300 uA in the divider
xccas vcas gnd cap_cmim w=57.7u l=57.7u                    ; 5 pF

* ============================================================
* NR base and collector supplies
* ============================================================
xmpbn vbn pg vccf vccf sg13_hv_pmos w=10u l=1u ng=2        ; 100 uA into the stack
xrbn vbn vbd gnd rppd w=1u l=17.2u b=0 m=1                   ; 4.5 kohm, 0.45 V above one Vbe
xqbn vbd vbd gnd gnd npn13G2 Nx=1
xcbn vbn gnd cap_cmim w=57.7u l=57.7u                      ; 2 x 5 pF
xcbn2 vbn gnd cap_cmim w=57.7u l=57.7u

* VNRC is a shunt regulator. A fixed 0.6 mA flows into it, plus the
* tails' 3 mA while NR is enabled, and a PMOS follower takes what the
* NR collectors leave, so VNRC holds with the tails on or off.
xmpnr vnrc pv vcc vcc sg13_hv_pmos w=60u l=1u ng=8          ; 0.6 mA, the shunt's share, margin for tail mismatch
xmpnrs vnrc pvs vcc vcc sg13_hv_pmos w=300u l=1u ng=32      ; 3 mA, the two tails' share, gated
xmpvon pv nrb pvs vcc sg13_hv_pmos w=4u l=0.45u ng=1        ; transmission gate passes the PMOS reference when enabled,
xmnvon pv nr_en_h pvs gnd sg13_hv_nmos w=2u l=0.45u ng=1    ; the NMOS for ss and cold, where the reference sits near 0.9 V
xmpvoff pvs nr_en_h vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1  ; holds the 3 mA source off when disabled
xmsh gnd vg vnrc vnrc sg13_hv_pmos w=200u l=0.45u ng=20     ; shunt follower, VNRC = vg + |Vgs|
xmpvg vg pg vccf vccf sg13_hv_pmos w=2.5u l=1u ng=1         ; 25 uA
xrvg vg gnd gnd rppd w=0.5u l=58u b=0 m=1                   ; 30 kohm, 0.75 V, rppd since rhigh spreads by 40% over corners
xcvg vg gnd cap_cmim w=25.8u l=25.8u                        ; 1 pF
xcnr1 vnrc gnd cap_cmim w=57.7u l=57.7u                     ; 2 x 5 pF on VNRC
xcnr2 vnrc gnd cap_cmim w=57.7u l=57.7u

* ============================================================
* NR tails, gated by nr_en_h
* ============================================================
xmptr tref pg vccf vccf sg13_hv_pmos w=10u l=1u ng=2       ; 100 uA
xmntr tref tref gnd gnd sg13_lv_nmos w=4u l=0.5u ng=1      ; tail reference, 1 to 15

xmninv nrb nr_en_h gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1  ; enable inverter
xmpinv nrb nr_en_h vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1
xmpass tref nr_en_h tg gnd sg13_hv_nmos w=4u l=0.45u ng=1  ; passes the reference gate when enabled
xmoff tg nrb gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1        ; grounds the tail gates when disabled
xctg tg gnd cap_cmim w=12u l=12u                           ; 0.2 pF, filters the pass switch

xmt1 tail1 tg gnd gnd sg13_lv_nmos w=60u l=0.5u ng=12      ; 1.5 mA, 0.2 V of compliance
xmt2 tail2 tg gnd gnd sg13_lv_nmos w=60u l=0.5u ng=12

* ============================================================
* detector current and sense outputs
* ============================================================
xmpbd ibd pg vccf vccf sg13_hv_pmos w=1u l=1u ng=1         ; 10 uA into the detector mirror

xmpsg isg pr vcol vcol sg13_hv_pmos w=4.375u l=1u ng=1     ; replica current / 20
xrsg isg gnd gnd rppd w=1u l=30.6u b=0 m=1                 ; 8 kohm, 0.35 V at 43.75 uA

xmnsn sn tg gnd gnd sg13_lv_nmos w=2u l=0.5u ng=1          ; tail current / 30, gated with the tails
xmpsn sn sn vccf vccf sg13_hv_pmos w=5u l=1u ng=1
xmpsn2 isn sn vccf vccf sg13_hv_pmos w=5u l=1u ng=1
xrsn isn gnd gnd rppd w=1u l=26.8u b=0 m=1                   ; 7 kohm, 0.35 V at 50 uA

xrsu1 vcc vsup gnd rppd w=1u l=9.5u b=0 m=1                ; 2.5 kohm, VCC / 2
xrsu2 vsup gnd gnd rppd w=1u l=9.5u b=0 m=1

* wire loads
xwrep rep gnd cparasitic c=5f
xwvbbi vbbi gnd cparasitic c=5f
xwrb rb gnd cparasitic c=2f
xwrc rc gnd cparasitic c=2f
xwpg pg gnd cparasitic c=10f
xwpv pv gnd cparasitic c=10f
xwpr pr gnd cparasitic c=10f
xwtg tg gnd cparasitic c=10f
xwvn vnrc gnd cparasitic c=10f
xwvb vbn gnd cparasitic c=5f
xwvc vcas gnd cparasitic c=5f
.ends bias
