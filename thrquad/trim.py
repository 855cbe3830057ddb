"""LO-leakage trim by DC offsets at the baseband inputs (the stretch row lo_leakage_trimmed).

One ngspice session a sample (signoff command bench, cell = every leaf cell): the whole circuit of
benches/whole_circuit.inc (as upconv runs it) at 150 GHz, in ngspice's pipe mode, so that the sample's mismatch is drawn once.

  1. zero run: offsets 0, one 0.8 ns window (one tone cycle). From it: the LO phasor L0, and the two sidebands, which give
     the chain's complex gain of each channel (below).
  2. solve: the real offsets d_I, d_Q (differential, open-circuit, volts) that cancel L0.
  3. verify run: the same session with the offsets applied (alterparam, reset); prints lo_dbc.

The channels' gains. A real baseband b_c(t) leaves the RF port as Re{g_c b_c(t) e^{jwt}}. For the
bench's tones b_c = A cos(wb t + th_c), the upper sideband's phasor is (A/2)(g_I e^{j th_I} +
g_Q e^{j th_Q}) and the lower one's (A/2)(g_I e^{-j th_I} + g_Q e^{-j th_Q}): two equations for
g_I and g_Q, solvable while th_I - th_Q is not a multiple of 180 degrees (it is 90). A DC offset
d_c adds g_c d_c to the LO phasor (the gain at DC is taken equal to the gain at the tone: the
verify run shows what that leaves). L0 + g_I d_I + g_Q d_Q = 0 is two real equations for d_I, d_Q.
Offsets beyond the port's +-50 mV differential are clipped, and the figure says what remains.

Figures: lo_dbc (after trim), lo0_dbc (before), dio_mv and dqo_mv (the offsets).
"""

import os
import subprocess
import sys

import numpy as np

from thrquad import raw, sideband

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CIRCUIT = os.path.join(ROOT, "benches", "whole_circuit.inc")
FLO = 150e9
FBB = 1.25e9
A_DIFF = 2 * 70.71e-3          # open-circuit differential tone amplitude of the bench (peak)
PH_I, PH_Q = 90.0, 0.0         # the sources' SIN phases at swap = 0 (degrees)
D_MAX = 50e-3                  # the port's trim range, differential
ZERO_WINDOW_S = 0.8e-9         # one tone cycle, 120 LO cycles


class TrimError(Exception):
    pass


def theta(ph_deg):
    """A SIN source of phase ph is A cos(wt + ph - 90 deg): the phase of its cosine (radians)."""
    return np.radians(ph_deg - 90.0)


def channel_gains(usb, lsb, amp, th_i, th_q):
    """g_I, g_Q from the two sideband phasors (see the module's text)."""
    m = 0.5 * amp * np.array([[np.exp(1j * th_i), np.exp(1j * th_q)],
                              [np.exp(-1j * th_i), np.exp(-1j * th_q)]])
    if abs(np.linalg.det(m)) < 1e-12 * amp * amp:
        raise TrimError("the tones' phases leave the channel gains undetermined")
    g = np.linalg.solve(m, np.array([usb, lsb], dtype=complex))
    return g[0], g[1]


def offsets(l0, g_i, g_q, d_max=D_MAX):
    """Real d_I, d_Q with l0 + g_i d_I + g_q d_Q = 0, each clipped to +-d_max."""
    a = np.array([[g_i.real, g_q.real], [g_i.imag, g_q.imag]])
    if abs(np.linalg.det(a)) < 1e-12 * (abs(g_i) * abs(g_q) + 1e-300):
        raise TrimError("the I and Q gains are parallel: no offset pair cancels the LO")
    d = np.linalg.solve(a, -np.array([l0.real, l0.imag]))
    return float(np.clip(d[0], -d_max, d_max)), float(np.clip(d[1], -d_max, d_max))


def deck_text(header, netlist):
    """The whole circuit (benches/whole_circuit.inc) at 150 GHz with the sample's header and cells;
    dio and dqo start at 0 and are set by alterparam before the verify run."""
    return "\n".join([
        "thrquad trim: upconv at 150 GHz, zero run then verify run",
        f".include {header}",
        f".include {netlist}",
        f".param flo={FLO:g} fbb={FBB:g} swap=0 iref_ua=100 dio=0 dqo=0",
        f".include {CIRCUIT}",
        ".end", ""])


