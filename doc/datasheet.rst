thrquad datasheet
=================

thrquad is a direct-conversion I/Q upconverter for the transmit path of a 140 to 160 GHz
backhaul radio, built on IHP SG13G2 npn13G2 HBTs at 2.5 V. It takes two differential baseband
channels and delivers the wanted sideband into a 50 ohm single-ended RF port.

Unless a line says otherwise, every figure in this datasheet comes from the CI run of commit
19bc29c (``.ci/run`` on a clean clone, ``signoff run signoff/thrquad.toml``). In that run the
whole circuit is on transistors, with the mixer quads (mixquad) and the LO driver core (lodrv)
taken from their extracted layout and every other block from its schematic. The tables call this
source *extracted core*. A bench that contains no drawn cell is marked *schematic*. No figure comes
from the model, which is not built yet.

Mixer-stack headroom
--------------------

npn13G2 has a BVceo of about 1.6 V, so every HBT must stay under 1.6 V of V_ce at the high supply,
and the stacked mixer, buffer and tail devices must keep their headroom at the low supply and
-40 C. The whole-circuit figures (upconv) are the highest V_ce and the highest terminal V_bc of
every HBT in thrquad over the 4 ns window, read by generated probes on each device, at 140, 150
and 160 GHz. The block figures come from the mixer bench (the whole circuit with the Q tone off,
150 GHz), lodrv_bias (the LO chain loaded as in thrquad, 150 GHz) and rfbuf_bias (the RF buffer
with a stand-in for the mixers, 0.9 mA pk of 150 GHz drive), each taken over the signal cycle.

The locked limits are 1.6 V of V_ce and 0.3 V of V_bc. The block rows hold the project's tighter
targets (1.5 V of V_ce, 0.2 V of V_bc and 0.3 V of tail V_ds).

.. list-table:: Headroom at the extreme corners (upconv: highest of the three LO frequencies, in GHz in parentheses)
   :header-rows: 1
   :widths: 26 9 13 13 13 13 13

   * - Figure (bench, source)
     - Limit
     - fast_cold (2.625 V, -40 C)
     - fast_hot (2.625 V, 85 C)
     - slow_cold (2.375 V, -40 C)
     - Worst of five corners
     - Status
   * - Every HBT, V_ce (upconv, extracted core)
     - <= 1.6 V
     - 1.545 V (160)
     - 1.569 V (160)
     - 1.588 V (160)
     - 1.588 V, slow_cold
     - met
   * - Every HBT, V_bc (upconv, extracted core)
     - <= 0.3 V
     - 0.294 V (160)
     - 0.152 V (150)
     - 0.275 V (150)
     - 0.294 V, fast_cold
     - met
   * - Quad V_ce (mixer, extracted core)
     - <= 1.5 V
     - 1.147 V
     - 0.980 V
     - 1.080 V
     - 1.147 V, fast_cold
     - met
   * - Quad V_bc (mixer, extracted core)
     - <= 0.2 V
     - 0.238 V
     - 0.140 V
     - 0.062 V
     - 0.238 V, fast_cold
     - missed
   * - Lower pair V_bc (mixer, extracted core)
     - <= 0.2 V
     - 0.094 V
     - 0.049 V
     - 0.156 V
     - 0.156 V, slow_cold
     - met
   * - Baseband pair V_bc (mixer, extracted core)
     - <= 0.2 V
     - -0.103 V
     - -0.064 V
     - 0.150 V
     - 0.209 V, slow_hot
     - missed
   * - Lower-pair tails, least V_ds (mixer, extracted core)
     - >= 0.3 V
     - 0.570 V
     - 0.753 V
     - 0.308 V
     - 0.308 V, slow_cold
     - met
   * - Baseband tails, least V_ds (mixer, extracted core)
     - >= 0.3 V
     - 0.441 V
     - 0.675 V
     - 0.424 V
     - 0.424 V, slow_cold
     - met
   * - LO driver V_ce (lodrv_bias, extracted core)
     - <= 1.5 V
     - 1.532 V
     - 1.558 V
     - 1.570 V
     - 1.570 V, slow_cold
     - missed
   * - LO driver V_bc (lodrv_bias, extracted core)
     - <= 0.2 V
     - 0.284 V
     - 0.138 V
     - 0.270 V
     - 0.284 V, fast_cold
     - missed
   * - RF buffer V_ce (rfbuf_bias, schematic)
     - <= 1.5 V
     - 1.284 V
     - 1.297 V
     - not run
     - 1.297 V, fast_hot
     - met

