"""`make lolevel`: the LO level at the I quads against LO input power, 150 GHz, at tt, slow_hot
and fast_cold (lo_swing through `signoff sim`), printed and drawn into doc/lo_level.png."""

import math
import os
import re
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CONFIG = "signoff/thrquad.toml"
CORNERS = ("tt", "slow_hot", "fast_cold")
POWERS_DBM = (-6, -4, -2, 0, 1.5, 3)
ALO_0DBM = 0.6325
WINDOW_MV = (140, 190)
PNG = os.path.join("doc", "lo_level.png")


class CurveError(Exception):
    pass


def alo(dbm):
    """Open-circuit peak of a source of dbm available from 50 ohm."""
    return ALO_0DBM * 10 ** (dbm / 20)


def parse(out, corner):
    """vlo_i_mv of each lo_swing line of signoff sim's output, by its alo."""
    found = {}
    for line in out.splitlines():
        head, _, figs = line.partition(":")
        words = head.split()
        if len(words) < 2 or words[0] != "lo_swing" or words[1] != corner:
            continue
        params = dict(w.split("=", 1) for w in words[2:] if "=" in w)
        if float(params.get("flo", "nan")) != 150e9:
            continue
        level = re.search(r"vlo_i_mv=([-+0-9.eE]+)", figs)
        if not level:
            raise CurveError(f"no vlo_i_mv in {line!r}")
        found[round(float(params.get("alo", ALO_0DBM)), 4)] = float(level.group(1))
    return found


def run(corner):
    folder = os.path.join("build", "signoff", "lolevel", corner)
    values = ",".join(f"{alo(p):.4f}" for p in POWERS_DBM)
    cmd = ["signoff", "sim", CONFIG, "lo_swing", "--corner", corner, "--out", folder,
           "--at", "flo=150e9", "--at", f"alo={values}"]
    out = subprocess.run(cmd, capture_output=True, text=True).stdout
    found = parse(out, corner)
    levels = []
    for p in POWERS_DBM:
        key = round(alo(p), 4)
        if key not in found:
            raise CurveError(f"lo_swing at {corner}, {p} dBm: no level\n{out}")
        levels.append(found[key])
    return levels


def draw(curves, path=PNG):
    figure, axes = plt.subplots(figsize=(6.0, 4.0), dpi=100)
    for corner, levels in curves.items():
        axes.plot(POWERS_DBM, levels, marker="o", label=corner)
    axes.axhspan(*WINDOW_MV, color="0.9", zorder=0, label="140 to 190 mV")
    axes.set_xlabel("LO input power (dBm, available from 50 ohm)")
    axes.set_ylabel("LO at the I quads (mV pk differential)")
    axes.set_title("LO level at 150 GHz, held by lolevel (lo_swing, extracted core)")
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    curves = {}
    for corner in CORNERS:
        curves[corner] = run(corner)
        words = " ".join(f"{p:+g}dBm={v:.1f}" for p, v in zip(POWERS_DBM, curves[corner]))
        print(f"{corner}: {words} mV", flush=True)
    draw(curves)
    print(f"wrote {PNG}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CurveError as e:
        print(f"thrquad.lodrivecurve: {e}", file=sys.stderr)
        sys.exit(1)
