"""Post scripts of the whole-circuit benches: read what the deck wrote in $SIGNOFF_DIR, print
figures as `name = number`.

    python3 -m thrquad.post upconv     upconv.par + rf.raw          -> gain_db ir_db lo_dbc drift_db lo_drift_db
    python3 -m thrquad.post flatness   flatness.par + rf.raw        -> gain_<k>_db ... flat_db
    python3 -m thrquad.post lodrive    lodrive.par + rf_<level>.raw -> gain_<level>_db, low_db, high_db
    python3 -m thrquad.post twotone    twotone.par + rf.raw         -> tone, IM3 and OIP3 figures
    python3 -m thrquad.post lostep     lostep.par + quads.raw       -> level_mv, lo_overshoot, sp_overshoot, sp_step_db

The .par files are written by the decks' .control blocks, one `key value` pair a line: the window
start tw (s), flo, swap and, for upconv, fbb; for flatness the tone list fbb_<k> and the tones'
level; for twotone the tones f1 and f2. Any missing file, key or unparsed line is an error
(exit 1), never a figure.
"""

import os
import sys

import numpy as np

from thrquad import raw, sideband, stepresp, twotone as two

FBB_LODRIVE = 1.25e9
LODRIVE_WINDOW_S = 0.8e-9


def read_par(path):
    if not os.path.isfile(path):
        raise sideband.SplitError(f"{path}: no parameter file (did the deck run to its end?)")
    par = {}
    with open(path) as f:
        for n, line in enumerate(f, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != 2:
                raise sideband.SplitError(f"{path}:{n}: unparsed line {line.rstrip()!r}")
            try:
                par[words[0]] = float(words[1])
            except ValueError:
                raise sideband.SplitError(f"{path}:{n}: {words[1]!r} is not a number") from None
    return par


def need(par, key, path):
    if key not in par:
        raise sideband.SplitError(f"{path}: no '{key}'")
    return par[key]


def rf_wave(path):
    names, data = raw.read(path)
    if "time" not in data:
        raise raw.RawError(f"{path}: no time vector")
    for n in ("v(rf)", "rf"):
        if n in data:
            return data["time"], data[n]
    raise raw.RawError(f"{path}: no v(rf) vector among {names}")


def upconv(d):
    ppath = os.path.join(d, "upconv.par")
    par = read_par(ppath)
    t, v = rf_wave(os.path.join(d, "rf.raw"))
    swap = int(round(need(par, "swap", ppath)))
    out = sideband.split(t, v, need(par, "flo", ppath), need(par, "fbb", ppath), swap,
                         need(par, "tw", ppath))
    for k in ("gain_db", "ir_db", "lo_dbc", "drift_db", "lo_drift_db"):
        print(f"{k} = {out[k]:.4f}")


def flatness(d):
    ppath = os.path.join(d, "flatness.par")
    par = read_par(ppath)
    tones = sorted(k for k in par if k.startswith("fbb_"))
    if len(tones) < 2:
        raise sideband.SplitError(f"{ppath}: fewer than two tones")
    t, v = rf_wave(os.path.join(d, "rf.raw"))
    gains = sideband.tone_gains(t, v, need(par, "flo", ppath), [par[k] for k in tones],
                                need(par, "tw", ppath), need(par, "level", ppath))
    for k, g in zip(tones, gains):
        print(f"gain_{k[4:]}_db = {g:.4f}")
    print(f"flat_db = {spread(gains):.4f}")


def lodrive(d):
    ppath = os.path.join(d, "lodrive.par")
    par = read_par(ppath)
    flo, tw = need(par, "flo", ppath), need(par, "tw", ppath)
    gains = {}
    for level in ("m6", "0", "p3"):
        t, v = rf_wave(os.path.join(d, f"rf_{level}.raw"))
        out = sideband.split(t, v, flo, FBB_LODRIVE, 0, tw, length=LODRIVE_WINDOW_S, drift=False)
        gains[level] = out["gain_db"]
        print(f"gain_{level}_db = {out['gain_db']:.4f}")
    print(f"low_db = {gains['m6'] - gains['0']:.4f}")
    print(f"high_db = {gains['p3'] - gains['0']:.4f}")


def twotone(d):
    ppath = os.path.join(d, "twotone.par")
    par = read_par(ppath)
    t, v = rf_wave(os.path.join(d, "rf.raw"))
    flo, f1, f2, tw = (need(par, k, ppath) for k in ("flo", "f1", "f2", "tw"))
    out = two.intercept(t, v, flo, f1, f2, tw, swap=int(round(need(par, "swap", ppath))))
    for k in two.FIGURES:
        print(f"{k} = {out[k]:.4f}")


def lostep(d):
    ppath = os.path.join(d, "lostep.par")
    par = read_par(ppath)
    flo, ts, tsp, dlo = (need(par, k, ppath) for k in ("flo", "ts", "tsp", "dlo"))
    path = os.path.join(d, "quads.raw")
    names, data = raw.read(path)
    if "time" not in data or "vq" not in data:
        raise raw.RawError(f"{path}: no time or vq vector among {names}")
    t = data["time"]
    starts, amps = stepresp.levels(t, data["vq"], flo, 0.0, t[-1])
    tend = starts[-1] + 1.0 / flo
    print(f"level_mv = {1000 * stepresp.final(starts, amps, ts):.4f}")
    direction = 1 if dlo > 1 else -1
    print(f"lo_overshoot = {stepresp.disturbance_overshoot(starts, amps, ts, tsp, direction):.4f}")
    over, move = stepresp.setpoint_overshoot(starts, amps, tsp, tend)
    print(f"sp_overshoot = {over:.4f}")
    print(f"sp_step_db = {20 * np.log10(1 + move / stepresp.final(starts, amps, tsp)):.4f}")


def spread(values):
    """Largest less smallest."""
    if not values:
        raise sideband.SplitError("no values")
    return max(values) - min(values)


def main(argv):
    d = os.environ.get("SIGNOFF_DIR", ".")
    try:
        benches = {"upconv": upconv, "flatness": flatness, "lodrive": lodrive, "twotone": twotone,
                   "lostep": lostep}
        if len(argv) != 2 or argv[1] not in benches:
            raise sideband.SplitError(f"usage: python3 -m thrquad.post {'|'.join(benches)}")
        benches[argv[1]](d)
    except (raw.RawError, sideband.SplitError, stepresp.StepError, two.TwoToneError) as e:
        print(f"thrquad.post: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
