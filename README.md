# thrquad

thrquad is a D-band (140 to 160 GHz) direct-conversion I/Q upconverter for the transmit path of a
backhaul radio, on IHP SG13G2 (npn13G2 HBTs) at 2.5 V. Two baseband buffers drive two
double-balanced Gilbert mixers. The mixers' LO is made in quadrature at the carrier by a
differential quadrature hybrid, fed by a quasi-differential LO driver, with no multiplier or
divider. A cascode buffer drives the 50 ohm RF port through a Marchand balun. A bias cell mirrors
a 100 uA reference current into every block. The whole circuit is hand-written SPICE. The
baluns, the hybrid and the matching lines are lumped models with a Q of 15.

The design follows the I/Q upconverter of the DREAM project, deliverable D2.3, "Final report on
D-band transceiver front end functional stage tests" (2020), section 2.

**Status: first cut.** The whole circuit upconverts on transistors at the typical corner, and
every transistor row of the specification has its bench. Corners and mismatch are not closed
yet. The core (mixer quads, LO driver) is not drawn yet, and the model and datasheet are not
written yet. `signoff/pending` lists everything that is open, with its reason, and CI prints it.

## Block diagram

```
 IREF ─► bias ──► vbn_lv, vbn_hv (NMOS tails), vlocm, vcas, vb_lo, vb_rf  (to every block)

 BBI± ─► bbbuf(I) ─► mixer(I) ──┐ shared          ┌────────────┐
                        ▲       ├─ mix± ─► inter ─►│ rfbuf      │─► balun_rf ─► RF (50 Ω)
 BBQ± ─► bbbuf(Q) ─► mixer(Q) ──┘ (collectors)     │ cascode    │
                        ▲  ▲                       └────────────┘
 LO ─► match_lo ─► balun_lo ─► lostage(lodrv) ─► hybrid ─► LO_I±, LO_Q± ─► shunt L to vlocm at each quad
 (50 Ω)                        (quasi-differential)  (differential quadrature, isolated port terminated)
```