Every HBT stays under the locked 1.6 V and 0.3 V at every corner. Note that the highest V_ce of
the circuit is found at slow_cold and not at the high supply. In the block benches the LO driver
comes nearest the limit there, at 1.570 V. The RF buffer's V_ce row is judged at
the two fast corners only. The project's own 1.5 V and 0.2 V targets are missed in the LO driver
(V_ce at four of five corners, V_bc at slow_cold and fast_cold), in the quads at fast_cold and in
the baseband pair at slow_hot. These rows stand open in ``signoff/pending``.

The headroom holds with the nominal 100 uA of IREF. ``make iref`` (outside CI, gear integration at
reltol 1e-4) found that 120 uA at slow_cold raises the LO output pair's tail with it, which gives
1.712 V of V_ce and 0.345 V of V_bc (design review, case D9, not mended). With 80 uA the same run
read 1.434 V and 0.195 V at slow_cold, and 1.544 V and 0.227 V at fast_cold.

Design
------

Two baseband buffers (bbbuf) drive the lower pairs of two double-balanced Gilbert mixers. The
mixers' quads share their collectors, so the I and Q output currents add on one differential
node. An interstage network couples that node into a common-base cascode RF buffer (rfbuf), which
drives the 50 ohm RF port through a Marchand balun. A bias cell mirrors the 100 uA reference into
every block.

Quadrature is made once, at the carrier. The LO pin feeds a matching network and a balun into a
quasi-differential LO driver, whose current-steering output pair is switched from cutoff on a
fixed 2 mA tail. The driver drives a differential quadrature hybrid built from two lumped
couplers, with its isolated port terminated. Its two outputs drive the mixers' LO ports directly,
with no multiplier or divider. The I mixer takes the hybrid's lagging output and the Q mixer its
through output, so that with the I tone leading Q by 90 degrees the wanted upper sideband adds and
the image cancels. Swapping I and Q selects the lower sideband.

At the quads the LO runs from 110.0 to 210.4 mV pk differential over the corners and the band,
with a phase error of -0.02 to +2.05 degrees and an amplitude error of -0.19 to +0.19 dB
(lo_swing, extracted core).

The baluns, the hybrid and the matching lines are lumped models (ideal L, C and K with a series R
for a Q of 15 at 150 GHz) and sit outside the drawn core.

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
     - lower pair of six a side at 3.5 mA tails (1.5 mA a side bled from vcc), quad of two
       instances per transistor as a common-centroid cross-quad
   * - LO driver
     - cells/lostage.sp, cells/lodrv.sp (drawn)
     - quasi-differential degenerated cascode with damped chokes, switched output pair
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
     - the bias lines follow IREF from 80 to 120 uA, but 120 uA at slow_cold breaks the headroom
       limits (see above)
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
window after 0.5 ns of settling. Mismatch runs take 10 fixed-seed samples at tt.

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
     - +4.52 dB
     - tt, 150 GHz
     - upconv
     - extracted core
     - met
   * - sideband_flip
     - >= 20 dB
     - 36.7 dB
     - fast_cold, 150 GHz, I and Q swapped
     - upconv
     - extracted core
     - met
   * - conv_gain
     - >= -12 dB
     - -7.93 dB
     - slow_hot, 160 GHz
     - upconv
     - extracted core
     - met
   * - image_rejection
     - >= 20 dB
     - 35.0 dB
     - slow_hot, 140 GHz
     - upconv
     - extracted core
     - met
   * - image_rejection_mismatch
     - >= 20 dB
     - 25.4 dB
     - tt, 150 GHz, sample 5
     - upconv
     - extracted core
     - met
   * - lo_leakage
     - <= -20 dBc
     - -57.5 dBc
     - fast_hot, 160 GHz
     - upconv
     - extracted core
     - met
   * - lo_leakage_mismatch
     - <= -20 dBc
     - -20.54 dBc
     - tt, 160 GHz, sample 8
     - upconv
     - extracted core
     - met
   * - gain_flatness
     - <= 1 dB
     - 0.27 dB
     - fast_cold
     - flatness
     - extracted core
     - met
   * - spur_sideband
     - <= -45 dBc
     - not yet run
     -
     - model
     - model
     - not yet run
   * - spur_lo
     - <= -45 dBc
     - not yet run
     -
     - model
     - model
     - not yet run
   * - oip3
     - >= 0 dBm
     - not yet run
     -
     - model
     - model
     - not yet run
   * - supply_current
     - <= 80 mA
     - 48.8 mA
     - tt, 150 GHz
     - upconv
     - extracted core
     - met
   * - vce_max
     - <= 1.6 V
     - 1.588 V
     - slow_cold, 160 GHz
     - upconv
     - extracted core
     - met
   * - vbc_max
     - <= 0.3 V
     - 0.294 V
     - fast_cold, 160 GHz
     - upconv
     - extracted core
     - met
   * - rfbuf_mu
     - >= 1
     - 1.067
     - fast_cold
     - rfmu
     - schematic
     - met
   * - bias_loop_stability
     - >= 45 deg
     - 64.4 deg
     - fast_hot
     - biasloop
     - extracted core (lodrv)
     - met
   * - model_agreement
     - <= 1 dB
     - not yet run
     -
     - model
     - model
     - not yet run
   * - lo_leakage_trimmed (stretch)
     - <= -35 dBc
     - -45.75 dBc
     - tt, 150 GHz, sample 6
     - trim
     - extracted core
     - met
   * - oip3_stretch (stretch)
     - >= 5 dBm
     - not yet run
     -
     - model
     - model
     - not yet run
   * - logic_bench, logic_bench_checks, logic_reset
     - 0 mismatches, >= 7936 checks, 0 unknown outputs
     - not yet run
     -
     - regs, regs_reset
     - logic
     - not yet run
   * - logic_setup_slack, logic_hold_slack, logic_route_violations
     - >= 0 ns, >= 0 ns, 0
     - not yet run
     -
     - regs_flow
     - logic
     - not yet run

