* ------------------------------------------------------------
* bias.sp  supply-filtered bias mirror from IREF
* ------------------------------------------------------------
.subckt bias vcc gnd iref nr_en_h vccf vccd vcol vline vnf vbb vcas pcas pen
+ ibd isg isn vsup vbbs nb1 nb2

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
xmnc pcr iref gnd gnd sg13_hv_nmos w=40u l=2u ng=4        ; 100 uA into the NR feed replica
xmnf vbbi iref gnd gnd sg13_hv_nmos w=60u l=2u ng=6       ; 150 uA, follower bias
xmnr snr iref gnd gnd sg13_hv_nmos w=40u l=2u ng=4        ; 100 uA into the replica source's reference

* The cascode holds xmnr's drain at the IREF diode's level. Its gate
* comes from a stack of the two devices' own Vgs, because on the
* replica's collector it closed a positive loop through xmnr's output
* conductance, which outweighed the collector's own at IREF 80 uA.
xmnrc pr cbg snr gnd sg13_hv_nmos w=80u l=0.5u ng=8
xmcbs scb absn vcol vcol sg13_hv_pmos w=1u l=0.45u ng=1      ; open in standby
xrcbg scb cbg gnd rhigh w=0.5u l=50u b=0 m=1                 ; 160 kohm, about 5 uA, needs no start-up
xmcb1 cbg cbg cbm gnd sg13_hv_nmos w=4u l=0.5u ng=1          ; xmnrc's density
xmcb2 cbm cbm gnd gnd sg13_hv_nmos w=2u l=2u ng=1            ; the IREF diode's density
xmnpc pc iref gnd gnd sg13_hv_nmos w=20u l=2u ng=2        ; 50 uA into the cascode gate

* PMOS references
xmpg pg pg vccf vccf sg13_hv_pmos w=10u l=1u ng=2         ; unit, 10 uA per um

* ============================================================
* IREF present
* ============================================================
* Each supply domain reads IREF on its own level, so that a domain
* that is up never takes its state from one that is not. absn and absc
* are high without IREF, and every standby switch below hangs on them.
* A weak pull-up loses to a 2.5 uA copy of IREF, so each flips near
* 20 uA. absc's capacitor to vccf holds it high through a VCC ramp, so
* the detector's supply opens only after the sink has pulled it down.
xmipn absn iref gnd gnd sg13_hv_nmos w=1u l=2u ng=1        ; 2.5 uA
xmipnu absn gnd vnf vnf sg13_hv_pmos w=0.5u l=20u ng=1     ; weak pull-up
xmipni prsn absn gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1
xmipnp prsn absn vnf vnf sg13_hv_pmos w=2u l=0.45u ng=1

xmipc absc iref gnd gnd sg13_hv_nmos w=1u l=2u ng=1        ; 2.5 uA
xmipcu absc gnd vccf vccf sg13_hv_pmos w=0.5u l=20u ng=1
xcabsc absc vccf cap_cmim w=25.8u l=25.8u                 ; 1 pF, 0.4 us at 2.5 uA
xmipci prsc absc gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1
xmipcp prsc absc vccf vccf sg13_hv_pmos w=2u l=0.45u ng=1

* standby levels of the references
xmpgs pg prsc vccf vccf sg13_hv_pmos w=1u l=0.45u ng=1     ; pg to vccf without IREF

