# thrquad

thrquad is a D-band (140 to 160 GHz) direct-conversion I/Q upconverter for the transmit path of a
backhaul radio, on IHP SG13G2 (npn13G2 HBTs) at 2.5 V. Two baseband buffers drive two
double-balanced Gilbert mixers. The mixers' LO is made in quadrature at the carrier by a
differential quadrature hybrid, fed by a quasi-differential LO driver, with no multiplier or
divider. A cascode buffer drives the 50 ohm RF port through a Marchand balun. A bias cell mirrors
a 100 uA reference current into every block. The whole circuit is hand-written SPICE. The
baluns, the hybrid and the matching lines are lumped models with a Q of 15. Each inductor, in
the passives and in the cells, is L in parallel with R_p and in series with the DC resistance of
its planned track and via stacks (`thrquad/passives.py`), so no bias point rests on the loss
model.

The design follows the I/Q upconverter of the DREAM project, deliverable D2.3, "Final report on
D-band transceiver front end functional stage tests" (2020), section 2.

**Status: every binding and stretch row of the specification built and judged.** The whole circuit upconverts on
transistors at the five corners of the specification, with the mixer quads and the LO driver
drawn (`layout/core.py`) and extracted. The model (`thrquad/model.py`) takes its parameters from
block runs at each corner and carries the spur and OIP3 rows; the register logic (`rtl/`) passes
its bench and reset test and goes through the kit's OpenROAD flow. Every locked row is met except
the model's OIP3 at slow_hot (-2.16 dBm against 0 dBm) and the LO leakage with mismatch
(-19.62 dBc on one sample of 10 against -20 dBc; Results, below). Also open: several of the
project's own tighter rows (the LO level window, the chain's intercept, the buffer offset, the
0.2 V and 1.5 V headroom targets, V_bc with IREF at 120 uA), and the CI time, which is over its
budget (Run time, below). `signoff/pending` lists everything that is open, with its reason, and
CI prints it.
The datasheet is `doc/datasheet.rst`.

## Block diagram

```
 IREF ─► bias ──► vbn_lv, vbn_hv (NMOS tails), vlocm, vcas, vb_lo, vb_rf  (to every block)

 BBI± ─► bbbuf(I) ─► mixer(I) ──┐ shared          ┌────────────┐
                        ▲       ├─ mix± ─► inter ─►│ rfbuf      │─► balun_rf ─► RF (50 Ω)
 BBQ± ─► bbbuf(Q) ─► mixer(Q) ──┘ (collectors)     │ common-base│
                        ▲  ▲                       │ cascode    │
                        │  │                       └────────────┘
 LO ─► match_lo ─► balun_lo ─► lostage(lodrv) ─► hybrid ─► LO_I±, LO_Q± ─► mixers' LO ports
 (50 Ω)                        (quasi-differential   (differential quadrature, isolated port terminated)
                                driver, switched output pair)
                                        ▲ vtail                      │ detector followers
                                        └──────── lolevel ◄──────────┘ on the quad bases (det)
```

