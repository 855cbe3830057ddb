"""Tests of the raw reader, the sideband splitter and the post script, on synthetic signals."""

import os
import subprocess
import sys

import numpy as np
import pytest

from thrquad import post, raw, sideband

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FLO, FBB = 150e9, 1.25e9
TW = 1e-9


def grid(seed_name="uneven_grid", t_end=TW + 4e-9, h=0.2e-12):
    """Unevenly spaced time points like ngspice's: steps between 0.3 h and h."""
    rng = np.random.default_rng(sum(map(ord, seed_name)))
    steps = h * (0.3 + 0.7 * rng.random(int(2 * t_end / h)))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= t_end + h][: np.searchsorted(t, t_end) + 2]


def iq_signal(t, a_i, a_q, phase_q_deg, lo_v=0.0, swap=0):
    """I(t) cos(wc t) - Q(t) sin(wc t): the ideal I/Q upconverter (USB with I leading Q)."""
    wb, wc = 2 * np.pi * FBB, 2 * np.pi * FLO
    i_bb = a_i * np.cos(wb * t)
    q_bb = a_q * np.sin(wb * t + np.radians(phase_q_deg))
    if swap:
        i_bb, q_bb = q_bb, i_bb
    return i_bb * np.cos(wc * t) - q_bb * np.sin(wc * t) + lo_v * np.cos(wc * t + 0.3)


def test_known_tones_give_their_figures():
    t = grid()
    a_w, a_i, a_lo = 0.04, 0.04 * 10 ** (-23 / 20), 0.04 * 10 ** (-31 / 20)
    v = (a_w * np.cos(2 * np.pi * (FLO + FBB) * t + 0.7)
         + a_i * np.cos(2 * np.pi * (FLO - FBB) * t - 1.1)
         + a_lo * np.cos(2 * np.pi * FLO * t + 2.0)
         + 0.01 * np.cos(2 * np.pi * 2 * FLO * t)
         + 0.3)
    out = sideband.split(t, v, FLO, FBB, 0, TW)
    p_w = a_w ** 2 / 2 / 50
    assert out["gain_db"] == pytest.approx(10 * np.log10(p_w / 50e-6), abs=0.02)
    assert out["ir_db"] == pytest.approx(23.0, abs=0.05)
    assert out["lo_dbc"] == pytest.approx(-31.0, abs=0.05)
    assert out["drift_db"] == pytest.approx(0.0, abs=0.02)


def test_factor_of_two_in_amplitude_is_six_db():
    t = grid()
    g = []
    for a in (0.02, 0.04):
        v = a * np.cos(2 * np.pi * (FLO + FBB) * t) + 1e-4 * np.cos(2 * np.pi * (FLO - FBB) * t)
        g.append(sideband.split(t, v, FLO, FBB, 0, TW)["gain_db"])
    assert g[1] - g[0] == pytest.approx(6.02, abs=0.02)


def test_available_power_is_minus_13_dbm():
    assert 10 * np.log10(sideband.P_AVAIL_W / 1e-3) == pytest.approx(-13.01, abs=0.01)


def test_swapping_i_and_q_flips_the_selected_sideband():
    t = grid()
    v0 = iq_signal(t, 0.05, 0.05, 2.0)
    v1 = iq_signal(t, 0.05, 0.05, 2.0, swap=1)
    up = sideband.split(t, v0, FLO, FBB, 0, TW)
    assert up["ir_db"] > 30
    # the swapped modulator puts its power in the lower sideband: judged as USB it is the image
    assert sideband.split(t, v1, FLO, FBB, 0, TW)["ir_db"] < -30
    low = sideband.split(t, v1, FLO, FBB, 1, TW)
    assert low["ir_db"] == pytest.approx(up["ir_db"], abs=0.1)
    assert low["gain_db"] == pytest.approx(up["gain_db"], abs=0.02)


