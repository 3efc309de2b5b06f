"""Tests of the training bench's measurements and parameter file"""

import math
import pathlib

import numpy as np
import pytest

from lane import training
from lane.bench import BenchError

PS = 1e-12
CASES = pathlib.Path(__file__).resolve().parent / "cases"


def square(time, period, high, delay, low_level=0.0, high_level=1.8):
    """A square wave of the given period and high time, first rising at delay, with 20 ps linear edges."""
    phase = np.mod(time - delay, period)
    edge = 20 * PS
    rising = np.clip(phase / edge, 0.0, 1.0)
    falling = np.clip((phase - high) / edge, 0.0, 1.0)
    level = np.where(phase < high, rising, 1.0 - falling)
    level = np.where(time < delay, 0.0, level)
    return low_level + (high_level - low_level) * level


def test_master_delays_keep_stalls_and_convert_to_seconds():
    print("checking a master table with two stalled codes")
    values = [-1, -1] + [2000 - 20 * code for code in range(2, 64)]
    delays = training.master_delays(values)
    assert delays[:2] == [-1.0, -1.0]
    assert delays[2] == pytest.approx(1960 * PS)
    assert delays[63] == pytest.approx(740 * PS)


@pytest.mark.parametrize("values, reason", [
    ([-1] * 64, "every code stalled"),
    ([1000.0] * 10 + [-1] + [900 - code for code in range(53)], "a stall above a toggling code"),
    ([0.0] + [1000 - code for code in range(63)], "a zero delay"),
    ([1000 - code for code in range(62)] + [700.0, 800.0], "a delay rising with the code"),
    ([-1] * 8 + [2900.0] + [1630 - 10 * code for code in range(55)], "a code paired with the next period"),
])
def test_master_delays_refuse_a_garbled_table(values, reason):
    print(f"checking that {reason} fails")
    with pytest.raises(BenchError):
        training.master_delays(values)


def test_deskew_delays_grow_in_small_steps():
    print("checking a deskew table, one with a missing edge, one that falls and one that skips a period")
    good = [(900 + 16 * code) * PS for code in range(32)]
    assert training.deskew_delays(good) == good
    with pytest.raises(BenchError):
        training.deskew_delays(good[:5] + [-1.0] + good[6:])
    with pytest.raises(BenchError):
        training.deskew_delays(list(reversed(good)))
    with pytest.raises(BenchError):
        training.deskew_delays(good[:31] + [good[30] + 1250 * PS])


def test_duty_changes_are_falling_less_rising_delays():
    print("checking duty changes of either sign, then a missing falling edge, a mismatched table and a period slip")
    rises = [500 * PS, 640 * PS, 800 * PS]
    falls = [481 * PS, 645 * PS, 773 * PS]
    changes = training.duty_changes(rises, falls, "slave line")
    assert [round(change / PS, 6) for change in changes] == [-19, 5, -27]
    with pytest.raises(BenchError, match="no falling edge at code 1"):
        training.duty_changes(rises, [481 * PS, -1 * PS, 773 * PS], "slave line")
    with pytest.raises(BenchError, match="2 falling"):
        training.duty_changes(rises, falls[:2], "slave line")
    with pytest.raises(BenchError, match="changes by 1250 ps at code 2"):
        training.duty_changes(rises, falls[:2] + [2050 * PS], "deskew line")


def test_lock_code_takes_the_delay_nearest_one_period_from_either_side():
    print("checking the lock code with the nearer delay below and then above one period")
    period = 1250 * PS
    assert training.lock_code([-1.0, 1300 * PS, 1240 * PS, 1100 * PS], period) == 2
    assert training.lock_code([-1.0, 1260 * PS, 1200 * PS, 1100 * PS], period) == 1
    with pytest.raises(BenchError):
        training.lock_code([-1.0, -1.0], period)


def test_flip_aperture_puts_the_model_flip_between_the_detector_codes():
    print("checking the aperture from a flip at code 3 and the lock code it gives")
    period = 1250 * PS
    delays = [-1.0, 1300 * PS, 1270 * PS, 1230 * PS, 1200 * PS]
    aperture = training.flip_aperture(delays, 3.0)
    assert aperture == pytest.approx(period - 1250 * PS)
    assert training.lock_code(delays, period - aperture) in (2, 3)
    assert training.flip_aperture(delays, 4) == pytest.approx(period - 1215 * PS)


