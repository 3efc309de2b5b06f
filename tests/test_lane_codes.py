"""Tests of the lane bench's code choices"""

import pytest

from lane import bench

PS = 1e-12


def test_line_code_moves_against_the_error():
    print("checking that a late sample lowers the deskew code and an early one raises it, within 0 to 31")
    assert bench.line_code(45 * PS, 20 * PS)[0] == 14
    assert bench.line_code(-45 * PS, 20 * PS)[0] == 18
    assert bench.line_code(0.0, 20 * PS) == (16, 0.0)
    code, residual = bench.line_code(400 * PS, 20 * PS)
    assert code == 0 and residual == pytest.approx(80 * PS)
    code, residual = bench.line_code(-400 * PS, 20 * PS)
    assert code == 31 and residual == pytest.approx(-100 * PS)


def test_each_slicer_gets_its_own_code():
    print("checking that slicers 90 ps apart get codes about 90 ps apart, in either order")
    assert bench.slave_tap_and_deskew([45 * PS, 45 * PS], 14.5 * PS) == (2, [13, 13])
    assert bench.slave_tap_and_deskew([45 * PS, -45 * PS], 14.5 * PS) == (2, [13, 19])
    assert bench.slave_tap_and_deskew([-45 * PS, 45 * PS], 14.5 * PS) == (2, [19, 13])


def test_slave_tap_takes_half_a_ui_off_the_deskew():
    print("checking that errors beyond a quarter UI move to tap 4")
    assert bench.slave_tap_and_deskew([300 * PS, 280 * PS], 14.5 * PS) == (4, [17, 18])
    assert bench.slave_tap_and_deskew([-250 * PS, -250 * PS], 14.5 * PS) == (4, [12, 12])
    print("checking that tap 2 is kept on a tie")
    assert bench.slave_tap_and_deskew([-156.25 * PS, -156.25 * PS], 25 * PS) == (2, [22, 22])


def test_slicers_on_both_sides_of_an_edge_move_together():
    print("checking that slicers at -303 and +291 ps, on the two edges of one bit, keep alternate bits")
    assert bench.slave_tap_and_deskew([-303 * PS, 291 * PS], 14.5 * PS) == (4, [15, 17])
    assert bench.slave_tap_and_deskew([291 * PS, -303 * PS], 14.5 * PS) == (4, [17, 15])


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