* ============================================================
* VBB from a replica gain cell
* ============================================================
* The replica is one emitter of the cell's cascode at the cells'
* 0.875 mA per emitter, with its lower device held at the cells'
* Vce by VCAS, so that it self-heats as they do.
* Its source hangs from the collector line's DC (vcol), which carries
* no VCC ripple, and is wide enough to stay saturated with 0.29 V
* across it when the NR feeds pull vcol down at slow_cold. The
* reference side holds xmpr at about 0.3 V of Vsd, near the low end of the
* replica side's range, so the 8.75 ratio holds in both NR states.
xmpr spr pr vcol vcol sg13_hv_pmos w=200u l=1u ng=20       ; unit, 100 uA, 0.5 uA per um
xmprc pr pc spr spr sg13_hv_pmos w=200u l=0.5u ng=20       ; sets xmpr's Vsd, own well
xmpc pc pc vcol vcol sg13_hv_pmos w=20u l=1u ng=2          ; 50 uA, about 0.3 V more Vsg than xmprc
xmprep rep pr vcol vcol sg13_hv_pmos w=1750u l=1u ng=175   ; 875 uA
xqrc repc vcr rc gnd npn13G2 Nx=1                          ; cascode at VCAS, as in the cell
xmvcr vcr absn vcas vcas sg13_hv_pmos w=4u l=0.45u ng=1      ; opens in standby, so that the grounded rep cannot clamp VCAS
xmvcrd vcr absn gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1
vloop repc rep dc 0                                        ; loop-gain probe, a wire on silicon
xqr rc rb gnd gnd npn13G2 Nx=1                             ; replica of one CE emitter
xrrb vbbi rb gnd rppd w=1u l=15.25u b=0 m=1                ; 4.0 kohm, 16 x (R_TG + R_iso), cancels the cells' base-current drop

* The replica's collector is the loop's dominant pole. R_iso keeps
* the 20 pF on VBB out of the loop above 40 MHz, where the follower's
* 1/gm on that capacitance would otherwise set a pole under the
* crossover.
xccomp rep gnd cap_cmim w=57.7u l=57.7u                    ; 4 x 5 pF compensation
xccomp2 rep gnd cap_cmim w=57.7u l=57.7u
xccomp3 rep gnd cap_cmim w=57.7u l=57.7u
xccomp4 rep gnd cap_cmim w=57.7u l=57.7u

* The followers' loads hang from the line's end (vline) with VCAS, so
* that neither supply alone puts its whole voltage across a follower,
* and their current stays out of R_TD and the replica's headroom. Each
* switch sits behind its resistor, away from the line's RF. In standby
* the switches open and the collectors are held at ground.
xrcf vline vfr gnd rppd w=1u l=9u b=0 m=1                   ; 2.4 kohm, follower's Vce 0.6 to 1.4 V in mission mode
xmfl vfm absn vfr vfr sg13_hv_pmos w=40u l=0.45u ng=4        ; load switch, two in series, about 300 ohm
xmflu vcf repd vfm vfm sg13_hv_pmos w=40u l=0.45u ng=4
xmfld vcf absn gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1
xqf vcf rep vbbi gnd npn13G2 Nx=4                          ; follower, wide for a low Vbe under the replica source
xriso vbbi vbb gnd rsil w=1u l=26u b=0 m=1                 ; 200 ohm R_iso, about 5 mV of the cells' base current

* The second switch waits for the replica. On a 10 ns ramp with IREF
* present the line reached 1.4 V before rep left ground, and the
* followers, still cut off, carried the whole line until then. repd is
* st delayed by about 0.2 us, and its capacitor to vcol holds the
* switches open while the line rises, so the loads follow rep.
xrrepd st repd gnd rhigh w=0.5u l=62u b=0 m=1                 ; 200 kohm
xcrepd repd vcol cap_cmim w=25.8u l=25.8u                    ; 1 pF

* VBB sense copy
* The tester reads VBB through a second follower on the same base, so
* that the charge of its 50 pF never leaves VBB. Read straight off VBB
* through 9.1 kohm, that charge dipped VBB by 6 mV.
xqfs vcfs rep vbbs gnd npn13G2 Nx=4                        ; copy of xqf
xrcfs vline vfrs gnd rppd w=1u l=9u b=0 m=1                 ; 2.4 kohm, as xrcf
xmfls vfms absn vfrs vfrs sg13_hv_pmos w=40u l=0.45u ng=4
xmflus vcfs repd vfms vfms sg13_hv_pmos w=40u l=0.45u ng=4
xmflds vcfs absn gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1
xmnfs vbbs iref gnd gnd sg13_hv_nmos w=70u l=2u ng=7       ; 175 uA, xqf's sink plus the cells' base current