@pytest.mark.parametrize("flip_code, reason", [
    (0, "a flip at code 0"),
    (5, "a flip past the top code"),
    (2.5, "a flip between codes"),
    (math.nan, "a flip code that is not a number"),
    (1, "a stalled code below the flip"),
])
def test_flip_aperture_refuses_a_flip_the_table_cannot_place(flip_code, reason):
    print(f"checking that {reason} fails")
    with pytest.raises(BenchError):
        training.flip_aperture([-1.0, 1300 * PS, 1270 * PS, 1230 * PS, 1200 * PS], flip_code)


def test_flip_aperture_refuses_a_delay_that_does_not_fall():
    print("checking that a table rising into the flip code fails")
    with pytest.raises(BenchError):
        training.flip_aperture([1200 * PS, 1230 * PS], 1)


def test_slave_fit_recovers_ratio_and_selector_delay():
    print("checking the slave fit on taps of 1.1 master stages and a 120 ps selector")
    stage = 150 * PS
    taps = [120 * PS + (code + 1) * 1.1 * stage for code in range(8)]
    ratio, mux = training.slave_fit(taps, stage)
    assert ratio == pytest.approx(1.1, rel=1e-6)
    assert mux == pytest.approx(120 * PS, rel=1e-6)
    ratio, _ = training.slave_fit(taps, 2 * stage)
    assert ratio == pytest.approx(0.55, rel=1e-6)


def test_slave_fit_refuses_taps_that_do_not_grow():
    print("checking that taps growing earlier with the code fail")
    with pytest.raises(BenchError):
        training.slave_fit([500 * PS - code * 50 * PS for code in range(8)], 150 * PS)
    with pytest.raises(BenchError):
        training.slave_fit([100 * PS], 150 * PS)


@pytest.mark.parametrize("temperature, end", [(27.0, 105.0), (105.0, -40.0), (-40.0, 105.0), (40.0, -40.0),
                                              (30.0, 105.0), (32.5, 105.0)])
def test_far_end_takes_the_farther_end_of_the_range(temperature, end):
    print(f"checking the far end of the range from {temperature} C")
    assert training.far_end(temperature) == end


@pytest.mark.parametrize("temperature", [-41.0, 106.0, math.nan, math.inf])
def test_far_end_refuses_a_temperature_outside_the_range(temperature):
    print(f"checking that {temperature} C fails")
    with pytest.raises(BenchError, match="operating range"):
        training.far_end(temperature)


def test_settle_time_of_an_exponential():
    print("checking the settling of a 2 ns exponential to 1 % of its step")
    time = np.linspace(0, 25e-9, 25001)
    tau = 2e-9
    values = np.where(time < 1e-9, 1.0, 0.9 + 0.1 * np.exp(-(time - 1e-9) / tau))
    settle = training.settle_time(time, values, 1e-9, 0.001)
    assert settle == pytest.approx(tau * math.log(100), abs=2e-12)
    rising = np.where(time < 1e-9, 0.9, 1.0 - 0.1 * np.exp(-(time - 1e-9) / tau))
    assert training.settle_time(time, rising, 1e-9, 0.001) == pytest.approx(settle, abs=2e-12)


def test_settle_time_refuses_a_record_still_moving():
    print("checking that a ramp to the record's end fails")
    time = np.linspace(0, 10e-9, 1001)
    values = time * 1e8
    with pytest.raises(BenchError):
        training.settle_time(time, values, 1e-9, 1e-3)


def test_pulse_response_samples_on_the_grid():
    print("checking pulse samples of a ramp at 10 ps steps from 1 ns")
    time = np.linspace(0, 5e-9, 5001)
    values = 1e9 * time
    samples = training.pulse_response(time, values, 1e-9, 10 * PS, 100)
    assert samples[0] == pytest.approx(1.0)
    assert samples[99] == pytest.approx(1.99)
    with pytest.raises(BenchError):
        training.pulse_response(time, values, 1e-9, 10 * PS, 500)


