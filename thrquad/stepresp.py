"""The LO level loop's step responses: the level at the quads cycle by cycle, and the overshoot
of each step.

The level is the fundamental's peak amplitude over one LO cycle, taken on a grid of whole
cycles (sideband.phasor). A disturbance step (the LO power) throws the level away, up or down, from where
the loop brings it back; its overshoot is how far the level then swings past its final value, as
a fraction of the excursion's peak. A set-point step moves the level from one value to another;
its overshoot is how far the level passes the new value, as a fraction of the move. A loop at
its ceiling or floor does neither, and its overshoot is zero; the bench prints the set-point
step's move beside it, which shows that case.
"""

import numpy as np

from thrquad import sideband

SETTLE_S = 0.15e-9
LEAST_MOVE = 1e-4
# a set-point step moves a following loop's level by about 0.2 dB; under 0.04 dB the loop is at
# its ceiling or floor, and the level's drift would be read as overshoot
LEAST_SETPOINT_MOVE = 5e-3


class StepError(Exception):
    """The waveform cannot give a step response (window, levels, data)."""


def levels(t, v, flo, t0, t1):
    """Level at flo of each whole cycle in [t0, t1]: the cycles' start times and amplitudes."""
    period = 1.0 / flo
    n = int(np.floor((t1 - t0) / period + 1e-9))
    if n < 2:
        raise StepError(f"fewer than two LO cycles in {t0:.4g}..{t1:.4g} s")
    starts = t0 + period * np.arange(n)
    amps = np.array([abs(sideband.phasor(t, v, flo, s, period)) for s in starts])
    return starts, amps


def final(starts, amps, t1, span=SETTLE_S):
    """Mean level of the cycles that start in the last span before t1."""
    sel = (starts >= t1 - span) & (starts < t1)
    if not np.any(sel):
        raise StepError("no cycle in the settled span")
    return float(np.mean(amps[sel]))


def disturbance_overshoot(starts, amps, t_step, t_end, direction):
    """Overshoot of the loop's correction after a disturbance at t_step that moves the level in
    `direction` (+1 up, -1 down): the swing past the final level against that direction, after
    the excursion's peak, over the excursion."""
    if direction not in (1, -1):
        raise StepError(f"direction must be +1 or -1, not {direction!r}")
    sel = (starts >= t_step) & (starts < t_end)
    if np.count_nonzero(sel) < 3:
        raise StepError("fewer than three cycles after the step")
    end = final(starts, amps, t_end)
    dev = direction * (amps[sel] - end)
    k = int(np.argmax(dev))
    if dev[k] < LEAST_MOVE * end:
        # the level goes straight to its new value: the loop did not correct (at its ceiling)
        return 0.0
    return float(max(0.0, np.max(-dev[k:])) / dev[k])


def setpoint_overshoot(starts, amps, t_step, t_end):
    """Overshoot of a set-point step at t_step: how far the level passes its new value, over the
    move from the old value."""
    before = final(starts, amps, t_step)
    after = final(starts, amps, t_end)
    move = after - before
    if abs(move) < LEAST_SETPOINT_MOVE * after:
        return 0.0, move
    sel = (starts >= t_step) & (starts < t_end)
    past = np.sign(move) * (amps[sel] - after)
    return float(max(0.0, np.max(past)) / abs(move)), move
