* match_lo: the LO pad (50 ohm, 0 dBm available) to the balun
* Shunt L at the pad: 108 pH to gnd (DC path of the pad, tunes the pad side of the balun),
* TopMetal2 200 x 6 um and a 10 um stack to Metal1, then the on-chip AC coupling: cap_cmim
* 0.83 pF (w=l=23.5u, 1.5 fF/um^2), -j1.3 ohm at 150 GHz. |S11| <= -11 dB at 140 to 160 GHz over corners (model fit against the LO stage).
.subckt match_lo in out gnd
lsh in lshr 108p
rqsh in lshr 1651
rsh lshr gnd 0.5105
xcs in out cap_cmim w=23.5u l=23.5u
* DC bleed of the balun's primary, which the DC block and the open end leave floating: rppd
* 10 kohm (w=1u l=38u), 0.5 % of the power at most
xrbl out gnd gnd rppd w=1u l=38u b=0
cw_in in gnd 3f              ; wire load estimate, 30 um from the pad
cw_out out gnd 2f            ; wire load estimate, 20 um to the balun
.ends match_lo
