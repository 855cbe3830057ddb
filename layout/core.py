#!/usr/bin/env python3
import math
import os
import subprocess
import sys
from pathlib import Path

import gdstk

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
OUT = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds")

ACTIV, GATPOLY, CONT, PSD, THICK_OXIDE = 1, 5, 6, 14, 44
METAL1, VIA1, METAL2, VIA2, METAL3, VIA3, METAL4, VIA4, METAL5 = 8, 19, 10, 29, 30, 49, 50, 66, 67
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


def pcell(device, **params):
    """One of the kit's PCells at these parameters, made once by KLayout into build/pcells."""
    name = "_".join([device] + [f"{key}{value}" for key, value in params.items()]).replace(".", "p")
    path = Path("build/pcells") / f"{name}.gds"
    if not path.exists():
        path.parent.mkdir(parents=True, exist_ok=True)
        # the kit's PCell library writes its preprocessed modules under TMPDIR by fixed names,
        # so two builds at once need their own
        scratch = path.parent / "tmp"
        scratch.mkdir(exist_ok=True)
        klayout = {**os.environ, "KLAYOUT_PATH": str(KIT / "libs.tech/klayout"),
                   "TMPDIR": str(scratch.resolve())}
        python = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
        pairs = [f"{key}={value}" for key, value in params.items()]
        subprocess.run([python, str(Path(__file__).with_name("pcell.py")), device, name, str(path), *pairs],
                       env=klayout, check=True)
    return gdstk.read_gds(str(path)).top_level()[0]


