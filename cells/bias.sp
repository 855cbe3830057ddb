* bias: every bias line of thrquad, mirrored from IREF (100 uA into iref). The mirrors have no loop
* around them and no start-up state. The two beta-helper references (vb_lo, vb_rf) are local
* two-transistor loops, each compensated at its reference's collector.
*   vbn_hv  gate line of the hv-NMOS sinks and the LO output pair's tail (the IREF diode)
*   vbn_lv  gate line of the lv-NMOS tails, V_be/R, so the buffer's load drop tracks V_be and rppd
*   vlocm   vcc - 0.10 V for the quad bases
*   vcas    vcc/2 + V_be, so the cascode nodes sit near vcc/2
*   vb_lo   beta-helper line of the LO driver, a 1:1 replica of one driver instance
*   vb_rf   beta-helper line of the RF buffer
* Each decap's plate reaches ground (vcc for vlocm) through a 10 um stack from Metal5 to Metal1
* and 10 um of TopMetal1, 10 pH as L in parallel with R_p and in series with that R_dc.

* beta-helper reference
* A reference npn13G2 (R_E to gnd, R_B from the line) is fed from the PMOS line; the helper's
* emitter drives the line with the stage's base currents. The loop closes from line to fb, which
* the cell ties together; the biasloop bench breaks it there. R_C in the reference's collector
* puts its V_ce near the stage's and keeps the helper's base below vcc - V_be.
.subckt betaref vcc gnd pg vbn_hv line fb pw=500u png=50 rcl=3.73u rew=8u rel=2.81u rbw=1u rbl=3.58u
xmp x pg vcc vcc sg13_hv_pmos w={pw} l=1u ng={png} ad={0.3u*pw} as={0.3u*pw} pd={2*pw+0.6u*png} ps={2*pw+0.6u*png}
xrc x c gnd rppd w=2u l={rcl} b=0
xqr c b e gnd npn13G2 Nx=1
xre e gnd gnd rppd w={rew} l={rel} b=0
xrb fb b gnd rppd w={rbw} l={rbl} b=0

* helper, about 230 uA with its 200 uA sink: its emitter drives the line's decoupling, and at
* 80 uA that pole sat near the loop's crossover (47 degrees at fast_hot). 2 kohm in its
* collector holds its V_ce under 1.2 V at fast_cold.
xrh vcc h gnd rppd w=1u l=7.42u b=0
xqh h x line gnd npn13G2 Nx=1 selft=0
xmn line vbn_hv gnd gnd sg13_hv_nmos w=20u l=1u ng=2 ad=6p as=6p pd=41.2u ps=41.2u

* dominant pole at the reference's collector, 1.2 pF: with 0.22 pF the LO line's phase margin
* was 41 degrees at fast_hot, its crossover near 1 GHz
xcc x gnd cap_cmim w=28u l=28u

cw_x x gnd 2f
cw_b b gnd 2f
cw_e e gnd 2f
cw_c c gnd 2f
cw_h h gnd 2f
.ends betaref

.subckt bias iref vcc gnd vbn_lv vbn_hv vlocm vcas vb_lo vb_rf

* IREF diode, the vbn_hv line
* the line is the diode's gate itself: a 1 kohm filter resistor there let one mismatch sample of
* 40 find a false operating point, so the pin reaches it through a 20 ohm strap
xmn0 vbn_hv vbn_hv gnd gnd sg13_hv_nmos w=10u l=1u ng=1 ad=3p as=3p pd=20.6u ps=20.6u
xrg0 iref vbn_hv gnd rppd w=10u l=0.5u b=0
xcd0 vbn_hv d0 cap_cmim w=26u l=26u
ld0 d0 d0r 10p
rqd0 d0 d0r 173.9
rd0 d0r gnd 0.1176

* PMOS source line, 100 uA per w=40u
xmn1 pg vbn_hv gnd gnd sg13_hv_nmos w=10u l=1u ng=1 ad=3p as=3p pd=20.6u ps=20.6u
xmp0 pg pg vcc vcc sg13_hv_pmos w=40u l=1u ng=4 ad=12p as=12p pd=82.4u ps=82.4u