def test_stage_delay_between_two_clocks():
    print("checking a 180 ps stage between two square waves, and a ragged one")
    time = np.arange(0, 12e-9, 2 * PS)
    before = square(time, 1.25e-9, 625 * PS, 1e-9)
    after = square(time, 1.25e-9, 625 * PS, 1.18e-9)
    assert training.stage_delay(time, before, after, 0.9, 0.9) == pytest.approx(180 * PS, abs=1 * PS)
    assert training.stage_delay(time, after, before, 0.9, 0.9) == pytest.approx(1070 * PS, abs=1 * PS)
    ragged = np.where(time > 9.5e-9, square(time, 1.25e-9, 625 * PS, 1.24e-9), after)
    with pytest.raises(BenchError):
        training.stage_delay(time, before, ragged, 0.9, 0.9)


def test_high_time_error_keeps_its_sign():
    print("checking a receiver that adds 30 ps of high time, and one that takes 30 ps away")
    time = np.arange(0, 10e-9, 2 * PS)
    pad = square(time, 1.25e-9, 625 * PS, 1e-9, -0.2, 0.2)
    wide = square(time, 1.25e-9, 655 * PS, 1.3e-9)
    narrow = square(time, 1.25e-9, 595 * PS, 1.3e-9)
    assert training.high_time_error(time, pad, wide, 0.0, 0.9) == pytest.approx(30 * PS, abs=1 * PS)
    assert training.high_time_error(time, pad, narrow, 0.0, 0.9) == pytest.approx(-30 * PS, abs=1 * PS)
    with pytest.raises(BenchError):
        training.high_time_error(time, pad, wide, 0.0, 0.9, count=20)


def test_first_after_pairs_each_time_with_the_next_edge():
    print("checking edge pairing")
    assert list(training.first_after([1.0, 2.0, 3.0], [0.5, 2.5])) == [1.0, 3.0]
    with pytest.raises(BenchError):
        training.first_after([1.0], [2.0])


def channel_record(victim_tail=0.0):
    """Synthetic far-end pads with a known victim pulse and aggressor crosstalk, and a strobe behind the channel."""
    time = np.arange(0, 7.1e-9, 5 * PS)
    start = training.CHANNEL_START
    victim = 0.2 * np.exp(-((time - start - 1.0e-9) / 0.2e-9) ** 2) + victim_tail * (time > start + 5e-9)
    lower = 0.01 * np.exp(-((time - start - 1.1e-9) / 0.2e-9) ** 2)
    pad_true = square(time, 1.25e-9, 625 * PS, training.DQS_START + 640 * PS, 0.0, 0.3)
    pad_complement = 0.3 - pad_true
    receiver = square(time, 1.25e-9, 615 * PS, training.DQS_START + 940 * PS)
    return {"time": time, "v(dq1_far)": victim, "v(lower_dq1_far)": lower, "v(upper_dq1_far)": -lower,
            "v(dqs_t_far)": pad_true, "v(dqs_c_far)": pad_complement, "v(strobe_rx)": receiver}


def test_channel_figures_of_a_known_record():
    print("checking pulse tables, DQS flight and receiver timing on a synthetic record")
    found = training.channel_figures(channel_record(), 1.8)
    assert len(found["channel_victim"]) == training.CHANNEL_POINTS
    assert max(found["channel_victim"]) == pytest.approx(0.2, rel=1e-3)
    assert int(np.argmax(found["channel_victim"])) == 100
    assert min(found["channel_upper"]) == pytest.approx(-0.01, rel=1e-3)
    pad_edge = training.DQS_START + 640 * PS + 10 * PS
    assert found["channel_dqs_delay"] == pytest.approx(pad_edge - training.DQS_START, abs=1 * PS)
    assert found["receiver_delay"] == pytest.approx(300 * PS, abs=1 * PS)
    assert found["receiver_duty_error"] == pytest.approx(-10 * PS, abs=1 * PS)


