"""Tests of the probe generator (HBT and MOS terms), the gain-share arithmetic, the leakage-term
statistics and the demo's reader."""

import math

import pytest

from thrquad import demo, gains, leakterms, probes


def test_tree_max_keeps_every_term_once():
    assert probes.tree_max(["a"]) == "a"
    assert probes.tree_max(["a", "b", "c"]) == "max(max(a,b),c)"
    text = probes.tree_max([f"t{k}" for k in range(7)])
    assert all(text.count(f"t{k}") == 1 for k in range(7))


def test_include_judges_parallel_devices_once(tmp_path):
    cell = tmp_path / "cells.sp"
    cell.write_text(".subckt top c b e\n"
                    "xq1 c b e 0 npn13G2 Nx=1\n"
                    "xq2 c b e 0 npn13G2 Nx=1\n"
                    "xq3 b c e 0 npn13G2 Nx=1\n"
                    "xm1 c b 0 0 sg13_lv_nmos w=1u l=1u\n"
                    "xm2 c b 0 0 sg13_hv_nmos w=1u l=1u\n"
                    ".ends top\n")
    found = probes.devices("top", "xdut", ["nc", "nb", "ne"], files=[str(cell)])
    netlist, _ = probes.include(found)
    assert "3 npn13G2 instances" in netlist
    vce = "\n".join(line for line in netlist.splitlines() if line.startswith("bprobe_vce_"))
    assert vce.count("v(nc)-v(ne)") == 1 and vce.count("v(nb)-v(ne)") == 1
    assert "bprobe_vce_max probe_vce_max 0 v = max(" in vce
    with pytest.raises(probes.ProbeError):
        probes.devices("nothing", "xdut", [], files=[str(cell)])


def test_mos_terms_by_oxide(tmp_path):
    # thin oxide: V_ds, V_db and V_gs against one rating; thick oxide: V_ds and V_gs, with V_db
    # apart. Terminals tied together give no term, and a magnitude is judged once.
    cell = tmp_path / "cells.sp"
    cell.write_text(".subckt blk a b c vdd\n"
                    "xq1 vdd a b 0 npn13G2 Nx=1\n"
                    "xm1 a b 0 0 sg13_lv_nmos w=1u l=1u\n"
                    "xm2 b b 0 0 sg13_lv_nmos w=1u l=1u\n"
                    "xm3 c a vdd vdd sg13_hv_pmos w=1u l=1u\n"
                    "xm4 c c 0 0 sg13_hv_nmos w=1u l=1u\n"
                    "xr1 a c 0 rppd w=1u l=1u\n"
                    ".ends blk\n"
                    ".subckt top a b c vdd\n"
                    "xb a b c vdd blk\n"
                    ".ends top\n")
    netlist, control = probes.include(probes.devices("top", "xdut", ["na", "nb", "nc", "vdd"],
                                                     files=[str(cell)]))
    assert "4 MOS instances" in control
    saved = " ".join(line for line in netlist.splitlines() if line.startswith(".save"))
    assert all(f"v({n})" in saved for n in ("na", "nb", "nc", "vdd"))
    blocks = control.split("let mos_")
    thin = "".join(b for b in blocks if b.startswith("thin_max_v"))
    thick = "".join(b for b in blocks if b.startswith("thick_max_v"))
    vdb = "".join(b for b in blocks if b.startswith("thick_vdb_max_v"))
    # xm1 gives v(na) and v(nb) against ground; xm2, a diode on nb, repeats v(nb) and adds nothing
    assert thin.count("vecmax(abs(v(na)-0))") == 1 and thin.count("vecmax(abs(v(nb)-0))") == 1
    assert thin.count("vecmax(") == 2
    # xm3: |V_ds| = |nc - vdd|, |V_gs| = |na - vdd|, V_db on its own figure; xm4 adds v(nc)
    assert "abs(v(nc)-v(vdd))" in thick and "abs(v(na)-v(vdd))" in thick
    assert "abs(v(nc)-0)" in thick and thick.count("vecmax(") == 3
    assert vdb.count("vecmax(") == 2 and "abs(v(nc)-v(vdd))" in vdb


def test_control_lines_give_the_largest_term():
    # the fold is max(m, t) = (m + t + |m - t|) / 2, checked here on numbers in both orders
    found = [("sg13_lv_nmos", "xdut.xm1", ["a", "b", "0", "0"]),
             ("sg13_hv_nmos", "xdut.xm2", ["c", "b", "0", "0"]),
             ("npn13g2", "xdut.xq1", ["a", "b", "c", "0"])]
    _, control = probes.include(found)
    for values in ({"a": 1.7, "b": 0.4, "c": 2.5}, {"a": 0.3, "b": 1.2, "c": -2.8}):
        scope = {}
        for line in control.splitlines():
            if not line.startswith("let "):
                continue
            name, expr = line[4:].split(" = ", 1)
            for net, v in values.items():
                expr = expr.replace(f"v({net})", repr(v))
            scope[name] = eval(expr.replace("vecmax", ""), {"abs": abs}, scope)
        assert scope["mos_thin_max_v"] == pytest.approx(max(abs(values["a"]), abs(values["b"])))
        assert scope["mos_thick_max_v"] == pytest.approx(max(abs(values["c"]), abs(values["b"])))
        assert scope["mos_thick_vdb_max_v"] == pytest.approx(abs(values["c"]))


