* mixquad: the switching quad of one mixer, drawn by layout/core.py as a common-centroid
* cross-quad (a1 b1 c1 d1 over d2 c2 b2 a2, mirrored about the centre line).
*   qa: lo_p to out_p from tail_p     qb: lo_n to out_n from tail_p
*   qc: lo_p to out_n from tail_n     qd: lo_n to out_p from tail_n
*
* Two instances for each transistor. With one, a device peaked at 3.3 mA over the LO cycle, past
* the card's 3 mA, and commutated worse (eta 0.37 against 0.57). Each instance carries 0.5 mA mean
* (2.0 mA a tail after the lower pair's bleeds) and about 1.9 mA at the peak, so selft stays on.

.subckt mixquad lo_p lo_n tail_p tail_n out_p out_n gnd
xqa1 out_p lo_p tail_p gnd npn13G2 Nx=1
xqa2 out_p lo_p tail_p gnd npn13G2 Nx=1
xqb1 out_n lo_n tail_p gnd npn13G2 Nx=1
xqb2 out_n lo_n tail_p gnd npn13G2 Nx=1
xqc1 out_n lo_p tail_n gnd npn13G2 Nx=1
xqc2 out_n lo_p tail_n gnd npn13G2 Nx=1
xqd1 out_p lo_n tail_n gnd npn13G2 Nx=1
xqd2 out_p lo_n tail_n gnd npn13G2 Nx=1
.ends mixquad
