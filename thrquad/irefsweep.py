"""`make iref`: the headroom figures with IREF at 80 and 120 uA, at slow_cold and fast_cold.

Runs the whole circuit (upconv, 150 GHz: every HBT's V_ce and V_bc) and the model (the stacks'
V_bc and tail V_ds over the tone cycle, from its run with the Q tone off) through `signoff sim`,
and prints one line a run.
"""

import os
import re
import subprocess
import sys

from thrquad import gains

CONFIG = "signoff/thrquad.toml"
CASES = [(c, i) for c in ("slow_cold", "fast_cold") for i in (80, 120)]
UPCONV = ["vce_max_v", "vbc_max_v", "icc_ma", "gain_db"]
MIXER = ["quad_vbc_max_v", "lp_vbc_max_v", "bb_vbc_max_v", "lp_tail_vds_min_v",
         "bb_tail_vds_min_v", "vlo_pk_mv"]


def run(bench, corner, *at):
    folder = os.path.join("build", "signoff", "iref", "-".join((bench, corner) + at))
    cmd = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "--out", folder]
    for a in at:
        cmd += ["--at", a]
    out = subprocess.run(cmd, capture_output=True, text=True).stdout
    for line in out.splitlines():
        head = line.split(":", 1)[0]
        if head.startswith(f"{bench} {corner}") and "swap=1" not in head and ":" in line:
            figs = dict(re.findall(r"(\w+)=([-+0-9.eE]+)", line.split(":", 1)[1]))
            if figs:
                found = {k: float(v) for k, v in figs.items()}
                found.update(gains.command_figures(folder, bench))
                return found
    raise RuntimeError(f"{bench} at {corner} {' '.join(at)}: no figures\n{out}")


def main():
    for corner, iref in CASES:
        up = run("upconv", corner, "flo=150e9", f"iref_ua={iref}")
        mx = run("model", corner, f"iref_ua={iref}")
        words = [f"{k}={up[k]:.4g}" for k in UPCONV] + [f"{k}={mx[k]:.4g}" for k in MIXER]
        print(f"{corner} iref {iref} uA: " + " ".join(words), flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, KeyError, gains.GainsError) as e:
        print(f"thrquad.irefsweep: {e}", file=sys.stderr)
        sys.exit(1)
