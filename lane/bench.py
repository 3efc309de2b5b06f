"""Lane bench"""

import math
import os
import pathlib
import re
import subprocess
import sys

import numpy

from lane import bits, energy, eye, prbs, stream, timing, waveform

ROOT = pathlib.Path(__file__).resolve().parent.parent
UI = 625e-12
PERIOD = 2 * UI
DRIVER_OHM = 40.0
EDGE = 80e-12
SETTLE = 6e-9
PREAMBLE_UI = 4
CALIBRATION_BITS = 64
LANE_BITS = 484
ENERGY_PERIODS = 3
MID_DESKEW = 16
MID_VREF = 32
TRIM_ZERO = 32
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\b")
MEASURE_FAILURE = re.compile(r"^\s*error: measure\b", re.IGNORECASE)
FAILURE = re.compile(r"^\s*(error|fatal)\b|timestep too small|could not find|unknown subckt|no such vector", re.IGNORECASE)


class BenchError(RuntimeError):
    """A simulation or measurement of the lane that cannot give a figure."""


def say(text):
    print(f"lane: {text}", flush=True)


def corner():
    """Read the corner that signoff sets, failing on anything missing."""
    wanted = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_VDDQ"]
    missing = [name for name in wanted if not os.environ.get(name)]
    if missing:
        raise BenchError(f"environment lacks {', '.join(missing)}; run this bench through signoff")
    for name in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"]:
        if not pathlib.Path(os.environ[name]).is_file():
            raise BenchError(f"{name} names a missing file {os.environ[name]}")
    return {
        "name": os.environ["SIGNOFF_CORNER"],
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "folder": pathlib.Path(os.environ["SIGNOFF_DIR"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "vddq": float(os.environ["SIGNOFF_VDDQ"]),
    }


def run_spice(deck, folder, name, searches=False):
    """Run one ngspice deck with one thread and return its log.

    A block bench that searches (bisection, sweeps) is expected to fail some measures on the way, so with
    searches set a failed measure is left to the bench, which must still print every figure asked of it.
    """
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    say(f"running {name} in ngspice")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"ngspice stopped with code {result.returncode} on {name}; see {name}.log")
    failed = [line for line in log.splitlines() if FAILURE.search(line) and not (searches and MEASURE_FAILURE.search(line))]
    if failed:
        raise BenchError(f"ngspice reported a failure on {name}: {failed[0].strip()}")
    return log


def figures(log, names, source):
    """Pick named figures out of a log, failing on any that is missing."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            found.setdefault(match.group(1).lower(), float(match.group(2)))
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{source} printed no {', '.join(missing)}")
    return {name: found[name] for name in names}


def block_bench(setup, name, wanted):
    """Run a committed block bench at this corner and return the figures wanted."""
    lines = (ROOT / "bench" / f"{name}.sp").read_text().splitlines()
    body = [line.replace("$ROOT", str(ROOT)) for line in lines[1:]]
    deck = "\n".join([lines[0], f".include {setup['header']}", f".include {setup['netlist']}", *body]) + "\n"
    return figures(run_spice(deck, setup["folder"] / "blocks", name, searches=True), wanted, f"bench {name}")


def code_nodes(value, width, high, low="0"):
    """Static register outputs for a code, most significant bit first."""
    if not 0 <= value < 2 ** width:
        raise BenchError(f"code {value} does not fit {width} bits")
    return " ".join(high if value >> bit & 1 else low for bit in reversed(range(width)))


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


def lane_deck(setup, codes, data, stop, probes, reference_lines):
    """The whole transistor lane: DRAM bench, channel, pads, DQ slice, strobe path and master DLL."""
    vdd = setup["vdd"]
    vddq = setup["vddq"]
    start = SETTLE
    data_start = start + PREAMBLE_UI * UI
    victim = bit_source(data["victim"], data_start, vddq)
    aggressor_low = bit_source(data["aggressor_low"], data_start, vddq)
    aggressor_high = bit_source(data["aggressor_high"], data_start, vddq)
    strobe_true, strobe_complement = strobe_sources(start, PREAMBLE_UI + len(data["victim"]) + 8, vddq)
    release = start - 1e-9
    quiet = start - 2 * PERIOD
    high_dq = "vdd_dq"
    saves = " ".join(dict.fromkeys(re.findall(r"[vi]\([^)]*\)", " ".join(probes.values()))))
    lets = "\n".join(f"let {name} = {expression}" for name, expression in probes.items())
    other_lines = []
    for index in range(7):
        if reference_lines and index < 2:
            # Measure the deskew step on two of the other lines, held at the end codes
            end_code = 31 * index
            other_lines.append(f"Xother_line{index} spine {code_nodes(end_code, 5, 'vdd_other')} other_out{index} vbn vbp vdd_other 0 deskew_line\n"
                               f"Cwire_other{index} other_out{index} 0 10f")
        else:
            other_lines.append(f"Xother_first{index} spine other_first{index} vbn vbp vdd_other 0 delay_stage scale=4\n"
                               f"Xother_second{index} other_first{index} other_second{index} vbn vbp vdd_other 0 delay_stage scale=4")
    dummy_lines = "\n".join(other_lines)
    return f"""* LEVAR lane, corner {setup['name']}
.include {setup['header']}
.include {setup['netlist']}
.include {ROOT / 'channel' / 'channel.sp'}
.include {ROOT / 'spice' / 'master_line.sp'}
.include {ROOT / 'spice' / 'slave_line.sp'}
.include {ROOT / 'spice' / 'deskew_line.sp'}
.include {ROOT / 'spice' / 'phase_detector.sp'}
.include {ROOT / 'spice' / 'dq_slice.sp'}
.include {ROOT / 'spice' / 'strobe_path.sp'}
.include {ROOT / 'spice' / 'master_dll.sp'}

* Supplies, one for each part whose energy is counted
Vdq vdd_dq 0 {{vdd}}
Vstrobe vdd_strobe 0 {{vdd}}
Vother vdd_other 0 {{vdd}}
Vdram vddq_bench 0 {{vddq}}

* DRAM bench: 40 ohm drivers with 80 ps edges, and 200 fF of pad at the DRAM end
Vdq0 dq0_source 0 {aggressor_low}
Vdq1 dq1_source 0 {victim}
Vdq2 dq2_source 0 {aggressor_high}
Vdqs_t dqs_t_source 0 {strobe_true}
Vdqs_c dqs_c_source 0 {strobe_complement}
Rdq0 dq0_source dq0_near {DRIVER_OHM}
Rdq1 dq1_source dq1_near {DRIVER_OHM}
Rdq2 dq2_source dq2_near {DRIVER_OHM}
Rdqs_t dqs_t_source dqs_t_near {DRIVER_OHM}
Rdqs_c dqs_c_source dqs_c_near {DRIVER_OHM}
Cdram0 dq0_near 0 200f
Cdram1 dq1_near 0 200f
Cdram2 dq2_near 0 200f
Cdram_t dqs_t_near 0 200f
Cdram_c dqs_c_near 0 200f

* Channel
Xchannel dq0_near dq1_near dq2_near dqs_t_near dqs_c_near dq0_far dq1_far dq2_far dqs_t_far dqs_c_far 0 channel

* Aggressors end in their own receivers' pads
Xpad_dq0 dq0_far dq0_in vdd_other 0 pad_rx
Xpad_dq2 dq2_far dq2_in vdd_other 0 pad_rx

* 800 MHz reference through 50 ohm
Vreference reference_source 0 pulse(0 {{vdd}} 0.2n 50p 50p {PERIOD / 2 - 50e-12:.4e} {PERIOD:.4e})
Rreference reference_source reference 50

* Master DLL at its code
Xdll reference {code_nodes(codes['dll'], 6, 'vdd_strobe')} early vbn vbp vdd_strobe 0 master_dll

* Strobe path and spine, with the receiver's idle offset released once the DRAM drives DQS low
Vidle idle 0 {pwl([(0.0, vdd), (quiet + 1.5e-9, vdd), (quiet + 1.6e-9, 0.0)])}
Xstrobe dqs_t_far dqs_c_far vdd_strobe idle 0 spine vbn vbp vdd_strobe 0 strobe_path

* DQ slice under test
Vreset reset 0 {pwl([(0.0, vdd), (release, vdd), (release + 100e-12, 0.0)])}
Xdq dq1_far spine 0 reset 0 0 {code_nodes(codes['vref'], 6, high_dq)}
+ {code_nodes(codes['trim_r'], 6, high_dq)} {code_nodes(codes['trim_f'], 6, high_dq)}
+ {code_nodes(codes['deskew'], 5, high_dq)}
+ qr3 qr2 qr1 qr0 clkr200 qf3 qf2 qf1 qf0 clkf200 vbn vbp vdd_dq 0 dq_slice

* Seven other deskew lines load the spine, each through at least its first two stages
{dummy_lines}

.control
set num_threads=1
save {saves}
tran 10p {stop:.6e} 0 25p
{lets}
set wr_singlescale
set wr_vecnames
wrdata lane.dat {' '.join(probes)}
quit
.endc
.end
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
    "current_dq": "-i(vdq)",
    "current_strobe": "-i(vstrobe)",
}


