"""thrquad's behavioural model, fed by block runs at the corner it is run at.

    v_w   = 2 V_s G_bb G_mix Z_m G_rf L_p
    CG    = (v_w^2 / 2 R_L) / P_av
    IRR   = (1 + 2 g cos(phi) + g^2) / (1 - 2 g cos(phi) + g^2)
    L     = |L_0 + k_I V_os,I + j k_Q V_os,Q|
    x_ip3 = sqrt(4/3 |a1 / a3|),   1 / P_oip3 = 1 / P_front + 1 / P_rf
    spur  = 1/2 |S| V_r |H(70 MHz)|,   S = d ln G / d vcc

V_s is one source's open-circuit tone and P_av the power of both sources. G_bb, G_mix and Z_m
(baseband buffer, I mixer at the LO chain's own level, mixer node) come from the whole circuit
with the Q tone off; G_rf and L_p (RF buffer, interstage and balun) from an .ac run driven at the
mixer node. The I and Q mixers each give half of v_w. S is complex (amplitude and phase) and is
taken with the pin and the bias lines where the 70 MHz ripple puts them. The noise floor is an
estimate from .noise of the baseband buffer and lower pair only.

The run with the Q tone off also gives the I mixer's own figures (LO and tone levels, signal
currents, commutation efficiency) and the headroom of the quad, the lower pair and the baseband
pair over the window. The model runs at 150 GHz and 100 uA of IREF unless signoff sets flo or
iref_ua.
"""

import concurrent.futures
import math
import os
import re
import subprocess
import sys

import numpy as np

from thrquad import raw, sideband

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches")
CELLS = os.path.join(ROOT, "cells")

FLO = 150e9
IREF_UA = 100.0
FBB = 1.25e9
SETTLE_S = 0.5e-9
WINDOW_S = 0.8e-9
V_SRC = 2 * 70.71e-3
R_LOAD = 50.0
P_AVAIL = 50e-6
K_BOLTZMANN = 1.380649e-23
T_REF = 290.0

# the compression fit's smaller tone, relative to the specification's; the larger is the
# specification's own, whose peak a two-tone test at half level also reaches
A_FIT = 0.5
# supply step of the sensitivity run
DVCC = 0.05
# 20 mVpp of ripple behind 1 ohm
V_RIPPLE_PK = 10e-3
F_RIPPLE = 70e6
# the binding LO-leakage limit, as the leakage that the ripple can modulate
LO_LEAK_MAX = 10 ** (-20 / 20)

BIAS_LINES = ["vb_lo", "vb_rf", "vcas", "vlocm", "vbn_lv", "vbn_hv"]
# where each line is moved from: the beta-helper lines through their loops' high-impedance
# node, since the lines themselves hold within a few ohms and a direct push cuts their
# helpers off
LINE_DRIVE = {"vb_lo": "xbias.xreflo.x", "vb_rf": "xbias.xrefrf.x", "vcas": "vcas",
              "vlocm": "vlocm", "vbn_lv": "vbn_lv", "vbn_hv": "vbn_hv"}


class ModelError(Exception):
    pass


# equations

def db20(x):
    return 20 * math.log10(abs(x))


def dbm(v_pk, r=R_LOAD):
    return 10 * math.log10(v_pk ** 2 / (2 * r) / 1e-3)


def source_dbm(v_src_pk):
    """Power available from both sources with a tone of this open-circuit peak amplitude."""
    return 10 * math.log10(2 * v_src_pk ** 2 / 2 / (4 * 100.0) / 1e-3)


def conversion_gain_db(v_wanted_pk):
    return 10 * math.log10(abs(v_wanted_pk) ** 2 / (2 * R_LOAD) / P_AVAIL)


def wanted_at_rf(v_src, g_front, h_rf):
    """Both mixers' wanted sideband at the RF port; g_front = Z_m G_mix G_bb of one channel."""
    return 2 * v_src * g_front * h_rf


def image_rejection_db(g, phi_rad):
    num = 1 + 2 * g * math.cos(phi_rad) + g * g
    den = 1 - 2 * g * math.cos(phi_rad) + g * g
    if den <= 0:
        return math.inf
    return 10 * math.log10(num / den)


