* rfbuf: RF output buffer of thrquad, a differential common-base cascode at 12 mA.
*
* The mixers' current enters the lower devices' emitters and leaves the upper collectors with a
* current gain near alpha, so the gain follows f_T only through alpha (about 1.5 dB from slow_hot
* to fast_cold at 150 GHz), not through beta = f_T/f as a common-emitter input would. The lower
* bases of both sides share one node, a virtual ground for the differential signal, so no
* decoupling inductance appears in series with them. Common mode sees R_B to vb_rf.
*
* Bias is current-defined: vb_rf copies one lower instance's V_be, ballast and emitter-return
* drop (cells/bias.sp), so the current follows the reference over corners and drive.
* Every decoupling branch carries ldec and the ground return lgnd. The kit has no inductor: each
* is L in parallel with R_p, in series with its planned track's R_dc, with Q = 15 at 150 GHz
* (thrquad/passives.py). Swept ones scale R_dc and R_p with their value.

.subckt rfbuf in_p in_n out_p out_n vcc gnd vb_rf vcas ldec=15p lgnd=15p

* input coupling
* 150 fF series-tunes the emitters' inductive input (r_b/omega_T) with inter's series L
xcinp in_p e_p cap_cmim w=10u l=10u
xcinn in_n e_n cap_cmim w=10u l=10u

* lower devices
* 2 mA each: tables tt vce 1.2 row 2.0 mA, fT 346 GHz, within 2 % of its peak
xq1p1 m_p bl e1p1 gnd npn13G2 Nx=1
xq1p2 m_p bl e1p2 gnd npn13G2 Nx=1
xq1p3 m_p bl e1p3 gnd npn13G2 Nx=1
xq1n1 m_n bl e1n1 gnd npn13G2 Nx=1
xq1n2 m_n bl e1n2 gnd npn13G2 Nx=1
xq1n3 m_n bl e1n3 gnd npn13G2 Nx=1
* 15 ohm ballast each (w=8u l=0.2u) against current hogging, as the three instances share an
* emitter node and a base node
xrbp1 e1p1 e_p gnd rppd w=8u l=0.2u b=0
xrbp2 e1p2 e_p gnd rppd w=8u l=0.2u b=0
xrbp3 e1p3 e_p gnd rppd w=8u l=0.2u b=0
xrbn1 e1n1 e_n gnd rppd w=8u l=0.2u b=0
xrbn2 e1n2 e_n gnd rppd w=8u l=0.2u b=0
xrbn3 e1n3 e_n gnd rppd w=8u l=0.2u b=0

* emitter returns
* 300 pH chokes (283 ohm at 150 GHz against an emitter input near 15 ohm) and 24.8 ohm of rppd
* (w=40u l=3.551u), which sets the drop: 0.15 V at 6 mA, the emitters near 0.16 V. Any more drop
* raises vb_rf, which forward-biases the lower base-collector junctions (0.21 V at slow_cold with
* 0.22 V of drop) and starves the bias cell's PMOS source.
* choke: TopMetal2 spiral, 300 um of 10 um track, 10 um stacks to Metal1 at both ends
lep e_p lep1 300p
rqep e_p lep1 4385
rlep lep1 lep2 0.6176
xrep lep2 ge gnd rppd w=40u l=3.551u b=0
len e_n len1 300p
rqen e_n len1 4385
rlen len1 len2 0.6176
xren len2 ge gnd rppd w=40u l=3.551u b=0
* one return for both sides, so differential current does not cross it
* 15 pH: TopMetal1 10 x 10 um, 10 um stack to Metal1
lg ge ger {max(lgnd,1f)}
rqg ge ger {max(lgnd,1f)*1.616e+13}
rg ger gnd {max(lgnd,1f)*7.854e+09}

* lower bases
* R_B = 100 ohm (w=2u l=0.5u): 12 mA / beta drops at most 4 mV, and common mode sees a resistive
* base rather than a decoupling capacitor with its inductance
xrbl vb_rf bl gnd rppd w=2u l=0.5u b=0

* cascode
* V_ce = vcc - 0.2 V - vcc/2 at rest, 1.1 to 1.2 V over the corners
xq2p1 out_p cb m_p gnd npn13G2 Nx=1
xq2p2 out_p cb m_p gnd npn13G2 Nx=1
xq2p3 out_p cb m_p gnd npn13G2 Nx=1
xq2n1 out_n cb m_n gnd npn13G2 Nx=1
xq2n2 out_n cb m_n gnd npn13G2 Nx=1
xq2n3 out_n cb m_n gnd npn13G2 Nx=1
* Both sides' cascode bases share cb. Common mode sees 400 ohm (w=1u l=1.27u) to the vcas line
* rather than a capacitor: a decap with 20 to 60 pH of via and route made the cascode a Colpitts
* stage in common mode (mu 0.3 to 0.5 at 80 to 200 GHz).
xrcb vcas cb gnd rppd w=1u l=1.27u b=0
* damped vcas decoupling, 1 pF with 8.7 ohm (w=20u l=0.4u); plate to ground by a 10 um stack
* from Metal5 to Metal1 and 10 um of TopMetal1 at ldec = 15 pH
xccb vcas ccb1 cap_cmim w=26u l=26u
xrdcb ccb1 ccb2 gnd rppd w=20u l=0.4u b=0
lcb ccb2 ccb3 {max(ldec,1f)}
rqcb ccb2 ccb3 {max(ldec,1f)*1.615e+13}
rcb ccb3 gnd {max(ldec,1f)*7.842e+09}

* collector feed
* balun_rf has no vcc pin, so the collectors are fed here. 200 pH a side resonates the
* collectors' 18 fF together with the balun's balanced windings.
* TopMetal2, 200 um of 10 um track, 10 um stack to Metal1 at the collectors
lop vccl lop1 200p
rqop vccl lop1 2912
rop lop1 out_p 0.3638
lon vccl lon1 200p
rqon vccl lon1 2912
ron lon1 out_n 0.3638
* 16.7 ohm (w=40u l=2.305u) and no local decap: the collectors' common mode sees a resistive
* load, which keeps common-mode mu above 1 at fast_cold (0.97 at 68 GHz with a 1 pF decap at
* vccl). Its 0.2 V drop puts the collectors at vcc - 0.2 V.
xrf vccl vcc1 gnd rppd w=40u l=2.305u b=0
* 20 um of TopMetal2 from the rail, 10 um wide
lvcc vcc1 vcc2 10p
rqvcc vcc1 vcc2 146.5
rvcc vcc2 vcc 0.022

* vb_rf decoupling, stack and route as the vcas decap
xcvbr vb_rf cvb1 cap_cmim w=14u l=14u
lvb cvb1 cvb2 {max(ldec,1f)}
rqvb cvb1 cvb2 {max(ldec,1f)*1.615e+13}
rvb cvb2 gnd {max(ldec,1f)*7.842e+09}

* wire loads, 1 fF per 10 um of planned route, 2 fF least
cw_in_p in_p gnd 3f
cw_in_n in_n gnd 3f
cw_e_p e_p gnd 2f
cw_e_n e_n gnd 2f
cw_bl bl gnd 4f
cw_m_p m_p gnd 2f
cw_m_n m_n gnd 2f
cw_out_p out_p gnd 3f
cw_out_n out_n gnd 3f
cw_cb cb gnd 4f
cw_vb_rf vb_rf gnd 3f
cw_ge ge gnd 4f
cw_vcas vcas gnd 3f
cw_vccl vccl gnd 4f
cw_vcc1 vcc1 gnd 2f
.ends rfbuf
