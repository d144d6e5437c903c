* ------------------------------------------------------------
* amplifier.sp  four-cell distributed amplifier with NR sections
* ------------------------------------------------------------
.include ../spice/ind_q10.sp
.include ../spice/gain_cell.sp
.include ../spice/nr_cell.sp

* Full sections of 125 pH on 50 fF of cell and pad capacitance give
* 50 ohm and a cut-off near 127 GHz, so the edge is set by loss.
.subckt amplifier rfin rfout vbb vcas vcol ct vnf pcas pen n1 n2 gnd
+ l_line=125p l_nr=107.5p l_mid=90p l_g=175p

* input block
xcin1 rfin b0 cap_cmim w=57.7u l=57.7u       ; 2 x 5 pF, below 3 ohm at 1 GHz
xcin2 rfin b0 cap_cmim w=57.7u l=57.7u

* ============================================================
* base line
* ============================================================
xlb0 b0 b1 ind_q10 l={l_line/2}
xlb1 b1 b2 ind_q10 l={l_line}
xlb2 b2 b3 ind_q10 l={l_nr}                  ; L' = (L + Z0^2 Cek)/2
xlb3 b3 b4 ind_q10 l={l_mid}                 ; Lm = Z0^2 Cek
xlb4 b4 b5 ind_q10 l={l_nr}
xlb5 b5 b6 ind_q10 l={l_line}
xlb6 b6 bt ind_q10 l={l_line/2}

* base termination to VBB
xrtg bt vbb gnd rsil w=4u l=26u b=0 m=1      ; 50 ohm, also carries the cells' base current
xcbb1 vbb gnd cap_cmim w=57.7u l=57.7u       ; 4 x 5 pF on VBB
xcbb2 vbb gnd cap_cmim w=57.7u l=57.7u
xcbb3 vbb gnd cap_cmim w=57.7u l=57.7u
xcbb4 vbb gnd cap_cmim w=57.7u l=57.7u

* ============================================================
* collector line
* ============================================================
xlc0 ct c1 ind_q10 l={l_line/2}
xlc1 c1 c2 ind_q10 l={l_line}
xlc2 c2 c3 ind_q10 l={l_nr}
xlc3 c3 c4 ind_q10 l={l_mid}
xlc4 c4 c5 ind_q10 l={l_nr}
xlc5 c5 c6 ind_q10 l={l_line}
xlc6 c6 rfout ind_q10 l={l_line/2}

* C_e, the NR cells' twins
xce1 c3 gnd cap_cmim w=4.85u l=4.85u         ; 36 fF
xce2 c4 gnd cap_cmim w=4.85u l=4.85u

* collector termination, no DC to ground
xrtd ct vcol gnd rsil w=4u l=26u b=0 m=1     ; 50 ohm
xctd1 vcol gnd cap_cmim w=57.7u l=57.7u      ; 4 x 5 pF, vcol feeds VCAS and the replica
xctd2 vcol gnd cap_cmim w=57.7u l=57.7u
xctd3 vcol gnd cap_cmim w=57.7u l=57.7u
xctd4 vcol gnd cap_cmim w=57.7u l=57.7u

* ============================================================
* cells
* ============================================================
xg1 b1 c1 vcas gnd gain_cell
xg2 b2 c2 vcas gnd gain_cell
xg3 b5 c5 vcas gnd gain_cell
xg4 b6 c6 vcas gnd gain_cell

* The NR cells carry their own feed, so no coil touches their
* collectors.
xnr1 b3 g1 n1 vnf pcas pen gnd nr_cell
xnr2 b4 g2 n2 vnf pcas pen gnd nr_cell
xlg1 g1 n1 ind_q10 l={l_g}
xlg2 g2 n2 ind_q10 l={l_g}

* wire loads
xwct ct gnd cparasitic c=3f
xwb0 b0 gnd cparasitic c=3f
xwbt bt gnd cparasitic c=3f
.ends amplifier