def test_quadrature_error_gives_the_textbook_image_rejection():
    t = grid()
    g, phi = 10 ** (0.5 / 20), 5.0
    v = iq_signal(t, 0.05, 0.05 * g, phi)
    c = np.cos(np.radians(phi))
    irr = 10 * np.log10((1 + 2 * g * c + g * g) / (1 - 2 * g * c + g * g))
    assert sideband.split(t, v, FLO, FBB, 0, TW)["ir_db"] == pytest.approx(irr, abs=0.05)


def test_drift_reads_a_ramp():
    t = grid()
    env = 1 + 0.05 * (t - TW) / 4e-9
    v = 0.04 * env * np.cos(2 * np.pi * (FLO + FBB) * t)
    first, last = 1 + 0.05 * 0.4 / 4, 1 + 0.05 * 3.6 / 4
    d = sideband.split(t, v, FLO, FBB, 0, TW)["drift_db"]
    assert d == pytest.approx(20 * np.log10(last / first), abs=0.01)
    d_down = sideband.split(t, 0.04 * (2 - env) * np.cos(2 * np.pi * (FLO + FBB) * t),
                            FLO, FBB, 0, TW)["drift_db"]
    assert d_down < -0.3


def test_lo_drift_reads_a_decaying_leak():
    # a leak that halves every nanosecond, beside a steady wanted sideband
    t = grid()
    decay = np.exp(-np.log(2) * (t - TW) / 1e-9)
    v = 0.04 * np.cos(2 * np.pi * (FLO + FBB) * t) + 0.004 * decay * np.cos(2 * np.pi * FLO * t)
    out = sideband.split(t, v, FLO, FBB, 0, TW)
    first = np.mean(np.exp(-np.log(2) * np.linspace(0, 0.8, 2001)))
    last = np.mean(np.exp(-np.log(2) * np.linspace(3.2, 4.0, 2001)))
    assert out["lo_drift_db"] == pytest.approx(20 * np.log10(last / first), abs=0.05)
    rising = 0.04 * np.cos(2 * np.pi * (FLO + FBB) * t) + 0.004 * (2 - decay) * np.cos(2 * np.pi * FLO * t)
    assert sideband.split(t, rising, FLO, FBB, 0, TW)["lo_drift_db"] > 3


def test_incoherent_frequency_and_bad_window_are_refused():
    t = grid()
    v = np.cos(2 * np.pi * FLO * t)
    with pytest.raises(sideband.SplitError, match="not coherent"):
        sideband.split(t, v, FLO, 1.1e9, 0, TW)
    with pytest.raises(sideband.SplitError, match="outside"):
        sideband.split(t, v, FLO, FBB, 0, 2e-9)
    with pytest.raises(sideband.SplitError):
        sideband.split(t, v, FLO, FBB, 2, TW)
    with pytest.raises(sideband.SplitError, match="increasing"):
        sideband.split(t[::-1], v, FLO, FBB, 0, TW)


@pytest.mark.parametrize("writer", [raw.write_ascii, raw.write_binary])
def test_raw_round_trip(tmp_path, writer):
    t = grid()[:500]
    v = np.sin(t * 1e10)
    p = tmp_path / "x.raw"
    writer(p, ["time", "v(rf)"], [t, v])
    names, data = raw.read(p)
    assert names == ["time", "v(rf)"]
    assert np.allclose(data["time"], t) and np.allclose(data["v(rf)"], v)


def test_truncated_garbled_missing_raw_fail(tmp_path):
    t = grid()[:500]
    p = tmp_path / "b.raw"
    raw.write_binary(p, ["time", "v(rf)"], [t, np.cos(t)])
    blob = p.read_bytes()
    (tmp_path / "cut.raw").write_bytes(blob[:-13])
    with pytest.raises(raw.RawError, match="truncated"):
        raw.read(tmp_path / "cut.raw")
    (tmp_path / "nohead.raw").write_bytes(blob.replace(b"No. Points", b"No. Pints"))
    with pytest.raises(raw.RawError):
        raw.read(tmp_path / "nohead.raw")
    a = tmp_path / "a.raw"
    raw.write_ascii(a, ["time", "v(rf)"], [t, np.cos(t)])
    text = a.read_text().splitlines()
    text[-3] = "\tnot-a-number"
    (tmp_path / "garbled.raw").write_text("\n".join(text) + "\n")
    with pytest.raises(raw.RawError, match="not a number"):
        raw.read(tmp_path / "garbled.raw")
    with pytest.raises(raw.RawError, match="no such"):
        raw.read(tmp_path / "missing.raw")
    (tmp_path / "noise.raw").write_bytes(bytes(range(256)) * 10)
    with pytest.raises(raw.RawError):
        raw.read(tmp_path / "noise.raw")


