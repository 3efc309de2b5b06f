"""Lane bench"""

import math
import re
import resource
import subprocess
import sys

import numpy

from lane import bits, energy, eye, loop, prbs, stream, timing, training, waveform
from lane.simulation import PERIOD, ROOT, UI, BenchError, code_nodes, corner, deck, run_spice

EDGE = 80e-12
SETTLE = 6e-9
PREAMBLE_UI = 4
LANE_BITS = 152
ENERGY_PERIODS = 1
VICTIM = 1
SOLVERS = {"klu": ".option klu", "sparse": "* Default solver"}
STEP_TOO_SMALL = re.compile(r"timestep too small", re.IGNORECASE)


def say(text):
    print(f"lane: {text}", flush=True)


def cpu_seconds():
    """CPU time of every finished child process so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def pwl(times_levels):
    """A PWL source body from (time, level) pairs."""
    return "pwl(" + " ".join(f"{time:.6e} {level:.6g}" for time, level in times_levels) + ")"


def bit_source(pattern, start, high):
    """Edge points of an NRZ pattern with linear edges."""
    points = [(0.0, 0.0)]
    level = 0.0
    for index, bit in enumerate(pattern):
        target = high if bit else 0.0
        if target != level:
            edge = start + index * UI
            points += [(edge, level), (edge + EDGE, target)]
            level = target
    return pwl(points)


def strobe_sources(start, count, high):
    """DQS_t and DQS_c: undriven, then driven low for 2T, then toggling from start."""
    quiet = start - 2 * PERIOD
    true_points = [(0.0, 0.0)]
    complement_points = [(0.0, 0.0), (quiet, 0.0), (quiet + EDGE, high)]
    level = 0.0
    for edge_index in range(count):
        edge = start + edge_index * UI
        target = high if level == 0.0 else 0.0
        true_points += [(edge, level), (edge + EDGE, target)]
        complement_points += [(edge, high - level), (edge + EDGE, high - target)]
        level = target
    return pwl(true_points), pwl(complement_points)


def stimulus(setup, codes, data):
    """Sources and register codes of one lane run, for stimulus.sp in the run folder."""
    vdd = setup["vdd"]
    vddq = setup["vddq"]
    start = SETTLE
    data_start = start + PREAMBLE_UI * UI
    strobe_true, strobe_complement = strobe_sources(start, PREAMBLE_UI + len(data["victim"]) + 8, vddq)
    release = start - 1e-9
    quiet = start - 2 * PERIOD
    lines = ["* Lane stimulus, written by lane/bench.py", ""]

    # DRAM drivers on vddq
    lines.append("* DRAM bench sources")
    for node, pattern in (("dq0", data["aggressor_low"]), ("dq1", data["victim"]), ("dq2", data["aggressor_high"])):
        lines.append(f"V{node} {node}_source 0 {bit_source(pattern, data_start, vddq)}")
    lines.append(f"Vdqs_t dqs_t_source 0 {strobe_true}")
    lines.append(f"Vdqs_c dqs_c_source 0 {strobe_complement}")

    # Release the receiver's idle offset once the DRAM drives DQS low, and the demultiplexers' reset
    lines += ["", "* Idle offset and reset",
              f"Vidle idle 0 {pwl([(0.0, vdd), (quiet + 1.5e-9, vdd), (quiet + 1.6e-9, 0.0)])}",
              f"Vreset reset 0 {pwl([(0.0, vdd), (release, vdd), (release + 100e-12, 0.0)])}"]

    # Static register outputs, and the DLL code that the DAC holds until the loop's own output takes over
    lines += ["", "* Register codes", "Vgate_enable gate_enable 0 {vdd}"]
    levels = code_nodes(codes["dll"], 6, f"{vdd}").split()
    lines.append(".param " + " ".join(f"dll_preset{bit}={level}" for bit, level in zip(reversed(range(6)), levels)))
    for name, width in (("tap", 3), ("vref", 6), ("trimr", 6), ("trimf", 6), ("deskew", 5), ("phaser", 3), ("phasef", 3)):
        key = {"trimr": "trim_r", "trimf": "trim_f", "phaser": "phase_r", "phasef": "phase_f"}.get(name, name)
        levels = code_nodes(codes[key], width, "{vdd}").split()
        for bit, level in zip(reversed(range(width)), levels):
            lines.append(f"V{name}{bit} {name}{bit} 0 {level}")
    return "\n".join(lines) + "\n"


def analysis(stop, probes, solver="klu"):
    """The transient and the probes written to lane.dat, for analysis.sp in the run folder.

    The solver is KLU, which ran the whole tt transient in 36 % less CPU time than the default solver. The
    default solver remains for the one rerun that transient() makes when KLU stops on a too small time step.
    """
    if solver not in SOLVERS:
        raise BenchError(f"unknown solver {solver}")
    saves = " ".join(dict.fromkeys(re.findall(r"[vi]\([^)]*\)", " ".join(probes.values()))))
    lets = "\n".join(f"let {name} = {expression}" for name, expression in probes.items())
    return f"""* Lane analysis, written by lane/bench.py
{SOLVERS[solver]}
.control
set num_threads=1
save {saves}
* Keep the analog truncation tolerance, which XSPICE lowers from 7 to 1 in a deck with A devices
set xtrtol=7
tran 10p {stop:.6e} 0 25p
{lets}
set wr_singlescale
set wr_vecnames
wrdata lane.dat {' '.join(probes)}
* Log the time points, iterations and CPU time of each part of the run
rusage all
quit
.endc
"""


PROBES = {
    "dqs_pad": "v(dqs_t_far)-v(dqs_c_far)",
    "dq_pad": "v(dq1_far)",
    "outp": "v(xdq.outp)",
    "outn": "v(xdq.outn)",
    "strobe_rx": "v(xstrobe.strobe_rx)",
    "strobe_gated": "v(xstrobe.strobe_gated)",
    "strobe_shifted": "v(xstrobe.strobe_shifted)",
    "spine": "v(spine)",
    "strobe_late": "v(xdq.strobe_late)",
    "deskew_n1": "v(xdq.xdeskew.n1)", "deskew_n4": "v(xdq.xdeskew.n4)", "deskew_n7": "v(xdq.xdeskew.n7)",
    "vbn": "v(vbn)", "vbp": "v(vbp)",
    "clkr": "v(xdq.clkr)",
    "clkf": "v(xdq.clkf)",
    "qr0": "v(qr0)", "qr1": "v(qr1)", "qr2": "v(qr2)", "qr3": "v(qr3)", "clkr200": "v(clkr200)",
    "qf0": "v(qf0)", "qf1": "v(qf1)", "qf2": "v(qf2)", "qf3": "v(qf3)", "clkf200": "v(clkf200)",
    "early": "v(early)", "decided": "v(decided)",
    "dll5": "v(dll5)", "dll4": "v(dll4)", "dll3": "v(dll3)", "dll2": "v(dll2)", "dll1": "v(dll1)", "dll0": "v(dll0)",
    "current_dq": "-i(vdq)",
    "current_dq_clock": "-i(vdq_clock)",
    "current_strobe": "-i(vstrobe)",
}


def build_loop(folder, preset):
    """Compile the DLL loop for d_cosim into folder, preset to a code; d_cosim itself runs on without its file."""
    command = ["iverilog", "-g2012", "-s", "lane_dll", f"-Plane_dll.PRESET={preset}", "-o", "lane_dll",
               str(ROOT / "bench" / "lane_dll.sv"), str(ROOT / "rtl" / "dll_loop.sv")]
    try:
        built = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError("iverilog is not installed") from None
    (folder / "lane_dll.log").write_text(built.stdout + built.stderr)
    if built.returncode != 0 or not (folder / "lane_dll").is_file():
        raise BenchError(f"iverilog could not build the DLL loop (code {built.returncode}); see lane_dll.log")


def transient(setup, folder, stop, probes):
    """Run the lane deck in folder with KLU, and once more with the default solver if KLU stops on its time step.

    KLU once stopped an earlier lane with a too small time step on a pad's ESD diode, which the default solver
    passed, so that failure alone gets the rerun and the bench says so.
    """
    (folder / "analysis.sp").write_text(analysis(stop, probes, "klu"))
    try:
        return run_spice(deck(setup, "lane"), folder, "lane")
    except BenchError:
        log = folder / "lane.log"
        if not (log.is_file() and STEP_TOO_SMALL.search(log.read_text())):
            raise
    (folder / "lane.log").rename(folder / "lane_klu.log")
    say("KLU stopped on a too small time step (lane_klu.log); running the lane again with the default solver")
    (folder / "analysis.sp").write_text(analysis(stop, probes, "sparse"))
    return run_spice(deck(setup, "lane"), folder, "lane")


def run_lane(setup, codes, count, name):
    """Simulate the lane on `count` PRBS7 bits and return the sent data and the waveforms."""
    data = {
        "victim": prbs.prbs7(count),
        "aggressor_low": prbs.pattern("prbs9", count, 0x1A5),
        "aggressor_high": prbs.pattern("prbs7", count, 0x35),
    }
    stop = SETTLE + (PREAMBLE_UI + count) * UI + 12e-9
    probes = PROBES
    folder = setup["folder"] / name
    folder.mkdir(parents=True, exist_ok=True)
    build_loop(folder, codes["dll"])
    (folder / "stimulus.sp").write_text(stimulus(setup, codes, data))

    # Run the transient and count its CPU time
    before = cpu_seconds()
    transient(setup, folder, stop, probes)
    say(f"the lane transient took {cpu_seconds() - before:.0f} CPU s")
    waves = waveform.read_wrdata(folder / "lane.dat", list(probes))
    return data, waves


def strobe_stages(waves, vdd):
    """Delay of each stage of the strobe path, pad to slicer clock, on the last eight strobe edges.

    The last edges are paired because the first pulses after the preamble can be narrowed away inside the path,
    while the run ends long enough after the last strobe edge for it to reach the slicer clock.
    """
    nodes = [("pad", "dqs_pad", 0.0), ("receiver", "strobe_rx", vdd / 2), ("gate", "strobe_gated", vdd / 2),
             ("slave", "strobe_shifted", vdd / 2), ("spine", "spine", vdd / 2), ("deskew", "strobe_late", vdd / 2),
             ("driver", "clkr", vdd / 2)]
    edges = {}
    for label, node, level in nodes:
        found = waveform.crossings(waves["time"], waves[node], level, "rise")
        found = found[found > SETTLE]
        if len(found) < 8:
            raise BenchError(f"fewer than eight strobe edges reached {node}")
        edges[label] = found[-8:]
    delays = {}
    for (before, _, _), (label, node, _) in zip(nodes, nodes[1:]):
        stage = edges[label] - edges[before]
        if stage.min() <= 0 or stage.max() - stage.min() > 50e-12:
            raise BenchError(f"the last strobe edges at {node} do not follow those before it by one steady delay")
        delays[label] = float(numpy.median(stage))
    delays["total"] = sum(delays.values())
    return delays


def clock_skew(waves, vdd):
    """Time from a rising-slicer clock edge to the next falling-slicer clock edge, less one unit interval."""
    edges = [waveform.crossings(waves["time"], waves[node], vdd / 2, "rise") for node in ("clkr", "clkf")]
    return timing.edge_spacing(*[found[found > SETTLE] for found in edges]) - UI


def eye_alignment(waves, sent):
    """Find where bit 0 starts at the preamp output and fold both half-rate eyes."""
    time = waves["time"]
    diff = waves["outp"] - waves["outn"]
    keep = time > SETTLE
    time, diff = time[keep], diff[keep]
    crossings = waveform.crossings(time, diff, 0.0, "both")
    data_start = SETTLE + PREAMBLE_UI * UI
    crossings = crossings[crossings > data_start]
    if len(crossings) < 16:
        raise BenchError("the preamp output shows fewer than 16 data crossings")
    angles = 2 * math.pi * ((crossings - data_start) % UI) / UI
    phase = (math.atan2(numpy.sin(angles).mean(), numpy.cos(angles).mean()) % (2 * math.pi)) * UI / (2 * math.pi)
    best = None
    for shift in range(0, 6):
        first = data_start + phase + shift * UI
        try:
            eyes = [eye.fold_eye(time, diff, UI, first, sent, parity) for parity in (0, 1)]
        except ValueError:
            continue
        height = min(result["height"] for result in eyes)
        if best is None or height > best[0]:
            best = (height, first, eyes)
    if best is None:
        raise BenchError("no alignment of the sent bits opens an eye at the preamp output")
    return best[1], best[2]


def sampling(waves, first, eyes, aperture, vdd):
    """Signed sampling error of each slicer against the centre of the eye it samples, with that eye's parity."""
    errors = {}
    for slicer in ("clkr", "clkf"):
        edges = waveform.crossings(waves["time"], waves[slicer], vdd / 2, "rise")
        edges = edges[edges > first + 8 * UI]
        candidates = []
        for parity, result in enumerate(eyes):
            count = int((waves["time"][-1] - first) / UI)
            centres = numpy.array([first + index * UI + result["centre"] for index in range(parity, count, 2)])
            candidates.append((timing.sampling_error(edges, aperture, centres)[0], parity))
        errors[slicer] = min(candidates, key=lambda candidate: abs(candidate[0]))
    return errors