def lo_feedthrough(l0, k_i, k_q, vos_i, vos_q):
    return abs(l0 + k_i * vos_i + 1j * k_q * vos_q)


def cubic_fit(x1, y1, x2, y2):
    """a1 and 3/4 a3 of y = a1 x + a3 x^3 read at the fundamental, from two (x, y) pairs."""
    if x1 <= 0 or x2 <= 0 or abs(x2 - x1) < 1e-12 * max(x1, x2):
        raise ModelError("the compression fit needs two different, positive amplitudes")
    r1, r2 = y1 / x1, y2 / x2
    c3 = (r2 - r1) / (x2 ** 2 - x1 ** 2)
    c1 = r1 - c3 * x1 ** 2
    return c1, c3


def input_intercept(c1, c3):
    """Amplitude x at which the third-order product equals the linear one: sqrt(4/3 |a1/a3|),
    with c3 = 3/4 a3."""
    if c3 == 0:
        return math.inf
    return math.sqrt(abs(c1) / abs(c3))


def cascade_oip3_dbm(*oip3_dbm):
    """Output intercepts referred to one port, third-order products adding in phase."""
    inv = sum(10 ** (-p / 10) for p in oip3_dbm)
    return -10 * math.log10(inv)


def supply_sensitivity(g_nominal, g_stepped, dv):
    """S = d ln G / d vcc of a complex gain, from two runs dv apart (1/V)."""
    return (np.log(complex(g_stepped)) - np.log(complex(g_nominal))) / dv


def spur_dbc(s, v_ripple_pk, h):
    return 20 * math.log10(0.5 * abs(s) * v_ripple_pk * abs(h))


def noise_floor_dbm_hz(noise_factor, cg_db):
    """Output noise density of a channel pair with the given noise factor and conversion gain."""
    return 10 * math.log10(K_BOLTZMANN * T_REF * noise_factor / 1e-3) + cg_db


# runs

def ngspice(deck_path, log_path):
    """One batch run; stdout (the echoed figures) and stderr kept apart, so that notes never
    split a figure's line."""
    err_path = os.path.splitext(log_path)[0] + ".err"
    with open(log_path, "w") as log, open(err_path, "w") as err:
        p = subprocess.run(["ngspice", "-b", deck_path], stdout=log, stderr=err,
                           cwd=os.path.dirname(deck_path))
    with open(log_path) as f:
        text = f.read()
    with open(err_path) as f:
        both = text + f.read()
    if p.returncode != 0:
        raise ModelError(f"ngspice exited {p.returncode} on {os.path.basename(deck_path)} "
                         f"(see {log_path})")
    for bad in ("Error:", "error:", "Timestep too small", "doAnalyses:"):
        if bad in both:
            raise ModelError(f"'{bad}' in {log_path} or its .err")
    return text


def echoed(text, names, where):
    out = {}
    for n in names:
        m = re.findall(rf"^{re.escape(n)} = ([-+0-9.eE]+)\s*$", text, re.M)
        if len(m) != 1:
            raise ModelError(f"{where}: '{n}' printed {len(m)} times")
        out[n] = float(m[0])
    return out


def head(env, title):
    return [title,
            f".include {env['header']}",
            f".include {env['netlist']}"]


def whole_circuit(env, name, a_i, a_q, vcc, save, tstop, inject=None):
    lines = head(env, f"thrquad model: {name}")
    lines += [
        f".param flo={env['flo']:g} fbb={FBB:g} swap=0 iref_ua={env['iref_ua']:g} dio=0 dqo=0 "
        f"tw={SETTLE_S:g}",
        f".include {os.path.join(BENCHES, 'whole_circuit.inc')}",
        f".param a_i={a_i:g} a_q={a_q:g}",
    ]
    if inject is not None:
        # KLU's operating point failed with the supply and lines moved (fast_cold, fast_hot);
        # the default solver finds it
        lines.append(".options sparse")
        lines += [f"iinj_{b} 0 xdut.{LINE_DRIVE[b]} dc {i:.6e}"
                  for b, i in zip(BIAS_LINES, inject)]
    lines += [
        ".control",
        f"alter vcc dc={vcc:.6f}",
        "set filetype=binary",
        "save " + " ".join(save),
        f"tran 0.2p {tstop:g} {SETTLE_S - 10e-12:g} 0.2p",
        f"write {name}.raw " + " ".join(save),
        ".endc",
        ".end", ""]
    return "\n".join(lines)


