import math

import numpy as np
import pytest

from thrquad import model, sideband


def test_image_rejection_known_case():
    g = 10 ** (0.5 / 20)
    assert model.image_rejection_db(g, math.radians(5)) == pytest.approx(25.63, abs=0.01)
    assert model.image_rejection_db(1.0, 0.0) == math.inf
    # amplitude error alone: 1 dB gives 24.8 dB
    assert model.image_rejection_db(10 ** (1 / 20), 0.0) == pytest.approx(24.8, abs=0.05)


def test_lo_feedthrough_adds_quadrature_offsets():
    assert model.lo_feedthrough(0, 2.0, 2.0, 3e-3, 4e-3) == pytest.approx(10e-3)
    assert model.lo_feedthrough(6e-3, 2.0, 2.0, -3e-3, 0) == pytest.approx(0.0, abs=1e-15)


def fundamental(a1, a3, amp):
    """Fundamental of a1 x + a3 x^3 for x = amp cos(wt), from a coherent sampled cycle."""
    t = np.linspace(0, 1e-9, 4001)
    x = amp * np.cos(2 * np.pi * 1e9 * t)
    y = a1 * x + a3 * x ** 3
    return sideband.phasor(t, y, 1e9, 0, 1e-9)


@pytest.mark.parametrize("a3", [-0.8, 0.8])
def test_cubic_fit_gives_the_closed_form_intercept(a3):
    a1 = 2.0
    x1, x2 = 0.05, 0.1
    c1, c3 = model.cubic_fit(x1, fundamental(a1, a3, x1), x2, fundamental(a1, a3, x2))
    assert abs(c1) == pytest.approx(a1, rel=1e-4)
    x_ip3 = model.input_intercept(c1, c3)
    assert x_ip3 == pytest.approx(math.sqrt(4 / 3 * a1 / abs(a3)), rel=1e-3)


def test_cubic_fit_in_either_order():
    a1, a3 = 1.5, -0.3
    p = [(0.04, fundamental(a1, a3, 0.04)), (0.09, fundamental(a1, a3, 0.09))]
    one = model.input_intercept(*model.cubic_fit(*p[0], *p[1]))
    two = model.input_intercept(*model.cubic_fit(*p[1], *p[0]))
    assert one == pytest.approx(two, rel=1e-9)


def test_two_tone_products_meet_at_the_intercept():
    # two tones of amplitude x_ip3 through the cubic give IM3 equal to the linear tone
    a1, a3 = 1.0, -0.2
    x_ip3 = model.input_intercept(a1, 0.75 * a3)
    t = np.linspace(0, 4e-9, 40001)
    f1, f2 = 1.0e9, 1.25e9
    a = 1e-3
    x = a * (np.cos(2 * np.pi * f1 * t) + np.cos(2 * np.pi * f2 * t))
    y = a1 * x + a3 * x ** 3
    im3 = abs(sideband.phasor(t, y, 2 * f2 - f1, 0, 4e-9))
    tone = abs(sideband.phasor(t, y, f2, 0, 4e-9))
    # IM3 / tone = (a / x_ip3)^2 well below the intercept
    assert im3 / tone == pytest.approx((a / x_ip3) ** 2, rel=1e-3)


def test_cubic_fit_refuses_equal_amplitudes():
    with pytest.raises(model.ModelError):
        model.cubic_fit(0.1, 1.0, 0.1, 1.0)


def test_cascade_of_intercepts():
    assert model.cascade_oip3_dbm(10, 10) == pytest.approx(10 - 10 * math.log10(2))
    assert model.cascade_oip3_dbm(5, 15) == pytest.approx(model.cascade_oip3_dbm(15, 5))
    assert model.cascade_oip3_dbm(0, 60) == pytest.approx(0, abs=1e-5)


def test_supply_sensitivity_recovers_a_complex_slope():
    s = 0.3 + 0.2j
    g0 = 2.0 * np.exp(1j * 0.4)
    g1 = g0 * np.exp(s * 0.05)
    assert model.supply_sensitivity(g0, g1, 0.05) == pytest.approx(s, rel=1e-9)


