"""Tests of the lane's reads from rest and its reading of the demultiplexers."""

import numpy as np
import pytest

from lane import bench, prbs
from lane.simulation import UI, BenchError

VDD = 1.8
STEP = 10e-12


def test_reads_start_after_settling_and_keep_their_spacing():
    print("read_plan: reads on word clocks 0, 3, 7 and 10, the first static low 3.975 ns in, gaps of 3.1, 13.1, 3.1 ns")
    edges, starts = bench.read_plan({"word_delay": 1, "read_latency": 20e-9}, 4)
    assert edges == [0, 3, 7, 10]
    assert starts[0] == pytest.approx(3.975e-9)
    gaps = [later - bench.release_time(earlier) for earlier, later in zip(starts, starts[1:])]
    assert gaps == pytest.approx([3.125e-9, 13.125e-9, 3.125e-9])
    later, _ = bench.read_plan({"word_delay": 2, "read_latency": 20e-9}, 4)
    assert later == [1, 4, 8, 11]


def test_each_read_has_a_static_low_preamble_both_bursts_and_a_postamble():
    print("strobe_changes: 2T driven low, 36 edges from 2T on, release 1.5T after the last bit")
    start = 10e-9
    true_changes, complement_changes = bench.strobe_changes([start])
    assert len(true_changes) == 36
    assert true_changes[0] == (pytest.approx(start + 4 * UI), 1)
    assert true_changes[-1] == (pytest.approx(start + 39 * UI), 0)
    assert complement_changes[0] == (start, 1)
    assert complement_changes[-1] == (pytest.approx(start + 43 * UI), 0)
    assert bench.release_time(start) == pytest.approx(start + 43 * UI)


def test_data_runs_on_across_reads_and_rests_low():
    print("read_data and data_changes: one running PRBS7 cut into reads, bit 0 at 8 UI, low after bit 31")
    data = bench.read_data(4)
    assert sum(data["victim"], []) == prbs.prbs7(128)
    assert all(len(sent) == 32 for sent in data["victim"])
    assert data["aggressor_low"][0] != data["victim"][0]
    changes = bench.data_changes([10e-9, 40e-9], data["victim"][:2])
    assert changes[0][0] == pytest.approx(10e-9 + 8 * UI)
    assert changes[32] == (pytest.approx(10e-9 + 40 * UI), 0)
    assert changes[33][0] == pytest.approx(40e-9 + 8 * UI)


def words_trace(loads, words, stop):
    """Waveforms of one demux4: a 200 ps take pulse before each load time, q changing 50 ps before the pulse ends."""
    time = np.arange(0.0, stop, STEP)
    take = np.zeros_like(time)
    q = [np.zeros_like(time) for _ in range(4)]
    for load, word in zip(loads, words):
        take[(time >= load - 200e-12) & (time < load)] = VDD
        for index, bit in enumerate(word):
            q[index][time >= load - 50e-12] = VDD * bit
    return time, take, q


def burst_waves(starts, bits_by_read, drop=None):
    """Both demultiplexers' waveforms for reads of 32 bits, with the rising side taking the even bits."""
    loads = {"r": [], "f": []}
    words = {"r": [], "f": []}
    for start, sent in zip(starts, bits_by_read):
        for word in range(4):
            for side, parity in (("r", 0), ("f", 1)):
                bits = [sent[8 * word + 2 * index + parity] for index in range(4)]
                last_sample = start + 7.5e-9 + (8 * word + 6 + parity) * UI
                loads[side].append(last_sample + 600e-12)
                words[side].append(bits)
    if drop is not None:
        loads["f"].pop(drop)
        words["f"].pop(drop)
    stop = starts[-1] + 30e-9
    waves = {}
    for side in ("r", "f"):
        time, take, q = words_trace(loads[side], words[side], stop)
        waves["time"] = time
        waves[f"take{side}"] = take
        for index in range(4):
            waves[f"q{side}{index}"] = q[index]
    return waves


def test_received_bits_come_back_in_order_for_every_read():
    print("received: two reads of 32 bits come back bit for bit from four words a side")
    starts = [4e-9, 34e-9]
    sent = bench.read_data(2)["victim"]
    reads = bench.received(burst_waves(starts, sent), VDD, starts)
    assert reads == sent


def test_a_read_with_a_missing_word_fails():
    print("received: a read whose falling demux4 loaded three words must raise BenchError")
    starts = [4e-9, 34e-9]
    sent = bench.read_data(2)["victim"]
    with pytest.raises(BenchError, match="loaded 3 words in read 1"):
        bench.received(burst_waves(starts, sent, drop=5), VDD, starts)


def test_a_swapped_word_is_counted_as_errors_not_hidden():
    print("received: two words swapped on the rising side come back out of order")
    starts = [4e-9]
    sent = bench.read_data(1)["victim"]
    waves = burst_waves(starts, sent)
    shuffled = [list(sent[0])]
    shuffled[0][0:8], shuffled[0][8:16] = sent[0][8:16], sent[0][0:8]
    reads = bench.received(burst_waves(starts, shuffled), VDD, starts)
    assert reads[0] != sent[0]
    assert bench.received(waves, VDD, starts)[0] == sent[0]


def test_gate_clock_follows_the_reference_edge_at_every_tap():
    print("tap_clock: odd taps take a clock inverter, even taps and tap 0 (the last stage) a clock buffer")

    # Count the inversions from the reference, the replica stage, the line's stages and the tap buffer
    for tap in range(8):
        stages = 1 + (tap if tap else 8)
        buffer_rises = (stages + 1) % 2 == 0
        cell = "sky130_fd_sc_hd__clkbuf_1" if buffer_rises else "sky130_fd_sc_hd__clkinv_1"
        assert bench.tap_clock(tap) == (f"xdll.xline.tb{tap if tap else 8}", cell)
        assert bench.tap_direction(tap) == ("rise" if stages % 2 == 0 else "fall")
    with pytest.raises(BenchError):
        bench.tap_clock(8)


MODEL_CENTRES = {"eye_centre_rise_dq1_ps": 424.4, "eye_centre_fall_dq1_ps": 424.0}


@pytest.mark.parametrize("rising, falling", [(1054.9e-12, 1048.9e-12), (1048.9e-12, 1054.9e-12)])
def test_eye_centre_gaps_add_the_flight_to_the_model(rising, falling):
    print("checking each slicer's eye centre gap against the model's, unequal centres in both orders")
    gaps = bench.eye_centre_gaps({"rising": rising, "falling": falling}, MODEL_CENTRES, 618.8e-12)
    assert gaps["rising"] == pytest.approx(rising - 1043.2e-12, abs=0.01e-12)
    assert gaps["falling"] == pytest.approx(falling - 1042.8e-12, abs=0.01e-12)


def test_eye_centre_gaps_refuse_a_missing_centre():
    print("checking that a model run without a falling eye centre, or a lane without one, fails")
    with pytest.raises(BenchError, match="eye_centre_fall_dq1_ps"):
        bench.eye_centre_gaps({"rising": 1e-9, "falling": 1e-9}, {"eye_centre_rise_dq1_ps": 424.4}, 618.8e-12)
    with pytest.raises(BenchError, match="falling"):
        bench.eye_centre_gaps({"rising": 1e-9}, MODEL_CENTRES, 618.8e-12)
    with pytest.raises(BenchError, match="finite"):
        bench.eye_centre_gaps({"rising": float("nan"), "falling": 1e-9}, MODEL_CENTRES, 618.8e-12)
