#!/usr/bin/env python3
import os
import subprocess
import sys
from pathlib import Path

import gdstk

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
OUT = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds")

CONT, METAL1, VIA1, METAL2, VIA2, METAL3, VIA3, METAL4 = 6, 8, 19, 10, 29, 30, 49, 50
PIN, TEXT = 2, 25
CUT, CUT_SPACE, CUT_MARGIN = 0.19, 0.22, 0.05
GRID = 0.005

kit = gdstk.read_gds(str(KIT / "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"))
NPN = next(cell for cell in kit.cells if cell.name == "npn13G2")

# npn13G2 in its own frame (kit cell, Nx = 1)
BASE_Y, COLLECTOR_Y = -1.14, 1.13
STRIP_HALF = 0.76
RING_OUT = (-3.15, -3.13, 3.15, 3.58)
RING_IN = (-2.65, -2.63, 2.65, 3.08)
PITCH = RING_OUT[2] - RING_OUT[0]


def rppd(width, length):
    """The kit's rppd PCell (b = 0) of this size, made once by KLayout into build/pcells."""
    name = f"rppd_w{width}_l{length}".replace(".", "p")
    path = Path("build/pcells") / f"{name}.gds"
    if not path.exists():
        path.parent.mkdir(parents=True, exist_ok=True)
        klayout = {**os.environ, "KLAYOUT_PATH": str(KIT / "libs.tech/klayout")}
        python = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
        subprocess.run([python, str(Path(__file__).with_name("rppd.py")), f"{width}u", f"{length}u", name, str(path)],
                       env=klayout, check=True)
    return gdstk.read_gds(str(path)).top_level()[0]


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def rect(cell, layer, x0, y0, x1, y1, datatype=0):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))


def cuts(cell, layer, x0, y0, x1, y1, size=CUT, space=CUT_SPACE, margin=CUT_MARGIN):
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    pitch = size + space
    nx = max(1, int((x1 - x0 - 2 * margin - size) / pitch + 1e-9) + 1)
    ny = max(1, int((y1 - y0 - 2 * margin - size) / pitch + 1e-9) + 1)
    left = (x0 + x1) / 2 - ((nx - 1) * pitch + size) / 2
    bottom = (y0 + y1) / 2 - ((ny - 1) * pitch + size) / 2
    for i in range(nx):
        for j in range(ny):
            x, y = snap(left + i * pitch), snap(bottom + j * pitch)
            rect(cell, layer, x, y, x + size, y + size)


def port(cell, name, layer, x, y, half=0.2):
    rect(cell, layer, x - half, y - half, x + half, y + half, PIN)
    cell.add(gdstk.Label(name, (x, y), layer=layer, texttype=TEXT))


def substrate_ring(cell, x, y, flip, reach=RING_IN[3]):
    """Contacts and Metal1 on the kit cell's p+ ring, which ties the substrate to gnd.

    The collector side stays bare, so that the output tracks above it see no Metal1; the sides
    run up to reach, which can join them to the ring of a device stacked above.
    """
    sign = -1 if flip else 1
    x0, y0, x1, y1 = RING_OUT
    i0, j0, i1, j1 = RING_IN
    for u0, v0, u1, v1 in ((x0, y0, x1, j0), (x0, j0, i0, reach), (i1, j0, x1, reach)):
        rect(cell, METAL1, x + u0, y + sign * v0, x + u1, y + sign * v1)
    side, bottom = (x1 + i1) / 2, (y0 + j0) / 2
    points = {(round(-side + k * 2 * side / 10, 3), bottom) for k in range(11)}
    points |= {(sign_x * side, round(bottom + k * (j1 - 0.3 - bottom) / 9, 3)) for k in range(1, 10) for sign_x in (-1, 1)}
    for u, v in points:
        u, v = snap(x + u), snap(y + sign * v)
        rect(cell, CONT, u - 0.08, v - 0.08, u + 0.08, v + 0.08)


def npn(cell, x, y, flip=False, reach=RING_IN[3]):
    """One npn13G2 with its substrate ring contacted."""
    cell.add(gdstk.Reference(NPN, (x, y), x_reflection=flip))
    substrate_ring(cell, x, y, flip, reach)