@pytest.mark.parametrize("m,beta", [(0.02, 0.0), (0.0, 0.03), (0.02, 0.03)])
def test_spur_formula_on_am_and_pm(m, beta):
    # carrier 10 GHz, ripple 250 MHz, both whole in a 4 ns window
    fc, fr, v_r = 10e9, 250e6, 10e-3
    t = np.linspace(0, 4e-9, 80001)
    wr = 2 * np.pi * fr * t
    v = (1 + m * np.cos(wr)) * np.cos(2 * np.pi * fc * t + beta * np.cos(wr))
    carrier = abs(sideband.phasor(t, v, fc, 0, 4e-9))
    upper = abs(sideband.phasor(t, v, fc + fr, 0, 4e-9))
    lower = abs(sideband.phasor(t, v, fc - fr, 0, 4e-9))
    s = (m + 1j * beta) / v_r
    predicted = model.spur_dbc(s, v_r, 1.0)
    for side in (upper, lower):
        assert 20 * math.log10(side / carrier) == pytest.approx(predicted, abs=0.05)


def test_spur_formula_scales_with_the_pin_transfer():
    assert model.spur_dbc(0.6, 10e-3, 0.5) == pytest.approx(20 * math.log10(0.5 * 0.6 * 10e-3 * 0.5))


def test_quasi_static_currents_reach_the_lines():
    lines = model.BIAS_LINES
    rng = np.random.default_rng(7)
    r = np.diag(rng.uniform(1, 1000, len(lines))) + rng.uniform(-1, 1, (len(lines), len(lines)))
    dc = {"pin": complex(-0.99, 0)}
    rip = {"pin": complex(-0.9, 0.1)}
    for k, b in enumerate(lines):
        dc[b] = complex(-0.01 * (k + 1), 0)
        rip[b] = complex(0.02 * k, -0.03)
    for part, pick in (("re", lambda z: z.real), ("im", lambda z: z.imag)):
        dv_pin, currents = model.quasi_static(dc, rip, r, part)
        assert dv_pin == pytest.approx(pick(rip["pin"]))
        moved = r @ currents + np.array([(dc[b] / dc["pin"]).real * dv_pin for b in lines])
        assert moved == pytest.approx([pick(rip[b]) for b in lines])


def test_echoed_needs_each_figure_once():
    text = "a = 1.5\nb = -2e-3\nb = 4\n"
    assert model.echoed(text, ["a"], "t") == {"a": 1.5}
    with pytest.raises(model.ModelError):
        model.echoed(text, ["b"], "t")
    with pytest.raises(model.ModelError):
        model.echoed(text, ["c"], "t")
    with pytest.raises(model.ModelError):
        model.echoed("a = \n", ["a"], "t")


def test_environment_must_come_from_signoff(monkeypatch):
    for v in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(v, raising=False)
    with pytest.raises(model.ModelError):
        model.environment()


def test_noise_floor_of_a_noiseless_chain_is_kt():
    assert model.noise_floor_dbm_hz(1.0, 0.0) == pytest.approx(-174.0, abs=0.05)


def test_window_extreme_reads_only_the_window():
    t = np.linspace(0, 1.3e-9, 13001)
    v = 0.2 * np.sin(2 * np.pi * 1.25e9 * t)
    v[t < 0.4e-9] = 5.0
    assert model.window_extreme(t, v, 0.5e-9, 0.8e-9, max) == pytest.approx(0.2, abs=1e-5)
    assert model.window_extreme(t, v, 0.5e-9, 0.8e-9, min) == pytest.approx(-0.2, abs=1e-5)
    with pytest.raises(sideband.SplitError):
        model.window_extreme(t, v, 0.6e-9, 0.8e-9, max)


