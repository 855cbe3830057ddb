"""Tests of the two-tone intercept, its post script and the make target's parsing."""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

from thrquad import raw, twotone

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FLO, F1, F2 = 150e9, 1.0e9, 1.25e9
TW = 0.5e-9


def grid(h=0.05e-12):
    rng = np.random.default_rng(7)
    steps = h * (0.3 + 0.7 * rng.random(int(2 * (TW + 4e-9) / h)))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[: np.searchsorted(t, TW + 4e-9) + 2]


def tone(t, amplitude, f, phase=0.0):
    return amplitude * np.cos(2 * np.pi * f * t + phase)


def cubic(t, a1, a3, amp1, amp2):
    x = tone(t, amp1, FLO + F1, 0.3) + tone(t, amp2, FLO + F2, -1.2)
    return a1 * x + a3 * x ** 3


def closed_form_dbm(a1, a3):
    a_out = a1 * math.sqrt(4 / 3 * abs(a1 / a3))
    return 10 * math.log10(a_out ** 2 / (2 * 50) / 1e-3)


def test_cubic_gives_the_closed_form_intercept():
    t = grid()
    a1, a3 = 0.5, -0.05
    out = twotone.intercept(t, cubic(t, a1, a3, 0.1, 0.1), FLO, F1, F2, TW)
    expected = closed_form_dbm(a1, a3)
    assert out["oip3_low_dbm"] == pytest.approx(expected, abs=0.1)
    assert out["oip3_high_dbm"] == pytest.approx(expected, abs=0.1)
    assert out["oip3_dbm"] == pytest.approx(expected, abs=0.1)


def test_unequal_tones_keep_the_closed_form():
    t = grid()
    a1, a3 = 0.5, 0.02
    out = twotone.intercept(t, cubic(t, a1, a3, 0.12, 0.06), FLO, F1, F2, TW)
    assert out["p1_dbm"] - out["p2_dbm"] == pytest.approx(6.02, abs=0.05)
    assert out["oip3_low_dbm"] == pytest.approx(closed_form_dbm(a1, a3), abs=0.1)
    assert out["oip3_high_dbm"] == pytest.approx(closed_form_dbm(a1, a3), abs=0.1)


def test_im3_slope_of_a_cubic_is_three():
    t = grid()
    runs = []
    for level in (0.5, 1.0):
        out = twotone.intercept(t, cubic(t, 0.5, -0.05, 0.05 * level, 0.05 * level),
                                FLO, F1, F2, TW)
        runs.append(dict(out, level=level))
    s = twotone.slope(*runs)
    assert s["im3_low_dbm"] == pytest.approx(3.0, abs=0.02)
    assert s["im3_high_dbm"] == pytest.approx(3.0, abs=0.02)
    assert s["p1_dbm"] == pytest.approx(1.0, abs=0.02)


@pytest.mark.parametrize("strong", ["low", "high"])
def test_unequal_sides_report_the_lower_intercept(strong):
    # tones of -10 dBm, IM3 of -54 dBm on the strong side and -60 dBm on the other
    t = grid()
    a_tone = math.sqrt(2 * 50 * 1e-4)
    a_strong = math.sqrt(2 * 50 * 1e-3) * 10 ** (-54 / 20)
    a_weak = math.sqrt(2 * 50 * 1e-3) * 10 ** (-60 / 20)
    a_low, a_high = (a_strong, a_weak) if strong == "low" else (a_weak, a_strong)
    v = (tone(t, a_tone, FLO + F1) + tone(t, a_tone, FLO + F2, 0.5)
         + tone(t, a_low, FLO + 2 * F1 - F2, 1.0) + tone(t, a_high, FLO + 2 * F2 - F1, 2.0)
         + tone(t, 0.2, FLO))
    out = twotone.intercept(t, v, FLO, F1, F2, TW)
    weak_side = "high" if strong == "low" else "low"
    assert out[f"oip3_{strong}_dbm"] == pytest.approx(+12.0, abs=0.02)
    assert out[f"oip3_{weak_side}_dbm"] == pytest.approx(+15.0, abs=0.02)
    assert out["oip3_dbm"] == pytest.approx(+12.0, abs=0.02)


def test_lower_sideband_is_read_below_the_lo():
    t = grid()
    x = tone(t, 0.1, FLO - F1) + tone(t, 0.1, FLO - F2)
    v = 0.5 * x - 0.05 * x ** 3
    out = twotone.intercept(t, v, FLO, F1, F2, TW, swap=1)
    assert out["oip3_dbm"] == pytest.approx(closed_form_dbm(0.5, -0.05), abs=0.1)


def test_bad_tones_are_refused():
    t = grid()
    v = tone(t, 0.1, FLO + F1)
    with pytest.raises(twotone.TwoToneError, match="zero"):
        twotone.intercept(t, np.zeros_like(t), FLO, F1, F2, TW)
    with pytest.raises(twotone.TwoToneError):
        twotone.intercept(t, v, FLO, F2, F1, TW)
    with pytest.raises(Exception, match="not coherent"):
        twotone.intercept(t, v, FLO, 1.1e9, F2, TW)