MIXER_SAVE = ["v(sip)", "v(sin)", "v(xdut.bbi_op)", "v(xdut.bbi_on)", "v(xdut.mix_p)",
              "v(xdut.mix_n)", "i(l.xdut.xmixi.lop)", "i(l.xdut.xmixi.lon)",
              "v(xdut.xmixi.qq_p)", "v(xdut.xmixi.qq_n)", "v(xdut.xmixq.qq_p)",
              "v(xdut.xmixq.qq_n)", "v(rf)"]
LOWER_PAIR = [f"@q.xdut.xmixi.xlow.xql{side}{k}.qnpn13g2[ic]" for side in "pn" for k in range(1, 7)]
MIXER_SAVE = MIXER_SAVE + LOWER_PAIR

# headroom of the I mixer and its baseband pair, read from the run with the Q tone off: each
# figure is the extreme, over the window, of the differences between the nodes under xdut
HEADROOM = [
    ("quad_vce_max_v", max, [("xmixi.oq_p", "xmixi.cq_p"), ("xmixi.oq_n", "xmixi.cq_p"),
                             ("xmixi.oq_p", "xmixi.cq_n"), ("xmixi.oq_n", "xmixi.cq_n")]),
    ("quad_vbc_max_v", max, [("xmixi.qq_p", "xmixi.oq_p"), ("xmixi.qq_n", "xmixi.oq_n"),
                             ("xmixi.qq_p", "xmixi.oq_n"), ("xmixi.qq_n", "xmixi.oq_p")]),
    ("lp_vbc_max_v", max, [("bbi_op", "xmixi.ct_p"), ("bbi_on", "xmixi.ct_n")]),
    ("bb_vbc_max_v", max, [("xbbi.pbp", "bbi_on"), ("xbbi.pbn", "bbi_op")]),
    ("lp_tail_vds_min_v", min, [("xmixi.xlow.lep", "xmixi.xlow.gndi"),
                                ("xmixi.xlow.len", "xmixi.xlow.gndi")]),
    ("bb_tail_vds_min_v", min, [("xbbi.ep", "xbbi.gndi"), ("xbbi.en", "xbbi.gndi")]),
]
# the quad's instances carry the numbers of its extraction
QUAD = [f"@q.xdut.xmixi.xquad.x{k}.qnpn13g2[ic]" for k in range(8)]
HEADROOM_NODES = sorted({n for _, _, pairs in HEADROOM for pair in pairs for n in pair})
LOW_SAVE = MIXER_SAVE + [f"v(xdut.{n})" for n in HEADROOM_NODES
                         if f"v(xdut.{n})" not in MIXER_SAVE] + QUAD


