* lines.sp: lumped models of the lines between the blocks of thrquad (outside the drawn core).
* Ideal L; every inductor has its series R for Q = 15 at 150 GHz (R = 2*pi*150e9*L/15 =
* 62.8 mohm per pH), as the kit has no inductor model.

* inter: the mixers' collectors (mix_p, mix_n, where the I and Q quads add their currents) to the
* RF buffer's inputs (out_p, out_n; the buffer's own DC blocks follow).
* - lf: DC feed of the quad collectors from vcc (5 mA a side: 47 mV across its series R) and
*   the shunt arm of an L match;
* - ls: series arm. With the quads' 11.6 fF + 1.6 mS a side (plus 5 fF of wire) and the buffer's
*   input (21 - j44 ohm a side at 150 GHz) the current into the buffer is 2.0x the mixers'
*   current at 150 GHz (gi_in_db 6.0), 4.2 to 6.0 dB over 140 to 160 GHz, and the mixers see
*   about 200 ohm a side (0.18 V pk at 0.9 mA). Chosen for the most power into the buffer's
*   input; the first cut of the values came from a lumped fit, the figures from
*   benches/rfbuf_gain.sp.
.subckt inter mix_p mix_n out_p out_n vcc gnd
* 150 pH shunt from the local supply node (141 ohm at 150 GHz; Q = 15: 9.4 ohm)
lfp vccm f1p 150p
rfp f1p mix_p 9.4
lfn vccm f1n 150p
rfn f1n mix_n 9.4
* 150 pH series to the buffer's inputs (Q = 15: 9.4 ohm)
lsp mix_p s1p 150p
rsp s1p out_p 9.4
lsn mix_n s1n 150p
rsn s1n out_n 9.4
* local supply node of the feed: route from the rail and a damped decap (common mode only)
lvm vcc vm1 10p                       ; 20 um of route from the vcc rail (estimate)
rvm vm1 vccm 0.63                     ; Q = 15 at 150 GHz for 10 pH
xcvm vccm cm1 cap_cmim w=26u l=26u    ; 1 pF, 1 ohm at 150 GHz
xrvm cm1 cm2 gnd rppd w=20u l=0.4u b=0  ; 8.7 ohm damps the decap's loop
lcm cm2 cm3 15p                       ; via stack and 10 um of route (estimate)
rcm cm3 gnd 0.94                      ; Q = 15 at 150 GHz for 15 pH
* wire loads (estimate: 1 fF per 10 um of planned route, 2 fF least)
cw_mix_p mix_p gnd 5f                 ; wire load estimate, 50 um (both mixers' collectors)
cw_mix_n mix_n gnd 5f                 ; wire load estimate, 50 um
cw_vccm vccm gnd 3f                   ; wire load estimate, 30 um
.ends inter