* V_be/R current for vbn_lv
* dt = V_be + V_gs; the NMOS follower xm3 puts V_be(xq2) across 7.9 kohm. An npn follower there
* sat at V_bc 0.25 V, its collector on the PMOS diode.
xmp1 dt pg vcc vcc sg13_hv_pmos w=40u l=1u ng=4 ad=12p as=12p pd=82.4u ps=82.4u
xmns dt dt d1 gnd sg13_hv_nmos w=10u l=1u ng=1 ad=3p as=3p pd=20.6u ps=20.6u
xq2 d1 d1 gnd gnd npn13G2 Nx=1 selft=0
xm3 pv dt e3 gnd sg13_hv_nmos w=10u l=1u ng=1 ad=3p as=3p pd=20.6u ps=20.6u
xrvbe e3 gnd gnd rppd w=1u l=30u b=0
xmp4 pv pv vcc vcc sg13_hv_pmos w=20u l=1u ng=2 ad=6p as=6p pd=41.2u ps=41.2u
xmp5 vbn_lv pv vcc vcc sg13_hv_pmos w=20u l=1u ng=2 ad=6p as=6p pd=41.2u ps=41.2u
* lv tail reference, 100 uA in w=20u l=2u
xmnl vbn_lv vbn_lv gnd gnd sg13_lv_nmos w=20u l=2u ng=2 ad=6p as=6p pd=41.2u ps=41.2u
xcd1 vbn_lv d1c cap_cmim w=26u l=26u
ld1 d1c d1r 10p
rqd1 d1c d1r 173.9
rd1 d1r gnd 0.1176

* vlocm, 250 uA through 400 ohm
* decoupled to vcc, so the quad bases follow the supply as their collectors do
xmnlo vlocm vbn_hv gnd gnd sg13_hv_nmos w=25u l=1u ng=1 ad=7.5p as=7.5p pd=50.6u ps=50.6u
xrlo vcc vlocm gnd rppd w=4u l=5.9u b=0
xcd2 vlocm d2c cap_cmim w=36u l=36u
ld2 d2c d2r 10p
rqd2 d2c d2r 173.9
rd2 d2r vcc 0.1176

* vcas = vcc/2 + V_be
* equal halves around two diodes; unbuffered, because a follower would need its base above vcc
* at 2.375 V. 600 ohm Thevenin against about 75 uA of cascode base current at slow_hot.
xrc1 vcc vcas gnd rppd w=2u l=9u b=0
xqc1 vcas vcas c1 gnd npn13G2 Nx=1 selft=0
xqc2 c1 c1 c2 gnd npn13G2 Nx=1 selft=0
xrc2 c2 gnd gnd rppd w=2u l=9u b=0
xcd3 vcas d3c cap_cmim w=36u l=36u
ld3 d3c d3r 10p
rqd3 d3c d3r 173.9
rd3 d3r gnd 0.1176

* vb_lo, replica of one LO driver instance
* the same npn13G2 at the same 1.25 mA with R_E 100 ohm and R_B 1 kohm, so each of the six driver
* instances copies it 1:1. A 1:10 copy at Nx=1 missed by V_T ln 10.
xreflo vcc gnd pg vbn_hv vb_lo vb_lo betaref pw=500u png=50 rcl=3.73u rew=8u rel=2.81u rbw=1u rbl=3.58u

* vb_rf, one npn13G2 at 1.0 mA for an RF buffer instance at 2.0 mA
* R_E 233 ohm carries the instance's 92 ohm of emitter resistance twice plus the 44 mV between
* V_be at 2 and 1 mA at tt; the step moves 33 to 55 mV over the corners, about 4 % of current.
* The 92 ohm are the 15 ohm ballast and three times the return's 24.8 ohm of rppd, the choke's
* 0.62 ohm and twice the shared return's 0.12 ohm (R_dc of their planned tracks).
* R_B 1.2 kohm drops the same base-current voltage as six instances through theirs.
xrefrf vcc gnd pg vbn_hv vb_rf vb_rf betaref pw=400u png=40 rcl=3.2u rew=8u rel=6.9u rbw=2u rbl=8.96u

* wire loads
cw_vbn_hv vbn_hv gnd 20f
cw_vbn_lv vbn_lv gnd 20f
cw_vlocm vlocm gnd 20f
cw_vcas vcas gnd 20f
cw_vb_lo vb_lo gnd 20f
cw_vb_rf vb_rf gnd 20f
cw_iref iref gnd 20f
cw_pg pg gnd 5f
cw_dt dt gnd 2f
cw_d1 d1 gnd 2f
cw_e3 e3 gnd 2f
cw_pv pv gnd 3f
cw_c1 c1 gnd 2f
cw_c2 c2 gnd 2f
.ends bias
