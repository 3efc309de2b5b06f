"""Tests of the deskew bench's chaining of its two decks"""

import pytest

from lane import deskew
from lane.simulation import BenchError

SETUP = {"header": "/corner/header.sp", "netlist": "/corner/cells.spice"}


def test_lock_code_reads_the_search():
    print("checking that the lock code comes from the search's one bias_code line")
    log = "searching: code 31 early 1\nsearching: code 15 early 0\nbias_code = 16\n"
    assert deskew.lock_code(log) == 16


@pytest.mark.parametrize("log", ["searching: code 31 early 1\n", "bias_code = 16\nbias_code = 17\n",
                                 "bias_code = 1x\n", "bias_code = 16.5\n", "bias_code =\n"])
def test_lock_code_fails_on_a_missing_or_garbled_line(log):
    print(f"checking that a search log of {log!r} fails")
    with pytest.raises(BenchError, match="bias codes"):
        deskew.lock_code(log)


@pytest.mark.parametrize("code", [0, 63])
def test_lock_code_fails_at_an_end_of_the_range(code):
    print(f"checking that a search that ends on code {code} fails")
    with pytest.raises(BenchError, match="end of the master's range"):
        deskew.lock_code(f"bias_code = {code}\n")


def test_sweep_deck_sets_the_code_after_the_corner():
    print("checking that the sweep deck takes the bias code after the corner's header and cells")
    lines = deskew.sweep_deck(SETUP, 19).splitlines()
    assert lines[1] == ".include /corner/header.sp"
    assert lines[2] == ".include /corner/cells.spice"
    assert lines[3] == ".param bias_code=19"
    assert sum(line.startswith(".param bias_code") for line in lines) == 1
    assert any(line.startswith("Xdeskew ") for line in lines) and any(line.startswith("Xnarrow ") for line in lines)
    with pytest.raises(BenchError):
        deskew.sweep_deck(SETUP, 64)


def test_printed_keeps_progress_and_figures_only():
    print("checking that only progress lines and figures are passed on")
    log = ("Circuit: * deskew line bench\nin_rise             =  3.975e-09 at=  3.975e-09\n"
           "sweeping: code 0 delay_ps 634.7\nrange_ps = 411.85\nNote: Simulation executed\n")
    assert deskew.printed(log) == ["sweeping: code 0 delay_ps 634.7", "range_ps = 411.85"]
