* inter: the mixers' collectors (mix_p, mix_n) to the RF buffer's emitters (out_p, out_n).
*
* The shunt feed carries the quads' DC from vcc and resonates the mix nodes' capacitance (the two
* drawn quads behind their 25 pH routes, and wire). The series arm and the buffer's 150 fF
* coupling capacitor tune out the emitters' inductive input. The buffer's low input impedance
* loads the node to a Q near 1, so the response is broad over 140 to 160 GHz.
* The kit has no inductor: each is L in parallel with R_p, in series with its track's R_dc,
* Q = 15 at 150 GHz.

.subckt inter mix_p mix_n out_p out_n vcc gnd

* shunt feed, 30 pH a side, TopMetal2 60 x 5 um
* 40 pH, fitted to the mixers before they were drawn, left the response 2 dB lower at 160 GHz
lfp vccm f1p 30p
rqfp vccm f1p 456.1
rfp f1p mix_p 0.132
lfn vccm f1n 30p
rqfn vccm f1n 456.1
rfn f1n mix_n 0.132

* series arm, 30 pH a side, TopMetal2 60 x 5 um
lsp mix_p s1p 30p
rqsp mix_p s1p 456.1
rsp s1p out_p 0.132
lsn mix_n s1n 30p
rqsn mix_n s1n 456.1
rsn s1n out_n 0.132

* local supply node: 20 um of 10 um TopMetal2 from the rail and a damped decap (common mode
* only), its plate to ground by a 10 um stack and 10 um of TopMetal1
lvm vcc vm1 10p
rqvm vcc vm1 146.5
rvm vm1 vccm 0.022
xcvm vccm cm1 cap_cmim w=26u l=26u
xrvm cm1 cm2 gnd rppd w=20u l=0.4u b=0
lcm cm2 cm3 15p
rqcm cm2 cm3 242.3
rcm cm3 gnd 0.1176

* wire loads, 1 fF per 10 um of planned route
cw_mix_p mix_p gnd 5f
cw_mix_n mix_n gnd 5f
cw_vccm vccm gnd 3f
.ends inter
