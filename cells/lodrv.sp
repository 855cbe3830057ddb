* lodrv: LO driver core of thrquad, drawn as two mirrored halves by layout/core.py.
* A quasi-differential cascode (no tail, the two sides share only their bias lines) drives a
* current-steering output pair, switched from cutoff. The pair's tail gates (vtail) come from the
* level loop (lolevel), which sets the tail so that the LO at the quads holds its level. Chokes,
* DC blocks, terminations and large decoupling are in lostage.sp.

.subckt lodrv in_p in_n dr_p dr_n pb_p pb_n out_p out_n vcc gnd vb_lo vcas vbpb vtail

* driver, + side
* 1.25 mA each with the vb_lo replica's own R_E and R_B, so each copies it 1:1
xqa1p ca_p in_p ea1p gnd npn13G2 Nx=1
xqa2p ca_p in_p ea2p gnd npn13G2 Nx=1
xqa3p ca_p in_p ea3p gnd npn13G2 Nx=1
xrea1p ea1p gnd gnd rppd w=8u l=2.81u b=0
xrea2p ea2p gnd gnd rppd w=8u l=2.81u b=0
xrea3p ea3p gnd gnd rppd w=8u l=2.81u b=0
xrba1p vb_lo in_p gnd rppd w=1u l=3.58u b=0
xrba2p vb_lo in_p gnd rppd w=1u l=3.58u b=0
xrba3p vb_lo in_p gnd rppd w=1u l=3.58u b=0
xqb1p dr_p cb ca_p gnd npn13G2 Nx=1
xqb2p dr_p cb ca_p gnd npn13G2 Nx=1

* driver, - side
xqa1n ca_n in_n ea1n gnd npn13G2 Nx=1
xqa2n ca_n in_n ea2n gnd npn13G2 Nx=1
xqa3n ca_n in_n ea3n gnd npn13G2 Nx=1
xrea1n ea1n gnd gnd rppd w=8u l=2.81u b=0
xrea2n ea2n gnd gnd rppd w=8u l=2.81u b=0
xrea3n ea3n gnd gnd rppd w=8u l=2.81u b=0
xrba1n vb_lo in_n gnd rppd w=1u l=3.58u b=0
xrba2n vb_lo in_n gnd rppd w=1u l=3.58u b=0
xrba3n vb_lo in_n gnd rppd w=1u l=3.58u b=0
xqb1n dr_n cb ca_n gnd npn13G2 Nx=1
xqb2n dr_n cb ca_n gnd npn13G2 Nx=1

* cascode base
* one node for both sides, so the differential mode sees a virtual ground with no R or L in it;
* the 30 ohm stopper to vcas damps the common mode against the vcas decoupling
xrcb vcas cb gnd rppd w=8u l=0.65u b=0

* output pair
* ac-coupled from the driver (blocks in lostage) with its bases on pbias = vcc - 0.45 V, low
* enough for V_bc with a 0.4 V base swing and high enough for V_ce at fast_cold. Its sink's gate
* line vbpb carries a V_be/R current, so IREF does not move the pair's emitters.
xqop out_p pb_p ce gnd npn13G2 Nx=1
xqon out_n pb_n ce gnd npn13G2 Nx=1
xrbp pbias pb_p gnd rppd w=1u l=3.58u b=0
xrbn pbias pb_n gnd rppd w=1u l=3.58u b=0
xrpb vcc pbias gnd rppd w=1u l=17.04u b=0
xmpb pbias vbpb gnd gnd sg13_hv_nmos w=10u l=1u ng=1 ad=3p as=3p pd=20.6u ps=20.6u

* base clamp
* anti-parallel junctions hold the pair's base drive near one V_be differential at the fast
* corners, where the driver has the most gain
xqdp pb_p pb_p pb_n gnd npn13G2 Nx=1
xqdn pb_n pb_n pb_p gnd npn13G2 Nx=1

* tail, two halves of ten fingers
* on their own gate line, vtail, which lolevel drives from a diode of four fingers; 200 ohm keeps
* the drain capacitance off the common node, which swings at twice the LO
xrtp ce tp gnd rppd w=2u l=1.27u b=0
xrtn ce tn gnd rppd w=2u l=1.27u b=0
xmtp tp vtail gnd gnd sg13_hv_nmos w=100u l=1u ng=10 ad=30p as=30p pd=206u ps=206u
xmtn tn vtail gnd gnd sg13_hv_nmos w=100u l=1u ng=10 ad=30p as=30p pd=206u ps=206u
.ends lodrv
