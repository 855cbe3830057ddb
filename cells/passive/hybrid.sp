* hybrid: differential quadrature hybrid of the LO path, lumped, outside the drawn core
* Two equal lumped coupled-line couplers, one for the + halves and one for the - halves, each a
* pair of coupled inductors with coupling capacitance at both ends and capacitance to gnd. Fitted
* at 140 to 160 GHz with Q = 15 in every L (L in parallel with R_p, in series with the track's
* R_dc) for equal I and Q loads from 90 - j16 to 147 + j35 ohm a
* side (the mixer ports over corners): coupled over through within 0.12 dB and 90 +- 0.3 degrees,
* input 139 to 155 ohm a side in parallel with 5.3 fF, which the stage's output chokes tune out.
* Q is taken crossed (q_p from the - coupler, q_n from the + coupler), so q lags i by 90 degrees.
* Reflections of equal I and Q loads go to the isolated ports, which end in 120 ohm on the die.

.subckt hybcpl a1 b1 a2 b2 gnd
* line 1: a1 (input) -> b1 (through), TopMetal2 362 x 6 um
* line 2: a2 (coupled) -> b2 (isolated), TopMetal1 362 x 10 um under it
l1 a1 x1 181p
rq1 a1 x1 2717
r1 x1 b1 0.6637
l2 a2 x2 181p
rq2 a2 x2 2714
r2 x2 b2 0.6516
k12 l1 l2 0.709
cma a1 a2 9.54f
cmb b1 b2 6.97f

* to gnd, less each node's wire load
cg1 a1 gnd 5.05f
cg2 a2 gnd 3.32f
cg3 b1 gnd 3.27f
cg4 b2 gnd 0.94f

* isolated port termination
* rppd 120.6 ohm, 10 um of TopMetal1 and a 10 um stack to ground
xrt b2 t1 gnd rppd w=4u l=1.586u b=0
lt t1 t2 10p
rqt t1 t2 180.4
rt t2 gnd 0.1358

cw_a1 a1 gnd 2f
cw_b1 b1 gnd 2f
cw_a2 a2 gnd 2f
cw_b2 b2 gnd 2f
.ends hybcpl

.subckt hybrid in_p in_n i_p i_n q_p q_n gnd
xcp in_p i_p q_n tp gnd hybcpl
xcn in_n i_n q_p tn gnd hybcpl
cw_tp tp gnd 2f
cw_tn tn gnd 2f
.ends hybrid
