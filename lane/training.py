"""Training bench"""

import math
import os
import pathlib
import re
import resource
import subprocess
import sys

import numpy

from lane import timing, waveform
from lane.simulation import PERIOD, ROOT, UI, BenchError, block_bench, corner

CHANNEL_STEP = 10e-12
CHANNEL_POINTS = 600
CHANNEL_START = 1.0e-9
CHANNEL_PADS = {"victim": "v(dq1_far)", "lower": "v(lower_dq1_far)", "upper": "v(upper_dq1_far)"}
DQS_PULSES = 4
STROBE_NODES = ["v(dqs_t)", "v(dqs_c)", "v(xstrobe.strobe_rx)", "v(xstrobe.strobe_gated)", "v(xstrobe.strobe_shifted)",
                "v(spine)"]
CHANNEL_NODES = ["v(dq1_far)", "v(lower_dq1_far)", "v(upper_dq1_far)", "v(dqs_t_far)", "v(dqs_c_far)", "v(strobe_rx)",
                 "v(victim_outp)", "v(victim_outn)", "v(victim_vref)"]
PATH_STAGES = [("gate", "v(xstrobe.strobe_rx)", "v(xstrobe.strobe_gated)"),
               ("slave", "v(xstrobe.strobe_gated)", "v(xstrobe.strobe_shifted)"),
               ("spine", "v(xstrobe.strobe_shifted)", "v(spine)"),
               ("deskew", "v(spine)", "v(xdq.strobe_late)")]
PATH_NODES = ["v(dqs_t_source)", "v(dqs_c_source)", "v(dqs_t)", "v(dqs_c)", "v(xstrobe.strobe_rx)", "v(xstrobe.strobe_gated)",
              "v(xstrobe.strobe_shifted)", "v(spine)", "v(xdq.strobe_late)", "v(xdq.clkr)", "v(xdq.clkf)"]