def headroom_waves():
    """Node voltages and quad currents with known extremes over the window, and a settling
    transient before it that must not count."""
    t = np.linspace(0, model.SETTLE_S + model.WINDOW_S, 13001)
    s = np.sin(2 * np.pi * 1.25e9 * t)
    node = {
        "xmixi.oq_p": 2.0 + 0.1 * s, "xmixi.oq_n": 2.0 - 0.1 * s,
        "xmixi.cq_p": 0.9 + 0 * s, "xmixi.cq_n": 0.9 + 0 * s,
        "xmixi.qq_p": 1.9 + 0.15 * s, "xmixi.qq_n": 1.9 - 0.15 * s,
        "bbi_op": 2.4 + 0.2 * s, "bbi_on": 2.4 - 0.2 * s,
        "xmixi.ct_p": 2.3 + 0 * s, "xmixi.ct_n": 2.3 + 0 * s,
        "xbbi.pbp": 2.45 + 0 * s, "xbbi.pbn": 2.45 + 0 * s,
        "xmixi.xlow.lep": 0.5 + 0.1 * s, "xmixi.xlow.len": 0.5 - 0.1 * s,
        "xmixi.xlow.gndi": 0.05 + 0 * s,
        "xbbi.ep": 0.6 + 0.05 * s, "xbbi.en": 0.6 - 0.05 * s, "xbbi.gndi": 0.1 + 0 * s,
    }
    data = {"time": t}
    for n, v in node.items():
        v = v.copy()
        v[t < 0.4e-9] = 3.0 if n == "xmixi.oq_p" else v[t < 0.4e-9]
        data[f"v(xdut.{n})"] = v
    for k, name in enumerate(model.QUAD):
        data[name] = 1e-3 * (1 + s) if k == 3 else 1e-3 + 0 * s
    data[model.QUAD[5]] = np.where(t < 0.4e-9, 5e-3, 1e-3)
    return data


def test_headroom_of_known_waves():
    got = model.headroom(headroom_waves(), "waves")
    assert got["iq_peak_ma"] == pytest.approx(2.0, abs=1e-4)
    assert got["quad_vce_max_v"] == pytest.approx(1.2, abs=1e-4)
    assert got["quad_vbc_max_v"] == pytest.approx(0.15, abs=1e-4)
    assert got["lp_vbc_max_v"] == pytest.approx(0.3, abs=1e-4)
    assert got["bb_vbc_max_v"] == pytest.approx(0.25, abs=1e-4)
    assert got["lp_tail_vds_min_v"] == pytest.approx(0.35, abs=1e-4)
    assert got["bb_tail_vds_min_v"] == pytest.approx(0.45, abs=1e-4)


def test_headroom_refuses_a_missing_node():
    data = headroom_waves()
    del data["v(xdut.xbbi.gndi)"]
    with pytest.raises(model.ModelError):
        model.headroom(data, "waves")


def test_the_low_run_saves_what_the_headroom_reads():
    needed = {f"v(xdut.{n})" for n in model.HEADROOM_NODES} | set(model.QUAD)
    assert needed <= set(model.LOW_SAVE)
    assert not needed & set(model.MIXER_SAVE) - {"v(xdut.bbi_op)", "v(xdut.bbi_on)",
                                                 "v(xdut.xmixi.qq_p)", "v(xdut.xmixi.qq_n)"}


def test_mixer_levels_of_known_phasors():
    ph = {"lo_i": 0.16j, "vbb": -0.2, "ilp": 4e-3 * np.exp(0.3j), "iod_usb": 2e-3j}
    got = model.mixer_levels(ph)
    assert got["vlo_pk_mv"] == pytest.approx(160)
    assert got["vbb_pk_mv"] == pytest.approx(200)
    assert got["id_bb_ma"] == pytest.approx(4)
    assert got["ia_wanted_ma"] == pytest.approx(2)
    assert got["eta"] == pytest.approx(math.pi / 4)
    assert got["gm_mix_ms"] == pytest.approx(10)


def test_mixer_levels_refuse_a_missing_phasor():
    with pytest.raises(model.ModelError):
        model.mixer_levels({"lo_i": 0.16j, "vbb": -0.2, "iod_usb": 2e-3j})
    with pytest.raises(model.ModelError):
        model.mixer_levels({"lo_i": 0.16j, "vbb": 0.0, "ilp": 4e-3, "iod_usb": 2e-3j})
