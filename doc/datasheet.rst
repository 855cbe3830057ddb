thrquad datasheet
=================

thrquad is a direct-conversion I/Q upconverter for the transmit path of a 140 to 160 GHz
backhaul radio, built on IHP SG13G2 npn13G2 HBTs at 2.5 V. It takes two differential baseband
channels and delivers the wanted sideband into a 50 ohm single-ended RF port.

Unless a line says otherwise, every figure in this datasheet comes from the CI run of commit
a7cf686 (``.ci/run`` on a clean clone, ``signoff run signoff/thrquad.toml``). In that run the
whole circuit is on transistors, with the mixer quads (mixquad) and the LO driver core (lodrv)
taken from their extracted layout and every other block from its schematic. The tables call this
source *extracted core*. A bench that contains no drawn cell is marked *schematic*. The model's
rows are marked *model*, and the register logic's come from its RTL bench and routed block.
Figures from runs outside CI name the run where they are quoted.

Mixer-stack headroom
--------------------

npn13G2 has a BVceo of about 1.6 V, so every HBT must stay under 1.6 V of V_ce at the high supply,
and the stacked mixer, buffer and tail devices must keep their headroom at the low supply and
-40 C. The MOS transistors are held to the kit's ratings: 1.6 V of V_ds, V_db and V_gs for the
thin oxide (sg13_lv), 3.0 V of V_ds and V_gs for the thick oxide (sg13_hv). The whole-circuit
figures (upconv) are the highest V_ce and terminal V_bc of every HBT and the highest magnitudes of
every MOS transistor's terminal voltages, read over the whole transient (settle included) at 140,
150 and 160 GHz. The block figures come from the model's own whole-circuit run with the Q tone
off (150 GHz), lodrv_bias (the LO chain loaded as in thrquad, 150 GHz) and rfbuf_bias (the RF
buffer with a stand-in for the mixers, 0.9 mA pk of 150 GHz drive), each taken over the signal
cycle. The block rows hold the project's tighter targets (1.5 V of V_ce, 0.2 V of V_bc and
0.3 V of tail V_ds).

.. list-table:: Headroom at each corner (upconv: highest of the three LO frequencies, in GHz in parentheses where it matters)
   :header-rows: 1
   :widths: 24 8 11 11 11 11 11 8

   * - Figure (bench, source)
     - Limit
     - tt (2.5 V, 27 C)
     - slow_cold (2.375 V, -40 C)
     - slow_hot (2.375 V, 85 C)
     - fast_cold (2.625 V, -40 C)
     - fast_hot (2.625 V, 85 C)
     - Status
   * - Every HBT, V_ce (upconv, extracted core)
     - <= 1.6 V
     - 1.495 V (140)
     - 1.506 V (140)
     - 1.461 V (160)
     - 1.571 V (140)
     - 1.572 V (160)
     - met
   * - Every HBT, V_bc (upconv, extracted core)
     - <= 0.3 V
     - 0.138 V (150)
     - 0.284 V (150)
     - 0.208 V (140)
     - 0.290 V (160)
     - 0.227 V (150)
     - met
   * - Every thin-oxide MOS, V_ds, V_db, V_gs (upconv, extracted core)
     - <= 1.6 V
     - 1.078 V
     - 0.928 V
     - 0.941 V
     - 1.228 V
     - 1.242 V
     - met
   * - Every thick-oxide MOS, V_ds, V_gs (upconv, extracted core)
     - <= 3.0 V
     - 2.393 V
     - 2.260 V
     - 2.250 V
     - 2.532 V (160)
     - 2.527 V
     - met
   * - Every thick-oxide MOS, V_db (upconv, extracted core)
     - none judged
     - 2.393 V
     - 2.260 V
     - 2.250 V
     - 2.532 V (160)
     - 2.527 V
     - printed
   * - Every HBT, V_ce, IREF 80 and 120 uA (upconv, 150 GHz)
     - <= 1.6 V
     - not run
     - 1.510 V (120 uA)
     - not run
     - 1.560 V (120 uA)
     - not run
     - met
   * - Every HBT, V_bc, IREF 80 and 120 uA (upconv, 150 GHz)
     - <= 0.3 V
     - not run
     - 0.353 V (120 uA)
     - not run
     - 0.326 V (120 uA)
     - not run
     - missed
   * - Quad V_ce (model, extracted core)
     - <= 1.5 V
     - 1.027 V
     - 1.087 V
     - 0.975 V
     - 1.134 V
     - 0.985 V
     - met
   * - Quad V_bc (model, extracted core)
     - <= 0.2 V
     - 0.070 V
     - 0.035 V
     - -0.023 V
     - 0.187 V
     - 0.118 V
     - met
   * - Lower pair V_bc (model, extracted core)
     - <= 0.2 V
     - 0.082 V
     - 0.158 V
     - 0.085 V
     - 0.093 V
     - 0.045 V
     - met
   * - Baseband pair V_bc (model, extracted core)
     - <= 0.2 V
     - 0.064 V
     - 0.147 V
     - 0.208 V
     - -0.099 V
     - -0.061 V
     - missed
   * - Lower-pair tails, least V_ds (model, extracted core)
     - >= 0.3 V
     - 0.513 V
     - 0.311 V
     - 0.463 V
     - 0.567 V
     - 0.750 V
     - met
   * - Baseband tails, least V_ds (model, extracted core)
     - >= 0.3 V
     - 0.553 V
     - 0.424 V
     - 0.650 V
     - 0.441 V
     - 0.675 V
     - met
   * - LO driver V_ce (lodrv_bias, extracted core)
     - <= 1.5 V
     - 1.487 V
     - 1.499 V
     - 1.453 V
     - 1.542 V
     - 1.562 V
     - missed
   * - LO driver V_bc (lodrv_bias, extracted core)
     - <= 0.2 V
     - 0.136 V (no row)
     - 0.284 V
     - 0.183 V
     - 0.283 V
     - 0.228 V
     - missed
   * - RF buffer V_ce (rfbuf_bias, schematic)
     - <= 1.5 V
     - 1.233 V (no row)
     - 1.174 V (no row)
     - 1.215 V (no row)
     - 1.271 V
     - 1.285 V
     - met

