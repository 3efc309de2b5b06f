"""Bit capture and comparison."""

import numbers

import numpy as np

from lane import waveform

# Largest ratio of the best rotation's errors to the second best's
MARGIN = 0.75


def _bit_list(bits, label):
    """Return bits as an int array of 0 and 1 or fail."""
    array = np.asarray(bits)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{label} must be a non-empty list of bits")
    if not np.all((array == 0) | (array == 1)):
        raise ValueError(f"{label} holds values other than 0 and 1")
    return array.astype(int)


def sample_words(time, q_list, clock, vdd, delay):
    """Read q_list (q0 first) at each rising clock crossing of vdd/2 plus delay, as words [q0, q1, ...].

    Edges whose sampling instant falls outside the record give no word. A q within 10 % of vdd/2 fails.
    """
    if not q_list:
        raise ValueError("q_list is empty")
    vdd = float(vdd)
    delay = float(delay)
    if not np.isfinite(vdd) or vdd <= 0:
        raise ValueError(f"vdd must be positive, not {vdd}")
    if not np.isfinite(delay):
        raise ValueError("delay is NaN or infinity")
    time, clock = waveform.checked_trace(time, clock, "clock")
    signals = [waveform.checked_trace(time, q, f"q{index}")[1] for index, q in enumerate(q_list)]

    # Place the sampling instants
    instants = waveform.crossings(time, clock, vdd / 2, "rise") + delay
    instants = instants[(instants >= time[0]) & (instants <= time[-1])]
    if instants.size == 0:
        raise ValueError("no sampling instant lies inside the record")

    # Read each q and reject unsettled bits
    band = 0.1 * vdd / 2
    columns = []
    for index, signal in enumerate(signals):
        level = np.interp(instants, time, signal)
        unsettled = np.abs(level - vdd / 2) < band
        if np.any(unsettled):
            where = instants[int(np.argmax(unsettled))]
            raise ValueError(f"q{index} is unsettled at t = {where:.6g} s "
                             f"({level[int(np.argmax(unsettled))]:.3f} V, within {band:.3f} V of vdd/2)")
        columns.append((level > vdd / 2).astype(int))
    return [list(map(int, word)) for word in np.array(columns).T]


def interleave(rising_bits, falling_bits):
    """Merge two half-rate streams as r0 f0 r1 f1 ..., cut to the shorter length."""
    rising = _bit_list(rising_bits, "rising_bits")
    falling = _bit_list(falling_bits, "falling_bits")
    length = min(rising.size, falling.size)
    merged = np.empty(2 * length, dtype=int)
    merged[0::2] = rising[:length]
    merged[1::2] = falling[:length]
    return merged.tolist()


def align_and_compare(received, sent_period, min_bits):
    """Align received to the repeated sent_period and count mismatches over every received bit.

    Returns (errors, compared, shift, inverted) with received[k] matching sent_period[(k + shift) % period].
    An inverted match gives inverted=True, its shift, and the best non-inverted count as errors.
    """
    received = _bit_list(received, "received")
    sent = _bit_list(sent_period, "sent_period")
    if isinstance(min_bits, bool) or not isinstance(min_bits, numbers.Integral) or min_bits <= 0:
        raise ValueError(f"min_bits must be a positive integer, not {min_bits!r}")
    if received.size < min_bits:
        raise ValueError(f"{received.size} bits received, at least {min_bits} are needed")
    if sent.size < 2:
        raise ValueError("sent_period must hold at least 2 bits")

    # Count mismatches for every rotation and both polarities
    period = sent.size
    repeated = sent[np.arange(received.size + period) % period]
    straight = np.array([np.count_nonzero(repeated[shift:shift + received.size] != received)
                         for shift in range(period)])
    inverse = received.size - straight

    # Demand a clear best
    ranked = np.sort(np.concatenate([straight, inverse]))
    best, second = ranked[0], ranked[1]
    if not best <= MARGIN * second or best == second:
        raise ValueError(f"no unique alignment: best rotation has {best} errors, the second best {second}, "
                         f"of {received.size} bits")

    # Report the polarity that matched
    shift = int(np.argmin(straight))
    if inverse.min() < straight.min():
        return int(straight.min()), int(received.size), int(np.argmin(inverse)), True
    return int(straight[shift]), int(received.size), shift, False


def compare_sent(received, times, sent, period, shift, start, unit, latency):
    """Compare each received bit with the bit sent at the same index, and count errors over the sent range.

    sent repeats every period bits, received[k] must already match that repetition at rotation shift, as
    align_and_compare reports it, and times[k] is the time of received[k]. The index of received[0] is the
    number congruent to shift modulo period that lies nearest to (times[0] - start - latency) / unit, so
    latency has to be known only within half a period. Bits received before the first or after the last sent
    bit are not compared. Returns (errors, compared).
    """
    received = _bit_list(received, "received")
    sent = _bit_list(sent, "sent")
    times = np.asarray(times, dtype=float)
    if times.shape != received.shape:
        raise ValueError(f"{times.size} times are given for {received.size} received bits")
    for name, value in (("start", start), ("unit", unit), ("latency", latency)):
        if not np.isfinite(value):
            raise ValueError(f"{name} is NaN or infinity")
    if unit <= 0:
        raise ValueError(f"unit must be positive, not {unit}")
    if isinstance(period, bool) or not isinstance(period, numbers.Integral) or period <= 0:
        raise ValueError(f"period must be a positive integer, not {period!r}")
    if not np.all(np.isfinite(times)):
        raise ValueError("a received bit has no valid time")

    # Demand rising times at one bit a unit interval on average
    if received.size > 1:
        if np.any(np.diff(times) <= 0):
            raise ValueError("the received bits are not in time order")
        mean = (times[-1] - times[0]) / (received.size - 1)
        if abs(mean - unit) > unit / 10:
            raise ValueError(f"the received bits come every {mean:.4e} s on average, not every {unit:.4e} s")

    # Number the received bits by the sent pattern
    estimate = (times[0] - start - latency) / unit
    first = shift + period * round((estimate - shift) / period)
    indices = first + np.arange(received.size)
    inside = (indices >= 0) & (indices < sent.size)
    if not np.any(inside):
        raise ValueError(f"no received bit falls inside the {sent.size} bits sent (first index {first})")
    return int(np.count_nonzero(received[inside] != sent[indices[inside]])), int(np.count_nonzero(inside))
