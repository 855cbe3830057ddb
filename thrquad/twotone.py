"""Output third-order intercept of the whole circuit from two tones, and `make twotone`.

The deck (benches/twotone.sp) puts tones at f1 and f2 (f1 < f2) on both I and Q in quadrature, so
the RF port carries the wanted tones at flo + f1 and flo + f2 and the third-order products at
flo + 2 f1 - f2 (low side) and flo + 2 f2 - f1 (high side); with swap = 1 all of them sit below
flo. Each is read as a phasor over the coherent window (thrquad.sideband.phasor). For a cubic
characteristic the low product's amplitude is proportional to A1^2 A2 and the high one's to
A1 A2^2, so each side's intercept in dBm is

    OIP3_low  = P_low_tone + (P_low_tone - P_IM3_low) / 2,    P_low_tone = (2 P1 + P2) / 3
    OIP3_high = P_high_tone + (P_high_tone - P_IM3_high) / 2, P_high_tone = (P1 + 2 P2) / 3

which is the usual P_tone + (P_tone - P_IM3) / 2 when the tones are equal. oip3_dbm is the lower
of the two sides.
"""

import concurrent.futures
import math
import os
import re
import subprocess
import sys
import tomllib

from thrquad import sideband

R_LOAD = 50.0
CONFIG = "signoff/thrquad.toml"
CORNER = "slow_hot"
FLO = 150e9
# level 1 is past the cubic range at slow_hot: from 0.5 to 1 the fifth-order products rose 40 dB,
# up to IM3's own level (mixer_iip3 finds the lower pair's tails clipping at that peak)
LEVELS = [0.25, 0.5]
SLOPE_RANGE = (2.5, 3.5)
FIGURES = ("p1_dbm", "p2_dbm", "im3_low_dbm", "im3_high_dbm", "oip3_low_dbm", "oip3_high_dbm",
           "oip3_dbm")


class TwoToneError(Exception):
    pass


def dbm(phasor):
    if abs(phasor) == 0:
        raise TwoToneError("a tone or product is exactly zero")
    return 10 * math.log10(abs(phasor) ** 2 / (2 * R_LOAD) / 1e-3)


def intercept(t, v, flo, f1, f2, t0, swap=0, length=sideband.WINDOW_S):
    """Tone and IM3 powers (dBm into 50 ohm) and the intercepts of the RF voltage v."""
    if not 0 < f1 < f2 < flo:
        raise TwoToneError(f"need 0 < f1 < f2 < flo, got f1={f1} f2={f2} flo={flo}")
    if swap not in (0, 1):
        raise TwoToneError(f"swap must be 0 or 1, not {swap!r}")
    side = 1 if swap == 0 else -1
    offsets = {"p1": f1, "p2": f2, "im3_low": 2 * f1 - f2, "im3_high": 2 * f2 - f1}
    p = {k: dbm(sideband.phasor(t, v, flo + side * f, t0, length)) for k, f in offsets.items()}
    low_tone = (2 * p["p1"] + p["p2"]) / 3
    high_tone = (p["p1"] + 2 * p["p2"]) / 3
    out = {f"{k}_dbm": x for k, x in p.items()}
    out["oip3_low_dbm"] = low_tone + (low_tone - p["im3_low"]) / 2
    out["oip3_high_dbm"] = high_tone + (high_tone - p["im3_high"]) / 2
    out["oip3_dbm"] = min(out["oip3_low_dbm"], out["oip3_high_dbm"])
    return out


def slope(low, high):
    """dB of change per dB of drive between two runs, for each tone and product."""
    drive_db = 20 * math.log10(high["level"] / low["level"])
    if drive_db <= 0:
        raise TwoToneError("the second level must be the higher")
    keys = ("p1_dbm", "p2_dbm", "im3_low_dbm", "im3_high_dbm")
    return {k: (high[k] - low[k]) / drive_db for k in keys}


def figures(text, bench):
    """The figures of the one run of BENCH that `signoff sim` printed."""
    found = None
    for line in text.splitlines():
        if line.startswith(f"{bench} {CORNER}") and ":" in line:
            tail = line.split(":", 1)[1]
            pairs = re.findall(r"(\w+)=([-+0-9.eE]+)(?=[\s,]|$)", tail)
            if not pairs:
                raise TwoToneError(f"{bench} at {CORNER}: {tail.strip()}")
            if found is not None:
                raise TwoToneError(f"{bench} at {CORNER}: more than one run printed")
            try:
                found = {k: float(x) for k, x in pairs}
            except ValueError:
                raise TwoToneError(f"{bench} at {CORNER}: unreadable figure in {tail.strip()!r}")
    if found is None:
        raise TwoToneError(f"{bench} at {CORNER}: no figures in the output")
    return found


def netlists(text):
    """What `signoff sim` says it simulated, for example 'Schematic of bias, bbbuf, rfbuf'."""
    m = re.search(r"^Not a sign-off\. (.+?); runs in ", text, re.M)
    if not m:
        raise TwoToneError("signoff sim did not say which netlists it simulated")
    return m.group(1)


def need(found, keys, what):
    missing = [k for k in keys if k not in found or not math.isfinite(found[k])]
    if missing:
        raise TwoToneError(f"{what} printed no {', '.join(missing)}")