Every HBT and MOS transistor stays inside the ratings that its rows judge at 2.625 V, over the
whole transient, with the nominal 100 uA of IREF: the highest HBT V_ce is 1.572 V (fast_hot, 160 GHz) and the highest V_bc
0.290 V (fast_cold, 160 GHz). The level loop starts every run at its ceiling, with no LO, and
its first LO cycles are counted. The thin-oxide transistors reach 1.242 V at fast_hot on the
level loop's bias mirror (xmgs in lolevel), the thick-oxide ones 2.532 V of V_ds at fast_cold on
the vlocm sink of the bias cell. The kit's thick-oxide card also rates V_db at 1.6 V, the thin
oxide's figure, which every thick-oxide sink near vcc and every PMOS with a low drain passes. The
SG13G2 Process Specification gives those junctions 12 V of breakdown (sections 2.4 and 2.5), so
the thick oxide's V_db is printed and not judged; it stands in ``signoff/pending``
(thick-oxide-vdb).

At 2.375 V and -40 C (slow_cold) the stack keeps its headroom: the mixer's lower-pair tails hold
0.311 V of V_ds and the baseband tails 0.424 V, and every V_bc stays under 0.3 V. The project's
own 1.5 V and 0.2 V targets are missed in the LO driver (V_ce at fast_cold and fast_hot, V_bc at
slow_cold, fast_cold and fast_hot) and in the baseband pair at slow_hot; these rows stand open in
``signoff/pending``.

IREF at 80 and 120 uA is a row of its own at slow_cold and fast_cold. V_ce holds (1.560 V),
since the LO output pair's tail and base divider do not follow IREF. V_bc does not hold at
120 uA (0.353 V at slow_cold, 0.326 V at fast_cold): the LO driver's input devices, whose bias
copies IREF into their current, and the bias cell's own references pass 0.3 V there.

Design
------

Two baseband buffers (bbbuf) drive the lower pairs of two double-balanced Gilbert mixers. The
mixers' quads share their collectors, so the I and Q output currents add on one differential
node. An interstage network couples that node into a common-base cascode RF buffer (rfbuf), which
drives the 50 ohm RF port through a Marchand balun. A bias cell mirrors the 100 uA reference into
every block.

Quadrature is made once, at the carrier. The LO pin feeds a matching network and a balun into a
quasi-differential LO driver, whose current-steering output pair is switched from cutoff. The
driver drives a differential quadrature hybrid built from two lumped couplers, with its isolated
port terminated. Its two outputs drive the mixers' LO ports directly, with no multiplier or
divider. The I mixer takes the hybrid's lagging output and the Q mixer its
through output, so that with the I tone leading Q by 90 degrees the wanted upper sideband adds and
the image cancels. Swapping I and Q selects the lower sideband.