def mixquad():
    cell = gdstk.Cell("mixquad")

    # cross-quad: a b c d over its point reflection d c b a, the lower row mirrored
    row_offset = -RING_OUT[1]
    columns = [(k - 1.5) * PITCH for k in range(4)]
    rows = ((dict(zip("abcd", columns)), False), (dict(zip("dcba", columns)), True))
    lo = {"a": "p", "c": "p", "b": "n", "d": "n"}
    out = {"a": "p", "d": "p", "b": "n", "c": "n"}
    tail = {"a": "p", "b": "p", "c": "n", "d": "n"}

    # lo channel between the rows: lo_p on track A, lo_n on track B
    tracks = {"p": (0.3, 1.1), "n": (-1.1, -0.3)}
    lo_end = -RING_OUT[0] + 1.5 * PITCH

    # tail tracks over the emitters, tail_p above each row's centre and tail_n below it
    tail_band = {"p": (0.13, 0.57), "n": (-0.57, -0.13)}
    strap = {"p": (-13.8, -13.0), "n": (13.0, 13.8)}

    # output tracks beyond the collectors, out_n near and out_p far
    near, far = (1.95, 2.75), (3.05, 3.85)
    bands = {"n": near, "p": far}
    out_end = columns[-1] + STRIP_HALF

    for row, flip in rows:
        sign = -1 if flip else 1
        centre = sign * row_offset
        for device, x in row.items():
            npn(cell, x, centre, flip)

            # base to its lo track; a drop that crosses the other track takes half the strip
            track = tracks[lo[device]]
            crosses = (track[0] > 0) == flip
            if crosses:
                side = -1 if (device in "bd") == (x < 0) else 1
                x0, x1 = sorted((x + side * 0.2, x + side * 0.9))
            else:
                x0, x1 = x - STRIP_HALF, x + STRIP_HALF
            edge = centre + sign * (BASE_Y + 0.1)
            reach = track[0] if not flip else track[1]
            rect(cell, METAL2, x0, edge, x1, reach)
            cuts(cell, VIA1, x0, centre + sign * (BASE_Y - 0.095), x1, centre + sign * (BASE_Y + 0.095), margin=0)
            cuts(cell, VIA2, x0, track[0], x1, track[1])

            # collector to its output track; every drop runs to the outer edge so both nets carry alike
            band = bands[out[device]]
            edge = centre + sign * (COLLECTOR_Y - 0.1)
            rect(cell, METAL2, x - STRIP_HALF, edge, x + STRIP_HALF, centre + sign * far[1])
            cuts(cell, VIA1, x - STRIP_HALF, centre + sign * (COLLECTOR_Y - 0.095), x + STRIP_HALF, centre + sign * (COLLECTOR_Y + 0.095), margin=0)
            cuts(cell, VIA2, x - STRIP_HALF, centre + sign * band[0], x + STRIP_HALF, centre + sign * band[1])

            # emitter up to its tail track
            low, high = tail_band[tail[device]]
            cuts(cell, VIA2, x - 0.7, centre + low, x + 0.7, centre + high)

        # tail tracks of this row; both run the full width so that the rows mirror each other
        for net, (low, high) in tail_band.items():
            rect(cell, METAL3, strap["p"][0], centre + low, strap["n"][1], centre + high)
            cuts(cell, VIA3, strap[net][0], centre + low, strap[net][1], centre + high)

        # output tracks of this row
        for band in (near, far):
            rect(cell, METAL3, -out_end, centre + sign * band[0], out_end, centre + sign * band[1])

    # lo tracks
    for net, (low, high) in tracks.items():
        rect(cell, METAL3, -lo_end, low, lo_end, high)

    # tail straps: tail_p on the left, tail_n on the right
    for net, (x0, x1) in strap.items():
        spans = [sign * row_offset + edge for sign in (-1, 1) for edge in tail_band[net]]
        rect(cell, METAL4, x0, min(spans), x1, max(spans))

    # output straps down each column; out_n's run as far as out_p's to load both nets alike
    for device, x in rows[0][0].items():
        low, high = bands[out[device]]
        rect(cell, METAL4, x - STRIP_HALF, -row_offset - far[1], x + STRIP_HALF, row_offset + far[1])
        for sign in (-1, 1):
            cuts(cell, VIA3, x - STRIP_HALF, sign * (row_offset + low), x + STRIP_HALF, sign * (row_offset + high))

    port(cell, "lo_p", METAL3, -lo_end + 0.4, sum(tracks["p"]) / 2)
    port(cell, "lo_n", METAL3, -lo_end + 0.4, sum(tracks["n"]) / 2)
    port(cell, "tail_p", METAL4, sum(strap["p"]) / 2, -row_offset + sum(tail_band["p"]) / 2)
    port(cell, "tail_n", METAL4, sum(strap["n"]) / 2, -row_offset + sum(tail_band["n"]) / 2)
    port(cell, "out_p", METAL3, 0, row_offset + sum(far) / 2)
    port(cell, "out_n", METAL3, 0, row_offset + sum(near) / 2)
    port(cell, "gnd", METAL1, columns[0] + RING_OUT[0] + 0.25, row_offset)
    return cell


