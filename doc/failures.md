# Design failures

Each failure met while building thrquad, with its cause and its fix. Figures are from the
schematic unless a line says otherwise; the bench that showed each is named.

## Bias cell

- **Copy ratio of 10 in the beta-helper references (vb_lo, vb_rf).** The first cut held one
  reference npn13G2 at 250 uA for stage instances at 2.5 mA with R_E and R_B ratioed 1:10. The
  two V_be differ by V_T ln 10 = 60 mV, which the 50 mV of stage degeneration cannot absorb: the
  copy came out at 0.85 mA, not 2.5 mA (replica run, tt). Cause: a resistor ratio copies a current
  only between devices at the same current density. Fix: vb_lo's reference is a 1:1 replica of
  one LO-driver instance (1.25 mA, 160 ohm, 1 kohm): 1.23 to 1.30 mA over the corners (row
  bias_copy_lo), the driver 9.7 to 10.3 mA (row lodrv_current). vb_rf's reference runs at half an
  RF-buffer instance's current (V_T ln 2 = 18 mV, PTAT error about +-3 mV), with R_Er set on
  rfbuf_bias: 11.1 to 12.6 mA (row rfbuf_current).
- **Reference V_ce past the card (1.65 V).** A reference's collector sits at its helper's base,
  one V_be above the line: V_ce 1.65 V at tt, past the 1.6 V of the card (upconv's vce_max probe,
  first whole-circuit run). Fix: a collector resistor (520 ohm for vb_lo, 450 ohm for vb_rf) puts
  V_ce near the stages' 1.0 to 1.2 V, which also matches their self-heating.
- **Reference cascode forward-biased (0.35 V).** A cascode on vcas under vb_lo's reference matched
  the driver's V_ce more exactly, but its collector sits one helper V_be above the line, under its
  base: V_bc 0.35 V at fast_hot, past the locked 0.3 V (vbc_max, first full signoff run). Fix: the
  collector resistor above; vbc_max is 0.13 V at fast_hot and 0.28 V worst (slow_cold, in the LO
  driver).