* standby and start-up
* Without IREF the loop has no reference, so the references' gates go
* to vcol and the replica's collector and VBB to ground, which cuts off
* every cell. Starting, xmst takes xmnr's current from pr until rep
* clears about 0.8 V.
xmprs pr prsn vcol vcol sg13_hv_pmos w=1u l=0.45u ng=1
xmpcs pc prsn vcol vcol sg13_hv_pmos w=1u l=0.45u ng=1
xmreps rep absd gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1
xmvbbs vbbi absd gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1
xmvsbs vbbs absd gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1

* The pull-downs act about 0.5 us after IREF goes and release at once.
* VCAS falls to its hold level first, so the cells' middle nodes end
* at the same level as after a supply ramp and never stay stranded
* high on a cut-off cascode.
xmadu sdu prsn vnf vnf sg13_hv_pmos w=1u l=0.45u ng=1
xradu sdu dly gnd rhigh w=0.5u l=120u b=0 m=1                  ; 390 kohm
xmadd dly prsn gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1
xcdly dly gnd cap_cmim w=36.5u l=36.5u                        ; 2 pF
xmadi1 dlyb dly gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1
xmadp1 dlyb dly vnf vnf sg13_hv_pmos w=2u l=0.45u ng=1
xmadi2 absd dlyb gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1
xmadp2 absd dlyb vnf vnf sg13_hv_pmos w=2u l=0.45u ng=1
xmsti st rep gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1
xmstp st rep vnf vnf sg13_hv_pmos w=0.5u l=2u ng=1          ; weak, for a low threshold
xmst pr st snr gnd sg13_hv_nmos w=1u l=0.45u ng=1

* ============================================================
* VCAS from the collector line's DC
* ============================================================
* vcas - Vbe is about half the line's DC, so the supply is shared by both
* devices of each cascode. The divider hangs from the line's end (vline)
* ahead of R_TD: from vcol it followed the NR feeds' 3.3 mA through R_TD
* and raised the CB devices' Vce by 0.13 V with NR on.
* In standby both ends of the divider open, and a 15 uA divider holds
* VCAS so that the cells' middle nodes, a small Vbe under it, split the
* line's DC between the two devices of each cascode.
xrct vline vlsw gnd rppd w=1u l=8.3u b=0 m=1                ; 2.2 kohm, 2% across the 50 ohm termination at RF
xmcsu vcas absn vlsw vlsw sg13_hv_pmos w=20u l=0.45u ng=2    ; divider's top switch, behind xrct so that its well stays off the line's end
xqcd vcas vcas vcd gnd npn13G2 Nx=1                        ; tracks the cascode devices' Vbe
xrcb vcd vcdsw gnd rppd w=1u l=58u b=0 m=1                 ; 15 kohm, 100 uA in the divider
xmcsd vcdsw prsn gnd gnd sg13_hv_nmos w=10u l=0.45u ng=1     ; divider's bottom switch

* supply-ramp kick
* A ramp of the line turns on the divider's top and a bottom of its own
* for about a microsecond. On its hold divider alone VCAS lagged the
* line by 1.5 us under the cells' 8 pF, and the cells' middle nodes,
* charged only through the CB devices' junctions, left 1.6 to 1.8 V
* across the CB devices. Nothing draws current once the line is up.
xckp vcol kick cap_cmim w=36.5u l=36.5u                      ; 2 pF
xrkp kick gnd gnd rhigh w=0.5u l=308u b=0 m=1                  ; 1 Mohm, 2 us, so a 1 us ramp still lifts kick over half the line
xmki1 kickb kick gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1
xmkp1 kickb kick vcol vcol sg13_hv_pmos w=2u l=0.45u ng=1
xmki2 kickp kickb gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1
xmkp2 kickp kickb vcol vcol sg13_hv_pmos w=2u l=0.45u ng=1
xmcsuk vcas kickb vlsw vlsw sg13_hv_pmos w=20u l=0.45u ng=2    ; top switch during the kick
xrkd vcas kickd gnd rppd w=1u l=21.8u b=0 m=1                  ; 5.8 kohm, VCAS at 0.70 of the line during the kick
xmcsdk kickd kickp kicks gnd sg13_hv_nmos w=10u l=0.45u ng=1   ; bottom switch during the kick
xmcsda kicks absn gnd gnd sg13_hv_nmos w=10u l=0.45u ng=1      ; only without IREF, where the main divider is off
xccas vcas gnd cap_cmim w=57.7u l=57.7u                    ; 5 pF
xrch1 vcol vcas gnd rhigh w=0.5u l=22.4u b=0 m=1            ; hold divider, about 15 uA, 0.65 of the line
xrch2 vcas gnd gnd rhigh w=0.5u l=41.6u b=0 m=1
xcch1 vcol vcas cap_cmim w=57.7u l=57.7u                    ; 10 pF, lifts VCAS to about 0.43 of a fast
xcch2 vcol vcas cap_cmim w=57.7u l=57.7u                    ; ramp against the cells' 8 pF, ahead of the kick

