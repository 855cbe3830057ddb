* inter: the mixers' collectors (mix_p, mix_n) to the RF buffer's emitters (out_p, out_n).
*
* Each quad reaches mix_p/mix_n through 25 pH of route, so the quads' collectors (about 39 fF
* differential for the two quads) and the routes form an L-section that resonates near 162 GHz.
* Seen from the mix nodes the quads are a source of a few ohm, and the mix nodes must be a
* low-impedance point. The 10 pH shunt feed holds them there, and the series arm with the
* 49 fF across the buffer's inputs steps the buffer's 37 to 60 ohm differential input down to it.
* Ideal L with R for Q = 15 at 150 GHz (62.8 mohm per pH), as the kit has no inductor.

.subckt inter mix_p mix_n out_p out_n vcc gnd

* shunt feed, 10 pH a side (one via stack)
lfp vccm f1p 10p
rfp f1p mix_p 0.63
lfn vccm f1n 10p
rfn f1n mix_n 0.63

* series arm, 8 pH a side
lsp mix_p s1p 8p
rsp s1p out_p 0.50
lsn mix_n s1n 8p
rsn s1n out_n 0.50

* 49 fF across the buffer's inputs (w = l = 5.7u)
xcb out_p out_n cap_cmim w=5.7u l=5.7u

* local supply node: 20 um of route from the rail and a damped decap (common mode only)
lvm vcc vm1 10p
rvm vm1 vccm 0.63
xcvm vccm cm1 cap_cmim w=26u l=26u
xrvm cm1 cm2 gnd rppd w=20u l=0.4u b=0
lcm cm2 cm3 15p
rcm cm3 gnd 0.94

* wire loads, 1 fF per 10 um of planned route
cw_mix_p mix_p gnd 5f
cw_mix_n mix_n gnd 5f
cw_vccm vccm gnd 3f
.ends inter
