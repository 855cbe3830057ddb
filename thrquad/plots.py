import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "thrquad.limits.toml"
DEFAULT_REPORT = ROOT / "build" / "signoff" / "thrquad"
HEADER = ["row", "where", "value", "unit", "netlist"]
SIZE = (6.0, 4.0)
DPI = 100


class PlotError(Exception):
    pass


def values_path(report):
    path = Path(report)
    if path.is_dir():
        path = path / "spec" / "values.csv"
    elif path.name == "report.json":
        path = path.parent / "spec" / "values.csv"
    if not path.is_file():
        raise PlotError(f"{path}: no signoff values file there")
    return path


def parse_where(where, path, number):
    """Corner, parameters and sample of one 'where' cell, e.g. 'tt flo=150000000000.0 sample 5'."""
    words = where.replace(",", " ").split()
    if not words:
        raise PlotError(f"{path}:{number}: empty corner")
    corner, params, sample = words[0], {}, None
    rest = words[1:]
    while rest:
        word = rest.pop(0)
        if word == "sample":
            if not rest or not rest[0].isdigit():
                raise PlotError(f"{path}:{number}: sample without a number in {where!r}")
            sample = int(rest.pop(0))
        elif "=" in word:
            key, value = word.split("=", 1)
            try:
                params[key] = float(value)
            except ValueError:
                raise PlotError(f"{path}:{number}: {word!r} is not a number") from None
        else:
            # a statistic row ('tt, mean of 10 samples') has no point to plot
            return corner, params, None, where
    return corner, params, sample, None


def read(path):
    """values.csv as {row: [(corner, params, sample, value)]}; a garbled line fails."""
    rows = {}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        try:
            header = next(reader, None)
            if header != HEADER:
                raise PlotError(f"{path}: header {header} is not {HEADER}")
            for fields in reader:
                number = reader.line_num
                if len(fields) != len(HEADER):
                    raise PlotError(f"{path}:{number}: {len(fields)} fields, not {len(HEADER)}")
                row, where, value, _unit, _netlist = fields
                if not row:
                    raise PlotError(f"{path}:{number}: no row name")
                try:
                    value = float(value)
                except ValueError:
                    raise PlotError(f"{path}:{number}: value {value!r} is not a number") from None
                corner, params, sample, statistic = parse_where(where, path, number)
                if statistic is None:
                    rows.setdefault(row, []).append((corner, params, sample, value))
        except csv.Error as e:
            raise PlotError(f"{path}: {e}") from None
    if not rows:
        raise PlotError(f"{path}: no figures")
    return rows


def limits(path=LIMITS):
    if not Path(path).is_file():
        raise PlotError(f"{path}: no limits file")
    with open(path, "rb") as handle:
        locked = tomllib.load(handle)
    specs = {spec["name"]: spec for spec in locked.get("spec", [])}
    corners = [corner["name"] for corner in locked.get("corner", [])]
    for name in ("conv_gain", "lo_leakage_mismatch", "image_rejection_mismatch"):
        if name not in specs:
            raise PlotError(f"{path}: no row {name}")
    if not corners:
        raise PlotError(f"{path}: no corners")
    return specs, corners


def point(rows, row, corner, flo, sample=None):
    found = [value for c, params, s, value in rows.get(row, [])
             if c == corner and params.get("flo") == flo and s == sample and "swap" not in params]
    label = f"{row} at {corner}, {flo / 1e9:g} GHz" + (f", sample {sample}" if sample else "")
    if not found:
        raise PlotError(f"no figure for {label} in the report")
    if len(found) > 1:
        raise PlotError(f"{len(found)} figures for {label} in the report")
    if not math.isfinite(found[0]):
        raise PlotError(f"{label} is {found[0]}")
    return found[0]


def gain_table(rows, corners, flos):
    return {corner: [point(rows, "conv_gain", corner, flo) for flo in flos] for corner in corners}


def sample_table(rows, row, flos, samples):
    return {flo: [point(rows, row, "tt", flo, k) for k in range(1, samples + 1)] for flo in flos}


def frequencies(spec):
    flo = spec.get("at", {}).get("flo")
    flos = flo if isinstance(flo, list) else [flo]
    if not flos or any(not isinstance(f, (int, float)) for f in flos):
        raise PlotError(f"row {spec['name']} names no LO frequencies")
    return [float(f) for f in flos]


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Software": "thrquad/plots.py"})
    plt.close(figure)


def plot_gain(table, flos, spec, path):
    figure, axes = plt.subplots(figsize=SIZE)
    ghz = [f / 1e9 for f in flos]
    for corner, gains in table.items():
        axes.plot(ghz, gains, marker="o", label=corner)
    axes.axhline(spec["min"], color="red", linestyle="--", linewidth=1, label=f"limit {spec['min']:g} dB")
    axes.set_xticks(ghz)
    axes.set_xlabel("LO frequency (GHz)")
    axes.set_ylabel("conversion gain (dB)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, ncol=2)
    save(figure, path)


def plot_samples(table, spec, ylabel, path):
    figure, axes = plt.subplots(figsize=SIZE)
    markers = "os^v"
    width = 0.2
    for k, (flo, values) in enumerate(table.items()):
        offset = (k - (len(table) - 1) / 2) * width
        samples = [n + 1 + offset for n in range(len(values))]
        axes.plot(samples, values, linestyle="none", marker=markers[k % len(markers)], label=f"{flo / 1e9:g} GHz")
    bound = spec.get("max", spec.get("min"))
    axes.axhline(bound, color="red", linestyle="--", linewidth=1, label=f"limit {bound:g} {spec.get('unit', '')}")
    count = len(next(iter(table.values())))
    axes.set_xticks(range(1, count + 1))
    axes.set_xlabel("mismatch sample (tt)")
    axes.set_ylabel(ylabel)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, path)


def make(report, out, limits_path=LIMITS):
    rows = read(values_path(report))
    specs, corners = limits(limits_path)
    out = Path(out)
    if not out.is_dir():
        raise PlotError(f"{out}: no such folder")

    # every figure is read before any file is written
    gain_spec = specs["conv_gain"]
    gain_flos = frequencies(gain_spec)
    gains = gain_table(rows, corners, gain_flos)
    sampled = {}
    for name in ("lo_leakage_mismatch", "image_rejection_mismatch"):
        spec = specs[name]
        if not spec.get("samples"):
            raise PlotError(f"{limits_path}: row {name} has no samples")
        sampled[name] = sample_table(rows, name, frequencies(spec), int(spec["samples"]))

    written = [out / "conv_gain.png", out / "lo_leakage_mismatch.png", out / "image_rejection_mismatch.png"]
    plot_gain(gains, gain_flos, gain_spec, written[0])
    plot_samples(sampled["lo_leakage_mismatch"], specs["lo_leakage_mismatch"], "LO leakage (dBc)", written[1])
    plot_samples(sampled["image_rejection_mismatch"], specs["image_rejection_mismatch"],
                 "image rejection (dB)", written[2])
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m thrquad.plots")
    parser.add_argument("report", nargs="?", default=str(DEFAULT_REPORT),
                        help="signoff output folder, its report.json or its spec/values.csv")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder for the PNGs")
    args = parser.parse_args(argv)
    try:
        written = make(args.report, args.out)
    except (PlotError, OSError, tomllib.TOMLDecodeError) as e:
        print(f"plots: {e}", file=sys.stderr)
        return 1
    for path in written:
        print(f"plots: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
