* thrquad: D-band (140 to 160 GHz) direct-conversion I/Q upconverter, IHP SG13G2, 2.5 V.
* Top cell (architecture.md, "Signal path" and "Ports of the top cell"). Parent of every block:
* the decks .include it after the other parents (mixer, lostage) and the lumped passives; the leaf
* cells (bias, bbbuf, mixquad, lodrv, rfbuf) come from signoff/thrquad.toml.
*
* Quadrature is made once, at the carrier, by the hybrid. Both mixers add their output currents
* on mix_p/mix_n. The bench's I tone leads Q by 90 degrees (swap = 0: I = cos wb t, Q = sin wb t),
* and the upper sideband is wanted:
*   I mixer on the lagging LO:  cos(wb t) cos(wt - 90) + sin(wb t) cos(wt) = sin((w + wb) t)
* whereas the other assignment gives cos((w - wb) t), the lower one. So the I mixer takes the
* hybrid's lagging output (q_*, here lo90) and the Q mixer its through output (i_*, here lo0).
* (The upconv bench's swap = 1 run, row sideband_flip, checks the assignment on transistors.)

.subckt thrquad vcc gnd bbi_p bbi_n bbq_p bbq_n lo rf iref

* ---- bias: every line from IREF ---------------------------------------------------------------
xbias iref vcc gnd vbn_lv vbn_hv vlocm vcas vb_lo vb_rf bias

* ---- baseband buffers ------------------------------------------------------------------------
xbbi bbi_p bbi_n bbi_op bbi_on vcc gnd vbn_lv vbn_hv bbbuf
xbbq bbq_p bbq_n bbq_op bbq_on vcc gnd vbn_lv vbn_hv bbbuf

* ---- LO chain: match, balun, quasi-differential driver, differential quadrature hybrid --------
xmlo lo lo_m gnd match_lo
xblo lo_m lod_p lod_n gnd balun_lo
xlos lod_p lod_n loh_p loh_n vcc gnd vb_lo vcas lostage
xhyb loh_p loh_n lo0_p lo0_n lo90_p lo90_n gnd hybrid

* ---- mixers: the I mixer on the lagging output, the Q mixer on the through output -------------
xmixi bbi_op bbi_on lo90_p lo90_n mix_p mix_n gnd vbn_lv vlocm mixer
xmixq bbq_op bbq_on lo0_p lo0_n mix_p mix_n gnd vbn_lv vlocm mixer

* ---- RF output: interstage, cascode buffer, Marchand balun to 50 ohm ---------------------------
xint mix_p mix_n rfi_p rfi_n vcc gnd inter
xrfb rfi_p rfi_n rfo_p rfo_n vcc gnd vb_rf vcas rfbuf
xbrf rfo_p rfo_n rf gnd balun_rf

* ---- wire loads between blocks (estimate: 1 fF per 10 um of planned route, 2 fF least) --------
* baseband buffer to mixer: about 50 um
cw_bbi_op bbi_op gnd 5f
cw_bbi_on bbi_on gnd 5f
cw_bbq_op bbq_op gnd 5f
cw_bbq_on bbq_on gnd 5f
* pins to their blocks: about 30 um
cw_bbi_p bbi_p gnd 3f
cw_bbi_n bbi_n gnd 3f
cw_bbq_p bbq_p gnd 3f
cw_bbq_n bbq_n gnd 3f
cw_iref iref gnd 3f
* the RF nets between the lumped passives and the blocks are inside their models (lines, baluns)
.ends thrquad
