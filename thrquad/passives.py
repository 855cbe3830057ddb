"""Loss model of thrquad's lumped inductors, from their planned tracks.

Every inductor is L in parallel with R_p, in series with R_dc:

    R_dc = sum(rho_sq * length / width) + sum(R_cut / cuts)     track and via stacks
    1/Q  = R_dc / (w0 L) + w0 L / R_p,   Q = 15 at w0 = 2 pi 150 GHz

R_dc is the only resistance that DC sees, so no bias point rests on the loss model, and R_p
damps the small route inductances above the band, where a series R alone leaves Q rising
with frequency. `python3 -m thrquad.passives` prints R_dc and R_p of every planned inductor;
the netlists carry these values and tests/test_passives.py holds them to this plan.
"""

import math
import sys

F0 = 150e9
W0 = 2 * math.pi * F0
Q0 = 15.0

# the kit's parasitics deck (sg13g2_typ.itf): sheet resistance, ohm/sq
SHEET = {"TopMetal2": 0.011, "TopMetal1": 0.018, "Metal5": 0.088, "Metal4": 0.088,
         "Metal3": 0.088, "Metal2": 0.088, "Metal1": 0.110}

# via levels from the top: (via, layer above, layer below, ohm a cut, cut size, spacing,
# enclosure), um; Via1 to Via4 at the spacing of large arrays
LEVELS = [
    ("TopVia2", "TopMetal2", "TopMetal1", 1.1, 0.90, 1.06, 0.50),
    ("TopVia1", "TopMetal1", "Metal5", 2.2, 0.42, 0.42, 0.42),
    ("Via4", "Metal5", "Metal4", 9.0, 0.19, 0.29, 0.10),
    ("Via3", "Metal4", "Metal3", 9.0, 0.19, 0.29, 0.10),
    ("Via2", "Metal3", "Metal2", 9.0, 0.19, 0.29, 0.10),
    ("Via1", "Metal2", "Metal1", 9.0, 0.19, 0.29, 0.10),
]


class PlanError(Exception):
    pass


def cuts_per_side(landing_um, size, space, enclosure):
    n = math.floor((landing_um - 2 * enclosure + space) / (size + space) + 1e-9)
    if n < 1:
        raise PlanError(f"a {landing_um} um landing holds no {size} um cut")
    return n


def stack_ohm(top, bottom, landing_um):
    """A square via farm from layer top down to layer bottom, every level filled."""
    names = [level[1] for level in LEVELS] + ["Metal1"]
    if top not in names or bottom not in names or names.index(top) >= names.index(bottom):
        raise PlanError(f"no stack from {top} down to {bottom}")
    r = 0.0
    for via, above, below, r_cut, size, space, enclosure in LEVELS:
        if names.index(above) >= names.index(top) and names.index(below) <= names.index(bottom):
            r += r_cut / cuts_per_side(landing_um, size, space, enclosure) ** 2
    return r


def track_ohm(layer, length_um, width_um):
    if width_um <= 0 or length_um < 0:
        raise PlanError(f"{layer}: {length_um} x {width_um} um is no track")
    return SHEET[layer] * length_um / width_um


def r_parallel(l_h, r_dc, q=Q0, w=W0):
    """R_p that brings L with R_dc in series to Q at w."""
    slack = 1 / q - r_dc / (w * l_h)
    if slack <= 0:
        raise PlanError(f"R_dc {r_dc:.3g} ohm alone leaves {l_h * 1e12:.3g} pH below Q = {q:g}")
    return w * l_h / slack


def impedance(l_h, r_p, r_dc, f):
    zl = 1j * 2 * math.pi * f * l_h
    return r_dc + zl * r_p / (zl + r_p)


def q_at(l_h, r_p, r_dc, f):
    z = impedance(l_h, r_p, r_dc, f)
    return z.imag / z.real


class Plan:
    """One inductor: its value and what it is drawn as (tracks, and stacks as
    (top, bottom, landing in um))."""

    def __init__(self, cell, name, l_h, tracks=(), stacks=(), swept=None):
        self.cell, self.name, self.l_h = cell, name, l_h
        self.tracks, self.stacks, self.swept = tracks, stacks, swept
        self.r_dc = (sum(track_ohm(*t) for t in tracks) + sum(stack_ohm(*s) for s in stacks))
        self.r_p = r_parallel(l_h, self.r_dc)


