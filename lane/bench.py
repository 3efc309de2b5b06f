"""Lane bench"""

import math
import os
import pathlib
import re
import resource
import subprocess
import sys

import numpy

from lane import bits, energy, eye, loop, prbs, stream, timing, training, waveform
from lane.simulation import PERIOD, ROOT, UI, BenchError, code_nodes, corner, deck, run_spice

EDGE = 80e-12
REFERENCE_EDGE = 0.225e-9
WORD = 8 * PERIOD
SETTLE = 3.5e-9
STATIC_UI = 4
PREAMBLE_UI = 4
BURST_BITS = 16
BURSTS_PER_READ = 2
READ_BITS = BURSTS_PER_READ * BURST_BITS
READ_SPACING_WORDS = (3, 4, 3)
POSTAMBLE_UI = 3
TAIL = 3e-9
VICTIM = 1
STEADY_EDGES = 8
CELL_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def say(text):
    print(f"lane: {text}", flush=True)


def cpu_seconds():
    """CPU time of every finished child process so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def pwl(times_levels):
    """A PWL source body from (time, level) pairs."""
    return "pwl(" + " ".join(f"{time:.6e} {level:.6g}" for time, level in times_levels) + ")"


def level_source(changes, high):
    """Edge points of a 0/1 signal that starts at 0 and takes each (time, bit) change with a linear edge."""
    points = [(0.0, 0.0)]
    level = 0.0
    for time, bit in changes:
        target = high if bit else 0.0
        if target != level:
            points += [(time, level), (time + EDGE, target)]
            level = target
    return pwl(points)


def word_edge(index):
    """Time of word clock edge index, the reference's rising crossing that the lane's divider turns into it."""
    return REFERENCE_EDGE + (3 + 8 * index) * PERIOD


def read_plan(gate, count):
    """Word clock edges E that sample each read's gate_start, and each read's start of static low.

    The DRAM starts its static low read_latency after the word clock edge that takes the read request, and the
    gate logic samples gate_start gate_word_delay + 1 word clocks after that edge, as on the model. The first read
    takes the first word clock edge whose static low starts after SETTLE.
    """
    lead = (gate["word_delay"] + 1) * WORD - gate["read_latency"]
    first = 0
    while word_edge(first) - lead < SETTLE:
        first += 1
    edges = [first]
    for spacing in READ_SPACING_WORDS[:count - 1]:
        edges.append(edges[-1] + spacing)
    return edges, [word_edge(index) - lead for index in edges]


def read_data(count):
    """Running patterns cut into reads: the victim's PRBS7, and the aggressors' own patterns."""
    total = count * READ_BITS
    patterns = {
        "victim": prbs.prbs7(total),
        "aggressor_low": prbs.pattern("prbs9", total, 0x1A5),
        "aggressor_high": prbs.pattern("prbs7", total, 0x35),
    }
    return {name: [bits_sent[READ_BITS * read:READ_BITS * (read + 1)] for read in range(count)]
            for name, bits_sent in patterns.items()}


def data_changes(starts, reads):
    """Level changes of one DQ: low until each read's bit 0, its bits edge-aligned with the strobe, low after."""
    changes = []
    for start, sent in zip(starts, reads):
        first = start + (STATIC_UI + PREAMBLE_UI) * UI
        changes += [(first + index * UI, bit) for index, bit in enumerate(sent)]
        changes.append((first + len(sent) * UI, 0))
    return changes


def strobe_changes(starts):
    """DQS_t and DQS_c level changes: released, then for each read 2T driven low, a 2T preamble, toggling through
    both bursts, a 1.5T postamble low and release.

    Released, both legs are at 0 V behind the driver's 40 ohm, as the terminations hold an undriven strobe.
    """
    true_changes, complement_changes = [], []
    for start in starts:
        complement_changes.append((start, 1))
        edges = PREAMBLE_UI + READ_BITS
        for index in range(edges):
            edge = start + STATIC_UI * UI + index * UI
            high = index % 2 == 0
            true_changes.append((edge, int(high)))
            complement_changes.append((edge, int(not high)))
        release = start + (STATIC_UI + edges + POSTAMBLE_UI) * UI
        complement_changes.append((release, 0))
    return true_changes, complement_changes


def release_time(start):
    """Time at which a read's DRAM releases DQS."""
    return start + (STATIC_UI + PREAMBLE_UI + READ_BITS + POSTAMBLE_UI) * UI


