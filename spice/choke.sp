* ------------------------------------------------------------
* choke.sp  planar spiral choke with its parasitics
* ------------------------------------------------------------
* Square spiral in TopMetal2 (3 um Al, 6 um wide, 2 um space) with a
* TopMetal1 underpass, over the 50 ohm cm p substrate. The 5 nH
* reference coil has 5.5 turns, 190 um across and 2.4 mm of trace.
* Other values keep the trace, pitch and fill ratio, so trace length,
* footprint and every parasitic scale as l^(2/3).
* Self-resonance: 79 GHz at 0.7 nH, 18 GHz at 4 nH, 15 GHz at 5 nH,
* 4.4 GHz at 20 nH (one end grounded).
.subckt choke a b sub l=5n
.param scale = {pow(l/5e-9, 2/3)}
.param rskin = {8*scale}
.param lskin = {rskin/31.4159e9}
.param rsub  = {1.5k/scale}

* winding
Lcoil a   mid {l-lskin}
Rdc   mid sk  {4*scale}               ; 4 ohm at 5 nH
Rskin sk  b   {rskin}                 ; rises to 12 ohm at 5 nH above 5 GHz
Lskin sk  b   {lskin}
Cwind a   b   {8f*scale}              ; underpass and turn to turn, 8 fF at 5 nH

* oxide and substrate
Coxa  a   sa  {30f*scale}             ; half of 60 fF to substrate at 5 nH
Coxb  b   sb  {30f*scale}
Rsuba sa  sub {rsub}                  ; 1.5 kohm at 5 nH
Rsubb sb  sub {rsub}
Csuba sa  sub {52p/rsub}              ; R C of the substrate is rho eps, 52 ps
Csubb sb  sub {52p/rsub}
.ends choke