A level loop (lolevel) sets the output pair's tail. Four emitter followers on the I and Q quad
bases share one node, which rises with the LO's amplitude; a replica follower gives its level
with no LO. A preamplifier compares the two against a step that tracks the followers' own
temperature slope, and a pair steers a PTAT current between the tail's line and a dump. The tail
runs between a floor of 0.3 of that current and its ceiling, about 2.2 mA at slow_cold, 2.9 mA at
fast_cold and 2.8 mA at slow_hot, copied 1:5 into the tail's twenty fingers. With no LO the loop
rests at the ceiling, so every start sees it for the first LO cycles, and the ceiling is chosen
so that the pair's V_ce and V_bc hold then. The loop settles within about 0.5 ns (lostep; the
whole-circuit windows start there). Its detector and replica sinks, whose drains sit a V_be
under vlocm, are thick-oxide devices on the pair's V_be/R base-divider line.

.. list-table:: LO at the quads (lo_swing, extracted core)
   :header-rows: 1
   :widths: 46 27 27

   * - Case
     - Held level
     - Target
   * - Five corners, 140 to 160 GHz, 0 dBm, both quads
     - 114.7 to 184.8 mV
     - 140 to 190 mV
   * - -6 dBm against 0 dBm, tt, 150 GHz
     - -1.21 dB
     - +-0.7 dB
   * - +3 dBm against 0 dBm, tt, 150 GHz
     - +0.23 dB
     - +-0.7 dB
   * - -6 dBm, slow_hot, 140 to 160 GHz
     - 67.5 to 84.4 mV
     - >= 120 mV

The loop sits at its ceiling at slow_hot and at slow_cold at 160 GHz, where the level falls short
of 140 mV, and at tt with -6 dBm of LO. The phase error between the quads is -0.35 to +0.91
degrees and the amplitude error -0.20 to +0.25 dB.

The baluns, the hybrid and the matching lines are lumped models of L, C and K and sit outside the
drawn core. Every inductor, in these models and in the cells, is L in parallel with R_p and in
series with the DC resistance R_dc of its planned track and via stacks (TopMetal2 at
0.011 ohm/sq, TopMetal1 at 0.018 ohm/sq). R_p is chosen so that the inductor's Q is 15 at
150 GHz. Only R_dc carries DC, and every drop that sets a current or a headroom is in rppd, so no
bias point rests on the loss model. The RF buffer's 12 mA, for example, is set by 24.8 ohm of
rppd in each emitter return. It reads 11.53 to 12.46 mA over the five corners (rfbuf_bias) and
moved by -1.6 to +0.8 % with each choke's R_dc doubled and halved (Design failures, Passive
models). The hybrid was refitted for this model (181 pH lines, new end and ground capacitances,
K unchanged), because the parallel loss had turned its quadrature by 10 to 17 degrees. The 20 pH
ground returns of bbbuf and the mixers carry 1.1 ohm of rppd each to damp the tails' common mode,
which oscillated at 12 GHz at fast_cold with the tracks' 0.15 ohm alone.

