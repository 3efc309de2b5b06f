"""Tests of the lane's analysis"""

from lane import bench

PROBES = {"clkr": "v(xdq.clkr)", "current_dq": "-i(vdq)"}


def test_analysis_runs_on_the_default_solver():
    print("checking that the lane analysis asks for no KLU and limits its step to 10 ps")
    lines = bench.analysis(115.5e-9, PROBES).splitlines()
    assert not [line for line in lines if line.strip().lower().startswith(".option klu")]
    assert "tran 10p 1.155000e-07 0 10p" in lines
    assert "set xtrtol=7" in lines
    assert "save v(xdq.clkr) i(vdq)" in lines
    assert lines.index("rusage all") < lines.index("quit")


def test_operating_point_skips_plain_newton():
    print("checking that the operating point starts with gmin stepping and ends in a 10 us pseudo-transient")
    lines = bench.analysis(30e-9, PROBES).splitlines()
    assert [line for line in lines if line.startswith("optran")] == ["optran 0 1 1 10n 10u 0"]
    assert lines.index("optran 0 1 1 10n 10u 0") < lines.index("tran 10p 3.000000e-08 0 10p")


def test_transient_runs_the_lane_once(monkeypatch, tmp_path):
    print("checking that the transient writes its analysis and runs the lane deck once")
    runs = []
    monkeypatch.setattr(bench, "deck", lambda setup, name: "* lane\n")
    monkeypatch.setattr(bench, "run_spice", lambda deck, folder, name: runs.append(name) or "ngspice-45 done\n")
    bench.transient({}, tmp_path, 30e-9, PROBES)
    assert runs == ["lane"]
    assert "tran 10p 3.000000e-08 0 10p" in (tmp_path / "analysis.sp").read_text().splitlines()
