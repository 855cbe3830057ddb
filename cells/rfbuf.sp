* rfbuf: cascode RF output buffer of thrquad (architecture.md "Blocks": RF buffer; R2, R5, R6).
*
* Differential cascode, 12 mA: three Nx=1 strings a side at 2.0 mA each. AC-coupled input: the
* bases are biased from vb_rf through R_B and a choke, so the input carries no DC and the
* interstage (cells/passive/inter.sp, inter) needs none. Current-defined bias (R5): each lower
* instance has R_E = 25 ohm to its ground return and sees R_B = 250 ohm from vb_rf, the ratios of
* the reference in cells/bias.sp (one npn13G2 at 1.0 mA, half an instance), so the collector
* current follows the reference over corners and drive.
* The collectors are fed from vcc by the output shunt inductors (balun_rf has no vcc pin);
* balun_rf (cells/passive/balun_rf.sp) carries the differential collector current to the 50 ohm
* rf port.
*
* Estimated inductance (R6): every decoupling branch carries ldec, every ground return lgnd,
* each with its R for Q = 15 at 150 GHz (R = 2*pi*150e9*L/15 = 62.8 mohm per pH). Defaults are the
* plan's estimate (one via stack, 10 pH, plus 10 um of route, 5 pH); benches/rfmu.sp sweeps both
* from 0 to 60 pH. Inductors are ideal L with that series R (the kit has none).
* Kit parts: cap_cmim 1.5 fF/um^2; rppd 260 ohm/sq plus about 35 ohm*um per contact end.

.subckt rfbuf in_p in_n out_p out_n vcc gnd vb_rf vcas ldec=15p lgnd=15p

* ---- input: DC blocks, base bias choke ------------------------------------------------------
* 300 fF: 3.5 ohm at 150 GHz against a base of about 25 ohm; 8.8 ohm at 60 GHz (w = l = 14u)
xcinp in_p b_p cap_cmim w=14u l=14u
xcinn in_n b_n cap_cmim w=14u l=14u
* base bias: a centre-tapped choke (two coupled 150 pH halves, k = 0.7) from the bases to chx,
* and R_B from chx to vb_rf. Differentially the halves add (255 pH a side, 240 ohm at 150 GHz,
* part of the input tuning) and chx is a virtual ground, so R_B costs no signal; in common mode
* they cancel to 45 pH a side and R_B loads the bases, which keeps common-mode mu > 1 (rfmu).
* Q = 15: 9.4 ohm a half.
lchp b_p chp 150p
rchp chp chx 9.4
lchn chx chn 150p
rchn chn b_n 9.4
kch lchp lchn 0.7
* R_B: 250 ohm per instance, six instances in parallel = 41.7 ohm (rppd w=8u l=1u:
* 260*0.125 + 8.75 = 41.3 ohm); the chokes' 4.7 ohm adds 0.5 mV of base drop at most
xrb chx vb_rf gnd rppd w=8u l=1u b=0

* ---- lower devices: three Nx=1 instances a side at 2.0 mA ------------------------------------
* 2.0 mA: tables tt vce 1.2 row 2.0 mA, fT 346 GHz, C_be 7.55 fF, C_bc 1.83 fF, gm 20.6 mS
* (terminal); 2.0 mA keeps fT within 2 % of its peak and leaves 1 mA to the card's 3 mA.
* Self-heating on: 2.4 mW, about 27 K.
xq1p1 m_p b_p e1p1 gnd npn13G2 Nx=1
xq1p2 m_p b_p e1p2 gnd npn13G2 Nx=1
xq1p3 m_p b_p e1p3 gnd npn13G2 Nx=1
xq1n1 m_n b_n e1n1 gnd npn13G2 Nx=1
xq1n2 m_n b_n e1n2 gnd npn13G2 Nx=1
xq1n3 m_n b_n e1n3 gnd npn13G2 Nx=1
* R_E = 25 ohm per instance (rppd w=10u l=0.7u: 260*0.07 + 7 = 25 ohm): 50 mV, the reference's
* ratio (R5)
xrep1 e1p1 ge gnd rppd w=10u l=0.7u b=0
xrep2 e1p2 ge gnd rppd w=10u l=0.7u b=0
xrep3 e1p3 ge gnd rppd w=10u l=0.7u b=0
xren1 e1n1 ge gnd rppd w=10u l=0.7u b=0
xren2 e1n2 ge gnd rppd w=10u l=0.7u b=0
xren3 e1n3 ge gnd rppd w=10u l=0.7u b=0
* one ground return for both sides' emitters (estimate lgnd, R for Q = 15): differential current
* does not cross it. With a return a side, 40 pH in each made the differential mu < 1 at
* 220 to 300 GHz (rfmu); shared, only the common mode sees it.
lg ge ger {max(lgnd,1f)}
rg ger gnd {max(6.283e10*lgnd,1m)}

