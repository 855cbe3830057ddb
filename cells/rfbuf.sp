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
* Every decoupling branch carries ldec and the ground return lgnd, each with R for Q = 15 at
* 150 GHz (62.8 mohm per pH). Inductors are ideal L with that series R, as the kit has none.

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
* 300 pH chokes (283 ohm at 150 GHz against an emitter input near 15 ohm) and 5 ohm of rppd
* (w=40u l=0.5u). The emitters sit near 0.14 V. Any more drop raises vb_rf, which forward-biases
* the lower base-collector junctions (0.21 V at slow_cold with 0.22 V of drop) and starves the
* bias cell's PMOS source. The bias reference counts the chokes' 18.8 ohm, which is the Q = 15
* model's R. A drawn spiral has less DC resistance, so the current must be checked again on the
* extracted chokes.
lep e_p lep1 300p
rlep lep1 lep2 18.8
xrep lep2 ge gnd rppd w=40u l=0.5u b=0
len e_n len1 300p
rlen len1 len2 18.8
xren len2 ge gnd rppd w=40u l=0.5u b=0
* one return for both sides, so differential current does not cross it
lg ge ger {max(lgnd,1f)}
rg ger gnd {max(6.283e10*lgnd,1m)}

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
* damped vcas decoupling, 1 pF with 8.7 ohm (w=20u l=0.4u)
xccb vcas ccb1 cap_cmim w=26u l=26u
xrdcb ccb1 ccb2 gnd rppd w=20u l=0.4u b=0
lcb ccb2 ccb3 {max(ldec,1f)}
rcb ccb3 gnd {max(6.283e10*ldec,1m)}

* collector feed
* balun_rf has no vcc pin, so the collectors are fed here. 200 pH a side resonates the
* collectors' 18 fF together with the balun's balanced windings.
lop vccl lop1 200p
rop lop1 out_p 12.6
lon vccl lon1 200p
ron lon1 out_n 12.6
* 10 ohm (w=40u l=1.27u) and no local decap: the collectors' common mode sees a resistive load,
* which keeps common-mode mu above 1 at fast_cold (0.97 at 68 GHz with a 1 pF decap at vccl)
xrf vccl vcc1 gnd rppd w=40u l=1.27u b=0
lvcc vcc1 vcc2 10p
rvcc vcc2 vcc 0.63

* vb_rf decoupling
xcvbr vb_rf cvb1 cap_cmim w=14u l=14u
lvb cvb1 cvb2 {max(ldec,1f)}
rvb cvb2 gnd {max(6.283e10*ldec,1m)}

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
