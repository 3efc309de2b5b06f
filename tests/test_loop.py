"""Tests of the lane's DLL loop figures and sampling margin"""

import numpy as np
import pytest

from lane import loop, timing

VDD = 1.8
PS = 1e-12


def detector(pattern, period=1.25e-9, points=50):
    """A detector record: decided toggles once a period, early settles to each pattern bit 50 ps before."""
    time = np.linspace(0.0, period * (len(pattern) + 1), points * (len(pattern) + 1) + 1)
    decided = np.zeros_like(time)
    early = np.zeros_like(time)
    level = 0.0
    for index, bit in enumerate(pattern):
        toggle = (index + 1) * period
        level = VDD - level
        decided[time >= toggle] = level
        early[time >= toggle - 50 * PS] = VDD * bit
    return time, early, decided


def test_early_share_counts_early_decisions():
    print("checking the early share of a detector that says early on 3 of 12 decisions")
    time, early, decided = detector([1, 0, 0, 0] * 3)
    share, count = loop.early_share(time, early, decided, VDD, 0.0)
    assert count == 12
    assert share == pytest.approx(0.25)


def test_early_share_is_not_its_complement():
    print("checking that a detector saying late on 3 of 12 decisions reads 0.75, not 0.25")
    time, early, decided = detector([0, 1, 1, 1] * 3)
    assert loop.early_share(time, early, decided, VDD, 0.0)[0] == pytest.approx(0.75)


def test_early_share_starts_at_its_start():
    print("checking that decisions before the start are left out")
    time, early, decided = detector([1] * 6 + [0] * 10)
    share, count = loop.early_share(time, early, decided, VDD, 6.6 * 1.25e-9)
    assert count == 10
    assert share == 0.0


def test_early_share_fails_on_a_silent_detector():
    print("checking that a detector with too few decisions fails")
    time, early, decided = detector([1, 0, 1])
    with pytest.raises(ValueError, match="at least 8"):
        loop.early_share(time, early, decided, VDD, 0.0)
    with pytest.raises(ValueError):
        loop.early_share(time, early[:-1], decided, VDD, 0.0)


def test_codes_read_most_significant_bit_first():
    print("checking code 5 then code 6 from three bits, most significant first")
    time = np.linspace(0.0, 20e-9, 201)
    high = np.full_like(time, VDD)
    low = np.zeros_like(time)
    middle = np.where(time < 10e-9, 0.0, VDD)
    last = np.where(time < 10e-9, VDD, 0.0)
    read = loop.codes(time, [high, middle, last], VDD, 1e-9, 2e-9)
    assert list(read[:4]) == [5, 5, 5, 5]
    assert list(read[-4:]) == [6, 6, 6, 6]
    with pytest.raises(ValueError):
        loop.codes(time, [high, np.full_like(time, VDD / 2)], VDD, 1e-9, 2e-9)
    with pytest.raises(ValueError):
        loop.codes(time, [], VDD, 1e-9, 2e-9)
    assert list(loop.codes(time, [low], VDD, 1e-9, 5e-9)) == [0, 0, 0, 0]


def test_code_offset_takes_the_largest_distance_either_way():
    print("checking the code offset in both directions and the count of changes")
    assert loop.code_offset([20, 20, 21, 20, 21], 20) == (1, 3)
    assert loop.code_offset([20, 19, 18, 19], 20) == (2, 3)
    assert loop.code_offset([18, 19, 20, 19], 20) == (2, 3)
    with pytest.raises(ValueError):
        loop.code_offset([], 20)


def test_sampling_margin_from_either_side():
    print("checking the margin of a point 30 ps late and 30 ps early in an eye 400 ps wide")
    edges = (100 * PS, 500 * PS)
    assert timing.sampling_margin(30 * PS, edges, 625 * PS) == pytest.approx(170 * PS)
    assert timing.sampling_margin(-30 * PS, edges, 625 * PS) == pytest.approx(170 * PS)
    assert timing.sampling_margin(250 * PS, edges, 625 * PS) == pytest.approx(-50 * PS)
    with pytest.raises(ValueError):
        timing.sampling_margin(0.0, (500 * PS, 100 * PS), 625 * PS)
    with pytest.raises(ValueError):
        timing.sampling_margin(float("nan"), edges, 625 * PS)


def test_next_edge_delays_pair_each_edge_with_the_next():
    print("checking the pairing of edges with the next edge of another list")
    assert timing.next_edge_delays([1.0, 3.0, 5.0], [2.5, 3.5]) == pytest.approx([1.5, 0.5])
    assert timing.next_edge_delays([3.0], [1.0, 2.0]) == []
    assert timing.next_edge_delays([2.0, 1.0], [1.5, 2.2]) == pytest.approx([0.2, 0.5])