def path_record():
    """A chained strobe path whose stages have known delays, and high times changed by known amounts."""
    time = np.arange(0.0, 10e-9, 2 * PS)
    period = 1.25e-9
    start, high = 1e-9, 625 * PS
    nodes = {}
    stages = [("v(xstrobe.strobe_rx)", 0, 0), ("v(xstrobe.strobe_gated)", 100, -4), ("v(xstrobe.strobe_shifted)", 600, 10),
              ("v(spine)", 200, 2), ("v(xdq.strobe_late)", 900, -6), ("v(xdq.clkr)", 250, 0)]
    for node, delay, change in stages:
        start += delay * PS
        high += change * PS
        nodes[node] = square(time, period, high, start)

    # Rise the falling slicer's clock 280 ps after the driver's input falls
    late_fall = start - 250 * PS + high
    nodes["v(xdq.clkf)"] = square(time, period, 300 * PS, late_fall + 280 * PS)
    return dict(nodes, time=time)


def test_path_stages_of_a_known_record():
    print("checking each chained stage's rising and falling delay on a synthetic record")
    found = training.path_stages(path_record(), 1.8)
    expected = {"gate": (100, 96), "slave": (600, 610), "spine": (200, 202), "deskew": (900, 894),
                "driver": (250, 280)}
    for name, (rise, fall) in expected.items():
        assert found[name][0] == pytest.approx(rise * PS, abs=1 * PS), name
        assert found[name][1] == pytest.approx(fall * PS, abs=1 * PS), name


def test_anchor_to_path_keeps_code_steps_and_takes_the_path_delays():
    print("checking that anchoring moves each table by its error at the reference code")
    parameters = {"slave_mux_delay": 300 * PS, "slave_duty_change": [code * PS for code in range(8)],
                  "deskew_delay": [(800 + 10 * code) * PS for code in range(32)],
                  "deskew_duty_change": [-1 * PS] * 32, "driver_delay": 200 * PS,
                  "phase_rise_delay": [code * 15 * PS for code in range(8)],
                  "phase_fall_delay": [(code * 15 - 20) * PS for code in range(8)]}
    path = {"gate": (100 * PS, 96 * PS), "slave": (610 * PS, 620 * PS), "spine": (200 * PS, 202 * PS),
            "deskew": (950 * PS, 944 * PS), "driver": (270 * PS, 275 * PS)}
    training.anchor_to_path(parameters, path, slave_tap=600 * PS, driver_rise=260 * PS, driver_fall=250 * PS)
    assert parameters["gate_delay"] == pytest.approx(100 * PS)
    assert parameters["gate_duty_change"] == pytest.approx(-4 * PS)
    assert parameters["spine_duty_change"] == pytest.approx(2 * PS)
    assert parameters["slave_mux_delay"] == pytest.approx(310 * PS)
    assert parameters["slave_duty_change"][training.PATH_TAP] == pytest.approx(10 * PS)
    assert parameters["slave_duty_change"][5] - parameters["slave_duty_change"][4] == pytest.approx(1 * PS)
    assert parameters["deskew_delay"][training.PATH_DESKEW] == pytest.approx(950 * PS)
    assert parameters["deskew_delay"][1] - parameters["deskew_delay"][0] == pytest.approx(10 * PS)
    assert parameters["deskew_duty_change"][0] == pytest.approx(-6 * PS)
    assert parameters["driver_delay"] == pytest.approx(210 * PS)
    assert parameters["phase_rise_delay"][3] == pytest.approx(45 * PS)

    # The falling slicer's clock sits 25 ps later at every trim code, less the rising clock's 10 ps
    assert parameters["phase_fall_delay"][2] == pytest.approx((30 - 20 + 25 - 10) * PS)


def test_channel_figures_refuse_a_response_still_ringing():
    print("checking that a victim response not at rest at the window's end fails")
    with pytest.raises(BenchError):
        training.channel_figures(channel_record(victim_tail=0.02), 1.8)


def test_one_pole_follows_a_ramp_one_time_constant_late():
    print("checking the model's pole on a ramp, which it must follow one time constant late once settled")
    step = 10 * PS
    pole = 3e9
    ramp = 1e8 * step * np.arange(400)
    filtered = training.one_pole(ramp, step, pole)
    tau = 1 / (2 * np.pi * pole)
    assert filtered[-1] == pytest.approx(ramp[-1] - 1e8 * tau, rel=1e-9)