def tap_stage(tap):
    """The master-line stage whose edge the gate flop's clock follows: stage tap, or the last stage for tap 0."""
    if not 0 <= tap < 8:
        raise BenchError(f"gate tap {tap} is not a master-line tap")
    return f"xdll.xline.t{tap}" if tap else "xdll.xline.out"


def tap_direction(tap):
    """The edge of a tap's stage that follows the reference's rising edge.

    Every stage inverts, and the master DLL's replica stage lies between the reference and the line, so stage tap
    is tap + 1 inversions behind the reference, and the last stage nine.
    """
    return "rise" if tap % 2 else "fall"


def tap_clock(tap):
    """The gate flop's clock: the tap's buffer output inside the master line, and the kit cell that drives the clock.

    The tap buffer inverts the stage's edge (tap_direction), so an even tap's buffer output, and the last stage's,
    rises on the reference's rising edge and takes a clock buffer, while an odd tap's takes a clock inverter. The
    last stage's edge is one locked period behind the line's input, so it serves as tap 0 of the next cycle.
    The flop then takes the edge that the reference's rising edge starts, as the gate retimer expects. Counting
    the stages from the line's input instead clocked the flop half a period early, and at ff tap 3 then took the
    retimer's launch 17 ps before its clock edge (lane design notes).
    """
    if not 0 <= tap < 8:
        raise BenchError(f"gate tap {tap} is not a master-line tap")
    cell = "sky130_fd_sc_hd__clkinv_1" if tap % 2 else "sky130_fd_sc_hd__clkbuf_1"
    return f"xdll.xline.tb{tap if tap else 8}", cell


def stimulus(setup, codes, data, starts):
    """Sources and register codes of one lane run, for stimulus.sp in the run folder."""
    vdd = setup["vdd"]
    vddq = setup["vddq"]
    strobe_true, strobe_complement = strobe_changes(starts)
    library = os.environ.get("PDK_ROOT")
    if not library or not (pathlib.Path(library) / CELL_LIBRARY).is_file():
        raise BenchError(f"the kit's standard cell netlist {CELL_LIBRARY} is not under PDK_ROOT ({library})")
    lines = ["* Lane stimulus, written by lane/bench.py", "",
             "* Kit standard cells of the gate enable flop",
             f".include {pathlib.Path(library) / CELL_LIBRARY}", ""]

    # DRAM drivers on vddq
    lines.append("* DRAM bench sources")
    for node, name in (("dq0", "aggressor_low"), ("dq1", "victim"), ("dq2", "aggressor_high")):
        lines.append(f"V{node} {node}_source 0 {level_source(data_changes(starts, data[name]), vddq)}")
    lines.append(f"Vdqs_t dqs_t_source 0 {level_source(strobe_true, vddq)}")
    lines.append(f"Vdqs_c dqs_c_source 0 {level_source(strobe_complement, vddq)}")

    # Clock the gate flop from the trained tap
    node, cell = tap_clock(codes["gate_tap"])
    lines += ["", "* Gate flop's clock from the trained master-line tap",
              f"Xgate_clock {node} 0 0 vdd_strobe vdd_strobe gate_clock {cell}"]

    # Static register outputs, and the DLL code that the DAC holds until the loop's own output takes over
    lines += ["", "* Register codes"]
    levels = code_nodes(codes["lock"], 6, f"{vdd}").split()
    lines.append(".param " + " ".join(f"dll_preset{bit}={level}" for bit, level in zip(reversed(range(6)), levels)))
    levels = code_nodes(codes["slave"], 6, f"{vdd}").split()
    lines.append(".param " + " ".join(f"slave_preset{bit}={level}" for bit, level in zip(reversed(range(6)), levels)))
    for name, width in (("tap", 3), ("vref", 6), ("trimr", 6), ("trimf", 6), ("deskew", 5), ("phaser", 3),
                        ("phasef", 3), ("startr", 2), ("startf", 2)):
        key = {"trimr": "trim_r", "trimf": "trim_f", "phaser": "phase_r", "phasef": "phase_f",
               "startr": "start_r", "startf": "start_f"}.get(name, name)
        levels = code_nodes(codes[key], width, "{vdd}").split()
        for bit, level in zip(reversed(range(width)), levels):
            lines.append(f"V{name}{bit} {name}{bit} 0 {level}")
    return "\n".join(lines) + "\n"