def run_post(d):
    env = dict(os.environ, SIGNOFF_DIR=str(d), PYTHONPATH=ROOT)
    return subprocess.run([sys.executable, "-m", "thrquad.post", "twotone"], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def write_run(d, t):
    raw.write_binary(d / "rf.raw", ["time", "v(rf)"], [t, cubic(t, 0.5, -0.05, 0.1, 0.1)])
    (d / "twotone.par").write_text(f"flo {FLO}\nf1 {F1}\nf2 {F2}\nswap 0\nlevel 1\ntw {TW}\n")


def test_post_prints_every_figure(tmp_path):
    write_run(tmp_path, grid(h=0.1e-12))
    r = run_post(tmp_path)
    assert r.returncode == 0, r.stderr
    printed = dict(line.split(" = ") for line in r.stdout.splitlines())
    assert set(printed) == set(twotone.FIGURES)
    assert float(printed["oip3_dbm"]) == pytest.approx(closed_form_dbm(0.5, -0.05), abs=0.1)


@pytest.mark.parametrize("damage", ["no_raw", "cut_raw", "no_par", "par_without_f2",
                                    "garbled_par"])
def test_post_fails_on_missing_or_garbled_input(tmp_path, damage):
    write_run(tmp_path, grid(h=0.1e-12))
    rf, par = tmp_path / "rf.raw", tmp_path / "twotone.par"
    if damage == "no_raw":
        rf.unlink()
    elif damage == "cut_raw":
        rf.write_bytes(rf.read_bytes()[:-100])
    elif damage == "no_par":
        par.unlink()
    elif damage == "par_without_f2":
        par.write_text(f"flo {FLO}\nf1 {F1}\nswap 0\ntw {TW}\n")
    else:
        par.write_text(f"flo {FLO}\nf1 {F1}\nf2 1.25e9 GHz\nswap 0\ntw {TW}\n")
    r = run_post(tmp_path)
    assert r.returncode == 1
    assert r.stdout == ""


def test_figures_of_a_signoff_sim_line():
    text = ("twotone slow_hot tone_level=0.5: p1_dbm=-20.1, oip3_dbm=3.25\n"
            "row oip3, missed on the schematic: -1.5 dBm (at least 0) at slow_hot\n"
            "Not a sign-off. Schematic of bias; runs in build/x/spec\n")
    assert twotone.figures(text, "twotone") == {"p1_dbm": -20.1, "oip3_dbm": 3.25}
    assert twotone.figures("model slow_hot: oip3_dbm=-1.5e0\n", "model") == {"oip3_dbm": -1.5}


@pytest.mark.parametrize("text", [
    "",
    "twotone slow_hot tone_level=0.5: ngspice error: timestep too small\n",
    "twotone slow_hot: p1_dbm=-20.1\ntwotone slow_hot: p1_dbm=-19.0\n",
])
def test_figures_refuse_a_failed_or_doubled_run(text):
    with pytest.raises(twotone.TwoToneError):
        twotone.figures(text, "twotone")


def test_a_missing_figure_is_an_error():
    with pytest.raises(twotone.TwoToneError, match="oip3_dbm"):
        twotone.need({"p1_dbm": -20.0, "oip3_dbm": float("nan")}, ("p1_dbm", "oip3_dbm"), "x")


def test_a_config_without_the_model_bench_is_an_error(tmp_path, monkeypatch):
    config = tmp_path / "c.toml"
    config.write_text('[[bench]]\nname = "twotone"\ndeck = "x.sp"\n')
    monkeypatch.setattr(twotone, "CONFIG", str(config))
    with pytest.raises(twotone.TwoToneError, match="no bench 'model'"):
        twotone.run([0.5, 1.0])
    config.write_text(config.read_text() + '[[bench]]\nname = "model"\ncommand = "true"\n')
    assert twotone.has_bench(config, "model")


def test_netlists_named_by_signoff_sim():
    text = ("twotone slow_hot: p1_dbm=-20\n"
            "Not a sign-off. Schematic of bias, rfbuf; runs in b/spec\n")
    assert twotone.netlists(text) == "Schematic of bias, rfbuf"
    with pytest.raises(twotone.TwoToneError):
        twotone.netlists("twotone slow_hot: p1_dbm=-20\n")


def fake_row(level, im3_slope):
    db = 20 * math.log10(level)
    return {"level": level, "p1_dbm": -30 + db, "p2_dbm": -30 + db,
            "im3_low_dbm": -80 + im3_slope * db, "im3_high_dbm": -80 + 3 * db,
            "oip3_low_dbm": 0.0, "oip3_high_dbm": 0.0, "oip3_dbm": 0.0, "cpu_s": 1.0}


@pytest.mark.parametrize("im3_slope, flagged", [(3.0, False), (1.8, True), (4.0, True)])
def test_report_flags_an_im3_slope_away_from_three(capsys, im3_slope, flagged):
    twotone.report([fake_row(0.25, im3_slope), fake_row(0.5, im3_slope)], 1.0, 5.0, "x")
    printed = capsys.readouterr().out
    assert f"IM3 low {im3_slope:.2f}" in printed
    assert ("note: an IM3 slope" in printed) == flagged