def preamp_record(delay):
    """The victim's pulse and a preamp output that is the model's output moved later by delay."""
    pole = 3e9
    vref = 0.1
    model_time = training.CHANNEL_START + training.CHANNEL_STEP * np.arange(training.CHANNEL_POINTS)
    victim = 0.2 * np.exp(-((model_time - training.CHANNEL_START - 1.0e-9) / 0.2e-9) ** 2)
    time = np.arange(0, 7.1e-9, 2 * PS)
    output = 2.5 * (np.interp(time - delay, model_time, training.one_pole(victim, training.CHANNEL_STEP, pole)) - vref)
    waves = {"time": time, "v(victim_outp)": output / 2, "v(victim_outn)": -output / 2,
             "v(victim_vref)": np.full_like(time, vref)}
    return waves, list(victim), pole


def test_preamp_delay_of_a_known_record():
    print("checking the preamp's delay beyond its pole on a record moved 30 ps later than the model")
    waves, victim, pole = preamp_record(30 * PS)
    assert training.preamp_delay(waves, victim, pole, 0.0) == pytest.approx(30 * PS, abs=0.5 * PS)


def test_preamp_delay_refuses_an_output_ahead_of_the_model():
    print("checking that a preamp output ahead of its one-pole model fails")
    waves, victim, pole = preamp_record(-20 * PS)
    with pytest.raises(BenchError):
        training.preamp_delay(waves, victim, pole, 0.0)


def parameters_for(names):
    """A value of the right shape for every name."""
    return {name: [1e-12 * index for index in range(4)] if is_table else 1.5 for name, is_table in names.items()}


def test_parameter_file_round_trip():
    print("checking that a written parameter file reads back with every name")
    names = {"ui": False, "master_delay": True}
    text = training.parameter_text({"ui": 625e-12, "master_delay": [-1.0, 1.3e-9]}, names, "test file")
    assert text.splitlines()[0] == "# test file"
    assert "master_delay[1] 1.3e-09" in text
    path = CASES / "training_parameters_roundtrip.txt"
    assert training.read_parameters(path) == {"ui": 625e-12, "master_delay": [-1.0, 1.3e-9]}
    assert path.read_text() == text


def test_parameter_file_refuses_missing_extra_and_misshaped_values():
    print("checking that a missing, an extra, a scalar-for-table and a NaN value fail")
    names = {"ui": False, "master_delay": True}
    with pytest.raises(BenchError):
        training.parameter_text({"ui": 1.0}, names, "missing")
    with pytest.raises(BenchError):
        training.parameter_text({"ui": 1.0, "master_delay": [1.0], "other": 2.0}, names, "extra")
    with pytest.raises(BenchError):
        training.parameter_text({"ui": 1.0, "master_delay": 1.0}, names, "shape")
    with pytest.raises(BenchError):
        training.parameter_text({"ui": math.nan, "master_delay": [1.0]}, names, "nan")


def test_garbled_parameter_file_fails():
    print("checking a parameter file with a garbled line")
    with pytest.raises(BenchError):
        training.read_parameters(CASES / "training_parameters_garbled.txt")
    with pytest.raises(BenchError):
        training.read_parameters(CASES / "no_such_parameter_file.txt")


def test_model_names_come_from_the_parameter_store():
    print("checking the names read from the model's parameter store")
    names = training.model_names()
    assert names["master_delay"] is True
    assert names["ui"] is False
    assert names["channel_victim"] is True
    text = training.parameter_text(parameters_for(names), names, "every name")
    assert set(training.read_parameters_text(text)) == set(names)
    with pytest.raises(BenchError):
        training.model_names(CASES / "no_such_store.sv")


def test_training_results_are_read_with_hex_codes():
    print("checking the training top's printed figures")
    log = (CASES / "training_log.txt").read_text()
    found = training.results(log)
    assert found["time_us"] == pytest.approx(12.04)
    assert found["dll_code"] == 15
    assert found["cal_fail"] == 0x0a


