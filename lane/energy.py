"""Supply energy per bit."""

import numbers

import numpy as np

from lane import waveform


def energy_per_bit(time, current, vdd, t_start, t_stop, bits):
    """Return vdd times the charge drawn over [t_start, t_stop], per bit, in joules.

    current is in amperes, positive into the circuit, integrated by the trapezoid rule with the ends interpolated.
    """
    time, current = waveform.checked_trace(time, current, "current")
    vdd, t_start, t_stop = float(vdd), float(t_start), float(t_stop)
    if not np.isfinite(vdd) or vdd <= 0:
        raise ValueError(f"vdd must be positive, not {vdd}")
    if isinstance(bits, bool) or not isinstance(bits, numbers.Integral) or bits <= 0:
        raise ValueError(f"bits must be a positive integer, not {bits!r}")
    if not (np.isfinite(t_start) and np.isfinite(t_stop)) or t_stop <= t_start:
        raise ValueError(f"the interval {t_start:.6g} s to {t_stop:.6g} s is empty or not finite")
    if t_start < time[0] or t_stop > time[-1]:
        raise ValueError(f"the interval {t_start:.6g} s to {t_stop:.6g} s leaves the record "
                         f"({time[0]:.6g} s to {time[-1]:.6g} s)")

    # Cut the record at the interval's ends
    inside = (time > t_start) & (time < t_stop)
    times = np.concatenate([[t_start], time[inside], [t_stop]])
    currents = np.concatenate([[np.interp(t_start, time, current)], current[inside],
                               [np.interp(t_stop, time, current)]])

    # Integrate the charge
    charge = float(np.sum(0.5 * (currents[1:] + currents[:-1]) * np.diff(times)))
    energy = vdd * charge
    if energy <= 0:
        raise ValueError(f"total energy {energy:.6g} J is not positive, check the current's sign")
    return energy / bits
