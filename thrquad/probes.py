"""The generated includes of the upconv deck that read every device's terminal voltages.

The vce_max and vbc_max rows judge every npn13G2 of the circuit over the run, and the MOS rows
every sg13_lv and sg13_hv transistor. This script reads the project's cells (cells/*.sp,
cells/passive/*.sp), walks the hierarchy under the deck's DUT instance and finds each device's
nets by their full ngspice names. It writes two files:

    NETLIST  B-sources whose voltages are the highest V_ce and V_bc of each block and of the
             whole circuit (probe_vce_max, probe_vbc_max), and a .save card of the MOS nets
    CONTROL  control lines, read after the transient, that set mos_thin_max_v (|V_ds|, |V_db|
             and |V_gs| of every thin-oxide MOS), mos_thick_max_v (|V_ds| and |V_gs| of every
             thick-oxide MOS) and mos_thick_vdb_max_v (|V_db| of every thick-oxide MOS)

Terms that repeat, in parallel devices or between terminals tied together, are judged once.
Usage:

    python3 -m thrquad.probes NETLIST CONTROL thrquad xdut "vcc gnd=0 bbi_p ..."

where the last argument maps the top cell's ports to the deck's nets in port order (PORT or
PORT=NET). `--check` exits 1 if either file differs.
"""

import glob
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
HBT = "npn13g2"
MOS = {"sg13_lv_nmos": "thin", "sg13_lv_pmos": "thin",
       "sg13_hv_nmos": "thick", "sg13_hv_pmos": "thick"}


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
        if sub == HBT or sub in MOS:
            if len(nets) != 4:
                raise ProbeError(f"{path}.{name}: {sub} with {len(nets)} nets")
            found.append((sub, f"{path}.{name}", nets))
        elif sub in cells:
            walk(cells, sub, f"{path}.{name}", nets, found)
        # rppd and cap_cmim carry no probe


def devices(top, inst, portnets, files=None):
    """(model, full name, [nets]) of every HBT and MOS under inst, nets in the kit's pin order."""
    if files is None:
        files = sorted(glob.glob(os.path.join(ROOT, "cells", "*.sp"))
                       + glob.glob(os.path.join(ROOT, "cells", "passive", "*.sp")))
    cells = read_cells(files)
    if top.lower() not in cells:
        raise ProbeError(f"no subcircuit {top}")
    found = []
    walk(cells, top.lower(), inst.lower(), [n.lower() for n in portnets], found)
    if not any(model == HBT for model, _, _ in found):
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


MOS_FIGURES = {"thin": "mos_thin_max_v", "thick": "mos_thick_max_v",
               "thick_vdb": "mos_thick_vdb_max_v"}


def include(found):
    """The two generated includes, as (netlist, control).

    netlist: per block and kind a B-source whose voltage is the highest V_ce or V_bc of its
    HBTs, probe_vce_max and probe_vbc_max over the whole circuit, and a .save card of every net
    that a MOS term reads. The sources only read node voltages, so they load nothing.
    control: after the transient, the MOS figures from those saved nets. As B-sources the MOS
    terms added 4.7 % to the instructions of a short upconv run (callgrind), as these lines
    0.1 %."""
    hbt = {"vce": {}, "vbc": {}}
    mos = {kind: [] for kind in MOS_FIGURES}
    seen = set()

    def add_hbt(kind, name, a, b):
        if (kind, a, b) not in seen:
            seen.add((kind, a, b))
            hbt[kind].setdefault(group(name), []).append(f"{vec(a)}-{vec(b)}")

    def add_mos(kind, a, b):
        key = (kind, frozenset((a, b)))
        if a != b and key not in seen:
            seen.add(key)
            mos[kind].append((a, b))

    hbt_count = mos_count = 0
    for model, name, nets in found:
        if model == HBT:
            hbt_count += 1
            c, b, e = nets[:3]
            add_hbt("vce", name, c, e)
            add_hbt("vbc", name, b, c)
        else:
            mos_count += 1
            d, g, s, bulk = nets
            oxide = MOS[model]
            add_mos(oxide, d, s)
            add_mos(oxide, g, s)
            add_mos("thin" if oxide == "thin" else "thick_vdb", d, bulk)

    netlist = ["* generated by thrquad/probes.py (make probes) from cells/; do not edit",
               f"* {hbt_count} npn13G2 instances; parallel ones share nets and are judged once"]
    for kind in ("vce", "vbc"):
        netlist += sources(kind, hbt[kind])
    nets = sorted({n for pairs in mos.values() for pair in pairs for n in pair if n != "0"})
    netlist.append(f"* nets of {mos_count} MOS instances, read by the control include")
    netlist += [".save " + " ".join(f"v({n})" for n in nets[k:k + 6])
                for k in range(0, len(nets), 6)]

    control = ["* generated by thrquad/probes.py (make probes) from cells/; do not edit",
               f"* {mos_count} MOS instances; each magnitude is judged once, over every saved point"]
    for kind, figure in MOS_FIGURES.items():
        if not mos[kind]:
            raise ProbeError(f"no {kind} terms")
        (a, b), rest = mos[kind][0], mos[kind][1:]
        control.append(f"let {figure} = vecmax(abs({vec(a)}-{vec(b)}))")
        for a, b in rest:
            control.append(f"let probe_term = vecmax(abs({vec(a)}-{vec(b)}))")
            control.append(f"let {figure} = ({figure} + probe_term + abs({figure} - probe_term)) / 2")
    return "\n".join(netlist) + "\n", "\n".join(control) + "\n"


def sources(kind, table):
    out = [f"bprobe_{kind}_{g} probe_{kind}_{g} 0 v = {tree_max(table[g])}" for g in sorted(table)]
    total = tree_max([f"v(probe_{kind}_{g})" for g in sorted(table)])
    out.append(f"bprobe_{kind}_max probe_{kind}_max 0 v = {total}")
    return out


def main(argv):
    check = "--check" in argv
    args = [a for a in argv[1:] if a != "--check"]
    if len(args) != 5:
        print(__doc__, file=sys.stderr)
        return 2
    outs, (top, inst, ports) = args[:2], args[2:]
    portnets = [p.split("=", 1)[1] if "=" in p else p for p in ports.split()]
    try:
        texts = include(devices(top, inst, portnets))
    except ProbeError as e:
        print(f"thrquad.probes: {e}", file=sys.stderr)
        return 1
    status = 0
    for out, new in zip(outs, texts):
        old = open(out).read() if os.path.isfile(out) else None
        if check and old != new:
            print(f"{out}: out of date (make probes)", file=sys.stderr)
            status = 1
        elif not check and old != new:
            with open(out, "w") as f:
                f.write(new)
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