* ============================================================
* NR feed bias, gated by nr_en_h
* ============================================================
* The feeds hang from the collector line's DC through a filter, like
* VCAS and the replica. A 1:16 replica of one cell's feed (switch, r1,
* cascode) carries 100 uA, so pcas sits one cascode Vgs and one r1 drop
* below vnf and each cell draws 1.6 mA.
xrnf vcol vnf gnd rsil w=8u l=5u b=0 m=1                     ; about 5 ohm, 16 mV at 3.3 mA
xcnf1 vnf gnd cap_cmim w=57.7u l=57.7u                      ; 2 x 5 pF, keeps the cells' feed off the termination
xcnf2 vnf gnd cap_cmim w=57.7u l=57.7u
xmswr topr gnd vnf vnf sg13_hv_pmos w=8u l=0.45u ng=2        ; switch replica, always on
xr1r topr xr gnd rppd w=1u l=9.2u b=0 m=1                   ; 2.4 kohm, 16 x r1
xmcr pcr pcr xr xr sg13_lv_pmos w=3.75u l=0.35u ng=1        ; cascode replica

* enable gate
* The enable logic runs on vnf, the domain that carries the feeds'
* current, so that no VCC, no IREF or NR_EN low each turns NR off.
xmnan1 nrb nr_en_h snan gnd sg13_hv_nmos w=2u l=0.45u ng=1
xmnan2 snan prsn gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1
xmpan1 nrb nr_en_h vnf vnf sg13_hv_pmos w=4u l=0.45u ng=1
xmpan2 nrb prsn vnf vnf sg13_hv_pmos w=4u l=0.45u ng=1
xmnen en nrb gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1
xmpen en nrb vnf vnf sg13_hv_pmos w=2u l=0.45u ng=1

* switches' gate ramps
* The feeds' 3.2 mA must never step, because the collector line's kick
* through the bias tee adds to the CB devices' Vce. Enabled, a 2.5 uA
* sink lowers pen at about 1.2 V/us, so the switches conduct from about
* 0.6 us, once nb has charged. Disabled, pen rises through 68 kohm and
* the feeds are cut off within about 0.3 us, inside the test mode's
* open period.
xmpenu spu en vnf vnf sg13_hv_pmos w=1u l=0.45u ng=1
xrpenu spu pen gnd rhigh w=0.5u l=21u b=0 m=1               ; 68 kohm
xmpend pen en spd gnd sg13_hv_nmos w=1u l=0.45u ng=1
xmpends spd iref gnd gnd sg13_hv_nmos w=1u l=2u ng=1        ; 2.5 uA
xcpen pen vnf cap_cmim w=36.5u l=36.5u                      ; 2 pF to vnf, so that pen rises with it on a supply ramp