class Session:
    """ngspice in pipe mode: commands in, output read up to a marker."""

    def __init__(self, deck, log):
        self.log = log
        self.p = subprocess.Popen(["ngspice", "-p", deck], stdin=subprocess.PIPE,
                                  stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                  cwd=os.path.dirname(deck))
        self.n = 0

    def do(self, *cmds):
        self.n += 1
        mark = f"TRIM_MARK_{self.n}"
        for c in cmds + (f"echo {mark}",):
            self.p.stdin.write(c + "\n")
        self.p.stdin.flush()
        out = []
        for line in self.p.stdout:
            self.log.write(line)
            if line.strip() == mark:
                break
            out.append(line)
        else:
            raise TrimError("ngspice ended before the marker (see trim.log)")
        text = "".join(out)
        for bad in ("Error", "error:", "aborted", "Timestep too small"):
            if bad in text:
                raise TrimError(f"ngspice: '{bad}' in the output (see trim.log)")
        return text

    def close(self):
        try:
            self.p.stdin.write("quit\n")
            self.p.stdin.flush()
        except BrokenPipeError:
            pass
        self.p.wait(timeout=60)


def window(path, tw, length):
    names, data = raw.read(path)
    if "time" not in data or "v(rf)" not in data:
        raise raw.RawError(f"{path}: needs time and v(rf), has {names}")
    t, v = data["time"], data["v(rf)"]
    usb = sideband.phasor(t, v, FLO + FBB, tw, length)
    lsb = sideband.phasor(t, v, FLO - FBB, tw, length)
    lo = sideband.phasor(t, v, FLO, tw, length)
    return usb, lsb, lo


def run(d, header, netlist):
    tw = 0.5e-9
    deck = os.path.join(d, "trim.sp")
    with open(deck, "w") as f:
        f.write(deck_text(header, netlist))
    # the zero run needs only the phasors, so one tone cycle will do; the verify run gives the
    # figure and reads the specification's 4 ns window
    tran_zero = f"tran 0.2p {tw + ZERO_WINDOW_S:.4g} {tw - 10e-12:.4g} 0.2p"
    tran = f"tran 0.2p {tw + sideband.WINDOW_S:.4g} {tw - 10e-12:.4g} 0.2p"
    with open(os.path.join(d, "trim.log"), "w") as log:
        s = Session(deck, log)
        try:
            s.do("set filetype=binary", "save v(rf)", tran_zero, "write rf_zero.raw v(rf)")
            usb, lsb, l0 = window(os.path.join(d, "rf_zero.raw"), tw, ZERO_WINDOW_S)
            g_i, g_q = channel_gains(usb, lsb, A_DIFF, theta(PH_I), theta(PH_Q))
            d_i, d_q = offsets(l0, g_i, g_q)
            s.do(f"alterparam dio={d_i:.6e}", f"alterparam dqo={d_q:.6e}", "reset", tran,
                 "write rf_trim.raw v(rf)")
            usb1, _, l1 = window(os.path.join(d, "rf_trim.raw"), tw, sideband.WINDOW_S)
        finally:
            s.close()
    print(f"lo0_dbc = {20 * np.log10(abs(l0) / abs(usb)):.3f}")
    print(f"lo_dbc = {20 * np.log10(abs(l1) / abs(usb1)):.3f}")
    print(f"dio_mv = {d_i * 1e3:.3f}")
    print(f"dqo_mv = {d_q * 1e3:.3f}")


def main():
    try:
        d = os.environ["SIGNOFF_DIR"]
        run(d, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    except KeyError as e:
        print(f"thrquad.trim: {e.args[0]} is not set (run by signoff)", file=sys.stderr)
        return 1
    except (TrimError, raw.RawError, sideband.SplitError, OSError,
            subprocess.SubprocessError) as e:
        print(f"thrquad.trim: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