PATH_TAP = 1
PATH_DESKEW = 16
PATH_PHASE = 4
PATH_PULSES = 8
PATH_FIRST_RISE = 3.0e-9  # the path deck's first rising driver edge after its static low
DQS_START = 2.0e-9
HOT_LIMIT = 105.0
COLD_LIMIT = -40.0
SLAVE_TAPS = 8
DESKEW_CODES = 32
DLL_CODES = 64
PHASE_CODES = 8
DESKEW_SAMPLED = (0, 16, 31)
APERTURE_STROBE_EDGE = 200e-12  # the aperture deck's first strobe edge at half the supply
SETTLE_STEP = 8
LINE_AGREEMENT = 10e-12
BLOCK_CPU_BUDGET = 180.0
MODEL_SOURCES = ("rtl", "model")
TESTBENCH = ("tb/levar_harness.sv", "tb/training_tb.sv")
TOP = "training_tb"
RESULT = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(0x[0-9a-fA-F]+|[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")
SIMULATOR_FAILURE = re.compile(r"^\s*(ERROR|FATAL|error)\b|\$fatal|assertion.*fail", re.IGNORECASE)


def say(text):
    print(f"training: {text}", flush=True)


def cpu_seconds():
    """CPU time of every finished child process so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# Measurements

def table(found, prefix, count, scale):
    """Collect prefix_0 .. prefix_{count-1} from printed figures as one list, scaled to SI units."""
    missing = [index for index in range(count) if f"{prefix}_{index}" not in found]
    if missing:
        raise BenchError(f"no {prefix}_{missing[0]} among the printed figures")
    values = [found[f"{prefix}_{index}"] for index in range(count)]
    if not all(math.isfinite(value) for value in values):
        raise BenchError(f"{prefix} holds a value that is not a number")
    return [value * scale for value in values]


def master_delays(delays_ps):
    """Master delays per code in seconds, -1 for a stalled code; fails on a table the loop could not use."""
    delays = []
    for code, value in enumerate(delays_ps):
        if value == -1:
            delays.append(-1.0)
        elif value > 0:
            delays.append(value * 1e-12)
        else:
            raise BenchError(f"master delay at code {code} is {value} ps, neither a delay nor the stall mark -1")
    live = [code for code, value in enumerate(delays) if value > 0]
    if not live:
        raise BenchError("the master line stalls at every code")
    if live != list(range(live[0], DLL_CODES)):
        raise BenchError(f"the master line stalls at code {[c for c in range(live[0], DLL_CODES) if c not in live][0]}, "
                         "above a code where it toggles")
    for code in live[1:]:
        if delays[code] >= delays[code - 1]:
            raise BenchError(f"the master delay rises from code {code - 1} to code {code}, "
                             "against the DAC's direction")

        # Refuse a step of a quarter period, which only an edge paired with the wrong period gives
        if delays[code - 1] - delays[code] > PERIOD / 4:
            raise BenchError(f"the master delay falls by {(delays[code - 1] - delays[code]) * 1e12:.0f} ps "
                             f"from code {code - 1} to code {code}")
    return delays


def deskew_delays(delays):
    """Deskew delays per code, which must pass an edge at every code and grow in steps under a quarter period."""
    for code, delay in enumerate(delays):
        if delay <= 0:
            raise BenchError(f"the deskew line passed no edge at code {code}")
    for code in range(1, len(delays)):
        step = delays[code] - delays[code - 1]
        if not 0 < step < PERIOD / 4:
            raise BenchError(f"the deskew delay moves by {step * 1e12:.0f} ps from code {code - 1} to code {code}")
    return delays


def duty_changes(rise_delays, fall_delays, line):
    """Falling-edge delay less rising-edge delay per code, which is the change of a strobe's high time."""
    if len(rise_delays) != len(fall_delays):
        raise BenchError(f"the {line} gives {len(rise_delays)} rising and {len(fall_delays)} falling delays")
    changes = []
    for code, (rise, fall) in enumerate(zip(rise_delays, fall_delays)):
        if fall <= 0:
            raise BenchError(f"the {line} passed no falling edge at code {code}")

        # Refuse a change of a quarter period, which only an edge paired with the wrong period gives
        if abs(fall - rise) >= PERIOD / 4:
            raise BenchError(f"the {line}'s high time changes by {(fall - rise) * 1e12:.0f} ps at code {code}")
        changes.append(fall - rise)
    return changes


def lock_code(delays, target):
    """Toggling code whose master delay is nearest the target."""
    live = [(abs(delay - target), code) for code, delay in enumerate(delays) if delay > 0]
    if not live:
        raise BenchError("no master code toggles")
    return min(live)[1]


def flip_aperture(delays, flip_code):
    """Model aperture that puts the detector's flip halfway between flip_code - 1 (late) and flip_code (early)."""
    if not math.isfinite(flip_code) or flip_code != int(flip_code) or not 1 <= flip_code < len(delays):
        raise BenchError(f"detector flip code {flip_code} is not a code above 0")
    flip_code = int(flip_code)
    late, early = delays[flip_code - 1], delays[flip_code]
    if late <= 0 or early <= 0:
        raise BenchError(f"the master line stalls next to the detector's flip at code {flip_code}")
    if late <= early:
        raise BenchError(f"the master delay does not fall from code {flip_code - 1} to the flip code {flip_code}")
    return PERIOD - (late + early) / 2


def slave_fit(tap_delays, master_stage):
    """Fit tap c's delay as mux + (c + 1) * ratio * master_stage; return (ratio, mux) in seconds."""
    delays = numpy.asarray(tap_delays, dtype=float)
    if delays.ndim != 1 or delays.size < 2 or not numpy.all(numpy.isfinite(delays)):
        raise BenchError("the slave fit needs at least two finite tap delays")
    if not math.isfinite(master_stage) or master_stage <= 0:
        raise BenchError(f"master stage delay {master_stage} is not a positive time")
    stages = numpy.arange(1, delays.size + 1, dtype=float)
    slope, intercept = numpy.polyfit(stages, delays, 1)
    if slope <= 0:
        raise BenchError("the slave taps do not grow later with the tap code")
    return float(slope / master_stage), float(intercept)


def far_end(temperature):
    """The end of the operating range farther from temperature, hot on a tie.

    The untracked delay is far from linear in temperature: at ss and 1.71 V it moved -0.02 ps/K from -40 to -20 C
    and 0.42 ps/K from 85 to 105 C. The model's one slope is therefore the chord to the end of the range that a lane
    trained at this temperature can reach furthest.
    """
    if not math.isfinite(temperature) or not COLD_LIMIT <= temperature <= HOT_LIMIT:
        raise BenchError(f"temperature {temperature} C lies outside the operating range {COLD_LIMIT} to {HOT_LIMIT} C")
    if temperature - COLD_LIMIT > HOT_LIMIT - temperature:
        return COLD_LIMIT
    return HOT_LIMIT


def slicer_apertures(rise_ps, fall_ps, resolve):
    """Both slicers' apertures in seconds, each between 0 and the resolve delay, as the model needs."""
    apertures = []
    for edge, value in (("rising", rise_ps), ("falling", fall_ps)):
        if not math.isfinite(value) or not 0 <= value * 1e-12 < resolve:
            raise BenchError(f"the {edge} slicer's aperture {value} ps lies outside 0 to its resolve delay")
        apertures.append(value * 1e-12)
    return tuple(apertures)


def side_codes(delays, lock):
    """The two toggling master codes nearest the lock code, one either side where both exist."""
    live = [code for code, delay in enumerate(delays) if delay > 0 and code != lock]
    below = [code for code in live if code < lock]
    above = [code for code in live if code > lock]
    if below and above:
        return below[-1], above[0]
    nearest = sorted(live, key=lambda code: abs(code - lock))
    if len(nearest) < 2:
        raise BenchError(f"fewer than two toggling master codes lie beside the lock code {lock}")
    return tuple(sorted(nearest[:2]))


def deskew_scale_fit(rise_table, fall_table, lock_delay, measured):
    """Fit how the deskew delays move with the master's delay; return (scale, offset, rms residual).

    measured holds (master delay, code, rising delay, falling delay) on the bias of master codes beside the lock
    code. The model moves each table entry d by (scale x d + offset) x (master / lock_delay - 1), and both edges
    are fitted together. A scale of 1 with no offset is the whole table following the master.
    """
    if not math.isfinite(lock_delay) or lock_delay <= 0:
        raise BenchError(f"lock delay {lock_delay} is not a positive time")
    rows = []
    moves = []
    for master, code, rise, fall in measured:
        if not 0 <= code < len(rise_table) or master <= 0:
            raise BenchError(f"deskew code {code} lies outside the table or master delay {master} is not a time")
        for edge, delay, lock_value in (("rising", rise, rise_table[code]), ("falling", fall, fall_table[code])):
            if not math.isfinite(delay) or delay <= 0:
                raise BenchError(f"the deskew line passed no {edge} edge at code {code} beside the lock code")
            change = master / lock_delay - 1
            rows.append((change * lock_value, change))
            moves.append(delay - lock_value)
    rows = numpy.asarray(rows, dtype=float)
    moves = numpy.asarray(moves, dtype=float)
    if len(set(numpy.round(rows[:, 1], 12))) < 2:
        raise BenchError("the deskew scale needs delays on the bias of two master codes")
    (scale, offset), *_ = numpy.linalg.lstsq(rows, moves, rcond=None)
    if not 0 < scale < 2:
        raise BenchError(f"the deskew delays scale by {scale:.3f} of the master's, outside 0 to 2")
    residual = float(numpy.sqrt(numpy.mean((rows @ numpy.array([scale, offset]) - moves) ** 2)))
    return float(scale), float(offset), residual


def start_edges(waves, vdd, steady_rise, steady_fall):
    """Each slicer clock edge of a read from rest, from the start of its driver edge, less the steady path.

    The path deck sends PATH_PULSES strobe pulses from PATH_FIRST_RISE after a static low, through the lane's
    channel. steady_rise and steady_fall are the model's steady delays from the start of a rising or falling driver
    edge to the rising or falling slicer's clock. Returns one list of extra delays for each clock, edge 0 first.
    """
    time = waves["time"]
    half = vdd / 2
    extra = []
    for shift, clock, steady in ((0.0, "v(xdq.clkr)", steady_rise), (UI, "v(xdq.clkf)", steady_fall)):
        sources = PATH_FIRST_RISE + shift + PERIOD * numpy.arange(PATH_PULSES)
        try:
            clocks = waveform.crossings(time, waves[clock], half, "rise")
        except ValueError:
            clocks = numpy.array([])

        # Refuse a lost or an added pulse, which would pair each clock edge with the wrong driver edge
        if clocks.size != PATH_PULSES:
            raise BenchError(f"{clock} shows {clocks.size} rising edges for the path deck's {PATH_PULSES} strobe "
                             "pulses")
        delays = clocks - sources - steady
        if numpy.max(numpy.abs(delays)) >= PERIOD / 4:
            raise BenchError(f"a strobe edge after static low reaches {clock} {numpy.max(numpy.abs(delays)) * 1e12:.0f} "
                             "ps from the steady path, a pulse paired with the wrong edge")
        extra.append([float(value) for value in delays])
    return extra


def settle_time(time, values, step_time, band):
    """Time from step_time until values last leave a band of +-band around their final value."""
    time, values = waveform.checked_trace(time, values, "settling trace")
    if not math.isfinite(band) or band <= 0:
        raise BenchError(f"settling band {band} is not positive")
    if not time[0] <= step_time < time[-1]:
        raise BenchError("the step lies outside the settling record")
    final = values[-1]
    outside = numpy.flatnonzero((numpy.abs(values - final) > band) & (time >= step_time))
    if outside.size == 0:
        return 0.0
    settled = time[outside[-1] + 1] if outside[-1] + 1 < time.size else time[-1]

    # Refuse a trace that has not stayed in its band for the last quarter of the record
    if settled > time[-1] - (time[-1] - step_time) / 4:
        raise BenchError("the settling record ends before the trace has stayed inside its band")
    return float(settled - step_time)


def pulse_response(time, values, start, step, count):
    """Samples of values at start + i * step for i below count, from a record that holds them all."""
    time, values = waveform.checked_trace(time, values, "pulse record")
    if step <= 0 or count < 2:
        raise BenchError("a pulse response needs a positive step and at least two points")
    stop = start + (count - 1) * step
    if start < time[0] or stop > time[-1]:
        raise BenchError(f"the record from {time[0]:.4g} s to {time[-1]:.4g} s does not hold the pulse "
                         f"from {start:.4g} s to {stop:.4g} s")
    return numpy.interp(start + step * numpy.arange(count), time, values)


def first_after(edges, times):
    """Each time's first edge after it."""
    edges = numpy.asarray(edges, dtype=float)
    found = []
    for moment in times:
        later = edges[edges > moment]
        if later.size == 0:
            raise BenchError(f"no edge follows {moment:.4g} s")
        found.append(later[0])
    return numpy.asarray(found)


def high_time_error(time, reference, output, reference_level, output_level, count=4):
    """Median of output's high time less reference's, over the last count pulses of the output."""
    rises = waveform.crossings(time, output, output_level, "rise")
    falls = waveform.crossings(time, output, output_level, "fall")
    reference_rises = waveform.crossings(time, reference, reference_level, "rise")
    reference_falls = waveform.crossings(time, reference, reference_level, "fall")
    errors = []
    for rise in rises:
        later = falls[falls > rise]
        before = reference_rises[reference_rises < rise]
        if later.size == 0 or before.size == 0:
            continue
        source_rise = before[-1]
        source_falls = reference_falls[reference_falls > source_rise]
        if source_falls.size == 0:
            continue
        errors.append((later[0] - rise) - (source_falls[0] - source_rise))
    if len(errors) < count:
        raise BenchError(f"only {len(errors)} whole pulses pass to compare high times, {count} are needed")
    return float(numpy.median(errors[-count:]))


def stage_delay(time, before, after, level_before, level_after, count=3, edges=("rise", "rise")):
    """Median delay from each of the last count edges of before to the next edge of after, rising by default."""
    starts = waveform.crossings(time, before, level_before, edges[0])
    ends = waveform.crossings(time, after, level_after, edges[1])
    delays = timing.next_edge_delays(starts, ends)
    if len(delays) < count:
        raise BenchError(f"only {len(delays)} edges pass the stage, {count} are needed")
    delays = numpy.asarray(delays[-count:])
    if delays.max() - delays.min() > 20e-12:
        raise BenchError(f"the stage's last {count} delays spread over {(delays.max() - delays.min()) * 1e12:.1f} ps")
    return float(numpy.median(delays))


# Characterisation decks

class Characterisation:
    """Runs the model's decks at one corner and keeps the CPU time that each takes."""

    def __init__(self, setup):
        self.setup = setup
        self.folder = setup["folder"] / "blocks"
        self.cpu = {}

    def run(self, name, wanted, parameters=None):
        self.folder.mkdir(parents=True, exist_ok=True)
        lines = ["* Codes and levels of this run"]
        lines += [f".param {key}={value:.9g}" for key, value in (parameters or {}).items()]
        (self.folder / "model_codes.inc").write_text("\n".join(lines) + "\n")
        before = cpu_seconds()
        found = block_bench(self.setup, name, wanted)
        self.cpu[name] = cpu_seconds() - before
        say(f"{name} took {self.cpu[name]:.1f} CPU s")
        return found

    def waves(self, file_name, names):
        path = self.folder / file_name
        try:
            return waveform.read_wrdata(path, names)
        except ValueError as failure:
            raise BenchError(str(failure)) from None


def bits_of(prefix, code, width=6):
    """Deck parameters prefix5 .. prefix0 for a code, most significant bit first."""
    if not 0 <= code < 2 ** width:
        raise BenchError(f"code {code} does not fit {width} bits")
    return {f"{prefix}{bit}": code >> bit & 1 for bit in reversed(range(width))}


def measure(setup, decks, parameters):
    """Measure every block figure that the model reads into parameters, in SI units, at this corner."""
    vdd, vddq = setup["vdd"], setup["vddq"]
    temperature = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    if not math.isfinite(temperature):
        raise BenchError("SIGNOFF_TEMP is not set to a temperature")
    parameters.update(ui=UI, temperature=temperature, vdd=vdd, vddq=vddq)

    # Vref ladder and preamp
    ladder = decks.run("model_vref", [f"vref_mv_{code}" for code in range(64)])
    parameters["vref_volts"] = table(ladder, "vref_mv", 64, 1e-3)
    frontend = decks.run("model_frontend", ["pad_ratio", "balanced_output_mv", "common_mode_mv", "preamp_gain",
                                            "preamp_pole_hz"])
    if frontend["preamp_gain"] <= 1 or frontend["preamp_pole_hz"] <= 0:
        raise BenchError(f"preamp gain {frontend['preamp_gain']} or pole {frontend['preamp_pole_hz']} Hz is not usable")
    parameters["preamp_gain"] = frontend["preamp_gain"]
    parameters["preamp_pole_hz"] = frontend["preamp_pole_hz"]
    parameters["preamp_offset"] = -frontend["balanced_output_mv"] * 1e-3 / frontend["preamp_gain"]
    common_mode = frontend["common_mode_mv"] * 1e-3
    ratio = frontend["pad_ratio"]
    say(f"preamp gain {frontend['preamp_gain']:.2f}, pole {frontend['preamp_pole_hz'] / 1e9:.2f} GHz, "
        f"output common mode {common_mode * 1e3:.0f} mV")

    # Slicer threshold, trim step and resolve time at the preamp's common mode
    slicer = decks.run("model_slicer", ["threshold_mv_32", "threshold_mv_0", "threshold_mv_63", "resolve_rise_ps",
                                        "resolve_fall_ps"], {"common_mode": common_mode})
    step = (slicer["threshold_mv_63"] - slicer["threshold_mv_0"]) * 1e-3 / 63
    if step <= 0:
        raise BenchError("the slicer's threshold does not rise with the trim code")
    resolve = max(slicer["resolve_rise_ps"], slicer["resolve_fall_ps"])
    if min(slicer["resolve_rise_ps"], slicer["resolve_fall_ps"]) <= 0:
        raise BenchError("the slicer missed a decision in its resolve run")
    parameters["slicer_trim_step"] = step
    parameters["slicer_offset_rise"] = slicer["threshold_mv_32"] * 1e-3
    parameters["slicer_offset_fall"] = slicer["threshold_mv_32"] * 1e-3
    parameters["slicer_resolve_delay"] = resolve * 1e-12

    # Clock driver trims, and its delay at code 0 at the far end of the operating range
    drift_temperature = far_end(temperature)
    names = [f"phase_{edge}_ps_{code}" for edge in ("rise", "fall") for code in range(PHASE_CODES)]
    driver = decks.run("model_driver", names + ["phase_rise_drift_ps"], {"drift_temperature": drift_temperature})
    rises = table(driver, "phase_rise_ps", PHASE_CODES, 1e-12)
    driver_falls = table(driver, "phase_fall_ps", PHASE_CODES, 1e-12)
    if min(rises + driver_falls + [driver["phase_rise_drift_ps"]]) <= 0:
        raise BenchError("the clock driver passed no edge at some trim code")
    parameters["driver_delay"] = rises[0]
    parameters["phase_rise_delay"] = [delay - rises[0] for delay in rises]
    parameters["phase_fall_delay"] = [delay - rises[0] for delay in driver_falls]

    # Each slicer's aperture behind the preamp on the lane's pad swing, clocked by its own clock driver output
    middle = vddq * ratio / 2
    aperture = decks.run("model_aperture", ["aperture_rise_ps", "aperture_fall_ps"], dict(
        bits_of("phase", PATH_PHASE, 3), source_low=(middle - 0.1) / ratio, source_high=(middle + 0.1) / ratio,
        pad_middle=middle, clock_rise=APERTURE_STROBE_EDGE + rises[PATH_PHASE],
        clock_fall=APERTURE_STROBE_EDGE + driver_falls[PATH_PHASE]))
    parameters["slicer_aperture"], parameters["slicer_aperture_fall"] = slicer_apertures(
        aperture["aperture_rise_ps"], aperture["aperture_fall_ps"], parameters["slicer_resolve_delay"])
    say(f"slicer aperture {parameters['slicer_aperture'] * 1e12:.1f} ps behind outp, "
        f"{parameters['slicer_aperture_fall'] * 1e12:.1f} ps behind outn")

    # Phase detector on the master line, both sides through their clock buffers as in master_dll
    detector = decks.run("model_detector", ["pd_flip_code", "pd_line_delay_ps", "pd_resolve_ps", "line_buffer_ps",
                                            "reference_buffer_ps", "line_rise_ps", "reference_rise_ps"])
    if detector["pd_resolve_ps"] <= 0 or detector["line_buffer_ps"] <= 0 or detector["reference_buffer_ps"] <= 0:
        raise BenchError("the detector's decided flag or a clock buffer did not follow the line edge")
    parameters["pd_resolve_delay"] = detector["pd_resolve_ps"] * 1e-12
    say(f"detector flips to early at code {detector['pd_flip_code']:.0f}, line buffer "
        f"{detector['line_buffer_ps']:.0f} ps on a {detector['line_rise_ps']:.0f} ps edge, reference buffer "
        f"{detector['reference_buffer_ps']:.0f} ps on a {detector['reference_rise_ps']:.0f} ps edge")

    # Take the gate enable's retiming as one clock_buffer on a master-line tap
    # The retiming flop is standard-cell logic with no transistor netlist, so only its tap buffer is simulated.
    parameters["gate_enable_delay"] = detector["line_buffer_ps"] * 1e-12

    # Master line at every code, and the lock code for the other lines' bias
    master = decks.run("model_master", [f"master_delay_ps_{code}" for code in range(DLL_CODES)])
    delays = master_delays(table(master, "master_delay_ps", DLL_CODES, 1.0))
    parameters["master_delay"] = delays

    # Place the model's flip halfway between the codes where the transistor detector flips
    parameters["pd_aperture"] = flip_aperture(delays, detector["pd_flip_code"])
    line_error = detector["pd_line_delay_ps"] * 1e-12 - delays[int(detector["pd_flip_code"])]
    say(f"detector aperture {parameters['pd_aperture'] * 1e12:.1f} ps, flip code's delay "
        f"{line_error * 1e12:+.1f} ps from the master table")
    if abs(line_error) > LINE_AGREEMENT:
        raise BenchError(f"the detector deck's line is {line_error * 1e12:+.1f} ps from the master table at its flip code")

    # Lock where the detector, sampling the reference one aperture after the line's edge, sees its crossing
    lock = lock_code(delays, PERIOD - parameters["pd_aperture"])
    start = lock + SETTLE_STEP if lock + SETTLE_STEP < DLL_CODES else lock - SETTLE_STEP
    say(f"master line {delays[-1] * 1e12:.0f} ps at code 63, lock code {lock} at {delays[lock] * 1e12:.0f} ps, "
        f"which biases the slave, deskew and strobe decks")
    codes = dict(bits_of("lock", lock), **bits_of("start", start))

    # Bias settling after a search step
    decks.run("model_dac", [], codes)
    bias = decks.waves("model_dac.dat", ["v(vbn)", "v(vbp)"])
    settle = 0.0
    for node in ("v(vbn)", "v(vbp)"):
        band = abs(bias[node][-1] - bias[node][0]) / SETTLE_STEP / 2
        settle = max(settle, settle_time(bias["time"], bias[node], 1e-9, band))
    parameters["dac_settle_time"] = settle

    # Slave taps on the lock bias
    slave = decks.run("model_slave", [f"slave_{edge}_ps_{code}" for edge in ("tap", "fall")
                                      for code in range(SLAVE_TAPS)], codes)
    taps = table(slave, "slave_tap_ps", SLAVE_TAPS, 1e-12)
    if min(taps) <= 0:
        raise BenchError("a slave tap passed no edge")
    parameters["slave_ratio"], parameters["slave_mux_delay"] = slave_fit(taps, delays[lock] / 8)
    parameters["slave_tap_offset"] = [tap - parameters["slave_mux_delay"]
                                      - (code + 1) * parameters["slave_ratio"] * delays[lock] / 8
                                      for code, tap in enumerate(taps)]
    parameters["slave_duty_change"] = duty_changes(taps, table(slave, "slave_fall_ps", SLAVE_TAPS, 1e-12),
                                                   "slave line")

    # Deskew line on the lock bias, and three codes on the bias of the codes either side
    sides = side_codes(delays, lock)
    names = [f"deskew_{edge}_ps_{code}" for edge in ("delay", "fall") for code in range(DESKEW_CODES)]
    names += [f"deskew_side_{edge}_ps_{side * DESKEW_CODES + code}" for edge in ("delay", "fall")
              for side in range(2) for code in DESKEW_SAMPLED]
    deskew = decks.run("model_deskew", names, dict(codes, below=sides[0], above=sides[1]))
    parameters["deskew_delay"] = deskew_delays(table(deskew, "deskew_delay_ps", DESKEW_CODES, 1e-12))
    parameters["deskew_bias_delay"] = delays[lock]
    falls = table(deskew, "deskew_fall_ps", DESKEW_CODES, 1e-12)
    parameters["deskew_duty_change"] = duty_changes(parameters["deskew_delay"], falls, "deskew line")

    # Fit how the table scales with the master's delay, on both edges at the side codes
    measured = []
    for side, code_side in enumerate(sides):
        for code in DESKEW_SAMPLED:
            key = side * DESKEW_CODES + code
            measured.append((delays[code_side], code, deskew[f"deskew_side_delay_ps_{key}"] * 1e-12,
                             deskew[f"deskew_side_fall_ps_{key}"] * 1e-12))
    fit = deskew_scale_fit(parameters["deskew_delay"], falls, delays[lock], measured)
    parameters["deskew_scale"], parameters["deskew_scale_offset"], residual = fit
    say(f"deskew scale {parameters['deskew_scale']:.3f} with an offset of "
        f"{parameters['deskew_scale_offset'] * 1e12:.1f} ps, fitted at master codes {sides[0]} and {sides[1]} "
        f"around {lock}, rms residual {residual * 1e12:.2f} ps")
    say(f"duty change {min(parameters['slave_duty_change']) * 1e12:.1f} to "
        f"{max(parameters['slave_duty_change']) * 1e12:.1f} ps over the slave taps, "
        f"{min(parameters['deskew_duty_change']) * 1e12:.1f} to "
        f"{max(parameters['deskew_duty_change']) * 1e12:.1f} ps over the deskew codes")

    # Strobe path at the corner's temperature and at the far end of the operating range
    decks.run("model_strobe", [], dict(codes, drift_temperature=drift_temperature))
    untracked = []
    for file_name in ("model_strobe.dat", "model_strobe_drift.dat"):
        stages = strobe_delays(decks.waves(file_name, STROBE_NODES), vdd)
        untracked.append(stages["receiver"] + stages["gate"] + stages["spine"])
    untracked[1] += driver["phase_rise_drift_ps"] * 1e-12 - rises[0]
    parameters["drift_per_kelvin"] = (untracked[1] - untracked[0]) / (drift_temperature - temperature)

    # Whole strobe path from pad to slicer clock, as in the lane, at the reference codes
    decks.run("model_path", [], dict(codes, **bits_of("tap", PATH_TAP, 3), **bits_of("deskew", PATH_DESKEW, 5),
                                     **bits_of("phase", PATH_PHASE, 3)))
    path_waves = decks.waves("model_path.dat", PATH_NODES)
    path = path_stages(path_waves, vdd)
    anchor_to_path(parameters, path, taps[PATH_TAP], rises[PATH_PHASE], driver_falls[PATH_PHASE])
    say(f"path stages at tap {PATH_TAP}, deskew code {PATH_DESKEW}, trim code {PATH_PHASE}: " + ", ".join(
        f"{name} {rise * 1e12:.1f}/{fall * 1e12:.1f} ps" for name, (rise, fall) in path.items()))

    # Channel pulse responses and the strobe receiver behind the channel
    decks.run("model_channel", [])
    channel = decks.waves("model_channel.dat", CHANNEL_NODES)
    parameters.update(channel_figures(channel, vdd))

    # Preamp's delay beyond its pole, on the victim's pulse behind the channel
    parameters["preamp_delay"] = preamp_delay(channel, parameters["channel_victim"], parameters["preamp_pole_hz"],
                                              parameters["preamp_offset"])
    say(f"preamp delay beyond its pole {parameters['preamp_delay'] * 1e12:.1f} ps")

    # Edges of a read from rest, driver to slicer clock through the channel, against the model's steady path
    steady_rise = (parameters["channel_dqs_delay"] + parameters["receiver_delay"]
                   + sum(rise for rise, _ in path.values()))
    steady_fall = (parameters["channel_dqs_delay"] + parameters["receiver_delay"] + parameters["receiver_duty_error"]
                   + sum(fall for _, fall in path.values()))
    rises, falls = start_edges(path_waves, vdd, steady_rise, steady_fall)
    parameters["start_edge_rise_delay"], parameters["start_edge_fall_delay"] = rises, falls
    parameters["first_pulse_rise_delay"], parameters["first_pulse_fall_delay"] = rises[0], falls[0]
    say("edges after static low against the steady path, rising " + ", ".join(f"{value * 1e12:+.1f}" for value in rises)
        + " ps, falling " + ", ".join(f"{value * 1e12:+.1f}" for value in falls) + " ps")


def strobe_delays(waves, vdd):
    """Receiver, gate and spine delays of the strobe path on its last edges."""
    time = waves["time"]
    pad = waves["v(dqs_t)"] - waves["v(dqs_c)"]
    half = vdd / 2
    return {
        "receiver": stage_delay(time, pad, waves["v(xstrobe.strobe_rx)"], 0.0, half),
        "gate": stage_delay(time, waves["v(xstrobe.strobe_rx)"], waves["v(xstrobe.strobe_gated)"], half, half),
        "spine": stage_delay(time, waves["v(xstrobe.strobe_shifted)"], waves["v(spine)"], half, half),
    }


def path_stages(waves, vdd):
    """Rising and falling delay of each stage of the chained strobe path, slicer clock driver included.

    The driver's falling delay runs from its input's falling edge to the falling slicer's rising clock edge.
    """
    time = waves["time"]
    half = vdd / 2
    found = {}
    for name, before, after in PATH_STAGES:
        found[name] = tuple(stage_delay(time, waves[before], waves[after], half, half, edges=(edge, edge))
                            for edge in ("rise", "fall"))
    late = waves["v(xdq.strobe_late)"]
    found["driver"] = (stage_delay(time, late, waves["v(xdq.clkr)"], half, half),
                       stage_delay(time, late, waves["v(xdq.clkf)"], half, half, edges=("fall", "rise")))
    return found


def anchor_to_path(parameters, path, slave_tap, driver_rise, driver_fall):
    """Move each stage's measured tables onto the chained path's delays at its reference codes.

    Each block deck drives its stage from an ideal source into a stand-in load, which put the lane's strobe path
    21 to 54 ps short of the model's sum. The block decks keep how each stage moves with its code, and the chained
    path, whose edges and loads are the lane's, gives where it sits. slave_tap, driver_rise and driver_fall are the
    block decks' own delays at the reference codes.
    """
    parameters["gate_delay"] = path["gate"][0]
    parameters["gate_duty_change"] = path["gate"][1] - path["gate"][0]
    parameters["spine_delay"] = path["spine"][0]
    parameters["spine_duty_change"] = path["spine"][1] - path["spine"][0]

    # Shift the slave taps and the deskew codes by their error at the reference code, both edges
    slave_rise, slave_fall = path["slave"]
    parameters["slave_mux_delay"] += slave_rise - slave_tap
    shift = (slave_fall - slave_rise) - parameters["slave_duty_change"][PATH_TAP]
    parameters["slave_duty_change"] = [change + shift for change in parameters["slave_duty_change"]]
    deskew_rise, deskew_fall = path["deskew"]
    shift = deskew_rise - parameters["deskew_delay"][PATH_DESKEW]
    parameters["deskew_delay"] = [delay + shift for delay in parameters["deskew_delay"]]
    shift = (deskew_fall - deskew_rise) - parameters["deskew_duty_change"][PATH_DESKEW]
    parameters["deskew_duty_change"] = [change + shift for change in parameters["deskew_duty_change"]]

    # Keep the driver's trim steps, and take both outputs' delays at the reference trim from the path
    rise_shift = path["driver"][0] - driver_rise
    fall_shift = path["driver"][1] - driver_fall
    parameters["driver_delay"] += rise_shift
    parameters["phase_fall_delay"] = [delay + fall_shift - rise_shift for delay in parameters["phase_fall_delay"]]


def channel_figures(waves, vdd):
    """Pulse responses at the victim's pad, DQS flight and the receiver's delay behind the channel."""
    time = waves["time"]
    found = {"channel_step": CHANNEL_STEP}
    for name, node in CHANNEL_PADS.items():
        response = pulse_response(time, waves[node], CHANNEL_START, CHANNEL_STEP, CHANNEL_POINTS)
        found[f"channel_{name}"] = [float(value) for value in response]
    peak = max(found["channel_victim"])
    if peak <= 0:
        raise BenchError("the victim's pulse never reaches its pad")
    for name in CHANNEL_PADS:
        values = found[f"channel_{name}"]
        if abs(values[0]) > 0.01 * peak or abs(values[-1]) > 0.02 * peak:
            raise BenchError(f"the {name} pulse response does not start and end at rest inside its window")

    # Time the strobe behind the channel from the start of each driver edge, as the pulse responses are timed
    # The first pulse, which starts from half the swing, is left out. Rising and falling flights are averaged, so
    # that what is left of the pads' settling mean, which delays one edge and advances the other, cancels.
    pad = waves["v(dqs_t_far)"] - waves["v(dqs_c_far)"]
    half = vdd / 2
    source_edges = DQS_START + PERIOD * numpy.arange(1, DQS_PULSES)
    flights = [first_after(waveform.crossings(time, pad, 0.0, direction), source_edges + shift) - source_edges - shift
               for direction, shift in (("rise", 0.0), ("fall", UI))]
    found["channel_dqs_delay"] = float(numpy.mean(flights))
    found["receiver_delay"] = stage_delay(time, pad, waves["v(strobe_rx)"], 0.0, half)
    found["receiver_duty_error"] = high_time_error(time, pad, waves["v(strobe_rx)"], 0.0, half, count=3)
    return found


def one_pole(samples, step, pole_hz):
    """Samples through one pole, stepped exactly with the input linear between samples, as the model filters."""
    tau = 1 / (2 * math.pi * pole_hz)
    decay = math.exp(-step / tau)
    output = []
    value = before = 0.0
    for sample in samples:
        slope_tau = (sample - before) * tau / step
        value = sample - slope_tau + (value - before + slope_tau) * decay
        before = sample
        output.append(value)
    return numpy.asarray(output)


def preamp_delay(waves, victim, pole_hz, offset):
    """Mean delay of the transistor preamp's output crossings after the model's, on the victim's pulse.

    The model's output is the pad's pulse response through the measured pole, against Vref less the offset. The
    pulse crosses Vref once rising and once falling, and the two delays are averaged.
    """
    time = waves["time"]
    vref = float(numpy.median(waves["v(victim_vref)"]))
    model_time = CHANNEL_START + CHANNEL_STEP * numpy.arange(len(victim))
    model_output = one_pole(victim, CHANNEL_STEP, pole_hz) - vref + offset
    transistor_output = waves["v(victim_outp)"] - waves["v(victim_outn)"]
    keep = time >= CHANNEL_START
    delays = []
    for direction in ("rise", "fall"):
        model_edges = waveform.crossings(model_time, model_output, 0.0, direction)
        transistor_edges = waveform.crossings(time[keep], transistor_output[keep], 0.0, direction)
        if len(model_edges) != 1 or len(transistor_edges) != 1:
            raise BenchError(f"the victim's pulse gives {len(model_edges)} model and {len(transistor_edges)} "
                             f"transistor {direction} crossings of Vref, against one each")
        delays.append(transistor_edges[0] - model_edges[0])
    delay = sum(delays) / 2
    if delay < 0:
        raise BenchError(f"the preamp's output crosses {-delay * 1e12:.1f} ps before its one-pole model")
    return float(delay)


# Parameter file

NAME_LINE = re.compile(r"^//\s+([a-z_][a-z0-9_]*)(\[[^\]]*\])?\s{2,}\S")


def model_names(path=ROOT / "model" / "model_params.sv"):
    """Names the model reads, from the list in its parameter store, each with whether it is a table."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"the model's parameter store {path} is missing")
    names = {}
    for line in path.read_text().splitlines():
        match = NAME_LINE.match(line)
        if match:
            names[match.group(1)] = match.group(2) is not None
    if not names:
        raise BenchError(f"{path} lists no parameter names")
    return names


def parameter_text(parameters, names, title):
    """The parameter file: a title comment, then "name value" and "name[index] value" lines in SI units."""
    missing = [name for name in names if name not in parameters]
    extra = [name for name in parameters if name not in names]
    if missing or extra:
        raise BenchError(f"parameters do not match the model's list: missing {missing}, not read {extra}")
    lines = [f"# {title}"]
    for name, is_table in names.items():
        value = parameters[name]
        if is_table != isinstance(value, list):
            raise BenchError(f"{name} is {'a table' if is_table else 'a scalar'} in the model but not here")
        values = value if is_table else [value]
        if not values or not all(isinstance(item, (int, float)) and math.isfinite(item) for item in values):
            raise BenchError(f"{name} holds no value or a value that is not a finite number")
        if is_table:
            lines += [f"{name}[{index}] {item:.9g}" for index, item in enumerate(values)]
        else:
            lines.append(f"{name} {value:.9g}")
    return "\n".join(lines) + "\n"


def read_parameters_text(text, source="parameter text"):
    """Read parameter lines into scalars and tables, failing on a garbled or out-of-order line."""
    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        match = re.fullmatch(r"([a-z_][a-z0-9_]*)(?:\[(\d+)\])? (\S+)", line)
        try:
            value = float(match.group(3)) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise BenchError(f"{source} line {number} is garbled: {line!r}")
        name, index = match.group(1), match.group(2)
        if index is None:
            found[name] = value
        else:
            entries = found.setdefault(name, [])
            if int(index) != len(entries):
                raise BenchError(f"{source} line {number} gives {name}[{index}] out of order")
            entries.append(value)
    return found


def read_parameters(path):
    """Read a parameter file back into scalars and tables."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"parameter file {path} is missing")
    return read_parameters_text(path.read_text(), str(path))


# Training on the model

def model_sources():
    """The RTL, the model and the training top, in a fixed order."""
    sources = []
    for folder in MODEL_SOURCES:
        found = sorted((ROOT / folder).glob("*.sv"))
        if not found:
            raise BenchError(f"no SystemVerilog sources in {folder}/")
        sources += found
    for name in TESTBENCH:
        if not (ROOT / name).is_file():
            raise BenchError(f"the training bench's {name} is missing")
        sources.append(ROOT / name)
    return sources


def results(log):
    """Every "name = value" line that the training top prints, failing on a repeat or a simulator error."""
    found = {}
    for line in log.splitlines():
        if SIMULATOR_FAILURE.search(line):
            raise BenchError(f"the training run reported: {line.strip()}")
        match = RESULT.match(line)
        if match:
            name = match.group(1)
            if name in found:
                raise BenchError(f"the training run printed {name} twice")
            text = match.group(2)
            found[name] = float(int(text, 16)) if text.startswith("0x") else float(text)
    if "time_us" not in found:
        raise BenchError("the training run printed no time_us")
    return found


def run_model(setup, parameter_path):
    """Compile the training top with the RTL and the model under Icarus and run it on a parameter file."""
    folder = setup["folder"] / "model"
    folder.mkdir(parents=True, exist_ok=True)
    executable = folder / "training"
    command = ["iverilog", "-g2012", "-s", TOP, "-o", str(executable)] + [str(path) for path in model_sources()]
    say("compiling the training top under Icarus")
    compiled = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / "compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog stopped with code {compiled.returncode}; see model/compile.log")
    say("training the RTL on the model")
    before = cpu_seconds()
    ran = subprocess.run(["vvp", "-n", str(executable), f"+params={parameter_path}"], cwd=folder,
                         capture_output=True, text=True)
    log = ran.stdout + ran.stderr
    (folder / "training.log").write_text(log)
    if ran.returncode != 0:
        raise BenchError(f"vvp stopped with code {ran.returncode}; see model/training.log")
    found = results(log)
    say(f"the model run took {cpu_seconds() - before:.1f} CPU s")
    return found


def report(cpu, parameters):
    """Print each deck's CPU time and every scalar parameter measured so far."""
    for name, seconds in cpu.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    print(f"block_cpu_s = {sum(cpu.values()):.1f}")
    for name, value in parameters.items():
        if not isinstance(value, list):
            print(f"model_{name} = {value:.6g}")


def train(setup):
    """Measure the blocks, write the model's parameters into the run folder and train the RTL on the model.

    Returns the figures that the training top prints: time_us and the codes it found.
    """
    decks = Characterisation(setup)
    parameters = {}
    try:
        measure(setup, decks, parameters)
    finally:
        report(decks.cpu, parameters)
    path = setup["folder"] / "model_parameters.txt"
    title = f"Model parameters measured at corner {setup['name']} by python3 -m lane.training"
    path.write_text(parameter_text(parameters, model_names(), title))
    say(f"wrote {path}")
    export = os.environ.get("LEVAR_PARAMETERS")
    if export:
        title = (f"Generated by make model-params (signoff sim signoff/levar.toml training --corner {setup['name']}), "
                 "do not edit")
        pathlib.Path(export).write_text(parameter_text(parameters, model_names(), title))
        say(f"wrote {export}, stopping before the model run")
        return {}
    return run_model(setup, path)


def main():
    try:
        setup = corner()
        say(f"corner {setup['name']}, vdd {setup['vdd']} V, vddq {setup['vddq']} V")
        found = train(setup)
    except (BenchError, ValueError, OSError) as failure:
        print(f"training: failed: {failure}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