@pytest.mark.parametrize("log, reason", [
    ("dll_code = 15\n", "no time_us"),
    ("time_us = 1.0\ntime_us = 2.0\n", "time_us twice"),
    ("time_us = 1.0\nFATAL: training_tb.sv:30: training timed out\n", "a fatal line"),
])
def test_training_results_refuse_a_bad_log(log, reason):
    print(f"checking that a log with {reason} fails")
    with pytest.raises(BenchError):
        training.results(log)


def test_bits_of_a_code():
    print("checking deck parameters for a code")
    assert training.bits_of("lock", 14) == {"lock5": 0, "lock4": 0, "lock3": 1, "lock2": 1, "lock1": 1, "lock0": 0}
    with pytest.raises(BenchError):
        training.bits_of("lock", 64)


def test_table_refuses_a_missing_entry():
    print("checking that a table with a gap fails")
    found = {"delay_0": 1.0, "delay_2": 3.0}
    with pytest.raises(BenchError):
        training.table(found, "delay", 3, 1.0)
    assert training.table({"delay_0": 1.0, "delay_1": 2.0}, "delay", 2, 1e-12) == [1e-12, 2e-12]


def edges_wave(time, rises, falls, low=0.0, high=1.8):
    """A waveform that starts low and steps at each listed edge with a 20 ps linear ramp."""
    level = np.zeros_like(time)
    for rise in rises:
        level += np.clip((time - rise) / (20 * PS) + 0.5, 0.0, 1.0)
    for fall in falls:
        level -= np.clip((time - fall) / (20 * PS) + 0.5, 0.0, 1.0)
    return low + (high - low) * level


def start_edge_record(rise_extra, fall_extra, pulses=training.PATH_PULSES):
    """The path deck's slicer clocks after static low, each edge moved from the steady path by a known amount."""
    time = np.arange(0.0, 16e-9, 2 * PS)
    rises = training.PATH_FIRST_RISE + 1.25e-9 * np.arange(pulses)
    clock_rises = rises + STEADY_RISE + np.resize(rise_extra, pulses)
    clock_falls = rises + 625 * PS + STEADY_FALL + np.resize(fall_extra, pulses)
    return {"time": time, "v(xdq.clkr)": edges_wave(time, clock_rises, clock_rises + 600 * PS),
            "v(xdq.clkf)": edges_wave(time, clock_falls, clock_falls + 600 * PS)}


STEADY_RISE = 2850 * PS
STEADY_FALL = 2866 * PS
DECAYING = [46 * PS, 12 * PS, 8 * PS, 3 * PS, 1 * PS, 0.0, 0.0, 0.0]
GROWING = [-26 * PS, -12 * PS, -6 * PS, -5 * PS, -3 * PS, -3 * PS, -2 * PS, 0.0]


@pytest.mark.parametrize("rise_extra, fall_extra", [(DECAYING, GROWING), (GROWING, DECAYING)])
def test_start_edges_of_a_known_record(rise_extra, fall_extra):
    print("checking each slicer clock edge after static low against the steady path, both orders of the tables")
    waves = start_edge_record(rise_extra, fall_extra)
    rises, falls = training.start_edges(waves, 1.8, STEADY_RISE, STEADY_FALL)
    assert rises == pytest.approx(rise_extra, abs=0.5 * PS)
    assert falls == pytest.approx(fall_extra, abs=0.5 * PS)


def test_start_edges_keep_the_sign_of_the_steady_path():
    print("checking that a steady path given 40 ps long moves every edge 40 ps early")
    waves = start_edge_record(DECAYING, GROWING)
    rises, falls = training.start_edges(waves, 1.8, STEADY_RISE + 40 * PS, STEADY_FALL)
    assert rises == pytest.approx([value - 40 * PS for value in DECAYING], abs=0.5 * PS)
    assert falls == pytest.approx(GROWING, abs=0.5 * PS)


def test_start_edges_refuse_a_lost_pulse():
    print("checking that a clock edge lost after static low, which pairs the rest with the wrong edges, fails")
    waves = start_edge_record(DECAYING, GROWING)
    time = waves["time"]
    waves["v(xdq.clkr)"] = np.where(time < training.PATH_FIRST_RISE + 3.5e-9, 0.0, waves["v(xdq.clkr)"])
    with pytest.raises(BenchError, match="rising edges"):
        training.start_edges(waves, 1.8, STEADY_RISE, STEADY_FALL)


