"""`make runtimes`: run-minutes by bench from a signoff output folder (REPORT=build/signoff/NAME).

A run is a folder holding a command file (*.cmd) that signoff wrote as the run started; its
minutes run from that file to the newest file in the folder. Runs are summed by the folder
under spec/ (the bench) or by the top folder (faults, cells). A run of one ngspice process on a
core of its own takes about as many CPU minutes; a command bench that runs its decks side by
side (the model) takes more CPU than its run-minutes.
"""

import collections
import os
import sys


class RunError(Exception):
    pass


def run_seconds(folder, files):
    cmds = [f for f in files if f.endswith(".cmd")]
    if not cmds:
        return None
    times = {f: os.stat(os.path.join(folder, f)).st_mtime for f in files}
    start = min(times[f] for f in cmds)
    return max(times.values()) - start


def by_bench(report):
    if not os.path.isdir(report):
        raise RunError(f"{report}: no such folder")
    totals = collections.defaultdict(float)
    counts = collections.Counter()
    for folder, _, files in os.walk(report):
        seconds = run_seconds(folder, files)
        if seconds is None:
            continue
        parts = os.path.relpath(folder, report).split(os.sep)
        key = parts[1] if parts[0] == "spec" and len(parts) > 1 else parts[0]
        totals[key] += seconds
        counts[key] += 1
    if not totals:
        raise RunError(f"{report}: no runs found")
    return totals, counts


def main(argv):
    if len(argv) < 2:
        print("usage: python3 -m thrquad.runtimes REPORT [REPORT ...]", file=sys.stderr)
        return 1
    try:
        for report in argv[1:]:
            totals, counts = by_bench(report)
            print(f"{report}")
            for key in sorted(totals, key=totals.get, reverse=True):
                print(f"  {key:24} {counts[key]:4d} runs {totals[key] / 60:8.1f} run-minutes")
            print(f"  {'total':24} {sum(counts.values()):4d} runs {sum(totals.values()) / 60:8.1f} run-minutes")
    except (RunError, OSError) as e:
        print(f"runtimes: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
