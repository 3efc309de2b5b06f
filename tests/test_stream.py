"""Tests of the two-sided bit stream"""

import pytest

from lane.stream import place_words

PERIOD = 1.25e-9


def merge_words(rising, falling, period):
    """Bits of place_words alone, in time order."""
    return [bit for _, bit in place_words(rising, falling, period)]


def words_of(bits_in_order, offset):
    """Split an ordered stream into rising and falling words as the demultiplexers deliver them."""
    rising, falling = bits_in_order[0::2], bits_in_order[1::2]
    made = {"r": [], "f": []}
    for side, side_bits, shift in (("r", rising, 0.0), ("f", falling, PERIOD / 2)):
        for index in range(len(side_bits) // 4):
            edge = offset + shift + (4 * index + 3) * PERIOD + 2 * PERIOD
            made[side].append((edge, side_bits[4 * index:4 * index + 4]))
    return made["r"], made["f"]


def test_order_is_restored():
    print("checking that rising and falling words merge into the sent order")
    sent = [1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 0, 1, 1, 0, 1, 1]
    rising, falling = words_of(sent, 3e-9)
    placed = place_words(rising, falling, PERIOD)
    assert [bit for _, bit in placed] == sent
    print("checking that the bits are placed half a period apart")
    times = [time for time, _ in placed]
    assert all(abs(after - before - PERIOD / 2) < 1e-15 for before, after in zip(times, times[1:])), times


def test_sides_swapped_in_time_change_the_order():
    print("checking that a falling side placed a period early puts its bits first")
    sent = [1, 0, 0, 1, 1, 1, 0, 1]
    rising, falling = words_of(sent, 3e-9)
    early = [(edge - PERIOD, word) for edge, word in falling]
    merged = merge_words(rising, early, PERIOD)
    assert merged[:2] == [0, 1], merged


def test_missing_word_breaks_alternation():
    print("checking that a dropped word in the middle fails")
    sent = [1, 0] * 12
    rising, falling = words_of(sent, 3e-9)
    with pytest.raises(ValueError, match="follow each other"):
        merge_words(rising, falling[:1] + falling[2:], PERIOD)


def test_garbled_and_empty_input_fails():
    print("checking that empty, short or non-binary words fail")
    rising, falling = words_of([1, 0] * 8, 3e-9)
    with pytest.raises(ValueError):
        merge_words([], falling, PERIOD)
    with pytest.raises(ValueError):
        merge_words([(1e-9, [1, 0, 1])], falling, PERIOD)
    with pytest.raises(ValueError):
        merge_words([(1e-9, [1, 0, 2, 0])], falling, PERIOD)
    with pytest.raises(ValueError):
        merge_words(rising, falling, 0.0)