REFERENCE_PROBES = {"deskew_first": "v(other_out0)", "deskew_last": "v(other_out1)"}


def deskew_step(waves, vdd):
    """Mean deskew step from the two reference lines at codes 0 and 31, both fed by the spine.

    The last eight edges are paired, as in strobe_stages, because a first pulse can be narrowed away.
    """
    spine = waveform.crossings(waves["time"], waves["spine"], vdd / 2, "rise")[-8:]
    delays = []
    for node in ("deskew_first", "deskew_last"):
        edges = waveform.crossings(waves["time"], waves[node], vdd / 2, "rise")[-8:]
        stage = edges - spine
        if len(edges) < 8 or stage.min() <= 0 or stage.max() - stage.min() > 50e-12:
            raise BenchError(f"the reference deskew line {node} does not follow the spine by one steady delay")
        delays.append(float(numpy.median(stage)))
    step = (delays[1] - delays[0]) / 31
    if step <= 0:
        raise BenchError(f"the deskew line at code 31 is not slower than at code 0 ({delays[0]:.4e} s, {delays[1]:.4e} s)")
    return step, delays


def run_lane(setup, codes, count, name, reference_lines=False):
    """Simulate the lane on `count` PRBS7 bits and return the sent data and the waveforms."""
    data = {
        "victim": prbs.prbs7(count),
        "aggressor_low": prbs.pattern("prbs9", count, 0x1A5),
        "aggressor_high": prbs.pattern("prbs7", count, 0x35),
    }
    stop = SETTLE + (PREAMBLE_UI + count) * UI + 12e-9
    probes = dict(PROBES, **(REFERENCE_PROBES if reference_lines else {}))
    deck = lane_deck(setup, codes, data, stop, probes, reference_lines)
    folder = setup["folder"] / name
    run_spice(deck, folder, "lane")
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
    """Signed sampling error of each slicer against the centre of the eye it samples."""
    errors = {}
    for slicer in ("clkr", "clkf"):
        edges = waveform.crossings(waves["time"], waves[slicer], vdd / 2, "rise")
        edges = edges[edges > first + 8 * UI]
        candidates = []
        for parity, result in enumerate(eyes):
            count = int((waves["time"][-1] - first) / UI)
            centres = numpy.array([first + index * UI + result["centre"] for index in range(parity, count, 2)])
            candidates.append(timing.sampling_error(edges, aperture, centres)[0])
        errors[slicer] = min(candidates, key=abs)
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


