* balun_rf: lumped Marchand balun from the RF buffer's collectors (in_p, in_n) to the 50 ohm
* single-ended rf port (out).
*
* Each quarter-wave coupled section is one coupled pair (a stacked pair of spirals). The
* unbalanced line lu1 + lu2 ends in ce, the lumped form of its open end. The balanced windings
* return to gc, which a Marchand grounds: here a decoupling capacitor, as the collectors take
* their DC from the buffer's feed inductors and gc carries none. With the buffer's 200 pH feeds
* and its collectors' 18 fF, the collectors see about 100 ohm differential with a flat response
* from 140 to 160 GHz.
* The kit has no inductor: each winding is L in parallel with R_p, in series with its track's
* R_dc, Q = 15 at 150 GHz; K as fitted.

.subckt balun_rf in_p in_n out gnd

* unbalanced side, 48 pH a section, TopMetal2 96 x 6 um
lu1 out u1 48p
rqu1 out u1 720.6
ru1 u1 mu 0.176
lu2 mu u2 48p
rqu2 mu u2 720.6
ru2 u2 eu 0.176
* open end, 33 fF (w = l = 4.67u), plate to ground by a 10 um stack from Metal5 to Metal1
xce eu ce1 cap_cmim w=4.67u l=4.67u
lce ce1 ce2 10p
rqce ce1 ce2 162.5
rce ce2 gnd 0.08163

* balanced side, 150 pH a winding, TopMetal1 300 x 6 um: V(in_p) - V(in_n) = 2 j w M i
lb1 gc b1 150p
rqb1 gc b1 2344
rb1 b1 in_p 0.9
lb2 in_n b2 150p
rqb2 in_n b2 2344
rb2 b2 gc 0.9
kb1 lu1 lb1 0.74
kb2 lu2 lb2 0.74

* gc decoupled to gnd, 1 pF (w = l = 26u), 10 um stack to Metal1 and 10 um of TopMetal1
xcgc gc cg1 cap_cmim w=26u l=26u
lcg cg1 cg2 15p
rqcg cg1 cg2 242.3
rcg cg2 gnd 0.1176

* wire loads, 1 fF per 10 um of planned route
cw_mu mu gnd 2f
cw_eu eu gnd 2f
cw_gc gc gnd 2f
cw_out out gnd 5f
.ends balun_rf
