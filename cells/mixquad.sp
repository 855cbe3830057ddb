* mixquad: the Gilbert switching quad of one mixer (the drawn core, layout/core.py).
*
*   qa: lo_p -> out_p from tail_p     qb: lo_n -> out_n from tail_p
*   qc: lo_p -> out_n from tail_n     qd: lo_n -> out_p from tail_n
* out_p - out_n carries (i_tail_p - i_tail_n) x sign(v_lo): the mixer's output current.
*
* TWO separate Nx=1 instances per quad transistor (1 and 2). Decided on benches/mixer.sp at tt,
* schematic: with one instance each, a quad device peaked at 3.27 mA over the LO cycle (150 mV pk
* diff LO, 2.5 mA tails) and 3.63 mA at 205 mV, beyond the card's 3 mA range; two instances peak
* at 1.9 mA and, with half the r_b*I drop each, commutate better (eta 0.57 against 0.37).
* The cost is twice the C_bc whose mismatch leaks LO (R1: sigma grows by sqrt 2) and twice the base
* capacitance (the shunt L halves, the port impedance with it).
* Layout: the eight devices as a common-centroid cross-quad (a1 b1 / c1 d1 mirrored by
* d2 c2 / b2 a2), mirror-symmetric about the centre line.
* Each instance at 0.875 mA mean (3.5 mA tails over two pairs of two): tables tt vce 1.2 rows
* 0.7-1.0 mA: fT 290 GHz, C_be 6.1 fF, C_bc 1.8 fF; peak about 2.5 mA (row 2.5 mA: fT 351 GHz).
* 0.9 mW, ~10 K: selft kept on.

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
