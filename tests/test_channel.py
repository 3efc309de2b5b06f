# Channel model tests

import math
import os
import re
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "channel"))

import make_channel as channel  # noqa: E402

NETLIST = os.path.join(ROOT, "channel", "channel.sp")
CASES = os.path.join(ROOT, "tests", "cases")


def decibel(value):
    return 20 * math.log10(abs(value))


@pytest.fixture(scope="module")
def ac(tmp_path_factory):
    folder = tmp_path_factory.mktemp("channel_ac")
    print(f"running ngspice AC of {NETLIST} in {folder}")
    return channel.measure_ac(NETLIST, str(folder), 300, "10meg", "3g")


def test_loss_at_strobe_frequency(ac):
    loss = -decibel(channel.at_frequency(ac, channel.FREQUENCY)["thru"])
    print(f"checking dq1 loss at 800 MHz: {loss:.3f} dB against "
          f"{channel.LOSS_DB} +- {channel.LOSS_TOLERANCE_DB} dB")
    assert abs(loss - channel.LOSS_DB) <= channel.LOSS_TOLERANCE_DB


def test_crosstalk_at_strobe_frequency(ac):
    low, high = channel.CROSSTALK_RANGE_DB
    figures = channel.at_frequency(ac, channel.FREQUENCY)
    for name in ("next", "fext", "next_mirror", "fext_mirror", "next_both", "fext_both"):
        level = decibel(figures[name])
        print(f"checking {name} into dq1 at 800 MHz: {level:.2f} dB within {low} to {high} dB")
        assert low <= level <= high, name

    # Check that dq0 and dq2 couple equally into the victim
    assert decibel(figures["next"]) == pytest.approx(decibel(figures["next_mirror"]), abs=0.01)
    assert decibel(figures["fext"]) == pytest.approx(decibel(figures["fext_mirror"]), abs=0.01)


def test_pulse_matches_fft_of_s21(tmp_path):
    print("computing dq1 pulse response by inverse FFT of the ngspice AC S21")
    fft_time, fft_pulse = channel.predicted_pulse(NETLIST, str(tmp_path))
    print("simulating dq1 pulse response by ngspice transient")
    tran_time, tran_pulse = channel.simulated_pulse(NETLIST, str(tmp_path))

    # Compare on the FFT grid over the transient window
    grid = fft_time[fft_time <= tran_time[-1]]
    reference = fft_pulse[:len(grid)]
    candidate = np.interp(grid, tran_time, tran_pulse)
    passed, peak_error, rms_error = channel.compare_pulses(reference, candidate)
    shift = grid[np.argmax(candidate)] - grid[np.argmax(reference)]
    print(f"checking peak {np.max(candidate):.4f} V against {np.max(reference):.4f} V: "
          f"peak error {peak_error:.2%} (limit {channel.PEAK_TOLERANCE:.0%}), RMS error {rms_error:.2%} "
          f"(limit {channel.RMS_TOLERANCE:.0%}), peak shift {shift * 1e12:.1f} ps")
    assert passed
    assert abs(shift) <= channel.PEAK_TIME_TOLERANCE

    # Check that the tolerance catches a factor of 2 and a swapped sign
    print("checking that a doubled or inverted transient fails the comparison")
    assert not channel.compare_pulses(reference, 2 * candidate)[0]
    assert not channel.compare_pulses(reference, -candidate)[0]
    assert not channel.compare_pulses(reference, candidate / 2)[0]


def test_pulse_comparison_on_known_signals():
    print("checking the pulse comparison on a Gaussian pulse")
    time = np.linspace(0, 2e-9, 1001)
    pulse = np.exp(-((time - 1e-9) / 200e-12) ** 2)
    assert channel.compare_pulses(pulse, 1.01 * pulse)[0]
    assert not channel.compare_pulses(pulse, 1.05 * pulse)[0]
    assert not channel.compare_pulses(pulse, np.roll(pulse, 40))[0]
    with pytest.raises(ValueError):
        channel.compare_pulses(np.zeros(10), np.zeros(10))


