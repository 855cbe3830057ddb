"""`make crossings`: each block's shortest bench at the crossed corners of
signoff/crossings/crossings.toml, outside CI. The mixer's levels and headroom come from the
model. Prints every row's verdict that `signoff sim` gives, and exits 1 if a run printed no
figures (a run that cannot be judged is a failure). Corners run side by side, each bench in its
own output folder."""

import concurrent.futures
import os
import subprocess
import sys

CONFIG = "signoff/crossings/crossings.toml"
CORNERS = ["x_slow_cold_hv", "x_fast_hot_lv", "x_pass_fast", "x_pass_slow"]
BENCHES = ["bias", "biasloop", "bbbuf_ac", "model", "lo_swing", "lodrv_bias", "rfbuf_bias",
           "rfbuf_gain", "rfmu", "lomu"]


def corner_rows(corner):
    lines, failed = [], 0
    for bench in BENCHES:
        out_dir = os.path.join("build", "signoff", "crossings", f"{bench}-{corner}")
        cmd = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0",
               "-j", "2", "--out", out_dir]
        out = subprocess.run(cmd, capture_output=True, text=True).stdout
        rows = [line for line in out.splitlines() if line.startswith("row ")]
        if not rows or any("not measured" in r for r in rows):
            failed += 1
        lines += [f"{corner:15} {bench:11} {line[4:]}" for line in rows]
        if not rows:
            lines.append(f"{corner:15} {bench:11} no row judged:\n{out}")
    return lines, failed


def main(argv):
    corners = argv[1:] or CORNERS
    failed = 0
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(corners)) as pool:
        for lines, bad in pool.map(corner_rows, corners):
            print("\n".join(lines), flush=True)
            failed += bad
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
