"""Sideband splitter: the RF port's wanted sideband, image and LO from one coherent window.

The bench drives the LO at flo and the I and Q tones at fbb, and saves v(rf) over a window of
T = 4 ns in which every carrier and tone completes whole cycles. Each component is the complex
amplitude (peak) of v over the window,

    X(f) = (2/T) * integral over [t0, t0 + T] of v(t) * exp(-j 2 pi f t) dt,

taken exactly for the piecewise-linear waveform through ngspice's (unevenly spaced) time points,
so no resampling and no window function is involved. A frequency that does not complete whole
cycles in the window is refused.

With swap = 0 the I tone leads Q by 90 degrees and the upper sideband (flo + fbb) is wanted; with
swap = 1 the lower one (flo - fbb) is.

Figures (the specification's conventions, see signoff/thrquad.limits.toml):
    gain_db  wanted power into the 50 ohm RF load over the power available from the I and Q
             sources together: each 100 mVrms differential open-circuit from 100 ohm differential,
             V^2 / (4 R) = 25 uW (-16 dBm), 50 uW (-13 dBm) for both
    ir_db    wanted over image, dB
    lo_dbc   LO over wanted, dBc
    drift_db     wanted over the window's last 0.8 ns against its first 0.8 ns, dB
    lo_drift_db  the same for the LO
"""

import numpy as np

R_LOAD = 50.0
V_SRC_RMS_DIFF = 0.1
R_SRC_DIFF = 100.0
P_AVAIL_W = 2 * V_SRC_RMS_DIFF ** 2 / (4 * R_SRC_DIFF)
WINDOW_S = 4e-9
DRIFT_S = 0.8e-9
CYCLE_TOL = 1e-6
END_TOL = 1e-14


class SplitError(Exception):
    """The waveform cannot give the figures asked for (window, coherence, data)."""


def clip(t, v, t0, t1):
    """The piecewise-linear waveform restricted to [t0, t1], with exact end points."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise SplitError("time and signal must be 1-D arrays of the same length (>= 2)")
    if np.any(np.diff(t) <= 0):
        raise SplitError("time points are not strictly increasing")
    # ngspice's first and last points may miss the asked times by rounding (1e-14 s allowed)
    if t0 < t[0] - END_TOL or t1 > t[-1] + END_TOL:
        raise SplitError(f"window {t0:.6g}..{t1:.6g} s lies outside the data "
                         f"{t[0]:.6g}..{t[-1]:.6g} s")
    t0, t1 = max(t0, t[0]), min(t1, t[-1])
    inner = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inner], [t1]))
    vv = np.interp(tt, t, v)
    return tt, vv


def phasor(t, v, f, t0, length):
    """Complex peak amplitude of v at f over [t0, t0 + length]; v = A cos(2 pi f t + p) gives
    A exp(j p). f * length must be a whole number of cycles."""
    cycles = f * length
    if f <= 0 or abs(cycles - round(cycles)) > CYCLE_TOL * max(1.0, cycles) or round(cycles) < 1:
        raise SplitError(f"{f:.6g} Hz makes {cycles:.6f} cycles in {length:.4g} s: not coherent")
    tt, vv = clip(t, v, t0, t0 + length)
    w = 2 * np.pi * f
    a = 1j * w
    ta, h = tt[:-1], np.diff(tt)
    va = vv[:-1]
    s = np.diff(vv) / h
    e = np.exp(-a * h)
    i0 = (1 - e) / a
    i1 = (1 - e * (1 + a * h)) / a ** 2
    integral = np.sum(np.exp(-a * ta) * (va * i0 + s * i1))
    return 2 * integral / length


def split(t, v, flo, fbb, swap, t0, length=WINDOW_S, drift=True):
    """Wanted, image and LO of the RF voltage v (volts at the 50 ohm load), and the figures."""
    if swap not in (0, 1):
        raise SplitError(f"swap must be 0 or 1, not {swap!r}")
    if not 0 < fbb < flo:
        raise SplitError(f"need 0 < fbb < flo, got fbb={fbb} flo={flo}")
    usb = phasor(t, v, flo + fbb, t0, length)
    lsb = phasor(t, v, flo - fbb, t0, length)
    lo = phasor(t, v, flo, t0, length)
    wanted, image = (usb, lsb) if swap == 0 else (lsb, usb)
    if abs(wanted) == 0:
        raise SplitError("the wanted sideband is exactly zero")
    p_w = abs(wanted) ** 2 / (2 * R_LOAD)
    out = {
        "wanted_v": abs(wanted),
        "image_v": abs(image),
        "lo_v": abs(lo),
        "gain_db": 10 * np.log10(p_w / P_AVAIL_W),
        "ir_db": 20 * np.log10(abs(wanted) / max(abs(image), 1e-30)),
        "lo_dbc": 20 * np.log10(max(abs(lo), 1e-30) / abs(wanted)),
    }
    if drift:
        fw = flo + fbb if swap == 0 else flo - fbb
        first = phasor(t, v, fw, t0, DRIFT_S)
        last = phasor(t, v, fw, t0 + length - DRIFT_S, DRIFT_S)
        out["drift_db"] = 20 * np.log10(abs(last) / abs(first))
        lo_first = phasor(t, v, flo, t0, DRIFT_S)
        lo_last = phasor(t, v, flo, t0 + length - DRIFT_S, DRIFT_S)
        out["lo_drift_db"] = 20 * np.log10(max(abs(lo_last), 1e-30) / max(abs(lo_first), 1e-30))
    return out


def tone_gains(t, v, flo, tones, t0, level, length=WINDOW_S):
    """Gain in dB of each upper sideband flo + f of a composite whose tones, on I and Q in
    quadrature, are each `level` times the specification's amplitude: every tone is referred to
    its own available power, P_AVAIL_W * level^2. Every tone must be coherent in the window, and
    no two may share a bin."""
    if not 0 < level <= 1:
        raise SplitError(f"tone level must be in (0, 1], not {level!r}")
    if len(set(tones)) != len(tones):
        raise SplitError(f"tones {tones} are not distinct")
    gains = []
    for f in tones:
        if not 0 < f < flo:
            raise SplitError(f"need 0 < fbb < flo, got fbb={f} flo={flo}")
        wanted = abs(phasor(t, v, flo + f, t0, length))
        if wanted == 0:
            raise SplitError(f"the wanted sideband of the {f:.6g} Hz tone is exactly zero")
        p_w = wanted ** 2 / (2 * R_LOAD)
        gains.append(10 * np.log10(p_w / (P_AVAIL_W * level ** 2)))
    return gains
