* balun_rf
* Lumped Marchand balun from the RF buffer's collectors (in_p, in_n) to the 50 ohm single-ended
* rf port (out). Each quarter-wave coupled section is one coupled pair (k = 0.75, a stacked pair
* of spirals): the unbalanced line lu1 + lu2 ends in ce, the lumped form of its open end, and
* makes a series resonator; the balanced windings lb1, lb2 return to gc, which the Marchand
* grounds: here a decoupling capacitor to gnd, since this cell has no vcc pin and the collectors
* take their DC feed from the RF buffer's shunt inductors (gc carries no DC).
* Tuned with the RF buffer's output (12 fF and 0.72 kohm a side, 200 pH feed) for a flat
* transimpedance of about 80 ohm from the differential collector current to out, 140 to 160 GHz:
* a load of about 200 ohm differential, real. The buffer's own OIP3 is set by its devices'
* current swing, so this load gives it about 3 dB more than 100 ohm did (R2).
.subckt balun_rf in_p in_n out gnd
* unbalanced side: out -> lu1 -> mu -> lu2 -> eu -> ce -> gnd; 58.5 pH each (Q = 15: 3.68 ohm)
lu1 out u1 58.5p
ru1 u1 mu 3.68
lu2 mu u2 58.5p
ru2 u2 eu 3.68
* open end in lumped form: 20 fF (w = l = 3.6u: 19.4 fF area + 0.6 fF edge)
xce eu ce1 cap_cmim w=3.6u l=3.6u
lce ce1 ce2 10p                       ; via stack of the capacitor to gnd (estimate)
rce ce2 gnd 0.63                      ; Q = 15 at 150 GHz for 10 pH
* balanced side: gc -> lb1 -> in_p and in_n -> lb2 -> gc, so that V(in_p) - V(in_n) = 2 jwM i;
* 136 pH each (Q = 15: 8.55 ohm)
lb1 gc b1 136p
rb1 b1 in_p 8.55
lb2 in_n b2 136p
rb2 b2 gc 8.55
kb1 lu1 lb1 0.75
kb2 lu2 lb2 0.75
* gc: the Marchand's grounded ends, decoupled to gnd: 1 pF (w = l = 26u), 1 ohm at 150 GHz
xcgc gc cg1 cap_cmim w=26u l=26u
lcg cg1 cg2 15p                       ; via stack and 10 um of route (estimate)
rcg cg2 gnd 0.94                      ; Q = 15 at 150 GHz for 15 pH
* wire loads (estimate: 1 fF per 10 um of planned route, 2 fF least)
cw_mu mu gnd 2f                       ; wire load estimate, 20 um
cw_eu eu gnd 2f                       ; wire load estimate, 10 um
cw_gc gc gnd 2f                       ; wire load estimate, 20 um
cw_out out gnd 5f                     ; wire load estimate, 50 um to the pad
.ends balun_rf
