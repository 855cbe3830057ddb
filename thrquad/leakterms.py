"""`make leakterms`: the LO-leakage terms of mismatch, each alone, at tt with 10 samples.

leak_dc gives the lower pair's DC imbalance over its signal current, split into the buffer's
part and the rest (lower pair and tails); quad_leak gives the quad's feed-through with balanced
tails at 130 and 200 mV of LO. Each is printed as the rms over the samples. The DC terms are
signed and lie on one axis of the LO phasor, so their rms is the axis's sigma; the quad's is a
magnitude with a random phase, so its rms is sqrt(2) times a sigma per axis.
"""

import math
import os
import re
import subprocess
import sys

CONFIG = "signoff/thrquad.toml"
SAMPLES = 10
BUDGET = {"frac_bbbuf": 0.022, "frac_lower": 0.008, "frac_quad": 0.020}


class LeakError(Exception):
    pass


def per_sample(bench):
    """Each sample's figures, from the run logs that `signoff sim` leaves."""
    cmd = ["signoff", "sim", CONFIG, bench, "--corner", "tt", "--samples", str(SAMPLES)]
    r = subprocess.run(cmd, capture_output=True, text=True)
    runs = []
    for k in range(1, SAMPLES + 1):
        log = os.path.join("build", "signoff", f"thrquad.sim.{bench}", "spec", bench,
                           f"tt_sample_{k}", "run.log")
        if not os.path.isfile(log):
            raise LeakError(f"{bench}: no run log of sample {k}\n{r.stdout}")
        figs = dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", open(log).read(), re.M))
        if not figs:
            raise LeakError(f"{log}: no figures")
        runs.append({k: float(v) for k, v in figs.items()})
    return runs


def rms(values):
    return math.sqrt(sum(v * v for v in values) / len(values))


def main():
    dc = per_sample("leak_dc")
    quad = per_sample("quad_leak")
    rows = [("buffer offset, EF and pair, tails and loads", rms([r["frac_bbbuf"] for r in dc]),
             BUDGET["frac_bbbuf"]),
            ("lower pair and its tails", rms([r["frac_lower"] for r in dc]), BUDGET["frac_lower"]),
            ("quads, 130 mV of LO, per axis", rms([r["frac_quad_130"] for r in quad]) / math.sqrt(2),
             BUDGET["frac_quad"]),
            ("quads, 200 mV of LO, per axis", rms([r["frac_quad_200"] for r in quad]) / math.sqrt(2),
             BUDGET["frac_quad"])]
    print(f"{'term':48} {'measured':>9} {'budget':>7}")
    for name, value, budget in rows:
        print(f"{name:48} {value:9.4f} {budget:7.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except LeakError as e:
        print(f"thrquad.leakterms: {e}", file=sys.stderr)
        sys.exit(1)