def test_pulse_spectrum_matches_sampled_pulse():
    print("checking the analytic pulse spectrum against an FFT of the sampled trapezoid")
    step = 1e-12
    time = step * np.arange(20000)
    rise = channel.PULSE_START
    fall = rise + channel.PULSE_WIDTH
    edge = channel.PULSE_EDGE
    pulse = np.clip((time - rise) / edge, 0, 1) - np.clip((time - fall) / edge, 0, 1)
    frequency = np.fft.rfftfreq(len(time), step)
    sampled = np.fft.rfft(pulse) * step
    analytic = channel.pulse_spectrum(frequency)
    band = frequency <= 20e9
    assert np.max(np.abs(sampled[band] - analytic[band])) < 1e-3 * channel.PULSE_WIDTH


def test_committed_netlist_matches_generator():
    print("checking that channel.sp is exactly what make_channel.py writes")
    design = channel.solve_design(report=lambda line: None)
    with open(NETLIST, encoding="utf-8") as handle:
        committed = handle.read()
    assert committed == channel.netlist(design), "channel.sp differs, regenerate it"


def garble(tmp_path, name, edit):
    with open(NETLIST, encoding="utf-8") as handle:
        lines = handle.read().splitlines()
    path = tmp_path / name
    path.write_text("\n".join(edit(lines)) + "\n", encoding="utf-8")
    return str(path)


def swap_ports(lines):
    return [line.replace("dq0_near dq1_near", "dq1_near dq0_near") for line in lines]


def bad_value(lines):
    index = next(i for i, line in enumerate(lines) if line.startswith("Rdc_dq1_5 "))
    lines[index] = lines[index].rsplit(" ", 1)[0] + " 0.1.3"
    return lines


def drop_line(lines):
    return [line for line in lines if not line.startswith("T_dqs_c ")]


@pytest.mark.parametrize("name, edit, message", [
    ("empty.sp", lambda lines: [], "no title line"),
    ("unmarked.sp", lambda lines: lines[:1] + lines[2:], "generated-file comment"),
    ("truncated.sp", lambda lines: lines[:len(lines) // 2], "truncated"),
    ("swapped.sp", swap_ports, "has no line '.subckt channel"),
    ("value.sp", bad_value, "is garbled: 'Rdc_dq1_5"),
    ("dropped.sp", drop_line, "lossless lines"),
])
def test_garbled_netlist_fails(tmp_path, name, edit, message):
    path = garble(tmp_path, name, edit)
    print(f"checking that {name} is refused")
    with pytest.raises(channel.ChannelFileError, match=re.escape(message)):
        channel.read_channel(path)


def test_missing_netlist_fails(tmp_path):
    path = str(tmp_path / "channel.sp")
    print("checking that a missing netlist stops the AC run before ngspice")
    with pytest.raises(channel.ChannelFileError, match="missing"):
        channel.measure_ac(path, str(tmp_path), 10, "10meg", "1g")


def test_garbled_simulation_output_fails(tmp_path):
    columns = ["frequency", "real(v(thru_dq1_far))", "imag(v(thru_dq1_far))"]
    print("checking that a garbled, a relabelled and a missing AC table are refused")
    with pytest.raises(channel.SimulationError, match="line 3 is garbled"):
        channel.read_table(os.path.join(CASES, "channel_ac_garbled.txt"), columns)
    with pytest.raises(channel.SimulationError, match="has columns"):
        channel.read_table(os.path.join(CASES, "channel_ac_garbled.txt"), columns[:1] + columns[2:] + columns[1:2])
    with pytest.raises(channel.SimulationError, match="missing"):
        channel.read_table(str(tmp_path / "none.txt"), columns)


def test_read_channel_accepts_committed_netlist():
    print("checking that the committed netlist reads cleanly")
    assert channel.SUBCKT_LINE in channel.read_channel(NETLIST)
