"""`make demo`: reads what `signoff sim ... upconv --corner tt` prints and shows the three figures
of the run at 150 GHz with swap = 0. Exits 1 if that run printed no such figures."""

import re
import sys

LINE = re.compile(r"^upconv tt flo=1\.5e\+11(?:\s|:)|^upconv tt flo=150000000000\.0:")


def main():
    text = sys.stdin.read()
    sys.stdout.write(text)
    for line in text.splitlines():
        if LINE.match(line) and "swap" not in line.split(":", 1)[0]:
            figs = dict(re.findall(r"(\w+)=([-+0-9.eE]+)", line.split(":", 1)[1]))
            try:
                g, ir, lo = (float(figs[k]) for k in ("gain_db", "ir_db", "lo_dbc"))
            except KeyError as e:
                print(f"demo: the run printed no {e.args[0]}", file=sys.stderr)
                return 1
            print("\nthrquad, whole circuit on transistors, tt, 2.5 V, 27 C, "
                  "LO 150 GHz at 0 dBm, 1.25 GHz I/Q tones")
            print("(mixer quads and LO driver core extracted from their drawn layout, "
                  "every other block schematic):")
            print(f"  conversion gain  {g:7.2f} dB    (limit >= -12 dB)")
            print(f"  image rejection  {ir:7.2f} dB    (limit >= 20 dB)")
            print(f"  LO leakage       {lo:7.2f} dBc   (limit <= -20 dBc)")
            return 0
    print("demo: no upconv run at tt and 150 GHz in the output", file=sys.stderr)
    return 1


if __name__ == "__main__":
    sys.exit(main())
