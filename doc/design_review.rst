Design review of thrquad
========================

The plan (architecture and budgets) was reviewed against the specification before design work:
twelve findings R1 to R12 and six minor ones. A second reading of the plan found four more cases
(S1 to S4). Building the first cut found five more (B1 to B5). Each row names the failing case,
its severity, the fix in the design, and the test or run that covers it. Its status says which runs
exist now, which figure they gave, and whether it comes from the schematic or the model.

All figures here are from the schematic. None comes from a drawn layout or from the model, because
neither exists yet. Rows are the rows of ``signoff/thrquad.toml`` and its locked limits. A figure
not met stands in ``signoff/pending``.

Status words:

* **covered**: the test exists and runs in CI at the corners named.
* **open**: the test runs and misses; the row is in ``signoff/pending``.
* **later**: the test belongs to a part not built yet (corners and mismatch closure, the drawn
  core, the model); it is listed in ``signoff/pending``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 25 20 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - LO leakage with mismatch does not close: the buffer offset was referred to the mixer and
       not to its own 70.7 mV input; the quads' C_bc mismatch, tails and loads were not counted.
       All 10 samples pass with 3 to 10 % odds.
     - serious
     - At least 12 instances a side in the bbbuf EF and pair; lower pair at least 4 a side;
       separate instances, never ``m=``. The quads use two instances per transistor (S3). The
       leakage budget now has a sqrt(2) larger quad term.
     - Row ``lo_leakage_mismatch`` (upconv, 10 samples, 3 LO frequencies); row
       ``bbbuf_offset`` (sigma of 10 samples); a quad-only mixer bench with 10 samples.
     - **open**. ``lo_leakage_mismatch``: 8 of 30 samples above -20 dBc, worst -15.6 dBc (tt,
       140 GHz). ``bbbuf_offset``: sigma 2.09 mV against the 1.7 mV allocation (tt, 10 samples).
       The quad-only mismatch bench is **later**.
   * - R2
     - OIP3 below 0 dBm at the lowest-gain corner (chain IIP3 +9.5 dBm, CG -10 dB).
     - serious
     - The lower pair runs 3.5 mA a side with R_E 200 ohm (S4); the RF buffer's own OIP3 is
       at least +13 dBm.
     - Model row ``oip3`` at every corner. Rows ``chain_iip3`` (mixer_iip3, tt and slow_hot)
       and ``rfbuf_oip3`` (rfbuf_gain, tt and slow_hot).
     - ``chain_iip3`` is **open**: +8.5 dBm at slow_hot against +12. ``rfbuf_oip3`` is
       **open**: +13.5 dBm at tt, +10.1 at slow_hot. The model row is **later**.
   * - R3
     - The voltage stack used nominal V_be and resistors and left out fast_cold; V_bc reached
       0.26 to 0.34 V.
     - serious
     - Levels follow tracking rules: vlocm = vcc - 0.1 V; bbbuf output CM from a V_be/R tail
       current; level shift of at least 0.3 V after the EF.
     - Locked rows ``vbc_max`` and ``vce_max`` (every HBT, upconv). Rows ``bbbuf_vbc``,
       ``lower_pair_vbc``, ``bbbuf_tail_vds``, ``lower_pair_tail_vds`` and ``quad_vbc`` at
       every corner. A make target sweeping IREF +-20 % at slow_cold and fast_cold.
     - **covered**. ``vbc_max`` 0.28 V worst (slow_cold), ``vce_max`` 1.51 V (fast_cold); the
       block rows hold at five corners. Two departures from the plan, both held by these rows:
       bbbuf's level shift is 0.25 V, not 0.3 V, and its EFs are biased by an rppd divider, not
       hv-NMOS sinks (the sinks' mismatch added 2.7 mV of offset). The IREF sweep target is
       **later**.
   * - R4
     - The LO cannot reach 250 mV pk diff at the quads.
     - serious
     - A shunt inductor to vlocm at each quad base (33 pH); the quads' port is about
       125 ohm a side; the hybrid is built for 115 ohm; target 150 mV (120 to 200).
     - Rows ``lo_swing_i``, ``lo_swing_q``, ``lo_quadrature_phase`` and
       ``lo_quadrature_amplitude`` (lo_swing, 140/150/160 GHz, every corner).
     - **open**: 158 to 179 mV at tt, but 110 to 118 mV at slow_hot and up to 322 mV at
       fast_cold. The driver's gain follows f_T (see failures). Phase error is within 1.7 degrees;
       amplitude error reaches -0.40 dB at fast_cold, 160 GHz (row open).
   * - R5
     - The tail-less stages drift -32 % to +19 % over corners when biased by diode references
       through kilohm resistors.
     - serious
     - Beta-helper lines from replicas at equal current density: the LO driver copies its
       reference 1:1, the RF buffer 2:1 (B1).
     - Rows ``bias_copy_lo``, ``lodrv_current``, ``rfbuf_current`` and
       ``rfbuf_current_driven`` at every corner.
     - **covered**. LO driver 9.7 to 10.3 mA; RF buffer 11.1 to 12.6 mA.
   * - R6
     - The stability bench would pass falsely with no inductance in the decoupling.
     - serious
     - Estimated series L and R in every decoupling branch and ground return. Both sides share
       one cascode-base node, with a resistive common-mode path.
     - Locked row ``rfbuf_mu`` (rfmu: least mu over 1 to 400 GHz, both modes, with a 0 to
       60 pH sweep of the decoupling and ground-return inductance).
     - **covered**. mu_min 1.12 to 1.22 over the five corners. The LO driver's mu is printed
       beside it by the lomu bench (row ``lodrv_mu``): 1.0003, its least at 1 GHz, where its
       AC-coupled ports reflect almost all; no inductance sweep there yet.
   * - R7
     - The LO driver's upper cascode reaches 1.63 to 1.66 V at slow_cold.
     - serious
     - vcas = vcc/2 + V_be from equal rppd halves around two diodes (unbuffered, see B2).
     - Row ``lodrv_cascode_vce`` at every corner; locked row ``vce_max``.
     - **covered**: 1.35 to 1.47 V.
   * - R8
     - The spur budget is ambiguous by 6 dB and has no margin.
     - serious
     - S is defined on the complex gain (S2), with the target S <= 0.6 /V.
     - Model rows ``spur_sideband`` and ``spur_lo``; a unit test of the spur formula on a
       synthetic AM and PM signal.
     - **later** (model).
   * - R9
     - CI time is over budget.
     - serious
     - Trim runs in one session per sample with two whole runs. Faults aim at short rows. TMAX is
       0.2 ps. Only the RF port, the supply and the HBT terminals are saved.
     - The time of one tt upconv run, and of each CI run.
     - One tt upconv run on the schematic takes 163 s of CPU (``signoff sim``, tt, 150 GHz). The
       whole CI run took 28 min 19 s on 8 cores (207 CPU minutes), inside the 30 minutes aimed
       at; on 2 cores it would take about 1 h 45 min (50 upconv, 15 flatness and 20 trim
       transients). **covered** on 8 cores.
   * - R10
     - The window sits on thermal and bias transients.
     - serious
     - Upconv prints drift_db; settle of 2 ns; bias lines settle before the window.
     - drift_db printed by upconv at every corner.
     - **covered** (printed): -0.0045 to +0.0016 dB over every upconv run.
   * - R11
     - Flatness fails at the slow corners (4 GHz output pole).
     - serious
     - bbbuf output pole at least 5 GHz (R_L 580 ohm, capacitor across R_E).
     - Locked row ``gain_flatness`` (flatness, every corner); rows ``bbbuf_pole`` and
       ``bbbuf_droop``.
     - **covered**. bbbuf f3db 6.7 to 15.8 GHz; droop -0.23 to +0.06 dB.
   * - R12
     - The grounded-emitter LO driver rectifies, adding about 8 mA.
     - serious
     - 160 ohm of emitter degeneration per instance (small junction swing); the current is
       counted with the LO applied.
     - Row ``lodrv_rectification`` (on/off ratio); locked row ``supply_current`` (upconv, tt).
     - **covered**. Ratio 1.002 to 1.004.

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
     - Rows ``lo_quadrature_*`` (covered). Locked rows ``image_rejection`` and
       ``image_rejection_mismatch`` run in CI.
   * - One gate line for the lv and hv tails
     - Separate lines vbn_lv (V_be/R) and vbn_hv (IREF).
     - bias bench (covered).
   * - IREF absent stalls every HBT
     - The bias bench runs IREF at 80 and 120 uA, not at zero.
     - Row ``bias_iref_range`` (covered).
   * - An interdigitated LO driver lengthens its nets
     - Two mirrored compact halves.
     - layout/core.py (**later**).
   * - Capacitance-only extraction leaves out 15 to 20 pH on the core's longer nets
     - The level above keeps an estimated series L on each port net of a drawn cell.
     - The drawn core (**later**).
   * - OIP3 +5 dBm (stretch) is not reached by the plan's numbers
     - Stays a stretch row.
     - Model (**later**).

Cases of the second review (issue 4)
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - ID
     - Case
     - What was run, and the fix
     - Status
   * - S1
     - The OIP3 model leaves out the quads' compression.
     - The model is not built yet. Its plan: take the mixer's a1 and a3 from the wanted
       sideband of the LO-driven mixer bench at two or more baseband amplitudes, at each corner.
     - **later** (model), listed.
   * - S2
     - The spur figure counts supply-induced amplitude modulation only. Phase modulation adds
       and can make -44.7 dBc.
     - The model is not built yet. Its plan: S is abs(d ln G / d vcc) of the complex gain;
       gain-versus-supply runs record phase; the LO driver and hybrid path are included.
     - **later** (model), listed.
   * - S3
     - One instance per quad transistor runs above the card's 3 mA.
     - Mixer bench, tt: one instance peaked at 3.27 mA with 150 mV of LO. The quad now has two
       instances per transistor: peak 1.7 to 2.95 mA over the corners. Row
       ``quad_peak_current`` guards it.
     - **fixed**; the row is covered at five corners.
   * - S4
     - The planned lower pair gives about +8 dBm IIP3, not +12.
     - mixer_iip3 bench: +5.1 dBm at 2.5 mA a side (slow_hot), +8.4 dBm at 3.5 mA with
       R_E 200 ohm. More tail current is held back by the quads' 3 mA. Row ``chain_iip3``.
     - Held; **open** at +8.4 dBm (slow_hot).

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
     - A 1:10 copy of a beta-helper reference at Nx=1 misses by V_T ln 10 (60 mV, +-10 mV over
       temperature). The stage instance ran 0.85 mA, not 2.5.
     - The LO driver's reference is a 1:1 replica (1.25 mA, with its own cascode). The RF
       buffer's is a 1:2 one (1.0 mA against 2.0 mA) with a collector resistor, so that its
       V_ce and self-heating match.
     - Rows ``bias_copy_lo``, ``lodrv_current``, ``rfbuf_current`` (covered).
   * - B2
     - The plan's vcas buffer is impossible: an emitter follower giving vcc/2 + V_be needs its
       base at vcc/2 + 2 V_be, about 3.1 V, above vcc.
     - vcas comes straight from the divider (600 ohm Thevenin), decoupled at each cascode. At
       slow_hot about 75 uA of base current would pull it about 45 mV low (600 ohm x 75 uA, an
       estimate; not run on its own).
     - bias bench ``vcas_half_v``; rows ``lodrv_cascode_vce`` and ``rfbuf_vce`` (covered).
   * - B3
     - The bias cell's internal devices broke the card. A reference's V_ce was 1.65 V, and the
       V_be/R generator's V_bc was 0.25 V.
     - A cascode or collector resistor under each reference; an NMOS follower in the V_be/R
       generator.
     - Locked rows ``vce_max`` and ``vbc_max`` probe every HBT, bias included (covered).
   * - B4
     - The LO level at the quads follows the driver's f_T over corners (110 to 286 mV).
     - No fix yet. Options: a limiting driver, which needs a tail against the plan, or
       inductive emitter degeneration.
     - Rows ``lo_swing_*``, **open**.
   * - B5
     - The RF buffer's V_ce reaches 1.55 V at fast_cold with its 200 ohm load.
     - No fix yet. Options: a larger feed drop, or less step-up in the interstage.
     - Row ``rfbuf_vce``, **open** at 1.55 V (the locked 1.6 V row holds).