.. list-table:: Blocks
   :header-rows: 1
   :widths: 18 30 52

   * - Block
     - Cell
     - Function
   * - Bias
     - cells/bias.sp
     - IREF mirrors, V_be/R tail line, vlocm = vcc - 0.1 V, vcas = vcc/2 + V_be, beta-helper
       replica lines for the LO driver and the RF buffer
   * - Baseband buffer (2)
     - cells/bbbuf.sp
     - 100 ohm termination, twelve emitter followers a side, compensated level shift, degenerated
       pair with rppd loads
   * - Mixer (2)
     - cells/mixer.sp, cells/mixquad.sp (drawn)
     - lower pair of six a side at 3.36 mA tails (1.5 mA a side bled from vcc), quad of two
       instances per transistor as a common-centroid cross-quad
   * - LO driver
     - cells/lostage.sp, cells/lodrv.sp (drawn)
     - quasi-differential degenerated cascode with damped chokes, switched output pair on the
       level loop's tail line
   * - LO level loop
     - cells/lolevel.sp, detector followers in cells/mixer.sp
     - followers on the quad bases against a replica, a preamplifier, and a pair that steers a
       PTAT ceiling into the output pair's tail; the pair's V_be/R base-divider line
   * - RF buffer
     - cells/rfbuf.sp
     - differential common-base cascode fed by the interstage
   * - Passives
     - cells/passive/\*.sp
     - match_lo, balun_lo, hybrid, inter, balun_rf

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Port
     - Direction
     - Description
   * - vcc, gnd
     - supply
     - 2.375 to 2.625 V, shared with the register logic's 70 MHz clock
   * - bbi_p, bbi_n
     - input
     - I baseband, DC-coupled, 100 ohm differential termination on chip (floating)
   * - bbq_p, bbq_n
     - input
     - Q baseband, as the I channel
   * - lo
     - input
     - LO, single-ended, 50 ohm, AC-coupled on chip
   * - rf
     - output
     - RF, single-ended, 50 ohm, AC-coupled through balun_rf
   * - iref
     - input
     - bias reference current, 100 uA into the pin from a source on vcc

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 34 12 12 12 30

   * - Parameter
     - Min
     - Typ
     - Max
     - Note
   * - Supply voltage
     - 2.375 V
     - 2.5 V
     - 2.625 V
     -
   * - Temperature
     - -40 C
     - 27 C
     - 85 C
     -
   * - LO frequency
     - 140 GHz
     - 150 GHz
     - 160 GHz
     -
   * - LO power, available from 50 ohm
     -
     - 0 dBm
     -
     - see "Limitations" for other levels
   * - Baseband tone, each channel
     -
     - 100 mVrms
     -
     - differential, open circuit, from 50 ohm a side
   * - Baseband tone frequency
     - 250 MHz
     -
     - 1.25 GHz
     - gain flatness row
   * - Baseband common mode
     -
     - 2.4 V
     -
     - from the source, at every corner
   * - Baseband DC trim offset
     - -50 mV
     -
     - +50 mV
     - differential, each channel
   * - IREF
     - 80 uA
     - 100 uA
     -
     - the bias lines follow IREF from 80 to 120 uA, but 120 uA takes the HBTs' V_bc past 0.3 V
       at slow_cold and fast_cold (see above)
   * - RF load
     -
     - 50 ohm
     -
     -

The corners combine slow process with the low supply and fast process with the high one.

.. list-table:: Corners
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors, capacitors, HBTs
   * - tt
     - tt
     - 2.5 V
     - 27 C
     - typical
   * - slow_cold
     - ss
     - 2.375 V
     - -40 C
     - wcs
   * - slow_hot
     - ss
     - 2.375 V
     - 85 C
     - wcs
   * - fast_cold
     - ff
     - 2.625 V
     - -40 C
     - bcs
   * - fast_hot
     - ff
     - 2.625 V
     - 85 C
     - bcs

Results
-------

Conversion gain is the wanted-sideband power into the 50 ohm RF port over the power available
from both 100 ohm baseband sources together (-13 dBm). Image rejection is the wanted sideband over
the image, and LO leakage the LO over the wanted sideband. Sidebands are read from a coherent 4 ns
window after 0.5 ns of settling. Mismatch runs take 10 fixed-seed samples at tt. The flatness
bench drives its three tones together in one transient, each at 1/sqrt(5) of the specification's
amplitude. The whole-circuit decks use the KLU solver.