def lodrv():
    cell = gdstk.Cell("lodrv")
    emitter_r, base_r, stopper_r = rppd(4, 2.19), rppd(1, 3.58), rppd(8, 0.65)

    # rows: four degenerated devices a side, two cascodes over the middle two, halves mirrored at x = 0
    lower = [(k + 0.5) * PITCH for k in range(4)]
    cascode_y = RING_OUT[3] - RING_OUT[1]
    emitter_half = 0.35

    # horizontal bands (Metal3): in below the lower row, ca and cb between the rows, out on top
    in_band = (-2.4, -1.6)
    ca_band = (2.0, 2.8)
    cb_band = (3.3, 4.1)
    out_band = (cascode_y + 1.95, cascode_y + 2.75)

    # R_E under each device, then the gnd bus, then R_B and the vb_lo bus
    emitter_r_y = RING_OUT[1] - 0.2 - 0.4 - (2.19 + 0.61)
    gnd_bus = (emitter_r_y - 1.2, emitter_r_y - 0.6)
    base_r_y = gnd_bus[0] - 0.4 - (3.58 + 0.61)
    vb_bus = (base_r_y - 1.1, base_r_y - 0.5)
    edge = lower[-1] + PITCH / 2

    for sx, net in ((-1, "p"), (1, "n")):
        for k, x in enumerate(lower):
            x = sx * x
            npn(cell, x, 0, reach=RING_OUT[3])

            # base stubs either side of the emitter, down to in
            for side in (-1, 1):
                x0, x1 = x + side * 0.6, x + side * 0.95
                rect(cell, METAL2, x0, BASE_Y + 0.1, x1, in_band[0])
                cuts(cell, VIA1, x0, BASE_Y - 0.095, x1, BASE_Y + 0.095, margin=0.05)
                cuts(cell, VIA2, x0, in_band[0], x1, in_band[1])

            # emitter straight down to its R_E, labelled so that benches can probe it
            top = emitter_r_y + 2.19 + 0.43
            rect(cell, METAL2, x - emitter_half, -0.7, x + emitter_half, top - 0.3)
            cell.add(gdstk.Label(f"ea{k + 1}{net}", (x, -3.3), layer=METAL2, texttype=TEXT))
            cuts(cell, VIA1, x - emitter_half, top - 0.3, x + emitter_half, top, margin=0.05)
            cell.add(gdstk.Reference(emitter_r, (x - 2, emitter_r_y)))
            rect(cell, METAL1, x - 1.98, gnd_bus[0], x + 1.98, emitter_r_y - 0.13)

            # collector up to ca
            rect(cell, METAL2, x - STRIP_HALF, COLLECTOR_Y - 0.1, x + STRIP_HALF, ca_band[1])
            cuts(cell, VIA1, x - STRIP_HALF, COLLECTOR_Y - 0.095, x + STRIP_HALF, COLLECTOR_Y + 0.095, margin=0)
            cuts(cell, VIA2, x - STRIP_HALF, ca_band[0], x + STRIP_HALF, ca_band[1])

            # R_B in the gap outside the device, its top end up to in
            gap = x + sx * PITCH / 2
            cell.add(gdstk.Reference(base_r, (gap - 0.5, base_r_y)))
            rect(cell, METAL1, gap - 0.48, vb_bus[0], gap + 0.48, base_r_y - 0.13)
            rect(cell, METAL2, gap - 0.35, base_r_y + 3.71, gap + 0.35, in_band[1])
            cuts(cell, VIA1, gap - 0.35, base_r_y + 3.71, gap + 0.35, base_r_y + 4.01, margin=0.05)
            cuts(cell, VIA2, gap - 0.35, in_band[0], gap + 0.35, in_band[1])

            # substrate ring down to the gnd bus, clear of R_E
            rect(cell, METAL1, gap - 0.25, gnd_bus[0], gap + 0.25, RING_OUT[1])

        for x in lower[1:3]:
            x = sx * x
            npn(cell, x, cascode_y)

            # base stubs down to cb, emitter down to ca through cb
            for side in (-1, 1):
                x0, x1 = x + side * 0.6, x + side * 0.95
                rect(cell, METAL2, x0, cascode_y + BASE_Y + 0.1, x1, cb_band[0])
                cuts(cell, VIA1, x0, cascode_y + BASE_Y - 0.095, x1, cascode_y + BASE_Y + 0.095, margin=0.05)
                cuts(cell, VIA2, x0, cb_band[0], x1, cb_band[1])
            rect(cell, METAL2, x - emitter_half, cascode_y - 0.7, x + emitter_half, ca_band[0])
            cuts(cell, VIA2, x - emitter_half, ca_band[0], x + emitter_half, ca_band[1])

            # collector up to out
            rect(cell, METAL2, x - STRIP_HALF, cascode_y + COLLECTOR_Y - 0.1, x + STRIP_HALF, out_band[1])
            cuts(cell, VIA1, x - STRIP_HALF, cascode_y + COLLECTOR_Y - 0.095, x + STRIP_HALF, cascode_y + COLLECTOR_Y + 0.095, margin=0)
            cuts(cell, VIA2, x - STRIP_HALF, out_band[0], x + STRIP_HALF, out_band[1])

        # this side's bands
        rect(cell, METAL3, sx * (edge + 0.35), in_band[0], sx * (lower[0] - 1.0), in_band[1])
        rect(cell, METAL3, sx * (lower[-1] + STRIP_HALF), ca_band[0], sx * (lower[0] - STRIP_HALF), ca_band[1])
        rect(cell, METAL3, sx * (lower[2] + STRIP_HALF), out_band[0], sx * (lower[1] - STRIP_HALF), out_band[1])
        port(cell, f"in_{net}", METAL3, sx * edge, sum(in_band) / 2)
        port(cell, f"out_{net}", METAL3, sx * lower[1], sum(out_band) / 2)

    # shared: cb across both sides, gnd and vb_lo buses, the cascode-base stopper at the centre
    rect(cell, METAL3, -(lower[2] + 0.95), cb_band[0], lower[2] + 0.95, cb_band[1])
    rect(cell, METAL1, -(edge + 0.5), gnd_bus[0], edge + 0.5, gnd_bus[1])
    rect(cell, METAL1, -(edge + 0.5), vb_bus[0], edge + 0.5, vb_bus[1])
    stopper_y = RING_OUT[3] + 0.2 + 0.61 + 0.4
    cell.add(gdstk.Reference(stopper_r, (-4, stopper_y)))
    rect(cell, METAL2, -3.9, cb_band[0], 3.9, stopper_y - 0.13)
    cuts(cell, VIA1, -3.9, stopper_y - 0.43, 3.9, stopper_y - 0.13, margin=0.05)
    cuts(cell, VIA2, -3.9, cb_band[0], 3.9, cb_band[1])

    port(cell, "vcas", METAL1, 0, stopper_y + 0.65 + 0.28, half=0.1)
    port(cell, "gnd", METAL1, 0, sum(gnd_bus) / 2)
    port(cell, "vb_lo", METAL1, 0, sum(vb_bus) / 2)
    rect(cell, METAL3, -1, out_band[0], 1, out_band[1])
    port(cell, "vcc", METAL3, 0, sum(out_band) / 2)
    return cell


def write(cell):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    OUT.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(OUT / f"{cell.name}.gds"))


if __name__ == "__main__":
    write(mixquad())
    write(lodrv())