Until the model runs, the design review's estimate of OIP3 from the block benches, which leaves
out the quads' compression, is +3.5 dBm at slow_hot and +12.0 dBm at tt.

The LO leakage with mismatch meets its row by 0.54 dB. Three of the ten samples (4, 6 and 8) lie
within 1.3 dB of -20 dBc at every LO frequency. The trim by DC offsets at the baseband inputs
brings every sample to -45.75 dBc or less at 150 GHz.

.. list-table:: Conversion gain, dB (upconv, extracted core, 1.25 GHz tones)
   :header-rows: 1

   * - Corner
     - 140 GHz
     - 150 GHz
     - 160 GHz
   * - tt
     - +4.39
     - +4.52
     - +2.66
   * - slow_cold
     - +3.56
     - +2.87
     - +0.50
   * - slow_hot
     - -3.39
     - -4.77
     - -7.93
   * - fast_cold
     - +8.98
     - +10.43
     - +10.07
   * - fast_hot
     - +5.30
     - +6.42
     - +5.44

.. figure:: conv_gain.png
   :alt: conversion gain against LO frequency at five corners

   Conversion gain against LO frequency at the five corners, 1.25 GHz tones, with the -12 dB
   limit. upconv, extracted core, CI run of commit 19bc29c. Drawn by ``make plots`` from that
   run's ``spec/values.csv``.

.. figure:: lo_leakage_mismatch.png
   :alt: LO leakage of each mismatch sample at tt

   LO leakage before trim for each of the 10 mismatch samples at tt, at 140, 150 and 160 GHz, with
   the -20 dBc limit. upconv, extracted core, CI run of commit 19bc29c. Drawn by ``make plots``.

.. figure:: image_rejection_mismatch.png
   :alt: image rejection of each mismatch sample at tt

   Image rejection for each of the 10 mismatch samples at tt, at 140, 150 and 160 GHz, with the
   20 dB limit. upconv, extracted core, CI run of commit 19bc29c. Drawn by ``make plots``.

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
     - 35 devices, 13 ports match
     - 151.6 fF
     - lodrv_output_current 1.194 mA worst (slow_hot), limit 0.85 mA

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

thrquad draws 48.8 mA at tt (upconv, supply_current), and 45.4 to 52.7 mA over the five corners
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
     - 9.2 mA
     - design value, 4.6 mA each (1.8 mA pair tails, twelve followers a side)
   * - Mixers (2)
     - 8 mA
     - 14 mA
     - design value, 7 mA each (two 3.5 mA lower-pair tails)
   * - LO driver
     - 10 mA
     - 10.34 mA
     - lodrv_bias, row lodrv_current, with the LO applied, including the output pair's 2 mA tail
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
     - 48.8 mA
     - upconv, row supply_current

