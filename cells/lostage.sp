* lostage: the LO driver core (lodrv) with its collector chokes, DC blocks and decoupling.
* (architecture.md "Blocks": LO driver; design-review R6, R7.)
*
* in_p/in_n come AC-coupled from balun_lo; out_p/out_n go AC-coupled to the hybrid (about 115 ohm a
* side). The chokes resonate the collector capacitance near 150 GHz, so the cascode drives the
* hybrid's 115 ohm in parallel with the chokes' loss resistance (Q*w*L, about 0.8 kohm).
*
* Passive models: the kit has no inductor; L is ideal with series R for Q = 15 at 150 GHz,
* R = 2*pi*150e9*L/15 (0.0628 ohm per pH). Every decoupling branch and ground return carries its
* estimated series L (10 pH per via stack, 0.5 pH per um of route) with that R (R6).
* cap_cmim is 1.5 fF/um^2.

.subckt lostage in_p in_n out_p out_n vcc gnd vb_lo vcas

xcore bp bn cp cn vcc gnd vbl vcs lodrv

* ---- input terminations: 9.6 ohm a side to gnd (rppd w=20u l=0.47u: 6.1 + 3.5 ohm) ----------
* They swamp the core's input (12 - j40 ohm a side, whose real part moves with fT) so that the
* balun sees a load that stays put over corners, and set the LO level (balun_lo's fit).
* Ground return: one via stack each, 10 pH with its R.
xrtp in_p tpg gnd rppd w=20u l=0.47u b=0
ltp tpg tpr 10p
rtpr tpr gnd 0.63
xrtn in_n tng gnd rppd w=20u l=0.47u b=0
ltn tng tnr 10p
rtnr tnr gnd 0.63

* ---- input DC blocks: 200 fF (w=l=11.5u), 5 ohm at 150 GHz against the ~50 ohm input -----------
xcip in_p bp cap_cmim w=11.5u l=11.5u
xcin in_n bn cap_cmim w=11.5u l=11.5u

* ---- collector chokes: 60 pH a side, resonate about 19 fF of collector, wire and DC-block
* capacitance at 150 GHz; R = 3.77 ohm (Q = 15), fed from the decoupled node vcl
lchp vcl chp 60p
rchp chp cp 3.77
lchn vcl chn 60p
rchn chn cn 3.77

* ---- output DC blocks: 150 fF (w=l=10u), 7 ohm at 150 GHz against the hybrid's 115 ohm --------
xcop cp out_p cap_cmim w=10u l=10u
xcon cn out_n cap_cmim w=10u l=10u

* ---- supply of the chokes: 40 um route from vcc, decoupled at the chokes' common end --------
* 10 ohm in the feed (rppd w=20u l=0.5u: 6.5 + 3.5 ohm) drops 0.1 V at 10 mA: the collectors sit
* 0.1 V under vcc, which takes the upper devices' V_ce down by as much (R7; the cascode node is
* about 0.1 V under vcc/2 because the vcas diodes run at a lower density than the cascode)
lvr vcc vr 20p                ; route estimate, 40 um
rvr vr vrr 1.26               ; Q = 15 at 150 GHz for 20 pH
xrdrop vrr vcl gnd rppd w=20u l=0.5u b=0
xcdv vcl dv cap_cmim w=20u l=20u
xrdv dv dvl gnd rppd w=60u l=0.2u b=0   ; 2 ohm damping of the decap (0.9 + 1.2 ohm; Q about 2 with the route L)
ldv dvl dvr 10p               ; via stack to gnd (estimate)
rdvr dvr gnd 0.63             ; Q = 15 for 10 pH

* ---- vcas: damped local decoupling at the core's cascode-base port (R6) --------------------
* 600 fF (w=l=20u) with 5 ohm in series: with the core's 30 ohm base stoppers the common-mode
* base impedance stays resistive up to 400 GHz; series L 10 pH via + 10 um route = 15 pH
xrcas vcas vcs gnd rppd w=4u l=0.2u b=0
xcdc vcs dc cap_cmim w=20u l=20u
xrdc dc dcl gnd rppd w=30u l=0.35u b=0  ; 5.4 ohm damping of the decap (3.0 + 2.3 ohm)
ldc dcl dcr 15p               ; via stack and 10 um route (estimate)
rdcr dcr gnd 0.94             ; Q = 15 for 15 pH

* ---- vb_lo: local decoupling at the core's bias port ----------------------------------------
xrvb vb_lo vbl gnd rppd w=4u l=0.2u b=0
xcdb vbl db cap_cmim w=14u l=14u
ldb db dbr 10p                ; via stack (estimate)
rdbr dbr gnd 0.63             ; Q = 15 for 10 pH

* ---- wire loads (estimate, 1 fF per 10 um, 2 fF least) ---------------------------------------
cw_in_p in_p gnd 3f           ; wire load estimate, 30 um from the balun
cw_in_n in_n gnd 3f           ; wire load estimate, 30 um
cw_bp bp gnd 2f               ; wire load estimate, 10 um
cw_bn bn gnd 2f               ; wire load estimate, 10 um
cw_cp cp gnd 2f               ; wire load estimate, 20 um
cw_cn cn gnd 2f               ; wire load estimate, 20 um
cw_out_p out_p gnd 3f         ; wire load estimate, 30 um to the hybrid
cw_out_n out_n gnd 3f         ; wire load estimate, 30 um
cw_vcl vcl gnd 2f             ; wire load estimate, 20 um
cw_vrr vrr gnd 2f             ; wire load estimate, 10 um
cw_vcs vcs gnd 2f             ; wire load estimate, 10 um
cw_vbl vbl gnd 2f             ; wire load estimate, 10 um
.ends lostage
