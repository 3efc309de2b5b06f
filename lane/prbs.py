"""Pseudo-random bit patterns."""

import numbers

PERIOD = 127

# Polynomial of each kind as (order, tap) of x^order + x^tap + 1
POLYNOMIALS = {"prbs7": (7, 6), "prbs9": (9, 5)}


def _count(count):
    """Return count as a positive int or fail."""
    if isinstance(count, bool) or not isinstance(count, numbers.Integral) or count <= 0:
        raise ValueError(f"count must be a positive integer, not {count!r}")
    return int(count)


def _lfsr(order, tap, count, seed):
    """Return count bits of the Fibonacci shift register for x^order + x^tap + 1."""
    mask = (1 << order) - 1
    if isinstance(seed, bool) or not isinstance(seed, numbers.Integral) or not 0 < seed <= mask:
        raise ValueError(f"seed must be an integer from 1 to {mask:#x} for order {order}, not {seed!r}")

    # Shift the register, feeding back stages order and tap
    state = int(seed)
    bits = []
    for _ in range(_count(count)):
        bit = ((state >> (order - 1)) ^ (state >> (tap - 1))) & 1
        state = ((state << 1) | bit) & mask
        bits.append(bit)
    return bits


def prbs7(count, seed=0x7F):
    """Return count bits of PRBS7 (x^7 + x^6 + 1, period 127) as a list of 0 and 1."""
    return _lfsr(7, 6, count, seed)


def pattern(kind, count, seed=None):
    """Return count bits of an aggressor pattern: "prbs7", "prbs9" or "clock".

    seed is the register's start state for a PRBS (all ones by default) and the first bit for "clock" (0 by default).
    """
    # Alternate the clock pattern
    if kind == "clock":
        first = 0 if seed is None else seed
        if isinstance(first, bool) or first not in (0, 1):
            raise ValueError(f"the clock pattern's seed is its first bit, 0 or 1, not {seed!r}")
        return [(first + index) % 2 for index in range(_count(count))]

    # Run the shift register
    if kind not in POLYNOMIALS:
        raise ValueError(f"pattern kind must be 'prbs7', 'prbs9' or 'clock', not {kind!r}")
    order, tap = POLYNOMIALS[kind]
    return _lfsr(order, tap, count, (1 << order) - 1 if seed is None else seed)
