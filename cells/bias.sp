* bias: mirrors of IREF for every block of thrquad (architecture.md, "Blocks": bias).
* No loop around the mirrors and no start-up state: every line follows IREF (100 uA into iref).
* The two beta-helper references (vb_lo, vb_rf) are local two-transistor loops, each compensated
* by a capacitor at its collector node; benches/bias.sp steps IREF and prints their settling.
*
* Lines (nominal at tt, 2.5 V):
*   vbn_hv  gate line of the hv-NMOS EF sinks: the IREF diode itself (100 uA in w=10u l=1u)
*   vbn_lv  gate line of the lv-NMOS tails: 100 uA = V_be/R in w=20u l=2u, so a tail's current
*           follows V_be/R_rppd and the bbbuf load drop R_L*I tracks V_be and the rppd corner (R3)
*   vlocm   vcc - 0.10 V: a rppd drop from vcc carrying a mirrored sink current (quad bases)
*   vcas    vcc/2 + V_be: equal rppd halves around two diodes (R7); the cascode node sits near
*           vcc/2 (about 0.1 V under it: the cascodes run at a higher current density than the diodes)
*   vb_lo   beta-helper line of the LO driver: replica of one lower instance at 1.25 mA (R5)
*   vb_rf   beta-helper line of the RF buffer: reference npn13G2 at 1.0 mA, half an instance
*
* MOS: hv devices wherever a branch may see more than 1.2 V; lv NMOS only for the tail reference.
* Junction areas of a device of total width W in ng fingers: ad = as = 0.3u*W (0.3 um of
* diffusion beside each finger), pd = ps = 2*(W + ng*0.3u).
* rppd: 260 ohm/sq plus about 35 ohm*um per contact end (kit card), w and l chosen from that.
* Decoupling: cap_cmim (1.5 fF/um^2); each branch has its estimated series L (one via stack,
* 10 pH) and its R for Q = 15 at 150 GHz (R6).

.subckt bias iref vcc gnd vbn_lv vbn_hv vlocm vcas vb_lo vb_rf

* ---- IREF diode: the vbn_hv line --------------------------------------------------------------
* 100 uA in w=10u l=1u: V_ov about 0.25 V; an hv sink of I is w = 10u*I/100uA at l=1u
* the line is the diode's gate itself, on 1 pF (1/gm about 2 kohm: 2 ns); the pin reaches it
* through a 20 ohm strap (rppd w=10u l=0.5u). A 1 kohm filter resistor here left the gate node
* behind a nonlinear rppd, and one mismatch sample of 40 found a false operating point
* (doc/failures.md).
xmn0 vbn_hv vbn_hv gnd gnd sg13_hv_nmos w=10u l=1u ng=1 ad=3p as=3p pd=20.6u ps=20.6u
xrg0 iref vbn_hv gnd rppd w=10u l=0.5u b=0
xcd0 vbn_hv d0 cap_cmim w=26u l=26u
ld0 d0 d0r 10p                        ; via stack of the decap (estimate)
rd0 d0r gnd 0.63                      ; Q = 15 at 150 GHz for 10 pH

* ---- PMOS source line: mirrors 100 uA of IREF up to vcc ------------------------------------
* hv PMOS w=40u l=1u per 100 uA (V_ov about 0.2 V): the 1.25 mA source into the vb_lo reference
* keeps about 0.34 V of V_sd at slow_cold
xmn1 pg vbn_hv gnd gnd sg13_hv_nmos w=10u l=1u ng=1 ad=3p as=3p pd=20.6u ps=20.6u
xmp0 pg pg vcc vcc sg13_hv_pmos w=40u l=1u ng=4 ad=12p as=12p pd=82.4u ps=82.4u