* feed cascode gate, from pen
* pcas is released and grounded while pen crosses about 1.2 V, where the
* switches alone carry most of the feeds' current. With pcas at its level
* while the switches cut off, the cascodes' source would sit a Vth above
* it while the drain falls, and the ISN copy's drain falls with its
* current. Disabled, a second pull-down lowers the threshold, because
* the cascodes then hold the switches in triode and their current falls
* earlier in pen. pcas moves through 10 kohm, because a faster edge
* dumped the cascodes' source charge on the collector at fast_cold.
xmnp1 pon pen gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1
xmpp1 pon pen vnf vnf sg13_hv_pmos w=4u l=0.45u ng=1          ; threshold a little higher than on VCC, so pcas leads the switches
xmnpd pon pen spon gnd sg13_hv_nmos w=4u l=0.45u ng=1
xmnpds spon nrb gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1
xmnp2 poff pon gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1
xmpp2 poff pon vnf vnf sg13_hv_pmos w=2u l=0.45u ng=1
* Without IREF the replica's current falls with it and pcr rises, and a
* cascode with little current leaves its source near vnf while the
* collector falls. So pcr is cut off once IREF is missing, pcas holds
* on its 2 pF, and the feeds turn off in the enable's own order. The
* cut is a full transmission gate: the PMOS alone, with pcr near 0.6 V
* at slow_hot, sat under its threshold and charged pcas over 5 us.
xmpassi pcri absn pcr pcr sg13_hv_pmos w=8u l=0.45u ng=1     ; opens without IREF, own well
xmpassin pcri prsn pcr gnd sg13_hv_nmos w=4u l=0.45u ng=1    ; its NMOS half, for pcr near 0.6 V at slow_hot
xmpass pcs pon pcri gnd sg13_hv_nmos w=4u l=0.45u ng=1     ; passes pcr when enabled
xmpassp pcs poff pcri vnf sg13_hv_pmos w=4u l=0.45u ng=1
xrpcs pcs pcas gnd rppd w=1u l=38u b=0 m=1                  ; 10 kohm, pcas moves in about 35 ns
xmoff pcs poff gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1      ; grounds pcas when disabled, so the cascodes' source falls with the collector
xcpcas pcas vnf cap_cmim w=36.5u l=36.5u                    ; 2 pF to vnf

* delayed disable of the base share
* hold is pulled up at once on enable and decays through 255 kohm on
* 2 pF on disable, so nrd follows nr_en_h low about 0.4 us late, after
* the feeds have cut off. Resistors set both this delay and pen's rise,
* so the order holds at every corner and without IREF.
xmhu hold nrb vnf vnf sg13_hv_pmos w=1u l=0.45u ng=1
xmhs hold nrb shd gnd sg13_hv_nmos w=1u l=0.45u ng=1
xrhd shd gnd gnd rhigh w=0.5u l=78u b=0 m=1                  ; 255 kohm
xchold hold gnd cap_cmim w=36.5u l=36.5u                     ; 2 pF
xmnd nrd hold gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1
xmpd nrd hold vnf vnf sg13_hv_pmos w=2u l=0.45u ng=1

* NR base current share and off level
* A copy of the replica source's reference gives each NR cell 4.6 uA
* at nb, most of its HBT's base current at the slow corners. Disabled,
* a weak sink holds nb at ground instead, so leakage into the collector
* cannot bias the HBT when hot. Both follow the delayed disable, so the
* HBTs still conduct while the feeds cut off.
xmbc1 sbc1 pr vcol vcol sg13_hv_pmos w=9.2u l=1u ng=1        ; 4.6 uA, 0.5 uA per um as xmpr
xmbs1 nb1 nrd sbc1 vcol sg13_hv_pmos w=1u l=0.45u ng=1       ; share on with NR
xmbd1 nb1 nrd gnd gnd sg13_hv_nmos w=0.5u l=10u ng=1         ; about 10 uA to ground with NR off
xmbc2 sbc2 pr vcol vcol sg13_hv_pmos w=9.2u l=1u ng=1
xmbs2 nb2 nrd sbc2 vcol sg13_hv_pmos w=1u l=0.45u ng=1
xmbd2 nb2 nrd gnd gnd sg13_hv_nmos w=0.5u l=10u ng=1

* ============================================================
* detector current and sense outputs
* ============================================================
xmpbd ibd pg vccf vccf sg13_hv_pmos w=1u l=1u ng=1         ; 10 uA into the detector mirror