def test_mos_instance_with_missing_pin_fails(tmp_path):
    cell = tmp_path / "cells.sp"
    cell.write_text(".subckt top a b\n"
                    "xq1 a b 0 0 npn13G2 Nx=1\n"
                    "xm1 a b 0 sg13_lv_nmos w=1u l=1u\n"
                    "xm2 a b 0 0 sg13_hv_nmos w=1u l=1u\n"
                    ".ends top\n")
    with pytest.raises(probes.ProbeError):
        probes.devices("top", "xdut", ["na", "nb"], files=[str(cell)])


def test_circuit_without_thick_oxide_fails(tmp_path):
    # the deck reads every MOS figure, so a kind with no device is an error, never a zero
    cell = tmp_path / "cells.sp"
    cell.write_text(".subckt top a b\n"
                    "xq1 a b 0 0 npn13G2 Nx=1\n"
                    "xm1 a b 0 0 sg13_lv_nmos w=1u l=1u\n"
                    ".ends top\n")
    found = probes.devices("top", "xdut", ["na", "nb"], files=[str(cell)])
    with pytest.raises(probes.ProbeError):
        probes.include(found)


def test_shares_add_up_to_the_conversion_gain():
    # 141.4 mV of source, 282.8 mV at the pair, 2.828 mA of wanted current, 50 ohm of zt:
    # v_rf = 0.1414 V, so CG = 10 log(0.1414^2 / 100 / 50e-6) = 6.02 dB
    mix = {"vbb_pk_mv": 282.84, "ia_wanted_ma": 2.8284}
    g_bb, g_mix, z_t, cg = gains.shares(mix, {"zt150_ohm": 50.0}, 150e9)
    assert g_bb == pytest.approx(6.02, abs=0.01)
    assert g_mix == pytest.approx(20 * math.log10(0.01), abs=0.01)
    assert cg == pytest.approx(6.02, abs=0.02)
    with pytest.raises(gains.GainsError):
        gains.shares(mix, {"zt140_ohm": 50.0}, 150e9)


def test_figures_refuse_a_run_without_numbers():
    good = "model tt flo=140000000000.0: vlo_pk_mv=160, ia_wanted_ma=1.2\nrow x, met"
    assert gains.figures(good, "model", "tt")["vlo_pk_mv"] == 160
    with pytest.raises(gains.GainsError):
        gains.figures("model tt: model: ngspice exited 1 on mix_low.sp", "model", "tt")
    with pytest.raises(gains.GainsError):
        gains.figures("", "model", "tt")


def test_rms_of_signed_terms():
    assert leakterms.rms([0.03, -0.03, 0.03, -0.03]) == pytest.approx(0.03)
    assert leakterms.rms([0.0, 0.04]) == pytest.approx(0.04 / math.sqrt(2))


def test_command_figures_read_the_whole_log(tmp_path):
    run = tmp_path / "spec" / "model" / "tt_flo_140000000000.0"
    run.mkdir(parents=True)
    (run / "command.log").write_text("gain_error_db = 0.0281\nbb_tail_vds_min_v = 0.5533\n")
    got = gains.command_figures(str(tmp_path), "model")
    assert got == {"gain_error_db": 0.0281, "bb_tail_vds_min_v": 0.5533}
    assert gains.command_figures(str(tmp_path), "rfbuf_gain") == {}
    (run / "command.log").write_text("model: ngspice exited 1 on mix_low.sp\n")
    with pytest.raises(gains.GainsError):
        gains.command_figures(str(tmp_path), "model")


def test_shares_refuse_a_model_without_the_mixer_figures():
    with pytest.raises(gains.GainsError):
        gains.shares({"vlo_pk_mv": 160}, {"zt150_ohm": 50.0}, 150e9)

def test_demo_takes_only_the_swap0_run_at_150_ghz():
    assert demo.is_demo_run("upconv tt flo=150000000000.0 swap=0.0")
    assert demo.is_demo_run("upconv tt flo=1.5e+11")
    assert not demo.is_demo_run("upconv tt flo=150000000000.0 swap=1.0")
    assert not demo.is_demo_run("upconv tt flo=160000000000.0 swap=0.0")
    assert not demo.is_demo_run("upconv fast_cold flo=150000000000.0")
    assert not demo.is_demo_run("upconv tt flo=150000000000.0 seed=3")
    assert not demo.is_demo_run("row function_typical, met on the schematic")


def test_runtimes_sum_each_bench_from_its_command_file(tmp_path):
    import os
    from thrquad import runtimes
    for bench, run, start, end in (("upconv", "a", 100, 400), ("upconv", "b", 100, 220),
                                   ("model", "tt", 50, 110)):
        d = tmp_path / "spec" / bench / run
        d.mkdir(parents=True)
        (d / "run.log.cmd").write_text("x")
        (d / "run.log").write_text("y")
        os.utime(d / "run.log.cmd", (start, start))
        os.utime(d / "run.log", (end, end))
    (tmp_path / "spec" / "notes").mkdir()
    totals, counts = runtimes.by_bench(str(tmp_path))
    assert totals == {"upconv": 420.0, "model": 60.0}
    assert counts["upconv"] == 2
    with pytest.raises(runtimes.RunError):
        runtimes.by_bench(str(tmp_path / "missing"))
    with pytest.raises(runtimes.RunError):
        runtimes.by_bench(str(tmp_path / "spec" / "notes"))