| block | file | current (design, tt) | what it is |
|---|---|---|---|
| bias | cells/bias.sp | 3.9 mA with its two beta-helper references (bias bench) | IREF mirrors; V_be/R tail line; vlocm = vcc - 0.1 V; vcas = vcc/2 + V_be; beta-helper replica loops for the LO driver and RF buffer, compensated |
| bbbuf x2 | cells/bbbuf.sp | 4.6 mA each | 100 ohm termination, 12 followers a side, compensated rppd level shift, degenerated pair of 12 a side, rppd loads |
| mixer x2 | cells/mixer.sp, cells/mixquad.sp (drawn) | 7 mA each | lower pair of 6 a side at 3.5 mA, R_E 200 ohm, 1.5 mA a side bled from vcc; quad of two instances per transistor at 2.0 mA, common-centroid cross-quad; LO port matched to the hybrid |
| LO driver | cells/lostage.sp, cells/lodrv.sp (drawn) | 7.5 mA and the output pair's tail, 2.0 to 2.5 mA as the loop sets it | quasi-differential degenerated cascode, damped chokes, and a current-steering output pair switched from cutoff, its tail on the loop's line vtail |
| LO level loop | cells/lolevel.sp, detectors in cells/mixer.sp | about 2.8 mA besides the tail (operating point, tt, no LO) | four followers on the quad bases against a replica, a preamplifier, a pair steering a PTAT ceiling into a 1:5 copy of the pair's tail; PTAT reference with start-up; the pair's base-divider line (V_be/R) |
| RF buffer | cells/rfbuf.sp | 12 mA | differential common-base cascode, fed by the interstage from the shared mixer collectors |
| passives | cells/passive/*.sp | - | match_lo, balun_lo, inter, hybrid (two lumped couplers), balun_rf: L in parallel with R_p, in series with the track's R_dc, Q = 15 at 150 GHz; K as fitted |

## Results

Figures from `signoff run signoff/thrquad.toml` in `.ci/run` on a clean clone of commit a7cf686
(report `build/signoff/thrquad/spec/table.md`): the whole circuit on transistors, with mixquad and
lodrv **extracted** from their drawn layout and every other block from its **schematic**, and the
model's rows from the model, fed by block runs of the same netlists at each corner. Each row is
the locked row of the specification or the project's own row of that name; the block rows and the
review's cases are in `doc/design_review.rst`.

| row | limit | result | where | status |
|---|---|---|---|---|
| function_typical: conversion gain, tt, 150 GHz | >= -12 dB | +4.17 dB | upconv, tt | met |
| conv_gain: 140, 150, 160 GHz, five corners | >= -12 dB | -7.52 to +9.84 dB | upconv, slow_hot 160 GHz to fast_cold 150 GHz | met |
| sideband_flip: I and Q swapped, LSB over USB | >= 20 dB | 38.6 to 52.4 dB | upconv swap=1, five corners | met |
| image_rejection | >= 20 dB | 36.0 to 64.8 dB | upconv, five corners | met |
| image_rejection_mismatch (10 samples) | >= 20 dB | 21.9 dB worst | upconv, tt, 160 GHz, sample 5 | met |
| lo_leakage | <= -20 dBc | -50.1 dBc worst | upconv, fast_hot 150 GHz | met |
| lo_leakage_mismatch (10 samples) | <= -20 dBc | -19.62 dBc worst, 3 of 30 over | upconv, tt, 160 GHz, sample 10 | **missed** at tt, and at slow_hot (below) |
| gain_flatness: 250 MHz, 500 MHz, 1.25 GHz | <= 1 dB | 0.31 dB worst | flatness, fast_cold | met |
| supply_current | <= 80 mA | 51.6 mA | upconv, tt | met |
| vce_max, every HBT over the whole transient | <= 1.6 V | 1.572 V | upconv, fast_hot 160 GHz | met |
| vbc_max, every HBT over the whole transient | <= 0.3 V | 0.290 V | upconv, fast_cold 160 GHz | met |
| mos_thin_voltage, every thin-oxide MOS, \|V_ds\|, \|V_db\|, \|V_gs\| | <= 1.6 V | 1.242 V | upconv, fast_hot | met |
| mos_thick_voltage, every thick-oxide MOS, \|V_ds\|, \|V_gs\| | <= 3.0 V | 2.532 V | upconv, fast_cold 160 GHz | met |
| rfbuf_mu, 1 to 400 GHz, 0 to 60 pH sweep | >= 1 | 1.015 | rfmu, 1 GHz, every corner | met |
| bias_loop_stability | >= 45 deg | 64.3 deg | biasloop, fast_hot | met |
| lo_leakage_trimmed (stretch, 10 samples) | <= -35 dBc | -33.18 dBc worst, 2 of 10 over | trim, tt, sample 10 | stretch, missed (below) |
| model_agreement: model against upconv, 150 GHz | <= 1 dB | 0.18 dB worst | model, slow_hot | met |
| oip3 (model), 150 GHz | >= 0 dBm | -2.16 dBm at slow_hot, +3.71 dBm at slow_cold | model, five corners | missed at slow_hot |
| oip3_stretch (model) | >= +5 dBm | +6.48 dBm at tt | model | stretch, missed at slow_hot and slow_cold |
| spur_sideband: 20 mVpp at 70 MHz through 1 ohm | <= -45 dBc | -51.2 dBc worst | model, slow_hot | met |
| spur_lo | <= -45 dBc | -71.0 dBc worst | model, slow_hot | met |
| logic_bench: failures against the register model | 0 | 0 | regs (Icarus) | met |
| logic_bench_checks | >= 7936 | 32,110 | regs (Icarus) | met |
| logic_reset: unknown outputs after reset | 0 | 0 | regs_reset (Icarus) | met |
| logic_setup_slack, slow and fast, 5 % derate, 70 MHz | >= 0 ns | +9.95 ns | regs_flow (ORFS) | met |
| logic_hold_slack | >= 0 ns | +0.057 ns | regs_flow (ORFS) | met |
| logic_route_violations | 0 | 0 | regs_flow (ORFS) | met |

The MOS rows judge every MOS transistor's terminal voltages over the whole transient, against the
kit's card: 1.6 V for the thin oxide and 3.0 V of V_ds and V_gs for the thick oxide. The thin
oxide's highest is the level loop's bias mirror (1.242 V), the thick oxide's the vlocm sink in
the bias cell. The thick-oxide card also gives V_db 1.6 V, which every thick-oxide sink near vcc
and every PMOS with a low drain passes (2.532 V); the SG13G2 Process Specification gives those
junctions 12 V of breakdown, so that figure is printed and not judged (`signoff/pending`,
thick-oxide-vdb).

The LO level at the quads is held by a loop (cells/lolevel.sp): four followers on the I and Q
quad bases, a replica, a preamplifier and a steering pair set the output pair's tail between a
floor and a PTAT ceiling. The project's rows of the LO level:

| row | limit | result | status |
|---|---|---|---|
| lo_swing_i and lo_swing_q, five corners, 140 to 160 GHz | 140 to 190 mV | 114.7 to 184.8 mV | missed at slow_hot and at slow_cold 160 GHz |
| lo_level_low_drive, -6 dBm against 0 dBm, tt | +-0.7 dB | -1.21 dB | missed |
| lo_level_high_drive, +3 dBm, tt | +-0.7 dB | +0.23 dB | met |
| lo_swing_low_drive, -6 dBm, slow_hot | >= 120 mV | 67.5 to 84.4 mV | missed |
| lo_drive_low, conversion gain at -6 dBm against 0 dBm, tt | +-1 dB | -1.03 dB | missed |
| lo_drive_high, +3 dBm, tt | +-1 dB | +0.19 dB | met |
| lo_loop_step, 1 dB LO step, both ends of the LO range | <= 0.2 | 0.121 worst (fast_cold, +3 dBm) | met |
| lo_loop_setpoint_step | <= 0.2 | 0.124 worst (slow_hot, +3 dBm) | met |
| vce_max_iref, IREF 80 and 120 uA, slow_cold and fast_cold | <= 1.6 V | 1.560 V | met |
| vbc_max_iref | <= 0.3 V | 0.353 V at slow_cold, 120 uA | missed |

At slow_hot the loop sits at its ceiling, which the output pair's V_ce and V_bc at the cold
corners set while the loop settles (with no LO it rests there), and the pair is not switched
with -6 dBm of LO. The IREF +20 % miss is not in the output pair (its tail and base divider do
not follow IREF): it is the LO driver's input devices, whose vb_lo copy follows IREF, and the bias
cell's references. The conversion gain at 150 GHz spreads 14.3 dB over the corners (-4.42 dB at
slow_hot to +9.84 dB at fast_cold).

lo_leakage_mismatch misses on sample 10, which reads -19.87, -19.80 and -19.62 dBc at 140, 150
and 160 GHz; the next worst, sample 6, reads -21.44 dBc. The row runs its ten samples at tt
alone, as every mismatch row does. Run with the same ten samples at slow_hot, 160 GHz, it fails
there too, by more than at tt; the other corners are not run with mismatch. The design's spread
decides the row on any draw, and the next issue budgets it. The trimmed leakage (stretch) reads
-33.18 dBc worst: the trim search reads the LO from a run that starts with the loop at its
ceiling, and the loop's residual settling between its runs is larger than the trim's 1 % null.

The project's own rows that miss (each with its figure in `signoff/pending`): the LO level rows
above; the chain's IIP3, +8.69 dBm at slow_hot against +12; bbbuf's offset, 2.05 mV sigma against
1.7; the LO stage's supply current, 11.12 mA at fast_hot against 9 to 11 (it carries the loop's
tail), and the driver's own rectification, 1.117 at fast_cold against 1.1 (read on its own feed);
and the project's tighter headroom targets (V_ce 1.5 V and V_bc 0.2 V in the LO driver, V_bc
0.2 V in bbbuf), where the locked 1.6 V and 0.3 V rows hold. The I mixer's wanted current at
slow_hot meets its 0.9 mA (0.905 mA, model). The RF buffer draws 11.53 to 12.46 mA over the
corners (rfbuf_current, 12 mA +-10 %), and its own OIP3 is +13.7 dBm at slow_hot (row +13). The
project's row model_image_rejection reads 45.6 dB (tt, row 30 dB).

The drawn cells are signed off on their own by `signoff run signoff/mixquad.toml` and
`signoff/lodrv.toml` (DRC, LVS, and one row each on the extracted netlist at five corners):
SIGNOFF PASS for both in the same CI run. mixquad: 8 devices, 26.4 fF of wiring,
quad_commutation 0.521 worst (slow_hot, row 0.45), and the planted crossed base strap caught by
LVS. lodrv, with its tail gates on their own line (vtail) and the base divider's sink on vbpb:
35 devices, 151.8 fF of wiring, lodrv_output_current 1.195 mA worst (row 0.85 mA, with the tail
on the IREF line in that bench). The planted swap of the hybrid's outputs is caught by
function_typical, the Q mixer's LO taken from the hybrid's I port by model_image_rejection, and
the register address decoded one bit short by logic_bench.

## Run time

The locked rows need 50 whole-circuit transients of 4.5 ns (15 nominal, 5 with I and Q swapped,
30 with mismatch) and 5 for flatness, which drives its three tones in one transient, besides the
model, the trim search and the block benches; the project's IREF rows add 4 more. The
whole-circuit decks run trap integration at reltol 4e-4 with a 0.2 ps step limit and the KLU
solver. In the CI run below one upconv transient with the extracted core took 428 s at tt,
150 GHz, and 475 s at fast_cold, 160 GHz (275 to 532 s over the 54 runs), each on a core of its
own.

The CI run of commit a7cf686 (`.ci/run` on a clean clone, 8 cores, empty HOME, nothing else on
the machine) took 87 min 03 s wall and 660 CPU minutes (user and system, `time`); it ended
SIGNOFF OPEN for thrquad and SIGNOFF PASS for mixquad and lodrv. By bench (`make runtimes`, the
wall time of each run, which is close to its CPU time since every run is one ngspice process on a
core of its own, except the model's four side by side):

| bench | runs | run-minutes |
|---|---|---|
| upconv | 54 | 317.2 |
| trim | 10 | 71.0 |
| lo_swing | 20 | 64.0 |
| model | 5 | 61.4 |
| flatness | 5 | 36.7 |
| lostep | 10 | 32.9 |
| lodrv_bias | 5 | 20.2 |
| faults (hybrid swap, model at tt, logic) | 10 | 19.2 |
| regs_flow | 1 | 11.9 |
| the other block benches | 69 | 22.7 |
| total, thrquad | 189 | 657.3 |

`make demo` on a fresh clone runs beside the check, and mixquad and lodrv take about 2 minutes.
That is far over the target of 45 minutes and 330 CPU minutes. Each upconv transient takes about
half as long again as in the CI run of commit 325cb3f, before the level loop (189 run-minutes for
50 runs), and the loop's own benches (lostep, the longer lo_swing settle) add about 70
run-minutes. On a 2-core machine this run would take about 5.5 hours, over CI's 120 minutes;
CI is budgeted for the 8-core machine. The overrun stands in `signoff/pending` (ci-time), with
the cuts found and not taken in doc/failures.md (Run time).

## Tools

- `signoff`, the project's sign-off command, which is on the machine's PATH and is not part of
  this repository. `make check` runs `signoff run` on each configuration in `signoff/`, and the
  last line of each run's output is its verdict. Only **SIGNOFF PASS** is signed off. SIGNOFF
  OPEN means that every failure is in `signoff/pending`. `make check` then prints the whole of
  `signoff/pending`, so that every unmet figure and unbuilt part stands in CI's log.
- ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT` (`ihp-sg13g2`).
- Python 3.11 with the packages in `requirements.txt`, which `make deps` installs.
- Icarus Verilog (`iverilog`, `vvp`) for the register logic's benches, and Yosys, OpenROAD and
  the stock OpenROAD flow (ORFS, `$FLOW_HOME`, platform ihp-sg13g2) for `flow/regs.sh`.

## Use

```
make demo       # the whole circuit at tt, 150 GHz: conversion gain, image rejection, LO leakage
make check      # tests, probe blocks up to date, the drawn core, then signoff run on each
                # configuration in signoff/ (what CI runs), with make demo on a fresh clone of
                # HEAD beside them (make demo-fresh); it ends with signoff/pending
make layout     # draw mixquad and lodrv into build/gds (gdstk); make layout-png redraws doc/*.png
make gains      # each block's share of the conversion gain, five corners, 140 to 160 GHz
make leakterms  # each mismatch term of the LO leakage alone, tt, 10 samples
make iref       # headroom with IREF at 80 and 120 uA, slow_cold and fast_cold
make lolevel    # the LO level at the quads against LO power, tt, slow_hot, fast_cold (doc/lo_level.png)
make crossings  # each block's shortest bench at the crossed corners (signoff/crossings)
make twotone    # whole-circuit two-tone OIP3 at slow_hot, 150 GHz, against the model's
make regs       # the register logic's Icarus bench and reset test, into build/regs
make regs-flow  # the register logic through ORFS, into build/regs_flow
make plots      # doc/conv_gain.png and the mismatch plots from a signoff report (REPORT=...)
make runtimes   # run-minutes by bench from a signoff output folder (REPORT=...)
make tables     # remake tables/ (npn13G2 gm, f_T, C_be, C_bc, V_be against I_c, five corners)
make probes     # rewrite benches/upconv_probes.inc and upconv_mos.inc, the device voltage probes
```

gains and crossings take corners on the command line (`make gains
CORNERS="tt slow_hot"` passes them through) and run outside CI. On a fresh machine demo and check
do all the set-up: each first runs `make deps`. `.ci/run` does the same from an empty HOME and
then calls `make check`.

## Repository

- `cells/`: one subcircuit a file. The leaf cells are bias, bbbuf, mixquad, lodrv, rfbuf and lolevel,
  and `signoff/thrquad.toml` lists them; mixquad and lodrv are drawn. The parents (mixer, lostage,
  thrquad) and the lumped passives in `cells/passive/` are included by the decks.
- `benches/`: plain ngspice decks. `whole_circuit.inc` holds the specification's sources and
  load, and the upconv, flatness, lodrive, twotone and trim benches and the model all use it.
  `upconv_probes.inc` and `upconv_mos.inc` are generated by `thrquad/probes.py` (`make probes`).
- `layout/`: `core.py` draws the core with gdstk from the kit's npn13G2 cell and its rppd PCells
  (`pcell.py`); `plot.py` makes the PNGs in `doc/`. No GDS is committed; CI builds it.
- `thrquad/`: the model (`model.py`, the bench `model`) and the project's measurement code. `raw.py` reads ngspice raw files, `sideband.py`
  splits the sidebands from a coherent window, `post.py` holds the whole-circuit post scripts,
  `mu.py` and `mupost.py` compute stability, `stepresp.py` reads the level loop's step responses (the bench `lostep`), `lodrivecurve.py` is `make lolevel`, `trim.py` runs the LO trim bench, `probes.py`
  writes the device probes, `twotone.py` reads the two-tone intercept, `plots.py` draws the
  datasheet's plots, `passives.py` holds the inductors' planned tracks and their loss model,
  `runtimes.py` sums run-minutes by bench, and gains, leakterms, irefsweep and crossings are the
  make targets above.
- `rtl/`: the register logic in SystemVerilog, one module a file (SPI slave, register file,
  synchroniser, top `thrquad_regs`); `benches/regs_tb.sv` and `benches/regs_reset_tb.sv` are its
  Icarus benches, run by `benches/regs.sh`. `flow/` holds the ORFS configuration and the one
  script, `flow/regs.sh`, that runs it and reads its slack and routing reports.
- `tables/`: generated by `thrquad/tables.py`. Do not edit.
- `signoff/`: the configurations (thrquad, mixquad, lodrv, and crossings outside CI), the locked
  limits (unchanged copies), and `pending`.
- `tests/`: pytest tests of the model and the measurement code. `tests/faults/` holds the planted
  faults: the hybrid's outputs swapped (caught by function_typical), the Q mixer's LO taken from
  the hybrid's I port (caught by model_image_rejection, at tt), a crossed base strap in the drawn quad (caught
  by LVS), and an address decoded one bit short in the register logic (caught by logic_bench).
- `doc/`: `datasheet.rst`, `design_review.rst` (the review's cases, block shares, leakage terms,
  the model at each corner, crossed corners), `failures.md` (design failures, with their causes
  and fixes), and the PNGs (the drawn cells from `layout/plot.py`, the gain and mismatch plots
  from `thrquad/plots.py`).