def analysis(stop, probes):
    """The transient and the probes written to lane.dat, for analysis.sp in the run folder.

    The lane runs on ngspice's default solver. KLU took about half the CPU time, but its operating point
    failed at ff, and its transient stopped on a too small time step at a strobe pad's ESD diode at ss, ff and tt
    as its options changed (lane design notes).
    """
    saves = " ".join(dict.fromkeys(re.findall(r"[vi]\([^)]*\)", " ".join(probes.values()))))
    lets = "\n".join(f"let {name} = {expression}" for name, expression in probes.items())
    return f"""* Lane analysis, written by lane/bench.py
.control
set num_threads=1
save {saves}
* Keep the analog truncation tolerance, which XSPICE lowers from 7 to 1 in a deck with A devices
set xtrtol=7
* Find the operating point by gmin stepping, then source stepping, then a pseudo-transient of 10 us in 10 ns
* steps. Skip plain Newton iteration, which converged at tt on nodes of the detector's trim divider at 4e14 V.
* Run the pseudo-transient long enough for the slave bias's 61 pF to settle from any start, since one of 10 ns
* left the ff slave bias at 0.43 V against 0.92 V and its lines dead through the first read.
optran 0 1 1 10n 10u 0
* Limit the step to 10 ps, because 25 ps steps moved single slicer clock edges by up to 16.6 ps against 5 ps
* steps on the starved lines' slow edges, and 10 ps steps by at most 2.3 ps.
tran 10p {stop:.6e} 0 10p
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
    "reference": "v(reference)",
    "gate_tap": "v(gate_clock)",
    "gate_launch": "v(gate_launch)",
    "gate_enable": "v(gate_enable)",
    "idle": "v(idle)",
    "reset": "v(reset)",
    "strobe_rx": "v(xstrobe.strobe_rx)",
    "strobe_gated": "v(xstrobe.strobe_gated)",
    "strobe_shifted": "v(xstrobe.strobe_shifted)",
    "spine": "v(spine)",
    "strobe_late": "v(xdq.strobe_late)",
    "deskew_n1": "v(xdq.xdeskew.n1)", "deskew_n4": "v(xdq.xdeskew.n4)", "deskew_n7": "v(xdq.xdeskew.n7)",
    "vbn": "v(vbn)", "vbp": "v(vbp)", "slave_vbn": "v(slave_vbn)", "slave_vbp": "v(slave_vbp)",
    "clkr": "v(xdq.clkr)",
    "clkf": "v(xdq.clkf)",
    "qr0": "v(qr0)", "qr1": "v(qr1)", "qr2": "v(qr2)", "qr3": "v(qr3)", "clkr200": "v(clkr200)",
    "qf0": "v(qf0)", "qf1": "v(qf1)", "qf2": "v(qf2)", "qf3": "v(qf3)", "clkf200": "v(clkf200)",
    "taker": "v(xdq.xdemux_r.take)", "takef": "v(xdq.xdemux_f.take)",
    "early": "v(early)", "decided": "v(decided)",
    "dll5": "v(dll5)", "dll4": "v(dll4)", "dll3": "v(dll3)", "dll2": "v(dll2)", "dll1": "v(dll1)", "dll0": "v(dll0)",
    "current_dq": "-i(vdq)",
    "current_dq_clock": "-i(vdq_clock)",
    "current_strobe": "-i(vstrobe)",
}


def build_loop(folder, codes, edges):
    """Compile the DLL loop and gate logic for d_cosim into folder at the trained codes and the reads' edges.

    d_cosim itself runs on without its file.
    """
    if len(edges) != 4:
        raise BenchError(f"the lane's gate logic takes four reads, not {len(edges)}")
    settings = {"PRESET": codes["lock"], "GATE_REF_CYCLES": codes["gate_ref_cycles"], "GATE_TAP": codes["gate_tap"],
                "GATE_LENGTH": codes["gate_length"]}
    settings.update({f"READ{index}": edge for index, edge in enumerate(edges)})
    command = ["iverilog", "-g2012", "-s", "lane_dll", *[f"-Plane_dll.{name}={value}" for name, value in settings.items()],
               "-o", "lane_dll", str(ROOT / "bench" / "lane_dll.sv"), str(ROOT / "rtl" / "dll_loop.sv"),
               str(ROOT / "rtl" / "gate_retimer.sv")]
    try:
        built = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError("iverilog is not installed") from None
    (folder / "lane_dll.log").write_text(built.stdout + built.stderr)
    if built.returncode != 0 or not (folder / "lane_dll").is_file():
        raise BenchError(f"iverilog could not build the DLL loop (code {built.returncode}); see lane_dll.log")


def transient(setup, folder, stop, probes):
    """Run the lane deck in folder."""
    (folder / "analysis.sp").write_text(analysis(stop, probes))
    return run_spice(deck(setup, "lane"), folder, "lane")


def run_lane(setup, codes, plan, name):
    """Simulate the lane's reads at the trained codes and return the sent data and the waveforms."""
    edges, starts = plan
    data = read_data(len(starts))
    stop = release_time(starts[-1]) + TAIL
    folder = setup["folder"] / name
    folder.mkdir(parents=True, exist_ok=True)
    build_loop(folder, codes, edges)
    (folder / "stimulus.sp").write_text(stimulus(setup, codes, data, starts))
    probes = dict(PROBES, tap_stage=f"v({tap_stage(codes['gate_tap'])})")

    # Run the transient and count its CPU time
    before = cpu_seconds()
    transient(setup, folder, stop, probes)
    say(f"the lane transient of {stop * 1e9:.1f} ns took {cpu_seconds() - before:.0f} CPU s")
    waves = waveform.read_wrdata(folder / "lane.dat", list(probes))
    return data, waves