def rf_path_deck(env, vcc, name):
    """Interstage, RF buffer and balun, driven at the mixer node; the bias cell as in the IP."""
    flo = env["flo"]
    freqs = [flo - FBB, flo, flo + FBB]
    lines = head(env, f"thrquad model: {name}")
    lines += [
        f".include {os.path.join(CELLS, 'passive', 'inter.sp')}",
        f".include {os.path.join(CELLS, 'passive', 'balun_rf.sp')}",
        f"vcc vcc 0 {vcc:.6f}",
        f"iref vcc iref dc {env['iref_ua']:g}u",
        "xb iref vcc 0 vbn_lv vbn_hv vlocm vcas vb_lo vb_rf bias",
        ".nodeset v(iref)=1.06 v(vbn_hv)=1.06 v(vbn_lv)=0.44 v(vcas)=2.05 v(vlocm)=2.39",
        "+ v(vb_rf)=1.11 v(vb_lo)=1.02",
        "vmp mix_p vcm dc 0 ac 0.5",
        "vmn mix_n vcm dc 0 ac -0.5",
        f"vmc vcm 0 dc {vcc:.6f}",
        "xint mix_p mix_n rfi_p rfi_n vcc 0 inter",
        "xdut rfi_p rfi_n rfo_p rfo_n vcc 0 vb_rf vcas rfbuf",
        "xbal rfo_p rfo_n rf 0 balun_rf",
        "rl rf 0 50",
        ".control",
        "op",
    ]
    for k, f in enumerate(freqs):
        lines += [
            f"ac lin 1 {f:g} {f:g}",
            "let h = v(rf)",
            "let gr = (v(rfo_p) - v(rfo_n)) / (v(rfi_p) - v(rfi_n))",
            "let li = (v(rfi_p) - v(rfi_n))",
            f"let hre{k} = real(h)",
            f"let him{k} = imag(h)",
            f"let grm{k} = mag(gr)",
            f"let lim{k} = mag(li)",
            f"echo \"hre{k} = $&hre{k}\"",
            f"echo \"him{k} = $&him{k}\"",
            f"echo \"grm{k} = $&grm{k}\"",
            f"echo \"lim{k} = $&lim{k}\"",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def ripple_deck(env, name):
    """The whole circuit at rest, fed through 1 ohm (1 H across it for DC). .ac at 1 kHz and
    70 MHz gives the ripple at the supply pin and on the bias lines; a 1 A injection into each
    line at 1 kHz gives the lines' transresistance matrix."""
    lines = head(env, f"thrquad model: {name}")
    for f in ("passive/match_lo.sp", "passive/balun_lo.sp", "passive/balun_rf.sp",
              "passive/hybrid.sp", "passive/inter.sp", "mixer.sp", "lostage.sp", "thrquad.sp"):
        lines.append(f".include {os.path.join(CELLS, f)}")
    lines += [
        "vdc src 0 {vdd}",
        "vrip src mid dc 0 ac 1",
        "rs mid vcc 1",
        "lbypass mid vcc 1",
        f"iref vcc iref {env['iref_ua']:g}u",
        "rlo lo 0 50",
        "vbip bip 0 2.4",
        "vbin bin 0 2.4",
        "vbqp bqp 0 2.4",
        "vbqn bqn 0 2.4",
        "rip bip bbi_p 50",
        "rin bin bbi_n 50",
        "rqp bqp bbq_p 50",
        "rqn bqn bbq_n 50",
        "xdut vcc 0 bbi_p bbi_n bbq_p bbq_n lo rf iref thrquad",
        "rload rf 0 50",
    ]
    lines += [f"iinj_{b} 0 xdut.{LINE_DRIVE[b]} dc 0 ac 0" for b in BIAS_LINES]
    lines += [".control", "op"]
    nodes = ["vcc"] + [f"xdut.{b}" for b in BIAS_LINES]
    labels = ["pin"] + BIAS_LINES
    for tag, f in (("dc", 1e3), ("rip", F_RIPPLE)):
        lines.append(f"ac lin 1 {f:g} {f:g}")
        for lab, n in zip(labels, nodes):
            lines += [f"let x = real(v({n}))", f"echo \"{tag}_{lab}_re = $&x\"",
                      f"let x = imag(v({n}))", f"echo \"{tag}_{lab}_im = $&x\""]
    # the lines' own transresistances, with the supply held
    lines += ["alter @vrip[acmag] = 0", "alter rs = 1u"]
    for b in BIAS_LINES:
        lines += [f"alter @iinj_{b}[acmag] = 1", "ac lin 1 1k 1k"]
        for c in BIAS_LINES:
            lines += [f"let x = real(v(xdut.{c}))", f"echo \"r_{c}_{b} = $&x\""]
        lines.append(f"alter @iinj_{b}[acmag] = 0")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def ripple(text):
    """Pin and line ripple per volt of source, their DC tracking, and the transresistances."""
    labels = ["pin"] + BIAS_LINES
    names = [f"{t}_{l}_{p}" for t in ("dc", "rip") for l in labels for p in ("re", "im")]
    names += [f"r_{c}_{b}" for b in BIAS_LINES for c in BIAS_LINES]
    f = echoed(text, names, "ripple")
    dc = {l: complex(f[f"dc_{l}_re"], f[f"dc_{l}_im"]) for l in labels}
    rip = {l: complex(f[f"rip_{l}_re"], f[f"rip_{l}_im"]) for l in labels}
    r = np.array([[f[f"r_{c}_{b}"] for b in BIAS_LINES] for c in BIAS_LINES])
    return dc, rip, r


def quasi_static(dc, rip, r, part):
    """Supply step and line currents that put the pin and the lines where the 70 MHz ripple's
    real (or imaginary) part puts them, per volt of ripple: the lines already follow the pin as
    at DC, so the currents add only the difference."""
    pick = (lambda z: z.real) if part == "re" else (lambda z: z.imag)
    dv_pin = pick(rip["pin"])
    extra = np.array([pick(rip[b]) - (dc[b] / dc["pin"]).real * dv_pin for b in BIAS_LINES])
    return dv_pin, np.linalg.solve(r, extra)


def noise_deck(env, name):
    """bbbuf into the mixer's lower pair (the setup of bbbuf_ac), noise referred to the source."""
    lines = head(env, f"thrquad model: {name}")
    lines += [
        f".include {os.path.join(CELLS, 'mixer.sp')}",
        "vcc vcc 0 {vdd}",
        f"iref vcc iref {env['iref_ua']:g}u",
        "xbias iref vcc 0 vbn_lv vbn_hv vlocm vcas vb_lo vb_rf bias",
        "vcm cm 0 2.4",
        "vsd sp cm dc 0 ac 1",
        "rsp sp in_p 50",
        "rsn cm in_n 50",
        "xdut in_p in_n bb_p bb_n vcc 0 vbn_lv bbbuf",
        "xmix bb_p bb_n lo_p lo_n mix_p mix_n vcc 0 vbn_lv vlocm det mixer",
        "rlop lo_p 0 100",
        "rlon lo_n 0 100",
        "lmp vcc mix_p 30p",
        "lmn vcc mix_n 30p",
        "rmp vcc mix_p 100",
        "rmn vcc mix_n 100",
        ".control",
        "op",
        f"noise v(xmix.ct_p, xmix.ct_n) vsd lin 1 {FBB:g} {FBB:g}",
        "setplot noise1",
        "let en = inoise_spectrum",
        "echo \"en = $&en\"",
        ".endc", ".end", ""]
    return "\n".join(lines)


def rfbuf_gain_deck(env, name):
    """benches/rfbuf_gain.sp as it stands, with the sample's header and cells."""
    with open(os.path.join(BENCHES, "rfbuf_gain.sp")) as f:
        body = f.read().splitlines()[1:]
    fixed = []
    for line in body:
        m = re.match(r"^\.include\s+(\S+)\s*$", line, re.I)
        if m and not os.path.isabs(m.group(1)):
            line = f".include {os.path.normpath(os.path.join(BENCHES, m.group(1)))}"
        fixed.append(line)
    return "\n".join(head(env, f"thrquad model: {name}") + fixed) + "\n"


def upconv_deck(env, name):
    return whole_circuit(env, name, 1, 1, env["vdd"], ["v(rf)"], SETTLE_S + sideband.WINDOW_S)


def wave(data, name, path):
    for k in (name, name.lower(), f"i({name})"):
        if k in data:
            return data[k]
    raise ModelError(f"{path}: no {name}")


def mixer_phasors(path, flo):
    names, data = raw.read(path)
    t = data["time"]
    ph = lambda x, f: sideband.phasor(t, x, f, SETTLE_S, WINDOW_S)
    vs = wave(data, "v(sip)", path) - wave(data, "v(sin)", path)
    vbb = wave(data, "v(xdut.bbi_op)", path) - wave(data, "v(xdut.bbi_on)", path)
    vm = wave(data, "v(xdut.mix_p)", path) - wave(data, "v(xdut.mix_n)", path)
    iod = wave(data, "i(l.xdut.xmixi.lon)", path) - wave(data, "i(l.xdut.xmixi.lop)", path)
    loi = wave(data, "v(xdut.xmixi.qq_p)", path) - wave(data, "v(xdut.xmixi.qq_n)", path)
    loq = wave(data, "v(xdut.xmixq.qq_p)", path) - wave(data, "v(xdut.xmixq.qq_n)", path)
    ilp = (sum(wave(data, n, path) for n in LOWER_PAIR[:6])
           - sum(wave(data, n, path) for n in LOWER_PAIR[6:]))
    return {
        "vs": ph(vs, FBB), "vbb": ph(vbb, FBB), "ilp": ph(ilp, FBB),
        "vm_usb": ph(vm, flo + FBB), "vm_lo": ph(vm, flo), "iod_usb": ph(iod, flo + FBB),
        "rf_usb": ph(wave(data, "v(rf)", path), flo + FBB),
        "rf_lo": ph(wave(data, "v(rf)", path), flo),
        "lo_i": ph(loi, flo), "lo_q": ph(loq, flo),
    }


def window_extreme(t, v, t0, length, pick):
    """Largest (pick=max) or least (pick=min) value of the piecewise-linear v over
    [t0, t0 + length]."""
    tt, vv = sideband.clip(t, v, t0, t0 + length)
    return float(pick(vv))


def headroom(data, path):
    """The quad's largest instance current and the terminal extremes of HEADROOM over the
    window."""
    t = data["time"]
    extreme = lambda v, pick: window_extreme(t, v, SETTLE_S, WINDOW_S, pick)
    out = {"iq_peak_ma": 1e3 * max(extreme(wave(data, n, path), max) for n in QUAD)}
    for figure, pick, pairs in HEADROOM:
        out[figure] = pick(extreme(wave(data, f"v(xdut.{a})", path)
                                   - wave(data, f"v(xdut.{b})", path), pick)
                           for a, b in pairs)
    return out


def mixer_levels(ph):
    """The I mixer's levels from the phasors of the run with the Q tone off: LO at the quad
    bases, tone at the lower-pair bases, lower-pair signal current, wanted-sideband current at
    the quad's port, commutation efficiency and conversion transconductance."""
    keys = ("lo_i", "vbb", "ilp", "iod_usb")
    missing = [k for k in keys if k not in ph]
    if missing:
        raise ModelError(f"no {', '.join(missing)} for the I mixer's levels")
    vlo, vbb, idbb, iwant = (abs(ph[k]) for k in keys)
    if vbb == 0 or idbb == 0:
        raise ModelError("the I mixer has no tone at its lower pair")
    return {
        "vlo_pk_mv": 1e3 * vlo,
        "vbb_pk_mv": 1e3 * vbb,
        "id_bb_ma": 1e3 * idbb,
        "ia_wanted_ma": 1e3 * iwant,
        "eta": iwant / (2 / math.pi * idbb),
        "gm_mix_ms": 1e3 * iwant / vbb,
    }


def rf_path(text, where):
    f = echoed(text, [f"{p}{k}" for k in range(3) for p in ("hre", "him", "grm", "lim")], where)
    return [{"h": complex(f[f"hre{k}"], f[f"him{k}"]), "g_rf": f[f"grm{k}"],
             "l_in": f[f"lim{k}"]} for k in range(3)]


def run(d, env):
    def deck(name, text):
        path = os.path.join(d, f"{name}.sp")
        with open(path, "w") as f:
            f.write(text)
        return path

    # the ripple's reach first: it sets the supply runs
    logs = {"ripple": ngspice(deck("ripple", ripple_deck(env, "ripple")),
                              os.path.join(d, "ripple.log"))}
    dc, rip, r = ripple(logs["ripple"])
    steps = {part: quasi_static(dc, rip, r, part) for part in ("re", "im")}

    vdd = env["vdd"]
    span = SETTLE_S + WINDOW_S
    decks = {
        "upconv": upconv_deck(env, "upconv"),
        "mix_low": whole_circuit(env, "mix_low", 1, 0, vdd, LOW_SAVE, span),
        "mix_fit": whole_circuit(env, "mix_fit", A_FIT, 0, vdd, MIXER_SAVE, span),
        "rfbuf_gain": rfbuf_gain_deck(env, "rfbuf_gain"),
        "rf_path": rf_path_deck(env, vdd, "rf_path"),
        "noise": noise_deck(env, "noise"),
    }
    for part, (dv_pin, currents) in steps.items():
        decks[f"mix_{part}"] = whole_circuit(env, f"mix_{part}", 1, 0, vdd + DVCC * dv_pin,
                                             MIXER_SAVE, span, DVCC * currents)
    paths = {n: deck(n, text) for n, text in decks.items()}
    jobs = int(os.environ.get("THRQUAD_MODEL_JOBS", "4"))
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {n: pool.submit(ngspice, p, os.path.join(d, f"{n}.log"))
                   for n, p in paths.items()}
        for n, fu in futures.items():
            logs[n] = fu.result()
    return logs, rip


def figures(d, env, logs, rip):
    temp_k = env["temp"] + 273.15

    # front: bbbuf, I mixer with the LO chain's level, mixer node
    flo = env["flo"]
    low = mixer_phasors(os.path.join(d, "mix_low.raw"), flo)
    fit = mixer_phasors(os.path.join(d, "mix_fit.raw"), flo)
    runs = {part: mixer_phasors(os.path.join(d, f"mix_{part}.raw"), flo) for part in ("re", "im")}
    g_bb = abs(low["vbb"]) / abs(low["vs"])
    g_mix = abs(low["iod_usb"]) / abs(low["vbb"])
    z_m = abs(low["vm_usb"]) / abs(low["iod_usb"])
    g_front = low["vm_usb"] / low["vs"]

    # RF path at flo - fbb, flo, flo + fbb
    rf = rf_path(logs["rf_path"], "rf_path")
    h_usb, h_lo = rf[2]["h"], rf[1]["h"]
    g_rf = rf[2]["g_rf"]
    l_p = abs(h_usb) / g_rf

    v_w = wanted_at_rf(V_SRC, g_front, h_usb)
    cg_model = conversion_gain_db(v_w)

    # transistors, for agreement
    names, data = raw.read(os.path.join(d, "upconv.raw"))
    up = sideband.split(data["time"], wave(data, "v(rf)", "upconv.raw"), flo, FBB, 0, SETTLE_S)
    cg_tr = up["gain_db"]

    # image rejection from the LO's quadrature at the quads
    g_lo = abs(low["lo_q"]) / abs(low["lo_i"])
    phi = abs(np.angle(low["lo_i"] / low["lo_q"])) - math.pi / 2
    irr = image_rejection_db(g_lo, phi)

    # LO feed-through without offsets
    lo0 = low["vm_lo"] * h_lo
    lo0_dbc = db20(max(abs(lo0), 1e-30) / abs(v_w))

    # third order: a1 and a3 of the front at each node on the way, from the wanted sideband at
    # two tone levels; the RF buffer's own from its bench
    ladder = {}
    for node in ("vbb", "ilp", "iod_usb", "vm_usb"):
        c1, c3 = cubic_fit(abs(fit["vs"]), fit[node], abs(low["vs"]), low[node])
        ladder[node] = input_intercept(c1, c3)
    c1, c3 = cubic_fit(abs(fit["vs"]), fit["vm_usb"], abs(low["vs"]), low["vm_usb"])
    x_ip3 = input_intercept(c1, c3)
    oip3_front = dbm(abs(wanted_at_rf(x_ip3, c1, h_usb)))
    oip3_rf = echoed(logs["rfbuf_gain"], ["oip3_rf_dbm"], "rfbuf_gain")["oip3_rf_dbm"]
    oip3 = cascade_oip3_dbm(oip3_front, oip3_rf)
    compression_db = db20(low["vm_usb"] / low["vs"]) - db20(fit["vm_usb"] / fit["vs"])

    # supply: the two quasi-static runs give the 70 MHz modulation of the whole gain, per volt
    # of ripple at the source; S is referred to the pin
    g_0 = low["rf_usb"] / low["vs"]
    s_re, s_im = (supply_sensitivity(g_0, runs[p]["rf_usb"] / runs[p]["vs"], DVCC)
                  for p in ("re", "im"))
    h_pin = abs(rip["pin"])
    s = max(abs(s_re + 1j * s_im), abs(s_re - 1j * s_im)) / h_pin
    spur_sb = spur_dbc(s, V_RIPPLE_PK, h_pin)
    w_full = 2 * abs(low["rf_usb"])
    dl_re, dl_im = ((runs[p]["rf_lo"] - low["rf_lo"]) / DVCC for p in ("re", "im"))
    dl = max(abs(dl_re + 1j * dl_im), abs(dl_re - 1j * dl_im)) / h_pin
    spur_lo = 20 * math.log10(0.5 * V_RIPPLE_PK * h_pin * (dl / w_full + s * LO_LEAK_MAX))

    # noise: baseband buffer and lower pair referred to the 100 ohm source
    en = echoed(logs["noise"], ["en"], "noise")["en"]
    f_bb = en ** 2 / (4 * K_BOLTZMANN * temp_k * 100.0)
    noise = noise_floor_dbm_hz(f_bb, cg_model)

    # the I mixer's levels and headroom
    path = os.path.join(d, "mix_low.raw")
    names, data = raw.read(path)
    mixer = mixer_levels(low)
    mixer.update(headroom(data, path))

    return [
        ("gain_error_db", abs(cg_model - cg_tr)),
        ("oip3_dbm", oip3),
        ("spur_sb_dbc", spur_sb),
        ("spur_lo_dbc", spur_lo),
        ("cg_model_db", cg_model),
        ("cg_transistor_db", cg_tr),
        ("g_bb_db", db20(g_bb)),
        ("g_mix_dbs", db20(g_mix)),
        ("z_mix_dbohm", db20(z_m)),
        ("g_rf_db", db20(g_rf)),
        ("l_passive_db", db20(l_p)),
        ("ir_model_db", irr),
        ("lo_gain_ratio_db", db20(g_lo)),
        ("lo_phase_error_deg", math.degrees(phi)),
        ("lo0_dbc", lo0_dbc),
        ("compression_db", compression_db),
        ("oip3_front_dbm", oip3_front),
        ("iip3_bb_dbm", source_dbm(ladder["vbb"])),
        ("iip3_lower_pair_dbm", source_dbm(ladder["ilp"])),
        ("iip3_quad_dbm", source_dbm(ladder["iod_usb"])),
        ("iip3_node_dbm", source_dbm(ladder["vm_usb"])),
        ("oip3_rf_dbm", oip3_rf),
        ("s_abs_per_v", s),
        ("ripple_pin_ratio", h_pin),
        ("noise_factor_bb_db", 10 * math.log10(f_bb)),
        ("noise_floor_estimate_dbm_hz", noise),
    ] + list(mixer.items())


def environment():
    env = {}
    for key, var in (("header", "SIGNOFF_HEADER"), ("netlist", "SIGNOFF_NETLIST"),
                     ("dir", "SIGNOFF_DIR"), ("vdd", "SIGNOFF_VDD"), ("temp", "SIGNOFF_TEMP")):
        if not os.environ.get(var):
            raise ModelError(f"{var} is not set (run through signoff)")
        env[key] = os.environ[var]
    for key in ("header", "netlist", "dir"):
        env[key] = os.path.abspath(env[key])
    env["vdd"] = float(env["vdd"])
    env["temp"] = float(env["temp"])
    env["flo"] = float(os.environ.get("SIGNOFF_FLO") or FLO)
    env["iref_ua"] = float(os.environ.get("SIGNOFF_IREF_UA") or IREF_UA)
    return env


def main():
    try:
        env = environment()
        d = env["dir"]
        logs, rip = run(d, env)
        out = figures(d, env, logs, rip)
    except (ModelError, raw.RawError, sideband.SplitError, OSError) as e:
        print(f"model: {e}", file=sys.stderr)
        return 1
    for name, value in out:
        if not math.isfinite(value):
            print(f"model: {name} is {value}", file=sys.stderr)
            return 1
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
