* ------------------------------------------------------------
* detector.sp  emitter-follower square-law detector and replica
* ------------------------------------------------------------
.subckt detector rfout det detref vccf ibd isd gnd

* current mirror from ibd
xmn0 ibd ibd gnd gnd sg13_hv_nmos w=4u l=2u ng=1        ; unit at 10 uA, long for matching
xmn1 det ibd gnd gnd sg13_hv_nmos w=16u l=2u ng=4       ; 4 units, 40 uA emitter sink
xmn2 detref ibd gnd gnd sg13_hv_nmos w=16u l=2u ng=4    ; same for the replica
xmn3 pgate ibd gnd gnd sg13_hv_nmos w=4u l=2u ng=1      ; 10 uA into the PMOS mirror

* PMOS mirror for stack and sense
xmp0 pgate pgate vccf vccf sg13_hv_pmos w=4u l=2u ng=1  ; unit
xmp1 bias pgate vccf vccf sg13_hv_pmos w=4u l=2u ng=1   ; 10 uA into the diode stack
xmp2 isd pgate vccf vccf sg13_hv_pmos w=16u l=2u ng=4   ; 40 uA into the sense resistor

* sense resistor
xrs isd gnd gnd rppd w=1u l=31.4u b=0 m=1               ; 8.2 kohm, 0.33 V, 9.1 kohm at wcs and 85 C

* base bias stack
xqd1 bias bias mid gnd npn13G2 Nx=1                     ; two Vbe, each emitter then sits one Vbe up
xqd2 mid mid gnd gnd npn13G2 Nx=1
xcb bias gnd cap_cmim w=25.8u l=25.8u                   ; 1 pF, keeps RF from crossing to the replica

* detector follower
xrb1 bias tap gnd rppd w=0.5u l=58u b=0 m=1             ; 30 kohm, tap corner near 70 MHz
xct1 rfout tap cap_cmim w=2.75u l=2.75u                 ; 12 fF tap
xcs1 tap gnd cap_cmim w=5.8u l=5.8u                     ; 51 fF, base node ratio 0.15 with the HBT
xq1 col tap det gnd npn13G2 Nx=2                        ; 40 uA, Nx 2 halves gm RE and its corner spread
xqc1 vccf vccf col gnd npn13G2 Nx=1                     ; diode load, Vce stays under 1.4 V at any current
xcc1 col gnd cap_cmim w=25.8u l=25.8u                   ; 1 pF, returns the RF collector current
xrd1 col vccf gnd rhigh w=0.5u l=100u b=0 m=1           ; 320 kohm, empties col when the supply opens
xch1 det gnd cap_cmim w=54.7u l=54.7u                   ; 4.5 pF hold, 2.8 ns with re at 40 uA

* A resistor collector load would saturate the follower while it sources
* the charge of the tester's 50 pF through the mux, so a diode is used.

* replica follower
* The replica tap goes to gnd, so that its base sees the same
* capacitance and the same bias settling as the detector base.
xrb2 bias tapref gnd rppd w=0.5u l=58u b=0 m=1
xct2 gnd tapref cap_cmim w=2.75u l=2.75u
xcs2 tapref gnd cap_cmim w=5.8u l=5.8u
xq2 colref tapref detref gnd npn13G2 Nx=2
xqc2 vccf vccf colref gnd npn13G2 Nx=1
xcc2 colref gnd cap_cmim w=25.8u l=25.8u
xrd2 colref vccf gnd rhigh w=0.5u l=100u b=0 m=1
xch2 detref gnd cap_cmim w=54.7u l=54.7u

* start-up
* xmst drives bias from the supply until ibd arrives, because the supply
* opens ahead of ibd and the collectors rise with it. xmss, a quarter of
* xmp0, then pulls start to vccf, so the path draws nothing in standby or
* in mission mode.
xmss start pgate vccf vccf sg13_hv_pmos w=1u l=2u ng=1   ; quarter unit
xmst bias start vccf vccf sg13_hv_pmos w=2u l=0.45u ng=1 ; short, keeps bias ahead of a 10 ns ramp
xcst start gnd cap_cmim w=7u l=7u                        ; 75 fF, so start stays low as vccf rises

* wire loads
xwo rfout gnd cparasitic c=1f
xwt1 tap gnd cparasitic c=2f
xwt2 tapref gnd cparasitic c=2f
xwd1 det gnd cparasitic c=5f
xwd2 detref gnd cparasitic c=5f
xwc1 col gnd cparasitic c=2f
xwc2 colref gnd cparasitic c=2f
xwb bias gnd cparasitic c=3f
xwm mid gnd cparasitic c=1f
xwi ibd gnd cparasitic c=2f
xwp pgate gnd cparasitic c=2f
xws isd gnd cparasitic c=2f
xwst start gnd cparasitic c=2f
.ends detector