.. list-table:: The specification's rows
   :header-rows: 1
   :widths: 22 10 12 20 11 14 11

   * - Row
     - Limit
     - Worst
     - Where
     - Bench
     - Source
     - Status
   * - function_typical
     - >= -12 dB
     - +4.17 dB
     - tt, 150 GHz
     - upconv
     - extracted core
     - met
   * - sideband_flip
     - >= 20 dB
     - 38.6 dB
     - slow_hot, 150 GHz, I and Q swapped
     - upconv
     - extracted core
     - met
   * - conv_gain
     - >= -12 dB
     - -7.52 dB
     - slow_hot, 160 GHz
     - upconv
     - extracted core
     - met
   * - image_rejection
     - >= 20 dB
     - 36.0 dB
     - fast_hot, 160 GHz
     - upconv
     - extracted core
     - met
   * - image_rejection_mismatch
     - >= 20 dB
     - 21.9 dB
     - tt, 160 GHz, sample 5
     - upconv
     - extracted core
     - met
   * - lo_leakage
     - <= -20 dBc
     - -50.1 dBc
     - fast_hot, 150 GHz
     - upconv
     - extracted core
     - met
   * - lo_leakage_mismatch
     - <= -20 dBc
     - -19.62 dBc
     - tt, 160 GHz, sample 10
     - upconv
     - extracted core
     - missed (3 of 30 values); also at slow_hot (below)
   * - gain_flatness
     - <= 1 dB
     - 0.31 dB
     - fast_cold
     - flatness
     - extracted core
     - met
   * - spur_sideband
     - <= -45 dBc
     - -51.2 dBc
     - slow_hot
     - model
     - model
     - met
   * - spur_lo
     - <= -45 dBc
     - -71.0 dBc
     - slow_hot
     - model
     - model
     - met
   * - oip3
     - >= 0 dBm
     - -2.16 dBm
     - slow_hot (+3.71 dBm at slow_cold)
     - model
     - model
     - missed at slow_hot
   * - supply_current
     - <= 80 mA
     - 51.6 mA
     - tt, 150 GHz
     - upconv
     - extracted core
     - met
   * - vce_max
     - <= 1.6 V
     - 1.572 V
     - fast_hot, 160 GHz
     - upconv
     - extracted core
     - met
   * - vbc_max
     - <= 0.3 V
     - 0.290 V
     - fast_cold, 160 GHz
     - upconv
     - extracted core
     - met
   * - rfbuf_mu
     - >= 1
     - 1.015
     - every corner alike (differential, 1 GHz)
     - rfmu
     - schematic
     - met
   * - bias_loop_stability
     - >= 45 deg
     - 64.3 deg
     - fast_hot
     - biasloop
     - extracted core (lodrv)
     - met
   * - model_agreement
     - <= 1 dB
     - 0.18 dB
     - slow_hot
     - model
     - model against extracted core
     - met
   * - lo_leakage_trimmed (stretch)
     - <= -35 dBc
     - -33.18 dBc
     - tt, 150 GHz, sample 10
     - trim
     - extracted core
     - missed (2 of 10 samples)
   * - oip3_stretch (stretch)
     - >= 5 dBm
     - -2.16 dBm
     - slow_hot (+6.48 dBm at tt)
     - model
     - model
     - missed at slow_hot and slow_cold
   * - logic_bench, logic_bench_checks, logic_reset
     - 0 mismatches, >= 7936 checks, 0 unknown outputs
     - 0, 32,110, 0
     - Icarus
     - regs, regs_reset
     - RTL
     - met
   * - logic_setup_slack, logic_hold_slack, logic_route_violations
     - >= 0 ns, >= 0 ns, 0
     - +9.95 ns, +0.057 ns, 0
     - slow and fast Liberty corners, 5 % derate, 70 MHz
     - regs_flow
     - routed block (ORFS)
     - met

The LO leakage with mismatch misses its row on one sample. Sample 10 reads -19.87, -19.80 and
-19.62 dBc at 140, 150 and 160 GHz, so 3 of the 30 values lie over -20 dBc; the next worst,
sample 6, reads -21.44 dBc at 150 GHz. The row runs its ten samples at tt alone, as every
mismatch row does. Run with the same ten samples at slow_hot, 160 GHz, it fails there too, by
more than at tt; the other corners are not run with mismatch. The row stands open in
``signoff/pending``. The trim by DC offsets at the baseband inputs brings 8 of the 10 samples
under the stretch row's -35 dBc at 150 GHz; samples 2 and 10 stay at -34.59 and -33.18 dBc.

.. list-table:: Conversion gain, dB (upconv, extracted core, 1.25 GHz tones)
   :header-rows: 1

   * - Corner
     - 140 GHz
     - 150 GHz
     - 160 GHz
   * - tt
     - +4.66
     - +4.17
     - +2.48
   * - slow_cold
     - +3.40
     - +2.32
     - +0.06
   * - slow_hot
     - -2.65
     - -4.42
     - -7.52
   * - fast_cold
     - +9.12
     - +9.84
     - +9.22
   * - fast_hot
     - +5.87
     - +6.17
     - +5.08

.. figure:: conv_gain.png
   :alt: conversion gain against LO frequency at five corners

   Conversion gain against LO frequency at the five corners, 1.25 GHz tones, with the -12 dB
   limit. upconv, extracted core. Drawn by ``make plots`` from the run's ``spec/values.csv``.

.. figure:: lo_leakage_mismatch.png
   :alt: LO leakage of each mismatch sample at tt

   LO leakage before trim for each of the 10 mismatch samples at tt, at 140, 150 and 160 GHz, with
   the -20 dBc limit. upconv, extracted core. Drawn by ``make plots``.

.. figure:: image_rejection_mismatch.png
   :alt: image rejection of each mismatch sample at tt

   Image rejection for each of the 10 mismatch samples at tt, at 140, 150 and 160 GHz, with the
   20 dB limit. upconv, extracted core. Drawn by ``make plots``.

Drawn core
----------

