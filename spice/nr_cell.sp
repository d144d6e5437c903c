* ------------------------------------------------------------
* nr_cell.sp  common-base negative-resistance cell
* ------------------------------------------------------------
* The collector is fed through outside chokes from VNRC and the
* base is returned to vbn through the outside inductor Lg.
.subckt nr_cell in col base vbn tail gnd

* coupling
xcc in col cap_cmim w=5.8u l=5.8u         ; 51 fF, C_ek about 11 fF with the choke's own capacitance

* common-base device
xq1 col base e gnd npn13G2 Nx=2           ; 1.5 mA
xrs e tail gnd rppd w=4u l=0.6u b=0 m=1   ; about 50 ohm emitter resistor

* tail AC ground
* The emitter must see Rs to AC ground. On the bare current sink the
* base inductance and Cbe oscillate near 5 GHz.
xct tail gnd cap_cmim w=26u l=26u         ; 1 pF

* base AC ground
xcbn vbn gnd cap_cmim w=36.5u l=36.5u     ; 2 pF under Lg

* wire loads
xwi in gnd cparasitic c=2f
xwc col gnd cparasitic c=2f
xwb base gnd cparasitic c=2f
xwe e gnd cparasitic c=2f
.ends nr_cell
