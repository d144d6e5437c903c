* ------------------------------------------------------------
* ind_q10.sp  lumped inductor, Q of 10 at 20 GHz
* ------------------------------------------------------------
* Series R is fixed at 2 pi 20 GHz L / 10, so Q rises with frequency
* and is 0.5 at 1 GHz. No self-resonance is modelled.
.subckt ind_q10 a b l=150p
L1 a mid {l}
R1 mid b {1.2566371e11*l/10}
.ends ind_q10
