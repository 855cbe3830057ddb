Design review of thrquad
========================

The plan (architecture and budgets) was reviewed against the specification before design work:
twelve findings R1 to R12 and six minor ones. A second reading of the plan found four more cases
(S1 to S4). Building the first cut found five more (B1 to B5). The second review, after the first
cut, found nine (C1 to C9), and closing the corners and drawing the core found ten more (D1 to
D10). Building the model and the register logic found three more (E1 to E3). The third review, on
the landed model, logic and drawn core, found eleven (F1 to F11), and honest passive models found
three more (G1 to G3). The fourth review, on the design with honest passive models, found nine
(H1 to H9), and the LO level loop added three (J1 to J3). Each row names the failing case, the fix in the design, and the test or run that covers it,
with its status: which runs exist now, which figure they gave, and where the figure comes from.

Figures in a row's status come from clean-clone CI runs of ``signoff run signoff/thrquad.toml``
(``.ci/run``): the whole circuit on transistors, with the mixer quads and the LO driver extracted
from their drawn layout (``layout/core.py``) and every other block from its schematic; the
model's rows come from the model, fed by block runs of the same netlists at each corner. The
statuses of R1, C2, C3, F3, F4, F8, F9, G3 and J1 to J3 give the CI run of commit a7cf686 (the
README's Results). The others give the CI run that was current when the row was last written
and have not been refreshed since, which H4 keeps open. Figures of make targets and other runs
outside CI name their runs. Rows are the rows of ``signoff/thrquad.toml`` and its locked limits.
A figure not met stands in ``signoff/pending``.

Status words:

* **covered**: the test exists, runs in CI at the corners named, and is met.
* **open**: the test runs and misses; the row is in ``signoff/pending``.
* **later**: the test belongs to a part not built yet; it is listed in ``signoff/pending``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 25 20 25

   * - ID
     - Failing case
     - Fix
     - Test or run
     - Status
   * - R1
     - LO leakage with mismatch does not close: the buffer offset was referred to the mixer and
       not to its own 70.7 mV input; the quads' C_bc mismatch, tails and loads were not counted.
     - Twelve instances a side in the bbbuf followers and pair; the lower pair six a side at
       0.58 mA; two instances per quad transistor; the quads bled to 2.0 mA (D1, D2). Separate
       instances, never ``m=``.
     - Locked row ``lo_leakage_mismatch`` (upconv, 10 samples, 3 LO frequencies); rows
       ``bbbuf_offset`` (sigma of 10 samples) and ``quad_leak_mismatch`` (quad_leak, balanced
       tails, 10 samples); ``make leakterms``.
     - ``lo_leakage_mismatch`` **open**: -19.62 dBc worst (tt, 160 GHz, sample 10), 27 of 30
       values under -20 dBc; with the same samples it also fails at slow_hot, 160 GHz, and the
       other corners are not run with mismatch. ``quad_leak_mismatch`` **covered**: 0.0220 mean
       of 10 samples (row 0.025).
       ``bbbuf_offset`` **open**: 2.05 mV sigma against the 1.7 mV allocation.
   * - R2
     - OIP3 below 0 dBm at the lowest-gain corner.
     - The lower pair at 3.5 mA a side with R_E 200 ohm (S4); the RF buffer's own OIP3 at least
       +13 dBm (a common-base cascode, D7).
     - Model row ``oip3``; rows ``chain_iip3`` and ``rfbuf_oip3`` (tt and slow_hot).
     - ``rfbuf_oip3`` **covered**: +13.5 dBm at slow_hot, +15.4 at tt (two tones at the wanted current; see D10). ``chain_iip3`` **open**: +8.70 dBm at slow_hot, +10.09 at tt.
       Model row ``oip3`` **open**: -3.44 dBm at slow_hot, +4.15 to +13.4 dBm at the other
       corners ("The model at each corner" below). The quads set it (E3). The two-tone check of
       R2 (``make twotone``, whole circuit on transistors, slow_hot, 150 GHz) reads -3.60 and
       -3.47 dBm at 0.25 and 0.5 of the specification's tone, IM3 slope 3.0, against the
       model's -3.44 dBm: the model's a3 **passes** this check.
   * - R3
     - The voltage stack used nominal V_be and resistors and left out fast_cold.
     - vlocm = vcc - 0.1 V; bbbuf's output common mode from a V_be/R tail current; level shift
       after the followers.
     - Locked rows ``vbc_max`` and ``vce_max`` (every HBT, upconv, over the window). Rows
       ``bbbuf_vbc``, ``lower_pair_vbc``, ``bbbuf_tail_vds``, ``lower_pair_tail_vds`` and
       ``quad_vbc`` over the tone cycle (read by the model from its run with the Q tone off). ``make iref``.
     - Locked rows **covered**: ``vce_max`` 1.570 V worst (fast_hot, 160 GHz), ``vbc_max`` 0.290 V worst (fast_cold, 160 GHz). The project's 0.2 V
       targets: ``lower_pair_vbc`` 0.156 V, tails 0.311 V (lower pair, slow_cold) and 0.424 V (bbbuf) met, ``quad_vbc`` 0.192 V (fast_cold) met since the passive models; ``bbbuf_vbc`` 0.208 V (slow_hot) **open**. ``make iref``: see D9.
   * - R4
     - The LO cannot reach 250 mV pk diff at the quads.
     - A shunt inductor to vlocm at each quad base; target 150 mV (120 to 200).
     - Rows ``lo_swing_i``, ``lo_swing_q``, ``lo_quadrature_phase``,
       ``lo_quadrature_amplitude`` (lo_swing, 140/150/160 GHz, five corners).
     - Quadrature **covered**: phase error -0.02 to +2.05 degrees, amplitude error -0.19 to +0.19 dB. Level **open**: 110.0 to 210.4 mV (slow_hot 160 GHz to fast_cold 160 GHz), 7 of 30 points outside 120 to 200 mV (C2).
   * - R5
     - The tail-less stages drift -32 % to +19 % over corners when biased by diode references.
     - Beta-helper lines from replicas at equal current density (B1); their loops stabilised
       (C4).
     - Rows ``bias_copy_lo``, ``lodrv_current``, ``rfbuf_current``, ``rfbuf_current_driven``;
       locked row ``bias_loop_stability``.
     - **covered**: vb_lo copy 1.234 to 1.306 mA, LO driver 9.85 to 10.95 mA, RF buffer 11.79 to 12.17 mA at rest and 11.80 to 12.18 mA driven; loop margin 64.4 to 72.4 degrees.
   * - R6
     - The stability bench would pass falsely with no inductance in the decoupling.
     - Estimated series L and R in every decoupling branch and ground return; one shared
       cascode-base node with a resistive common-mode path.
     - Locked row ``rfbuf_mu`` (rfmu); row ``lodrv_mu`` (lomu), both over 1 to 400 GHz with a 0
       to 60 pH sweep of decoupling and ground-return inductance.
     - **covered**: ``rfbuf_mu`` 1.067 worst (fast_cold); ``lodrv_mu`` 1.0004 worst.
   * - R7
     - The LO driver's upper cascode reaches 1.63 to 1.66 V at slow_cold.
     - vcas = vcc/2 + V_be; the driver's cascode bases lifted 0.15 V by a local divider (D6).
     - Row ``lodrv_cascode_vce`` (project target 1.5 V); locked row ``vce_max``.
     - Locked row **covered**. ``lodrv_cascode_vce`` **open**: 1.570 V at slow_cold, 4 of 5 corners over 1.5 V.
   * - R8
     - The spur budget is ambiguous by 6 dB and has no margin.
     - S is defined on the complex gain (S2), with the target S <= 0.6 /V.
     - Model rows ``spur_sideband`` and ``spur_lo``; a unit test of the spur formula.
     - **covered**: ``spur_sideband`` -51.1 dBc worst (slow_hot, S = 0.57 /V on the complex
       gain), ``spur_lo`` -70.8 dBc worst. ``tests/test_model.py`` checks the formula on
       synthetic AM, PM and mixed signals of known depth (both sidebands within 0.05 dB of
       1/2 abs(S) V_r), which catches the power-gain reading's factor of 2.
   * - R9
     - CI time is over budget.
     - Trim in one session per sample with two short runs; faults on short rows; only the RF
       port, the supply and the probes saved; trap integration (C5).
     - The CPU time of one upconv run and of the clean-clone CI run (README, Run time).
     - **open**: 393 CPU minutes and 53 min 05 s on 8 cores (commit 325cb3f; 528 and 72 min 49 s before the cuts of F6), against the target of 330 and 45 (C5).
   * - R10
     - The window sits on thermal and bias transients.
     - Upconv prints drift_db and lo_drift_db; the tones start on an envelope (C9).
     - Both printed by every upconv run.
     - **covered**: drift_db -0.018 to -0.003 dB, lo_drift_db -3.6 to +2.0 dB on a -57 to -61 dBc LO (nominal runs) and -0.07 to +0.08 dB in the mismatch samples.
   * - R11
     - Flatness fails at the slow corners (4 GHz output pole).
     - bbbuf output pole at least 5 GHz; its level-shift divider compensated (C9).
     - Locked row ``gain_flatness`` (five corners); rows ``bbbuf_pole``, ``bbbuf_droop``.
     - **covered**: 0.11 to 0.27 dB over the corners; bbbuf f3db 5.37 GHz worst (slow_hot), droop 0.09 to 0.28 dB.
   * - R12
     - The grounded-emitter LO driver rectifies, adding about 8 mA.
     - Emitter degeneration; the current counted with the LO applied.
     - Row ``lodrv_rectification``; locked row ``supply_current``.
     - **covered**: ratio 1.028 to 1.098; supply current 48.8 mA at tt (45.4 to 52.7 mA over the corners).

Minor findings of the first review
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Finding
     - Fix
     - Test or run, status
   * - Image-rejection arithmetic (0.5 dB and 5 degrees give 25.6 dB)
     - Systematic targets of 0.3 dB and 3 degrees.
     - Rows ``lo_quadrature_*``; locked rows ``image_rejection`` and
       ``image_rejection_mismatch`` (covered).
   * - One gate line for the lv and hv tails
     - Separate lines vbn_lv (V_be/R) and vbn_hv (IREF).
     - bias bench (covered).
   * - IREF absent stalls every HBT
     - The bias bench runs IREF at 80 and 120 uA, not at zero.
     - Row ``bias_iref_range`` (covered).
   * - An interdigitated LO driver lengthens its nets
     - Two mirrored compact halves.
     - layout/core.py draws lodrv so; signoff/lodrv.toml (covered).
   * - Capacitance-only extraction leaves out 15 to 20 pH on the core's longer nets
     - The level above keeps an estimated series L on each port net of a drawn cell.
     - mixer.sp (17.5 pH on LO and tail nets, 25 pH on the outputs) and lostage.sp (covered).
   * - OIP3 +5 dBm (stretch) is not reached by the plan's numbers
     - Stays a stretch row.
     - Model: +6.55 dBm at tt, missed at slow_cold (+4.15) and slow_hot (-3.44); printed only.

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - ID
     - Case
     - What was run, and the fix
     - Status
   * - S1
     - The OIP3 model leaves out the quads' compression.
     - The model takes a1 and a3 of the front from the wanted sideband of the whole circuit with
       the Q tone off (the mixer bench's setup, the LO chain's own level) at half the tone and
       the tone, at each corner, and reads them node by node.
     - **covered**: the quads' compression is in the model and sets its OIP3 (E3).
   * - S2
     - The spur figure counts supply-induced amplitude modulation only.
     - S is d ln G / d vcc of the complex gain of the whole circuit with the Q tone off (LO
       driver and hybrid included), with the pin and the bias lines where the 70 MHz ripple's
       real and imaginary parts put them (E2).
     - **covered**: S = 0.27 to 0.57 /V (fast_cold to slow_hot).
   * - S3
     - One instance per quad transistor runs above the card's 3 mA.
     - Two instances per quad transistor; row ``quad_peak_current``.
     - **covered**: 1.19 to 2.19 mA.
   * - S4
     - The planned lower pair gives about +8 dBm IIP3, not +12.
     - mixer_iip3: see "Mixer linearity" in doc/failures.md for the attempts.
     - **open**: ``chain_iip3`` +8.70 dBm at slow_hot, +10.09 at tt.

Findings from building the first cut
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - ID
     - Case
     - Fix
     - Test or run, status
   * - B1
     - A 1:10 copy of a beta-helper reference misses by V_T ln 10.
     - 1:1 replica for the LO driver, 1:2 for the RF buffer.
     - Rows ``bias_copy_lo``, ``lodrv_current``, ``rfbuf_current`` (covered).
   * - B2
     - The plan's vcas buffer needs its base above vcc.
     - vcas straight from the divider, decoupled at each cascode.
     - bias bench; rows ``lodrv_cascode_vce`` and ``rfbuf_vce``.
   * - B3
     - The bias cell's internal devices broke the card (V_ce 1.65 V, V_bc 0.25 V).
     - A collector resistor under each reference; an NMOS follower in the V_be/R generator.
     - Locked rows ``vce_max`` and ``vbc_max`` probe every HBT, bias included (covered).
   * - B4
     - The LO level at the quads follows the driver's f_T over corners.
     - Became C2.
     - Rows ``lo_swing_*``, **open**.
   * - B5
     - The RF buffer's V_ce reached 1.55 V at fast_cold with its 200 ohm load.
     - The common-base cascode buffer (D7).
     - Row ``rfbuf_vce``: 1.297 V worst (fast_hot), **covered**.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 40 30

   * - ID
     - Failing case
     - Fix, and the runs that cover it
     - Status
   * - C1
     - Conversion gain spreads 30 dB over corners (-19.1 dB at slow_hot 160 GHz, +10.8 dB at
       fast_cold 140 GHz).
     - ``make gains`` splits the gain into block shares at five corners and three frequencies
       (table below). The RF buffer became a common-base cascode whose current gain is alpha,
       not f_T/f (D7); the interstage, coupling and balun were fitted over the 15 points; the
       LO chain as in C2. Locked row ``conv_gain`` on the extracted core.
     - Locked row **covered**: -7.93 dB (slow_hot, 160 GHz) to +10.43 dB (fast_cold, 150 GHz); +4.52 dB at tt, 150 GHz. Targets of the plan: >= -6 dB at slow_hot 150 GHz
       (-4.77 dB, met), >= -9 dB worst (-7.93 dB, met), <= +6 dB best (+10.43 dB, missed: the fast
       corners keep 6 to 10 dB more than tt).
   * - C2
     - No mechanism holds the LO level (110 to 322 mV).
     - An output pair switching a 2 mA tail from cutoff, its C_bc not neutralized, driver chokes
       tuned above the band at the slow corners, a fixed real part at the quad port, the mixer's
       LO port matched to the hybrid (doc/failures.md, LO level over corners, four attempts).
       Rows ``lo_swing_i/q`` (five corners, three frequencies), ``lo_level_low_drive``,
       ``lo_level_high_drive``, ``lo_swing_low_drive``, ``lo_drive_low``, ``lo_drive_high``.
     - **open**: the level loop (cells/lolevel.sp, F8 and F9) holds 114.7 to 184.8 mV over the
       corners and the band against the tightened 140 to 190 mV (112.8 to 199.4 mV before it), 4
       of 15 points under, at slow_hot and at slow_cold 160 GHz, where the loop sits at its
       ceiling; -6 dBm of LO gives -1.21 dB of level and -1.03 dB of gain at tt (-1.98 and -1.66
       dB before), 67.5 to 84.4 mV at slow_hot; ``lo_level_high_drive`` +0.23 dB and
       ``lo_drive_high`` +0.19 dB, met.
   * - C3
     - LO leakage with mismatch misses (8 of 30 samples above -20 dBc).
     - Each term alone at tt, 10 samples (``make leakterms``, table below). The quads' DC
       current, not their C_bc, led (D1): bleeds carry 1.5 mA of each lower-pair tail. The lower
       pair's R_E doubled its V_be mismatch (D2): six devices a side. No quad instances added.
     - ``lo_leakage_mismatch`` **open** (R1); ``image_rejection_mismatch`` **covered**: 21.9 dB
       worst (tt, 160 GHz, sample 5). ``bbbuf_offset`` **open** (R1).
   * - C4
     - The beta-helper loops had no stability shown.
     - biasloop: Tian's two injections at the break of each line, loaded by its stage's bases
       and decoupling; 1.2 pF of compensation and a 200 uA helper sink (D4).
     - Locked row ``bias_loop_stability`` **covered**: 64.4 to 72.4 degrees (fast_hot worst).
   * - C5
     - CI would not land on a 2-core machine (264 CPU minutes before the core).
     - Trap integration at reltol 4e-4, which gave the same gain as gear at 1e-4 within
       0.06 dB with 45 % less CPU (tt 150 GHz and fast_cold 160 GHz, ``signoff sim``, extracted
       core); KLU dropped (D5); a shorter settle (C9). The CPU time of one transient is in the
       README.
     - **open**: 393 CPU minutes and 53 min 05 s on 8 cores (commit 325cb3f; 528 and 72 min 49 s before the cuts of F6), against the target of 330 and 45. The locked rows need about 50 whole-circuit transients of 4.5 ns and
       15 for flatness.
   * - C6
     - The register read-back select is undefined for most values.
     - The decoding rules of the plan in ``rtl/reg_file.sv``; ``regs`` (Icarus): every value
       0 to 255 into registers 1 to 31, read back through regs[1] and regs[0] and on the parallel
       outputs; select values 0x00, 0x20, 0x40 and 0xFF; reads and writes at 0, 31, 32, 127 and
       every address from 32 to 127; ss_n raised after 1 to 15 bits; SCK at 50 kHz and clk/8.
     - **covered**: 32,110 checks, 0 failures; ``regs_reset`` 0 unknown outputs; the planted
       address fault (one bit short) gives 147 failures.
   * - C7
     - The drawn cells' configurations had no locked corners.
     - signoff/mixquad.toml and signoff/lodrv.toml include the locked mixquad.limits.toml and
       lodrv.limits.toml, each with one row of its own (``quad_commutation``,
       ``lodrv_output_current``) on the extracted netlist at the five corners.
     - **covered**: SIGNOFF PASS for both; quad_commutation 0.521 worst (slow_hot), lodrv_output_current 1.194 mA worst (slow_hot).
   * - C8
     - The lower pair's tails were judged at the operating point only.
     - The model's run of the whole circuit with the Q tone off (the mixer bench's setup until the
       third review) takes tail V_ds and V_bc of the buffers and the lower pair over the tone
       cycle; it reads ``mixer_wanted_current`` from the route inductor currents at the level the
       LO chain gives at each corner.
     - Tails **covered**: lower pair 0.311 V, bbbuf 0.424 V (slow_cold), V_bc as R3. ``mixer_wanted_current`` **open**: 0.872 mA at slow_hot (row 0.9 mA), where the quads see 127 mV of LO (model).
   * - C9
     - The LO leakage figure was not settled (-33.6 to -44.3 dBc after 1 to 4 ns).
     - The tones rise on a 0.3 ns raised-cosine envelope; bbbuf's speed-up capacitor is 0.94 pF
       (0.75 pF asked, plus the pair's input); upconv prints lo_drift_db; the settle is 0.5 ns.
     - **covered**: at tt, 150 GHz, lo_dbc -58.79 and -58.71 dBc (0.08 dB apart; gain 4.515 and 4.507 dB) after 0.5 and 2.5 ns of settle
       (``signoff sim``, extracted core, trap at reltol 4e-4).

Findings from closing the corners and drawing the core
------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 35 25

   * - ID
     - Case
     - Fix
     - Test or run, status
   * - D1
     - The quads leaked through their DC current, not their C_bc: 0.074 of the wanted sideband
       rms at 130 mV of LO with balanced 3.5 mA tails, nearly the same at 200 mV.
     - Bleeds from vcc carry 1.5 mA of each lower-pair tail; the quads run 2.0 mA.
     - ``quad_leak_mismatch`` and ``make leakterms`` (covered).
   * - D2
     - The lower pair's 28 ohm emitter resistance doubled its V_be mismatch (3.6 mV sigma).
     - Six devices a side at 0.58 mA.
     - leak_dc bench (``make leakterms``).
   * - D3
     - The drawn quad's tail and output tracks, run side by side, cost 12 dB at tt.
     - Tails joined locally and crossing once at right angles; outputs on opposite edges:
       0.60 fF between the tails, 0.34 fF across the outputs.
     - signoff/mixquad.toml and the whole circuit on the extracted quad (covered).
   * - D4
     - The vb_lo loop had 41 degrees at fast_hot, and its loop gain is negative below 30 MHz,
       where the reference's self-heating turns its sign.
     - 1.2 pF of compensation, a 200 uA helper sink; the margin read at the crossover.
     - biasloop (covered).
   * - D5
     - KLU's operating point failed in biasloop at fast_cold and in rfbuf_bias at fast_hot.
     - The default solver.
     - Every bench at five corners.
   * - D6
     - The drawn driver's extraction raised its cascode's V_ce to 1.75 V at fast_cold.
     - Damped driver chokes, the cascode bases lifted locally.
     - Locked ``vce_max`` (covered); ``lodrv_cascode_vce`` (open).
   * - D7
     - A common-emitter RF buffer follows f_T (9.7 to 11 dB of spread).
     - A common-base cascode; the interstage bench's stand-in matches the mixers' collectors.
     - rfbuf_gain (covered).
   * - D8
     - Damping the driver tank made its feed oscillate in common mode (mu -0.94 at fast_cold).
     - 20 ohm in series with the feed's decoupling, 40 ohm in the cascode decoupling.
     - lomu (covered).
   * - D9
     - With IREF 20 % high at slow_cold the LO output pair's tail rises with it: vce_max
       1.712 V, vbc_max 0.345 V.
     - Not mended.
     - ``make iref`` (listed: ``iref-headroom``).
   * - D10
     - rfbuf_gain read the RF buffer's OIP3 from two 0.25 mA pk tones, where its IM3 sits in a dip:
       +20.1 dBm at slow_hot with gear at 1e-4, +15.5 with trap at 4e-4. From 0.25 to 0.45 mA pk
       the IM3 rose 5.6 dB per dB of drive, from 0.45 to 0.75 mA 3.6.
     - Two tones of 0.45 mA pk, whose peak is the 0.9 mA wanted current: +13.5 dBm at slow_hot
       and +15.4 at tt (gear), within 0.4 and 1.2 dB of trap; the deck keeps gear.
     - ``rfbuf_oip3`` (covered, 0.5 dB of margin at slow_hot).

Block shares of the conversion gain
-----------------------------------

``make gains`` (``thrquad/gains.py``; the mixer bench and rfbuf_gain through ``signoff sim``,
schematic blocks with the extracted core, the configuration's trap integration), run before the
passive models of the third review and not rerun since; the whole circuit's own figures are in the
README. G_bb is bbbuf's
tone at the lower-pair bases over the source's open-circuit tone; G_mix the I mixer's
wanted-sideband current over that drive, with the LO chain's own level at the quads (LO, pk
differential); Z_t the interstage, RF buffer and balun from the quads' output ports to the RF
port. CG is their product; it leaves out the quads' port wiring, which both benches read through,
so it runs 0.9 to 5.1 dB above the whole circuit (upconv, last column, from the CI run).

.. list-table::
   :header-rows: 1

   * - corner
     - LO, GHz
     - LO at quads, mV
     - G_bb, dB
     - G_mix, dB(S)
     - Z_t, dB(ohm)
     - CG, dB
     - upconv, dB
   * - tt
     - 140
     - 150
     - 5.50
     - -43.07
     - 39.74
     - 8.20
     - 4.39
   * - tt
     - 150
     - 171
     - 5.50
     - -43.44
     - 39.19
     - 7.27
     - 4.52
   * - tt
     - 160
     - 161
     - 5.50
     - -45.38
     - 37.90
     - 4.04
     - 2.66
   * - slow_cold
     - 140
     - 147
     - 6.21
     - -43.91
     - 38.13
     - 6.45
     - 3.56
   * - slow_cold
     - 150
     - 160
     - 6.21
     - -44.74
     - 37.17
     - 4.66
     - 2.87
   * - slow_cold
     - 160
     - 146
     - 6.21
     - -46.56
     - 35.69
     - 1.36
     - 0.50
   * - slow_hot
     - 140
     - 121
     - 5.34
     - -48.60
     - 36.24
     - -1.00
     - -3.39
   * - slow_hot
     - 150
     - 127
     - 5.34
     - -49.58
     - 34.93
     - -3.29
     - -4.77
   * - slow_hot
     - 160
     - 111
     - 5.34
     - -51.60
     - 33.20
     - -7.04
     - -7.93
   * - fast_cold
     - 140
     - 164
     - 5.51
     - -39.38
     - 41.90
     - 14.05
     - 8.98
   * - fast_cold
     - 150
     - 203
     - 5.51
     - -38.82
     - 42.39
     - 15.10
     - 10.43
   * - fast_cold
     - 160
     - 209
     - 5.51
     - -40.12
     - 41.74
     - 13.15
     - 10.07
   * - fast_hot
     - 140
     - 151
     - 4.78
     - -41.97
     - 41.10
     - 9.93
     - 5.30
   * - fast_hot
     - 150
     - 182
     - 4.78
     - -41.57
     - 41.19
     - 10.42
     - 6.42
   * - fast_hot
     - 160
     - 182
     - 4.78
     - -43.18
     - 40.26
     - 7.88
     - 5.44

From tt to slow_hot at 150 GHz the shares lose 10.6 dB: 0.2 dB in bbbuf, 6.1 dB in the mixer (its
LO falls from 171 to 127 mV) and 4.3 dB in the interstage and RF buffer. At fast_cold, 150 GHz,
the shares gain 7.8 dB over tt (the whole circuit 5.9 dB), 4.6 dB of it in the mixer and 3.2 dB
in the buffer; that is the spread over the plan's +6 dB best-case target (``gain-spread-best`` in ``signoff/pending``).

LO leakage terms at tt
----------------------

``make leakterms`` (10 samples, schematic blocks with the extracted quad, gear at reltol 1e-4
before the change to trap and before the passive models; not rerun), each term alone as a
fraction of the wanted sideband per axis, beside the budget of the plan:

.. list-table::
   :header-rows: 1

   * - term
     - measured
     - budget
   * - bbbuf offset
     - 0.032
     - 0.022
   * - lower pair and tails
     - 0.0145
     - 0.008
   * - quads, 130 mV of LO
     - 0.0199
     - 0.020
   * - quads, 200 mV of LO
     - 0.0138
     - 0.020

The whole circuit misses ``lo_leakage_mismatch`` on the present draw (-19.62 dBc worst, tt,
160 GHz, sample 10) and met it on an earlier one (-20.54 dBc), because the terms add with random
phases; the buffer term is the largest and is open (``bbbuf_offset``).

The model at each corner
------------------------

The model bench (``python3 -m thrquad.model``, ``signoff sim`` at each corner, the same netlists as
the CI run: schematic blocks with the extracted core, trap integration at reltol 4e-4). The table
below predates the passive models of the third review; the datasheet (Model) gives the model's
figures from the CI run of commit a7cf686. Its
conversion gain is built from the block runs and compared with the whole circuit's upconv
transient, which the bench runs itself. The input intercepts are referred to both sources and
read at each node of the front: bbbuf's output, the lower pair's collectors and the quads'
output. OIP3 cascades the front's intercept with the RF buffer's own (rfbuf_gain), and S is the
complex supply sensitivity at 70 MHz referred to the pin.

.. list-table::
   :header-rows: 1

   * - corner
     - upconv CG, dB
     - model CG, dB
     - error, dB
     - IIP3 at bbbuf, dBm
     - at lower pair, dBm
     - at quads, dBm
     - RF buffer OIP3, dBm
     - OIP3, dBm
     - abs(S), 1/V
     - spur_sb, dBc
     - spur_lo, dBc
   * - tt
     - +4.52
     - +4.56
     - 0.05
     - +14.6
     - +10.0
     - +2.6
     - +15.4
     - +6.55
     - 0.42
     - -53.7
     - -73.5
   * - slow_cold
     - +2.87
     - +2.94
     - 0.07
     - +12.7
     - +9.3
     - +1.8
     - +15.5
     - +4.15
     - 0.47
     - -52.7
     - -72.5
   * - slow_hot
     - -4.77
     - -4.71
     - 0.06
     - +12.0
     - +8.4
     - +1.6
     - +13.5
     - -3.44
     - 0.57
     - -51.1
     - -70.8
   * - fast_cold
     - +10.43
     - +10.58
     - 0.15
     - +16.7
     - +11.8
     - +3.5
     - +17.0
     - +12.72
     - 0.27
     - -57.6
     - -77.0
   * - fast_hot
     - +6.42
     - +6.50
     - 0.08
     - +15.7
     - +10.4
     - +4.2
     - +15.2
     - +9.76
     - 0.37
     - -54.7
     - -74.4

The quads take the front's intercept down by 6 to 8 dB at every corner, and at slow_hot, where
they get 127 mV of LO, to +1.6 dBm (E3). The noise floor printed by the bench is an estimate from
.noise of bbbuf and the lower pair alone, -162.5 to -146.9 dBm/Hz at the RF port (slow_hot to
fast_cold), and leaves out the quads, the LO chain and the RF buffer.

Findings from building the model and the register logic
--------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - ID
     - Case
     - What was run, and the fix
     - Status
   * - E1
     - The product of the block shares (``make gains``) runs 0.9 to 5.1 dB over the whole
       circuit: rfbuf_gain's test current enters beside quads that do not switch.
     - The model takes the mixer node's wanted voltage from the whole circuit with the Q tone off
       and the RF path's transfer from that node by .ac.
     - **covered**: ``model_agreement`` 0.05 to 0.15 dB.
   * - E2
     - Three bias lines carry 2 to 4 times their DC share of the supply ripple at 70 MHz (vb_lo
       0.057 V/V against 0.013 at tt), so a supply step at DC understates S.
     - .ac of the whole circuit fed through 1 ohm gives each line's 70 MHz ripple; two
       quasi-static runs put the pin and every line there, the beta-helper lines through their
       loops' reference collectors (doc/failures.md, Model).
     - **covered**: ``spur_sideband`` -51.1 dBc worst.
   * - E3
     - OIP3 at slow_hot: the quads' intercept, not the chain's, limits it.
     - Four attempts on the quads' DC current (doc/failures.md, Output IP3 at slow_hot), best
       -1.00 dBm with 2.0 mA bleeds, not taken.
     - **open**: ``oip3`` -3.44 dBm at slow_hot (the two-tone check agrees, R2).

Findings of the third review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - ID
     - Case
     - What was run, and the fix
     - Status
   * - F1
     - The RF buffer's 12 mA rested on the 18.8 ohm series R of its 300 pH emitter chokes'
       Q = 15 model, which vb_rf's replica counted (20.3 mA at tt with a drawn spiral's 1 ohm).
     - Every inductor is L in parallel with R_p, in series with R_dc from its planned track and
       via stacks (``thrquad/passives.py``, ``tests/test_passives.py``). The emitter returns'
       drop is 24.8 ohm of rppd a side, the chokes' R_dc 0.62 ohm. rfbuf_bias with every choke's
       R_dc doubled and halved: -1.4 and +0.7 % at tt, -1.6 and +0.8 % at fast_cold, -1.2 and
       +0.6 % at slow_cold. The LO driver's current moved under 0.02 % with its feed's R_dc doubled
       and halved (lodrv_bias, same corners).
     - **covered**: ``rfbuf_current`` 11.53 to 12.46 mA, ``rfbuf_current_driven`` 11.54 to 12.46 mA
       (five corners); 11.07 and 13.10 mA at the crossed passive corners (``make crossings``).
   * - F2
     - The series R of the same model left every small inductance undamped in the THz range.
     - R_p gives each inductor Q = 15 at 150 GHz and 2.3 to 4.8 at 1 THz. One upconv transient
       before and after, side by side (doc/failures.md, Run time): the step stays pinned at
       TMAX = 0.2 ps with the same Newton iterations, so the damping bought no CPU time.
     - **covered** for the model; the run time is F6.
   * - F3
     - The quads' current is not the lever for OIP3 at slow_hot.
     - The LO level held by a loop (F8); at slow_hot it sits at its ceiling, which raised the LO
       there from 127 to 133 mV (model). Gain where the devices are slow is the next issue.
     - **open**: ``oip3`` -2.16 dBm at slow_hot (model; -3.11 dBm before the loop);
       ``mixer_wanted_current`` now met (0.905 mA at slow_hot).
   * - F4
     - IREF +20 % takes the LO output pair past BVceo (vce_max 1.712 V at slow_cold).
     - The loop sets the pair's tail from a PTAT ceiling and its base divider from a V_be/R line,
       so IREF moves neither. Rows ``vce_max_iref`` and ``vbc_max_iref`` (upconv, 150 GHz, 80 and
       120 uA, slow_cold and fast_cold, over the whole transient) run in CI.
     - ``vce_max_iref`` **covered** (1.560 V). ``vbc_max_iref`` **open**: 0.353 V at slow_cold
       with 120 uA, in the LO stage, whose driver's vb_lo copy follows IREF, and 0.329 V in the
       bias cell's references (per-block probes, upconv at slow_cold with 120 uA, outside CI, on
       the circuit of a7cf686).
   * - F5
     - The quads clip 3.7 dB above the specification's tone; no bench drives more.
     - A compression curve as a make target (later issue).
     - **later**: ``peak-handling`` in ``signoff/pending``.
   * - F6
     - CI ran 73 minutes and 528 CPU minutes on 8 cores.
     - The mixer bench's rows come from the model's own run with the Q tone off; the model's
       planted fault fails ``model_image_rejection`` at tt alone; flatness drives its three
       tones in one transient; KLU in the whole-circuit decks; ``make demo`` from a fresh clone
       runs beside the check. TMAX chosen against a reference at 0.1 ps and reltol 1e-4 (stays
       0.2 ps). Table by bench in the README.
     - **open**: 53 min 05 s and 393 CPU minutes (commit 325cb3f) against 45 minutes and 330;
       upconv 189.0, trim 52.3, model 42.8, flatness 24.7 run-minutes (``ci-time``).
   * - F7
     - The OIP3 plan could not close within its own gain ceiling: the gain spread over the
       corners must shrink.
     - Next issue.
     - **open**: ``gain-spread-best`` in ``signoff/pending``.
   * - F8
     - A level loop's range and start-up.
     - A loop, chosen on the plant's numbers (LO level: a loop, not an open-loop tail). Its tail
       runs between a floor of 0.3 and a PTAT ceiling; with no LO it rests at the ceiling, which
       the output pair's V_ce and V_bc at the cold corners set while it settles (2.2 mA at
       slow_cold, 2.9 mA at fast_cold); the ceiling is the clamp on the pair's swing. The PTAT
       cell cannot rest at zero current (5 uA pulled through its PMOS diode); its operating point
       is on the PTAT branch at the five corners (46.9 to 71.5 mV across R_p). ``vce_max`` and
       ``vbc_max`` are judged over the whole upconv transient, settle included.
     - **covered** for the headroom (1.572 and 0.290 V); the range is **open** at slow_hot
       (``lo_swing_i/q``, J1).
   * - F9
     - A level loop's stability cannot be shown by .ac.
     - Bench ``lostep``: after settling, a 1 dB LO step (up from -6 dBm, down from +3 dBm) and a
       set-point step of about 0.2 dB, read cycle by cycle at the quads (``thrquad/stepresp.py``,
       tested on envelopes of known overshoot). The model's spur rows take the loop's response
       to the supply from its quasi-static whole-circuit runs at the moved supply, which the
       loop follows within its settle.
     - **covered**: ``lo_loop_step`` 0.121 worst (fast_cold, +3 dBm), ``lo_loop_setpoint_step``
       0.124 worst (slow_hot, +3 dBm), five corners. Where the loop sits at its ceiling
       (slow_hot, -6 dBm) or floor (fast_hot, +3 dBm) it does not follow its set point, and the
       bench prints the step's move beside the figure.
   * - F10
     - CI cannot fit a 2-core machine.
     - CI is budgeted for the 8-core machine; each transient's CPU time is recorded.
     - **open**: about 3.3 hours on 2 cores (``ci-time``).
   * - F11
     - Peak handling as a gate would break LO leakage with mismatch.
     - Recorded, not gated, once built (F5).
     - **later**: ``peak-handling``.
   * - G1
     - With the damping R gone from the 20 pH ground returns of bbbuf and the mixers, the tails'
       common mode oscillated at 12 GHz at fast_cold (the return against the tails' gate
       capacitance): 290 mV pk-pk on bbbuf's outputs, vce_max 1.864 V, LO leakage -35 dBc.
       None of the stability benches loads the tails' return.
     - 1.1 ohm of rppd in each return (doc/failures.md, Passive models). The whole circuit at
       every corner (upconv) shows it.
     - **covered**: ``vce_max`` and ``lo_leakage`` at every corner.
   * - G2
     - The parallel loss turned the hybrid's quadrature by 10 to 17 degrees.
     - Couplers refitted with K unchanged.
     - **covered**: ``lo_quadrature_phase`` -0.58 to +1.27 degrees, ``lo_quadrature_amplitude``
       -0.18 to +0.14 dB, ``image_rejection`` 37.2 to 61.4 dB.
   * - G3
     - The passive models' new rppd instances shift ngspice's mismatch draws of the devices after
       them, so the whole circuit's 10 samples are a new draw: LO leakage -17.39 dBc at sample 8
       (4 of 30 over -20 dBc), met at -20.54 dBc on the earlier draw.
     - The same deck with the three new resistors ideal reads -20.45 dBc at sample 8, 160 GHz:
       the design moved it by 0.09 dB, the draw by 3 dB. The margin belonged to one draw; the
       leakage budget (bbbuf's offset first) is the next work.
     - **open**: ``lo_leakage_mismatch`` -19.62 dBc (tt, 160 GHz, sample 10) on the present
       draw (R1).

LO level: a loop, not an open-loop tail
---------------------------------------

The choice was made on lo_swing runs of the LO chain before the loop (the previous drawing's
extracted core, 150 GHz unless named), with the output pair's tail set from 1 to 4 mA by the
width of its fingers in the extracted netlist:

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Case
     - 1 mA
     - 2 mA
     - 3 mA
     - 4 mA
   * - tt, 0 dBm
     - 98.8 mV
     - 164.6
     - 224.3
     - 274.2
   * - fast_cold, 160 GHz, 0 dBm
     - 119.8
     - 199.4
     - 277.4
     - 344.3
   * - slow_hot, 160 GHz, 0 dBm
     - 75.1
     - 112.8
     - 135.5
     - 147.3
   * - slow_hot, -6 dBm
     - 57.1
     - 79.1
     - 89.8
     - 95.5

Holding 165 mV asks about 1.6 mA at fast_cold and 1.9 mA at fast_hot, but 3.4 mA or more at
slow_hot: the same temperature asks twice the current at the slow process, which no reference
that ignores IREF (V_be/R, PTAT, or a mix) gives, since both fall or rise with temperature
alone. The drive adds its own spread (-2.0 dB at tt and -3.9 dB at slow_hot with -6 dBm at
2 mA), which only more tail at low drive can take back. An open-loop tail would therefore have to
be set by the corner and by the drive at once; a loop on the quads' level reads both. The same
runs showed the limits that any mechanism meets: at slow_hot the pair's level saturates near
150 mV (0 dBm, 160 GHz) and 95 mV (-6 dBm), and the pair's V_ce with 3 mA reached 1.64 V at
slow_cold and its V_bc with 4 mA 0.34 V at fast_cold (lodrv_bias), which set the loop's ceiling.

Findings of the fourth review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - ID
     - Case
     - What was run, and the fix
     - Status
   * - H1
     - LO leakage with mismatch is decided by the draw: CI's -17.39 dBc worst against -23.1 dBc
       rms, where a fresh draw of 10 samples fails -20 dBc about half the time.
     - Budget as an rms (at most -28 dBc, aim -30), bbbuf's term first; a statistics target
       on three seeds other than CI's (next issue).
     - **open**: ``lo_leakage_mismatch`` in ``signoff/pending``.
   * - H2
     - Image rejection with mismatch has less margin than CI's draw shows (22.6 dB on one other
       draw at 160 GHz).
     - The leading term found one at a time and lowered; I/Q error rms at most 0.05 (next issue).
     - **later**: the statistics target; ``image_rejection_mismatch`` met in CI.
   * - H3
     - The input termination halves the tone against bbbuf's own offset.
     - A lever for H1, weighed against the input match (next issue).
     - **open**: ``bbbuf_offset`` in ``signoff/pending``.
   * - H4
     - Records quoted runs they did not come from.
     - Each figure in this file and the README names its run (next issue rewrites the long
       tables into one row a finding).
     - **open**: read at the next review.
   * - H5
     - The termination alone cannot bring bbbuf's term to its budget.
     - bbbuf's offset split by group at 200 samples, the part after the gain lowered by area
       (next issue).
     - **later**: with H1.
   * - H6
     - The quads' allocation needed more LO than the held window allows.
     - Quads budgeted at 0.021 at the held 140 to 190 mV.
     - **later**: ``quad_leak`` at the held level, with H1.
   * - H7
     - Gates on the worst of 30 samples are decided by the draw again.
     - The rms judged with its 90 % bound, the worst printed, paired draws, term benches at 200
       samples (next issue).
     - **later**: the statistics target.
   * - H8
     - A higher input resistance breaks bbbuf's V_bc target at slow_hot.
     - The level shift raised about 45 mV with it (next issue).
     - **later**: ``bbbuf_vbc`` (open, 0.2 V target).
   * - H9
     - A lower pair gain upsets bbbuf's two compensations.
     - C_s and C_E refitted with it (next issue).
     - **later**: ``bbbuf_ac`` and ``gain_flatness`` at five corners.
   * - J1
     - The LO level loop rests at its ceiling with no LO, so the first LO cycles drive the output
       pair from it; with a PTAT ceiling of 3.9 mA at tt the pair's V_ce reached 1.64 V in the
       first 0.1 ns, and the loop's own HBTs with a collector near vcc read 1.89 V at fast_cold.
     - The ceiling scaled to what the cold corners hold while the loop settles, the pair's base
       divider on a V_be/R line, 6 kohm under the PTAT cell's wide device and a diode under the
       steering pair's far side (doc/failures.md, LO level loop). ``vce_max`` and ``vbc_max`` are
       judged over the whole upconv transient, settle included.
     - **covered**: ``vce_max``, ``vbc_max``, ``vce_max_iref``; ``vbc_max_iref`` is open at
       120 uA (F4).
   * - J2
     - Reading the driver's rectification on the LO stage's whole supply let the output pair's
       fixed 2 mA tail dilute it; with the loop's tail in that supply the figure would follow the
       loop.
     - ``lodrv_bias`` reads the driver's own feed (the drop across its feed resistor, with the LO
       and without it).
     - **open**: ``lodrv_rectification`` 1.117 at fast_cold (row 0.9 to 1.1).
   * - J3
     - Thin-oxide sinks of the level loop reached 1.81 V at fast_hot against their 1.6 V rating,
       and no bench read MOS devices.
     - Sinks moved to thick oxide or lower drains, judged by ``mos_thin_voltage`` and
       ``mos_thick_voltage``.
     - **covered** (1.242 and 2.532 V).