No bench measures a buffer or a mixer alone, so their figures are design values, and the block
column adds to 49.5 mA rather than exactly to the 48.8 mA measured. The budget is exceeded in
three places. The mixers run 3.5 mA tails to hold the lower pair's intercept. The buffers' pairs
run 1.8 mA so that 580 ohm loads hold the output pole (Design failures, Baseband buffer and
mixer). The bias cell's two
beta-helper references run at the currents of the stage instances that they copy (1.25 mA for the
LO driver, 1.0 mA for the RF buffer), because a 1:10 copy missed by V_T ln 10 (Design failures,
Bias cell).

Model
-----

The model (``thrquad/model.py``) carries the rows that CI cannot afford on transistors. It takes
its parameters from the block benches at the same corner and is compared with the whole-circuit
transient on conversion gain, within 1 dB.

Conversion gain is the product of the gains of the baseband buffer, the mixer (at the LO chain's
own level) and the RF side (interstage, RF buffer and balun), each from its block bench, and the
passives' loss:

.. math::

   \mathrm{CG} = G_{bb} \, G_{mix}(f_{LO}) \, G_{rf}(f_{LO}) \, L_{passive}

Image rejection follows from the I/Q gain ratio :math:`g` and the phase error :math:`\varphi`:

.. math::

   \mathrm{IRR} = \frac{1 + 2 g \cos\varphi + g^2}{1 - 2 g \cos\varphi + g^2}

LO feed-through is the leakage phasor :math:`L_0` with no offset, plus the DC offsets
:math:`V_{os,I}` and :math:`V_{os,Q}` at the baseband inputs through their leakage gains
:math:`k_I` and :math:`k_Q`:

.. math::

   L_{LO} = \left| L_0 + k_I V_{os,I} + j \, k_Q V_{os,Q} \right|

OIP3 is taken from the chain's first- and third-order coefficients :math:`a_1` and :math:`a_3`,
with the mixer's read from the wanted sideband of the LO-driven mixer bench at two or more baseband amplitudes:

.. math::

   A_{IIP3} = \sqrt{\frac{4}{3} \left| \frac{a_1}{a_3} \right|}

and OIP3 is that input intercept referred to the output by :math:`a_1`.

The 70 MHz spur beside the wanted sideband and beside the LO comes from the ripple :math:`V_r` (20 mVpp
through 1 ohm on the supply), the supply sensitivity :math:`S` of the complex gain (phase
included, through the LO driver and the hybrid too) and the bias transfer :math:`H` from a .ac
run:

.. math::

   \mathrm{spur} = \tfrac{1}{2} \, |S| \, V_r \, |H(70\ \mathrm{MHz})|,
   \qquad S = \frac{d \ln G}{d v_{cc}}

The noise floor is an estimate from .noise and is labelled so, because ngspice has no periodic
noise analysis and its devices are silent in transient.

Register map
------------

The register table is taken from the register logic (the 70 MHz SPI slave), which is not built
yet.

Limitations
-----------

* The LO level at the quads leaves its 120 to 200 mV window at 7 of 30 points (110.0 mV at
  slow_hot, 160 GHz, to 210.4 mV at fast_cold, 160 GHz).
* With -6 dBm of LO the gain at tt, 150 GHz falls 1.71 dB from its value at 0 dBm, against the
  project's 1 dB row. With +3 dBm it rises 0.42 dB.
* The I mixer's wanted current at slow_hot is 0.868 mA, under the project's 0.9 mA row, where the
  quads see 127 mV of LO.
* The chain's IIP3 (baseband buffer and lower pair) is +8.70 dBm at slow_hot and +10.09 dBm at tt,
  against the project's +12 dBm.
* The buffer's input offset is 2.05 mV sigma (10 samples at tt), against its 1.7 mV allocation in
  the leakage budget.
* The conversion gain at fast_cold, 150 GHz is +10.43 dB, above the plan's +6 dB target for the
  best corner.
* ``make crossings`` (outside CI, gear at reltol 1e-4) found misses at corners that combine fast
  passives with slow HBTs and the other way round, such as 0.75 mA of wanted mixer current and
  an LO driver V_bc of 0.297 V. None is mended.

Each stands in ``signoff/pending`` with its reason, and ``Design failures`` records the attempts.