def place(cell, device, x, y, rotation=0):
    """Place a PCell and return its Metal1 shapes (resistor heads, transistor strips) as boxes, bottom-left first."""
    reference = gdstk.Reference(device, (x, y), rotation=rotation)
    cell.add(reference)
    boxes = [polygon.bounding_box() for polygon in reference.get_polygons(layer=METAL1, datatype=0)]
    return sorted(((round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)) for (x0, y0), (x1, y1) in boxes),
                  key=lambda box: (box[1], box[0]))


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
    lo = {"a": "p", "c": "p", "b": "n", "d": "n"}
    out = {"a": "p", "d": "p", "b": "n", "c": "n"}
    tail = {"a": "p", "b": "p", "c": "n", "d": "n"}

    # the inner columns stand 4 um apart for the tail crossing, the rows 2 um apart for the lo channel
    gap = 4.0
    inner = gap / 2 + PITCH / 2
    columns = [-inner - PITCH, -inner, inner, inner + PITCH]
    row_offset = -RING_OUT[1] + 1.0
    rows = ((dict(zip("abcd", columns)), False), (dict(zip("dcba", columns)), True))
    half = 0.35

    # lo tracks, lo_p above the centre line and lo_n below
    lo_y = {"p": 2.0, "n": -2.0}
    lo_half = 0.15
    jog, jog_out = 0.5, 1.0
    lo_left, lo_right = columns[0] - 1.0, columns[-1] + 1.0 + jog_out

    # tail crossing: tail_p down the centre line, tail_n down either side of it and across on Metal4
    tail_x = {"p": 0.0, "n": 2.0}

    # output straps down each column to a Metal5 link beyond the collectors
    strap_half = 0.3
    out_y = row_offset + 2.8

    for row, flip in rows:
        sign = -1 if flip else 1
        centre = sign * row_offset
        for device, x in row.items():
            npn(cell, x, centre, flip)

            # base leg to its lo track
            track = lo_y[lo[device]]
            crosses = (track > 0) == flip
            side = sign if crosses else (-1 if x > 0 else 1)
            x0, x1 = sorted((x - side * 0.925, x - side * 0.625))
            cuts(cell, VIA1, x0, centre + sign * (BASE_Y - 0.095), x1, centre + sign * (BASE_Y + 0.095), margin=0)
            if crosses:
                # The two legs that cross the channel in one column start at opposite ends of their
                # strips and step further apart in the channel. Each is the other turned by 180 degrees
                # about the column centre, so the output strap above them sees lo_p and lo_n alike.
                rect(cell, METAL2, x0, centre + sign * (BASE_Y + 0.1), x1, sign * (jog - 0.2))
                rect(cell, METAL2, min(x0, x0 - side * jog_out), sign * (jog - 0.2), max(x1, x1 - side * jog_out), sign * (jog + 0.2))
                x0, x1 = x0 - side * jog_out, x1 - side * jog_out
                rect(cell, METAL2, x0, sign * (jog + 0.2), x1, track - sign * lo_half)
            else:
                rect(cell, METAL2, x0, centre + sign * (BASE_Y + 0.1), x1, track - sign * lo_half)
            cuts(cell, VIA2, x0, track - lo_half, x1, track + lo_half)

            # collector stack to Metal4
            inside = centre + sign * (COLLECTOR_Y - 0.1)
            outside = centre + sign * (COLLECTOR_Y + 0.6)
            cuts(cell, VIA1, x - half, centre + sign * (COLLECTOR_Y - 0.095), x + half, centre + sign * (COLLECTOR_Y + 0.095), margin=0)
            rect(cell, METAL2, x - half, inside, x + half, outside)
            stack(cell, x - half, inside + sign * 0.25, x + half, outside, 2, 4)

            # emitter to the tail bar
            cuts(cell, VIA2, x - 0.7, centre - 0.25, x + 0.7, centre + 0.25)

        # tail bars: the two emitters of a net in this row, out to the crossing
        for net in "pn":
            members = [x for device, x in row.items() if tail[device] == net]
            end = sign * tail_x[net]
            x0, x1 = min(min(members) - 0.7, end - half), max(max(members) + 0.7, end + half)
            rect(cell, METAL3, x0, centre - 0.2, x1, centre + 0.2)
            rect(cell, METAL3, end - half, centre - half, end + half, centre + half)
            stack(cell, end - half, centre - half, end + half, centre + half, 3, 5)

    # tail crossing
    y = row_offset + half
    rect(cell, METAL5, -0.25, -y, 0.25, y)
    for sign in (-1, 1):
        x = sign * tail_x["n"]
        rect(cell, METAL5, x - 0.25, 0, x + 0.25, sign * y)
        rect(cell, METAL4, x - half, -half, x + half, half)
        stack(cell, x - half, -half, x + half, half, 4, 5)
    rect(cell, METAL4, -tail_x["n"], -0.25, tail_x["n"], 0.25)

    # lo tracks
    for y in lo_y.values():
        rect(cell, METAL3, lo_left, y - lo_half, lo_right, y + lo_half)

    # Output links: out_p along the bottom edge, out_n along the top. out_n needs only the span of
    # the inner columns but its link runs the full width, so both outputs carry the same capacitance.
    top = row_offset + COLLECTOR_Y + 0.6
    for device, x in rows[0][0].items():
        sign = -1 if out[device] == "p" else 1
        y = sign * out_y
        rect(cell, METAL4, x - strap_half, -sign * top, x + strap_half, y + sign * half)
        rect(cell, METAL4, x - half, y - half, x + half, y + half)
        stack(cell, x - half, y - half, x + half, y + half, 4, 5)
    for sign in (-1, 1):
        rect(cell, METAL5, columns[0] - half, sign * out_y - 0.3, columns[3] + half, sign * out_y + 0.3)

    port(cell, "lo_p", METAL3, lo_left + 0.4, lo_y["p"], half=lo_half)
    port(cell, "lo_n", METAL3, lo_left + 0.4, lo_y["n"], half=lo_half)
    port(cell, "tail_p", METAL5, 0, -row_offset)
    port(cell, "tail_n", METAL5, -tail_x["n"], -row_offset)
    port(cell, "out_p", METAL5, 0, -out_y)
    port(cell, "out_n", METAL5, 0, out_y)
    port(cell, "gnd", METAL1, columns[0] + RING_OUT[0] + 0.25, row_offset)
    return cell


def stack(cell, x0, y0, x1, y1, low, high):
    """Vias and pads from Metal(low) up to Metal(high) in one box."""
    metals = (METAL1, METAL2, METAL3, METAL4, METAL5)
    for level in range(low, high):
        cuts(cell, (VIA1, VIA2, VIA3, VIA4)[level - 1], x0, y0, x1, y1)
        rect(cell, metals[level], x0, y0, x1, y1)