TM2, TM1, M5, M3, M1 = "TopMetal2", "TopMetal1", "Metal5", "Metal3", "Metal1"

# recurring parts
DECAP = dict(tracks=[(TM1, 10, 5)], stacks=[(M5, M1, 10)])           # decap plate to ground
RETURN = dict(tracks=[(TM1, 30, 10)], stacks=[(TM1, M1, 10)])        # block ground return
CORE_RF = dict(tracks=[(TM1, 10, 4)], stacks=[(TM1, M3, 4)])         # drawn core's Metal3 pins
CORE_DC = dict(tracks=[(TM1, 10, 6)], stacks=[(TM1, M1, 6)])         # drawn core's Metal1 pins

PLANS = [
    Plan("balun_lo", "lp1", 33.0e-12, tracks=[(TM2, 66, 6)]),
    Plan("balun_lo", "lp2", 33.0e-12, tracks=[(TM2, 66, 6)]),
    Plan("balun_lo", "ls1", 31.75e-12, tracks=[(TM1, 64, 6)], stacks=[(TM1, M1, 6)]),
    Plan("balun_lo", "ls2", 31.75e-12, tracks=[(TM1, 64, 6)], stacks=[(TM1, M1, 6)]),
    Plan("balun_rf", "lu1", 48e-12, tracks=[(TM2, 96, 6)]),
    Plan("balun_rf", "lu2", 48e-12, tracks=[(TM2, 96, 6)]),
    Plan("balun_rf", "lb1", 150e-12, tracks=[(TM1, 300, 6)]),
    Plan("balun_rf", "lb2", 150e-12, tracks=[(TM1, 300, 6)]),
    Plan("balun_rf", "lce", 10e-12, stacks=[(M5, M1, 10)]),
    Plan("balun_rf", "lcg", 15e-12, **DECAP),
    Plan("hybcpl", "l1", 181e-12, tracks=[(TM2, 362, 6)]),
    Plan("hybcpl", "l2", 181e-12, tracks=[(TM1, 362, 10)]),
    Plan("hybcpl", "lt", 10e-12, tracks=[(TM1, 10, 5)], stacks=[(TM1, M1, 10)]),
    Plan("inter", "lfp", 30e-12, tracks=[(TM2, 60, 5)]),
    Plan("inter", "lfn", 30e-12, tracks=[(TM2, 60, 5)]),
    Plan("inter", "lsp", 30e-12, tracks=[(TM2, 60, 5)]),
    Plan("inter", "lsn", 30e-12, tracks=[(TM2, 60, 5)]),
    Plan("inter", "lvm", 10e-12, tracks=[(TM2, 20, 10)]),
    Plan("inter", "lcm", 15e-12, **DECAP),
    Plan("match_lo", "lsh", 108e-12, tracks=[(TM2, 200, 6)], stacks=[(TM2, M1, 10)]),
    Plan("bbbuf", "lgnd", 20e-12, **RETURN),
    Plan("bias", "ld0", 10e-12, **DECAP),
    Plan("bias", "ld1", 10e-12, **DECAP),
    Plan("bias", "ld2", 10e-12, **DECAP),
    Plan("bias", "ld3", 10e-12, **DECAP),
    Plan("lostage", "lbp", 15e-12, **CORE_RF),
    Plan("lostage", "lbn", 15e-12, **CORE_RF),
    Plan("lostage", "ldp", 15e-12, **CORE_RF),
    Plan("lostage", "ldn", 15e-12, **CORE_RF),
    Plan("lostage", "lpp", 14e-12, **CORE_RF),
    Plan("lostage", "lpn", 14e-12, **CORE_RF),
    Plan("lostage", "lop", 15e-12, **CORE_RF),
    Plan("lostage", "lon", 15e-12, **CORE_RF),
    Plan("lostage", "lcs", 14e-12, **CORE_DC),
    Plan("lostage", "lvb", 10e-12, **CORE_DC),
    Plan("lostage", "lvh", 10e-12, **CORE_DC),
    Plan("lostage", "lvc", 10e-12, **CORE_DC),
    Plan("lostage", "lgc", 15e-12, tracks=[(TM1, 10, 10)], stacks=[(TM1, M1, 10)], swept="lgnd"),
    Plan("lostage", "lvr", 20e-12, tracks=[(TM2, 40, 10)]),
    Plan("lostage", "lchdp", 25e-12, tracks=[(TM2, 50, 6)]),
    Plan("lostage", "lchdn", 25e-12, tracks=[(TM2, 50, 6)]),
    Plan("lostage", "ldd", 15e-12, swept="ldec", **DECAP),
    Plan("lostage", "lchop", 75e-12, tracks=[(TM2, 150, 6)]),
    Plan("lostage", "lchon", 75e-12, tracks=[(TM2, 150, 6)]),
    Plan("lostage", "ldo", 15e-12, swept="ldec", **DECAP),
    Plan("lostage", "ldc", 15e-12, swept="ldec", **DECAP),
    Plan("lostage", "ldb", 15e-12, swept="ldec", **DECAP),
    Plan("lostage", "ldh", 15e-12, swept="ldec", **DECAP),
    Plan("mixlow", "lgnd", 20e-12, **RETURN),
    Plan("mixer", "lqp", 17.5e-12, tracks=[(TM1, 15, 4)], stacks=[(TM1, M3, 4)]),
    Plan("mixer", "lqn", 17.5e-12, tracks=[(TM1, 15, 4)], stacks=[(TM1, M3, 4)]),
    Plan("mixer", "ltp", 17.5e-12, tracks=[(TM1, 15, 4)], stacks=[(TM1, M5, 4)]),
    Plan("mixer", "ltn", 17.5e-12, tracks=[(TM1, 15, 4)], stacks=[(TM1, M5, 4)]),
    Plan("mixer", "lop", 25e-12, tracks=[(TM1, 30, 4)], stacks=[(TM1, M5, 4)]),
    Plan("mixer", "lon", 25e-12, tracks=[(TM1, 30, 4)], stacks=[(TM1, M5, 4)]),
    Plan("mixer", "lshp", 43.2e-12, tracks=[(TM2, 86, 5)]),
    Plan("mixer", "lshn", 43.2e-12, tracks=[(TM2, 86, 5)]),
    Plan("mixer", "llpc", 10e-12, stacks=[(TM2, M1, 10)]),
    Plan("mixer", "ldl", 15e-12, **DECAP),
    Plan("mixer", "lvl", 10e-12, tracks=[(TM1, 20, 5)]),
    Plan("rfbuf", "lep", 300e-12, tracks=[(TM2, 300, 10)], stacks=[(TM2, M1, 10)] * 2),
    Plan("rfbuf", "len", 300e-12, tracks=[(TM2, 300, 10)], stacks=[(TM2, M1, 10)] * 2),
    Plan("rfbuf", "lg", 15e-12, tracks=[(TM1, 10, 10)], stacks=[(TM1, M1, 10)], swept="lgnd"),
    Plan("rfbuf", "lcb", 15e-12, swept="ldec", **DECAP),
    Plan("rfbuf", "lop", 200e-12, tracks=[(TM2, 200, 10)], stacks=[(TM2, M1, 10)]),
    Plan("rfbuf", "lon", 200e-12, tracks=[(TM2, 200, 10)], stacks=[(TM2, M1, 10)]),
    Plan("rfbuf", "lvcc", 10e-12, tracks=[(TM2, 20, 10)]),
    Plan("rfbuf", "lvb", 15e-12, swept="ldec", **DECAP),
]


def describe(p):
    parts = [f"{layer} {length:g} x {width:g} um" for layer, length, width in p.tracks]
    parts += [f"{top} to {bottom} stack, {landing:g} um" for top, bottom, landing in p.stacks]
    return ", ".join(parts)


def main():
    print(f"{'cell':9} {'name':6} {'L pH':>7} {'R_dc':>8} {'R_p':>9} {'Q 1 THz':>8}  plan")
    for p in PLANS:
        q_thz = q_at(p.l_h, p.r_p, p.r_dc, 1e12)
        tag = f" (scales with {p.swept})" if p.swept else ""
        print(f"{p.cell:9} {p.name:6} {p.l_h * 1e12:7.2f} {p.r_dc:8.4f} {p.r_p:9.1f} {q_thz:8.2f}"
              f"  {describe(p)}{tag}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
