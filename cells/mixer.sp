* mixer: one double-balanced Gilbert mixer (I or Q): lower pair, split tails, R_E, the quad
* (mixquad, the drawn leaf cell), quad-base shunt inductors to vlocm and series LO DC blocks.
* architecture.md "Blocks" and "Level and gain budget"; design review R1, R2, R3, R4.
* A parent file: the deck includes it; the leaf cell mixquad comes from the configuration.
*
* Lower pair (mixlow below): 4 x npn13G2 per side, 0.875 mA each (3.5 mA a side), R_E = 200 ohm
*   between the emitters (I R_E = 0.7 V), split lv-NMOS tails on vbn_lv.
*   i_d = v_bb / (R_E + 2/gm_side) = 300 mV / (200 + 30) = 1.3 mA pk at nominal drive.
*   3.5 mA, not the plan's 2.5 mA (decided on benches/mixer_iip3.sp at slow_hot, schematic):
*   bbbuf + lower pair IIP3 +7.5 dBm against +5.1 dBm at 2.5 mA (bbbuf alone +12.2 dBm), and
*   0.7 dB more conversion gain; both short of the plan's +12 dBm (reported to the lead).
* Quad bases: L_SH = 33 pH per side to vlocm resonates the ~40 fF base capacitance (four C_be at
*   the mean 0.875 mA, four C_bc, wire) at 150 GHz and feeds DC; R = 2*pi*150G*33p/15 = 2.07 ohm
*   (Q = 15).
* LO DC blocks: cap_cmim 13 x 13 um, 250 fF: 4.2 ohm at 150 GHz against the ~100 ohm port.
* Stack at tt: vlocm 2.40, quad emitters 2.40 - 0.92 = 1.48, lower-pair bases = bbbuf CM 1.45
*   (V_bc -0.03), emitters 1.45 - 0.87 = 0.58 = tail V_ds.

* ---- lower pair with its tails (also used alone by the IIP3 bench) -----------------------------
.subckt mixlow bb_p bb_n tail_p tail_n gnd vbn_lv
* 0.875 mA each: tables tt vce 1.2 rows 0.7-1.0 mA: gm 14.6 mS, fT 293 GHz, V_be 0.867 V.
* V_ce ~0.9 V, 0.8 mW, 9 K: selft kept on.
xqlp1 tail_p bb_p lep gnd npn13G2 Nx=1
xqlp2 tail_p bb_p lep gnd npn13G2 Nx=1
xqlp3 tail_p bb_p lep gnd npn13G2 Nx=1
xqlp4 tail_p bb_p lep gnd npn13G2 Nx=1
xqln1 tail_n bb_n len gnd npn13G2 Nx=1
xqln2 tail_n bb_n len gnd npn13G2 Nx=1
xqln3 tail_n bb_n len gnd npn13G2 Nx=1
xqln4 tail_n bb_n len gnd npn13G2 Nx=1
* R_E = 200 ohm between the emitters: rppd w=4u l=2.8u, 65*2.8 + 17.5 = 200 ohm
xre lep len gnd rppd w=4u l=2.8u b=0
* split tails: 3.5 mA = 35 x the vbn_lv reference: w=700u l=2u, 70 fingers of 10u, W*L 1400 um^2
xmtp lep vbn_lv gndi gnd sg13_lv_nmos w=700u l=2u ng=70 ad=210p as=210p pd=1442u ps=1442u
xmtn len vbn_lv gndi gnd sg13_lv_nmos w=700u l=2u ng=70 ad=210p as=210p pd=1442u ps=1442u
* ground return of the tails: one via stack and 20 um of rail, 20 pH, R = 1.26 ohm (Q = 15)
lgnd gndi gndr 20p
rgnd gndr gnd 1.26
cw_bb_p bb_p gnd 4f       ; wire load estimate, 40 um (bases of 4 devices)
cw_bb_n bb_n gnd 4f       ; wire load estimate, 40 um
cw_lep lep gnd 4f         ; wire load estimate, 40 um (emitters, R_E, tail)
cw_len len gnd 4f         ; wire load estimate, 40 um
cw_gndi gndi gnd 2f       ; wire load estimate, 20 um
.ends mixlow

.subckt mixer bb_p bb_n lo_p lo_n out_p out_n gnd vbn_lv vlocm
xlow bb_p bb_n ct_p ct_n gnd vbn_lv mixlow
xquad qb_p qb_n ct_p ct_n out_p out_n gnd mixquad
* LO DC blocks: the hybrid carries no DC
xcbp lo_p qb_p cap_cmim w=13u l=13u
xcbn lo_n qb_n cap_cmim w=13u l=13u
* 400 ohm across the quad bases (rppd w=2u l=2.81u) holds the port's real part while the quads'
* own input moves with f_T and with the LO level; the driver's fixed tail current then sets the level
xrlo qb_p qb_n gnd rppd w=2u l=2.81u b=0
* shunt inductors to vlocm: 33 pH, R = 2.07 ohm for Q = 15 at 150 GHz (ideal L, kit has none)
lshp qb_p lsp 33p
rshp lsp vlm 2.07
lshn qb_n lsn 33p
rshn lsn vlm 2.07
* local vlocm decoupling (carries the common-mode LO current of the shunt Ls): 0.5 pF cap_cmim,
* series L: one via stack + 10 um = 15 pH, R = 2*pi*150G*15p/15 = 0.94 ohm (Q = 15)
xcdl vlm dlc cap_cmim w=18u l=18u
ldl dlc dlr 15p
rdl dlr gnd 0.94
* vlocm enters the cell from the bias line: 20 um of route, 10 pH
lvl vlocm vlr 10p
rvl vlr vlm 0.63
cw_lo_p lo_p gnd 3f       ; wire load estimate, 30 um (port to the DC block)
cw_lo_n lo_n gnd 3f       ; wire load estimate, 30 um
cw_qb_p qb_p gnd 3f       ; wire load estimate, 30 um (DC block, shunt L, quad)
cw_qb_n qb_n gnd 3f       ; wire load estimate, 30 um
cw_ct_p ct_p gnd 3f       ; wire load estimate, 30 um (lower-pair collectors to the quad)
cw_ct_n ct_n gnd 3f       ; wire load estimate, 30 um
cw_out_p out_p gnd 3f     ; wire load estimate, 30 um (quad collectors to the cell edge)
cw_out_n out_n gnd 3f     ; wire load estimate, 30 um
cw_vlm vlm gnd 2f         ; wire load estimate, 20 um
cw_vbn_lv vbn_lv gnd 5f   ; wire load estimate, 50 um
.ends mixer
