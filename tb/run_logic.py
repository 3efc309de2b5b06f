"""Self-checking logic bench: the training logic around the model, case by case."""

import pathlib
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES_FOLDER = ROOT / "tests" / "cases"
T = 1250.0

# Each run: parameter file, plusargs, and the names of its cases in order.
# The cases after the first in a run use the first one's training.
RUNS = [
    # The hold case comes last, because it slows the lines' tables by thirteen codes
    ("model_tt.txt", ["+cases=train,bursts,stuck_low,vref_high,slave_hold", "+stuck_lane=2"],
     ["train_tt", "bursts_varied_gaps", "prbs_stuck_low_dq2", "prbs_vref_above_eye_dq2",
      "slave_code_held_in_bursts"]),
    # The slow corners with +50 ps of skew on the even DQ and -50 ps on the odd DQ
    ("model_ss.txt", ["+cases=train", "+skew=50"], ["train_ss_skew50"]),
    ("model_ss_cold.txt", ["+cases=train", "+skew=50"], ["train_ss_cold_skew50"]),
    ("model_ff.txt", ["+cases=train"], ["train_ff"]),
    # A slicer offset of 200 mV, outside the measured tt trim reach of -153 to +149 mV at the slicer's input
    ("model_tt.txt", ["+cases=cal_fail", "+offset_slicer=3", "+offset_volts=0.2"], ["cal_fail_dq3_rising"]),
    ("model_tt.txt", ["+cases=no_dqs"], ["no_dqs"]),
    ("model_tt.txt", ["+cases=dll_line", "+span_low=0.4", "+span_high=2.3"], ["dll_span_0p4t_2p3t"]),
    ("model_tt.txt", ["+cases=dll_line", "+stall_below=12"], ["dll_stall_slow_codes"]),
    # The detector's flip at code 18, then a drift of the lines by one code under PRBS7 reads
    ("model_tt.txt", ["+cases=dll_flip", "+flip_code=18"], ["dll_flip18_drift19"]),
    ("model_tt.txt", ["+cases=gate_sweep"], ["gate_return_sweep"]),

    # Data half a UI ahead of the strobe, so that the shortest centring path has m = 4
    ("model_tt.txt", ["+cases=single_burst", "+strobe_offset=-312.5"], ["single_burst_m4_earliest_close"]),

    # The eye measurement on a channel whose eyes are known
    ("model_eye_known.txt", ["+cases=eye_known"], ["eye_measurement_known_answer"]),
]

# Broken parameter files, which the model must refuse with these messages
REFUSALS = [
    ("model_garbled.txt", "is not 'name value'", "params_garbled_line_refused"),
    ("model_missing.txt", "has no value for preamp_gain", "params_missing_name_refused"),
]

# Deskew runs: both eyes and both tap lengths, with the data delayed against
# the strobe by 0 to 3 T/8, so that each eye is stepped over one UI and the two
# tap lengths take turns, and +50 ps of skew on the even DQ and -50 ps on the odd DQ.
# A tap is (T - aperture offset) / 8, so the detector's offset sets its length.
TAPS = {"161p6": -42.8, "164p9": -69.2}
for eye in ["eye055", "eye080"]:
    for tap_index, (tap, aperture) in enumerate(TAPS.items()):
        for step in (tap_index, tap_index + 2):
            offset = step * T / 8
            RUNS.append((
                f"model_{eye}.txt",
                ["+cases=train", f"+strobe_offset={offset:.2f}", "+skew=50", f"+pd_aperture={aperture}"],
                [f"deskew_{eye}_tap{tap}_offset{step}"],
            ))

SOURCES = ["tb/logic_tb.sv", "tb/levar_harness.sv"] + sorted(
    str(path.relative_to(ROOT)) for path in (ROOT / "model").glob("*.sv")
) + sorted(str(path.relative_to(ROOT)) for path in (ROOT / "rtl").glob("*.sv"))

RESULT = re.compile(r"^logic: (\S+): result (pass|fail)")
TAP = re.compile(r"^logic: \S+: operating tap (\d+)")
SAMPLING = re.compile(r"^logic: \S+: slicer (\d+) .* samples (\S+) ps from its eye centre, order m = (\d+)")