def test_start_edges_refuse_a_clock_a_period_off():
    print("checking that clock edges a whole period from the steady path fail")
    waves = start_edge_record(DECAYING, GROWING)
    with pytest.raises(BenchError, match="wrong edge"):
        training.start_edges(waves, 1.8, STEADY_RISE + 1.25e-9, STEADY_FALL)


def test_start_edges_refuse_a_missing_clock():
    print("checking that a record without the falling slicer's clock fails")
    waves = start_edge_record(DECAYING, GROWING)
    del waves["v(xdq.clkf)"]
    with pytest.raises(KeyError):
        training.start_edges(waves, 1.8, STEADY_RISE, STEADY_FALL)


def test_slicer_apertures_keep_each_slicer_and_refuse_a_bad_one():
    print("checking unequal apertures in both orders, then a negative one and one past the resolve delay")
    assert training.slicer_apertures(48.0, 61.0, 250 * PS) == pytest.approx((48 * PS, 61 * PS))
    assert training.slicer_apertures(61.0, 48.0, 250 * PS) == pytest.approx((61 * PS, 48 * PS))
    with pytest.raises(BenchError, match="falling"):
        training.slicer_apertures(48.0, -3.0, 250 * PS)
    with pytest.raises(BenchError, match="rising"):
        training.slicer_apertures(260.0, 48.0, 250 * PS)
    with pytest.raises(BenchError):
        training.slicer_apertures(math.nan, 48.0, 250 * PS)


def test_side_codes_take_the_toggling_neighbours():
    print("checking the codes beside the lock code, in the middle, at the top and next to a stalled code")
    delays = [-1.0, -1.0] + [(1500 - 10 * code) * PS for code in range(2, 64)]
    assert training.side_codes(delays, 20) == (19, 21)
    assert training.side_codes(delays, 63) == (61, 62)
    assert training.side_codes(delays, 2) == (3, 4)
    with pytest.raises(BenchError):
        training.side_codes([-1.0] * 63 + [700 * PS], 63)


def deskew_case(scale, offset):
    """Deskew tables at the lock bias and at two side biases that follow the fit's own law exactly."""
    rise = [(900 + 16 * code) * PS for code in range(32)]
    fall = [delay - 10 * PS for delay in rise]
    lock = 1200 * PS
    measured = []
    for master in (1185 * PS, 1216 * PS):
        change = master / lock - 1
        for code in training.DESKEW_SAMPLED:
            measured.append((master, code, rise[code] + (scale * rise[code] + offset) * change,
                             fall[code] + (scale * fall[code] + offset) * change))
    return rise, fall, lock, measured


@pytest.mark.parametrize("scale, offset", [(0.64, 265 * PS), (0.45, -100 * PS), (1.0, 0.0)])
def test_deskew_scale_fit_recovers_the_law(scale, offset):
    print(f"checking that the deskew fit recovers a scale of {scale} with an offset of {offset / PS:.0f} ps")
    found_scale, found_offset, residual = training.deskew_scale_fit(*deskew_case(scale, offset))
    assert found_scale == pytest.approx(scale, rel=1e-6)
    assert found_offset == pytest.approx(offset, abs=0.01 * PS)
    assert residual < 0.01 * PS


def test_deskew_scale_fit_refuses_a_missing_edge_one_bias_or_a_wrong_direction():
    print("checking that a missing edge, one side bias and delays moving against the master fail")
    rise, fall, lock, measured = deskew_case(0.64, 265 * PS)
    broken = list(measured)
    broken[3] = (broken[3][0], broken[3][1], -1.0, broken[3][3])
    with pytest.raises(BenchError, match="no rising edge"):
        training.deskew_scale_fit(rise, fall, lock, broken)
    with pytest.raises(BenchError, match="two master codes"):
        training.deskew_scale_fit(rise, fall, lock, measured[:len(training.DESKEW_SAMPLED)])
    backwards = [(master, code, 2 * rise[code] - delay, 2 * fall[code] - falling)
                 for master, code, delay, falling in measured]
    with pytest.raises(BenchError, match="outside 0 to 2"):
        training.deskew_scale_fit(rise, fall, lock, backwards)
