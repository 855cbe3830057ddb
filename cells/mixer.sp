* mixer: one double-balanced Gilbert mixer (I or Q). A degenerated lower pair with split tails
* drives the drawn quad (mixquad) through estimated routes; the quad's LO port is matched to the
* hybrid. The lower pair's signal current is v_bb / (R_E + 2/gm), about 2.6 mA pk differential
* at the nominal tone.
*
* Stack at tt: vlocm 2.40 V, quad emitters 1.50 V, lower-pair bases at the buffer's 1.48 V common
* mode, their emitters and the tails' drains at 0.61 V.

* lower pair with its tails and bleeds
.subckt mixlow bb_p bb_n tail_p tail_n vcc gnd vbn_lv
* six a side at 0.56 mA: at 0.9 mA each the emitter resistance (28 ohm a device) doubled the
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

* R_E 200 ohm between the emitters: 3.36 mA tails hold IIP3, I R_E = 0.67 V
xre lep len gnd rppd w=4u l=2.8u b=0

* tails 3.36 mA each, 35 x the vbn_lv reference less the return's 8.4 mV
xmtp lep vbn_lv gndi gnd sg13_lv_nmos w=700u l=2u ng=70 ad=210p as=210p pd=1442u ps=1442u
xmtn len vbn_lv gndi gnd sg13_lv_nmos w=700u l=2u ng=70 ad=210p as=210p pd=1442u ps=1442u
* ground return, 20 pH: TopMetal1 30 x 10 um and a 10 um stack to Metal1. 1.1 ohm of rppd
* (w=160u l=0.4u) damps it against the tails' gate capacitance, as in bbbuf
lgnd gndi gndr 20p
rqgnd gndi gndr 322.2
rgnd gndr gnds 0.1538
xrgnd gnds gnd gnd rppd w=160u l=0.4u b=0

* bleeds: 1.5 mA of each tail comes from vcc, so the quads carry 1.9 mA. The quads' LO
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

.subckt mixer bb_p bb_n lo_p lo_n out_p out_n vcc gnd vbn_lv vlocm det
xlow bb_p bb_n ct_p ct_n vcc gnd vbn_lv mixlow
xquad qq_p qq_n cq_p cq_n oq_p oq_n gnd mixquad
* routes to the drawn quad's ports, TopMetal1 4 um wide with a 4 um stack to the port's metal
* (Metal3 for the LO, Metal5 for tails and outputs); 10 pH a stack, 0.5 pH/um
lqp qb_p qq1p 17.5p
rqqp qb_p qq1p 443.5
rqp qq1p qq_p 0.4863
lqn qb_n qq1n 17.5p
rqqn qb_n qq1n 443.5
rqn qq1n qq_n 0.4863
ltp ct_p cq1p 17.5p
rqtp ct_p cq1p 304.1
rtp cq1p cq_p 0.205
ltn ct_n cq1n 17.5p
rqtn ct_n cq1n 304.1
rtn cq1n cq_n 0.205
lop oq_p oq1p 25p
rqop oq_p oq1p 427.6
rop oq1p out_p 0.2725
lon oq_n oq1n 25p
rqon oq_n oq1n 427.6
ron oq1n out_n 0.2725
* lo port match
* the route and the quads' 17 fF step the port down to about 10 ohm a side at qb; 34 fF in
* series and 43.2 pH across the port bring it back to the hybrid's 115 ohm a side. Centred at
* 145 GHz, so that the port takes off some of the LO stage's rise toward 160 GHz. The shunt
* is TopMetal2 86 x 5 um a side, its centre tap a 10 um stack to Metal1.
xcbp lo_p qb_p cap_cmim w=4.76u l=4.76u
xcbn lo_n qb_n cap_cmim w=4.76u l=4.76u
lshp lo_p lsp 43.2p
rqshp lo_p lsp 656.5
rshp lsp lpc 0.1892
lshn lo_n lsn 43.2p
rqshn lo_n lsn 656.5
rshn lsn lpc 0.1892
llpc lpc lpr 10p
rqlpc lpc lpr 183.3
rlpc lpr gnd 0.1438

* quad base feed
* 120 ohm from each quad base to vlocm, placed at the quad's port pins. The quads' own input
* moves from 175 to 430 ohm differential over corners and LO level, and the 240 ohm in parallel
* holds the port's real part, which sets most of the LO level's spread over corners. It also
* carries the base current, about 1 mV of drop.
xrfp qq_p vlm gnd rppd w=2u l=0.654u b=0
xrfn qq_n vlm gnd rppd w=2u l=0.654u b=0

* level detector
* followers on the quad bases, their emitters joined with the other mixer's on det, where the
* level loop holds the envelope; 25 uA each keeps their base loading near 5 fF
xqdp vcc qq_p det gnd npn13G2 Nx=1
xqdn vcc qq_n det gnd npn13G2 Nx=1

* local vlocm decoupling
* 0.5 pF, a 10 um stack to Metal1 and 10 um of TopMetal1 (15 pH)
xcdl vlm dlc cap_cmim w=18u l=18u
ldl dlc dlr 15p
rqdl dlc dlr 242.3
rdl dlr gnd 0.1176
* vlocm enters the cell from the bias line: 20 um of 5 um TopMetal1, 10 pH
lvl vlocm vlr 10p
rqvl vlocm vlr 159.7
rvl vlr vlm 0.072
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
