"""The generated include of the whole-circuit decks that judges every HBT's V_ce and V_bc.

The vce_max and vbc_max rows judge every npn13G2 of the circuit over the window. This script
reads the project's cells (cells/*.sp, cells/passive/*.sp), walks the hierarchy under the deck's
DUT instance, finds each npn13G2's collector, base and emitter nets by their full ngspice names,
and writes B-sources whose voltages are the highest V_ce and V_bc of each block and of the whole
circuit (nodes probe_vce_max, probe_vbc_max), which the deck reads over its window. Instances in
parallel share their nets and are judged once. Usage:

    python3 -m thrquad.probes OUT thrquad xdut "vcc gnd=0 bbi_p ..."

where the last argument maps the top cell's ports to the deck's nets in port order (PORT or
PORT=NET). `--check` exits 1 if OUT differs.
"""

import glob
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
HBT = "npn13g2"


class ProbeError(Exception):
    pass


def logical_lines(text):
    out = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not out:
                raise ProbeError(f"continuation with nothing before it: {raw!r}")
            out[-1] += " " + line.lstrip()[1:]
        else:
            out.append(line.strip())
    return out


def read_cells(paths):
    """name -> (ports, [instance lines]) of every .subckt in the files."""
    cells = {}
    for p in paths:
        with open(p) as f:
            lines = logical_lines(f.read())
        cur = None
        for line in lines:
            low = line.lower()
            if low.startswith(".subckt"):
                words = line.split()
                ports = [w for w in words[2:] if "=" not in w and w.lower() != "params:"]
                cur = words[1].lower()
                if cur in cells:
                    raise ProbeError(f"subcircuit {cur} defined twice ({p})")
                cells[cur] = (ports, [])
            elif low.startswith(".ends"):
                cur = None
            elif cur and low.startswith("x"):
                cells[cur][1].append(line)
    return cells


def split_instance(line):
    words = line.split()
    plain = [w for w in words[1:] if "=" not in w]
    if not plain:
        raise ProbeError(f"unparsed instance {line!r}")
    return words[0].lower(), [n.lower() for n in plain[:-1]], plain[-1].lower()


def walk(cells, cell, path, netmap, found):
    ports, insts = cells[cell]
    if len(ports) != len(netmap):
        raise ProbeError(f"{path}: {cell} has {len(ports)} ports, {len(netmap)} given")
    local = {p.lower(): n for p, n in zip(ports, netmap)}

    def full(net):
        if net in local:
            return local[net]
        if net == "0":
            return "0"
        return f"{path}.{net}"

    for line in insts:
        name, nets, sub = split_instance(line)
        nets = [full(n) for n in nets]
        if sub == HBT:
            if len(nets) != 4:
                raise ProbeError(f"{path}.{name}: npn13G2 with {len(nets)} nets")
            found.append((f"{path}.{name}", nets[0], nets[1], nets[2]))
        elif sub in cells:
            walk(cells, sub, f"{path}.{name}", nets, found)
        # kit devices other than the HBT (MOS, rppd, cap_cmim) carry no probe


def hbts(top, inst, portnets, files=None):
    if files is None:
        files = sorted(glob.glob(os.path.join(ROOT, "cells", "*.sp"))
                       + glob.glob(os.path.join(ROOT, "cells", "passive", "*.sp")))
    cells = read_cells(files)
    if top.lower() not in cells:
        raise ProbeError(f"no subcircuit {top}")
    found = []
    walk(cells, top.lower(), inst.lower(), [n.lower() for n in portnets], found)
    if not found:
        raise ProbeError(f"no npn13G2 under {inst}")
    return found


def vec(net):
    return "0" if net == "0" else f"v({net})"


def tree_max(terms):
    """max() of the terms as a balanced tree of two-argument max calls."""
    while len(terms) > 1:
        terms = [f"max({a},{b})" if b else a
                 for a, b in zip(terms[::2], terms[1::2] + [None] * (len(terms) % 2))]
    return terms[0]


def group(name):
    """The top-level block an instance sits in: xdut.xmixi.xquad.xqa1 -> xmixi."""
    parts = name.split(".")
    return parts[1] if len(parts) > 2 else parts[-1]


def include(found):
    """The generated include: per block and kind a B-source whose voltage is the highest V_ce or
    V_bc of its HBTs, and probe_vce_max and probe_vbc_max over the whole circuit. The sources
    only read node voltages, so they load nothing."""
    ce, bc = {}, {}
    seen_ce, seen_bc = set(), set()
    for name, c, b, e in found:
        g = group(name)
        if (c, e) not in seen_ce:
            seen_ce.add((c, e))
            ce.setdefault(g, []).append(f"{vec(c)}-{vec(e)}")
        if (b, c) not in seen_bc:
            seen_bc.add((b, c))
            bc.setdefault(g, []).append(f"{vec(b)}-{vec(c)}")
    out = ["* generated by thrquad/probes.py (make probes) from cells/; do not edit",
           f"* {len(found)} npn13G2 instances; parallel ones share nets and are judged once"]
    for kind, table in (("vce", ce), ("vbc", bc)):
        for g in sorted(table):
            out.append(f"bprobe_{kind}_{g} probe_{kind}_{g} 0 v = {tree_max(table[g])}")
        total = tree_max([f"v(probe_{kind}_{g})" for g in sorted(table)])
        out.append(f"bprobe_{kind}_max probe_{kind}_max 0 v = {total}")
    return "\n".join(out) + "\n"


def main(argv):
    check = "--check" in argv
    args = [a for a in argv[1:] if a != "--check"]
    if len(args) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    out, top, inst, ports = args
    portnets = [p.split("=", 1)[1] if "=" in p else p for p in ports.split()]
    try:
        new = include(hbts(top, inst, portnets))
    except ProbeError as e:
        print(f"thrquad.probes: {e}", file=sys.stderr)
        return 1
    old = open(out).read() if os.path.isfile(out) else None
    if check:
        if old != new:
            print(f"{out}: out of date (make probes)", file=sys.stderr)
            return 1
        return 0
    if old != new:
        with open(out, "w") as f:
            f.write(new)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