def edges_between(waves, node, level, direction, start, stop):
    """Crossings of one node inside a window, none being an empty list."""
    try:
        found = waveform.crossings(waves["time"], waves[node], level, direction)
    except ValueError:
        return numpy.array([])
    return found[(found >= start) & (found < stop)]


def strobe_stages(waves, vdd, starts):
    """Delay of each stage of the strobe path, pad to slicer clock, on the steady edges inside each read.

    The last STEADY_EDGES rising edges of each read, all inside its second burst, are paired stage by stage from
    the read's end, because the first pulses after static low can be narrowed away inside the path. The first edges
    are judged by the sampling error on every edge.
    """
    nodes = [("pad", "dqs_pad", 0.0), ("receiver", "strobe_rx", vdd / 2), ("gate", "strobe_gated", vdd / 2),
             ("slave", "strobe_shifted", vdd / 2), ("spine", "spine", vdd / 2), ("deskew", "strobe_late", vdd / 2),
             ("driver", "clkr", vdd / 2)]
    delays = {label: [] for label, _, _ in nodes[1:]}
    for read, start in enumerate(starts):
        edges = {}
        for label, node, level in nodes:
            # Leave out the pad's undriven spans, where its differential voltage rests at 0 V
            window = (start + 1e-9, release_time(start) - 1e-9) if label == "pad" else \
                (start, start + READ_SPACING_WORDS[0] * WORD)
            found = edges_between(waves, node, level, "rise", *window)
            if len(found) < STEADY_EDGES:
                raise BenchError(f"fewer than {STEADY_EDGES} strobe edges of read {read} reached {node}")
            edges[label] = found[-STEADY_EDGES:]
        for (before, _, _), (label, node, _) in zip(nodes, nodes[1:]):
            stage = edges[label] - edges[before]
            if stage.min() <= 0 or stage.max() - stage.min() > 50e-12:
                raise BenchError(f"the steady strobe edges of read {read} at {node} do not follow those before it "
                                 "by one steady delay")
            delays[label] += list(stage)
    found = {label: float(numpy.median(values)) for label, values in delays.items()}
    found["total"] = sum(found.values())
    return found


def clock_skew(waves, vdd):
    """Time from a rising-slicer clock edge to the next falling-slicer clock edge, less one unit interval."""
    edges = [waveform.crossings(waves["time"], waves[node], vdd / 2, "rise") for node in ("clkr", "clkf")]
    return timing.edge_spacing(*[found[found > SETTLE] for found in edges]) - UI


def sent_grid(starts, victim):
    """The victim's level in every UI from the first read's bit 0 to the last read's last bit, low between reads.

    Returns the grid's start and its bits, and the grid index of each read's bit 0.
    """
    grid_start = starts[0] + (STATIC_UI + PREAMBLE_UI) * UI
    offsets = [round((start - starts[0]) / UI) for start in starts]
    grid = numpy.zeros(offsets[-1] + READ_BITS, dtype=int)
    for offset, sent in zip(offsets, victim):
        grid[offset:offset + READ_BITS] = sent
    return grid_start, grid, offsets


