"""Tests of thrquad/mu.py and thrquad/mupost.py on S-parameters of known answer."""

import os
import subprocess
import sys

import numpy as np
import pytest
import skrf

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from thrquad import mu as M  # noqa: E402

F = np.array([1e9, 100e9, 200e9, 400e9])


def two_port(s11, s12, s21, s22, nf=len(F)):
    s = np.array([[s11, s12], [s21, s22]], dtype=complex)
    return np.repeat(s[None, :, :], nf, axis=0)


def write_wrdata(path, s4, f=F):
    """An ngspice wrdata file of S_1_1 ... S_4_4 (frequency, re, im for each, row-major)."""
    with open(path, "w") as fh:
        for k, fk in enumerate(f):
            cols = []
            for i in range(4):
                for j in range(4):
                    cols += [fk, s4[k, i, j].real, s4[k, i, j].imag]
            fh.write(" ".join(f"{c: .10e}" for c in cols) + "\n")


def four_port(sd, sc, f=F):
    """Single-ended four-port (in_p, in_n, out_p, out_n) whose differential two-port is sd and
    common-mode two-port is sc, with no mode conversion (through scikit-rf's gmm2se)."""
    mm = np.zeros((len(f), 4, 4), dtype=complex)
    mm[:, 0:2, 0:2] = sd
    mm[:, 2:4, 2:4] = sc
    z0 = np.array([100.0, 100.0, 25.0, 25.0])
    net = skrf.Network(frequency=skrf.Frequency.from_f(f, unit="Hz"), s=mm,
                       z0=np.tile(z0, (len(f), 1)))
    net.gmm2se(p=2, z0_se=50.0)
    return net.s


# ---- mu itself -----------------------------------------------------------------------------

def test_matched_attenuator_is_stable_mu_2():
    # 3 dB pad, matched: mu = 1 / |S12 S21| = 2 exactly
    m = M.mu_of_s(two_port(0, 2 ** -0.5, 2 ** -0.5, 0))
    assert np.allclose(m, 2.0, atol=1e-12)


def test_potentially_unstable_amplifier_mu_below_1():
    # S11 = S22 = 0.9, S21 = 5, S12 = 0.1: D = 0.31, mu = 0.19 / (0.9 - 0.279 + 0.5)
    m = M.mu_of_s(two_port(0.9, 0.1, 5.0, 0.9))
    assert np.allclose(m, 0.19 / 1.121, rtol=1e-12)
    assert np.all(m < 1)


def test_mu_is_the_load_side_factor():
    # unilateral (S12 = 0): mu = 1/|S22| = 2, mu' = 1/|S11| = 3.33; a swap of ports shows here
    s = two_port(0.3, 0.0, 4.0, 0.5)
    assert np.allclose(M.mu_of_s(s), 2.0, rtol=1e-12)
    assert np.allclose(M.mu_prime_of_s(s), 1 / 0.3, rtol=1e-12)


def test_mu_rejects_wrong_shape():
    with pytest.raises(ValueError):
        M.mu_of_s(np.zeros((3, 3, 3)))


# ---- mixed mode ----------------------------------------------------------------------------

def test_mixed_mode_recovers_each_mode():
    sd = two_port(0.2, 0.01, 3.0, 0.5)          # stable: mu > 1
    sc = two_port(0.9, 0.1, 5.0, 0.9)           # potentially unstable: mu < 1
    net = skrf.Network(frequency=skrf.Frequency.from_f(F, unit="Hz"), s=four_port(sd, sc),
                       z0=50)
    dm, cm = M.mixed_mode(net)
    assert np.allclose(dm.s, sd, atol=1e-12)
    assert np.allclose(cm.s, sc, atol=1e-12)
    assert np.allclose(M.mu(dm), M.mu_of_s(sd)) and np.all(M.mu(dm) > 1)
    assert np.allclose(M.mu(cm), M.mu_of_s(sc)) and np.all(M.mu(cm) < 1)


def test_two_uncoupled_lines_give_equal_modes():
    # in_p -> out_p and in_n -> out_n, the same two-port each: both modes equal it
    s2 = two_port(0.3, 0.05, 2.0, 0.4)
    s4 = np.zeros((len(F), 4, 4), dtype=complex)
    for a, b in ((0, 2), (1, 3)):
        s4[:, a, a], s4[:, a, b], s4[:, b, a], s4[:, b, b] = (s2[:, 0, 0], s2[:, 0, 1],
                                                              s2[:, 1, 0], s2[:, 1, 1])
    net = skrf.Network(frequency=skrf.Frequency.from_f(F, unit="Hz"), s=s4, z0=50)
    dm, cm = M.mixed_mode(net)
    assert np.allclose(dm.s, s2, atol=1e-12) and np.allclose(cm.s, s2, atol=1e-12)


# ---- files ---------------------------------------------------------------------------------

