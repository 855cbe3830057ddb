* bbbuf: baseband buffer of one channel. A 100 ohm floating termination, emitter followers, a
* resistive level shift and a degenerated pair whose rppd loads set the lower pair's bias. The
* gain is about 11.5 dB at 1.25 GHz into the mixer's lower pair. out_p is the collector of the
* in_n side, so the gain is non-inverting.
*
* The output common mode is vcc - R_L I with I = 18 V_be/R from vbn_lv, so it tracks V_be and
* the rppd corner: vlocm - V_be - 0.05 V at every corner.

.subckt bbbuf in_p in_n out_p out_n vcc gnd vbn_lv

* termination, 100 ohm at tt
xrt in_p in_n gnd rppd w=10u l=3.58u b=0

* emitter followers, 12 a side at 42 uA
* twelve instances for the offset (2.6 mV sigma of V_be each); 37 uW each, so selft=0
xqfp1  vcc in_p efp gnd npn13G2 Nx=1 selft=0
xqfp2  vcc in_p efp gnd npn13G2 Nx=1 selft=0
xqfp3  vcc in_p efp gnd npn13G2 Nx=1 selft=0
xqfp4  vcc in_p efp gnd npn13G2 Nx=1 selft=0
xqfp5  vcc in_p efp gnd npn13G2 Nx=1 selft=0
xqfp6  vcc in_p efp gnd npn13G2 Nx=1 selft=0
xqfp7  vcc in_p efp gnd npn13G2 Nx=1 selft=0
xqfp8  vcc in_p efp gnd npn13G2 Nx=1 selft=0
xqfp9  vcc in_p efp gnd npn13G2 Nx=1 selft=0
xqfp10 vcc in_p efp gnd npn13G2 Nx=1 selft=0
xqfp11 vcc in_p efp gnd npn13G2 Nx=1 selft=0
xqfp12 vcc in_p efp gnd npn13G2 Nx=1 selft=0
xqfn1  vcc in_n efn gnd npn13G2 Nx=1 selft=0
xqfn2  vcc in_n efn gnd npn13G2 Nx=1 selft=0
xqfn3  vcc in_n efn gnd npn13G2 Nx=1 selft=0
xqfn4  vcc in_n efn gnd npn13G2 Nx=1 selft=0
xqfn5  vcc in_n efn gnd npn13G2 Nx=1 selft=0
xqfn6  vcc in_n efn gnd npn13G2 Nx=1 selft=0
xqfn7  vcc in_n efn gnd npn13G2 Nx=1 selft=0
xqfn8  vcc in_n efn gnd npn13G2 Nx=1 selft=0
xqfn9  vcc in_n efn gnd npn13G2 Nx=1 selft=0
xqfn10 vcc in_n efn gnd npn13G2 Nx=1 selft=0
xqfn11 vcc in_n efn gnd npn13G2 Nx=1 selft=0
xqfn12 vcc in_n efn gnd npn13G2 Nx=1 selft=0

* level shift
* a divider rather than a current sink, because a sink's mismatch times the shift resistor is an
* offset (2.7 mV with an hv-NMOS sink); 0.25 V shift, 0.5 mA a side
xrshp efp pbp gnd rppd w=12u l=22.8u b=0
xrshn efn pbn gnd rppd w=12u l=22.8u b=0
xrbp pbp gndi gnd rppd w=6u l=63.5u b=0
xrbn pbn gndi gnd rppd w=6u l=63.5u b=0

* speed-up capacitors, 0.94 pF
* R_SH C_s = R_B C_in with the pair's input (about 170 fF with its Miller part), so the divider is
* flat from DC up. A larger C_s left a 1 dB shelf near 110 MHz and a 1.3 ns tail on every symbol.
xcsp pbp efp cap_cmim w=25u l=25u
xcsn pbn efn cap_cmim w=25u l=25u

* degenerated pair, 12 a side at 150 uA
* 1.7 K of self-heating, so selft stays on
xqpp1  out_n pbp ep gnd npn13G2 Nx=1
xqpp2  out_n pbp ep gnd npn13G2 Nx=1
xqpp3  out_n pbp ep gnd npn13G2 Nx=1
xqpp4  out_n pbp ep gnd npn13G2 Nx=1
xqpp5  out_n pbp ep gnd npn13G2 Nx=1
xqpp6  out_n pbp ep gnd npn13G2 Nx=1
xqpp7  out_n pbp ep gnd npn13G2 Nx=1
xqpp8  out_n pbp ep gnd npn13G2 Nx=1
xqpp9  out_n pbp ep gnd npn13G2 Nx=1
xqpp10 out_n pbp ep gnd npn13G2 Nx=1
xqpp11 out_n pbp ep gnd npn13G2 Nx=1
xqpp12 out_n pbp ep gnd npn13G2 Nx=1
xqpn1  out_p pbn en gnd npn13G2 Nx=1
xqpn2  out_p pbn en gnd npn13G2 Nx=1
xqpn3  out_p pbn en gnd npn13G2 Nx=1
xqpn4  out_p pbn en gnd npn13G2 Nx=1
xqpn5  out_p pbn en gnd npn13G2 Nx=1
xqpn6  out_p pbn en gnd npn13G2 Nx=1
xqpn7  out_p pbn en gnd npn13G2 Nx=1
xqpn8  out_p pbn en gnd npn13G2 Nx=1
xqpn9  out_p pbn en gnd npn13G2 Nx=1
xqpn10 out_p pbn en gnd npn13G2 Nx=1
xqpn11 out_p pbn en gnd npn13G2 Nx=1
xqpn12 out_p pbn en gnd npn13G2 Nx=1

* R_E 217 ohm with C_E 60 fF: the zero near 12 GHz offsets the output pole
xre ep en gnd rppd w=4u l=3.07u b=0
xce ep en cap_cmim w=6.3u l=6.3u

* tails 1.75 mA each, 18 x the vbn_lv reference less the return's 5.6 mV
xmtp ep vbn_lv gndi gnd sg13_lv_nmos w=360u l=2u ng=36 ad=108p as=108p pd=742u ps=742u
xmtn en vbn_lv gndi gnd sg13_lv_nmos w=360u l=2u ng=36 ad=108p as=108p pd=742u ps=742u

* loads 579 ohm
* 220 um^2 each: their mismatch times the 1.05 V drop is an output offset. The output node's
* 60 fF keeps R_L under 600 ohm for a pole above 5 GHz.
xrlp vcc out_p gnd rppd w=10u l=22u b=0
xrln vcc out_n gnd rppd w=10u l=22u b=0

* ground return, 20 pH: TopMetal1 30 x 10 um and a 10 um stack to Metal1
* 1.1 ohm of rppd (w=160u l=0.4u) damps the return against the tails' gate capacitance: with the
* track's 0.15 ohm alone the tails' common mode oscillated at 12 GHz at fast_cold
lgnd gndi gndr 20p
rqgnd gndi gndr 322.2
rgnd gndr gnds 0.1538
xrgnd gnds gnd gnd rppd w=160u l=0.4u b=0

* wire loads
cw_in_p in_p gnd 6f
cw_in_n in_n gnd 6f
cw_efp efp gnd 10f
cw_efn efn gnd 10f
cw_pbp pbp gnd 6f
cw_pbn pbn gnd 6f
cw_ep ep gnd 5f
cw_en en gnd 5f
cw_out_p out_p gnd 10f
cw_out_n out_n gnd 10f
cw_vcc vcc gnd 10f
cw_vbn_lv vbn_lv gnd 10f
cw_gndi gndi gnd 2f
.ends bbbuf