* ISG copies the replica's source. Its cascode's gate sits on the VBB
* copy, one Vbe under the replica's collector, so the copy's drain
* follows the replica's and the copy loses headroom with it.
xmsg ssg pr vcol vcol sg13_hv_pmos w=100u l=1u ng=10        ; replica current / 17.5
xmsgc isg vbbs ssg ssg sg13_hv_pmos w=100u l=1u ng=10      ; Vsg near the copy follower's Vbe
xrsg isg gnd gnd rppd w=1u l=26.7u b=0 m=1                 ; 7 kohm, 0.35 V at 50 uA

* ISN is a 1:16 copy of one cell's feed, gated with the cells.
xmsws tops pen vnf vnf sg13_hv_pmos w=8u l=0.45u ng=2       ; switch copy
xr1s tops xs gnd rppd w=1u l=9.2u b=0 m=1                   ; 2.4 kohm, 16 x r1
xmcs isn pcas xs xs sg13_lv_pmos w=3.75u l=0.35u ng=1       ; cascode copy
xrsn isn gnd gnd rppd w=1u l=38u b=0 m=1                    ; 10 kohm, 0.5 us with the tester's 50 pF

* VSUP's divider is cut off in standby, like every other DC path from
* VCC; in mission and test modes it draws its 0.5 mA as the tester's
* reference expects, so that selecting it moves nothing.
xrsu1 vcc vsup gnd rppd w=1u l=9.5u b=0 m=1                ; 2.5 kohm, VCC / 2
xrsu2 vsup vsusw gnd rppd w=1u l=9.5u b=0 m=1
xmsusw vsusw prsc gnd gnd sg13_hv_nmos w=20u l=0.45u ng=2  ; about 100 ohm on

* detector supply, open and grounded without IREF
xmdsu vccd absc vccf vccf sg13_hv_pmos w=20u l=0.45u ng=2
xmdsd vccd absc gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1

* wire loads
xwrep rep gnd cparasitic c=5f
xwvbbi vbbi gnd cparasitic c=5f
xwrb rb gnd cparasitic c=2f
xwrc rc gnd cparasitic c=2f
xwpg pg gnd cparasitic c=10f
xwpr pr gnd cparasitic c=10f
xwpc2 pc gnd cparasitic c=10f
xwsg ssg gnd cparasitic c=5f
xwsn snr gnd cparasitic c=5f
xwvc vcas gnd cparasitic c=5f
xwpc pcas gnd cparasitic c=10f
xwvs vbbs gnd cparasitic c=5f
xwnrb nrb gnd cparasitic c=5f
xwpen pen gnd cparasitic c=20f
xwpon pon gnd cparasitic c=3f
xwpoff poff gnd cparasitic c=3f
xwpcs pcs gnd cparasitic c=3f
xwhold hold gnd cparasitic c=3f
xwnrd nrd gnd cparasitic c=5f
xwnb1 nb1 gnd cparasitic c=10f
xwnb2 nb2 gnd cparasitic c=10f
xwabsn absn gnd cparasitic c=5f
xwprsn prsn gnd cparasitic c=10f
xwabsc absc gnd cparasitic c=3f
xwprsc prsc gnd cparasitic c=3f
xwen en gnd cparasitic c=3f
xwst st gnd cparasitic c=2f
xwcbg cbg gnd cparasitic c=3f
xwvcr vcr gnd cparasitic c=3f
xwpcri pcri gnd cparasitic c=3f
xwsdu sdu gnd cparasitic c=2f
xwdly dly gnd cparasitic c=3f
xwdlyb dlyb gnd cparasitic c=2f
xwabsd absd gnd cparasitic c=5f
xwscb scb gnd cparasitic c=2f
xwcbm cbm gnd cparasitic c=2f
xwvfr vfr gnd cparasitic c=3f
xwvfrs vfrs gnd cparasitic c=3f
xwvfm vfm gnd cparasitic c=3f
xwvfms vfms gnd cparasitic c=3f
xwrepd repd gnd cparasitic c=2f
xwvlsw vlsw gnd cparasitic c=3f
xwkick kick gnd cparasitic c=3f
xwkickb kickb gnd cparasitic c=3f
xwkickd kickd gnd cparasitic c=3f
xwkickp kickp gnd cparasitic c=3f
xwkicks kicks gnd cparasitic c=2f
xwvccd vccd gnd cparasitic c=10f
.ends bias