def eye_alignment(waves, grid_start, grid):
    """Find where the grid's bit 0 starts at the preamp output and fold both half-rate eyes."""
    time = waves["time"]
    diff = waves["outp"] - waves["outn"]
    keep = time > SETTLE
    time, diff = time[keep], diff[keep]
    crossings = waveform.crossings(time, diff, 0.0, "both")
    crossings = crossings[crossings > grid_start]
    if len(crossings) < 16:
        raise BenchError("the preamp output shows fewer than 16 data crossings")
    angles = 2 * math.pi * ((crossings - grid_start) % UI) / UI
    phase = (math.atan2(numpy.sin(angles).mean(), numpy.cos(angles).mean()) % (2 * math.pi)) * UI / (2 * math.pi)
    best = None
    for shift in range(0, 6):
        first = grid_start + phase + shift * UI
        try:
            eyes = [eye.fold_eye(time, diff, UI, first, grid, parity) for parity in (0, 1)]
        except ValueError:
            continue
        height = min(result["height"] for result in eyes)
        if best is None or height > best[0]:
            best = (height, first, eyes)
    if best is None:
        raise BenchError("no alignment of the sent bits opens an eye at the preamp output")
    return best[1], best[2]


def sampling(waves, first, eyes, apertures, vdd, offsets):
    """Sampling error of every slicer clock edge against the eye centre of the bit it samples, from each read's
    bit 0 to its last bit.

    Each slicer samples the bits of one parity, found as the assignment whose worst edge lies nearest the eye
    centres. apertures holds each slicer's own aperture by its clock's name. Returns, for each slicer, its parity, and the read, bit and edge error of each bit it samples.
    """
    clocks = {}
    for slicer in ("clkr", "clkf"):
        found = waveform.crossings(waves["time"], waves[slicer], vdd / 2, "rise")
        clocks[slicer] = found[found > SETTLE]
    candidates = []
    for rising_parity in (0, 1):
        result = {}
        try:
            for slicer, parity in (("clkr", rising_parity), ("clkf", 1 - rising_parity)):
                bits_sampled = [(read, bit) for read in range(len(offsets)) for bit in range(parity, READ_BITS, 2)]
                centres = numpy.array([first + (offsets[read] + bit) * UI + eyes[parity]["centre"]
                                       for read, bit in bits_sampled])
                errors = timing.edge_errors(clocks[slicer], apertures[slicer], centres, UI / 2)
                result[slicer] = {"parity": parity, "bits": bits_sampled, "errors": errors}
        except ValueError as failure:
            say(f"the rising slicer on parity {rising_parity} leaves a bit unsampled: {failure}")
            continue
        worst = abs(timing.worst_error(numpy.concatenate([found["errors"] for found in result.values()])))
        candidates.append((worst, rising_parity, result))
    if not candidates:
        raise BenchError("a bit of some read has no slicer clock edge within half a UI of its eye centre")
    return min(candidates, key=lambda candidate: candidate[0])[2]


def eye_centre_gaps(lane_centres, trained, flight):
    """Each slicer's eye centre in the lane less the model's, both from the start of the driver's bit.

    lane_centres holds the lane's centre of each slicer's eye by label, "rising" and "falling", in seconds. The
    model's training top prints each slicer's centre from the bit's start at the pad, so the strobe's flight,
    flight, is added to it. A positive gap puts the lane's eye later, which makes the lane sample earlier.
    """
    gaps = {}
    for label, key in (("rising", "eye_centre_rise_dq1_ps"), ("falling", "eye_centre_fall_dq1_ps")):
        if label not in lane_centres or key not in trained:
            raise BenchError(f"no {label} eye centre from the lane or no {key} from the model")
        model = trained[key] * 1e-12 + flight
        if not (math.isfinite(lane_centres[label]) and math.isfinite(model)):
            raise BenchError(f"the {label} eye centre is not a finite time")
        gaps[label] = lane_centres[label] - model
    return gaps