def collector(cell, x, y, top):
    """Collector strip up to a band on Metal3."""
    rect(cell, METAL2, x - STRIP_HALF, y + COLLECTOR_Y - 0.1, x + STRIP_HALF, top[1])
    cuts(cell, VIA1, x - STRIP_HALF, y + COLLECTOR_Y - 0.095, x + STRIP_HALF, y + COLLECTOR_Y + 0.095, margin=0)
    cuts(cell, VIA2, x - STRIP_HALF, top[0], x + STRIP_HALF, top[1])


def base_stubs(cell, x, y, band, sides=(-1, 1)):
    """Base stubs beside the emitter, down to a band on Metal3."""
    for side in sides:
        x0, x1 = x + side * 0.6, x + side * 0.95
        cuts(cell, VIA1, x0, y + BASE_Y - 0.095, x1, y + BASE_Y + 0.095)

        # step out before the run down, to keep the stub off the emitter drop
        x0, x1 = x + side * 0.6, x + side * 1.5
        rect(cell, METAL2, x0, y + BASE_Y - 0.1, x1, y + BASE_Y + 0.1)
        x0 = x + side * 1.15
        rect(cell, METAL2, x0, y + BASE_Y + 0.1, x1, band[0])
        cuts(cell, VIA2, x0, band[0], x1, band[1])


