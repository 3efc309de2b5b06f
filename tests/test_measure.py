"""Lane measurement tests."""

import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from lane import bits, energy, eye, prbs, timing, waveform  # noqa: E402

UI = 625e-12

# Tolerances of the synthetic eyes, each well under the change a factor of 2 or a swapped edge makes
HEIGHT_TOLERANCE = 2e-3
WIDTH_TOLERANCE = 0.01
CENTRE_TOLERANCE = 3e-12


def write_wrdata(path, names, rows):
    """Write a table the way ngspice wrdata does with wr_singlescale and wr_vecnames."""
    lines = ["".join(f" {name:<15}" for name in names)]
    for row in rows:
        lines.append("".join(f"{value: .8e} " for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def box_nrz(levels, ui, rise, start, times):
    """Return NRZ levels from start, averaged over a window of width rise (linear edges, 0-100 % in rise)."""
    boundaries = start + ui * np.arange(len(levels) + 1)
    integral = np.concatenate([[0.0], np.cumsum(np.asarray(levels, dtype=float) * ui)])
    late = np.interp(times + rise / 2, boundaries, integral)
    early = np.interp(times - rise / 2, boundaries, integral)
    return (late - early) / rise


def uneven_times(start, stop, seed=1):
    """Return increasing sample times with steps of 1 to 3 ps, like a transient run."""
    steps = np.random.default_rng(seed).uniform(1e-12, 3e-12, int((stop - start) / 2e-12) + 10)
    times = start + np.concatenate([[0.0], np.cumsum(steps)])
    return times[times <= stop]


def check_eye(result, height, width, edges, label):
    """Compare a folded eye with its known answer."""
    print(f"{label}: height {result['height'] * 1e3:.2f} mV (expect {height * 1e3:.2f}), "
          f"width {result['width_ui']:.4f} UI (expect {width:.4f}), "
          f"edges {result['edges'][0] * 1e12:.1f} to {result['edges'][1] * 1e12:.1f} ps "
          f"(expect {edges[0] * 1e12:.1f} to {edges[1] * 1e12:.1f})")
    assert abs(result["height"] - height) < HEIGHT_TOLERANCE, \
        f"{label}: height {result['height']} V, expected {height} V"
    assert abs(result["width_ui"] - width) < WIDTH_TOLERANCE, \
        f"{label}: width {result['width_ui']} UI, expected {width}"
    for found, expected, side in zip(result["edges"], edges, ("start", "end")):
        assert abs(found - expected) < CENTRE_TOLERANCE, f"{label}: {side} edge {found} s, expected {expected} s"
    centre = (edges[0] + edges[1]) / 2
    assert abs(result["centre"] - centre) < CENTRE_TOLERANCE, \
        f"{label}: centre {result['centre']} s, expected {centre} s"


# Waveform reader

def test_read_wrdata_reads_named_vectors(tmp_path):
    print("read_wrdata: three vectors in ngspice's single-scale layout")
    rows = [(index * 1e-12, 0.1 * index, -0.2 * index, 1e-3) for index in range(5)]
    path = write_wrdata(tmp_path / "good.dat", ["time", "v(outp)", "v(outn)", "i(vdq)"], rows)
    data = waveform.read_wrdata(path, ["v(outp)", "I(VDQ)"])
    assert sorted(data) == ["I(VDQ)", "time", "v(outp)"], f"keys {sorted(data)}"
    assert np.allclose(data["time"], [0, 1e-12, 2e-12, 3e-12, 4e-12]), f"time {data['time']}"
    assert np.allclose(data["v(outp)"], [0, 0.1, 0.2, 0.3, 0.4]), f"v(outp) {data['v(outp)']}"
    assert np.allclose(data["I(VDQ)"], 1e-3), f"i(vdq) {data['I(VDQ)']}"


@pytest.mark.parametrize("case, text", [
    ("empty file", ""),
    ("header only", " time v(a)\n"),
    ("one row", " time v(a)\n 0.0 1.0\n"),
    ("no header", " 0.0 1.0\n 1e-12 1.1\n 2e-12 1.2\n"),
    ("short row", " time v(a)\n 0.0 1.0\n 1e-12\n 2e-12 1.2\n"),
    ("long row", " time v(a)\n 0.0 1.0\n 1e-12 1.1 7.0\n 2e-12 1.2\n"),
    ("garbled value", " time v(a)\n 0.0 1.0\n 1e-12 1.1x\n 2e-12 1.2\n"),
    ("NaN value", " time v(a)\n 0.0 1.0\n 1e-12 nan\n 2e-12 1.2\n"),
    ("time going back", " time v(a)\n 0.0 1.0\n 2e-12 1.1\n 1e-12 1.2\n"),
    ("missing vector", " time v(b)\n 0.0 1.0\n 1e-12 1.1\n 2e-12 1.2\n"),
    ("repeated vector", " time v(a) v(a)\n 0.0 1.0 1.0\n 1e-12 1.1 1.1\n 2e-12 1.2 1.2\n"),
])
def test_read_wrdata_rejects_bad_files(tmp_path, case, text):
    print(f"read_wrdata: {case} must raise ValueError")
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(ValueError):
        waveform.read_wrdata(path, ["v(a)"])


def test_read_wrdata_rejects_missing_file_and_names(tmp_path):
    print("read_wrdata: a missing file, no names and a bare string must raise ValueError")
    with pytest.raises(ValueError, match="does not exist"):
        waveform.read_wrdata(tmp_path / "absent.dat", ["v(a)"])
    path = write_wrdata(tmp_path / "good.dat", ["time", "v(a)"], [(0.0, 0.0), (1e-12, 1.0)])
    with pytest.raises(ValueError):
        waveform.read_wrdata(path, [])
    with pytest.raises(ValueError):
        waveform.read_wrdata(path, "v(a)")


# Patterns

def test_prbs7_is_the_maximal_sequence():
    print("prbs7: period 127, 64 ones, s[n] = s[n-6] xor s[n-7], runs of at most 7 ones and 6 zeros")
    stream = prbs.prbs7(3 * prbs.PERIOD)
    assert prbs.PERIOD == 127
    assert stream[:127] == stream[127:254] == stream[254:], "PRBS7 does not repeat every 127 bits"
    assert sum(stream[:127]) == 64, f"{sum(stream[:127])} ones in a period, expected 64"
    for index in range(7, len(stream)):
        assert stream[index] == stream[index - 6] ^ stream[index - 7], f"recurrence fails at bit {index}"
    text = "".join(map(str, stream))
    assert "1" * 7 in text and "1" * 8 not in text, "longest run of ones is not 7"
    assert "0" * 6 in text and "0" * 7 not in text, "longest run of zeros is not 6"


def test_patterns_for_aggressors():
    print("pattern: prbs7 with another seed is a rotation, prbs9 has period 511, clock alternates")
    base = "".join(map(str, prbs.prbs7(127)))
    other = "".join(map(str, prbs.pattern("prbs7", 127, 0x35)))
    assert other != base and other in base + base, "a PRBS7 seed must give a rotation of the same sequence"
    stream = prbs.pattern("prbs9", 2 * 511, 0x1A5)
    assert stream[:511] == stream[511:], "PRBS9 does not repeat every 511 bits"
    assert sum(stream[:511]) == 256, f"{sum(stream[:511])} ones in a PRBS9 period, expected 256"
    for index in range(9, len(stream)):
        assert stream[index] == stream[index - 5] ^ stream[index - 9], f"PRBS9 recurrence fails at bit {index}"
    assert prbs.pattern("clock", 6, 1) == [1, 0, 1, 0, 1, 0]
    assert prbs.pattern("clock", 5, 0) == [0, 1, 0, 1, 0]


@pytest.mark.parametrize("call", [
    lambda: prbs.prbs7(0),
    lambda: prbs.prbs7(10, 0),
    lambda: prbs.prbs7(10, 0x80),
    lambda: prbs.prbs7(2.5),
    lambda: prbs.pattern("prbs5", 10, 1),
    lambda: prbs.pattern("prbs9", 10, 0x200),
    lambda: prbs.pattern("clock", 10, 2),
])
def test_patterns_reject_bad_arguments(call):
    print("prbs: zero count, zero or wide seed, fractional count and unknown kind must raise ValueError")
    with pytest.raises(ValueError):
        call()


# Crossings

def test_crossings_of_a_sine():
    print("crossings: 1 GHz sine of 1 V through 0.5 V, rises at 1/12 ns and falls at 5/12 ns each period")
    time = np.arange(0, 3e-9 + 0.5e-12, 1e-12)
    values = np.sin(2 * math.pi * 1e9 * time)
    rise = waveform.crossings(time, values, 0.5, "rise")
    fall = waveform.crossings(time, values, 0.5, "fall")
    both = waveform.crossings(time, values, 0.5, "both")
    expected_rise = (np.arange(3) + 1 / 12) * 1e-9
    expected_fall = (np.arange(3) + 5 / 12) * 1e-9
    print(f"  worst rise error {np.max(np.abs(rise - expected_rise)):.2e} s, "
          f"fall error {np.max(np.abs(fall - expected_fall)):.2e} s")
    assert rise.size == 3 and np.allclose(rise, expected_rise, rtol=0, atol=1e-15), f"rises {rise}"
    assert fall.size == 3 and np.allclose(fall, expected_fall, rtol=0, atol=1e-15), f"falls {fall}"
    assert np.allclose(both, np.sort(np.concatenate([expected_rise, expected_fall])), rtol=0, atol=1e-15)


@pytest.mark.parametrize("case, time, values, level, direction", [
    ("no crossing", [0, 1, 2], [0, 0.2, 0.4], 0.5, "rise"),
    ("no fall", [0, 1, 2], [0, 0.6, 0.9], 0.5, "fall"),
    ("one sample", [0], [1.0], 0.5, "both"),
    ("empty", [], [], 0.5, "both"),
    ("NaN value", [0, 1, 2], [0, float("nan"), 1], 0.5, "rise"),
    ("time going back", [0, 2, 1], [0, 1, 0], 0.5, "rise"),
    ("unequal lengths", [0, 1, 2], [0, 1], 0.5, "rise"),
    ("bad direction", [0, 1], [0, 1], 0.5, "up"),
])
def test_crossings_reject_bad_input(case, time, values, level, direction):
    print(f"crossings: {case} must raise ValueError")
    with pytest.raises(ValueError):
        waveform.crossings(time, values, level, direction)


# Bit capture

def square(time, period, vdd, rise, first_edge):
    """Return a clock of 50 % duty with linear edges, rising at first_edge."""
    phase = np.mod(time - first_edge, period)
    up = np.clip(phase / rise, 0, 1)
    down = np.clip((phase - period / 2) / rise, 0, 1)
    return vdd * (up - down)


def test_sample_words_reads_each_clock_edge():
    print("sample_words: 200 MHz clock, four q lines changing at the falling edge, read 100 ps after the rise")
    vdd = 1.8
    time = np.arange(0, 34e-9, 5e-12)
    clock = square(time, 5e-9, vdd, 50e-12, 1e-9)
    words = [[1, 0, 0, 1], [0, 1, 1, 0], [1, 1, 1, 1], [0, 0, 0, 0], [1, 0, 1, 0], [0, 1, 0, 1], [1, 1, 0, 0]]
    q_list = []
    for line in range(4):
        levels = [word[line] for word in words]
        q_list.append(vdd * box_nrz(levels, 5e-9, 50e-12, -1.5e-9, time))
    captured = bits.sample_words(time, q_list, clock, vdd, 100e-12)
    print(f"  captured {captured}")
    assert captured == words, f"captured {captured}, expected {words}"


def test_sample_words_rejects_unsettled_and_bad_input():
    print("sample_words: a q at vdd/2 at the sampling instant, no q lines and a NaN must raise ValueError")
    vdd = 1.8
    time = np.arange(0, 20e-9, 5e-12)
    clock = square(time, 5e-9, vdd, 50e-12, 1e-9)
    low = np.zeros_like(time)
    with pytest.raises(ValueError, match="unsettled"):
        bits.sample_words(time, [low, np.full_like(time, 0.95)], clock, vdd, 100e-12)
    with pytest.raises(ValueError):
        bits.sample_words(time, [], clock, vdd, 100e-12)
    broken = low.copy()
    broken[10] = np.nan
    with pytest.raises(ValueError):
        bits.sample_words(time, [broken], clock, vdd, 100e-12)
    with pytest.raises(ValueError):
        bits.sample_words(time, [low], np.zeros_like(time), vdd, 100e-12)


def test_interleave_orders_rising_first():
    print("interleave: r0 f0 r1 f1, cut to the shorter stream")
    assert bits.interleave([1, 1, 0], [0, 0, 1]) == [1, 0, 1, 0, 0, 1]
    assert bits.interleave([1, 1, 0], [0, 0]) == [1, 0, 1, 0]
    with pytest.raises(ValueError):
        bits.interleave([], [0, 1])
    with pytest.raises(ValueError):
        bits.interleave([1, 2], [0, 1])


def test_align_and_compare_counts_a_planted_error():
    print("align_and_compare: PRBS7 rotated by 37 gives 127 compared and zero errors, one flipped bit gives one")
    period = prbs.prbs7(prbs.PERIOD)
    received = [period[(index + 37) % 127] for index in range(127)]
    assert bits.align_and_compare(received, period, 127) == (0, 127, 37, False)
    received[50] ^= 1
    result = bits.align_and_compare(received, period, 127)
    print(f"  with bit 50 flipped: {result}")
    assert result == (1, 127, 37, False), f"got {result}"


def test_align_and_compare_counts_every_received_bit():
    print("align_and_compare: 400 bits rotated by 90, with three flipped, are all compared")
    period = prbs.prbs7(prbs.PERIOD)
    received = [period[(index + 90) % 127] for index in range(400)]
    for index in (3, 200, 399):
        received[index] ^= 1
    assert bits.align_and_compare(received, period, 127) == (3, 400, 90, False)


def test_align_and_compare_reports_an_inverted_stream():
    print("align_and_compare: an inverted stream is reported, with the best non-inverted count as errors")
    period = prbs.prbs7(prbs.PERIOD)
    received = [1 - period[(index + 37) % 127] for index in range(254)]
    errors, compared, shift, inverted = bits.align_and_compare(received, period, 127)
    print(f"  errors {errors}, compared {compared}, shift {shift}, inverted {inverted}")
    assert inverted is True, "an inverted stream must be reported"
    assert shift == 37, f"shift {shift}, expected 37"
    assert compared == 254 and errors >= 120, f"errors {errors} of {compared} must be the non-inverted count"


@pytest.mark.parametrize("case, received, period, min_bits", [
    ("too few bits", [0, 1, 1], prbs.prbs7(127), 127),
    ("no unique rotation", [0, 1, 0, 1, 0, 1], [0, 1, 0, 1], 4),
    ("constant stream", [0] * 254, prbs.prbs7(127), 127),
    ("garbled bit", [0, 1, 2] * 50, prbs.prbs7(127), 127),
    ("zero min_bits", [0, 1] * 100, prbs.prbs7(127), 0),
])
def test_align_and_compare_rejects(case, received, period, min_bits):
    print(f"align_and_compare: {case} must raise ValueError")
    with pytest.raises(ValueError):
        bits.align_and_compare(received, period, min_bits)


# Eyes

def prbs_eye(rise, amplitude, offset, odd_scale=1.0):
    """Return time, differential signal and sent bits of three PRBS7 periods starting at 1 ns."""
    sent = prbs.prbs7(3 * prbs.PERIOD)
    scale = np.where(np.arange(len(sent)) % 2 == 1, odd_scale, 1.0)
    levels = amplitude * scale * (2 * np.asarray(sent) - 1)
    start = 1e-9
    time = uneven_times(start + 2 * UI, start + (len(sent) - 2) * UI)
    return time, box_nrz(levels, UI, rise, start, time) + offset, sent, start


def test_fold_eye_with_offset_and_fast_edges():
    print("fold_eye: 0.2 V PRBS7 with 0.5 UI edges and 50 mV offset, folded from 20 ps early")
    rise, amplitude, offset, early = 0.5 * UI, 0.2, 0.05, 20e-12
    time, diff, sent, start = prbs_eye(rise, amplitude, offset)
    shift = offset * rise / (2 * amplitude)
    for parity in (0, 1):
        result = eye.fold_eye(time, diff, UI, start - early, sent, parity)
        check_eye(result, 2 * amplitude, 1 - (offset / amplitude) * (rise / UI),
                  (shift + early, UI - shift + early), f"  parity {parity}")


def test_fold_eye_with_slow_edges():
    print("fold_eye: 0.2 V PRBS7 with 1.5 UI edges (ISI) and 30 mV offset")
    rise, amplitude, offset = 1.5 * UI, 0.2, 0.03
    time, diff, sent, start = prbs_eye(rise, amplitude, offset)
    shift = offset * rise / (2 * amplitude)
    result = eye.fold_eye(time, diff, UI, start, sent, {0, 1})
    check_eye(result, 2 * amplitude * (2 * UI - rise) / rise, 1 - (offset / amplitude) * (rise / UI),
              (shift, UI - shift), "  both parities")


def test_fold_eye_separates_half_rate_eyes_and_worse_picks_the_lower():
    print("fold_eye: even bits at 0.2 V and odd bits at 0.1 V, 0.5 UI edges, then worse() in both orders")
    rise, amplitude = 0.5 * UI, 0.2
    time, diff, sent, start = prbs_eye(rise, amplitude, 0.0, odd_scale=0.5)
    even = eye.fold_eye(time, diff, UI, start, sent, 0)
    odd = eye.fold_eye(time, diff, UI, start, sent, 1)
    check_eye(even, 2 * amplitude, 1.0, (0.0, UI), "  even eye")
    check_eye(odd, amplitude, 1 - rise / (3 * UI), (rise / 6, UI - rise / 6), "  odd eye")
    for order in ([even, odd], [odd, even]):
        chosen = eye.worse(order)
        print(f"  worse of heights {[round(h * 1e3, 1) for h in chosen['heights']]} mV: index {chosen['index']}")
        assert chosen["height"] == odd["height"], f"worse picked height {chosen['height']}, expected {odd['height']}"
        assert chosen["index"] == order.index(odd), f"worse picked index {chosen['index']}"
        assert chosen["heights"] == [result["height"] for result in order], "worse must report both heights"


def test_worse_with_unequal_heights_in_both_orders():
    print("worse: heights 80 mV and 120 mV, given in both orders, give 80 mV")
    low = {"height": 0.08, "width_ui": 0.9, "centre": 300e-12}
    high = {"height": 0.12, "width_ui": 0.7, "centre": 310e-12}
    assert eye.worse([low, high])["width_ui"] == 0.9
    assert eye.worse([high, low])["width_ui"] == 0.9
    assert eye.worse([high, low])["heights"] == [0.12, 0.08]
    with pytest.raises(ValueError):
        eye.worse([low])
    with pytest.raises(ValueError):
        eye.worse([low, {"width_ui": 0.5}])


def test_fold_eye_rejects_closed_and_bad_input():
    print("fold_eye: inverted bits (closed eye), NaN, a record shorter than a UI, sparse samples must raise ValueError")
    time, diff, sent, start = prbs_eye(0.5 * UI, 0.2, 0.0)
    with pytest.raises(eye.EyeClosed) as closed:
        eye.fold_eye(time, diff, UI, start, [1 - bit for bit in sent], 0)
    print(f"  closed eye message: {closed.value}")
    assert isinstance(closed.value, ValueError)
    broken = diff.copy()
    broken[100] = np.nan
    with pytest.raises(ValueError):
        eye.fold_eye(time, broken, UI, start, sent, 0)
    short = time < time[0] + 0.5 * UI
    with pytest.raises(ValueError):
        eye.fold_eye(time[short], diff[short], UI, start, sent, 0)
    with pytest.raises(ValueError):
        eye.fold_eye(time[::200], diff[::200], UI, start, sent, 0)
    with pytest.raises(ValueError):
        eye.fold_eye(time, diff, UI, start, sent, 2)
    with pytest.raises(ValueError):
        eye.fold_eye(time, diff, UI, start, [], 0)


# Energy

def test_energy_of_a_constant_current():
    print("energy_per_bit: 2 mA at 1.8 V for 80 ns over 128 bits is 2.25 pJ a bit")
    time = uneven_times(0, 100e-9)
    current = np.full_like(time, 2e-3)
    result = energy.energy_per_bit(time, current, 1.8, 10.3e-9, 90.3e-9, 128)
    print(f"  {result * 1e12:.6f} pJ")
    assert abs(result - 2.25e-12) < 1e-18, f"energy {result} J, expected 2.25e-12 J"


def test_energy_of_a_ramp_with_interpolated_ends():
    print("energy_per_bit: a ramp from 1 to 3 mA over 0 to 100 ns, cut at 25.1 and 75.1 ns, exact by trapezoid")
    time = uneven_times(0, 100e-9, seed=2)
    current = 1e-3 + 2e-3 * time / 100e-9
    start, stop = 25.1e-9, 75.1e-9
    charge = 1e-3 * (stop - start) + 2e-3 / 100e-9 * (stop ** 2 - start ** 2) / 2
    result = energy.energy_per_bit(time, current, 1.8, start, stop, 80)
    print(f"  {result * 1e12:.6f} pJ, expected {1.8 * charge / 80 * 1e12:.6f} pJ")
    assert abs(result - 1.8 * charge / 80) < 1e-9 * result, f"energy {result} J"


def test_energy_ignores_charge_outside_the_interval():
    print("energy_per_bit: 10 mA outside 20 to 80 ns and 1 mA inside, cut at 30 and 70 ns, counts only the 1 mA")
    time = uneven_times(0, 100e-9, seed=3)
    current = np.where((time > 20e-9) & (time < 80e-9), 1e-3, 10e-3)
    result = energy.energy_per_bit(time, current, 1.8, 30e-9, 70e-9, 40)
    print(f"  {result * 1e12:.6f} pJ, expected 1.800000 pJ")
    assert abs(result - 1.8e-12) < 1e-18, f"energy {result} J, expected 1.8e-12 J"


@pytest.mark.parametrize("case, current, start, stop, count", [
    ("negative energy", -2e-3, 10e-9, 20e-9, 16),
    ("start before the record", 2e-3, -1e-9, 20e-9, 16),
    ("stop after the record", 2e-3, 10e-9, 200e-9, 16),
    ("empty interval", 2e-3, 20e-9, 20e-9, 16),
    ("zero bits", 2e-3, 10e-9, 20e-9, 0),
    ("fractional bits", 2e-3, 10e-9, 20e-9, 1.5),
])
def test_energy_rejects(case, current, start, stop, count):
    print(f"energy_per_bit: {case} must raise ValueError")
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(ValueError):
        energy.energy_per_bit(time, np.full_like(time, current), 1.8, start, stop, count)


def test_energy_rejects_too_short_record():
    print("energy_per_bit: a single sample must raise ValueError")
    with pytest.raises(ValueError):
        energy.energy_per_bit([0.0], [1e-3], 1.8, 0.0, 0.0, 1)


# Sampling error

def slicer_case(error_rising, error_falling, aperture):
    """Return clock edges and eye centres with known mean errors for the rising and falling slicers."""
    centres_rising = 2e-9 + UI / 2 + 2 * UI * np.arange(40)
    centres_falling = centres_rising + UI
    dither = 3e-12 * np.sin(np.arange(30))
    dither -= dither.mean()
    edges_rising = centres_rising[5:35] - aperture + error_rising + dither
    edges_falling = centres_falling[5:35] - aperture + error_falling - dither
    return [edges_rising, edges_falling], [centres_rising, centres_falling]


@pytest.mark.parametrize("rising, falling, worst", [
    (12e-12, -30e-12, -30e-12),
    (-30e-12, 12e-12, -30e-12),
    (30e-12, -12e-12, 30e-12),
    (-12e-12, 30e-12, 30e-12),
])
def test_sampling_error_keeps_the_worse_slicer(rising, falling, worst):
    print(f"sampling_error: slicers at {rising * 1e12:+.0f} and {falling * 1e12:+.0f} ps, "
          f"worse is {worst * 1e12:+.0f} ps")
    aperture = 18e-12
    edges, centres = slicer_case(rising, falling, aperture)
    result, means = timing.sampling_error(edges, aperture, centres)
    print(f"  means {[round(m * 1e12, 2) for m in means]} ps, worst {result * 1e12:.2f} ps")
    assert abs(means[0] - rising) < 1e-15 and abs(means[1] - falling) < 1e-15, f"means {means}"
    assert abs(result - worst) < 1e-15, f"worst {result}, expected {worst}"


def test_sampling_error_with_an_aperture_each_and_one_slicer():
    print("sampling_error: apertures of 10 and 25 ps, and one slicer given bare")
    edges, centres = slicer_case(5e-12, -7e-12, 0.0)
    edges = [edges[0] - 10e-12, edges[1] - 25e-12]
    result, means = timing.sampling_error(edges, [10e-12, 25e-12], centres)
    assert abs(means[0] - 5e-12) < 1e-15 and abs(means[1] + 7e-12) < 1e-15, f"means {means}"
    assert abs(result + 7e-12) < 1e-15, f"worst {result}"
    single, means = timing.sampling_error(edges[0], 10e-12, centres[0])
    assert abs(single - 5e-12) < 1e-15 and len(means) == 1, f"one slicer gave {single}, {means}"


def test_sampling_error_rejects():
    print("sampling_error: edges beyond the centres, unequal slicer counts, NaN and one centre must raise ValueError")
    edges, centres = slicer_case(5e-12, 5e-12, 0.0)
    with pytest.raises(ValueError):
        timing.sampling_error([edges[0] + 100e-9, edges[1]], 0.0, centres)
    with pytest.raises(ValueError):
        timing.sampling_error(edges, 0.0, centres[:1])
    with pytest.raises(ValueError):
        timing.sampling_error(edges, [0.0, 0.0, 0.0], centres)
    broken = edges[0].copy()
    broken[3] = np.nan
    with pytest.raises(ValueError):
        timing.sampling_error([broken, edges[1]], 0.0, centres)
    with pytest.raises(ValueError):
        timing.sampling_error(edges, 0.0, [centres[0][:1], centres[1]])


def timed_stream(sent_indices, sent, start, latency):
    """Received bits and their times for the given sent indices, one unit interval apart."""
    received = [sent[index % len(sent)] for index in sent_indices]
    times = [start + latency + index * UI for index in sent_indices]
    return received, times


def test_compare_sent_leaves_out_bits_after_the_pattern():
    print("compare_sent: 20 bits held low after 300 sent bits are not compared, a flipped bit inside counts")
    sent = prbs.prbs7(300)
    received, times = timed_stream(range(12, 320), prbs.prbs7(400), 6e-9, 7e-9)
    received[-20:] = [0] * 20
    errors, compared, shift, _ = bits.align_and_compare(received, prbs.prbs7(prbs.PERIOD), prbs.PERIOD)
    assert shift == 12 and errors > 0, (shift, errors)
    result = bits.compare_sent(received, times, sent, prbs.PERIOD, shift, 6e-9, UI, 7e-9)
    print(f"  aligned over all bits: {errors} errors, by index: {result}")
    assert result == (0, 288), result
    received[100] ^= 1
    assert bits.compare_sent(received, times, sent, prbs.PERIOD, shift, 6e-9, UI, 7e-9) == (1, 288)


def test_compare_sent_numbers_bits_from_a_rough_latency():
    print("compare_sent: a latency 40 UI early or late numbers the bits alike, a wrong shift counts errors")
    sent = prbs.prbs7(300)
    received, times = timed_stream(range(140, 300), sent, 6e-9, 7e-9)
    shift = 140 % prbs.PERIOD
    for latency in (7e-9 - 40 * UI, 7e-9, 7e-9 + 40 * UI):
        assert bits.compare_sent(received, times, sent, prbs.PERIOD, shift, 6e-9, UI, latency) == (0, 160)
    errors, compared = bits.compare_sent(received, times, sent, prbs.PERIOD, shift + 1, 6e-9, UI, 7e-9)
    print(f"  shift one bit off: {errors} errors of {compared}")
    assert compared == 159 and errors > 50


@pytest.mark.parametrize("case, change", [
    ("one time too few", lambda r, t: (r, t[:-1])),
    ("times out of order", lambda r, t: (r, t[:5] + [t[6], t[5]] + t[7:])),
    ("bits two units apart", lambda r, t: (r, [2 * value for value in t])),
    ("a missing time", lambda r, t: (r, t[:3] + [float("nan")] + t[4:])),
    ("garbled bit", lambda r, t: (r[:3] + [2] + r[4:], t)),
    ("nothing inside the pattern", lambda r, t: (r, [value + 400 * UI for value in t])),
])
def test_compare_sent_rejects(case, change):
    print(f"compare_sent: {case} must raise ValueError")
    sent = prbs.prbs7(300)
    received, times = change(*timed_stream(range(10, 100), sent, 6e-9, 7e-9))
    with pytest.raises(ValueError):
        bits.compare_sent(received, times, sent, prbs.PERIOD, 10, 6e-9, UI, 7e-9)


@pytest.mark.parametrize("errors, mean", [
    ([12e-12, -30e-12], -9e-12),
    ([-30e-12, 12e-12], -9e-12),
    ([-303e-12, 291e-12], 306.5e-12),
    ([291e-12, -303e-12], 306.5e-12),
    ([100e-12, 100e-12 - UI], 100e-12),
])
def test_circular_mean_wraps_at_half_a_unit(errors, mean):
    print(f"circular_mean: {[round(value * 1e12, 1) for value in errors]} ps average to {mean * 1e12:.1f} ps")
    result = timing.circular_mean(errors, UI)
    print(f"  got {result * 1e12:.2f} ps")
    assert abs(result - mean) < 0.6e-12, result


def test_circular_mean_rejects():
    print("circular_mean: no errors, NaN, a zero unit and opposite points must raise ValueError")
    for errors, unit in (([], UI), ([np.nan, 0.0], UI), ([0.0], 0.0), ([0.0, UI / 2], UI)):
        with pytest.raises(ValueError):
            timing.circular_mean(errors, unit)


def test_edge_spacing_reads_the_gap_in_either_order():
    print("edge_spacing: clocks 600 ps apart read 600 ps one way and 650 ps the other")
    period = 2 * UI
    first = 1e-9 + period * np.arange(20)
    second = first + 600e-12 + 2e-12 * np.sin(np.arange(20))
    forward = timing.edge_spacing(first, second)
    backward = timing.edge_spacing(second, first)
    print(f"  forward {forward * 1e12:.2f} ps, backward {backward * 1e12:.2f} ps")
    assert abs(forward - 600e-12) < 2.1e-12 and abs(backward - 650e-12) < 2.1e-12


def test_edge_spacing_rejects():
    print("edge_spacing: too few pairs, unordered edges and NaN must raise ValueError")
    first = 1e-9 + 2 * UI * np.arange(20)
    with pytest.raises(ValueError):
        timing.edge_spacing(first, first[:5] + 1e-10)
    with pytest.raises(ValueError):
        timing.edge_spacing(first[::-1], first + 1e-10)
    with pytest.raises(ValueError):
        timing.edge_spacing(np.append(first, np.nan), first + 1e-10)
