* bbbuf: baseband buffer of one channel (I or Q), DC-coupled from the pins to the mixer's lower pair.
* architecture.md "Blocks" and "Voltage stack"; design review R1, R3, R11.
*
*   in_p/in_n -- 100 ohm floating termination
*             -- EF (12 x npn13G2 per side, 0.5 mA)
*             -- level shift: divider R_SH / R_B to gnd (0.25 V), speed-up capacitor across R_SH
*             -- pair (12 x npn13G2 per side), R_E || C_E between the emitters, split lv-NMOS tails 1.8 mA
*             -- rppd loads R_L to vcc -> out_p/out_n (to the mixer's lower-pair bases)
*
* Gain  A = k * 2 R_L / (R_E + 2/gm_side) = 0.85 * 1160 / (217 + 37) = 3.9 ... plus C_E's lift:
*   12.7 dB at 1.25 GHz, tt (benches/bbbuf_ac.sp): 70.7 -> 305 mV pk diff at the mixer.
* Output CM = vcc - R_L I = vlocm - V_be - 0.05 V needs R_L I = V_be + 0.15 V = 1.05 V at tt:
*   I = 18 x (V_be/7.87 kohm) from vbn_lv, so R_L I = 18 R_L / 7.87k x V_be(0.1 mA) = 1.05 V for
*   R_L = 580 ohm; both resistors are rppd, so the resistor corner cancels (R3).
*   R_L = 580 ohm with 1.8 mA (not 750 ohm with 1.4 mA): the output node carries 54 fF (12 x
*   (C_bc + C_cs), lower pair, load, wire), and R_L C_L <= 32 ps asks for <= 590 ohm (R11).
* Output pole R_L C_L <= 32 ps (R11): C_L = own C_bc + lower-pair inputs + load and wire, ~35 fF.
* Offset (R1): 12 separate instances per side in EF and pair (never m=), tails W*L = 720 um^2,
*   loads >= 100 um^2, divider resistors >= 270 um^2 each.
* Current 4.6 mA: EFs 2 x 0.5 mA, pair 2 x 1.8 mA.
* Outputs: out_p is the collector of the in_n-side transistor, so the gain is non-inverting.
* rppd: R = 260 ohm/sq * l/w + 70 ohm*um / w (kit card, both contact ends); bn to gnd.
* MOS junctions: ng strips 0.3 um by the finger width: ad = as = 0.3u*w, pd = ps = 2*(w + 0.3u*ng).

.subckt bbbuf in_p in_n out_p out_n vcc gnd vbn_lv vbn_hv

* ---- termination: 100 ohm floating across the pins (26*3.58 + 7 = 100 ohm at tt) ------------
xrt in_p in_n gnd rppd w=10u l=3.58u b=0

* ---- emitter followers: 12 x 42 uA per side ----------------------------------------------------
* 0.5 mA / 12 = 42 uA each (set by R_B): tables tt vce 0.8 row 0.05 mA, V_be 0.770 V, fT 55 GHz (>> 1.25 GHz).
* V_ce ~0.9 V, 37 uW: self-heating 0.4 K (< 1 K), so selft=0.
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

* ---- level shift: a divider R_SH over R_B from each EF emitter to gnd (no current sink) ----------
* pb = ef * R_B/(R_SH + R_B) = 1.63 V * 0.847 = 1.38 V at tt: a 0.25 V shift (>= 0.2 V holds the pair's
* V_bc <= 0.2 V with swing at slow_hot; R3), 0.5 mA of EF current (pb / R_B), -1.45 dB of signal.
* Why no sink: a sink's current mismatch times the shift resistor is an offset (hv w=50u l=1u:
* 0.78 % sigma in I, 2.6 mV at the pair for a 0.33 V shift; doc/failures.md). The divider's offset
* is shift * k * sigma(R_B/R_SH): 1.56 %/sqrt(A/um^2) per rppd (kit mismatch, measured), so large
* areas: 0.37 mV sigma differential.
* R_SH = 21.67*22.8 + 5.8 = 500 ohm (rppd w=12u l=22.8u, 274 um^2)
* R_B  = 43.3*63.5 + 11.7 = 2760 ohm (rppd w=6u l=63.5u, 381 um^2)
xrshp efp pbp gnd rppd w=12u l=22.8u b=0
xrshn efn pbn gnd rppd w=12u l=22.8u b=0
xrbp pbp gndi gnd rppd w=6u l=63.5u b=0
xrbn pbn gndi gnd rppd w=6u l=63.5u b=0
* speed-up capacitors across R_SH: the pair's input (C_bc x 12 times its Miller gain ~5, ~110 fF)
* and R_B's own ~20 fF would make a pole near 1.5 GHz with R_SH || R_B. 3 pF moves it to a doublet
* near 110 MHz, below the 250 MHz tone; above it the divider is capacitive (3 / 3.13).
* cap_cmim 45 x 45 um: 3.04 pF; bottom plate toward efp (the EF drives its ~20 fF to substrate)
xcsp pbp efp cap_cmim w=45u l=45u
xcsn pbn efn cap_cmim w=45u l=45u

