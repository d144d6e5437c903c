* ------------------------------------------------------------
* test_mux.sp  eight-input HV transmission-gate test mux
* ------------------------------------------------------------
.subckt test_mux in0 in1 in2 in3 in4 in5 in6 in7 test s0 s0b s1 s1b s2 s2b s3 s3b
+ s4 s4b s5 s5b s6 s6b s7 s7b dis vcc gnd

* tap resistors
* The discharged tester load draws up to 0.1 mA through each of these
* from a follower. They cannot grow, because 4 us must still cover
* seven time constants of 50 pF for a 2 mV reading.
xr0 in0 tap0 gnd rppd w=1u l=34.9u b=0 m=1      ; 9.1 kohm, DET
xr1 in1 tap1 gnd rppd w=1u l=34.9u b=0 m=1      ; 9.1 kohm, DETREF matches DET
xr6 in6 tap6 gnd rppd w=1u l=34.9u b=0 m=1      ; 9.1 kohm, VBB's sense copy

* transmission gates
xn0 tap0 s0 test gnd sg13_hv_nmos w=20u l=0.45u ng=2   ; with the PMOS, under 0.8 kohm from 0 to 2.2 V
xp0 tap0 s0b test vcc sg13_hv_pmos w=40u l=0.45u ng=4   ; twice the NMOS, body at vcc weakens it mid-range
xn1 tap1 s1 test gnd sg13_hv_nmos w=20u l=0.45u ng=2
xp1 tap1 s1b test vcc sg13_hv_pmos w=40u l=0.45u ng=4
xn2 in2 s2 test gnd sg13_hv_nmos w=20u l=0.45u ng=2
xp2 in2 s2b test vcc sg13_hv_pmos w=40u l=0.45u ng=4
xn3 in3 s3 test gnd sg13_hv_nmos w=20u l=0.45u ng=2
xp3 in3 s3b test vcc sg13_hv_pmos w=40u l=0.45u ng=4
xn4 in4 s4 test gnd sg13_hv_nmos w=20u l=0.45u ng=2
xp4 in4 s4b test vcc sg13_hv_pmos w=40u l=0.45u ng=4
xn5 in5 s5 test gnd sg13_hv_nmos w=20u l=0.45u ng=2
xp5 in5 s5b test vcc sg13_hv_pmos w=40u l=0.45u ng=4
xn6 tap6 s6 test gnd sg13_hv_nmos w=20u l=0.45u ng=2
xp6 tap6 s6b test vcc sg13_hv_pmos w=40u l=0.45u ng=4
xn7 in7 s7 test gnd sg13_hv_nmos w=20u l=0.45u ng=2
xp7 in7 s7b test vcc sg13_hv_pmos w=40u l=0.45u ng=4

* discharge
* The level shifters switch on fast and off slow, so a select that opens
* on the same TCK edge as the discharge closes would overlap it by 1.4 ns.
* The discharge gate therefore rises through a weak pull-up.
xmpd1 disd dis vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1
xmnd1 disd dis gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1
xmpd2 disg disd vcc vcc sg13_hv_pmos w=0.5u l=8u ng=1     ; slow rise, 1 V 4 to 9 ns after the select is below 0.7 V
xmnd2 disg disd gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1    ; fast release
xnd test disg gnd gnd sg13_hv_nmos w=10u l=0.45u ng=2   ; 50 pF from 2.6 V to under 1 mV in 0.2 us

* wire loads
xwt test gnd cparasitic c=20f
xwdd disd gnd cparasitic c=1f
xwdg disg gnd cparasitic c=2f
xw0 tap0 gnd cparasitic c=3f
xw1 tap1 gnd cparasitic c=3f
xw6 tap6 gnd cparasitic c=3f
.ends test_mux
