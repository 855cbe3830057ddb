"""`make crossings`: each block's shortest bench at the crossed corners of
signoff/crossings/crossings.toml, outside CI. The mixer's levels and headroom come from the
model. Prints every row's verdict that `signoff sim`
gives, and exits 1 if a run printed no figures (a run that cannot be judged is a failure)."""

import subprocess
import sys

CONFIG = "signoff/crossings/crossings.toml"
CORNERS = ["x_slow_cold_hv", "x_fast_hot_lv", "x_pass_fast", "x_pass_slow"]
BENCHES = ["bias", "biasloop", "bbbuf_ac", "model", "lo_swing", "lodrv_bias", "rfbuf_bias",
           "rfbuf_gain", "rfmu", "lomu"]


def main(argv):
    corners = argv[1:] or CORNERS
    failed = 0
    for corner in corners:
        for bench in BENCHES:
            cmd = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0"]
            out = subprocess.run(cmd, capture_output=True, text=True).stdout
            rows = [line for line in out.splitlines() if line.startswith("row ")]
            if not rows or any("not measured" in r for r in rows):
                failed += 1
            for line in rows:
                print(f"{corner:15} {bench:11} {line[4:]}", flush=True)
            if not rows:
                print(f"{corner:15} {bench:11} no row judged:\n{out}", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
