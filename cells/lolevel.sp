* lolevel: LO level loop. The mixers' detector followers join on det; the loop sets the LO
* output pair's tail (vtail, the gate line of its hv-NMOS tail) so that det sits a V_be-scaled
* step above a replica follower.

.subckt lolevel det vtail vbpb vcc gnd vlocm vbn_lv vbn_hv

* detector sink and set point
* about 470 uA (V_be/R) for the four followers, at which they still follow 150 GHz; R_s drops
* 50 mV. dets sits a V_be under vlocm and rises with the LO, to 1.8 V at fast_hot, so this sink
* and the replica's are thick oxide on vbpb (469 and 180 uA at tt)
xcdet det gnd cap_cmim w=4.5u l=4.5u
xrs det dets gnd rppd w=4u l=1.365u b=0
xmd dets vbpb gnd gnd sg13_hv_nmos w=51.2u l=1u ng=5 ad=15.36p as=15.36p pd=105.4u ps=105.4u

* replica follower
* at about 1.5 times one detector's current, which takes V_T ln 1.5 (11 mV at 27 C) off R_s's
* step: the held step then falls by about a quarter between -40 and 85 C, about as fast as the
* followers' own output at a fixed LO level
xqr vcc vlocm rep gnd npn13G2 Nx=1
xmr rep vbpb gnd gnd sg13_hv_nmos w=19.6u l=1u ng=2 ad=5.88p as=5.88p pd=40.4u ps=40.4u

* preamplifier, gain about 4.6
* outputs about V_be below vcc (V_be/R tail through R_cm), which keeps its own V_bc and the
* steering pair's under 0.25 V at the corners, with the LO and without it
xqa1 pa1 dets ea gnd npn13G2 Nx=1
xqa2 pa2 rep ea gnd npn13G2 Nx=1
xmat ea vbn_lv gnd gnd sg13_lv_nmos w=80u l=2u ng=8 ad=24p as=24p pd=164.8u ps=164.8u
xrla1 pac pa1 gnd rppd w=1u l=2.04u b=0
xrla2 pac pa2 gnd rppd w=1u l=2.04u b=0
xrcm vcc pac gnd rppd w=2u l=13.92u b=0

* PTAT reference
* dV_be of one and eight emitters across R_p, 50 uA at 27 C; the hv-NMOS on vbn_hv pulls 5 uA
* through the PMOS diode, so the zero-current state can not hold. 6 kohm drops the eight
* emitters' V_ce from 1.55 to 1.25 V at fast_cold
xmp1 pa0 pp vcc vcc sg13_hv_pmos w=20u l=1u ng=2 ad=6p as=6p pd=41.2u ps=41.2u
xmp2 pp pp vcc vcc sg13_hv_pmos w=20u l=1u ng=2 ad=6p as=6p pd=41.2u ps=41.2u
xq1 pa0 pa0 gnd gnd npn13G2 Nx=1
xq2 c2 pa0 e2 gnd npn13G2 Nx=8
xrc2 pp c2 gnd rppd w=1u l=22.8u b=0
xrp e2 gnd gnd rppd w=2u l=8.4u b=0
xmsu pp vbn_hv gnd gnd sg13_hv_nmos w=0.5u l=1u ng=1 ad=0.3p as=0.3p pd=2.2u ps=2.2u

* tail ceiling
* all PTAT: 140 uA always on and 330 uA steered, into a 1:5 copy of the tail. The loop starts
* at this ceiling with no LO, and the pair's V_ce while it settles sets it: about 2.2 mA at
* slow_cold, 2.9 mA at fast_cold (the PMOS copies gain with vcc) and 2.8 mA at slow_hot
xmpf vtail pp vcc vcc sg13_hv_pmos w=53u l=1u ng=8 ad=15.9p as=15.9p pd=111.4u ps=111.4u
xmps sn pp vcc vcc sg13_hv_pmos w=125u l=1u ng=16 ad=37.5p as=37.5p pd=259.2u ps=259.2u
xmsn sn sn gnd gnd sg13_lv_nmos w=52u l=2u ng=6 ad=15.6p as=15.6p pd=107.2u ps=107.2u
xmst es sn gnd gnd sg13_lv_nmos w=52u l=2u ng=6 ad=15.6p as=15.6p pd=107.2u ps=107.2u

* steering pair
* a lower LO raises pa1 and steers more into the PMOS mirror, which feeds the tail line
xqs1 pm pa1 es gnd npn13G2 Nx=1
xqs2 dump pa2 es gnd npn13G2 Nx=1
xmpd pm pm vcc vcc sg13_hv_pmos w=96u l=0.45u ng=16 ad=28.8p as=28.8p pd=198.6u ps=198.6u
xmpm vtail pm vcc vcc sg13_hv_pmos w=96u l=0.45u ng=16 ad=28.8p as=28.8p pd=198.6u ps=198.6u
* the other side's current into a diode like the mirror's, held on by 80 uA to gnd, which keeps
* its V_ce near 1 V when the pair steers away from it
xmpx dump dump vcc vcc sg13_hv_pmos w=96u l=0.45u ng=16 ad=28.8p as=28.8p pd=198.6u ps=198.6u
xrdp dump gnd gnd rppd w=1u l=76.7u b=0

* vbpb, a V_be/R line of about 90 uA for the pair's base divider and the detector sinks
* an IREF copy would move the pair's emitters by 90 mV with IREF +-20 %. The PMOS mirror runs at
* about 0.6 V of overdrive, which holds the thin-oxide xmgs's drain (pg2) under 1.3 V.
xmgs pg2 vbn_lv gnd gnd sg13_lv_nmos w=16.7u l=2u ng=2 ad=5.01p as=5.01p pd=34.6u ps=34.6u
xmgd pg2 pg2 vcc vcc sg13_hv_pmos w=10u l=1u ng=1 ad=3p as=3p pd=20.6u ps=20.6u
xmgm vbpb pg2 vcc vcc sg13_hv_pmos w=10u l=1u ng=1 ad=3p as=3p pd=20.6u ps=20.6u
xmgn vbpb vbpb gnd gnd sg13_hv_nmos w=10u l=1u ng=1 ad=3p as=3p pd=20.6u ps=20.6u

* tail line: four of the tail's 20 fingers
xmu vtail vtail gnd gnd sg13_hv_nmos w=40u l=1u ng=4 ad=12p as=12p pd=82.4u ps=82.4u

cw_det det gnd 5f
cw_dets dets gnd 1f
cw_rep rep gnd 1f
cw_pa1 pa1 gnd 2f
cw_pa2 pa2 gnd 2f
cw_es es gnd 2f
cw_pm pm gnd 2f
cw_dump dump gnd 2f
cw_c2 c2 gnd 1f
cw_sn sn gnd 2f
cw_pp pp gnd 2f
cw_vtail vtail gnd 5f
cw_vbpb vbpb gnd 5f
cw_pg2 pg2 gnd 2f
.ends lolevel
