"""Tests of the lane bench's code choices"""

import pytest

from lane import bench

PS = 1e-12


def test_deskew_code_moves_against_the_error():
    print("checking that a late sample lowers the deskew code and an early one raises it")
    assert bench.deskew_code(45 * PS, 20 * PS) == 14
    assert bench.deskew_code(-45 * PS, 20 * PS) == 18
    assert bench.deskew_code(0.0, 20 * PS) == 16


def test_deskew_code_takes_the_next_bit_when_closer():
    print("checking that an error beyond the reach moves to the neighbouring bit's centre")
    assert bench.deskew_code(300 * PS, 16 * PS) == 0
    assert bench.deskew_code(-300 * PS, 16 * PS) == 31
    assert bench.deskew_code(400 * PS, 16 * PS) == 30
    assert bench.deskew_code(-400 * PS, 16 * PS) == 2


def test_vref_code_sits_at_mid_swing():
    print("checking the Vref code against a 60 ohm termination and a 0 to 290 mV ladder")
    setup = {"vddq": 0.5}
    code, swing = bench.choose_vref(setup, {"term_ohm": 60.0, "vref_code0_mv": 0.0, "vref_code63_mv": 290.0})
    assert swing == pytest.approx(0.3)
    assert code == 33
    code, _ = bench.choose_vref({"vddq": 0.25}, {"term_ohm": 60.0, "vref_code0_mv": 0.0, "vref_code63_mv": 290.0})
    assert code == 16


def test_code_nodes_are_most_significant_first():
    print("checking register outputs for a code, most significant bit first")
    assert bench.code_nodes(16, 5, "vdd") == "vdd 0 0 0 0"
    assert bench.code_nodes(3, 6, "vdd") == "0 0 0 0 vdd vdd"
    with pytest.raises(bench.BenchError):
        bench.code_nodes(32, 5, "vdd")


def test_figures_fail_when_one_is_missing():
    print("checking that a block bench's missing figure fails")
    log = "lock_code = 14\naperture_ps = 1.07e+02\n"
    assert bench.figures(log, ["lock_code", "aperture_ps"], "test") == {"lock_code": 14.0, "aperture_ps": 107.0}
    with pytest.raises(bench.BenchError, match="term_ohm"):
        bench.figures(log, ["term_ohm"], "test")
