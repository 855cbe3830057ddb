"""The inductor loss model and the netlists against their planned tracks."""

import math
import pathlib
import re

import pytest

from thrquad import passives

ROOT = pathlib.Path(__file__).resolve().parent.parent
NETLISTS = sorted((ROOT / "cells").glob("*.sp")) + sorted((ROOT / "cells" / "passive").glob("*.sp"))
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(text, params):
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        expr = text[1:-1]
        for name, value in params.items():
            expr = re.sub(rf"\b{name}\b", repr(value), expr)
        expr = re.sub(r"(\d)f\b", r"\1e-15", expr)
        return float(eval(expr, {"__builtins__": {}}, {"max": max}))
    m = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text, re.I)
    if not m:
        raise ValueError(f"unparsed value {text!r}")
    return float(m.group(1)) * SUFFIX.get((m.group(2) or "").lower(), 1.0)


def subcircuits():
    """{cell: (defaults, [element words])} of every netlist, continuation lines joined."""
    cells = {}
    for path in NETLISTS:
        lines = []
        for raw in path.read_text().splitlines():
            raw = raw.split(";")[0].rstrip()
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:]
            elif raw and not raw.startswith("*"):
                lines.append(raw)
        name = None
        for line in lines:
            words = line.split()
            if words[0].lower() == ".subckt":
                name = words[1]
                defaults = dict(w.split("=", 1) for w in words[2:] if "=" in w)
                cells[name] = ({k: number(v, {}) for k, v in defaults.items()}, [])
            elif words[0].lower() == ".ends":
                name = None
            elif name:
                cells[name][1].append(words)
    return cells


def inductors(cells, overrides=None):
    found = {}
    for cell, (defaults, elements) in cells.items():
        params = dict(defaults, **(overrides or {}))
        for words in elements:
            if not words[0].lower().startswith("l"):
                continue
            a, b = words[1], words[2]
            at_b = [w for w in elements if b in w[1:3]]
            r_p = [w for w in elements if w[0] == "rq" + words[0][1:]]
            r_dc = [w for w in at_b if w[0].startswith("r") and w[0] != "rq" + words[0][1:]]
            found[(cell, words[0])] = {
                "l": number(words[3], params),
                "r_p": [(w[1], w[2], number(w[3], params)) for w in r_p],
                "r_dc": [number(w[3], params) for w in r_dc],
                "nodes": (a, b),
                "at_b": len(at_b),
            }
    return found


@pytest.fixture(scope="module")
def netlist():
    return inductors(subcircuits())


def test_every_inductor_is_planned(netlist):
    planned = {(p.cell, p.name) for p in passives.PLANS}
    assert set(netlist) == planned


@pytest.mark.parametrize("plan", passives.PLANS, ids=[f"{p.cell}.{p.name}" for p in passives.PLANS])
def test_inductor_matches_its_plan(netlist, plan):
    got = netlist[(plan.cell, plan.name)]
    assert got["l"] == pytest.approx(plan.l_h, rel=1e-6)
    assert len(got["r_p"]) == 1 and got["r_p"][0][:2] == got["nodes"]
    assert len(got["r_dc"]) == 1
    # the inner node carries L, R_p and R_dc alone, so DC sees R_dc only
    assert got["at_b"] == 3
    r_p, r_dc = got["r_p"][0][2], got["r_dc"][0]
    assert r_dc == pytest.approx(plan.r_dc, rel=2e-3)
    assert r_p == pytest.approx(plan.r_p, rel=2e-3)
    assert passives.q_at(plan.l_h, r_p, r_dc, passives.F0) == pytest.approx(15, rel=5e-3)


def test_swept_inductors_keep_their_q():
    for value in (5e-12, 60e-12):
        got = inductors(subcircuits(), {"ldec": value, "lgnd": value})
        for plan in (p for p in passives.PLANS if p.swept):
            g = got[(plan.cell, plan.name)]
            assert g["l"] == pytest.approx(value)
            q = passives.q_at(g["l"], g["r_p"][0][2], g["r_dc"][0], passives.F0)
            assert q == pytest.approx(15, rel=5e-3)


def test_stack_and_track_known_values():
    # 5 um landing: 2 x 2 TopVia2 and 5 x 5 TopVia1
    assert passives.stack_ohm("TopMetal2", "Metal5", 5) == pytest.approx(1.1 / 4 + 2.2 / 25)
    # 10 um landing, Metal5 to Metal1: 21 x 21 cuts on each of four levels
    assert passives.stack_ohm("Metal5", "Metal1", 10) == pytest.approx(4 * 9 / 441)
    assert passives.track_ohm("TopMetal1", 100, 5) == pytest.approx(0.36)
    with pytest.raises(passives.PlanError):
        passives.stack_ohm("Metal1", "TopMetal2", 5)
    with pytest.raises(passives.PlanError):
        passives.stack_ohm("TopMetal2", "TopMetal1", 1.5)


def test_parallel_resistor_sets_q():
    l_h, r_dc = 20e-12, 0.2
    r_p = passives.r_parallel(l_h, r_dc)
    assert passives.q_at(l_h, r_p, r_dc, 150e9) == pytest.approx(15, rel=1e-3)
    # above the band the parallel resistor takes over: Q falls
    assert passives.q_at(l_h, r_p, r_dc, 1e12) < 5
    # a series R alone at Q = 15 would leave Q rising with frequency
    w = 2 * math.pi * 150e9
    assert passives.q_at(l_h, 1e12, w * l_h / 15, 1e12) > 90
    with pytest.raises(passives.PlanError):
        passives.r_parallel(l_h, 2.0)
