* thrquad: D-band (140 to 160 GHz) direct-conversion I/Q upconverter, IHP SG13G2, 2.5 V.
* Quadrature is made once, at the carrier, by the hybrid, and both mixers add their output
* currents on mix_p/mix_n. With the I tone leading Q by 90 degrees the upper sideband is wanted:
*   cos(wb t) cos(wt - 90) + sin(wb t) cos(wt) = sin((w + wb) t)
* so the I mixer takes the hybrid's lagging output (lo90) and the Q mixer its through output (lo0).

.subckt thrquad vcc gnd bbi_p bbi_n bbq_p bbq_n lo rf iref

* bias
xbias iref vcc gnd vbn_lv vbn_hv vlocm vcas vb_lo vb_rf bias

* baseband buffers
xbbi bbi_p bbi_n bbi_op bbi_on vcc gnd vbn_lv bbbuf
xbbq bbq_p bbq_n bbq_op bbq_on vcc gnd vbn_lv bbbuf

* LO chain
xmlo lo lo_m gnd match_lo
xblo lo_m lod_p lod_n gnd balun_lo
xlos lod_p lod_n loh_p loh_n vcc gnd vb_lo vcas vbpb vtail lostage
xlvl lodet vtail vbpb vcc gnd vlocm vbn_lv vbn_hv lolevel
xhyb loh_p loh_n lo0_p lo0_n lo90_p lo90_n gnd hybrid

* mixers
xmixi bbi_op bbi_on lo90_p lo90_n mix_p mix_n vcc gnd vbn_lv vlocm lodet mixer
xmixq bbq_op bbq_on lo0_p lo0_n mix_p mix_n vcc gnd vbn_lv vlocm lodet mixer

* RF output
xint mix_p mix_n rfi_p rfi_n vcc gnd inter
xrfb rfi_p rfi_n rfo_p rfo_n vcc gnd vb_rf vcas rfbuf
xbrf rfo_p rfo_n rf gnd balun_rf

* wire loads between blocks
cw_bbi_op bbi_op gnd 5f
cw_bbi_on bbi_on gnd 5f
cw_bbq_op bbq_op gnd 5f
cw_bbq_on bbq_on gnd 5f
cw_bbi_p bbi_p gnd 3f
cw_bbi_n bbi_n gnd 3f
cw_bbq_p bbq_p gnd 3f
cw_bbq_n bbq_n gnd 3f
cw_iref iref gnd 3f
cw_lodet lodet gnd 10f
.ends thrquad