def test_spread_picks_the_extremes_in_either_order():
    assert post.spread([-5.0, -5.8, -5.2]) == pytest.approx(0.8)
    assert post.spread([-5.2, -5.8, -5.0]) == pytest.approx(0.8)
    assert post.spread([-5.8, -5.0]) == pytest.approx(0.8)


def run_post(d, mode):
    env = dict(os.environ, SIGNOFF_DIR=str(d), PYTHONPATH=ROOT)
    return subprocess.run([sys.executable, "-m", "thrquad.post", mode], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def test_post_upconv_prints_figures_and_fails_without_its_files(tmp_path):
    t = grid()
    raw.write_binary(tmp_path / "rf.raw", ["time", "v(rf)"], [t, iq_signal(t, 0.05, 0.05, 0.0)])
    (tmp_path / "upconv.par").write_text(f"flo {FLO}\nfbb {FBB}\nswap 0\ntw {TW}\n")
    r = run_post(tmp_path, "upconv")
    assert r.returncode == 0, r.stderr
    figures = dict(line.split(" = ") for line in r.stdout.splitlines())
    assert set(figures) == {"gain_db", "ir_db", "lo_dbc", "drift_db", "lo_drift_db"}
    assert float(figures["ir_db"]) > 40
    os.remove(tmp_path / "rf.raw")
    r = run_post(tmp_path, "upconv")
    assert r.returncode == 1 and r.stdout == "" and "no such raw file" in r.stderr
    (tmp_path / "upconv.par").write_text(f"flo {FLO}\nfbb\n")
    assert run_post(tmp_path, "upconv").returncode == 1


BINS = 0.25e9
COMPOSITE = {1: 0.040, 2: 0.050, 5: 0.045}


def composite(t):
    """Three wanted sidebands on bins 1, 2 and 5 of 250 MHz, each with an image 25 dB down, the LO
    leak, and third-order products on the bins beside them (3, 4, 6, 8 and image bins 1, 2, 5)."""
    v = 0.3 + 0.01 * np.cos(2 * np.pi * FLO * t + 0.2)
    for n, a in COMPOSITE.items():
        f = n * BINS
        v = v + a * np.cos(2 * np.pi * (FLO + f) * t + 0.3 * n)
        v = v + a * 10 ** (-25 / 20) * np.cos(2 * np.pi * (FLO - f) * t - 0.5 * n)
    for n in (3, 4, 6, 8):
        v = v + 0.004 * np.cos(2 * np.pi * (FLO + n * BINS) * t + n)
    for n in (1, 2, 5):
        v = v + 0.004 * np.cos(2 * np.pi * (FLO - n * BINS) * t + 2 * n)
    return v


def test_tone_gains_of_a_known_composite():
    t = grid()
    level = 1 / 3
    gains = sideband.tone_gains(t, composite(t), FLO, [n * BINS for n in COMPOSITE], TW, level)
    for g, a in zip(gains, COMPOSITE.values()):
        want = 10 * np.log10(a ** 2 / 2 / 50 / (50e-6 / 9))
        assert g == pytest.approx(want, abs=0.02)
    # a third of the amplitude is 9.54 dB less available power
    full = sideband.tone_gains(t, composite(t), FLO, [n * BINS for n in COMPOSITE], TW, 1.0)
    assert gains[0] - full[0] == pytest.approx(9.54, abs=0.01)


def test_tone_gains_refuses_bad_tones_and_levels():
    t = grid()
    v = composite(t)
    with pytest.raises(sideband.SplitError, match="not coherent"):
        sideband.tone_gains(t, v, FLO, [BINS, 0.3e9], TW, 1 / 3)
    with pytest.raises(sideband.SplitError, match="not distinct"):
        sideband.tone_gains(t, v, FLO, [BINS, BINS], TW, 1 / 3)
    for level in (0, -0.3, 1.5):
        with pytest.raises(sideband.SplitError, match="level"):
            sideband.tone_gains(t, v, FLO, [BINS, 2 * BINS], TW, level)
    with pytest.raises(sideband.SplitError, match="zero"):
        sideband.tone_gains(t, 0 * v, FLO, [BINS, 2 * BINS], TW, 1 / 3)


def write_composite(d, par):
    t = grid()
    raw.write_binary(d / "rf.raw", ["time", "v(rf)"], [t, composite(t)])
    (d / "flatness.par").write_text(par)


PAR = f"flo {FLO}\ntw {TW}\nlevel 0.3333333333\nfbb_1 0.25e9\nfbb_2 0.5e9\nfbb_3 1.25e9\n"


def test_post_flatness_composite(tmp_path):
    write_composite(tmp_path, PAR)
    r = run_post(tmp_path, "flatness")
    assert r.returncode == 0, r.stderr
    figures = {k: float(v) for k, v in (line.split(" = ") for line in r.stdout.splitlines())}
    assert set(figures) == {"gain_1_db", "gain_2_db", "gain_3_db", "flat_db"}
    assert figures["flat_db"] == pytest.approx(20 * np.log10(0.05 / 0.04), abs=0.01)
    assert figures["gain_2_db"] == pytest.approx(
        10 * np.log10(0.05 ** 2 / 2 / 50 / (50e-6 / 9)), abs=0.02)


@pytest.mark.parametrize("par", [
    PAR.replace("level 0.3333333333", "level one-third"),
    PAR.replace("tw ", "tw"),
    PAR.replace("fbb_2 0.5e9\nfbb_3 1.25e9\n", ""),
    PAR.replace("flo ", "f_lo "),
    PAR.replace("fbb_3 1.25e9", "fbb_3 1.2e9"),
    PAR.replace("level 0.3333333333", "level 0"),
    PAR.replace("level 0.3333333333\n", ""),
])
def test_post_flatness_composite_fails_on_a_garbled_par(tmp_path, par):
    write_composite(tmp_path, par)
    r = run_post(tmp_path, "flatness")
    assert r.returncode == 1 and "flat_db" not in r.stdout, r.stdout


def test_post_flatness_composite_fails_without_its_raw(tmp_path):
    write_composite(tmp_path, PAR)
    os.remove(tmp_path / "rf.raw")
    r = run_post(tmp_path, "flatness")
    assert r.returncode == 1 and r.stdout == "" and "no such raw file" in r.stderr
    os.remove(tmp_path / "flatness.par")
    r = run_post(tmp_path, "flatness")
    assert r.returncode == 1 and r.stdout == ""


def test_post_lodrive_reads_the_level_steps(tmp_path):
    # three levels whose wanted sidebands stand 2 dB under and 1 dB over the middle one
    t = grid(t_end=TW + 0.8e-9)
    a0 = 0.05
    for level, db in (("m6", -2.0), ("0", 0.0), ("p3", 1.0)):
        v = a0 * 10 ** (db / 20) * np.cos(2 * np.pi * (FLO + FBB) * t + 0.4)
        raw.write_binary(tmp_path / f"rf_{level}.raw", ["time", "v(rf)"], [t, v])
    (tmp_path / "lodrive.par").write_text(f"flo {FLO}\ntw {TW}\n")
    r = run_post(tmp_path, "lodrive")
    assert r.returncode == 0, r.stderr
    figures = {k: float(v) for k, v in (line.split(" = ") for line in r.stdout.splitlines())}
    assert figures["low_db"] == pytest.approx(-2.0, abs=0.02)
    assert figures["high_db"] == pytest.approx(1.0, abs=0.02)
    os.remove(tmp_path / "rf_p3.raw")
    r = run_post(tmp_path, "lodrive")
    assert r.returncode == 1 and "high_db" not in r.stdout