The two mixer quads and the LO driver core are drawn by ``layout/core.py`` (gdstk) from the kit's
npn13G2 cell and its rppd PCells. Each quad is a common-centroid cross-quad of its eight
instances, mirror-symmetric about its centre line, with each tail's emitters joined locally and
the two tails crossing once at right angles. The LO driver is two mirrored compact halves. Each
cell is signed off on its own (``signoff/mixquad.toml``, ``signoff/lodrv.toml``), and both gave
SIGNOFF PASS in the same CI run.

.. list-table::
   :header-rows: 1

   * - Cell
     - DRC
     - LVS
     - Extracted wiring
     - Own row on the extracted netlist
   * - mixquad
     - no violation
     - 8 devices, 7 ports match
     - 26.42 fF
     - quad_commutation 0.521 worst (slow_hot), limit 0.45
   * - lodrv
     - no violation
     - 35 devices, 14 ports match
     - 151.8 fF
     - lodrv_output_current 1.195 mA worst (slow_hot), limit 0.85 mA

.. figure:: mixquad.png
   :alt: mixquad layout

   mixquad as drawn. Made by ``make layout-png`` (``layout/plot.py``) from the GDS of
   ``layout/core.py``.

.. figure:: lodrv.png
   :alt: lodrv layout

   lodrv as drawn. Made by ``make layout-png`` (``layout/plot.py``) from the GDS of
   ``layout/core.py``.

Supply current
--------------

thrquad draws 51.6 mA at tt (upconv, supply_current), and 47.7 to 56.4 mA over the five corners
and three LO frequencies (upconv run logs, no row). That is within the 80 mA row but above the
specification's budget of about 40 mA.

.. list-table:: Current by block, tt
   :header-rows: 1
   :widths: 22 14 14 50

   * - Block
     - Budget
     - thrquad
     - Source
   * - Baseband buffers (2)
     - 8 mA
     - 9.0 mA
     - design value, 4.5 mA each (1.75 mA pair tails, twelve followers a side)
   * - Mixers (2)
     - 8 mA
     - 13.4 mA
     - design value, 6.7 mA each (two 3.36 mA lower-pair tails)
   * - LO driver
     - 10 mA
     - 10.50 mA
     - lodrv_bias, row lodrv_current, with the LO applied, including the output pair's tail as
       the level loop sets it
   * - LO level loop
     -
     - 2.8 mA
     - operating point of the whole circuit with no LO (outside CI): 2.3 mA into lolevel and
       0.47 mA through the detector followers, besides the output pair's tail
   * - RF buffer
     - 12 mA
     - 12.05 mA
     - rfbuf_bias, row rfbuf_current, at rest
   * - Bias
     - 1 mA
     - 3.89 mA
     - bias bench, icc_bias_ma in its run log (no row), with IREF itself
   * - Total
     - about 40 mA
     - 51.6 mA
     - upconv, row supply_current

No bench measures a buffer or a mixer alone, so their figures are design values, and the block
column adds to 51.6 mA, the figure measured. The budget is
exceeded in four places. The mixers run 3.36 mA tails to hold the lower pair's intercept. The
buffers' pairs run 1.75 mA so that 579 ohm loads hold the output pole (Design failures, Baseband
buffer and mixer). The bias cell's two beta-helper references run at the currents of the stage
instances that they copy (1.25 mA for the LO driver, 1.0 mA for the RF buffer), because a 1:10
copy missed by V_T ln 10 (Design failures, Bias cell). The level loop has no budget of its own in
the plan.

Model
-----

The model (``thrquad/model.py``, the bench ``model``) carries the rows that CI cannot afford on
transistors: the output intercept and the 70 MHz spurs. It takes its parameters from block runs
of the same netlists at the corner it is run at, and checks itself against the whole circuit's
transient on conversion gain.

The wanted sideband at the RF port is built from the gains along the path:

.. math::

   v_w = 2 \, V_s \, G_{bb} \, G_{mix} \, Z_m \, G_{rf} \, L_p,
   \qquad \mathrm{CG} = \frac{v_w^2 / 2 R_L}{P_{av}}

:math:`V_s` is one source's open-circuit tone (141.4 mV pk differential) and :math:`P_{av}` the
50 uW available from both sources. :math:`G_{bb}` (the baseband buffer's tone at the lower-pair
bases), :math:`G_{mix}` (the I mixer's wanted current over that tone, at the LO chain's own level)
and :math:`Z_m` (the shared mixer node) come from the whole circuit with the Q tone off.
:math:`G_{rf}` (the RF buffer's voltage gain) and :math:`L_p` (the interstage's and the balun's
voltage ratio) come from an .ac run of the RF path driven at the mixer node. The I and Q mixers
each give half of :math:`v_w`. The run with the Q tone off also gives the I mixer's own rows
(quad_peak_current, mixer_wanted_current and the headroom of the quads, the lower pair, the
baseband pair and their tails), read over the LO and tone cycle.

