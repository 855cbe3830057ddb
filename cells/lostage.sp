* lostage: the LO driver core (lodrv) with its chokes, DC blocks and decoupling.
* The inputs come AC-coupled from balun_lo, the outputs go AC-coupled to the hybrid (about 115 ohm a
* side). Inductors are ideal with a series R for Q = 15 at 150 GHz (the kit has none). Every
* decoupling branch carries the estimated series inductance ldec, and the core's ground return
* carries lgnd, each with its R for Q = 15 (0.0628 ohm per pH).

.subckt lostage in_p in_n out_p out_n vcc gnd vb_lo vcas vbn_hv ldec=15p lgnd=15p

xcore bp bn dp dn pp pn op on vcr gc vbl vcs vbh lodrv

* routes to the drawn core's ports
* one via stack and about 10 um on the RF and vcas pins, one via stack on the DC lines. The core
* side keeps the old net names, so the bench and whole-circuit probes read the device terminals.
lbp bpx bpl 15p
rbp bpl bp 0.94
lbn bnx bnl 15p
rbn bnl bn 0.94
ldp dpx dpl 15p
rdp dpl dp 0.94
ldn dnx dnl 15p
rdn dnl dn 0.94
lpp ppx ppl 14p
rpp ppl pp 0.88
lpn pnx pnl 14p
rpn pnl pn 0.88
lop opx opl 15p
rop opl op 0.94
lon onx onl 15p
ron onl on 0.94
lcs vcsx vcsl 14p
rcs vcsl vcs 0.88
lvb vblx vbll 10p
rvb vbll vbl 0.63
lvh vbhx vbhl 10p
rvh vbhl vbh 0.63
lvc vrr vcrl 10p
rvc vcrl vcr 0.63

* core ground return
lgc gc gcr {max(lgnd,1f)}
rgc gcr gnd {max(6.283e10*lgnd,1m)}

* input dc blocks
xcip in_p bpx cap_cmim w=11.5u l=11.5u
xcin in_n bnx cap_cmim w=11.5u l=11.5u

* input shunt
* 300 ohm across the driver's bases takes about 0.4 dB off their swing, so the input devices'
* V_bc stays under 0.3 V at slow_cold
xrin bpx bnx gnd rppd w=1u l=0.885u b=0

* supply route from the vcc rail, 40 um
lvr vcc vr 20p
rvr vr vrr 1.26

* driver chokes
* 25 pH with the drawn core's pair-base and clamp wiring puts the tank near 160 GHz at the fast
* corners, above the band at the slow ones. 300 ohm across the collectors holds the fast_cold
* swing near 0.9 V pk differential, which sets both the cascode's V_ce and its V_bc. The 8 ohm
* feed drops only 60 mV, because the lifted cascode bases now keep the cascode's V_ce down.
lchdp vdl chdp 25p
rchdp chdp dpx 1.57
lchdn vdl chdn 25p
rchdn chdn dnx 1.57
xrdmp dpx dnx gnd rppd w=1u l=0.885u b=0
xrdd vrr vdl gnd rppd w=20u l=0.35u b=0
xcdd vdl ddc cap_cmim w=20u l=20u
* 20 ohm in series with the feed decoupling damps the chokes' common mode against its via and
* route inductance (mu -0.94 at 132 GHz, fast_cold, ldec 20 pH, with 2 ohm)
xrddc ddc ddl gnd rppd w=60u l=4.35u b=0
ldd ddl ddr {max(ldec,1f)}
rddr ddr gnd {max(6.283e10*ldec,1m)}

* interstage dc blocks
xcpp dpx ppx cap_cmim w=8u l=8u
xcpn dnx pnx cap_cmim w=8u l=8u

* output chokes
* 75 pH tunes the pair's output below the band centre, against the driver's rise toward 160 GHz
lchop vcl chop 75p
rchop chop opx 4.71
lchon vcl chon 75p
rchon chon onx 4.71
xrdo vrr vcl gnd rppd w=20u l=0.2u b=0
xcdo vcl doc cap_cmim w=20u l=20u
xrdoc doc dol gnd rppd w=60u l=0.2u b=0
ldo dol dor {max(ldec,1f)}
rdor dor gnd {max(6.283e10*ldec,1m)}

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
rdcr dcr gnd {max(6.283e10*ldec,1m)}

* vb_lo decoupling
xrvb vb_lo vblx gnd rppd w=4u l=0.2u b=0
xcdb vblx db cap_cmim w=14u l=14u
ldb db dbr {max(ldec,1f)}
rdbr dbr gnd {max(6.283e10*ldec,1m)}

* tail gate decoupling
xrvh vbn_hv vbhx gnd rppd w=1u l=0.5u b=0
xcdh vbhx dh cap_cmim w=12u l=12u
ldh dh dhr {max(ldec,1f)}
rdhr dhr gnd {max(6.283e10*ldec,1m)}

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