def test_file_round_trip_and_least_mu(tmp_path):
    sd = two_port(0.2, 0.01, 3.0, 0.5)
    sd[2] = [[0.9, 0.1], [5.0, 0.9]]              # the least dm mu at 200 GHz
    sc = two_port(0.1, 0.0, 0.5, 0.2)
    p = tmp_path / "x.dat"
    write_wrdata(p, four_port(sd, sc))
    mdm, mcm, fdm, fcm = M.mu_min_of_file(str(p))
    assert mdm == pytest.approx(0.19 / 1.121, rel=1e-9) and fdm == 200e9
    assert mcm == pytest.approx(5.0, rel=1e-9)    # unilateral, 1/|S22| = 5


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        M.read_wrdata(str(tmp_path / "none.dat"))


@pytest.mark.parametrize("garble", ["short_row", "text", "nan", "empty", "one_row",
                                    "falling", "axis"])
def test_garbled_file_fails(tmp_path, garble):
    p = tmp_path / "g.dat"
    write_wrdata(p, four_port(two_port(0.2, 0.01, 3.0, 0.5), two_port(0.1, 0, 0.5, 0.2)))
    rows = p.read_text().splitlines()
    if garble == "short_row":
        rows[1] = " ".join(rows[1].split()[:-3])
    elif garble == "text":
        rows[2] = rows[2].replace(rows[2].split()[4], "abc", 1)
    elif garble == "nan":
        rows[0] = rows[0].replace(rows[0].split()[1], "nan", 1)
    elif garble == "empty":
        rows = []
    elif garble == "one_row":
        rows = rows[:1]
    elif garble == "falling":
        rows = rows[::-1]
    elif garble == "axis":
        t = rows[1].split()
        t[3] = "1.5e11"                               # vector 2's frequency differs
        rows[1] = " ".join(t)
    p.write_text("\n".join(rows) + "\n")
    with pytest.raises(ValueError):
        M.read_wrdata(str(p))


# ---- the bench's post script -----------------------------------------------------------------

SWEEP = [0, 20, 40, 60]


def run_post(d):
    env = dict(os.environ, SIGNOFF_DIR=str(d))
    return subprocess.run([sys.executable, "-m", "thrquad.mupost", "rfmu"],
                          capture_output=True, text=True, env=env, cwd=ROOT)


def fill(d, worst_dm, worst_cm, dm_worse=True):
    """16 files of a stable buffer; worst_dm / worst_cm: (ld, lg) of the file whose dm / cm
    mu is lowest (1.43 and 1.72, or the other way round)."""
    good = two_port(0.1, 0.0, 2.0, 0.2)                 # mu 5
    low = two_port(0.5, 0.05, 2.0, 0.5)                 # mu 0.75 / 0.525 = 1.43
    mid = two_port(0.5, 0.02, 2.0, 0.5)                 # mu 0.75 / 0.435 = 1.72
    bad_dm, bad_cm = (low, mid) if dm_worse else (mid, low)
    for ld in SWEEP:
        for lg in SWEEP:
            sd = bad_dm if (ld, lg) == worst_dm else good
            sc = bad_cm if (ld, lg) == worst_cm else good
            write_wrdata(d / f"rfmu.{ld}.{lg}.dat", four_port(sd, sc))
    return (float(M.mu_of_s(bad_dm)[0]), float(M.mu_of_s(bad_cm)[0]))


def figures(out):
    return {k.strip(): float(v) for k, v in
            (line.split("=") for line in out.splitlines() if "=" in line and not
             line.startswith("#"))}


@pytest.mark.parametrize("worst_dm,worst_cm", [((60, 0), (0, 60)), ((0, 60), (60, 0))])
@pytest.mark.parametrize("dm_worse", [True, False])
def test_post_picks_least_in_both_orders(tmp_path, worst_dm, worst_cm, dm_worse):
    mdm, mcm = fill(tmp_path, worst_dm, worst_cm, dm_worse)
    r = run_post(tmp_path)
    assert r.returncode == 0, r.stderr
    fig = figures(r.stdout)
    assert fig["mu_dm_min"] == pytest.approx(mdm, abs=1e-4)
    assert fig["mu_cm_min"] == pytest.approx(mcm, abs=1e-4)
    assert fig["mu_min"] == pytest.approx(min(mdm, mcm), abs=1e-4)
    assert (mdm < mcm) == dm_worse and mdm != pytest.approx(mcm, abs=0.1)


def test_post_fails_on_missing_file(tmp_path):
    fill(tmp_path, (0, 0), (0, 0))
    os.remove(tmp_path / "rfmu.40.20.dat")
    r = run_post(tmp_path)
    assert r.returncode != 0
    assert "mu_min" not in r.stdout and "rfmu.40.20.dat" in r.stderr


def test_post_fails_on_garbled_file(tmp_path):
    fill(tmp_path, (0, 0), (0, 0))
    (tmp_path / "rfmu.20.20.dat").write_text("1e9 0.5 0.1\n")
    r = run_post(tmp_path)
    assert r.returncode != 0 and "mu_min" not in r.stdout
