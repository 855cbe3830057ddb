"""Post script of the stability benches rfmu (RF buffer) and lomu (LO stage).

Each deck writes one four-port file for every pair of estimated inductances, ldec in the
decoupling branches and lgnd in the ground returns, over 0, 20, 40 and 60 pH:
<bench>.<ldec_pH>.<lgnd_pH>.dat. The least mu over 1 to 400 GHz, both modes and the 16 files is
printed with where it falls. A missing or garbled file prints no figure and exits non-zero.

    python3 -m thrquad.mupost rfmu      mu_min, mu_dm_min, mu_cm_min
    python3 -m thrquad.mupost lomu      lo_mu_min, lo_mu_dm_min, lo_mu_cm_min
"""

import os
import sys

from thrquad.mu import mu_min_of_file

SWEEP_PH = [0, 20, 40, 60]
PREFIX = {"rfmu": "", "lomu": "lo_"}


def least_mu(directory, bench):
    rows = []
    for ldec in SWEEP_PH:
        for lgnd in SWEEP_PH:
            path = os.path.join(directory, f"{bench}.{ldec}.{lgnd}.dat")
            rows.append((ldec, lgnd) + mu_min_of_file(path))
    return rows


def main(argv):
    bench = argv[0] if argv else "rfmu"
    if bench not in PREFIX or len(argv) > 1:
        print("usage: python3 -m thrquad.mupost rfmu|lomu", file=sys.stderr)
        return 2
    directory = os.environ.get("SIGNOFF_DIR", ".")
    try:
        rows = least_mu(directory, bench)
    except (OSError, ValueError) as error:
        print(f"mupost: {error}", file=sys.stderr)
        return 1

    dm = min(rows, key=lambda row: row[2])
    cm = min(rows, key=lambda row: row[3])
    p = PREFIX[bench]
    print(f"{p}mu_dm_min = {dm[2]:.4f}")
    print(f"{p}mu_cm_min = {cm[3]:.4f}")
    print(f"{p}mu_min = {min(dm[2], cm[3]):.4f}")
    print(f"# least dm mu at {dm[4] / 1e9:.0f} GHz, ldec {dm[0]} pH, lgnd {dm[1]} pH; "
          f"least cm mu at {cm[5] / 1e9:.0f} GHz, ldec {cm[0]} pH, lgnd {cm[1]} pH")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