* ---- cascode: three Nx=1 instances a side, 2.0 mA each ---------------------------------------
* same row as the lower devices; V_ce = vcc - 0.2 V - vcc/2 = 0.99 to 1.12 V at rest (R7: vcas =
* vcc/2 + V_be puts the cascode node at vcc/2), so a 0.35 V pk swing still keeps V_ce <= 1.5 V.
xq2p1 out_p cb m_p gnd npn13G2 Nx=1
xq2p2 out_p cb m_p gnd npn13G2 Nx=1
xq2p3 out_p cb m_p gnd npn13G2 Nx=1
xq2n1 out_n cb m_n gnd npn13G2 Nx=1
xq2n2 out_n cb m_n gnd npn13G2 Nx=1
xq2n3 out_n cb m_n gnd npn13G2 Nx=1
* The cascode bases of both sides share one node, cb: differential current has no path out of
* it (a virtual ground by symmetry). In common mode the bases see 400 ohm (rppd w=1u l=1.27u:
* 260*1.27 + 70 = 400 ohm) to the vcas line, not a capacitor: an inductive base (a decap with 20
* to 60 pH) turns the cascode into a Colpitts stage, common-mode mu 0.3 to 0.5 at 80 to 200 GHz
* (rfmu, R6); with 200 ohm, mu fell to 0.83 at 70 GHz at fast_cold; 400 ohm keeps it >= 1.2.
* Base current of six devices <= 60 uA at slow_hot: <= 24 mV of drop.
xrcb vcas cb gnd rppd w=1u l=1.27u b=0
* the vcas line at the block, and its damped decoupling: 1 pF (w = l = 26u, 1 ohm at
* 150 GHz) in series with 8.7 ohm (rppd w=20u l=0.4u) and the branch's estimated L (R6)
xccb vcas ccb1 cap_cmim w=26u l=26u
xrdcb ccb1 ccb2 gnd rppd w=20u l=0.4u b=0
lcb ccb2 ccb3 {max(ldec,1f)}
rcb ccb3 gnd {max(6.283e10*ldec,1m)}

* ---- output: DC feed of the collectors, common-mode and differential damping ----------------
* balun_rf has no vcc pin, so the collectors are fed here. 200 pH (188 ohm at 150 GHz) in
* parallel with balun_rf's balanced windings (136 pH each) and the collector's 12 fF sets the
* load to about 200 ohm differential; the pair was tuned together for a flat 140 to 160 GHz.
* Q = 15: 12.6 ohm, 75 mV of DC drop at 6 mA.
lop vccl lop1 200p
rop lop1 out_p 12.6
lon vccl lon1 200p
ron lon1 out_n 12.6
* the feeds' common node vccl reaches vcc through 10 ohm (rppd w=40u l=1.27u: 260*0.032 + 1.75
* = 10 ohm; 40 um wide for 12 mA) and no local decap: the collectors' common mode sees a
* resistive load, which with the 400 ohm at cb keeps common-mode mu >= 1.2 at fast_cold (with a
* 1 pF decap at vccl it fell to 0.97 at 68 GHz). 120 mV of DC drop: the collectors sit at
* vcc - 0.2 V, top V_ce 0.99 V at slow_cold, 1.12 V at fast_hot.
xrf vccl vcc1 gnd rppd w=40u l=1.27u b=0
lvcc vcc1 vcc2 10p                ; 20 um of route from the vcc rail (estimate)
rvcc vcc2 vcc 0.63                ; Q = 15 at 150 GHz for 10 pH
* 2 kohm across the collectors (rppd w=2u l=15.1u: 130*15.1 + 35 = 1998 ohm): with the cascodes'
* 2.2 kohm it damps the differential output, mu > 1 at every corner (0.99 without it at
* fast_cold, 129 GHz); it costs 0.4 dB of gain against the 200 ohm load.
xrdm out_p out_n gnd rppd w=2u l=15.1u b=0

* ---- local vb_rf node, decoupled -------------------------------------------------------------
xcvbr vb_rf cvb1 cap_cmim w=14u l=14u
lvb cvb1 cvb2 {max(ldec,1f)}
rvb cvb2 gnd {max(6.283e10*ldec,1m)}

* ---- wire loads (estimate: 1 fF per 10 um of planned route, 2 fF least) ---------------------
cw_in_p in_p gnd 3f       ; wire load estimate, 30 um
cw_in_n in_n gnd 3f       ; wire load estimate, 30 um
cw_b_p b_p gnd 2f         ; wire load estimate, 20 um (three bases)
cw_b_n b_n gnd 2f         ; wire load estimate, 20 um
cw_m_p m_p gnd 2f         ; wire load estimate, 15 um
cw_m_n m_n gnd 2f         ; wire load estimate, 15 um
cw_out_p out_p gnd 3f     ; wire load estimate, 30 um
cw_out_n out_n gnd 3f     ; wire load estimate, 30 um
cw_cb cb gnd 4f           ; wire load estimate, 40 um (both sides)
cw_vb_rf vb_rf gnd 3f     ; wire load estimate, 30 um (inside the block)
cw_ge ge gnd 4f           ; wire load estimate, 40 um (both sides' emitters)
cw_vcas vcas gnd 3f       ; wire load estimate, 30 um (inside the block)
cw_vccl vccl gnd 4f       ; wire load estimate, 40 um
cw_vcc1 vcc1 gnd 2f       ; wire load estimate, 10 um
cw_chx chx gnd 2f         ; wire load estimate, 10 um
cw_e1p1 e1p1 gnd 2f       ; wire load estimate, 5 um
cw_e1p2 e1p2 gnd 2f       ; wire load estimate, 5 um
cw_e1p3 e1p3 gnd 2f       ; wire load estimate, 5 um
cw_e1n1 e1n1 gnd 2f       ; wire load estimate, 5 um
cw_e1n2 e1n2 gnd 2f       ; wire load estimate, 5 um
cw_e1n3 e1n3 gnd 2f       ; wire load estimate, 5 um
.ends rfbuf
