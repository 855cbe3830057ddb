"""`make demo`: reads what `signoff sim ... upconv --corner tt --at flo=150e9 --at swap=0` prints and
shows the three figures of that run. Exits 1 if the run printed no such figures."""

import re
import sys


def is_demo_run(label):
    """True for the label of upconv's run at tt, 150 GHz, swap = 0 (or swap not given)."""
    words = label.split()
    if words[:2] != ["upconv", "tt"]:
        return False
    try:
        at = {k: float(v) for k, v in (w.split("=", 1) for w in words[2:])}
    except ValueError:
        return False
    return at.get("flo") == 150e9 and at.get("swap", 0.0) == 0.0 and set(at) <= {"flo", "swap"}


def main():
    text = sys.stdin.read()
    sys.stdout.write(text)
    for line in text.splitlines():
        if ":" not in line or not is_demo_run(line.split(":", 1)[0]):
            continue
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
    print("demo: no upconv run at tt, 150 GHz and swap 0 in the output", file=sys.stderr)
    return 1


if __name__ == "__main__":
    sys.exit(main())