* ---- degenerated pair: 12 x 117 uA per side -----------------------------------------------------
* 1.8 mA / 12 = 150 uA each: tables tt vce 1.2 rows 0.1-0.2 mA: gm 4.5 mS, fT 125 GHz, V_be 0.80 V.
* 12 per side: gm_side 54 mS, 2/gm_side = 37 ohm. V_ce ~1.0 V, 0.15 mW, 1.7 K: selft kept on.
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
* R_E between the emitters (no DC through it): 65*3.07 + 17.5 = 217 ohm; sets the gain with R_L
xre ep en gnd rppd w=4u l=3.07u b=0
* C_E across R_E: a zero at 1/(2 pi R_E C_E) = 12 GHz lifts the top of the band against the output
* pole and the speed-up doublet (droop 0.44 -> 0.2 dB at slow_hot). cap_cmim 6.3 x 6.3 um, 60 fF
xce ep en cap_cmim w=6.3u l=6.3u
* split tails: 1.8 mA = 18 x the vbn_lv reference (w=20u l=2u at 100 uA): w=360u l=2u, W*L 720 um^2
xmtp ep vbn_lv gndi gnd sg13_lv_nmos w=360u l=2u ng=36 ad=108p as=108p pd=742u ps=742u
xmtn en vbn_lv gndi gnd sg13_lv_nmos w=360u l=2u ng=36 ad=108p as=108p pd=742u ps=742u

* ---- loads: R_L = 37.1*15.35 + 10 = 580 ohm (rppd w=7u l=15.35u, 107 um^2) -----------------------
xrlp vcc out_p gnd rppd w=7u l=15.35u b=0
xrln vcc out_n gnd rppd w=7u l=15.35u b=0

* ---- ground return of R_B and the tails: one via stack and 20 um of rail ---------------------
* 10 pH + 0.5 pH/um x 20 um = 20 pH, R = 2*pi*150G*20p/15 = 1.26 ohm (Q = 15)
lgnd gndi gndr 20p
rgnd gndr gnd 1.26

* ---- wire loads (estimate: 1 fF per 10 um of planned route, 2 fF least) ------------------------
cw_in_p in_p gnd 6f       ; wire load estimate, 60 um (pin to the termination and EF bases)
cw_in_n in_n gnd 6f       ; wire load estimate, 60 um
cw_efp efp gnd 24f        ; wire load estimate, 40 um, plus ~20 fF of the speed-up cap's bottom plate
cw_efn efn gnd 24f        ; wire load estimate, 40 um, plus ~20 fF of the speed-up cap's bottom plate
cw_pbp pbp gnd 6f         ; wire load estimate, 60 um (R_SH, R_B, pair bases)
cw_pbn pbn gnd 6f         ; wire load estimate, 60 um
cw_ep ep gnd 5f           ; wire load estimate, 50 um (emitters of 12 devices, R_E, C_E, tail)
cw_en en gnd 5f           ; wire load estimate, 50 um
cw_out_p out_p gnd 10f    ; wire load estimate, 100 um (12 collectors, load, 60 um to the mixer)
cw_out_n out_n gnd 10f    ; wire load estimate, 100 um
cw_vcc vcc gnd 10f        ; wire load estimate, 100 um
cw_vbn_lv vbn_lv gnd 10f  ; wire load estimate, 100 um
cw_vbn_hv vbn_hv gnd 2f   ; wire load estimate, 20 um (port kept by the interface; unused now)
cw_gndi gndi gnd 2f       ; wire load estimate, 20 um
.ends bbbuf
