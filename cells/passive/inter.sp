* inter: the mixers' collectors (mix_p, mix_n) to the RF buffer's emitters (out_p, out_n).
*
* The shunt feed carries the quads' DC from vcc and resonates the mix nodes' capacitance (the two
* drawn quads behind their 25 pH routes, and wire). The series arm and the buffer's 150 fF
* coupling capacitor tune out the emitters' inductive input. The buffer's low input impedance
* loads the node to a Q near 1, so the response is broad over 140 to 160 GHz.
* Ideal L with R for Q = 15 at 150 GHz (62.8 mohm per pH), as the kit has no inductor.

.subckt inter mix_p mix_n out_p out_n vcc gnd

* shunt feed, 30 pH a side
* 40 pH, fitted to the mixers before they were drawn, left the response 2 dB lower at 160 GHz
lfp vccm f1p 30p
rfp f1p mix_p 1.88
lfn vccm f1n 30p
rfn f1n mix_n 1.88

* series arm, 30 pH a side
lsp mix_p s1p 30p
rsp s1p out_p 1.88
lsn mix_n s1n 30p
rsn s1n out_n 1.88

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
