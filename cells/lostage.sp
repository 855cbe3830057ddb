* lostage: the LO driver core (lodrv) with its chokes, DC blocks and decoupling.
* The inputs come AC-coupled from balun_lo, the outputs go AC-coupled to the hybrid (about 115 ohm a
* side). Inductors are ideal with a series R for Q = 15 at 150 GHz (the kit has none). Every
* decoupling branch carries the estimated series inductance ldec, and the core's ground return
* carries lgnd, each with its R for Q = 15 (0.0628 ohm per pH).

.subckt lostage in_p in_n out_p out_n vcc gnd vb_lo vcas vbn_hv ldec=15p lgnd=15p

xcore bp bn dp dn pp pn op on vrr gc vbl vcs vbh lodrv

* core ground return
lgc gc gcr {max(lgnd,1f)}
rgc gcr gnd {max(6.283e10*lgnd,1m)}

* input dc blocks
xcip in_p bp cap_cmim w=11.5u l=11.5u
xcin in_n bn cap_cmim w=11.5u l=11.5u

* supply route from the vcc rail, 40 um
lvr vcc vr 20p
rvr vr vrr 1.26

* driver chokes
* 30 pH tunes the pair's base and clamp capacitance above the band at the slow corners, so the
* driver's gain falls at the fast corners where the devices have more; 26 ohm in the feed drops
* 0.2 V to keep the cascode's V_ce under 1.5 V at fast_cold
lchdp vdl chdp 30p
rchdp chdp dp 1.88
lchdn vdl chdn 30p
rchdn chdn dn 1.88
xrdd vrr vdl gnd rppd w=20u l=1.73u b=0
xcdd vdl ddc cap_cmim w=20u l=20u
xrddc ddc ddl gnd rppd w=60u l=0.2u b=0
ldd ddl ddr {max(ldec,1f)}
rddr ddr gnd {max(6.283e10*ldec,1m)}

* interstage dc blocks
xcpp dp pp cap_cmim w=8u l=8u
xcpn dn pn cap_cmim w=8u l=8u

* output chokes
* 75 pH tunes the pair's output below the band centre, against the driver's rise toward 160 GHz
lchop vcl chop 75p
rchop chop op 4.71
lchon vcl chon 75p
rchon chon on 4.71
xrdo vrr vcl gnd rppd w=20u l=0.2u b=0
xcdo vcl doc cap_cmim w=20u l=20u
xrdoc doc dol gnd rppd w=60u l=0.2u b=0
ldo dol dor {max(ldec,1f)}
rdor dor gnd {max(6.283e10*ldec,1m)}

* output dc blocks
xcop op out_p cap_cmim w=10u l=10u
xcon on out_n cap_cmim w=10u l=10u

* vcas decoupling
* 5 ohm in series damps it against the core's 30 ohm base stopper up to 400 GHz
xrcas vcas vcs gnd rppd w=4u l=0.2u b=0
xcdc vcs dc cap_cmim w=20u l=20u
xrdc dc dcl gnd rppd w=30u l=0.35u b=0
ldc dcl dcr {max(ldec,1f)}
rdcr dcr gnd {max(6.283e10*ldec,1m)}

* vb_lo decoupling
xrvb vb_lo vbl gnd rppd w=4u l=0.2u b=0
xcdb vbl db cap_cmim w=14u l=14u
ldb db dbr {max(ldec,1f)}
rdbr dbr gnd {max(6.283e10*ldec,1m)}

* tail gate decoupling
xrvh vbn_hv vbh gnd rppd w=1u l=0.5u b=0
xcdh vbh dh cap_cmim w=12u l=12u
ldh dh dhr {max(ldec,1f)}
rdhr dhr gnd {max(6.283e10*ldec,1m)}

* wire loads
cw_in_p in_p gnd 3f
cw_in_n in_n gnd 3f
cw_bp bp gnd 2f
cw_bn bn gnd 2f
cw_dp dp gnd 2f
cw_dn dn gnd 2f
cw_pp pp gnd 2f
cw_pn pn gnd 2f
cw_op op gnd 2f
cw_on on gnd 2f
cw_out_p out_p gnd 3f
cw_out_n out_n gnd 3f
cw_vdl vdl gnd 2f
cw_vcl vcl gnd 2f
cw_vrr vrr gnd 2f
cw_vcs vcs gnd 2f
cw_vbl vbl gnd 2f
cw_vbh vbh gnd 2f
.ends lostage