* ---- V_be/R current for vbn_lv -----------------------------------------------------------------
* 100 uA from the PMOS line through an hv-NMOS diode (xmns) on a diode-connected npn13G2 (xq2):
* node dt = V_be + V_gs. The follower xm3, the same NMOS at about the same current, puts its source
* at V_be(xq2), and R_vbe = 7.9 kohm (rppd w=1u l=30u: 260*30 + 70) takes I = V_be/R_vbe = 100 uA
* at tt. An NMOS follower, not an HBT: an npn there would have its collector on the PMOS diode,
* 1.1 V under vcc, and its base at 2 V_be: V_bc 0.25 V at tt (first cut, doc/failures.md).
* (tables tt vce 0.8 row 0.1 mA: V_be 0.790 V; 80 uW, < 1 K: selft=0)
xmp1 dt pg vcc vcc sg13_hv_pmos w=40u l=1u ng=4 ad=12p as=12p pd=82.4u ps=82.4u
xmns dt dt d1 gnd sg13_hv_nmos w=10u l=1u ng=1 ad=3p as=3p pd=20.6u ps=20.6u
xq2 d1 d1 gnd gnd npn13G2 Nx=1 selft=0
xm3 pv dt e3 gnd sg13_hv_nmos w=10u l=1u ng=1 ad=3p as=3p pd=20.6u ps=20.6u
xrvbe e3 gnd gnd rppd w=1u l=30u b=0
* the V_be/R current is turned down again by a PMOS mirror into the lv tail reference
xmp4 pv pv vcc vcc sg13_hv_pmos w=20u l=1u ng=2 ad=6p as=6p pd=41.2u ps=41.2u
xmp5 vbn_lv pv vcc vcc sg13_hv_pmos w=20u l=1u ng=2 ad=6p as=6p pd=41.2u ps=41.2u
* lv tail reference: w=20u l=2u ng=2 at 100 uA (V_ov about 0.15 V); a tail of I is w = 20u*I/100uA
xmnl vbn_lv vbn_lv gnd gnd sg13_lv_nmos w=20u l=2u ng=2 ad=6p as=6p pd=41.2u ps=41.2u
xcd1 vbn_lv d1c cap_cmim w=26u l=26u
ld1 d1c d1r 10p
rd1 d1r gnd 0.63

* ---- vlocm = vcc - 0.10 V ---------------------------------------------------------------------
* 250 uA sink through 400 ohm (rppd w=4u l=5.9u: 65*5.9 + 17.5 = 401 ohm); the quads' base
* current (<= 50 uA at slow_hot) adds <= 20 mV. Decoupled to vcc: the quad bases follow the supply
* as their collectors do.
xmnlo vlocm vbn_hv gnd gnd sg13_hv_nmos w=25u l=1u ng=1 ad=7.5p as=7.5p pd=50.6u ps=50.6u
xrlo vcc vlocm gnd rppd w=4u l=5.9u b=0
xcd2 vlocm d2c cap_cmim w=36u l=36u
ld2 d2c d2r 10p
rd2 d2r vcc 0.63

* ---- vcas = vcc/2 + V_be ----------------------------------------------------------------------
* vcc -> R1 -> vcas -> two diodes -> R2 -> gnd with R1 = R2: vcas = vcc/2 + V_be exactly, as
* V_be and the rppd corner move (R7). 1.2 kohm each (w=2u l=9u): 0.25 to 0.45 mA over corners,
* Thevenin 600 ohm against about 75 uA of cascode base current at slow_hot (45 mV).
* An EF buffer would need its base at vcc/2 + 2 V_be, above vcc at 2.375 V: none (design review).
xrc1 vcc vcas gnd rppd w=2u l=9u b=0
xqc1 vcas vcas c1 gnd npn13G2 Nx=1 selft=0
xqc2 c1 c1 c2 gnd npn13G2 Nx=1 selft=0
xrc2 c2 gnd gnd rppd w=2u l=9u b=0
xcd3 vcas d3c cap_cmim w=36u l=36u
ld3 d3c d3r 10p
rd3 d3r gnd 0.63

