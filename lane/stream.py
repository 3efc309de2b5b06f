"""Bit stream from two half-rate demultiplexers"""

import numpy


def place_words(rising, falling, period):
    """Place the words of the rising- and falling-edge demultiplexers in one time-ordered list of (time, bit).

    Each side is a list of (clock_edge_time, [q0, q1, q2, q3]) with q0 the earliest sample, and period is the
    strobe period. Bit i of a word is placed at edge - (3 - i) * period, the two sides are sorted together, and
    the list is cut to the span where both sides deliver. The sides must then alternate bit by bit.
    """
    if period <= 0:
        raise ValueError("the strobe period must be positive")
    placed = []
    for side, words in (("r", rising), ("f", falling)):
        if not words:
            raise ValueError(f"the {side} demultiplexer gave no words")
        for edge, word in words:
            if len(word) != 4 or any(bit not in (0, 1) for bit in word):
                raise ValueError(f"a word of the {side} demultiplexer is not four bits: {word}")
            if not numpy.isfinite(edge):
                raise ValueError(f"a word of the {side} demultiplexer has no valid time")
            placed += [(edge - (3 - index) * period, side, bit) for index, bit in enumerate(word)]
    placed.sort(key=lambda item: item[0])

    # Keep the span that both sides cover
    first = max(min(time for time, side, _ in placed if side == name) for name in ("r", "f"))
    last = min(max(time for time, side, _ in placed if side == name) for name in ("r", "f"))
    span = [item for item in placed if first - 0.75 * period <= item[0] <= last + 0.75 * period]
    for before, after in zip(span, span[1:]):
        if before[1] == after[1]:
            raise ValueError(f"two bits of the {before[1]} side follow each other near {before[0]:.4e} s")
    return [(time, bit) for time, _, bit in span]