def received(waves, setup, data_start, stop_time, delay):
    """Bits out of both demultiplexers as (time, bit) in time order, from words captured after the data arrived."""
    vdd = setup["vdd"]
    words = {}
    for side in ("r", "f"):
        clock = waves[f"clk{side}200"]
        edges = waveform.crossings(waves["time"], clock, vdd / 2, "rise")
        captured = bits.sample_words(waves["time"], [waves[f"q{side}{index}"] for index in range(4)], clock, vdd, 0.0)
        if len(captured) != len(edges):
            raise BenchError(f"demux4 {side} gave {len(captured)} words for {len(edges)} clock edges")
        words[side] = [(edge, word) for edge, word in zip(edges, captured) if data_start + delay < edge < stop_time + delay]
    return stream.place_words(words["r"], words["f"], PERIOD)


def lane():
    setup = corner()
    say(f"corner {setup['name']}, vdd {setup['vdd']} V, vddq {setup['vddq']} V")

    # Train the logic on the model, from block runs at this corner
    trained = training.train(setup)
    parameters = training.read_parameters(setup["folder"] / "model_parameters.txt")
    codes = {"dll": int(trained["dll_code"]), "tap": int(trained["coarse_tap"])}
    for name, key in (("vref", "vref_code"), ("deskew", "deskew_code"), ("trim_r", "trim_rise"),
                      ("trim_f", "trim_fall"), ("phase_r", "phase_rise"), ("phase_f", "phase_fall")):
        codes[name] = int(trained[f"{key}_dq{VICTIM}"])
    aperture = parameters["slicer_aperture"]
    say("codes from the logic on the model: " + ", ".join(f"{name} {value}" for name, value in codes.items()))
    for name in ("time_us", "margin_model_ps", "margin_1e12_ui"):
        print(f"{name} = {trained[name]:g}")

    # Run the lane on PRBS7 at those codes
    data, waves = run_lane(setup, codes, LANE_BITS, "prbs")
    stages = strobe_stages(waves, setup["vdd"])
    first, eyes = eye_alignment(waves, data["victim"])
    errors = sampling(waves, first, eyes, aperture, setup["vdd"])
    worst = max((error for error, _ in errors.values()), key=abs)
    worse_eye = eye.worse(eyes)
    margin = min(timing.sampling_margin(error, eyes[parity]["edges"], UI) for error, parity in errors.values())
    if margin <= 0:
        raise BenchError(f"a slicer samples outside its eye (margin {margin * 1e12:.1f} ps)")

    # Compare bits with those sent
    data_start = SETTLE + PREAMBLE_UI * UI
    data_stop = data_start + LANE_BITS * UI
    latency = stages["total"] + 4 * PERIOD
    placed = received(waves, setup, data_start + 4 * PERIOD, data_stop, latency)
    times = [time for time, _ in placed]
    stream_bits = [bit for _, bit in placed]
    _, _, shift, inverted = bits.align_and_compare(stream_bits, prbs.prbs7(prbs.PERIOD), prbs.PERIOD)
    if inverted:
        raise BenchError("the received stream matches the inverted PRBS7")

    # Count errors only on bits that were sent, because the last words can hold the level after the pattern
    errors_count, compared = bits.compare_sent(stream_bits, times, data["victim"], prbs.PERIOD, shift, data_start,
                                               UI, latency)

    # Read the loop around the transistor master
    share, decisions = loop.early_share(waves["time"], waves["early"], waves["decided"], setup["vdd"], SETTLE)
    read = loop.codes(waves["time"], [waves[f"dll{bit}"] for bit in reversed(range(6))], setup["vdd"], SETTLE,
                      PERIOD)
    offset, changes = loop.code_offset(read, codes["dll"])

    # Energy over one whole PRBS period
    window = ENERGY_PERIODS * prbs.PERIOD * UI
    window_start = data_start + 8 * UI
    per_bit = sum(energy.energy_per_bit(waves["time"], waves[current], setup["vdd"], window_start, window_start + window,
                                        ENERGY_PERIODS * prbs.PERIOD) for current in ("current_dq", "current_dq_clock"))
    per_bit += energy.energy_per_bit(waves["time"], waves["current_strobe"], setup["vdd"], window_start,
                                     window_start + window, ENERGY_PERIODS * prbs.PERIOD) / 8

    # Print the lane's figures
    for name, value in codes.items():
        print(f"{name}_code = {value}")
    print(f"bit_errors = {errors_count}")
    print(f"bits_compared = {compared}")
    print(f"eye_height_mv = {worse_eye['height'] * 1e3:.1f}")
    print(f"eye_width_ui = {worse_eye['width_ui']:.3f}")
    print(f"sampling_error_ps = {worst * 1e12:.1f}")
    print(f"sampling_error_rising_ps = {errors['clkr'][0] * 1e12:.1f}")
    print(f"sampling_error_falling_ps = {errors['clkf'][0] * 1e12:.1f}")
    print(f"aperture_ps = {aperture * 1e12:.1f}")
    print(f"margin_lane_ps = {margin * 1e12:.1f}")
    print(f"margin_model_error_pct = {abs(trained['margin_model_ps'] * 1e-12 - margin) / margin * 100:.1f}")
    print(f"pd_early_share = {share:.3f}")
    print(f"pd_decisions = {decisions}")
    print(f"dll_code_offset_lsb = {offset}")
    print(f"dll_code_changes = {changes}")
    print(f"energy_pj_per_bit = {per_bit * 1e12:.3f}")
    print(f"strobe_delay_ps = {stages['total'] * 1e12:.1f}")
    for label, value in stages.items():
        if label != "total":
            print(f"stage_{label}_ps = {value * 1e12:.1f}")
    print(f"slicer_clock_skew_ps = {clock_skew(waves, setup['vdd']) * 1e12:.1f}")


def main():
    try:
        lane()
    except (BenchError, ValueError) as failure:
        print(f"lane: failed: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
