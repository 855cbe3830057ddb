"""Tests of make lolevel's reading of signoff sim's lo_swing lines."""

import pytest

from thrquad import lodrivecurve as curve

OUT = """lo_swing tt alo=0.3170 flo=150000000000.0: vlo_i_mv=150.5, vlo_q_mv=151.2, level_db=-0.4
lo_swing tt flo=150000000000.0: vlo_i_mv=160.25, vlo_q_mv=161.0, level_db=0
lo_swing tt flo=140000000000.0: vlo_i_mv=99.0, vlo_q_mv=98.0, level_db=0
lo_swing slow_hot flo=150000000000.0: vlo_i_mv=120.0, vlo_q_mv=121.0, level_db=0
"""


def test_power_to_source_amplitude():
    assert curve.alo(0) == pytest.approx(0.6325)
    assert curve.alo(-6) == pytest.approx(0.3170, abs=1e-4)
    assert curve.alo(3) == pytest.approx(0.8935, abs=1e-3)


def test_parse_keeps_the_corner_and_150_ghz_only():
    found = curve.parse(OUT, "tt")
    assert found == {0.317: 150.5, 0.6325: 160.25}
    assert curve.parse(OUT, "slow_hot") == {0.6325: 120.0}


def test_a_line_without_the_level_fails():
    with pytest.raises(curve.CurveError):
        curve.parse("lo_swing tt flo=150000000000.0: vlo_q_mv=1.0\n", "tt")
