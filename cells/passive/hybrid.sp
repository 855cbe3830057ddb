* hybrid.sp: differential quadrature hybrid of the LO path (lumped model, outside the drawn core).
* (architecture.md "Signal path"; design-review R4.)
*
* Two equal lumped coupled-line couplers, one for the + halves and one for the - halves. Each is a
* pair of coupled inductors (L = 186 pH, k = 0.716) with 7.27 fF between the lines at each end
* and 5.09 fF (input end) / 3.49 fF (far end) to gnd: the lumped form of a 3 dB coupled-line
* coupler at Z0 = 115 ohm, 150 GHz (L = sqrt(2)*Z0/w, k = 1/sqrt(2), C_m = 1/(w*Z0),
* C_g = 0.414/(w*Z0)), refitted for the loss (Q = 15) and for the quads' LO port (about
* 125 - j15 ohm a side at 150 GHz, mixer.sp), so that coupled/through holds 90 degrees
* within 0.7 degree and 0 dB within 0.07 dB from 140 to 160 GHz (model, tt and slow_hot ports).
* The through port (far end of the driven line) is the I output. The coupled port (input end
* of the other line) leads its through port by 90 degrees, so Q is taken crossed: q_p from the
* - coupler and q_n from the + coupler, which turns +90 into -90: q lags i by 90 degrees.
* Equal I and Q loads reflect equally; the hybrid sends those reflections to the isolated
* ports, which are terminated inside in kit rppd (102 ohm) with the via to gnd.
* Ideal L, C and K (the kit has no inductor), each L with its series R for Q = 15 at 150 GHz
* (R = 2*pi*150e9*L/15 = 11.7 ohm for 186 pH). No DC flows: the LO stage and the mixers have
* their own DC blocks.

.subckt hybcpl a1 b1 a2 b2 gnd
* line 1: a1 (input) -> b1 (through); line 2: a2 (coupled) -> b2 (isolated)
l1 a1 x1 186p
r1 x1 b1 11.7               ; Q = 15 for 186 pH
l2 a2 x2 186p
r2 x2 b2 11.7               ; Q = 15 for 186 pH
k12 l1 l2 0.716
cma a1 a2 7.27f             ; coupling capacitance, input end
cmb b1 b2 7.27f             ; coupling capacitance, far end
* to gnd: 5.09 fF at the input end and 3.49 fF at the far end, less each node's 2 fF wire load
cg1 a1 gnd 3.09f
cg2 a2 gnd 3.09f
cg3 b1 gnd 1.49f
cg4 b2 gnd 1.49f
* isolated port: rppd 102 ohm (w=4u l=1.29u: 83.9 + 17.5 ohm) and its via to gnd (10 pH)
xrt b2 t1 gnd rppd w=4u l=1.29u b=0
lt t1 t2 10p                ; via stack (estimate)
rt t2 gnd 0.63              ; Q = 15 for 10 pH
cw_a1 a1 gnd 2f             ; wire load estimate, 20 um
cw_b1 b1 gnd 2f             ; wire load estimate, 20 um
cw_a2 a2 gnd 2f             ; wire load estimate, 20 um
cw_b2 b2 gnd 2f             ; wire load estimate, 20 um
.ends hybcpl

.subckt hybrid in_p in_n i_p i_n q_p q_n gnd
* + halves: through to i_p, coupled to q_n; - halves: through to i_n, coupled to q_p
xcp in_p i_p q_n tp gnd hybcpl
xcn in_n i_n q_p tn gnd hybcpl
cw_tp tp gnd 2f             ; wire load estimate, 10 um (to the termination)
cw_tn tn gnd 2f             ; wire load estimate, 10 um
.ends hybrid