* ---- vb_lo: beta-helper reference of the LO driver ----------------------------------------
* The reference is a replica of ONE lower instance of lodrv: the same npn13G2 at the same
* 1.25 mA, the same R_E = 100 ohm (rppd w=8u l=2.81u) and R_B = 1 kohm (w=1u l=3.58u). Equal
* current density: each of the 6 driver instances copies it 1:1 at every corner. (A 1:10 copy at
* Nx=1 misses by the V_T*ln(10) between the two densities, doc/failures.md.) A 520 ohm collector
* resistor (w=2u l=3.73u) puts its V_ce near the stage's 1.0 V; a cascode on vcas did that more
* exactly, but its V_bc reached 0.35 V at fast_hot (upconv's vbc_max probe).
* (tables tt vce 1.2 row 1.25 mA: V_be 0.887 V, fT 321 GHz)
* 1.25 mA from the PMOS line: w = 12.5 * 40u
xmp2 xl pg vcc vcc sg13_hv_pmos w=500u l=1u ng=50 ad=150p as=150p pd=1030u ps=1030u
xrcl xl cl gnd rppd w=2u l=3.73u b=0
xqrl cl bl el gnd npn13G2 Nx=1
xrerl el gnd gnd rppd w=8u l=2.81u b=0
xrbrl vb_lo bl gnd rppd w=1u l=3.58u b=0
* helper: carries the stage's base currents (6 x 1.25 mA / beta) and its 50 uA sink, 55 to 80 uA;
* 5 kohm in its collector (w=1u l=19u) keeps its V_ce near 1.4 V at fast_cold (1.6 V without) and
* its V_bc negative at slow_hot
xrhl vcc hl gnd rppd w=1u l=19u b=0
xqhl hl xl vb_lo gnd npn13G2 Nx=1 selft=0
xmnhl vb_lo vbn_hv gnd gnd sg13_hv_nmos w=5u l=1u ng=1 ad=1.5p as=1.5p pd=10.6u ps=10.6u
* compensation of the loop (reference and helper): dominant pole at xl
xccl xl gnd cap_cmim w=12u l=12u

* ---- vb_rf: beta-helper reference of the RF buffer ----------------------------------------
* One npn13G2 at 1.0 mA stands for one lower instance of rfbuf at 2.0 mA (an Nx=1 device at
* equal density would cost 2 mA of bias). The instance sees its 15 ohm ballast and a third of its
* side's return (5 ohm and the choke's 18.8 ohm, for three instances): 86 ohm of emitter
* resistance, 0.17 V. R_Er = 2 x 86 ohm plus 44 mV / 1 mA for V_be(2 mA) - V_be(1 mA) at tt, set
* on rfbuf_bias to 233 ohm (w=8u l=6.9u). The V_be step moves from 33 to 55 mV over the corners,
* which costs about 4 % of current. R_Br = 12 x R_B = 1.2 kohm (w=2u l=8.96u) drops the same
* base-current voltage as six instances through R_B.
xmp3 xr pg vcc vcc sg13_hv_pmos w=400u l=1u ng=40 ad=120p as=120p pd=824u ps=824u
* R_cr 450 ohm (w=2u l=3.2u) in the collector for the same reason as in vb_lo
xrcr xr cr gnd rppd w=2u l=3.2u b=0
xqrr cr br er gnd npn13G2 Nx=1
xrerr er gnd gnd rppd w=8u l=6.9u b=0
xrbrr vb_rf br gnd rppd w=2u l=8.96u b=0
* helper collector resistor 5 kohm (w=1u l=19u), as for vb_lo: V_ce 1.52 V at tt and 1.62 V at
* fast_cold without it (upconv)
xrhr vcc hr gnd rppd w=1u l=19u b=0
xqhr hr xr vb_rf gnd npn13G2 Nx=1 selft=0
xmnhr vb_rf vbn_hv gnd gnd sg13_hv_nmos w=5u l=1u ng=1 ad=1.5p as=1.5p pd=10.6u ps=10.6u
xccr xr gnd cap_cmim w=12u l=12u

* ---- wire loads (estimate: 1 fF per 10 um, 2 fF least) ----------------------------------------
* lines leaving the cell run about 200 um to their blocks
cw_vbn_hv vbn_hv gnd 20f
cw_vbn_lv vbn_lv gnd 20f
cw_vlocm vlocm gnd 20f
cw_vcas vcas gnd 20f
cw_vb_lo vb_lo gnd 20f
cw_vb_rf vb_rf gnd 20f
cw_iref iref gnd 20f
* inner nets
cw_pg pg gnd 5f
cw_dt dt gnd 2f
cw_d1 d1 gnd 2f
cw_e3 e3 gnd 2f
cw_pv pv gnd 3f
cw_c1 c1 gnd 2f
cw_c2 c2 gnd 2f
cw_xl xl gnd 2f
cw_bl bl gnd 2f
cw_el el gnd 2f
cw_cl cl gnd 2f
cw_hl hl gnd 2f
cw_xr xr gnd 2f
cw_br br gnd 2f
cw_er er gnd 2f
cw_cr cr gnd 2f
cw_hr hr gnd 2f
.ends bias
