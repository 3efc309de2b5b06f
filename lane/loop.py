"""DLL loop figures from the lane's waveforms."""

import numpy as np

from lane import waveform

# Time from a toggle of the detector's decided flag to the reading of early
READ_AFTER = 100e-12


def early_share(time, early, decided, vdd, start):
    """Share of the detector's resolved decisions after start that said early, and their count.

    A decision is a crossing of vdd/2 by decided, either way, and its result is early's level READ_AFTER later.
    """
    time, early = waveform.checked_trace(time, early, "early")
    _, decided = waveform.checked_trace(time, decided, "decided")
    if not np.isfinite(vdd) or vdd <= 0:
        raise ValueError(f"vdd must be positive, not {vdd}")

    # Read early after each decision
    toggles = waveform.crossings(time, decided, vdd / 2, "both")
    toggles = toggles[(toggles > start) & (toggles + READ_AFTER <= time[-1])]
    if toggles.size < 8:
        raise ValueError(f"the detector resolved {toggles.size} decisions after {start:.4g} s, at least 8 are needed")
    levels = np.interp(toggles + READ_AFTER, time, early)
    unsettled = np.abs(levels - vdd / 2) < 0.1 * vdd
    if np.any(unsettled):
        raise ValueError(f"early is unsettled {READ_AFTER:.1e} s after the decision at {toggles[np.argmax(unsettled)]:.6g} s")
    return float(np.mean(levels > vdd / 2)), int(toggles.size)


def codes(time, bits, vdd, start, step):
    """The DLL code read every step from start to the end of the record, from its bits (most significant first)."""
    if not bits:
        raise ValueError("no code bits are given")
    if not np.isfinite(step) or step <= 0:
        raise ValueError(f"step must be positive, not {step}")
    time = np.asarray(time, dtype=float)
    instants = np.arange(start, time[-1], step)
    if instants.size == 0:
        raise ValueError(f"the record ends before {start:.4g} s")
    value = np.zeros(instants.size, dtype=int)
    for signal in bits:
        _, signal = waveform.checked_trace(time, signal, "code bit")
        level = np.interp(instants, time, signal)
        if np.any(np.abs(level - vdd / 2) < 0.1 * vdd):
            raise ValueError("a code bit is between levels at a reading")
        value = 2 * value + (level > vdd / 2)
    return value


def code_offset(read, preset):
    """Largest distance in codes between the loop's codes and the preset, and the count of code changes."""
    read = np.asarray(read, dtype=int)
    if read.ndim != 1 or read.size == 0:
        raise ValueError("no code was read")
    return int(np.max(np.abs(read - int(preset)))), int(np.count_nonzero(np.diff(read)))