Crossed corners
---------------

``make crossings`` (signoff/crossings/crossings.toml, outside CI, under the configuration's trap
integration at reltol 4e-4, with the passive models of L, R_p and R_dc) runs each block's shortest
bench at four corners the specification's ranges allow but the locked corners do not hold: slow
process cold at high supply, fast process hot at low supply, and fast passives with slow HBTs and
the other way round. The mixer's levels and headroom come from the model there. The RF buffer's
current now holds 11.07 mA with fast passives and slow HBTs and 13.10 mA the other way (12 mA
+-10 %; it was 10.66 and 13.66 mA when its reference counted the choke model's 18.8 ohm), and
``quad_vbc`` meets its 0.2 V at all four. Bias, biasloop, bbbuf_ac, rfbuf_bias, rfmu and lomu
met every row. Misses:

* slow, cold, 2.625 V: ``lodrv_cascode_vce`` 1.542 V; the low-drive LO rows (-2.38 dB, 107 mV).
* fast, hot, 2.375 V: ``lo_level_low_drive`` -1.70 dB.
* fast passives, slow HBTs: ``mixer_wanted_current`` 0.746 mA, LO 106 to 118 mV, quadrature
  amplitude 0.338 dB, ``rfbuf_oip3`` 12.69 dBm, the model's ``oip3`` -4.75 dBm, the low- and
  high-drive LO rows.
* slow passives, fast HBTs: LO up to 213 mV, ``lodrv_cascode_vce`` 1.518 V, ``lodrv_vbc``
  0.291 V, ``lo_level_low_drive`` -1.30 dB.

None is mended; they stand in ``signoff/pending`` (``crossed-corners``). These runs predate the
level loop and were not repeated with it.

IREF at +-20 %
--------------

The rows ``vce_max_iref`` and ``vbc_max_iref`` run upconv at 150 GHz with IREF at 80 and
120 uA at slow_cold and fast_cold, over the whole transient (CI run of commit a7cf686):

.. list-table::
   :header-rows: 1
   :widths: 30 20 20

   * - Case
     - vce_max
     - vbc_max
   * - slow_cold, 80 uA
     - 1.485 V
     - 0.206 V
   * - slow_cold, 120 uA
     - 1.510 V
     - 0.353 V
   * - fast_cold, 80 uA
     - 1.546 V
     - 0.232 V
   * - fast_cold, 120 uA
     - 1.560 V
     - 0.326 V

Before the loop ``make iref`` read 1.712 V and 0.345 V at slow_cold with 120 uA, which D9
traced to the output pair's 1:1 IREF tail. The pair's tail and base divider no longer follow
IREF, and V_ce holds. V_bc at 120 uA is now set in the LO stage, whose driver's vb_lo replica
copies IREF into its current, and by the bias cell's own references (0.329 V at slow_cold, F4),
which is the next work on IREF.
