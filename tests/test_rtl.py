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
