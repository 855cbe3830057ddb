* lostage: the LO driver core (lodrv) with its chokes, DC blocks and decoupling.
* The inputs come AC-coupled from balun_lo, the outputs go AC-coupled to the hybrid (about 115 ohm a
* side). The kit has no inductor: each is L in parallel with R_p, in series with its planned
* track's R_dc, with Q = 15 at 150 GHz (thrquad/passives.py). Every decoupling branch carries the
* estimated series inductance ldec, and the core's ground return carries lgnd; their R_dc and R_p
* scale with the swept value.

.subckt lostage in_p in_n out_p out_n vcc gnd vb_lo vcas vbpb vtail ldec=15p lgnd=15p

xcore bp bn dp dn pp pn op on vcr gc vbl vcs vbh vtl lodrv

* routes to the drawn core's ports
* 10 um of TopMetal1 with a 4 um stack down to the core's Metal3 pins (RF), or a 6 um stack to
* its Metal1 pins (DC lines). The core side keeps the old net names, so the bench and
* whole-circuit probes read the device terminals.
lbp bpx bpl 15p
rqbp bpx bpl 417.5
rbp bpl bp 0.4637
lbn bnx bnl 15p
rqbn bnx bnl 417.5
rbn bnl bn 0.4637
ldp dpx dpl 15p
rqdp dpx dpl 417.5
rdp dpl dp 0.4637
ldn dnx dnl 15p
rqdn dnx dnl 417.5
rdn dnl dn 0.4637
lpp ppx ppl 14p
rqpp ppx ppl 418.6
rpp ppl pp 0.4637
lpn pnx pnl 14p
rqpn pnx pnl 418.6
rpn pnl pn 0.4637
lop opx opl 15p
rqop opx opl 417.5
rop opl op 0.4637
lon onx onl 15p
rqon onx onl 417.5
ron onl on 0.4637
lcs vcsx vcsl 14p
rqcs vcsx vcsl 323.3
rcs vcsl vcs 0.3411
lvb vblx vbll 10p
rqvb vblx vbll 309.3
rvb vbll vbl 0.3411
lvh vbhx vbhl 10p
rqvh vbhx vbhl 309.3
rvh vbhl vbh 0.3411
lvc vrr vcrl 10p
rqvc vrr vcrl 309.3
rvc vcrl vcr 0.3411

* tail gate line from the level loop, 20 um of Metal3
rvt vtail vtl 1.8
cw_vtl vtl gnd 2f

* core ground return, TopMetal1 10 x 10 um and a 10 um stack at lgnd = 15 pH
lgc gc gcr {max(lgnd,1f)}
rqgc gc gcr {max(lgnd,1f)*1.616e+13}
rgc gcr gnd {max(lgnd,1f)*7.854e+09}

* input dc blocks
xcip in_p bpx cap_cmim w=11.5u l=11.5u
xcin in_n bnx cap_cmim w=11.5u l=11.5u

* input shunt
* 300 ohm across the driver's bases takes about 0.4 dB off their swing, so the input devices'
* V_bc stays under 0.3 V at slow_cold
xrin bpx bnx gnd rppd w=1u l=0.885u b=0

* supply route from the vcc rail, 40 um of 10 um TopMetal2
* 1.2 ohm of rppd (w=100u l=0.2u) drops 12 mV at 9.8 mA, where the driver's V_ce and the output
* pair's V_bc were worked
lvr vcc vr 20p
rqvr vcc vr 293
rvr vr vrs 0.044
xrvr vrs vrr gnd rppd w=100u l=0.2u b=0

* driver chokes
* 25 pH with the drawn core's pair-base and clamp wiring puts the tank near 160 GHz at the fast
* corners, above the band at the slow ones. 300 ohm across the collectors holds the fast_cold
* swing near 0.9 V pk differential, which sets both the cascode's V_ce and its V_bc. The 9 ohm
* feed drops only 70 mV, because the lifted cascode bases now keep the cascode's V_ce down.
* TopMetal2, 50 um of 6 um track
lchdp vdl chdp 25p
rqchdp vdl chdp 375.3
rchdp chdp dpx 0.09167
lchdn vdl chdn 25p
rqchdn vdl chdn 375.3
rchdn chdn dnx 0.09167
xrdmp dpx dnx gnd rppd w=1u l=0.885u b=0
xrdd vrr vdl gnd rppd w=20u l=0.4247u b=0
xcdd vdl ddc cap_cmim w=20u l=20u
* 20 ohm in series with the feed decoupling damps the chokes' common mode against its via and
* route inductance (mu -0.94 at 132 GHz, fast_cold, ldec 20 pH, with 2 ohm)
xrddc ddc ddl gnd rppd w=60u l=4.35u b=0
ldd ddl ddr {max(ldec,1f)}
rqdd ddl ddr {max(ldec,1f)*1.615e+13}
rddr ddr gnd {max(ldec,1f)*7.842e+09}

