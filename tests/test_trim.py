"""Tests of the trim solver on synthetic leakage phasors and synthetic RF waveforms."""

import numpy as np
import pytest

from thrquad import sideband, trim

FLO, FBB, TW = trim.FLO, trim.FBB, 1e-9


def rf(t, g_i, g_q, l0, d_i=0.0, d_q=0.0):
    """Re{(g_I b_I + g_Q b_Q + L0) e^{jwt}} with the bench's SIN sources plus DC offsets."""
    w, wb = 2 * np.pi * FLO, 2 * np.pi * FBB
    b_i = trim.A_DIFF * np.sin(wb * t + np.radians(trim.PH_I)) + d_i
    b_q = trim.A_DIFF * np.sin(wb * t + np.radians(trim.PH_Q)) + d_q
    return np.real((g_i * b_i + g_q * b_q + l0) * np.exp(1j * w * t))


def grid():
    return np.linspace(0, TW + 4e-9, 40001)


def test_gains_from_sideband_phasors():
    rng = np.random.default_rng(sum(map(ord, "trim_gains")))
    for _ in range(5):
        g_i, g_q = rng.normal(size=2) + 1j * rng.normal(size=2)
        th_i, th_q = trim.theta(trim.PH_I), trim.theta(trim.PH_Q)
        usb = 0.5 * trim.A_DIFF * (g_i * np.exp(1j * th_i) + g_q * np.exp(1j * th_q))
        lsb = 0.5 * trim.A_DIFF * (g_i * np.exp(-1j * th_i) + g_q * np.exp(-1j * th_q))
        gi, gq = trim.channel_gains(usb, lsb, trim.A_DIFF, th_i, th_q)
        assert gi == pytest.approx(g_i, abs=1e-12) and gq == pytest.approx(g_q, abs=1e-12)


def test_offsets_cancel_the_leakage_phasor():
    g_i, g_q = 0.3 - 0.1j, 0.1j + 0.28
    l0 = 0.002 * np.exp(1j * 2.2)
    d_i, d_q = trim.offsets(l0, g_i, g_q)
    assert abs(l0 + g_i * d_i + g_q * d_q) < 1e-15
    # the same phasor with the gains exchanged needs other offsets
    e_i, e_q = trim.offsets(l0, g_q, g_i)
    assert (e_i, e_q) == pytest.approx((d_q, d_i))


def test_offsets_are_clipped_to_the_port_range():
    d_i, d_q = trim.offsets(1.0 + 0j, 1.0 + 0j, 1j)
    assert d_i == -trim.D_MAX and abs(d_q) < 1e-15


def test_parallel_gains_are_refused():
    with pytest.raises(trim.TrimError):
        trim.offsets(0.01 + 0.01j, 0.2 + 0.1j, 0.4 + 0.2j)


@pytest.mark.parametrize("swap_gains", [False, True])
def test_waveform_round_trip_trims_the_lo(swap_gains):
    """Sideband splitter + gains + offsets on a synthetic waveform: the verify waveform's LO falls
    by more than 60 dB; the wrong sign convention would double it instead."""
    t = grid()
    g_i, g_q = 0.35 * np.exp(0.4j), 0.33 * np.exp(0.4j - 1.52j)
    if swap_gains:
        g_i, g_q = g_q, g_i
    l0 = 0.004 * np.exp(-1.0j)
    v0 = rf(t, g_i, g_q, l0)
    usb = sideband.phasor(t, v0, FLO + FBB, TW, 4e-9)
    lsb = sideband.phasor(t, v0, FLO - FBB, TW, 4e-9)
    lo = sideband.phasor(t, v0, FLO, TW, 4e-9)
    # the piecewise-linear integral reads a 150 GHz tone 0.1 % low at 0.125 ps steps
    assert lo == pytest.approx(l0, abs=2e-5)
    gi, gq = trim.channel_gains(usb, lsb, trim.A_DIFF, trim.theta(trim.PH_I),
                                trim.theta(trim.PH_Q))
    assert gi == pytest.approx(g_i, abs=2e-3) and gq == pytest.approx(g_q, abs=2e-3)
    d_i, d_q = trim.offsets(lo, gi, gq)
    v1 = rf(t, g_i, g_q, l0, d_i, d_q)
    lo1 = sideband.phasor(t, v1, FLO, TW, 4e-9)
    assert 20 * np.log10(abs(lo1) / abs(lo)) < -60
