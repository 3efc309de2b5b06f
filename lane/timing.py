"""Sampling point against the eye centre."""

import numpy as np


def _times(values, label):
    """Return values as a non-empty finite float array."""
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{label} must be a non-empty list of times")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{label} holds NaN or infinity")
    return array


def _bare(values):
    """Tell whether values is one list of times rather than one list a slicer."""
    return len(values) > 0 and all(np.ndim(value) == 0 for value in values)


def sampling_error(clock_edges, aperture, eye_centre_times):
    """Return (worst, means): each slicer's mean sampling error and the one of larger magnitude, in seconds.

    clock_edges[s] holds slicer s's clock rising 50 % crossings, aperture[s] its aperture offset from the slicer
    bench (sampling after the edge is positive, one number serves all slicers), and eye_centre_times[s] the
    absolute times of the middle of the eye width for the bits slicer s samples, increasing. A single list of
    edges with a single list of centres is one slicer. The error of an edge is edge + aperture minus the nearest
    centre, so a positive error samples late.
    """
    # Accept one slicer given bare
    clock_edges, eye_centre_times = list(clock_edges), list(eye_centre_times)
    if _bare(clock_edges) and _bare(eye_centre_times):
        clock_edges, eye_centre_times = [clock_edges], [eye_centre_times]
    count = len(clock_edges)
    if count == 0 or len(eye_centre_times) != count:
        raise ValueError(f"{count} lists of clock edges against {len(eye_centre_times)} lists of eye centres")
    apertures = np.atleast_1d(np.asarray(aperture, dtype=float))
    if apertures.size == 1:
        apertures = np.repeat(apertures, count)
    if apertures.ndim != 1 or apertures.size != count or not np.all(np.isfinite(apertures)):
        raise ValueError(f"aperture must be one finite number or one for each of the {count} slicers")

    # Measure each slicer
    means = []
    for slicer in range(count):
        edges = _times(clock_edges[slicer], f"clock edges of slicer {slicer}")
        centres = _times(eye_centre_times[slicer], f"eye centres of slicer {slicer}")
        if centres.size < 2 or np.any(np.diff(centres) <= 0):
            raise ValueError(f"eye centres of slicer {slicer} must be at least two increasing times")
        points = edges + apertures[slicer]

        # Refuse points beyond the centres' reach
        reach = np.median(np.diff(centres)) / 2
        outside = (points < centres[0] - reach) | (points > centres[-1] + reach)
        if np.any(outside):
            raise ValueError(f"slicer {slicer} samples at {points[outside][0]:.6g} s, more than half a centre "
                             f"spacing outside the eye centres ({centres[0]:.6g} s to {centres[-1]:.6g} s)")

        # Subtract the nearest centre
        right = np.clip(np.searchsorted(centres, points), 1, centres.size - 1)
        left = right - 1
        nearest = np.where(points - centres[left] <= centres[right] - points, centres[left], centres[right])
        means.append(float(np.mean(points - nearest)))

    # Keep the larger magnitude
    worst = max(means, key=abs)
    return worst, means
