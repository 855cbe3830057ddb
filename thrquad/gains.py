"""`make gains`: each block's share of the conversion gain at the five corners and 140, 150 and
160 GHz, from the block benches through `signoff sim`.

The shares multiply to the whole circuit's conversion gain:

    v_rf = V_src * G_bb * G_mix * Z_t

with V_src the I source's open-circuit tone (141.4 mV pk differential), G_bb = v_bb / V_src
(bbbuf, tone at the lower-pair bases), G_mix = i_w / v_bb (the I mixer's wanted-sideband current
at its output port over its drive, driven by the LO chain's own level) and Z_t = v_rf / i_w
(interstage, RF buffer and balun, rfbuf_gain, whose current enters at the drawn quads' output
ports). v_bb and i_w come from the model, which runs the whole circuit with the Q tone off at
each flo. The Q mixer adds an equal current, and a differential current i_d between the shared
nodes equals a floating source of i_d / 2, so the two mixers' i_w together drive Z_t with i_w.
The product leaves out the quads' port wiring, which the model's i_w reads through and
rfbuf_gain drives into, so it is a share table, not the whole circuit's figure (upconv). Then

    CG = v_rf^2 / (2 * 50 ohm) / P_avail,    P_avail = 50 uW (both sources).
"""

import concurrent.futures
import glob
import math
import os
import re
import subprocess
import sys

CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]
FLOS = [140e9, 150e9, 160e9]
V_SRC = 2 * 70.71e-3
P_AVAIL = 50e-6
R_LOAD = 50.0
CONFIG = "signoff/thrquad.toml"


class GainsError(Exception):
    pass


def figures(text, bench, corner):
    """The figures of the one run of BENCH at CORNER that `signoff sim` printed."""
    found = None
    for line in text.splitlines():
        if line.startswith(f"{bench} {corner}") and ":" in line:
            head, tail = line.split(":", 1)
            pairs = re.findall(r"(\w+)=([-+0-9.eE]+)", tail)
            if not pairs:
                raise GainsError(f"{bench} at {corner}: {tail.strip()}")
            if found is not None:
                raise GainsError(f"{bench} at {corner}: more than one run printed")
            found = {k: float(v) for k, v in pairs}
    if found is None:
        raise GainsError(f"{bench} at {corner}: no figures in the output")
    return found


def command_figures(out, bench):
    """Every figure of a command bench's one run under OUT, from its own log, or {} for a deck.
    The line that `signoff sim` prints stops after the first few figures of the model."""
    logs = glob.glob(os.path.join(out, "spec", bench, "*", "command.log"))
    if not logs:
        return {}
    if len(logs) > 1:
        raise GainsError(f"{bench}: {len(logs)} runs under {out}")
    with open(logs[0]) as f:
        pairs = re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", f.read(), re.M)
    if not pairs:
        raise GainsError(f"{bench}: no figures in {logs[0]}")
    return {k: float(v) for k, v in pairs}


def sim(bench, corner, at=None):
    """One run of BENCH at CORNER, in its own output folder so that runs can go side by side."""
    out = os.path.join("build", "signoff", "gains", f"{bench}-{corner}" + (f"-{at}" if at else ""))
    cmd = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "--out", out]
    if at:
        cmd += ["--at", at]
    r = subprocess.run(cmd, capture_output=True, text=True)
    found = figures(r.stdout, bench, corner)
    found.update(command_figures(out, bench))
    return found


def shares(mix, rf, flo):
    """dB shares from the model's and rfbuf_gain's figures."""
    tag = f"zt{round(flo / 1e9)}_ohm"
    if tag not in rf:
        raise GainsError(f"rfbuf_gain printed no {tag}")
    missing = [k for k in ("vbb_pk_mv", "ia_wanted_ma") if k not in mix]
    if missing:
        raise GainsError(f"the model printed no {', '.join(missing)}")
    v_bb = mix["vbb_pk_mv"] * 1e-3
    i_w = mix["ia_wanted_ma"] * 1e-3
    g_bb = 20 * math.log10(v_bb / V_SRC)
    g_mix = 20 * math.log10(i_w / v_bb)
    z_t = 20 * math.log10(rf[tag])
    v_rf = V_SRC * (v_bb / V_SRC) * (i_w / v_bb) * rf[tag]
    cg = 10 * math.log10(v_rf ** 2 / (2 * R_LOAD) / P_AVAIL)
    return g_bb, g_mix, z_t, cg


def main(argv):
    corners = argv[1:] or CORNERS
    unknown = [c for c in corners if c not in CORNERS]
    if unknown:
        raise GainsError(f"no corner {unknown[0]}")
    print(f"{'corner':10} {'flo':>5} {'lo_mV':>6} {'G_bb':>6} {'G_mix':>7} {'Z_t':>6} {'CG':>6}")
    print(f"{'':10} {'GHz':>5} {'pk':>6} {'dB':>6} {'dB(S)':>7} {'dBohm':>6} {'dB':>6}")
    jobs = [(b, c, at) for c in corners
            for b, at in [("rfbuf_gain", None)] + [("model", f"flo={f:g}") for f in FLOS]]
    # each model run starts THRQUAD_MODEL_JOBS ngspice processes of its own
    per_run = int(os.environ.get("THRQUAD_MODEL_JOBS", "4"))
    workers = max(1, (os.cpu_count() or 1) // per_run)
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        runs = dict(zip(jobs, pool.map(lambda j: sim(*j), jobs)))
    for corner in corners:
        rf = runs[("rfbuf_gain", corner, None)]
        for flo in FLOS:
            mix = runs[("model", corner, f"flo={flo:g}")]
            g_bb, g_mix, z_t, cg = shares(mix, rf, flo)
            print(f"{corner:10} {flo / 1e9:5.0f} {mix['vlo_pk_mv']:6.0f} {g_bb:6.2f} "
                  f"{g_mix:7.2f} {z_t:6.2f} {cg:6.2f}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except GainsError as e:
        print(f"thrquad.gains: {e}", file=sys.stderr)
        sys.exit(1)