def has_bench(config, name):
    with open(config, "rb") as f:
        data = tomllib.load(f)
    return any(b.get("name") == name for b in data.get("bench", []))


def sim(bench, level=None):
    """One `signoff sim` run in its own output folder; its output and the CPU seconds it used,
    ngspice included."""
    tag = f"{bench}-{CORNER}" + (f"-{level:g}" if level is not None else "")
    cmd = ["signoff", "sim", CONFIG, bench, "--corner", CORNER, "--samples", "0",
           "--out", os.path.join("build", "signoff", "twotone", tag)]
    if level is not None:
        cmd += ["--at", f"flo={FLO:g}", "--at", f"tone_level={level:g}"]
    proc = subprocess.Popen(cmd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    text = proc.stdout.read()
    proc.stdout.close()
    # wait4 rather than wait, for the usage of signoff and the ngspice runs it reaped
    _, status, usage = os.wait4(proc.pid, 0)
    proc.returncode = os.waitstatus_to_exitcode(status)
    # signoff sim also exits 1 when a row is missed (the model's oip3 may be, at slow_hot), so a
    # failed run is told by its figures, which figures() requires
    if proc.returncode not in (0, 1):
        last = "\n".join(text.strip().splitlines()[-5:])
        raise TwoToneError(f"{' '.join(cmd)} exited {proc.returncode}:\n{last}")
    return text, usage.ru_utime + usage.ru_stime


def run(levels):
    if len(levels) < 2:
        raise TwoToneError("two levels or more are needed for the IM3 slope")
    if any(b <= a for a, b in zip(levels, levels[1:])):
        raise TwoToneError("levels must rise")
    if not has_bench(CONFIG, "model"):
        raise TwoToneError(f"{CONFIG} has no bench 'model', so there is no model OIP3 to compare")

    jobs = [("twotone", level) for level in levels] + [("model", None)]
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        done = list(pool.map(lambda job: sim(*job), jobs))

    rows = []
    for (_, level), (text, cpu) in zip(jobs[:-1], done[:-1]):
        found = figures(text, "twotone")
        need(found, FIGURES, f"twotone at tone_level={level:g}")
        rows.append(dict(found, level=level, cpu_s=cpu))
    model_text, model_cpu = done[-1]
    model = figures(model_text, "model")
    need(model, ("oip3_dbm",), "model")
    return rows, model["oip3_dbm"], model_cpu, netlists(done[0][0])


def report(rows, model_oip3, model_cpu, simulated):
    print(f"two tones at {CORNER}, flo {FLO / 1e9:g} GHz: wanted at flo + 1.0 and 1.25 GHz, "
          f"IM3 at flo + 0.75 and 1.5 GHz")
    print(f"signoff sim: {simulated}; the leaf cells it does not name are extracted from layout")
    print(f"{'level':>6} {'P1':>7} {'P2':>7} {'IM3 low':>8} {'IM3 high':>9} {'OIP3 low':>9} "
          f"{'OIP3 high':>10} {'OIP3':>7} {'model':>7} {'diff':>6} {'CPU':>6}")
    print(f"{'':>6} {'dBm':>7} {'dBm':>7} {'dBm':>8} {'dBm':>9} {'dBm':>9} {'dBm':>10} "
          f"{'dBm':>7} {'dBm':>7} {'dB':>6} {'s':>6}")
    for r in rows:
        print(f"{r['level']:6.3g} {r['p1_dbm']:7.2f} {r['p2_dbm']:7.2f} {r['im3_low_dbm']:8.2f} "
              f"{r['im3_high_dbm']:9.2f} {r['oip3_low_dbm']:9.2f} {r['oip3_high_dbm']:10.2f} "
              f"{r['oip3_dbm']:7.2f} {model_oip3:7.2f} {r['oip3_dbm'] - model_oip3:6.2f} "
              f"{r['cpu_s']:6.0f}")
    print(f"model: oip3_dbm = {model_oip3:.2f} ({model_cpu:.0f} s of CPU)")
    print("OIP3 is the lower side's; diff is the measured OIP3 less the model's")
    off = False
    for low, high in zip(rows, rows[1:]):
        s = slope(low, high)
        print(f"slope, dB per dB of drive, level {low['level']:g} to {high['level']:g}: "
              f"IM3 low {s['im3_low_dbm']:.2f}, IM3 high {s['im3_high_dbm']:.2f}, "
              f"tones {s['p1_dbm']:.2f} and {s['p2_dbm']:.2f}")
        off |= any(not SLOPE_RANGE[0] <= s[k] <= SLOPE_RANGE[1]
                   for k in ("im3_low_dbm", "im3_high_dbm"))
    if off:
        print(f"note: an IM3 slope lies outside {SLOPE_RANGE[0]} to {SLOPE_RANGE[1]}, so a "
              f"reading there is not a third-order intercept (an IM3 dip, clipping or a "
              f"numerical floor)")


def main(argv):
    try:
        levels = [float(a) for a in argv[1:]] or LEVELS
    except ValueError:
        raise TwoToneError(f"levels must be numbers, got {argv[1:]}") from None
    report(*run(levels))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (TwoToneError, OSError, tomllib.TOMLDecodeError) as e:
        print(f"thrquad.twotone: {e}", file=sys.stderr)
        sys.exit(1)