- **Helpers' V_ce 1.52 to 1.62 V.** The helpers, collectors on vcc, emitters on the lines near
  1 V, reached 1.62 V at fast_cold (upconv's probe). Fix: 5 kohm in each helper's collector.
- **V_bc 0.25 V in the V_be/R generator.** An npn follower with its base on a two-diode stack and
  its collector on an hv-PMOS diode (1.1 V under vcc) sat at V_bc 0.25 V at tt, more at
  slow_cold (upconv's vbc_max probe). Fix: an hv-NMOS follower on a V_be + V_gs stack.
- **False operating point in one mismatch sample of 40.** The IREF diode's gate reached the
  vbn_hv line through a 1 kohm rppd; in sample 38 ngspice's operating point put the pin at -636 V
  and the line at -1.5e15 V (bias bench, 40 samples at tt; also seen by bbbuf_offset). Fix: the
  line is the diode's gate itself, reached from the pin through a 20 ohm strap; 40 of 40 samples
  converge.
- **rppd contact resistance counted once.** A replica bench sized 20 ohm as 3.5 ohm of contacts
  plus the body; the kit's card has 35 ohm*um at each end, 7 ohm at w = 10 um, so the replica
  read 23.4 ohm and 6 % less current. Fix: R = 260 ohm/sq * l/w + 70 ohm*um / w everywhere.

## Baseband buffer and mixer

- **Shift-resistor pole.** A 650 ohm level-shift resistor into the pair's bases (12 C_bc with a
  Miller gain of about 5, plus the sink: about 170 fF) put f3db at 1.2 GHz, 3.0 dB of droop
  (bbbuf_ac, tt). Fix: a 3 pF speed-up capacitor across the shift resistor (doublet near 110 MHz).
- **Offset from the EF sink.** The hv-NMOS sink's current mismatch (0.78 % sigma) times the 0.33 V
  shift gave 2.7 mV of input offset (bbbuf_offset, 10 samples). Fix: the EF is biased by a
  large-area rppd divider instead (0.39 to 0.45 mV sigma from it).
- **Output pole.** R_L = 750 ohm with 54 fF on the output gave 41 ps, over the 32 ps of R11
  (bbbuf_ac). Fix: R_L 580 ohm at 1.8 mA, and a capacitor across R_E.
- **Quad transistor above the card's 3 mA.** With one instance per quad transistor a device peaked
  at 3.27 mA at 150 mV of LO and 3.63 mA at 205 mV, with 2.5 mA tails (mixer bench, tt; the second
  review's case 3). Fix: two instances per quad transistor (peak 1.7 to 2.95 mA over the corners).

## LO chain

- **Per-side cascode base resistor.** A 30 ohm base resistor on each side's cascode resonated
  with about 35 fF at the cascode node and made the driver's gain follow f_T (lo_swing, corners).
  Fix: one cascode base node for both sides (a virtual ground for the differential mode), with the
  30 ohm kept for the common mode only.
- **Hybrid built for the wrong impedance.** The mixer's LO port and the LO stage's input were
  read as differential impedances where they were per side; the hybrid came out at 60 ohm
  instead of about 125 ohm, which gave 285 mV at the quads and 4.4 degrees of phase error
  (lo_swing, tt). Fix: refitted at 115 ohm a side (0.2 to 0.4 degrees, 0.01 to 0.2 dB at tt).
- **Operating point at the cold corners.** The LO benches' operating point failed at fast_cold and
  slow_cold (NaN in the self-heating at the first iterations). Fix in those benches: 10 Gohm from
  every node to gnd (rshunt) and starting guesses on the bias lines; neither moves the solution.
- **LO level follows f_T (open).** The driver works near f_T/2, so its gain follows f_T (266 to
  490 GHz over corners); with the mixers' port moving from 125 to 109 ohm a side, the level at
  the quads runs from 110 mV (slow_hot, 160 GHz) to 286 mV (fast_cold). 160 ohm of emitter
  degeneration and 9.6 ohm input terminations cut the driver's spread to -1.9/+1.4 dB, but the
  chain still spreads about +-3.8 dB against the window's +-2.2 dB. Not fixed: rows lo_swing_*.

## RF output

- **Inductive cascode-base decoupling.** Common-mode mu fell to 0.33 to 0.5 at 80 to 200 GHz with
  20 to 60 pH in the cascode-base decap: an inductive base turns the common-base stage into a
  Colpitts oscillator (rfmu sweep). Fix: both sides share one base node with a 400 ohm resistive
  common-mode path.
- **Per-side emitter returns.** With 40 to 60 pH in each side's ground return, differential mu went
  negative at 216 to 298 GHz. Fix: one shared return, which only the common mode sees.
- **Common mode at fast_cold.** mu 0.83 at 50 to 100 GHz: input and output nearly lossless in
  common mode. Fix: a coupled centre-tapped base choke (the common mode sees R_B), a 10 ohm
  resistive collector feed without a local decap, and 2 kohm across the outputs.
- **OIP3 into 100 ohm.** The buffer's own OIP3 was +11.0 dBm, limited by its current swing.
  Fix: balun_rf retuned to 200 ohm differential, +13.1 dBm at tt (still +10.3 at slow_hot:
  row rfbuf_oip3 open).
- **Two-tone bench floor.** At TMAX 0.2 ps the IM3 floor sat at -62 dBm and read OIP3 0.6 dB high.
  Fix: TMAX 0.1 ps with linearization at 0.05 ps.

## Settling

- **LO leakage read from an unsettled window.** At tt, 150 GHz, the same upconv run read -33.6,
  -38.3, -41.8 and -44.3 dBc after 1, 2, 3 and 4 ns of settling, while the wanted sideband held.
  Cause: the I tone started at its peak, a step into bbbuf's level-shift divider, whose speed-up
  capacitor (3 pF across 500 ohm) was four times what R_SH C_s = R_B C_in asks; the step response
  sagged 12 % with a 1.3 ns time constant, and the same divider left a 1 dB shelf near 110 MHz.
  Fix: the tones rise on a 0.3 ns raised-cosine envelope, C_s is 0.94 pF (bbbuf_ac flat within
  0.15 dB from 10 MHz to 1.25 GHz), and upconv prints the LO's drift (lo_drift_db). With 1, 2 and
  3 ns of settling lo_dbc then read -77.5, -77.0 and -77.3 dBc (schematic, tt, before the new LO
  chain). With the extracted core and trap integration, -58.79 dBc after 0.5 ns and -58.71 after
  2.5 ns (upconv, tt, 150 GHz, signoff sim), so the settle is 0.5 ns. The compensation costs
  1.2 dB of buffer gain at 1.25 GHz.

## LO leakage with mismatch

- **The quads' DC current, not their C_bc, led the leakage.** Each term measured alone at tt with
  10 samples (make leakterms, schematic): the quad with ideal balanced 3.5 mA tails leaked 0.074
  (130 mV of LO) and 0.039 (200 mV) rms of the wanted sideband, with the raw feed-through nearly
  the same at both levels, where C_bc feed-through would grow with the LO. With the tails near
  1 nA it fell to the capacitive part. Cause: at 0.9 to 2.9 mA a device works near the card's
  high-injection knee, so its switching at 150 GHz depends on its area draw, and the pairs'
  responses differ by a few per cent of their DC current. Fix: bleed resistors from vcc supply
  1.5 mA of each 3.5 mA lower-pair tail, so the quads carry 2.0 mA: 0.025 and 0.017 rms (0.019
  and 0.013 per axis). Four instances per quad transistor gave 0.018 and 0.013 but were not
  used, because C_bc grows as the square root of the count and the base loading doubles.
- **Lower-pair V_be mismatch doubled by its emitter resistance.** At 0.875 mA a device's 28 ohm
  emitter resistance drops 25 mV, which scales with the area draw like V_T ln(area): the lower
  pair's offset was 3.6 mV sigma, not 1.8 (leak_dc, 10 samples). Fix: six devices a side at
  0.58 mA; the lower pair's term fell from 0.017 to 0.013 sigma.
- **Buffer offset over its allocation (open).** bbbuf's offset, 0.028 to 0.032 of the wanted
  sideband per axis, exceeds its 0.022 allocation: twelve instances a side in the followers and
  the pair give 1.5 mV of the input offset, loads, tails and divider the rest. Larger loads
  (220 um^2) were taken; more instances trade directly against the run time (48 HBTs are 17 % of
  a whole-circuit run). Attempts, each one term at a time on a copy (bbbuf_offset, signoff sim,
  tt, 10 samples; 2.05 mV as built):
  1. Followers 24 a side instead of 12: 2.26 mV.
  2. Pair 24 a side instead of 12: 2.36 mV.
  3. Tails of four times the area at the same W/L: 2.19 mV.
  4. Loads of four times the area: 2.03 mV.
  5. Level-shift divider of four times the area: 1.97 mV.
  No single term moves the sigma outside the spread of a 10-sample estimate (about 22 %), so
  several comparable terms add, and no change was taken.

- **Margin that belonged to one mismatch draw.** lo_leakage_mismatch read -20.54 dBc worst (tt,
  160 GHz, sample 8) until the passive models added three rppd instances (the ground returns of
  bbbuf and the mixers, the LO stage's feed). ngspice draws mismatch in netlist order, so every
  device after them (the bleeds, the quads) got new values: the CI run of commit 36c2f2d read
  -17.39 dBc at sample 8 and 4 of 30 samples over -20 dBc. leak_dc at tt kept bbbuf's term to
  four digits per sample and moved the lower pair's. The same upconv deck with those three
  resistors ideal, so that the draw does not move, read -20.45 dBc. Cause: the design's leakage
  margin was that of one draw, not a yield; bbbuf's offset, the largest term, is open. Not fixed
  here; lo_leakage_mismatch stands in signoff/pending.

## Bias loops

- **LO line's phase margin 41 degrees at fast_hot.** The first loop-gain run (biasloop) gave 46
  degrees at tt and 41 at fast_hot for vb_lo, with crossover near 0.9 GHz, where the helper's
  emitter (80 uA, about 330 ohm) meets the line's decoupling. Fix: 1.2 pF of compensation (0.22
  before) and a 200 uA helper sink: 64 to 73 degrees for vb_lo and 69 to 89 for vb_rf over the
  five corners.
- **Loop gain negative below 30 MHz.** Both ways of breaking the loop (Tian's two injections and an
  L-C break) read a negative loop gain at DC (-146 at tt for vb_lo), +235 with the reference's
  self-heating off. The reference's electrothermal response turns the sign below about 30 MHz;
  the closed loops settle a 5 uA step at their break monotonically within 100 ns. The margin is
  read at the crossover from the principal phase.
- **KLU at the fast corners.** The KLU solver gave the same whole-circuit figures with 15 % less
  CPU, but its operating point failed in biasloop at fast_cold (singular matrix at the broken
  line) and in rfbuf_bias at fast_hot. The default solver stays.

## Mixer linearity

- **Lower-pair IIP3 short of +12 dBm (open).** mixer_iip3 at slow_hot: +5.1 dBm at 2.5 mA a
  side; +8.5 dBm at 3.5 mA with R_E 200 ohm; +8.7 dBm with six devices a side, bleeds and the
  compensated divider (+10.1 at tt); +9.6 dBm with 4.5 mA tails and 2.5 mA bleeds, not taken for
  4 mA more supply and more lower-pair offset. bbbuf alone is +12.3 dBm there, so the chain cannot
  reach +12 without a more linear buffer.

## RF output over corners

- **The interstage bench modelled half the mixers.** rfbuf_gain's stand-in had four collectors a
  side at 1.25 mA where the mix nodes carry eight at 0.875 mA plus the mixers' wire: 28 to 34 fF
  and 2.6 to 6.7 mS a side, about twice the capacitance. With the right stand-in the first cut's
  transimpedance fell 7.5 dB from 140 to 160 GHz at tt, as the whole circuit did, and spread
  19.6 dB over corners and band (73.7 ohm at tt, 150 GHz, not the 243 ohm the old bench read).
  Fix: the stand-in matches the mixers.
- **A common-emitter input follows f_T.** Re-centred networks, a resistive input node and 50 to
  100 ohm of emitter degeneration left 9.7 to 11 dB of spread, because the stage's
  transconductance at 150 GHz (f_T/f) and the node impedance both fall at slow_hot. Fix: a
  common-base cascode, whose current gain is alpha (0.77 at slow_hot, 0.94 at fast_cold), with
  the interstage, coupling capacitor and balun fitted over the 15 points: 3.9 dB of spread, tt
  within 1.3 dB over the band, OIP3 +18 dBm at slow_hot.

- **The RF buffer's OIP3 read in an IM3 dip.** rfbuf_gain's two tones of 0.25 mA pk gave +20.1
  dBm at slow_hot under gear at reltol 1e-4 and +15.5 under trap at 4e-4, while its P1dB was
  +2 dBm. From 0.25 to 0.45 mA pk the IM3 rose 5.6 dB per dB of drive, from 0.45 to 0.75 mA 3.6
  (rfbuf_gain, slow_hot, signoff sim): at the lower level the third-order term nearly cancels.
  Fix in the bench: two tones of 0.45 mA pk, whose peak is the 0.9 mA wanted current; +13.5 dBm
  at slow_hot, +15.4 at tt.

## LO level over corners

- **A switched output pair still follows f_T at 150 GHz.** The plan's output stage, a pair
  steering a fixed tail from cutoff, held its level over LO drive at tt but spread 8 to 9 dB over
  corners, because at 150 GHz its fundamental follows f_T as well (lo_swing, five attempts in
  the first round). The corners are held instead by leaving the pair's C_bc un-neutralized (its
  feed-through falls where switching gains), by driver chokes tuned above the band at the slow
  corners, and by 400 ohm across the quad port, which fixes the port's real part while the
  quads' own input moves 175 to 430 ohm with corner and LO level: 1.5 dB of spread.
- **Most of the LO power heated the hybrid's terminations.** The mixer's LO port was 33 - j27 ohm
  differential against the hybrid's 230, so 41 of 244 uW reached each mixer. Fix: 37.7 fF in
  series and 43.2 pH across the port, the hybrid refitted for it: 105 uW a mixer, 116 to 201 mV
  over corners and band (schematic driver).
- **LO level over corners and drive, open loop.** With the drawn driver the level runs from 110 mV
  (slow_hot, 160 GHz) to 210 mV (fast_cold, 160 GHz), 5.6 dB against the 4.4 dB window, and
  -6 dBm of LO gives 2 to 4 dB less than 0 dBm. The quads' port seen through the hybrid moves
  4.4 dB of it; the stage's output moves 1.5 dB. Attempts, lo_swing:
  1. A pair switching a 2 to 2.5 mA tail, DC-coupled or AC-coupled, with or without 2 fF of
     cross neutralization: 8 to 9 dB over corners.
  2. The pair without neutralization, the driver tank above the band at the slow corners, a
     fixed real part at the quad port: 1.5 dB over corners with the schematic driver, but 2 dB
     under the window's centre.
  3. The LO port matched to the hybrid and the hybrid refitted: 116 to 201 mV over corners and
     band (schematic driver); match_lo and balun_lo refitted for less drive at the driver's bases
     (V_bc 0.23 V at slow_hot), which dropped slow_hot to 95 to 103 mV, not kept.
  4. With the drawn driver: damped driver tank, damped input, local cascode lift, 120 ohm quad
     feed: 110 to 210 mV. Every way of cutting the driver's swing at the fast corners (damping,
     detuned chokes, less input) cost level at slow_hot, and the pair's fundamental keeps rising
     with drive up to its clamp.
  The level loop below took over from these open-loop attempts.