def read_words(waves, side, vdd, starts):
    """Words that one demux4 loaded in each read, as (load time, [q0, q1, q2, q3]).

    A word is read from q 100 ps after its word latch shuts, which the latch's enable marks. The first four loads
    of a read are its two bursts, and fewer than four fail the bench.
    """
    time = waves["time"]
    shut = vdd - waves[f"take{side}"]
    loads = waveform.crossings(time, shut, vdd / 2, "rise") if numpy.max(shut) > vdd / 2 else numpy.array([])
    captured = bits.sample_words(time, [waves[f"q{side}{index}"] for index in range(4)], shut, vdd, 100e-12)
    loads = loads[loads + 100e-12 <= time[-1]]
    if len(captured) != len(loads):
        raise BenchError(f"demux4 {side} gave {len(captured)} words for {len(loads)} loads")
    per_read = []
    for read, start in enumerate(starts):
        stop = starts[read + 1] if read + 1 < len(starts) else time[-1]
        words = [(load, word) for load, word in zip(loads, captured) if start <= load < stop]
        if len(words) < 2 * BURSTS_PER_READ:
            raise BenchError(f"demux4 {side} loaded {len(words)} words in read {read}, "
                             f"{2 * BURSTS_PER_READ} are needed for its {BURSTS_PER_READ} bursts")
        if len(words) > 2 * BURSTS_PER_READ:
            say(f"demux4 {side} loaded {len(words)} words in read {read}; the first "
                f"{2 * BURSTS_PER_READ} are compared")
        per_read.append(words[:2 * BURSTS_PER_READ])
    return per_read


def received(waves, vdd, starts):
    """Each read's received bits in time order, from both demultiplexers' words."""
    rising = read_words(waves, "r", vdd, starts)
    falling = read_words(waves, "f", vdd, starts)
    reads = []
    for read, (rising_words, falling_words) in enumerate(zip(rising, falling)):
        placed = [bit for _, bit in stream.place_words(rising_words, falling_words, PERIOD)]
        if len(placed) != READ_BITS:
            raise BenchError(f"read {read} gave {len(placed)} bits in order, not {READ_BITS}")
        reads.append(placed)
    return reads


def gate_timing(waves, vdd, starts, tap):
    """Gate enable against the strobe at the gate's input, and the enable's delay behind its tap's stage.

    Returns the least time from the enable's rise to the first strobe edge at the gate's input, the least time from
    the last strobe edge there to the enable's fall, the least time from that edge to the demultiplexers' reset,
    and the median delay of the enable's rise behind the master-line stage whose tap clocks it, all over the reads.
    That delay holds the tap buffer, the clock inverter and the flop, which the model takes as gate_enable_delay.
    """
    time = waves["time"]
    lead, lag, reset_lag, delays = [], [], [], []
    for read, start in enumerate(starts):
        stop = start + READ_SPACING_WORDS[0] * WORD
        # Count no opening before SETTLE, since the gate flop has no reset and may power up set until its first clock.
        opens = edges_between(waves, "gate_enable", vdd / 2, "rise", max(start - WORD, SETTLE), stop)
        closes = edges_between(waves, "gate_enable", vdd / 2, "fall", start, stop)
        resets = edges_between(waves, "reset", vdd / 2, "rise", start, stop)
        strobe = edges_between(waves, "strobe_rx", vdd / 2, "both", start, stop)
        if len(opens) != 1 or len(closes) != 1 or len(strobe) < 2:
            raise BenchError(f"read {read} has {len(opens)} gate openings, {len(closes)} closings and "
                             f"{len(strobe)} strobe edges at the gate's input")
        lead.append(strobe[0] - opens[0])
        lag.append(closes[0] - strobe[-1])
        if len(resets):
            reset_lag.append(resets[0] - strobe[-1])

        # Time the enable behind the edge of the tap's stage before it
        taps = edges_between(waves, "tap_stage", vdd / 2, tap_direction(tap), opens[0] - PERIOD, opens[0])
        if len(taps) == 0:
            raise BenchError(f"no tap clock edge precedes the gate enable of read {read}")
        delays.append(opens[0] - taps[-1])
    if not reset_lag:
        raise BenchError("the demultiplexers were never reset after a read")
    return min(lead), min(lag), min(reset_lag), float(numpy.median(delays))


