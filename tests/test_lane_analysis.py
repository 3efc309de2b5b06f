"""Tests of the lane's analysis"""

from lane import bench

PROBES = {"clkr": "v(xdq.clkr)", "current_dq": "-i(vdq)"}


def test_analysis_keeps_the_default_solver_and_step():
    print("checking the lane analysis's solver, step limit and saved vectors")
    lines = bench.analysis(115.5e-9, PROBES).splitlines()
    assert not any("klu" in line.lower() for line in lines)
    assert "tran 10p 1.155000e-07 0 25p" in lines
    assert "set xtrtol=7" in lines
    assert "save v(xdq.clkr) i(vdq)" in lines
    assert lines.index("set xtrtol=7") < lines.index("tran 10p 1.155000e-07 0 25p")


def test_analysis_logs_its_cost_before_quitting():
    print("checking that the lane analysis logs its step counts and CPU time")
    lines = bench.analysis(30e-9, PROBES).splitlines()
    assert lines.index("wrdata lane.dat clkr current_dq") < lines.index("rusage all") < lines.index("quit")