Image rejection follows from the I/Q gain ratio :math:`g` and the phase error :math:`\varphi`,
which the model takes from the LO at the two quads:

.. math::

   \mathrm{IRR} = \frac{1 + 2 g \cos\varphi + g^2}{1 - 2 g \cos\varphi + g^2}

At tt, 150 GHz this gives 45.6 dB (model_image_rejection, the project's 30 dB row).

LO feed-through is the leakage phasor :math:`L_0` with no offset, plus the DC offsets
:math:`V_{os,I}` and :math:`V_{os,Q}` at the baseband inputs through their gains :math:`k_I` and
:math:`k_Q`:

.. math::

   L_{LO} = \left| L_0 + k_I V_{os,I} + j \, k_Q V_{os,Q} \right|

The front's first- and third-order coefficients come from the wanted sideband at half the
specification's tone and at the tone, where a two-tone test stays in its cubic range. With
:math:`y = a_1 x + a_3 x^3`, the input intercept and the cascade with the RF buffer's own
intercept (rfbuf_gain) are

.. math::

   x_{IP3} = \sqrt{\frac{4}{3} \left| \frac{a_1}{a_3} \right|},
   \qquad \frac{1}{P_{OIP3}} = \frac{1}{P_{front}} + \frac{1}{P_{rf}}

The model reads the same fit at each node of the front, so it shows which stage sets the
intercept: at every corner it is the quads.

The 70 MHz spur beside the wanted sideband comes from the ripple :math:`V_r` (20 mVpp behind
1 ohm), its transfer :math:`H` to the supply pin, and the supply sensitivity :math:`S` of the
complex gain (amplitude and phase, through the LO driver and the hybrid too):

.. math::

   \mathrm{spur} = \tfrac{1}{2} \, |S| \, V_r \, |H(70\ \mathrm{MHz})|,
   \qquad S = \frac{d \ln G}{d v_{cc}}

At 70 MHz the bias lines do not follow the supply as they do at DC, so :math:`S` is taken from
two quasi-static runs of the whole circuit, with the pin and every bias line where the real and
the imaginary part of the ripple put them (from an .ac run of the whole circuit fed through
1 ohm). The spur beside the LO adds the modulation of the LO feed-through itself to
:math:`|S|` times the binding leakage limit (-20 dBc), so it reads 20 dB under the sideband's.

The noise floor is printed as an estimate from .noise of the baseband buffer and the lower pair
alone, because ngspice has no periodic noise analysis and its devices are silent in transient.

.. list-table:: The model at each corner (model bench)
   :header-rows: 1

   * - corner
     - CG, model / transistors, dB
     - OIP3, dBm
     - spur_sb, dBc
     - spur_lo, dBc
     - abs(S), 1/V
     - noise floor estimate, dBm/Hz
   * - tt
     - +4.20 / +4.17
     - +6.48
     - -54.4
     - -73.3
     - 0.39
     - -153.5
   * - slow_cold
     - +2.42 / +2.32
     - +3.71
     - -52.9
     - -72.1
     - 0.46
     - -155.3
   * - slow_hot
     - -4.24 / -4.42
     - -2.16
     - -51.2
     - -71.0
     - 0.56
     - -162.0
   * - fast_cold
     - +9.89 / +9.84
     - +12.53
     - -57.5
     - -75.1
     - 0.27
     - -147.5
   * - fast_hot
     - +6.24 / +6.17
     - +9.88
     - -55.5
     - -73.9
     - 0.34
     - -151.3

The whole-circuit two-tone check (``make twotone``, slow_hot, 150 GHz, transistors with the
extracted core) was run before the inductor models were changed and before the level loop. It
read -3.60 and -3.47 dBm at 0.25 and 0.5 of the specification's tone, with an IM3 slope of 3.0,
against the model's -3.44 dBm on the same circuit. It has not been repeated against the model's
-2.16 dBm of this run.

Register map
------------

The register logic (``rtl/``, top ``thrquad_regs``) is an SPI slave (mode 0) clocked by the
70 MHz system clock, which samples SCK, SS_n and MOSI through two-stage synchronisers, so SCK may
run up to clk/8. A transaction is a command byte (bit 7 set for a read, then a 7-bit address)
followed by 8 data bits, MSB first. A register is written on the 16th SCK edge only, so raising
SS_n earlier abandons the transaction. MISO returns to 0 within three clock cycles of SS_n rising
and stays 0 while it is high. RSTN resets every
register asynchronously and is released synchronously.

.. list-table::
   :header-rows: 1

   * - address
     - name
     - bits
     - reset
   * - 0x00
     - READBACK
     - [7:0] read-only: the register that SELECT picks, or the identifier 0xD1 when SELECT is 0
     - 0xD1
   * - 0x01
     - SELECT
     - [4:0] read-back select; [7:5] stored and ignored
     - 0x00
   * - 0x02
     - TRIM_I
     - [7:0] the I offset-trim code (trim_i)
     - 0x80
   * - 0x03
     - TRIM_Q
     - [7:0] the Q offset-trim code (trim_q)
     - 0x80
   * - 0x04
     - BIAS_LO
     - [3:0] the LO driver's bias trim (bias_lo); [7:4] stored, unused
     - 0x08
   * - 0x05
     - BIAS_RF
     - [3:0] the RF buffer's bias trim (bias_rf); [7:4] stored, unused
     - 0x08
   * - 0x06 to 0x1F
     - spare
     - [7:0] read and write
     - 0x00
   * - 0x20 to 0x7F
     - none
     - writes are ignored and reads return 0
     -

READBACK is also on the eight parallel outputs mux_out. The DACs that take the trim and bias codes
are later work.

Limitations
-----------

* The LO leakage with mismatch misses the specification's -20 dBc on 3 of 30 values, all on
  sample 10, with -19.62 dBc worst (160 GHz, tt). The row is run at tt alone. With the same ten
  samples it also fails at slow_hot, 160 GHz, by more than at tt, and the other corners are not
  run with mismatch. The trim reaches the stretch row's -35 dBc on 8 of the 10 samples
  (-33.18 dBc worst).
* The model's OIP3 at slow_hot is -2.16 dBm, under the specification's 0 dBm. The quads'
  compression sets it. The whole-circuit two-tone check agreed with the model before the inductor
  models were changed and before the level loop (Model).
* The LO level at the quads leaves its 140 to 190 mV window at 4 of 15 points on each quad: at
  slow_hot at every frequency, down to 114.7 mV at 160 GHz, and at slow_cold at 160 GHz
  (135.8 mV), where the level loop sits at its ceiling. It reaches 184.8 mV at fast_cold,
  160 GHz.
* With -6 dBm of LO the gain at tt, 150 GHz falls 1.03 dB from its value at 0 dBm, against the
  project's 1 dB row, and the level falls 1.21 dB; at slow_hot the quads see 67.5 to 84.4 mV.
  With +3 dBm the gain rises 0.19 dB.
* With IREF at 120 uA the HBTs' V_bc reaches 0.353 V at slow_cold and 0.326 V at fast_cold,
  over the locked 0.3 V that holds at the nominal 100 uA.
* The chain's IIP3 (baseband buffer and lower pair) is +8.69 dBm at slow_hot and +10.10 dBm at tt,
  against the project's +12 dBm.
* The buffer's input offset is 2.05 mV sigma (10 samples at tt), against its 1.7 mV allocation in
  the leakage budget.
* The LO stage draws 11.12 mA at fast_hot, over the project's 9 to 11 mA, and the driver's current
  rises 1.117 times with the LO at fast_cold, over its 1.1.
* The conversion gain at fast_cold, 150 GHz is +9.84 dB, above the plan's +6 dB target for the
  best corner.
* The kit's thick-oxide card rates V_db at 1.6 V, which the thick-oxide devices pass (2.532 V at
  fast_cold); the process specification's 12 V junction breakdown is taken instead (Mixer-stack
  headroom).
* At fast_cold, 160 GHz the CI time step (0.2 ps at reltol 4e-4) reads the gain 0.06 dB low and
  the image rejection 1.2 dB high against a reference at 0.1 ps and reltol 1e-4 (upconv, outside
  CI, before the level loop, Design failures, Run time). At tt, 150 GHz both lie within their
  0.05 dB and 0.5 dB bars.
* ``make crossings`` (outside CI, trap at reltol 4e-4, with the new inductor models, before the
  level loop) found misses at corners that combine fast passives with slow HBTs and the other way
  round, such as 0.746 mA of wanted mixer current and an LO driver V_bc of 0.291 V. The RF
  buffer's current stays within its 10.8 to 13.2 mA there (11.07 and 13.10 mA). None is mended.

Each stands in ``signoff/pending`` with its reason, and ``Design failures`` records the attempts.