def lane():
    setup = corner()
    say(f"corner {setup['name']}, vdd {setup['vdd']} V, vddq {setup['vddq']} V")

    # Train the logic on the model, from block runs at this corner
    trained = training.train(setup)
    parameters = training.read_parameters(setup["folder"] / "model_parameters.txt")
    # Preset the master at the model's lock code, the upper code of its dither, which the slave code holds.
    # The loop's own code when training ends is either code of the dither, and the lane's record holds one
    # update of the loop, 60 ns after its load, so from the lower code it may never reach the lane's flip.
    codes = {"dll": int(trained["dll_code"]), "slave": int(trained["slave_code"]), "lock": int(trained["slave_code"]),
             "tap": int(trained["coarse_tap"]),
             "gate_ref_cycles": int(trained["gate_ref_cycles"]), "gate_tap": int(trained["gate_tap"]),
             "gate_length": int(trained["gate_length_cycles"]) + (BURSTS_PER_READ - 1) * BURST_BITS // 2}
    for name, key in (("vref", "vref_code"), ("deskew", "deskew_code"), ("trim_r", "trim_rise"),
                      ("trim_f", "trim_fall"), ("phase_r", "phase_rise"), ("phase_f", "phase_fall"),
                      ("start_r", "start_rise"), ("start_f", "start_fall")):
        codes[name] = int(trained[f"{key}_dq{VICTIM}"])
    gate = {"word_delay": int(trained["gate_word_delay"]), "read_latency": trained["read_latency_ps"] * 1e-12}
    apertures = {"clkr": parameters["slicer_aperture"], "clkf": parameters["slicer_aperture_fall"]}
    say("codes from the logic on the model: " + ", ".join(f"{name} {value}" for name, value in codes.items())
        + f", gate word delay {gate['word_delay']}")
    say(f"the gate stays open {BURSTS_PER_READ - 1} burst longer than trained, for the reads' seamless bursts")
    for name in ("time_us", "margin_model_ps", "margin_1e12_ui"):
        print(f"{name} = {trained[name]:g}")

    # Run the lane's reads at those codes
    plan = read_plan(gate, 4)
    edges, starts = plan
    say("reads at word clock edges " + ", ".join(str(edge) for edge in edges) + ", static low from "
        + ", ".join(f"{start * 1e9:.2f}" for start in starts) + " ns")
    data, waves = run_lane(setup, codes, plan, "prbs")
    stages = strobe_stages(waves, setup["vdd"], starts)
    grid_start, grid, offsets = sent_grid(starts, data["victim"])
    first, eyes = eye_alignment(waves, grid_start, grid)
    worse_eye = eye.worse(eyes)

    # Judge every slicer clock edge from each read's first bit to its last
    slicers = sampling(waves, first, eyes, apertures, setup["vdd"], offsets)
    every = numpy.concatenate([found["errors"] for found in slicers.values()])
    worst = timing.worst_error(every)
    margin = min(timing.sampling_margin(float(numpy.mean(found["errors"])), eyes[found["parity"]]["edges"], UI)
                 for found in slicers.values())
    if margin <= 0:
        raise BenchError(f"a slicer samples outside its eye on the mean (margin {margin * 1e12:.1f} ps)")
    first_edges = {}
    for found in slicers.values():
        for (read, bit), error in zip(found["bits"], found["errors"]):
            if bit % BURST_BITS < 4:
                first_edges.setdefault((read, bit // BURST_BITS), []).append(error)
    first_worst = {burst: timing.worst_error(errors) for burst, errors in sorted(first_edges.items())}
    say("worst of the first four edges of each burst (read, burst): " + ", ".join(
        f"({read}, {burst}) {error * 1e12:+.1f} ps" for (read, burst), error in first_worst.items()))

    # Compare every bit of every burst with those sent, in order
    reads = received(waves, setup["vdd"], starts)
    errors_count = 0
    for read, (got, sent) in enumerate(zip(reads, data["victim"])):
        wrong = sum(int(a != b) for a, b in zip(got, sent))
        if wrong:
            say(f"read {read}: {wrong} of {len(sent)} bits differ, received {''.join(map(str, got))} "
                f"against {''.join(map(str, sent))}")
        errors_count += wrong
    compared = sum(len(got) for got in reads)

    # Read the loop around the transistor master
    share, decisions = loop.early_share(waves["time"], waves["early"], waves["decided"], setup["vdd"], SETTLE)
    read = loop.codes(waves["time"], [waves[f"dll{bit}"] for bit in reversed(range(6))], setup["vdd"], SETTLE,
                      PERIOD)
    offset, changes = loop.code_offset(read, codes["lock"])

    # Label each slicer edge with the DLL code in force
    for found in slicers.values():
        found["codes"] = []
        for read_index, bit in found["bits"]:
            moment = first + (offsets[read_index] + bit) * UI
            found["codes"].append(int(read[min(int((moment - SETTLE) / PERIOD), len(read) - 1)]))

    # Energy over the reads' data, per bit sent
    # Each read's data window is moved by the strobe path's delay, where the slices draw the data's charge.
    charge_bits = 0
    per_bit = 0.0
    for start in starts:
        window_start = start + (STATIC_UI + PREAMBLE_UI) * UI + stages["total"]
        window_stop = window_start + READ_BITS * UI
        for current, share_of in (("current_dq", 1), ("current_dq_clock", 1), ("current_strobe", 8)):
            per_bit += energy.energy_per_bit(waves["time"], waves[current], setup["vdd"], window_start, window_stop,
                                             READ_BITS) * READ_BITS / share_of
        charge_bits += READ_BITS
    per_bit /= charge_bits

    # Gate placement against the strobe
    lead, lag, reset_lag, enable_delay = gate_timing(waves, setup["vdd"], starts, codes["gate_tap"])

    # Print the lane's figures
    for name, value in codes.items():
        print(f"{name}_code = {value}")
    print(f"gate_word_delay = {gate['word_delay']}")
    print(f"bursts = {len(reads) * BURSTS_PER_READ}")
    print(f"bit_errors = {errors_count}")
    print(f"bits_compared = {compared}")
    print(f"eye_height_mv = {worse_eye['height'] * 1e3:.1f}")
    print(f"eye_width_ui = {worse_eye['width_ui']:.3f}")
    print(f"sampling_error_ps = {worst * 1e12:.1f}")
    print(f"sampling_error_mean_ps = {numpy.mean(every) * 1e12:.1f}")
    print(f"sampling_error_first4_ps = {timing.worst_error(list(first_worst.values())) * 1e12:.1f}")
    for slicer, label in (("clkr", "rising"), ("clkf", "falling")):
        found = slicers[slicer]
        print(f"sampling_error_{label}_ps = {timing.worst_error(found['errors']) * 1e12:.1f}")
        print(f"sampling_error_{label}_mean_ps = {numpy.mean(found['errors']) * 1e12:.1f}")
        for code, value in timing.worst_by_label(found["errors"], found["codes"]).items():
            print(f"sampling_error_{label}_code{code}_ps = {value * 1e12:.1f}")
    print(f"aperture_rising_ps = {apertures['clkr'] * 1e12:.1f}")
    print(f"aperture_falling_ps = {apertures['clkf'] * 1e12:.1f}")

    # Compare each slicer's earliest and latest edge with the model's on the same codes
    against_model = {}
    for slicer, label, key in (("clkr", "rising", "sampling_model_rise"), ("clkf", "falling", "sampling_model_fall")):
        early, late = timing.extreme_gaps(slicers[slicer]["errors"], trained[f"{key}_earliest_ps"] * 1e-12,
                                          trained[f"{key}_latest_ps"] * 1e-12)
        against_model[label] = timing.worst_error([early, late])
        print(f"sampling_model_{label}_ps = {trained[f'{key}_ps']:.1f}")
        print(f"sampling_model_{label}_earliest_ps = {trained[f'{key}_earliest_ps']:.1f}")
        print(f"sampling_model_{label}_latest_ps = {trained[f'{key}_latest_ps']:.1f}")
        print(f"sampling_model_error_{label}_earliest_ps = {early * 1e12:.1f}")
        print(f"sampling_model_error_{label}_latest_ps = {late * 1e12:.1f}")
        print(f"sampling_model_error_{label}_ps = {against_model[label] * 1e12:.1f}")
    print(f"sampling_model_error_ps = {timing.worst_error(list(against_model.values())) * 1e12:.1f}")

    # Split off the eye centre's share of each slicer's gap
    centres = {label: first - grid_start + eyes[slicers[slicer]["parity"]]["centre"]
               for slicer, label in (("clkr", "rising"), ("clkf", "falling"))}
    for label, gap in eye_centre_gaps(centres, trained, parameters["channel_dqs_delay"]).items():
        print(f"eye_centre_model_error_{label}_ps = {gap * 1e12:.1f}")
    print(f"margin_lane_ps = {margin * 1e12:.1f}")
    print(f"margin_model_error_pct = {abs(trained['margin_model_ps'] * 1e-12 - margin) / margin * 100:.1f}")
    print(f"pd_early_share = {share:.3f}")
    print(f"pd_decisions = {decisions}")
    print(f"dll_code_offset_lsb = {offset}")
    print(f"dll_code_changes = {changes}")
    print(f"energy_pj_per_bit = {per_bit * 1e12:.3f}")
    print(f"gate_open_lead_ps = {lead * 1e12:.1f}")
    print(f"gate_close_lag_ps = {lag * 1e12:.1f}")
    print(f"demux_reset_lag_ps = {reset_lag * 1e12:.1f}")
    print(f"gate_enable_delay_ps = {enable_delay * 1e12:.1f}")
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