## LO level loop

The loop (cells/lolevel.sp) was built in steps on a copy of the LO chain's bench run from t = 0,
reading the level at the I quads cycle by cycle, with the previous drawing's extracted core and
its tail gates cut by hand to the loop's line. Attempts:

1. **Thermal drift in the preamplifier.** A BJT preamplifier at 800 uA steered fully one way
   with no LO (the loop's start) and to balance with it; each device's self-heating (about a
   nanosecond) then moved its V_be for a nanosecond after the LO arrived, and the level drifted
   from 207 to 184 mV between 0.1 and 1.2 ns at tt with the loop still moving. Fix: the
   preamplifier at 400 uA with 1 kohm loads and a gain near 7, whose dissipation moves little.
2. **Slow mirror.** The tail line copied through an hv-PMOS mirror of L = 1 um (about 400 fF on
   its gate node) took 0.8 ns to settle at tt. Fix: L = 0.45 um in the mirror and a 1:5 copy
   of the tail (four of its 20 fingers) as the line's diode.
3. **Ceiling against V_ce and V_bc while the loop settles.** With no LO the loop rests at its
   ceiling, and the first LO cycles see it. A PTAT ceiling of 3.9 mA at tt put the output pair's
   V_ce at 1.64 V in the first 0.1 ns (tt) and 1.68 V in steady state at slow_hot; a flat one of
   2.3 mA left slow_hot at 120 mV. Fix: a PTAT ceiling scaled to the V_ce that fast_cold and
   slow_cold hold while settling (2.2 mA at slow_cold, 2.9 mA at fast_cold, 2.8 mA at slow_hot;
   the PMOS copies gain with vcc), and the pair's base divider on an 80 uA V_be/R line, which
   takes its IREF dependence away and lowers its emitters' drop by 10 %.
4. **The detector's temperature slope.** A set point scaled with V_be alone held 145 mV at
   slow_cold and 180 mV at fast_hot (150 GHz). A replica at 2.5 times the followers' current
   density over-corrected (hot 1.3 dB under cold); 1.6 times was taken.
5. **The loop's own HBTs past BVceo.** The whole-circuit transient read 1.89 V (fast_cold) on
   the PTAT cell's eight-emitter device and on the steering pair's far side, each with its
   collector near vcc. Fix: 6 kohm in the first's collector, and the second's collector into a
   PMOS diode held on by 80 uA.

What stays open: at slow_hot the ceiling that the pair's V_ce allows gives about 133 mV at
150 GHz and 118 mV at 160 GHz, and the loop's finite gain leaves fast_cold near 190 mV at
160 GHz; -6 dBm of LO at tt reaches the ceiling at about 147 mV, 1.2 dB under 0 dBm (lo_swing,
extracted core; the figures CI reads are in signoff/pending).

## Thin-oxide sinks of the level loop

The loop's detector and replica sinks and the sink of vbpb's line were thin-oxide NMOS
(sg13_lv_nmos, which the kit's card rates at 1.6 V of V_ds, V_db and V_gs) with their drains
about a V_be under vlocm, so the drains followed the supply and rose as V_be fell with
temperature. No bench read a MOS device: the headroom probes took the HBTs alone, and ngspice
leaves the kit's safe-operating-area checks off. The rows mos_thin_voltage and
mos_thick_voltage (upconv, every MOS over the whole transient, settle included) then read
1.814 V at fast_hot and 1.686 V at fast_cold, with 6 of the 15 corner and frequency points over
1.6 V and tt at 1.592 V.

Fix: the detector and replica sinks moved to thick oxide, copied from vbpb, and vbpb's PMOS
mirror was narrowed to about 0.6 V of overdrive, which pulls the thin-oxide xmgs's drain down to
0.93 to 1.24 V. The first cut sized the new sinks at their nominal 5:1 and 2:1 of vbpb. The
detector current then fell 6.5 % at tt (operating point, no LO), because the thin-oxide sinks
had run 11 to 17 % over their design currents there with 1.5 V on their drains, and the loop's
step fell with it from 38 to 34 mV. The second cut matched the currents that the old sinks ran
at (469 and 180 uA at tt) and widened xmgs by 4 % to hold vbpb's current against its lower
drain. The step then moved by -1.7 to +1.7 mV between slow_cold and fast_hot, and the level at
the quads by -0.9 to +1.7 % (lo_swing, 15 points, both quads). The thin-oxide maximum is now
1.242 V (upconv, fast_hot, xmgs). Every MOS keeps its four random draws, so the mismatch samples
of the cells after lolevel draw as before: sample 10 at tt, 160 GHz reads -19.62 dBc of LO
leakage both before and after.

## Drawn core

- **Estimated routes to the drawn quad cost 6 dB.** With the quad drawn, mixer.sp carries 17.5 pH
  on its LO and tail nets and 25 pH on its outputs. The LO and interstage networks, fitted
  without them, lost 6 dB of conversion gain at tt (upconv, -2.2 to -8.0 dB). The LO port and
  the interstage were refitted with the routes in place.
- **The drawn quad's wiring cost 12 dB.** The first drawing ran both tail tracks and both output
  tracks the full width of the cell, 0.26 and 0.3 um apart: 10.7 fF between the tails, which
  swing at twice the LO, and 9.0 fF across the outputs (extracted). Against the bare devices the
  whole circuit lost 12 dB at tt (upconv -8.0 against +4.1 dB). Fix: each tail's emitters joined
  locally and the two tails crossing once at right angles on Metal4/Metal5, the outputs joined
  on Metal5 along opposite edges: 0.60 fF between the tails, 0.34 fF across the outputs, 26 fF
  of wiring in all (52 before). The same run read +0.77 dB instead of -9.52 dB.
- **The drawn driver's extraction raised V_ce.** The extraction put about 9 fF a side on the
  output pair's bases and more on the driver collectors than the estimates, which moved the
  cascode's V_ce to 1.75 V at fast_cold and 1.64 V at tt (lodrv_bias, upconv) against the locked
  1.6 V. Fix (lostage, the driver's surroundings): 25 pH driver chokes with 300 ohm across the
  collectors, 300 ohm across the driver bases, an 8 ohm driver feed, and the driver's cascode
  bases lifted 0.15 V above vcas by a local divider: at most 1.57 V and 0.28 V over the five
  corners at 150 GHz (lodrv_bias, extracted). Raising vcas itself cost the RF buffer 5 dB of
  OIP3 at slow_hot and was reverted.
- **Damping the driver tank made its feed oscillate in common mode.** With the driver feed cut
  to 8 ohm, lomu read a common-mode mu of -0.94 at fast_cold, 132 GHz; with the cascode lift's
  local decoupling, -1.49 at 93 GHz. Fix: 20 ohm in series with the feed's decoupling and 40 ohm
  in the cascode decoupling: lo_mu_min 1.0004 at every corner.

## Model

- **Block shares 0.9 to 5.1 dB over the whole circuit.** The first product of block gains used
  rfbuf_gain's transimpedance, whose test current enters beside quads that do not switch and
  never meets the other mixer's port as the whole circuit's current does (make gains, five
  corners). Fix: the model takes the mixer node's own wanted voltage, read in the whole circuit
  with the Q tone off, and the RF path's transfer from that node by .ac. The model then agrees
  with upconv within 0.05 to 0.15 dB at the five corners (model bench, signoff sim).
- **Spur bound 14 dB too high.** Scaling the supply sensitivity by the largest bias line's ratio
  of 70 MHz to DC ripple read -31.7 dBc at tt, because vbn_hv barely follows the supply at DC and
  its ratio came to 24. Fix: two quasi-static runs put the pin and every bias line where the
  real and the imaginary part of the 70 MHz ripple put them (.ac of the whole circuit through
  1 ohm), which reads -53.7 dBc at tt.
- **Bias lines pushed off their helpers.** The first quasi-static runs pushed 1.3 and 2.1 mA
  straight into vb_lo and vb_rf, which hold within an ohm at low frequency. vb_rf fell to
  -0.03 V and the transient failed at its operating point. Fix: the beta-helper lines are moved
  through their loops' reference collector (160 and 300 ohm of transresistance), with a few uA.
- **Intercept read past the cubic range.** Fitted at the specification's tone and twice it, the
  front compressed 1.6 dB and the model read +0.2 dBm at slow_hot, 3.7 dB above the whole
  circuit's two-tone figure. Fix: the fit uses half the tone and the tone, whose peaks a two-tone
  test at 0.25 and 0.5 of the level also reaches; the model reads -3.44 dBm against -3.47 to
  -3.60 dBm from make twotone.
- **Two-tone OIP3 read past the cubic range.** At the specification's tone level the
  whole-circuit two-tone run read OIP3 +0.1 dBm at slow_hot. From half that level the IM3 rose
  only 1.8 dB per dB, and the fifth-order products rose 40 dB to IM3's own level, because the
  two-tone peak clips. Fix: make twotone reads the intercept at 0.25 and 0.5 of the tone level,
  where the IM3 slope is 3.0, and prints the slope with every reading.

- **A model fault that could catch nothing.** The first planted fault on the model, the mixer's
  bleed resistors drawn twice as wide, took oip3 at slow_cold from +4.15 to -2.20 dBm (model
  bench on a patched copy). signoff judges a fault on its whole row, and oip3 already misses at
  slow_hot, so CI reported that the fault could catch nothing. Fix: the planted fault moved to
  model_agreement, which holds at every corner: the Q mixer's LO taken from the hybrid's I port,
  which the model, built from the I channel, does not see.

## Output IP3 at slow_hot

- **OIP3 -3.44 dBm at slow_hot (open).** The model's ladder of input intercepts (both sources,
  slow_hot, 150 GHz) reads +12.0 dBm at bbbuf's output, +8.4 dBm at the lower pair's collectors
  and +1.6 dBm at the quads' output, so the quads set it, at the 127 mV of LO that they get
  there. Attempts, each on a copy with the model at slow_hot (signoff sim), moving the quads'
  DC current by the bleeds:
  1. Bleeds 0.75 mA a side (quads 2.75 mA): conversion gain -7.09 dB, OIP3 -5.95 dBm.
  2. No bleeds (quads 3.5 mA): -9.49 dB, -7.90 dBm.
  3. Bleeds 2.0 mA (quads 1.5 mA): -3.40 dB, -1.00 dBm.
  4. Bleeds 2.5 mA (quads 1.0 mA): -2.54 dB, -2.47 dBm.
  The quads' input intercept stays between -0.3 and +2.7 dBm as their current moves, and their
  gain falls with current at this LO level, so OIP3 follows the gain. The best (-1.00 dBm) still
  misses and would move the gain, the LO feed-through and the headroom at every corner, so the
  design keeps 1.5 mA of bleed. Left: a larger LO at slow_hot (bounded by the quads' V_bc at
  fast_cold and the LO level rows) or more gain after the quads, where the RF buffer's own
  +13.5 dBm leaves room.

## Register logic

- **Bench parameters.** Icarus 13 refused the bench's packed and unpacked array parameters
  ("sorry: ... not supported yet"), so the list of select values became one flat 32-bit
  parameter.
- **Routing time.** Lowering the flow's core utilization to 25 % did not shorten detailed
  routing: one violation stayed through the stubborn-tile iterations for over 12 minutes, so the
  die stays at 40 % (302 x 302 um, 1,343 cells, about 10 minutes of CPU).

## Passive models

- **Bias currents set by the inductor model's loss resistor.** Every lumped inductor carried a
  series R for Q = 15 at 150 GHz, which DC saw too. The RF buffer's 300 pH emitter chokes put
  18.8 ohm into its emitter returns, and vb_rf's replica counted it, so the buffer's 12 mA rested
  on a model artefact (20.3 mA at tt with a drawn spiral's 1 ohm). The ground returns of bbbuf and
  the mixers (20 pH, 1.26 ohm) dropped 5.7 and 8.5 mV under the lv-NMOS tails' sources, which set
  the tails 4 % under their mirror ratio. Fix: each inductor is L in parallel with R_p, in series
  with R_dc from its planned track and via stacks (thrquad/passives.py, held to the netlists by
  tests/test_passives.py); the emitter returns' drop moved into rppd (24.8 ohm a side, so the
  replica is unchanged), the collector feed's into the 16.7 ohm feed resistor, the LO stage's
  supply route's into 1.2 ohm of rppd, and the ground returns' into 1.1 ohm of rppd each (next
  item). An operating point of the whole circuit at tt before and after moved no device current
  by more than 0.3 %; the mixer node rose 11 mV, which lowers the quads' V_bc.
  With each choke's R_dc doubled and halved the buffer's current moved -1.6 to +0.8 % (rfbuf_bias
  at tt, slow_cold and fast_cold); the LO driver's current moved under 0.02 % with its feed's
  R_dc doubled and halved (lodrv_bias, same corners).
- **Tails' common mode oscillating at 12 GHz.** With the ground returns of bbbuf and the mixers
  at their tracks' 0.15 ohm, and the tails resized to keep their currents, the whole circuit
  oscillated at fast_cold: 290 mV pk-pk of common mode at 12 GHz on bbbuf's outputs, growing
  from the start of the run, vce_max 1.864 V, LO leakage -35 dBc and 3.4 dB less gain (upconv,
  160 GHz). The 20 pH return resonates with the large tails' gate capacitance, and the old model's
  1.26 ohm had damped it. Restoring 1.26 ohm in either return alone stopped it (1.5 ns runs,
  2 mV pk-pk); the routes, vlocm and the interstage made no difference. Fix: 1.1 ohm of rppd
  (w=160u l=0.4u) in each return, the tails back at w=700u and 360u. No stability bench loads
  the tails' return; the whole circuit at every corner (upconv) is what shows it.
- **Quadrature of the hybrid lost with the parallel loss.** With R_p across each coupled
  winding, only part of a winding's current flows in its inductance, so the coupled wave turns by
  about atan(w L / R_p) in each line. The hybrid refitted for the old model read 10 to 17 degrees
  of phase error and up to 0.87 dB of amplitude error at the quads (lo_swing, tt and slow_cold),
  and the whole circuit's image rejection fell to 15.2 dB at slow_cold, 160 GHz. Fix: the
  couplers refitted by .ac into resistive and reactive loads (90 - j16 to 147 + j35 ohm a side)
  for quadrature, balance and the old input impedance, with K unchanged: 181 pH lines, end
  couplings of 9.54 and 6.97 fF and new capacitances to ground. The LO at the quads then reads
  -0.56 to +1.26 degrees and -0.18 to +0.13 dB at five corners and three frequencies (lo_swing).

## Run time

- **CI over its CPU budget (open).** The locked rows need about 50 whole-circuit transients of
  4.5 ns and 15 for flatness; with the extracted core each took 500 to 770 s of CPU under gear at
  reltol 1e-4 (upconv, tt 150 GHz and fast_cold 160 GHz, eight runs side by side), and the CI run
  of the drawn core under gear took 102 minutes on 8 cores. Attempts (upconv, signoff sim, same load):
  1. KLU: 15 % less CPU, same figures, but its operating point failed in biasloop at fast_cold
     and in rfbuf_bias at fast_hot; dropped.
  2. TMAX 0.3 ps instead of 0.2 ps with trap: no faster (602 against 567 s at fast_cold 160 GHz).
  3. Gear at reltol 2e-4: 24 % less CPU, but gear's damping moved the gain by 0.13 dB.
  4. Trap at reltol 2e-4 and 4e-4: 45 % less CPU than gear at 1e-4, gain within 0.06 dB of it
     and within 0.02 dB of each other at both points; taken (4e-4).
  The rest would need fewer whole-circuit runs than the locked rows ask, or fewer devices
  (bbbuf's 48 HBTs trade against its offset, which is already open). The CI time with trap is in
  the README (Run time).
- **One circuit state simulated twice, and a planted fault run at five corners.** The mixer bench
  ran the whole circuit with the Q tone off at every corner, the state of the model's own mix_low
  run, and the planted fault q_mixer_lo_from_i_port failed model_agreement, so signoff reran the
  whole model at the five corners. Fix: the model prints the mixer bench's figures from mix_low
  and benches/mixer.sp is gone, and the fault fails model_image_rejection (model.ir_model_db,
  tt only), which reads 44.0 dB nominal and 0.01 dB with the fault (model bench at tt, signoff
  sim, nominal and on a patched copy). At tt the mixer bench took 142 s of CPU and the model
  806 s, and the model's figures agree with the bench's within 0.6 % (ia_wanted_ma 1.782 against
  1.793 mA, its 0.2 ps step against the bench's 0.1 ps) and the headroom within 1.1 mV. From
  those tt runs the two cuts save about 12 CPU minutes (the mixer bench at five corners) and
  about 54 (four model runs of the fault), an estimate that a CI run has not yet confirmed.
- **Flatness in three transients a corner.** The flatness bench ran one whole-circuit transient
  for each tone (250 MHz, 500 MHz, 1.25 GHz), 780 to 1240 s of CPU a corner. Fix: the three
  tones are driven together, each on I and Q in quadrature, in one transient whose 4 ns window is
  coherent for all three (bins 1, 2 and 5 of 250 MHz), and each sideband is referred to its own
  tone's available power. The composite was checked against the three-run bench side by side,
  with the acceptance bars of 0.05 dB on flat_db and 0.1 dB on each gain:
  1. Each tone at a third of the specification's amplitude, so that the composite's peak is one
     tone's: within 0.013 dB at tt and fast_cold, but every gain 0.10 dB low at slow_hot (-0.097,
     -0.101 and -0.107 dB). The three gains move together, so the cause is the tone level, not an
     intermodulation product. The gain there rises with level, and the third-order change of a
     tone's gain goes with its own power plus twice each other tone's, 5/9 of a single tone's at
     a third. Dropped.
  2. Third-order products on tone bins (5 - 2 - 2 = 1, 2 + 2 + 1 = 5, 5 - 2 - 1 = 2): turning the
     500 MHz tone by 90 degrees reverses each of them against its tone, and moved the gains by at
     most 0.004 dB (slow_hot, a third of the level). In quadrature these products fall on the
     image side, and only the quadrature error brings them to the wanted bins. Products on the
     free bins stood 41 to 51 dB under the tones (tt and slow_hot, a third of the level).
  3. Each tone at 1/sqrt(5) of the amplitude, so that its third-order gain change is a single
     tone's (1 + 2 + 2 times 1/5): within 0.016 dB on each gain and 0.008 dB on flat_db at every
     corner. Taken.

  The 1.25 GHz point needs no run of its own, since its gain in the composite is within 0.013 dB
  of its own run at every corner. The table gives the gains in dB
  (three-run bench, then the composite at 1/sqrt(5)), schematic with the mixer quads and the LO
  driver core extracted. CPU is that of each corner's ngspice process, sampled every 10 s, with
  three runs side by side and other work on the machine.

  | corner | bench | 250 MHz | 500 MHz | 1.25 GHz | flat_db | CPU (s) |
  |---|---|---|---|---|---|---|
  | tt | three runs | 4.3346 | 4.3479 | 4.5152 | 0.1807 | 793 |
  | tt | composite | 4.3297 | 4.3387 | 4.5105 | 0.1808 | 260 |
  | fast_cold | three runs | 10.1614 | 10.1900 | 10.4341 | 0.2728 | 1239 |
  | fast_cold | composite | 10.1530 | 10.1870 | 10.4246 | 0.2716 | 370 |
  | slow_hot | three runs | -4.8803 | -4.8703 | -4.7726 | 0.1077 | 782 |
  | slow_hot | composite | -4.8859 | -4.8792 | -4.7855 | 0.1004 | 248 |
  | slow_cold | three runs | 2.6574 | 2.6763 | 2.8731 | 0.2156 | 891 |
  | slow_cold | composite | 2.6459 | 2.6611 | 2.8622 | 0.2163 | 281 |
  | fast_hot | three runs | 6.2583 | 6.2697 | 6.4208 | 0.1624 | 1031 |
  | fast_hot | composite | 6.2532 | 6.2613 | 6.4146 | 0.1614 | 351 |

  At a third of the level the composite read 4.3413, 4.3498 and 4.5189 dB at tt (flat_db
  0.1776), 10.1693, 10.2022 and 10.4424 dB at fast_cold (0.2731), and -4.9771, -4.9711 and
  -4.8800 dB at slow_hot (0.0971), with 265 to 367 s of CPU. The runs were `signoff sim
  signoff/thrquad.toml flatness --corner C --samples 0`, with the three-run deck of commit 647688d
  and with the composite deck at --at level=0.3333333333, level=0.4472135955 and ph2=90. The
  sources gained a third tone (a3, fbb3) and phase offsets (ph2, ph3) in
  benches/whole_circuit.inc. A 40 ps whole-circuit transient wrote the same data to the bit
  (all 1780 vectors) with the old and the new file, with a2 = a3 = 0 as in upconv, lodrive, trim
  and the model, and with a2 = 1 as in twotone.
- **Damped passives bought no CPU time; TMAX stays 0.2 ps; KLU taken in the whole circuit.**
  One upconv transient before the passive change (b) and after it (a, default solver; k, KLU),
  with `rusage all`, nine runs side by side on the same load (the extracted core, trap):

  | point | run | CPU (s) | time points | rejected | Newton iterations | gain (dB) | IR (dB) | LO (dBc) | vce_max (V) | vbc_max (V) |
  |---|---|---|---|---|---|---|---|---|---|---|
  | tt, 150 GHz | b, TMAX 0.2 ps, reltol 4e-4 | 432 | 22,509 | 0 | 78,884 | 4.515 | 48.86 | -58.79 | 1.4605 | 0.1363 |
  | tt, 150 GHz | a, TMAX 0.2 ps, reltol 4e-4 | 477 | 22,509 | 0 | 78,777 | 4.173 | 52.15 | -58.62 | 1.4271 | 0.1412 |
  | tt, 150 GHz | k, TMAX 0.2 ps, reltol 4e-4 | 406 | 22,509 | 0 | 78,775 | 4.173 | 52.15 | -58.62 | 1.4271 | 0.1412 |
  | tt, 150 GHz | reference, TMAX 0.1 ps, reltol 1e-4 | 639 | 45,008 | 0 | 139,265 | 4.214 | 51.91 | -58.60 | 1.4262 | 0.1399 |
  | fast_cold, 160 GHz | b, TMAX 0.2 ps, reltol 4e-4 | 605 | 25,096 | 2,049 | 126,814 | 10.072 | 44.66 | -59.51 | 1.5454 | 0.2942 |
  | fast_cold, 160 GHz | a, TMAX 0.2 ps, reltol 4e-4 | 590 | 22,634 | 66 | 118,143 | 9.452 | 44.43 | -59.91 | 1.5445 | 0.2904 |
  | fast_cold, 160 GHz | k, TMAX 0.2 ps, reltol 4e-4 | 536 | 22,634 | 66 | 118,143 | 9.452 | 44.43 | -59.91 | 1.5445 | 0.2904 |
  | fast_cold, 160 GHz | TMAX 0.3 ps, reltol 4e-4 | 577 | 24,758 | 6,252 | 119,087 | 9.407 | 48.92 | -58.33 | 1.5454 | 0.2911 |
  | fast_cold, 160 GHz | reference, TMAX 0.1 ps, reltol 1e-4 | 693 | 45,008 | 0 | 172,267 | 9.511 | 43.26 | -59.94 | 1.5436 | 0.2903 |

  The damping took the rejected points at fast_cold from 2,049 to 66 and the iterations by 7 %,
  but the step stays pinned at TMAX at both points and the extra resistors cost load time: 10 %
  more CPU at tt, 2.5 % less at fast_cold. The machine was loaded by other work beside the nine
  runs; an earlier batch of eight, on the circuit before the ground-return fix, took 283, 309 and
  241 s at tt for b, a and k. KLU gives the same figures to the last printed digit with 11 to 15 %
  less CPU than the default solver; it is set in benches/whole_circuit.inc only, because its
  operating point failed in biasloop and rfbuf_bias before.
  TMAX against the reference: 0.2 ps meets the bars at tt (gain -0.042 dB, IR +0.24 dB, LO
  -0.02 dB, V_ce +0.9 mV, V_bc +1.3 mV) and misses two at fast_cold, 160 GHz (gain -0.059 dB
  against 0.05, IR +1.16 dB against 0.5; LO, V_ce and V_bc within theirs). 0.3 ps misses more
  (fast_cold: gain -0.10 dB, IR +5.7 dB, LO +1.6 dB) and runs no faster there, where the error
  control rejects 6,252 points. On the circuit before the ground-return fix, against its own
  reference at tt, 0.3 ps read the gain 0.11 dB low and IR 1.3 dB high with 24 % less CPU, and
  0.4 ps ran 6,244 rejected points, no faster, with the gain 0.14 dB low and IR 5.3 dB low. TMAX stays 0.2 ps; its miss at fast_cold is in
  signoff/pending (tmax-accuracy).
- **CI still over its target after the cuts (open).** The clean-clone CI run of commit 325cb3f
  took 53 min 05 s and 393 CPU minutes on 8 cores against 45 minutes and 330 (README, Run time),
  from 72 min 49 s and 528 before the cuts above. The upconv transients alone are 189
  run-minutes. Cuts found and not taken: the trim's verify run over one tone cycle instead of the
  specification's 4 ns window (about 30 run-minutes, but its leakage figure would no longer come
  from a 4 ns window; no side-by-side run made); the model's agreement transient over one tone
  cycle (about 15 run-minutes, same reason; not run); a larger step limit (fails the accuracy
  bars above); self-heating off in bbbuf's pair (1.7 K per device, over the 1 K where it is
  switched off; not run).
- **Headroom probes as B-sources.** The MOS terms of mos_thin_voltage and mos_thick_voltage,
  first written as B-sources beside the HBT probes, added 4.7 % to the instructions of an upconv
  run (callgrind, 0.15 ns at tt, 35.05 against 33.47 G). Read in the control section from saved
  nets instead, they add 0.1 % (33.50 G), with the same figures to the printed digit at tt and
  fast_hot. The HBT probes, still B-sources, cost 5.3 % of the same run (33.47 against
  31.77 G); moving them the same way is a cut found and not taken.
