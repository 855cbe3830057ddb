* balun_rf: lumped Marchand balun from the RF buffer's collectors (in_p, in_n) to the 50 ohm
* single-ended rf port (out).
*
* Each quarter-wave coupled section is one coupled pair (a stacked pair of spirals). The
* unbalanced line lu1 + lu2 ends in ce, the lumped form of its open end. The balanced windings
* return to gc, which a Marchand grounds: here a decoupling capacitor, as the collectors take
* their DC from the buffer's feed inductors and gc carries none. With the buffer's 200 pH feeds
* and its collectors' 18 fF, the collectors see about 100 ohm differential with a flat response
* from 140 to 160 GHz.
* Ideal L and K with R for Q = 15 at 150 GHz (62.8 mohm per pH), as the kit has no inductor.

.subckt balun_rf in_p in_n out gnd

* unbalanced side, 48 pH a section
lu1 out u1 48p
ru1 u1 mu 3.02
lu2 mu u2 48p
ru2 u2 eu 3.02
* open end, 33 fF (w = l = 4.67u)
xce eu ce1 cap_cmim w=4.67u l=4.67u
lce ce1 ce2 10p
rce ce2 gnd 0.63

* balanced side, 150 pH a winding: V(in_p) - V(in_n) = 2 j w M i
lb1 gc b1 150p
rb1 b1 in_p 9.42
lb2 in_n b2 150p
rb2 b2 gc 9.42
kb1 lu1 lb1 0.74
kb2 lu2 lb2 0.74

* gc decoupled to gnd, 1 pF (w = l = 26u) with via and 10 um of route
xcgc gc cg1 cap_cmim w=26u l=26u
lcg cg1 cg2 15p
rcg cg2 gnd 0.94

* wire loads, 1 fF per 10 um of planned route
cw_mu mu gnd 2f
cw_eu eu gnd 2f
cw_gc gc gnd 2f
cw_out out gnd 5f
.ends balun_rf
