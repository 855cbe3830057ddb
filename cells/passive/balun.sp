* balun.sp: lumped models of the baluns of thrquad (outside the drawn core).
* The kit has no inductor: every L is ideal with a series R for Q = 15 at 150 GHz,
* R = 2*pi*150e9*L/15 (0.0628 ohm per pH); K couples the two lines of a section.
* Values were fitted at 140 to 160 GHz against the LO stage's measured input (benches/lo_swing.sp
* checks the whole chain); each inductor's value includes its via to gnd where it has one.

* ---- match_lo: the LO pad (50 ohm, 0 dBm available) to the balun --------------------------------
* Shunt L at the pad: 108 pH to gnd (DC path of the pad, tunes the pad side of the balun; via
* included), then the on-chip AC coupling: cap_cmim 0.83 pF (w=l=23.5u, 1.5 fF/um^2), -j1.3 ohm
* at 150 GHz. |S11| <= -11 dB at 140 to 160 GHz over corners (model fit against the LO stage).
.subckt match_lo in out gnd
lsh in lshr 108p
rsh lshr gnd 6.79            ; Q = 15 for 108 pH
xcs in out cap_cmim w=23.5u l=23.5u
* DC bleed of the balun's primary, which the DC block and the open end leave floating: rppd
* 10 kohm (w=1u l=38u), 0.5 % of the power at most
xrbl out gnd gnd rppd w=1u l=38u b=0
cw_in in gnd 3f              ; wire load estimate, 30 um from the pad
cw_out out gnd 2f            ; wire load estimate, 20 um to the balun
.ends match_lo

* ---- balun_lo: lumped Marchand, 50 ohm single-ended to the LO stage's differential input -----
* Two coupled sections. Section 1: primary in -> m (33.0 pH) over secondary gnd -> out_p
* (31.75 pH); section 2: primary m -> e (33.0 pH) over secondary out_n -> gnd (31.75 pH); the
* primary ends open in 65.2 fF (the open stub's end). k = 0.891 (broadside-coupled top metals).
* The secondaries ground both outputs for DC and their inductance resonates the LO stage's
* input capacitance (about 26 fF a side); the LO stage's 14 ohm terminations set the level.
* Balance: amplitude < 0.1 dB and phase < 1 degree from 180 at 140 to 160 GHz (model).
.subckt balun_lo in out_p out_n gnd
lp1 in p1 33.0p
rp1 p1 m 2.07                ; Q = 15 for 33.0 pH
lp2 m p2 33.0p
rp2 p2 e 2.07                ; Q = 15 for 33.0 pH
ce e gnd 65.2f
ls1 gnd s1 31.75p
rs1 s1 out_p 1.99            ; Q = 15 for 31.75 pH
ls2 out_n s2 31.75p
rs2 s2 gnd 1.99              ; Q = 15 for 31.75 pH
k1 lp1 ls1 0.891
k2 lp2 ls2 0.891
cw_m m gnd 2f                ; wire load estimate, 20 um (the sections' junction)
cw_out_p out_p gnd 2f        ; wire load estimate, 20 um
cw_out_n out_n gnd 2f        ; wire load estimate, 20 um
.ends balun_lo

* ---- balun_rf --------------------------------------------------------------------------------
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