def compile_bench(folder):
    """Compile the bench once, failing the run when Icarus is missing or the compile fails."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"logic: {tool} is not on the path")
            sys.exit(1)
    binary = folder / "logic_tb"
    command = ["iverilog", "-g2012", "-o", str(binary)] + SOURCES
    print("logic: compiling", " ".join(SOURCES), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    errors = [line for line in result.stderr.splitlines() if "sorry: constant selects" not in line]
    for line in errors:
        print("logic:", line)
    if result.returncode != 0 or not binary.exists():
        print("logic: the compile failed")
        sys.exit(1)
    return binary


def run(binary, parameters, plusargs, names):
    """Run one simulation and return each case's result and the operating tap it printed."""
    path = CASES_FOLDER / parameters
    results = []
    tap = None
    if not path.exists():
        print(f"logic: parameter file {path} is missing")
        return [False] * len(names), None, False
    command = ["vvp", "-n", str(binary), f"+params={path}"] + plusargs
    print("logic: running", " ".join(names), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assertions = 0
    worst = None
    orders = set()
    for line in result.stdout.splitlines():
        match = SAMPLING.match(line)
        if match:
            error = float(match.group(2))
            orders.add(int(match.group(3)))
            if worst is None or abs(error) > abs(worst[1]):
                worst = (int(match.group(1)), error)
            continue
        if "MODEL ASSERTION" in line:
            assertions += 1
            if assertions <= 5:
                print(line)
            continue
        if ("check failed" in line or "misplaced" in line or "operating tap" in line or "trained in" in line
                or "DLL locked" in line):
            print(line)
        match = RESULT.match(line)
        if match:
            results.append(match.group(2) == "pass")
        match = TAP.match(line)
        if match:
            tap = int(match.group(1))
    if worst is not None:
        print(f"logic: worst sampling point {worst[1]:.1f} ps from the eye centre (slicer {worst[0]}), bit orders m {sorted(orders)}")
    if assertions > 5:
        print(f"logic: {assertions - 5} more model assertions")
    complete = result.returncode == 0 and len(results) == len(names)
    if not complete:
        print(f"logic: the simulation ended with {len(results)} of {len(names)} results (exit {result.returncode})")
        for line in (result.stdout + result.stderr).splitlines()[-5:]:
            print("logic:", line)
        results += [False] * (len(names) - len(results))
    return results, tap, complete


def refused(binary, parameters, message):
    """Run the bench on a broken parameter file and return whether the model stopped with the message."""
    command = ["vvp", "-n", str(binary), f"+params={CASES_FOLDER / parameters}", "+cases=train"]
    print("logic: running on", parameters, flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    output = result.stdout + result.stderr
    stopped = result.returncode != 0 and message in output
    print(f"logic: exit {result.returncode}, {'with' if message in output else 'without'} \"{message}\"")
    return stopped


def main():
    with tempfile.TemporaryDirectory() as scratch:
        binary = compile_bench(pathlib.Path(scratch))
        failures = 0
        cases = 0
        taps = set()
        crashed = 0
        for parameters, plusargs, names in RUNS:
            results, tap, complete = run(binary, parameters, plusargs, names)
            crashed += 0 if complete else 1
            if names[0].startswith("deskew_") and tap is not None:
                taps.add(tap)
            for name, passed in zip(names, results):
                cases += 1
                failures += 0 if passed else 1
                print(f"case {name}: {'pass' if passed else 'FAIL'}", flush=True)

        for parameters, message, name in REFUSALS:
            passed = refused(binary, parameters, message)
            cases += 1
            failures += 0 if passed else 1
            print(f"case {name}: {'pass' if passed else 'FAIL'}", flush=True)

        # Check that the deskew cases trained the byte onto operating taps 1, 4 and 8
        name = "deskew_operating_taps_1_4_8"
        passed = {1, 4, 8} <= taps
        print(f"logic: {name}: operating taps seen {sorted(taps)}")
        cases += 1
        failures += 0 if passed else 1
        print(f"case {name}: {'pass' if passed else 'FAIL'}", flush=True)

    print(f"failures = {failures}")
    print(f"cases = {cases}")

    # Fail the bench itself when a simulation ended without its results
    if crashed:
        print(f"logic: {crashed} simulations ended without their results")
        sys.exit(1)


if __name__ == "__main__":
    main()
