* ------------------------------------------------------------
* level_shift.sp  1.2 V to VCC level shifter
* ------------------------------------------------------------
.subckt level_shift in out outb vdd vcc gnd

* input inverter
xmpi inb in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1      ; 1.2 V domain only
xmni inb in gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1

* pull-downs
xmn1 x in gnd gnd sg13_hv_nmos w=6u l=0.45u ng=2        ; wide, outdrives the PMOS 7 to 1 with 1.08 V on its gate
xmn2 y inb gnd gnd sg13_hv_nmos w=6u l=0.45u ng=2

* cross-coupled loads
xmp1 x y vcc vcc sg13_hv_pmos w=0.5u l=1u ng=1           ; weak and long so the NMOS always wins
xmp2 y x vcc vcc sg13_hv_pmos w=0.5u l=1u ng=1

* output buffers
xmpo out x vcc vcc sg13_hv_pmos w=4u l=0.45u ng=2       ; 100 fF in about 1 ns
xmno out x gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1
xmpb outb y vcc vcc sg13_hv_pmos w=4u l=0.45u ng=2
xmnb outb y gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1

* wire loads
xwi inb gnd cparasitic c=1f
xwx x gnd cparasitic c=1f
xwy y gnd cparasitic c=1f
xwo out gnd cparasitic c=2f
xwb outb gnd cparasitic c=2f
.ends level_shift