def deskew_code(error, step):
    """Deskew code that moves the sampling point by -error, or onto the next bit's centre where that is closer."""
    best = None
    for target in (error, error - UI, error + UI):
        code = min(31, max(0, MID_DESKEW - round(target / step)))
        residual = target - (MID_DESKEW - code) * step
        if best is None or abs(residual) < abs(best[1]):
            best = (code, residual)
    return best[0]


def choose_vref(setup, frontend):
    """Vref code nearest the middle of the pad swing, from the ladder's measured span."""
    swing = setup["vddq"] * frontend["term_ohm"] / (frontend["term_ohm"] + DRIVER_OHM)
    low, high = frontend["vref_code0_mv"] * 1e-3, frontend["vref_code63_mv"] * 1e-3
    code = round((swing / 2 - low) / (high - low) * 63)
    return min(63, max(0, code)), swing


def lane(mode):
    setup = corner()
    say(f"corner {setup['name']}, vdd {setup['vdd']} V, vddq {setup['vddq']} V")

    # Measure the blocks at this corner
    master = block_bench(setup, "master", ["lock_code", "lock_delay_ps"])
    codes = {"vref": MID_VREF, "dll": int(master["lock_code"]), "trim_r": TRIM_ZERO, "trim_f": TRIM_ZERO,
             "deskew": MID_DESKEW}
    say(f"master code {codes['dll']}")

    # Skip the DQ's own blocks for the strobe path alone, whose delays do not depend on the DQ's codes
    if mode == "lane":
        frontend = block_bench(setup, "frontend", ["term_ohm", "vref_code0_mv", "vref_code63_mv"])
        slicer = block_bench(setup, "slicer", ["aperture_ps"])
        codes["vref"], swing = choose_vref(setup, frontend)
        aperture = slicer["aperture_ps"] * 1e-12
        say(f"pad swing {swing * 1e3:.1f} mV, vref code {codes['vref']}, aperture {aperture * 1e12:.1f} ps")

    # Calibrate the deskew on a short run at mid code
    data, waves = run_lane(setup, codes, CALIBRATION_BITS, "calibration", reference_lines=True)
    stages = strobe_stages(waves, setup["vdd"])
    step, ends = deskew_step(waves, setup["vdd"])
    print(f"deskew_step_ps = {step * 1e12:.2f}")
    print(f"strobe_delay_ps = {stages['total'] * 1e12:.1f}")
    print(f"strobe_budget_ps = {(stages['total'] - stages['slave']) * 1e12:.1f}")
    for label, value in stages.items():
        if label != "total":
            print(f"stage_{label}_ps = {value * 1e12:.1f}")
    print(f"slicer_clock_skew_ps = {clock_skew(waves, setup['vdd']) * 1e12:.1f}")
    if mode == "strobe":
        return
    first, eyes = eye_alignment(waves, data["victim"])
    errors = sampling(waves, first, eyes, aperture, setup["vdd"])
    mean_error = timing.circular_mean([errors["clkr"], errors["clkf"]], UI)
    print(f"mid_code_sampling_error_ps = {mean_error * 1e12:.1f}")
    print(f"mid_code_sampling_error_rising_ps = {errors['clkr'] * 1e12:.1f}")
    print(f"mid_code_sampling_error_falling_ps = {errors['clkf'] * 1e12:.1f}")
    codes["deskew"] = deskew_code(mean_error, step)
    say(f"deskew code {codes['deskew']} from a mean sampling error of {mean_error * 1e12:.1f} ps at mid code")

    # Run the lane on PRBS7
    data, waves = run_lane(setup, codes, LANE_BITS, "prbs")
    first, eyes = eye_alignment(waves, data["victim"])
    errors = sampling(waves, first, eyes, aperture, setup["vdd"])
    worst = max(errors.values(), key=abs)
    worse_eye = eye.worse(eyes)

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

    # Energy over whole PRBS periods
    window = ENERGY_PERIODS * prbs.PERIOD * UI
    window_start = data_start + 8 * UI
    per_bit = energy.energy_per_bit(waves["time"], waves["current_dq"], setup["vdd"], window_start, window_start + window,
                                    ENERGY_PERIODS * prbs.PERIOD)
    per_bit += energy.energy_per_bit(waves["time"], waves["current_strobe"], setup["vdd"], window_start,
                                     window_start + window, ENERGY_PERIODS * prbs.PERIOD) / 8

    print(f"vref_code = {codes['vref']}")
    print(f"dll_code = {codes['dll']}")
    print(f"deskew_code = {codes['deskew']}")
    print(f"bit_errors = {errors_count}")
    print(f"bits_compared = {compared}")
    print(f"eye_height_mv = {worse_eye['height'] * 1e3:.1f}")
    print(f"eye_width_ui = {worse_eye['width_ui']:.3f}")
    print(f"sampling_error_ps = {worst * 1e12:.1f}")
    print(f"sampling_error_rising_ps = {errors['clkr'] * 1e12:.1f}")
    print(f"sampling_error_falling_ps = {errors['clkf'] * 1e12:.1f}")
    print(f"energy_pj_per_bit = {per_bit * 1e12:.3f}")


def main():
    mode = sys.argv[1] if len(sys.argv) > 1 else ""
    if mode not in ("lane", "strobe"):
        print("usage: python3 -m lane.bench lane|strobe", file=sys.stderr)
        return 2
    try:
        lane(mode)
    except (BenchError, ValueError) as failure:
        print(f"lane: failed: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
