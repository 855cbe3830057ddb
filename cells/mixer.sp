* mixer: one double-balanced Gilbert mixer (I or Q). A degenerated lower pair with split tails
* drives the drawn quad (mixquad) through estimated routes; the quad's LO port is matched to the
* hybrid. The lower pair's signal current is v_bb / (R_E + 2/gm), about 2.6 mA pk differential
* at the nominal tone.
*
* Stack at tt: vlocm 2.40 V, quad emitters 1.50 V, lower-pair bases at the buffer's 1.48 V common
* mode, their emitters and the tails' drains at 0.61 V.

* lower pair with its tails and bleeds
.subckt mixlow bb_p bb_n tail_p tail_n vcc gnd vbn_lv
* six a side at 0.58 mA: at 0.9 mA each the emitter resistance (28 ohm a device) doubled the
* V_be mismatch of the area draw, 3.6 mV sigma across the pair
xqlp1 tail_p bb_p lep gnd npn13G2 Nx=1
xqlp2 tail_p bb_p lep gnd npn13G2 Nx=1
xqlp3 tail_p bb_p lep gnd npn13G2 Nx=1
xqlp4 tail_p bb_p lep gnd npn13G2 Nx=1
xqlp5 tail_p bb_p lep gnd npn13G2 Nx=1
xqlp6 tail_p bb_p lep gnd npn13G2 Nx=1
xqln1 tail_n bb_n len gnd npn13G2 Nx=1
xqln2 tail_n bb_n len gnd npn13G2 Nx=1
xqln3 tail_n bb_n len gnd npn13G2 Nx=1
xqln4 tail_n bb_n len gnd npn13G2 Nx=1
xqln5 tail_n bb_n len gnd npn13G2 Nx=1
xqln6 tail_n bb_n len gnd npn13G2 Nx=1

* R_E 200 ohm between the emitters: 3.5 mA tails hold IIP3, I R_E = 0.7 V
xre lep len gnd rppd w=4u l=2.8u b=0

* tails 3.5 mA each, 35 x the vbn_lv reference
xmtp lep vbn_lv gndi gnd sg13_lv_nmos w=700u l=2u ng=70 ad=210p as=210p pd=1442u ps=1442u
xmtn len vbn_lv gndi gnd sg13_lv_nmos w=700u l=2u ng=70 ad=210p as=210p pd=1442u ps=1442u
lgnd gndi gndr 20p
rgnd gndr gnd 1.26

* bleeds: 1.5 mA of each tail comes from vcc, so the quads carry 2.0 mA. The quads' LO
* feed-through with mismatch scales with their DC current and its density (0.074 to 0.025 rms
* at 130 mV of LO, quad_leak). The drop 0.1 V + V_be tracks the tails' V_be/R.
xrblp vcc tail_p gnd rppd w=6u l=14.8u b=0
xrbln vcc tail_n gnd rppd w=6u l=14.8u b=0

cw_bb_p bb_p gnd 6f
cw_bb_n bb_n gnd 6f
cw_lep lep gnd 6f
cw_len len gnd 6f
cw_gndi gndi gnd 2f
.ends mixlow

.subckt mixer bb_p bb_n lo_p lo_n out_p out_n vcc gnd vbn_lv vlocm
xlow bb_p bb_n ct_p ct_n vcc gnd vbn_lv mixlow
xquad qq_p qq_n cq_p cq_n oq_p oq_n gnd mixquad
* routes to the drawn quad's ports (10 pH a via stack, 0.5 pH/um, Q = 15)
lqp qb_p qq1p 17.5p
rqp qq1p qq_p 1.1
lqn qb_n qq1n 17.5p
rqn qq1n qq_n 1.1
ltp ct_p cq1p 17.5p
rtp cq1p cq_p 1.1
ltn ct_n cq1n 17.5p
rtn cq1n cq_n 1.1
lop oq_p oq1p 25p
rop oq1p out_p 1.57
lon oq_n oq1n 25p
ron oq1n out_n 1.57
* lo port match
* the route and the quads' 17 fF step the port down to about 10 ohm a side at qb; 34 fF in
* series and 43.2 pH across the port bring it back to the hybrid's 115 ohm a side. Centred at
* 145 GHz, so that the port takes off some of the LO stage's rise toward 160 GHz.
xcbp lo_p qb_p cap_cmim w=4.76u l=4.76u
xcbn lo_n qb_n cap_cmim w=4.76u l=4.76u
lshp lo_p lsp 43.2p
rshp lsp lpc 2.71
lshn lo_n lsn 43.2p
rshn lsn lpc 2.71
llpc lpc lpr 10p
rlpc lpr gnd 0.63

* quad base feed
* 120 ohm from each quad base to vlocm, placed at the quad's port pins. The quads' own input
* moves from 175 to 430 ohm differential over corners and LO level, and the 240 ohm in parallel
* holds the port's real part, which sets most of the LO level's spread over corners. It also
* carries the base current, about 1 mV of drop.
xrfp qq_p vlm gnd rppd w=2u l=0.654u b=0
xrfn qq_n vlm gnd rppd w=2u l=0.654u b=0

* local vlocm decoupling
* 0.5 pF, one via stack and 10 um (15 pH)
xcdl vlm dlc cap_cmim w=18u l=18u
ldl dlc dlr 15p
rdl dlr gnd 0.94
* vlocm enters the cell from the bias line: 20 um of route, 10 pH
lvl vlocm vlr 10p
rvl vlr vlm 0.63
cw_lo_p lo_p gnd 3f       ; wire load estimate, 30 um (port to the DC block)
cw_lo_n lo_n gnd 3f       ; wire load estimate, 30 um
cw_qb_p qb_p gnd 3f       ; wire load estimate, 30 um (DC block to the quad route)
cw_qb_n qb_n gnd 3f       ; wire load estimate, 30 um
cw_ct_p ct_p gnd 3f       ; wire load estimate, 30 um (lower-pair collectors to the quad)
cw_ct_n ct_n gnd 3f       ; wire load estimate, 30 um
cw_out_p out_p gnd 3f     ; wire load estimate, 30 um (quad collectors to the cell edge)
cw_out_n out_n gnd 3f     ; wire load estimate, 30 um
cw_vlm vlm gnd 2f         ; wire load estimate, 20 um
cw_vbn_lv vbn_lv gnd 5f   ; wire load estimate, 50 um
.ends mixer
