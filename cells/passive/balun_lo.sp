* balun_lo: lumped Marchand, 50 ohm single-ended to the LO stage's differential input
* Two coupled sections. Section 1: primary in -> m (33.0 pH) over secondary gnd -> out_p
* (31.75 pH); section 2: primary m -> e (33.0 pH) over secondary out_n -> gnd (31.75 pH); the
* primary ends open in 65.2 fF (the open stub's end). k = 0.891 (broadside-coupled top metals).
* The secondaries ground both outputs for DC and their inductance resonates the LO stage's
* input capacitance (about 26 fF a side).
* Balance: amplitude < 0.1 dB and phase < 1 degree from 180 at 140 to 160 GHz (model).
* Each winding is L in parallel with R_p, in series with its track's R_dc, Q = 15 at 150 GHz.
.subckt balun_lo in out_p out_n gnd
* primary, TopMetal2 66 x 6 um a section
lp1 in p1 33.0p
rqp1 in p1 495.4
rp1 p1 m 0.121
lp2 m p2 33.0p
rqp2 m p2 495.4
rp2 p2 e 0.121
ce e gnd 65.2f
* secondary, TopMetal1 64 x 6 um a section, 6 um stack to Metal1 at the grounded end
ls1 gnd s1 31.75p
rqs1 gnd s1 600.2
rs1 s1 out_p 0.5031
ls2 out_n s2 31.75p
rqs2 out_n s2 600.2
rs2 s2 gnd 0.5031
k1 lp1 ls1 0.891
k2 lp2 ls2 0.891
cw_m m gnd 2f                ; wire load estimate, 20 um (the sections' junction)
cw_out_p out_p gnd 2f        ; wire load estimate, 20 um
cw_out_n out_n gnd 2f        ; wire load estimate, 20 um
.ends balun_lo