def tap(cell, x0, y0, x1, y1):
    """Substrate tap under a gnd bus."""
    rect(cell, ACTIV, x0, y0, x1, y1)
    rect(cell, PSD, x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
    cuts(cell, CONT, x0, y0, x1, y1, size=0.16, space=0.2, margin=0.08)


def nmos_wiring(cell, strips, drain, gate_y, top):
    """Sources up to the gnd bus on Metal1, drains to a Metal2 bar above, gates joined by a poly bar below."""
    sources, drains = strips[0::2], strips[1::2]
    for x0, y0, x1, y1 in sources:
        rect(cell, METAL1, x0, y1, x1, top)
    for x0, y0, x1, y1 in drains:
        centre = (x0 + x1) / 2
        rect(cell, METAL1, centre - 0.145, y0, centre + 0.145, y1)
        rect(cell, METAL2, centre - 0.145, y0, centre + 0.145, drain[1])
        cuts(cell, VIA1, centre - 0.145, y0 + 0.1, centre + 0.145, y1 - 0.1)
    left, right = strips[0][0] + 0.27, strips[-1][2] - 0.27
    rect(cell, GATPOLY, left, gate_y[0], right, strips[0][1] - 0.18)
    cuts(cell, CONT, left, gate_y[0], right, gate_y[0] + 0.42, size=0.16, space=0.18, margin=0.13)
    x0, x1 = min(strip[0] for strip in strips), max(strip[2] for strip in strips)
    rect(cell, THICK_OXIDE, x0 - 0.34, gate_y[0] - 0.3, x1 + 0.34, strips[0][3] + 0.52)
    if drains:
        rect(cell, METAL2, drains[0][0] - 0.1, drain[0], drains[-1][2] + 0.1, drain[1])


def lodrv():
    cell = gdstk.Cell("lodrv")
    emitter_r = pcell("rppd", w="8u", l="2.81u", b="0")
    base_r = pcell("rppd", w="1u", l="3.58u", b="0")
    stopper_r = pcell("rppd", w="8u", l="0.65u", b="0")
    tail_r = pcell("rppd", w="2u", l="1.27u", b="0")
    pbias_r = pcell("rppd", w="1u", l="17.04u", b="0")
    tail_m = pcell("nmosHV", w="100u", l="1u", ng="10")
    pbias_m = pcell("nmosHV", w="10u", l="1u", ng="1")

    # columns from the centre line out: clamp and output pair, then the driver; halves mirrored at x = 0
    columns = [(k + 0.5) * PITCH for k in range(4)]
    upper = RING_OUT[3] - RING_OUT[1]
    resistor_top = RING_OUT[1] - 0.55

    # bands on Metal3
    in_band = (-2.4, -1.6)
    pb_upper, pb_lower = (-2.0, -1.45), (-3.4, -2.85)
    ca_band = (1.55, 2.15)
    cb_band = (3.35, 3.95)
    ce_band = (upper - 0.5, upper + 0.5)
    top_band = (upper + 1.95, upper + 2.75)

    # buses on Metal1
    vb_bus = (upper + 3.8, upper + 4.4)
    gnd_bus = (-13.0, -12.4)
    pbias_bar = (-8.25, -7.95)

    # tail row below the gnd bus
    tail_bottom, tail_top = -24.0, -14.0
    drain_bar = (-13.8, -13.3)
    gate_bar = (tail_bottom - 0.6, tail_bottom - 0.25)

    for sx, net in ((-1, "p"), (1, "n")):
        # lower devices, their R_E below and R_B in the free slot above the outer one
        for k in (1, 2, 3):
            x = sx * columns[k]
            npn(cell, x, 0, reach=RING_OUT[3])
            base_stubs(cell, x, 0, in_band)
            collector(cell, x, 0, ca_band)

            heads = place(cell, emitter_r, x + 1.405, resistor_top - 8.2, rotation=math.pi / 2)
            emitter_head, gnd_head = heads if sx > 0 else heads[::-1]
            head_x0, head_x1 = emitter_head[0] - 0.05, emitter_head[2] + 0.05
            rect(cell, METAL2, x - 0.35, -0.7, x + 0.35, -3.15)
            rect(cell, METAL2, min(x - 0.35, head_x0), -3.15, max(x + 0.35, head_x1), -2.75)
            rect(cell, METAL2, head_x0, -5.0, head_x1, -2.75)
            cuts(cell, VIA1, emitter_head[0], -5.0, emitter_head[2], emitter_head[3])
            cell.add(gdstk.Label(f"ea{k}{net}", (x, -1.3), layer=METAL2, texttype=TEXT))
            rect(cell, METAL1, gnd_head[0], gnd_bus[1], gnd_head[2], gnd_head[1] + 0.01)

            # substrate ring down to the gnd bus in the gap inside this column
            gap = sx * k * PITCH
            rect(cell, METAL1, gap - 0.25, gnd_bus[1], gap + 0.25, RING_OUT[1])
        edge = sx * 4 * PITCH
        rect(cell, METAL1, edge - sx * 0.5, gnd_bus[1], edge, RING_OUT[1])

        # cascodes over the inner two
        for k in (1, 2):
            x = sx * columns[k]
            npn(cell, x, upper)
            base_stubs(cell, x, upper, cb_band)
            rect(cell, METAL2, x - 0.35, upper - 0.7, x + 0.35, ca_band[0])
            cuts(cell, VIA2, x - 0.35, ca_band[0], x + 0.35, ca_band[1])
            collector(cell, x, upper, top_band)

        # R_B: vb_lo on top, in at the bottom, brought round the outer edge to the in band
        slot = sx * columns[3]
        base_heads = [place(cell, base_r, slot + sx * offset - 0.5, RING_OUT[3] + 0.62 + 0.61) for offset in (-1.9, 0.1, 2.1)]
        bottom = base_heads[0][0]
        for head, top in base_heads:
            rect(cell, METAL1, top[0], top[1], top[2], vb_bus[1])
            cuts(cell, VIA1, head[0], head[1], head[2], head[3])
        riser = (edge + sx * 0.4, edge + sx * 1.0)
        rect(cell, METAL2, slot - sx * 2.45, bottom[1], riser[1], bottom[3])
        rect(cell, METAL2, riser[0], in_band[0], riser[1], bottom[3])
        cuts(cell, VIA2, riser[0], in_band[0], riser[1], in_band[1])
        rect(cell, METAL3, sx * (columns[1] - 1.55), in_band[0], riser[1], in_band[1])
        port(cell, f"in_{net}", METAL3, (riser[0] + riser[1]) / 2, sum(in_band) / 2)

        # this side's bands
        rect(cell, METAL3, sx * (columns[1] - STRIP_HALF), ca_band[0], sx * (columns[3] + STRIP_HALF), ca_band[1])
        cell.add(gdstk.Label(f"ca_{net}", (sx * columns[3], sum(ca_band) / 2), layer=METAL3, texttype=TEXT))
        rect(cell, METAL3, sx * (columns[1] - STRIP_HALF), top_band[0], sx * (columns[2] + STRIP_HALF), top_band[1])
        port(cell, f"dr_{net}", METAL3, sx * columns[2], sum(top_band) / 2)

        # base clamp: base tied to collector on Metal1, a narrow collector strip up to the pair's base
        x = sx * columns[0]
        npn(cell, x, 0, reach=RING_OUT[3])
        rect(cell, METAL1, x + sx * 0.6, BASE_Y - 0.12, x + sx * 0.925, COLLECTOR_Y + 0.12)
        base_stubs(cell, x, 0, pb_upper, sides=(sx,))
        rect(cell, METAL2, x - 0.35, -0.7, x + 0.35, pb_lower[0])
        cuts(cell, VIA2, x - 0.35, pb_lower[0], x + 0.35, pb_lower[1])
        rect(cell, METAL2, x - 0.35, COLLECTOR_Y - 0.1, x + 0.35, upper + BASE_Y + 0.1)
        cuts(cell, VIA1, x - 0.35, COLLECTOR_Y - 0.095, x + 0.35, COLLECTOR_Y + 0.095, margin=0)

        # output pair
        npn(cell, x, upper)
        rect(cell, METAL2, x - STRIP_HALF, upper + BASE_Y - 0.1, x + STRIP_HALF, upper + BASE_Y + 0.1)
        cuts(cell, VIA1, x - STRIP_HALF, upper + BASE_Y - 0.095, x + STRIP_HALF, upper + BASE_Y + 0.095, margin=0)
        cuts(cell, VIA2, x - 0.7, ce_band[0], x + 0.7, ce_band[1])
        collector(cell, x, upper, top_band)
        rect(cell, METAL3, x - STRIP_HALF, top_band[0], x + STRIP_HALF, top_band[1])
        port(cell, f"out_{net}", METAL3, x, sum(top_band) / 2)

        # R between pbias and the pair's base
        bias_x = sx * 5.3
        low, high = place(cell, base_r, bias_x - 0.5, resistor_top - 4.19)
        rect(cell, METAL2, bias_x - 0.35, high[1], bias_x + 0.35, pb_upper[1])
        cuts(cell, VIA2, bias_x - 0.35, pb_upper[0], bias_x + 0.35, pb_upper[1])
        cuts(cell, VIA1, bias_x - 0.35, high[1], bias_x + 0.35, high[3])
        port(cell, f"pb_{net}", METAL3, bias_x, sum(pb_upper) / 2)

        # pb tracks: this side's net above, the other below; they change places at the centre line
        for track in (pb_upper, pb_lower):
            rect(cell, METAL3, sx * 5.75, track[0], sx * 0.85, track[1])

        # tail: 200 ohm under the clamp, ce down to it on Metal4, the hv-NMOS below the gnd bus
        tail_x = sx * 2.0
        strap = (sx * 2.2, sx * 2.9)
        riser = (tail_x, tail_x + sx * 0.6)
        low, high = place(cell, tail_r, tail_x - 1.0, resistor_top - 1.88)
        stack(cell, strap[0], high[1], strap[1], high[3], 1, 4)
        rect(cell, METAL4, strap[0], high[1], strap[1], ce_band[1])
        cuts(cell, VIA3, strap[0], ce_band[0], strap[1], ce_band[1])
        rect(cell, METAL2, riser[0], drain_bar[0], riser[1], low[3])
        cuts(cell, VIA1, riser[0], low[1], riser[1], low[3])
        cell.add(gdstk.Label(f"t{net}", (sum(riser) / 2, -10.0), layer=METAL2, texttype=TEXT))
        device_x = 3.8 if sx > 0 else -3.8 - 14.1  # the device is symmetric, 14.1 um of Activ
        strips = place(cell, tail_m, device_x, tail_bottom)
        nmos_wiring(cell, strips, drain_bar, gate_bar, gnd_bus[0])
        rect(cell, METAL2, riser[0], drain_bar[0], sx * 5.5, drain_bar[1])

    # pb crossing: pb_p steps down on Metal3, pb_n jumps over it on Metal4
    rect(cell, METAL3, -0.85, pb_upper[0], 0.25, pb_upper[1])
    rect(cell, METAL3, -0.25, pb_lower[0], 0.25, pb_upper[1])
    rect(cell, METAL3, -0.25, pb_lower[0], 0.85, pb_lower[1])
    rect(cell, METAL4, -1.45, pb_lower[0], 0.3, pb_lower[1])
    rect(cell, METAL4, -0.3, pb_lower[0], 0.3, pb_upper[1])
    rect(cell, METAL4, -0.3, pb_upper[0], 1.45, pb_upper[1])
    cuts(cell, VIA3, -1.45, pb_lower[0], -0.85, pb_lower[1])
    cuts(cell, VIA3, 0.85, pb_upper[0], 1.45, pb_upper[1])

    # cb across both halves, ce between the pair's emitters
    rect(cell, METAL3, -(columns[2] + 1.55), cb_band[0], columns[2] + 1.55, cb_band[1])
    cell.add(gdstk.Label("cb", (columns[1], sum(cb_band) / 2), layer=METAL3, texttype=TEXT))
    rect(cell, METAL3, -(columns[0] + 0.75), ce_band[0], columns[0] + 0.75, ce_band[1])
    cell.add(gdstk.Label("ce", (0, sum(ce_band) / 2), layer=METAL3, texttype=TEXT))

    # cascode-base stopper on the centre line above vb_lo, cb up to it on Metal4
    stopper_y = vb_bus[1] + 0.7
    low, high = place(cell, stopper_r, -4, stopper_y)
    stack(cell, -0.5, low[1], 0.5, low[3], 1, 4)
    rect(cell, METAL4, -0.5, cb_band[0], 0.5, low[3])
    cuts(cell, VIA3, -0.5, cb_band[0], 0.5, cb_band[1])
    port(cell, "vcas", METAL1, 0, (high[1] + high[3]) / 2, half=0.1)

    # pbias: R from vcc on the centre line, the hv-NMOS beside it, both R to the pair's bases
    low, high = place(cell, pbias_r, -0.5, pbias_bar[0] - 17.17)
    port(cell, "vcc", METAL1, 0, (low[1] + low[3]) / 2, half=0.1)
    rect(cell, METAL1, -5.78, pbias_bar[0], 5.78, pbias_bar[1])
    strips = place(cell, pbias_m, 1.3, tail_bottom)
    nmos_wiring(cell, strips[::-1], pbias_bar, gate_bar, gnd_bus[0])
    cuts(cell, VIA1, strips[0][0] - 0.07, pbias_bar[0], strips[0][2] + 0.07, pbias_bar[1])
    rect(cell, METAL1, strips[0][0] - 0.07, gate_bar[0], strips[-1][2] + 0.07, gate_bar[1])
    port(cell, "vbpb", METAL1, (strips[0][0] + strips[-1][2]) / 2, sum(gate_bar) / 2, half=0.1)

    # one thick-oxide region with the tail beside it, which sits closer than their minimum spacing
    rect(cell, THICK_OXIDE, strips[1][2], gate_bar[0] - 0.3, 3.8, tail_top + 0.52)

    # buses
    edge = 4 * PITCH
    rect(cell, METAL1, -edge, gnd_bus[0], edge, gnd_bus[1])
    for sx in (-1, 1):
        tap(cell, sx * 1.2, gnd_bus[0] + 0.08, sx * (edge - 0.3), gnd_bus[1] - 0.08)
    rect(cell, METAL1, -(columns[3] + 2.6), vb_bus[0], columns[3] + 2.6, vb_bus[1])
    port(cell, "gnd", METAL1, -edge + 0.5, sum(gnd_bus) / 2)
    port(cell, "vb_lo", METAL1, -columns[3], sum(vb_bus) / 2)

    # tail gates, joined on Metal2 over the pbias gate
    for sx in (-1, 1):
        rect(cell, METAL1, sx * 3.8, gate_bar[0], sx * 17.9, gate_bar[1])
        cuts(cell, VIA1, sx * 3.8, gate_bar[0], sx * 4.4, gate_bar[1])
    rect(cell, METAL2, -4.4, gate_bar[0], 4.4, gate_bar[1])
    port(cell, "vtail", METAL1, -10.0, sum(gate_bar) / 2, half=0.1)
    return cell


def write(cell):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    OUT.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(OUT / f"{cell.name}.gds"))


if __name__ == "__main__":
    write(mixquad())
    write(lodrv())
