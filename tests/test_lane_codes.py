"""Tests of the lane's register codes and block figures"""

import pytest

from lane import simulation


def test_code_nodes_are_most_significant_first():
    print("checking register outputs for a code, most significant bit first")
    assert simulation.code_nodes(16, 5, "vdd") == "vdd 0 0 0 0"
    assert simulation.code_nodes(3, 6, "vdd") == "0 0 0 0 vdd vdd"
    with pytest.raises(simulation.BenchError):
        simulation.code_nodes(32, 5, "vdd")


def test_figures_fail_when_one_is_missing():
    print("checking that a block bench's missing figure fails")
    log = "lock_code = 14\naperture_ps = 1.07e+02\n"
    assert simulation.figures(log, ["lock_code", "aperture_ps"], "test") == {"lock_code": 14.0, "aperture_ps": 107.0}
    with pytest.raises(simulation.BenchError, match="term_ohm"):
        simulation.figures(log, ["term_ohm"], "test")
