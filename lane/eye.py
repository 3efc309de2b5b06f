"""Eye folding on the sent UI grid."""

import numbers

import numpy as np

from lane import waveform

# Phase points across one UI
BINS = 200

# Least mean samples per folded UI
MIN_SAMPLES_PER_UI = 8


class EyeClosed(ValueError):
    """Raised when no phase of the UI is open at 0 V; opening and phase give the best point."""

    def __init__(self, message, opening, phase):
        super().__init__(message)
        self.opening = opening
        self.phase = phase


def _parities(parity):
    """Return parity (0, 1 or a set of them) as a set."""
    if isinstance(parity, numbers.Integral) and not isinstance(parity, bool):
        chosen = {int(parity)}
    else:
        try:
            chosen = set(parity)
        except TypeError:
            raise ValueError(f"parity must be 0, 1 or a set of them, not {parity!r}") from None
    if not chosen or not chosen <= {0, 1} or any(isinstance(value, bool) for value in chosen):
        raise ValueError(f"parity must be 0, 1 or a set of them, not {parity!r}")
    return chosen


def _run_edge(phases, margin, inside, outside):
    """Return the phase where margin crosses 0 between an open and a closed phase point."""
    share = margin[inside] / (margin[inside] - margin[outside])
    return phases[inside] + share * (phases[outside] - phases[inside])


def fold_eye(time, diff, ui, t_first, sent_bits, parity, bins=BINS):
    """Fold diff on the UI grid from t_first, keeping bits whose index parity is in parity.

    Returns height (V), width_ui, centre and edges (s within the UI) and bits folded. sent_bits[k] is the bit in UI k.
    """
    time, diff = waveform.checked_trace(time, diff, "diff")
    ui, t_first = float(ui), float(t_first)
    if not np.isfinite(ui) or ui <= 0:
        raise ValueError(f"ui must be positive, not {ui}")
    if not np.isfinite(t_first):
        raise ValueError("t_first is NaN or infinity")
    if isinstance(bins, bool) or not isinstance(bins, numbers.Integral) or bins < 8:
        raise ValueError(f"bins must be an integer of at least 8, not {bins!r}")
    sent = np.asarray(sent_bits)
    if sent.ndim != 1 or sent.size == 0 or not np.all((sent == 0) | (sent == 1)):
        raise ValueError("sent_bits must be a non-empty list of 0 and 1")
    chosen = _parities(parity)

    # Select whole UIs inside the record
    index = np.arange(sent.size)
    starts = t_first + index * ui
    keep = np.isin(index % 2, list(chosen)) & (starts >= time[0]) & (starts + ui <= time[-1])
    if not np.any(keep):
        raise ValueError(f"no UI of parity {sorted(chosen)} lies inside the record from t_first = {t_first:.6g} s")
    index, starts = index[keep], starts[keep]
    ones, zeros = sent[index] == 1, sent[index] == 0
    if not np.any(ones) or not np.any(zeros):
        raise ValueError("the folded bits need at least one 1 and one 0")

    # Check the sample density
    span = (time >= starts[0]) & (time <= starts[-1] + ui)
    per_ui = np.count_nonzero(span) / ((starts[-1] + ui - starts[0]) / ui)
    if per_ui < MIN_SAMPLES_PER_UI:
        raise ValueError(f"{per_ui:.1f} samples per UI, at least {MIN_SAMPLES_PER_UI} are needed")

    # Fold the bits
    phases = np.linspace(0.0, ui, bins + 1)
    folded = np.interp(starts[:, None] + phases[None, :], time, diff)
    lowest_one = folded[ones].min(axis=0)
    highest_zero = folded[zeros].max(axis=0)
    opening = lowest_one - highest_zero
    margin = np.minimum(lowest_one, -highest_zero)

    # Find the longest open run at 0 V
    open_points = margin > 0
    if not np.any(open_points):
        best = int(np.argmax(opening))
        raise EyeClosed(f"eye closed at 0 V: best opening {opening[best] * 1e3:.1f} mV "
                        f"at {phases[best] / ui:.3f} UI", float(opening[best]), float(phases[best]))
    padded = np.concatenate([[False], open_points, [False]]).astype(int)
    changes = np.diff(padded)
    run_starts = np.flatnonzero(changes == 1)
    run_ends = np.flatnonzero(changes == -1) - 1
    longest = int(np.argmax(run_ends - run_starts))
    first, last = run_starts[longest], run_ends[longest]

    # Interpolate the edges between phase points
    start = phases[0] if first == 0 else _run_edge(phases, margin, first, first - 1)
    end = phases[-1] if last == bins else _run_edge(phases, margin, last, last + 1)
    centre = (start + end) / 2
    height = float(np.interp(centre, phases, opening))
    return {
        "height": height,
        "width_ui": float((end - start) / ui),
        "centre": float(centre),
        "edges": (float(start), float(end)),
        "bits": int(index.size),
    }


def worse(eyes):
    """Return a copy of the eye with the smaller height (the first on a tie), adding "index" and "heights"."""
    eyes = list(eyes)
    if len(eyes) < 2:
        raise ValueError(f"worse needs at least two eyes, got {len(eyes)}")
    heights = []
    for number, result in enumerate(eyes):
        if not isinstance(result, dict) or "height" not in result:
            raise ValueError(f"eye {number} has no height")
        height = float(result["height"])
        if not np.isfinite(height):
            raise ValueError(f"eye {number} has height {height}")
        heights.append(height)

    # Keep the lower eye
    chosen = int(np.argmin(heights))
    result = dict(eyes[chosen])
    result["index"] = chosen
    result["heights"] = heights
    return result
