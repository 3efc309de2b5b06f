"""Unit tests of the training logic's modules, run in Icarus."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))


def run_testbench(testbench, top, folder):
    """Compile one testbench with the RTL, run it and return its log."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    executable = folder / top
    compiled = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(executable)]
                              + [str(path) for path in RTL] + [str(testbench)],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    ran = subprocess.run(["vvp", "-n", str(executable)], capture_output=True, text=True, timeout=120)
    assert ran.returncode == 0, ran.stdout + ran.stderr
    return ran.stdout


def figure(log, name):
    """The value of one "name = N" line, which must appear exactly once."""
    found = re.findall(rf"^{name} = (\d+)$", log, re.MULTILINE)
    assert len(found) == 1, f"{name} printed {len(found)} times:\n{log}"
    return int(found[0])


def test_prbs_check(tmp_path):
    log = run_testbench(ROOT / "tests" / "rtl" / "prbs_check_tb.sv", "prbs_check_tb", tmp_path)
    print(log)
    assert figure(log, "cases") == 4
    assert figure(log, "failures") == 0, log


def test_figure_rejects_a_missing_line():
    with pytest.raises(AssertionError):
        figure("cases = 4\n", "failures")


def test_deskew_training_sequence(tmp_path):
    log = run_testbench(ROOT / "tests" / "rtl" / "deskew_sequence_tb.sv", "deskew_sequence_tb", tmp_path)
    print(log)
    assert figure(log, "cases") == 10
    assert figure(log, "failures") == 0, log


def test_slave_code(tmp_path):
    log = run_testbench(ROOT / "tests" / "rtl" / "slave_code_tb.sv", "slave_code_tb", tmp_path)
    print(log)
    assert figure(log, "cases") == 13
    assert figure(log, "failures") == 0, log


def test_dll_window_opens_after_the_dac_settles(tmp_path):
    log = run_testbench(ROOT / "tests" / "rtl" / "dll_window_tb.sv", "dll_window_tb", tmp_path)
    print(log)
    assert figure(log, "cases") == 2
    assert figure(log, "failures") == 0, log


def test_slave_hold_case_catches_a_step_inside_a_burst(tmp_path):
    print("applying the deliberate slave code bug to a copy and running the logic bench's hold case")
    for tool in ("iverilog", "vvp", "git"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    for folder in ("rtl", "model", "tb"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    patch = ROOT / "tests" / "cases" / "slave_code_ignores_quiet.patch"
    applied = subprocess.run(["git", "apply", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stderr
    sources = (["tb/logic_tb.sv", "tb/levar_harness.sv"] + sorted(f"model/{path.name}" for path in (tmp_path / "model").glob("*.sv"))
               + sorted(f"rtl/{path.name}" for path in (tmp_path / "rtl").glob("*.sv")))
    compiled = subprocess.run(["iverilog", "-g2012", "-o", "logic_tb"] + sources, cwd=tmp_path, capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    ran = subprocess.run(["vvp", "-n", "logic_tb", f"+params={ROOT / 'tests' / 'cases' / 'model_tt.txt'}",
                          "+cases=train,slave_hold"], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    log = ran.stdout
    print("\n".join(line for line in log.splitlines() if "slave_hold" in line or "MODEL ASSERTION" in line))
    assert ran.returncode == 0, log + ran.stderr
    assert "logic: slave_hold: result fail" in log
    assert "logic: slave_hold: check failed: no slave code step inside a burst" in log
    assert "slave code changed to" in log