* interstage dc blocks
xcpp dpx ppx cap_cmim w=8u l=8u
xcpn dnx pnx cap_cmim w=8u l=8u

* output chokes
* 75 pH tunes the pair's output below the band centre, against the driver's rise toward 160 GHz.
* TopMetal2, 150 um of 6 um track. The 8.6 ohm feed puts the pair's collectors 17 mV below vrr.
lchop vcl chop 75p
rqchop vcl chop 1126
rchop chop opx 0.275
lchon vcl chon 75p
rqchon vcl chon 1126
rchon chon onx 0.275
xrdo vrr vcl gnd rppd w=20u l=0.390u b=0
xcdo vcl doc cap_cmim w=20u l=20u
xrdoc doc dol gnd rppd w=60u l=0.2u b=0
ldo dol dor {max(ldec,1f)}
rqdo dol dor {max(ldec,1f)*1.615e+13}
rdor dor gnd {max(ldec,1f)*7.842e+09}

* output dc blocks
xcop opx out_p cap_cmim w=10u l=10u
xcon onx out_n cap_cmim w=10u l=10u

* vcas decoupling and lift
* 2 kohm from the shared vcas line and 3.4 kohm from vcc put the driver's cascode bases about
* 0.15 V above vcas, which takes the input devices' V_bc down at slow_cold and the cascode's V_ce
* down at fast_cold. The RF buffer keeps the shared line, where a higher vcas cost 5 dB of OIP3
* at slow_hot. The 85 uA that the lift feeds into the line raises vcas by about 40 mV.
xrcas vcas vcsx gnd rppd w=1u l=7.42u b=0
xrcup vrr vcsx gnd rppd w=1u l=12.81u b=0
xcdc vcsx dc cap_cmim w=20u l=20u
* 40 ohm in the branch damps the cascode bases' common mode, now that 2 kohm separates them
* from the bias cell's decoupling (mu -1.5 at 93 GHz, fast_cold, ldec 60 pH, with 5 ohm)
xrdc dc dcl gnd rppd w=30u l=4.34u b=0
ldc dcl dcr {max(ldec,1f)}
rqdc dcl dcr {max(ldec,1f)*1.615e+13}
rdcr dcr gnd {max(ldec,1f)*7.842e+09}

* vb_lo decoupling
xrvb vb_lo vblx gnd rppd w=4u l=0.2u b=0
xcdb vblx db cap_cmim w=14u l=14u
ldb db dbr {max(ldec,1f)}
rqdb db dbr {max(ldec,1f)*1.615e+13}
rdbr dbr gnd {max(ldec,1f)*7.842e+09}

* pbias sink gate decoupling
xrvh vbpb vbhx gnd rppd w=1u l=0.5u b=0
xcdh vbhx dh cap_cmim w=12u l=12u
ldh dh dhr {max(ldec,1f)}
rqdh dh dhr {max(ldec,1f)*1.615e+13}
rdhr dhr gnd {max(ldec,1f)*7.842e+09}

* wire loads
cw_in_p in_p gnd 3f
cw_in_n in_n gnd 3f
cw_bp bpx gnd 2f
cw_bn bnx gnd 2f
cw_dp dpx gnd 2f
cw_dn dnx gnd 2f
cw_pp ppx gnd 2f
cw_pn pnx gnd 2f
cw_op opx gnd 2f
cw_on onx gnd 2f
cw_out_p out_p gnd 3f
cw_out_n out_n gnd 3f
cw_vdl vdl gnd 2f
cw_vcl vcl gnd 2f
cw_vrr vrr gnd 2f
cw_vcs vcsx gnd 2f
cw_vbl vblx gnd 2f
cw_vbh vbhx gnd 2f
.ends lostage
