* lodrv: quasi-differential cascode LO driver of thrquad, the core drawn by layout/core.py.
* (architecture.md "Blocks": LO driver; design-review R5, R7, R12.)
*
* Per side: four common-emitter npn13G2 (Nx=1, one mismatch draw each) at 1.25 mA DC, each
* with its own emitter resistor R_E and base resistor R_B from the beta-helper line vb_lo,
* under two common-base npn13G2 at 2.5 mA whose bases sit on vcas (cascode node at about
* vcc/2, R7). No tail: the two sides share only bias lines (quasi-differential), 10 mA in all.
*
* Bias (R5): the line vb_lo is held by a replica of ONE lower instance (same npn13G2 at the
* same 1.25 mA, same R_E and R_B, its own cascode on vcas so that its V_ce and self-heating
* match) fed 1.25 mA from IREF. Equal current density makes V_be, beta and the ohmic drops
* cancel at every corner: each instance copies the reference current 1:1 (8 instances).
* A 250 uA reference (ratio 10 at Nx=1) does not: V_be(2.5 mA) - V_be(0.25 mA) moves from
* 0.089 to 0.148 V over corners (tables vce 1.2) and the current spread -15 %/+18 % even with
* R_E = 100 ohm (doc/failures.md).
*
* R_E = 160 ohm per instance: 0.2 V at 1.25 mA, about 3 x the device's terminal 1/g_m. At
* 150 GHz (about fT/2) a device's own transadmittance follows fT (266 to 490 GHz over corners);
* the resistor holds the stage's to -1.9/+1.4 dB (17.3 mS a side at tt; it was -2.2/+1.7 dB with
* 40 ohm). It keeps the junction swing small (no rectification, R12), and costs only gain, which
* the LO has to spare (the LO stage's input is terminated in 9.6 ohm a side to set the level).
* Lower device V_bc stays <= 0.15 V at slow_cold (base 1.17 V, collector 1.03 V).

* The collectors (out_p, out_n) get their chokes to vcc and their DC blocks one level up
* (lostage.sp), as do the input DC blocks and the decoupling of vb_lo and vcas.
* vcc is not used inside the core (kept for the common port list of the LO stage).
*
* rppd: R = 260 ohm/sq * l/w + about 70 ohm*um / w for its two contacts (kit card).

.subckt lodrv in_p in_n out_p out_n vcc gnd vb_lo vcas

* ---- lower devices, + side ---------------------------------------------------------------
* 1.25 mA each: tables tt vce 1.2 row 1.25 mA, fT 321 GHz, gm 17.3 mS (terminal), C_be 6.7 fF;
* V_ce 0.8 to 1.1 V: up to 1.4 mW, 16 K: self-heating kept on (the replica heats alike).
xqa1p ca_p in_p ea1p gnd npn13G2 Nx=1
xqa2p ca_p in_p ea2p gnd npn13G2 Nx=1
xqa3p ca_p in_p ea3p gnd npn13G2 Nx=1
xqa4p ca_p in_p ea4p gnd npn13G2 Nx=1
* R_E = 160 ohm (w=4u l=2.19u: 142.4 + 17.5 ohm), the replica's own value
xrea1p ea1p gnd gnd rppd w=4u l=2.19u b=0
xrea2p ea2p gnd gnd rppd w=4u l=2.19u b=0
xrea3p ea3p gnd gnd rppd w=4u l=2.19u b=0
xrea4p ea4p gnd gnd rppd w=4u l=2.19u b=0
* R_B = 1 kohm (w=1u l=3.58u), the replica's own value: I_B*R_B <= 8 mV at beta 160 (slow_hot),
* matched by the replica; four in parallel shunt the input by 250 ohm a side
xrba1p vb_lo in_p gnd rppd w=1u l=3.58u b=0
xrba2p vb_lo in_p gnd rppd w=1u l=3.58u b=0
xrba3p vb_lo in_p gnd rppd w=1u l=3.58u b=0
xrba4p vb_lo in_p gnd rppd w=1u l=3.58u b=0

* ---- lower devices, - side (mirror of the + side) ------------------------------------------
xqa1n ca_n in_n ea1n gnd npn13G2 Nx=1
xqa2n ca_n in_n ea2n gnd npn13G2 Nx=1
xqa3n ca_n in_n ea3n gnd npn13G2 Nx=1
xqa4n ca_n in_n ea4n gnd npn13G2 Nx=1
xrea1n ea1n gnd gnd rppd w=4u l=2.19u b=0
xrea2n ea2n gnd gnd rppd w=4u l=2.19u b=0
xrea3n ea3n gnd gnd rppd w=4u l=2.19u b=0
xrea4n ea4n gnd gnd rppd w=4u l=2.19u b=0
xrba1n vb_lo in_n gnd rppd w=1u l=3.58u b=0
xrba2n vb_lo in_n gnd rppd w=1u l=3.58u b=0
xrba3n vb_lo in_n gnd rppd w=1u l=3.58u b=0
xrba4n vb_lo in_n gnd rppd w=1u l=3.58u b=0

* ---- cascode devices ---------------------------------------------------------------------
* 2.5 mA each, two a side (<= 3 mA, the card's range; fewer than the lower ones to keep the
* output capacitance low): tables tt vce 1.2 row 2.5 mA, fT 351 GHz, C_bc 1.85 fF;
* V_ce = vcc/2 + swing <= 1.45 V at fast_hot (R7); 3 mW: self-heating on.
xqb1p out_p cb ca_p gnd npn13G2 Nx=1
xqb2p out_p cb ca_p gnd npn13G2 Nx=1
xqb1n out_n cb ca_n gnd npn13G2 Nx=1
xqb2n out_n cb ca_n gnd npn13G2 Nx=1
* one base node for both sides: the differential mode finds a virtual ground there, with no
* resistance or inductance in its path (a base resistance per side raised the cascode's emitter
* impedance into resonance with the ~35 fF of node ca and made the gain swing with fT, see
* doc/failures.md). A 30 ohm stopper (w=8u l=0.65u: 21.1 + 8.8 ohm) to vcas damps the common
* mode through the estimated inductance of the vcas decoupling (R6).
xrcb vcas cb gnd rppd w=8u l=0.65u b=0

.ends lodrv
