"""Tests of the lane's analysis and solver rerun"""

import pytest

from lane import bench, simulation

PROBES = {"clkr": "v(xdq.clkr)", "current_dq": "-i(vdq)"}


def test_analysis_uses_klu_outside_control():
    print("checking that the lane analysis asks for KLU as a netlist option")
    text = bench.analysis(115.5e-9, PROBES)
    lines = text.splitlines()
    assert ".option klu" in lines
    assert lines.index(".option klu") < lines.index(".control")
    assert "tran 10p 1.155000e-07 0 25p" in lines
    assert "set xtrtol=7" in lines
    assert "save v(xdq.clkr) i(vdq)" in lines
    assert lines.index("rusage all") < lines.index("quit")


def solver_options(text):
    """The deck's KLU option lines, which comments that name the solver do not count as."""
    return [line.strip().lower() for line in text.splitlines() if line.strip().lower().startswith(".option klu")]


def test_analysis_default_solver_drops_klu():
    print("checking that the rerun's analysis has no KLU option")
    text = bench.analysis(30e-9, PROBES, "sparse")
    assert not solver_options(text)
    assert solver_options(bench.analysis(30e-9, PROBES, "klu")) == [".option klu"]
    assert "tran 10p 3.000000e-08 0 25p" in text.splitlines()
    with pytest.raises(simulation.BenchError, match="unknown solver"):
        bench.analysis(30e-9, PROBES, "nosolver")


def test_operating_point_order_by_solver():
    print("checking that only KLU's run starts its operating point with plain Newton iteration")
    klu = bench.analysis(30e-9, PROBES, "klu").splitlines()
    sparse = bench.analysis(30e-9, PROBES, "sparse").splitlines()
    assert [line for line in klu if line.startswith("optran")] == ["optran 1 1 1 100p 10n 0"]
    assert [line for line in sparse if line.startswith("optran")] == ["optran 0 1 1 100p 10n 0"]
    assert klu.index("optran 1 1 1 100p 10n 0") < klu.index("tran 10p 3.000000e-08 0 25p")


class FakeSpice:
    """Stands in for ngspice: writes a log for each run, failing the runs listed."""

    def __init__(self, failures):
        self.failures = list(failures)
        self.solvers = []

    def __call__(self, deck, folder, name):
        solver = "klu" if ".option klu" in (folder / "analysis.sp").read_text() else "sparse"
        self.solvers.append(solver)
        failure = self.failures.pop(0) if self.failures else None
        (folder / f"{name}.log").write_text(failure or "ngspice-45 done\n")
        if failure:
            raise simulation.BenchError(f"ngspice reported a failure on {name}: {failure.strip()}")
        return "ngspice-45 done\n"


@pytest.fixture
def fake(monkeypatch, tmp_path):
    def install(failures):
        spice = FakeSpice(failures)
        monkeypatch.setattr(bench, "run_spice", spice)
        monkeypatch.setattr(bench, "deck", lambda setup, name: "* lane\n")
        return spice
    return install


def test_transient_runs_klu_once_when_it_passes(fake, tmp_path):
    print("checking that a passing KLU run is the only run")
    spice = fake([])
    bench.transient({}, tmp_path, 30e-9, PROBES)
    assert spice.solvers == ["klu"]
    assert not (tmp_path / "lane_klu.log").exists()


def test_transient_reruns_with_default_solver_on_small_step(fake, tmp_path):
    print("checking the default solver's rerun after KLU stops on its time step")
    spice = fake(["doAnalyses: TRAN:  Timestep too small; time = 1.275e-08, timestep = 1.25e-22\n"])
    bench.transient({}, tmp_path, 30e-9, PROBES)
    assert spice.solvers == ["klu", "sparse"]
    assert "Timestep too small" in (tmp_path / "lane_klu.log").read_text()
    assert not solver_options((tmp_path / "analysis.sp").read_text())


def test_transient_fails_on_other_errors(fake, tmp_path):
    print("checking that any other ngspice failure stops the bench without a rerun")
    spice = fake(["Error: unknown subckt: absent_cell\n"])
    with pytest.raises(simulation.BenchError, match="unknown subckt"):
        bench.transient({}, tmp_path, 30e-9, PROBES)
    assert spice.solvers == ["klu"]


def test_transient_fails_when_the_rerun_fails(fake, tmp_path):
    print("checking that a failed rerun stops the bench")
    spice = fake(["Timestep too small\n", "Timestep too small\n"])
    with pytest.raises(simulation.BenchError, match="Timestep too small"):
        bench.transient({}, tmp_path, 30e-9, PROBES)
    assert spice.solvers == ["klu", "sparse"]