| block | file | current (tt) | what it is |
|---|---|---|---|
| bias | cells/bias.sp | 3.6 mA | IREF mirrors; V_be/R tail line; vlocm = vcc - 0.1 V; vcas = vcc/2 + V_be; beta-helper replica lines for the LO driver and RF buffer |
| bbbuf x2 | cells/bbbuf.sp | 4.6 mA each | 100 ohm termination, 12 EFs a side, rppd level shift, degenerated pair of 12 a side, rppd loads |
| mixer x2 | cells/mixer.sp, cells/mixquad.sp | 7 mA each | lower pair 4 a side at 3.5 mA, R_E 200 ohm; quad of two Nx=1 instances per transistor; 33 pH shunt L to vlocm at the quad bases |
| LO driver | cells/lostage.sp, cells/lodrv.sp | 10 mA | cascode, four degenerated instances a side under two cascode devices, chokes, DC blocks |
| RF buffer | cells/rfbuf.sp, cells/passive/lines.sp | 12 mA | differential cascode, three instances a side, interstage from the shared mixer collectors |
| passives | cells/passive/*.sp | - | match_lo, balun_lo, hybrid (two lumped couplers at 115 ohm), balun_rf: ideal L, C, K with series R for Q = 15 at 150 GHz |

## Results

All figures below come from the schematic, with the whole circuit on transistors. None comes
from a drawn layout or from the model. They were produced by `signoff run signoff/thrquad.toml` in
`.ci/run` on a clean clone of the first cut (report `build/signoff/thrquad/spec/table.md`). Each
figure's row is the locked row of the specification or the project's own row of that name.

| row | limit | result | where | status |
|---|---|---|---|---|
| function_typical: conversion gain, tt, 150 GHz | >= -12 dB | -3.1 dB | upconv, tt | met |
| conv_gain: 140, 150, 160 GHz, five corners | >= -12 dB | -19.1 to +10.8 dB | upconv, slow_hot 160 GHz worst | **missed** at slow_hot |
| sideband_flip: I and Q swapped, LSB over USB | >= 20 dB | 36.5 to 61.6 dB | upconv swap=1, five corners | met |
| image_rejection | >= 20 dB | 33.8 to 65.5 dB | upconv, five corners | met |
| image_rejection_mismatch (10 samples) | >= 20 dB | 21.9 dB worst | upconv, tt | met |
| lo_leakage | <= -20 dBc | -32.5 dBc worst | upconv, slow_hot | met |
| lo_leakage_mismatch (10 samples) | <= -20 dBc | -15.6 dBc worst, 8 of 30 over | upconv, tt | **missed** |
| gain_flatness: 250 MHz, 500 MHz, 1.25 GHz | <= 1 dB | 0.29 dB worst | flatness, five corners | met |
| supply_current | <= 80 mA | 47.7 mA | upconv, tt | met |
| vce_max, every HBT over the window | <= 1.6 V | 1.51 V | upconv, fast_cold 160 GHz | met |
| vbc_max, every HBT over the window | <= 0.3 V | 0.28 V | upconv, slow_cold 160 GHz | met |
| rfbuf_mu, 1 to 400 GHz, 0 to 60 pH sweep | >= 1 | 1.12 | rfmu, fast_cold | met |
| lo_leakage_trimmed (stretch, 10 samples) | <= -35 dBc | -35.6 dBc worst | trim, tt | met |
| spur_sideband, spur_lo, oip3, model_agreement, oip3_stretch | | not measured | model | not built |

Drift of the wanted sideband over the window (R10) is -0.0045 to +0.0016 dB over every upconv run;
the supply current is 44.0 to 52.2 mA over the corners. One whole-circuit
upconv transient at tt takes 163 s of CPU on the schematic (`signoff sim`, tt, 150 GHz). The whole
CI run (`.ci/run`, clean clone, 8 cores) took 28 min 19 s wall and 207 min of CPU (35 min when
another job shared the cores). The
block-bench rows and their figures are in `doc/design_review.rst`, and `signoff/pending` holds
what is open.

## Tools

- `signoff`, the project's sign-off command, which is on the machine's PATH and is not part of
  this repository. `make check` ends with `signoff run` on each configuration in `signoff/`. The
  last line of its output is the verdict. Only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means
  that every failure is in `signoff/pending`.
- ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT` (`ihp-sg13g2`).
- Python 3.11 with the packages in `requirements.txt`, which `make deps` installs.

## Use

```
make demo     # the whole circuit at tt, 150 GHz: conversion gain, image rejection, LO leakage
make check    # tests, probe blocks up to date, then signoff run on signoff/thrquad.toml (CI)
make tables   # remake tables/ (npn13G2 gm, f_T, C_be, C_bc, V_be against I_c, five corners)
make probes   # rewrite the generated HBT probe blocks of benches/upconv.sp
```

On a fresh machine these two commands do all the set-up: each first runs `make deps`. `.ci/run`
does the same from an empty HOME and then calls `make check`.

## Repository

- `cells/`: one subcircuit a file. The leaf cells are bias, bbbuf, mixquad, lodrv and rfbuf, and
  `signoff/thrquad.toml` lists them. The parents (mixer, lostage, thrquad) and the lumped passives
  in `cells/passive/` are included by the decks.
- `benches/`: plain ngspice decks. `whole_circuit.inc` holds the specification's sources and
  load, and the upconv, flatness and trim benches all use it.
- `thrquad/`: the project's measurement code. `raw.py` reads ngspice raw files and `sideband.py`
  splits the sidebands from a coherent window. `post.py` holds the whole-circuit post scripts,
  `mu.py` computes stability, `trim.py` runs the LO trim bench, `probes.py` writes the HBT probe
  lists, and `tables.py` generates the gm/f_T tables.
- `tables/`: generated by `thrquad/tables.py`. Do not edit.
- `signoff/`: the configuration, the locked limits (an unchanged copy), and `pending`.
- `tests/`: pytest tests of the measurement code. `tests/faults/` holds the planted faults.
- `doc/`: `design_review.rst` (the review table), `failures.md` (design failures, with their
  causes and fixes).
