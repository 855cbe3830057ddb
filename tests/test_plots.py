"""Tests of the datasheet plots on a synthetic signoff values file."""

import shutil
import struct
from pathlib import Path

import pytest

from thrquad import plots

CASE = Path(__file__).parent / "cases" / "plots_values.csv"
CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]
FLOS = [140e9, 150e9, 160e9]


def png_size(path):
    with open(path, "rb") as handle:
        head = handle.read(24)
    assert head[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", head[16:24])


def garbled(tmp_path, old, new):
    text = CASE.read_bytes().decode()
    assert old in text
    path = tmp_path / "values.csv"
    path.write_bytes(text.replace(old, new, 1).encode())
    return path


def test_gain_table_keeps_corner_and_frequency_apart():
    # the case file lists 160 GHz first; gain = -(corner index) - 0.25 (frequency index)
    table = plots.gain_table(plots.read(CASE), CORNERS, FLOS)
    assert table["tt"] == [0.0, -0.25, -0.5]
    assert table["slow_hot"] == [-2.0, -2.25, -2.5]
    assert table["fast_hot"] == [-4.0, -4.25, -4.5]


def test_sample_table_keeps_sample_order_and_sign():
    rows = plots.read(CASE)
    leakage = plots.sample_table(rows, "lo_leakage_mismatch", FLOS, 10)
    assert leakage[140e9][0] == -31.0 and leakage[140e9][9] == -40.0
    assert leakage[160e9][0] == pytest.approx(-30.8)
    rejection = plots.sample_table(rows, "image_rejection_mismatch", FLOS, 10)
    assert rejection[150e9][4] == pytest.approx(35.1)


def test_report_folder_and_json_lead_to_the_values(tmp_path):
    spec = tmp_path / "thrquad" / "spec"
    spec.mkdir(parents=True)
    shutil.copy(CASE, spec / "values.csv")
    assert plots.values_path(tmp_path / "thrquad") == spec / "values.csv"
    assert plots.values_path(tmp_path / "thrquad" / "report.json") == spec / "values.csv"


def test_writes_three_small_pngs(tmp_path):
    written = plots.make(CASE, tmp_path)
    assert [p.name for p in written] == ["conv_gain.png", "lo_leakage_mismatch.png", "image_rejection_mismatch.png"]
    for path in written:
        assert png_size(path) == (600, 400)
        assert path.stat().st_size < 60_000


def test_missing_report_fails(tmp_path, capsys):
    assert plots.main([str(tmp_path / "nothing" / "values.csv"), "--out", str(tmp_path)]) != 0
    assert "no signoff values file" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.png"))


def test_missing_figure_fails(tmp_path, capsys):
    path = garbled(tmp_path, "conv_gain,slow_hot flo=150000000000.0,-2.25,dB,schematic\r\n", "")
    assert plots.main([str(path), "--out", str(tmp_path)]) != 0
    assert "conv_gain at slow_hot, 150 GHz" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.png"))


def test_missing_sample_fails(tmp_path):
    path = garbled(tmp_path, "lo_leakage_mismatch,tt flo=150000000000.0 sample 7,", "lo_leakage_mismatch,tt flo=150000000000.0 sample 77,")
    with pytest.raises(plots.PlotError, match="sample 7"):
        plots.make(path, tmp_path)


@pytest.mark.parametrize("old, new, message", [
    (",-2.25,dB,schematic", ",-2.2x5,dB,schematic", "not a number"),
    (",-2.25,dB,schematic", ",-2.25,dB", "fields"),
    ("conv_gain,fast_cold flo=150000000000.0,", "conv_gain,fast_cold flo=15O000000000.0,", "not a number"),
    ("row,where,value", "row,place,value", "header"),
    (",-2.25,dB,schematic", ",nan,dB,schematic", "nan"),
])
def test_garbled_line_fails(tmp_path, old, new, message):
    path = garbled(tmp_path, old, new)
    with pytest.raises(plots.PlotError, match=message):
        plots.make(path, tmp_path)
    assert not list(tmp_path.glob("*.png"))


def test_duplicate_figure_fails(tmp_path):
    line = "conv_gain,tt flo=140000000000.0,0,dB,schematic\r\n"
    path = garbled(tmp_path, line, line + line)
    with pytest.raises(plots.PlotError, match="2 figures"):
        plots.make(path, tmp_path)


def test_truncated_file_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_bytes(CASE.read_bytes()[:400])
    with pytest.raises(plots.PlotError):
        plots.make(path, tmp_path)
