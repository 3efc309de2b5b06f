"""Bounds and build steps of the offset and dll benches"""

import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
OFFSET = ROOT / "bench" / "offset.sp"
DLL = ROOT / "bench" / "dll.sp"
WRAPPER = ROOT / "bench" / "dll_bench.sv"
LOOP = ROOT / "rtl" / "dll_loop.sv"


def control_lines(path):
    """Lines of a deck's control section, stripped, comments left out."""
    lines = [line.strip() for line in path.read_text().splitlines()]
    start, end = lines.index(".control"), lines.index(".endc")
    return [line for line in lines[start + 1:end] if line and not line.startswith("*")]


def test_every_offset_transient_is_bounded_by_a_point_count():
    print("checking that each transient of the offset bench follows a stop after a count of time points")
    lines = control_lines(OFFSET)
    transients = [index for index, line in enumerate(lines) if line.startswith("tran ")]
    assert len(transients) == 3, f"expected the search step twice and the burst once, found {len(transients)}"
    for index in transients:
        earlier = lines[max(0, index - 12):index]
        stops = [line for line in earlier if line.startswith("stop after ")]
        assert stops, f"no stop after a count before {lines[index]!r}"
        assert not any("time" in line for line in earlier if line.startswith("stop when")), "a stop by time"


def test_offset_attempts_end_by_count():
    print("checking that the stalled-step attempts of the offset bench end by count")
    lines = control_lines(OFFSET)
    loops = [line for line in lines if line.startswith("while attempt <")]
    assert loops == ["while attempt < 4", "while attempt < 4", "while attempt < 3"]
    counts = {}
    for line in lines:
        match = re.match(r"let (step_points|euler_points|burst_points) = (\d+)$", line)
        if match:
            counts[match.group(1)] = int(match.group(2))
    assert set(counts) == {"step_points", "euler_points", "burst_points"}
    print(f"point counts {counts}")
    assert counts["step_points"] < counts["euler_points"]


def test_offset_trimmed_window_lies_on_the_half_millivolt_grid():
    print("checking that the trimmed window's edges are whole 0.5 mV bins and its width a power of two of them")
    text = OFFSET.read_text()
    low = float(re.search(r"let window_low = (-0\.\d+)\n\s*let window_high = 0\.0005", text).group(1))
    high = 0.0005
    bins = (high - low) / 0.0005
    assert abs(low / 0.0005 - round(low / 0.0005)) < 1e-9
    assert abs(bins - round(bins)) < 1e-9 and round(bins) in (4, 8, 16, 32)


def test_dll_transient_stops_when_the_hold_ends():
    print("checking that the dll bench stops its transient on the wrapper's finished output")
    lines = control_lines(DLL)
    transients = [index for index, line in enumerate(lines) if line.startswith("tran ")]
    assert len(transients) == 1
    assert "stop when v(finished) > 0.9" in lines[:transients[0]]
    netlist = DLL.read_text()
    assert re.search(r"^Aout \[[^]]*hold_d finished_d\] \[[^]]*hold finished\] to_analog$", netlist, re.M)
    assert re.search(r"^Aloop \[[^]]*\] \[[^]]*hold_d finished_d\] dll_logic$", netlist, re.M)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not installed")
def test_dll_wrapper_raises_finished_after_the_hold(tmp_path):
    print("simulating the dll wrapper in Icarus with a detector that always answers early, then late")
    bench = tmp_path / "finished_tb.sv"
    bench.write_text("""`timescale 1ns / 1ps
module finished_tb;
  logic ref_clk = 0, rst_n_async = 0, pd_early = 1, pd_decided = 0;
  logic [5:0] code;
  logic locked, range_error, clk_word, hold_longest, finished;
  integer hold_start = -1, hold_end = -1, finish_at = -1;
  dll_bench dut (.*);
  always #0.625 ref_clk = ~ref_clk;
  always #1.25 pd_decided = ~pd_decided;
  initial begin
    #150 rst_n_async = 1;
    #150 pd_early = 0;
    #3000 $display("hold %0d %0d finished %0d locked %0d", hold_start, hold_end, finish_at, locked);
    $finish;
  end
  always @(posedge hold_longest) hold_start = $time;
  always @(negedge hold_longest) hold_end = $time;
  always @(posedge finished) finish_at = $time;
endmodule
""")
    binary = tmp_path / "finished_tb"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(bench), str(WRAPPER), str(LOOP)], check=True)
    result = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True)
    print(result.stdout.strip())
    match = re.search(r"hold (-?\d+) (-?\d+) finished (-?\d+) locked (\d)", result.stdout)
    assert match, "the testbench printed no result"
    hold_start, hold_end, finish_at, locked = (int(value) for value in match.groups())
    assert locked == 1 and hold_start > 0
    assert hold_end == finish_at, "finished must rise as the hold ends"


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not installed")
def test_dll_build_writes_the_reference_circuit_from_the_run_header(tmp_path):
    print("building the dll logic in a run folder with a header, and checking the reference's circuit")
    (tmp_path / "run.sp").write_text("* run at tt\n.temp 27\n.param vdd=1.8\n.include cells.spice\nVdd vdd 0 {vdd}\n")
    subprocess.run(["sh", str(ROOT / "bench" / "dll_build.sh"), str(ROOT)], cwd=tmp_path, check=True)
    circuit = (tmp_path / "dll_reference.cir").read_text().splitlines()
    assert circuit[0].startswith("* ")
    assert circuit[1:4] == [".temp 27", ".param vdd=1.8", ".include cells.spice"]
    assert "Vdd vdd 0 {vdd}" not in circuit, "the bench's own netlist leaked into the reference's circuit"
    assert any(line.startswith("Xaux ") and line.endswith(" control_dac") for line in circuit)
    assert (tmp_path / "dll_built.cmd").exists()


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not installed")
def test_dll_build_fails_without_a_run_header(tmp_path):
    print("building the dll logic in a run folder whose deck lacks the cells include, which must fail")
    (tmp_path / "run.sp").write_text("* run at tt\n.temp 27\n")
    result = subprocess.run(["sh", str(ROOT / "bench" / "dll_build.sh"), str(ROOT)], cwd=tmp_path)
    assert result.returncode != 0
    assert not (tmp_path / "dll_built.cmd").exists()
