"""Post script of benches/rfmu.sp: least mu of the RF buffer over frequency (1 to 400 GHz), both
modes and the estimated-inductance sweep (R6). Prints mu_min, mu_dm_min, mu_cm_min and where the
least falls. Exits non-zero, printing no figure, if any of the 16 files is missing or garbled.

With the argument `lomu` it reads benches/lomu.sp's single file instead and prints the LO driver
stage's lo_mu_min, lo_mu_dm_min, lo_mu_cm_min."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from thrquad.mu import mu_min_of_file  # noqa: E402

SWEEP_PH = [0, 20, 40, 60]          # the same grid as the deck's foreach loops


def lomu(d):
    try:
        dm, cm, fdm, fcm = mu_min_of_file(os.path.join(d, "lomu.dat"))
    except (OSError, ValueError) as e:
        print(f"rfmu_post: {e}", file=sys.stderr)
        return 1
    print(f"lo_mu_dm_min = {dm:.4f}")
    print(f"lo_mu_cm_min = {cm:.4f}")
    print(f"lo_mu_min = {min(dm, cm):.4f}")
    print(f"# least dm mu at {fdm / 1e9:.0f} GHz, least cm mu at {fcm / 1e9:.0f} GHz")
    return 0


def main():
    d = os.environ.get("SIGNOFF_DIR", ".")
    if sys.argv[1:] == ["lomu"]:
        return lomu(d)
    res = []
    try:
        for ld in SWEEP_PH:
            for lg in SWEEP_PH:
                path = os.path.join(d, f"rfmu.{ld}.{lg}.dat")
                res.append((ld, lg) + mu_min_of_file(path))
    except (OSError, ValueError) as e:
        print(f"rfmu_post: {e}", file=sys.stderr)
        return 1
    dm = min(res, key=lambda r: r[2])
    cm = min(res, key=lambda r: r[3])
    print(f"mu_dm_min = {dm[2]:.4f}")
    print(f"mu_cm_min = {cm[3]:.4f}")
    print(f"mu_min = {min(dm[2], cm[3]):.4f}")
    print(f"# least dm mu at {dm[4] / 1e9:.0f} GHz, ldec {dm[0]} pH, lgnd {dm[1]} pH; "
          f"least cm mu at {cm[5] / 1e9:.0f} GHz, ldec {cm[0]} pH, lgnd {cm[1]} pH")
    return 0


if __name__ == "__main__":
    sys.exit(main())
