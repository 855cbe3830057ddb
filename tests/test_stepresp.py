"""Tests of the level loop's step-response figures on envelopes of known overshoot."""

import math

import numpy as np
import pytest

from thrquad import stepresp

FLO = 150e9
TS, TSP, TEND = 1.0e-9, 3.0e-9, 5.0e-9


def grid(h=0.1e-12):
    rng = np.random.default_rng(11)
    steps = h * (0.4 + 0.6 * rng.random(int(2 * TEND / h)))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[: np.searchsorted(t, TEND) + 2]


def ringing(t, t0, tau, period):
    x = np.clip(t - t0, 0, None)
    return np.where(t >= t0, np.exp(-x / tau) * np.cos(2 * np.pi * x / period), 0.0)


def first_swing(tau, period):
    """Largest swing of exp(-t/tau) cos(2 pi t/period) past zero, at theta = pi - atan(1/(w tau))."""
    wt = 2 * math.pi * tau / period
    theta = math.pi - math.atan(1 / wt)
    return math.exp(-theta / wt) * abs(math.cos(theta))


def carrier(t, envelope):
    return envelope * np.cos(2 * np.pi * FLO * t + 0.4)


def test_levels_track_a_constant_carrier():
    t = grid()
    starts, amps = stepresp.levels(t, carrier(t, 0.16 + 0 * t), FLO, 0.0, 0.5e-9)
    assert len(starts) == 75
    assert np.allclose(amps, 0.16, rtol=1e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_disturbance_overshoot_of_a_damped_ring(sign):
    t = grid()
    tau, period = 0.2e-9, 0.5e-9
    env = 0.16 + sign * 0.02 * ringing(t, TS, tau, period)
    starts, amps = stepresp.levels(t, carrier(t, env), FLO, 0.0, TEND)
    # the cycle grid catches the first excursion up to a cycle after its peak, about 6 % low
    expected = first_swing(tau, period)
    assert stepresp.disturbance_overshoot(starts, amps, TS, TSP, sign) == pytest.approx(expected, rel=0.1)


def test_disturbance_without_ringing_has_none():
    t = grid()
    env = 0.16 + 0.02 * np.where(t >= TS, np.exp(-np.clip(t - TS, 0, None) / 0.05e-9), 0.0)
    starts, amps = stepresp.levels(t, carrier(t, env), FLO, 0.0, TEND)
    assert stepresp.disturbance_overshoot(starts, amps, TS, TSP, 1) == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("move", [0.005, -0.008])
def test_setpoint_overshoot_of_a_second_order_step(move):
    t = grid()
    tau, period = 0.08e-9, 0.25e-9
    x = np.clip(t - TSP, 0, None)
    unit = np.where(t >= TSP, 1 - np.exp(-x / tau) * np.cos(2 * np.pi * x / period), 0.0)
    env = 0.16 + move * unit
    starts, amps = stepresp.levels(t, carrier(t, env), FLO, 0.0, TEND)
    over, got = stepresp.setpoint_overshoot(starts, amps, TSP, starts[-1] + 1 / FLO)
    assert got == pytest.approx(move, rel=0.02)
    assert over == pytest.approx(first_swing(tau, period), rel=0.05)


def test_disturbance_against_its_direction_fails():
    t = grid()
    env = 0.16 + 0.02 * ringing(t, TS, 0.2e-9, 0.5e-9)
    starts, amps = stepresp.levels(t, carrier(t, env), FLO, 0.0, TEND)
    assert stepresp.disturbance_overshoot(starts, amps, TS, TSP, 1) > 0.2
    with pytest.raises(stepresp.StepError):
        stepresp.disturbance_overshoot(starts, amps, TS, TSP, 0)


def test_a_loop_at_its_ceiling_has_no_overshoot():
    t = grid()
    step = np.where(t >= TS, -0.012, 0.0)
    starts, amps = stepresp.levels(t, carrier(t, 0.16 + step), FLO, 0.0, TEND)
    assert stepresp.disturbance_overshoot(starts, amps, TS, TSP, -1) == 0.0
    over, move = stepresp.setpoint_overshoot(starts, amps, TSP, TEND)
    assert over == 0.0 and abs(move) < 1e-4


def test_a_short_record_fails():
    t = grid()[:40]
    with pytest.raises(stepresp.StepError):
        stepresp.levels(t, carrier(t, 0.16 + 0 * t), FLO, 0.0, t[-1])
