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


def edge_errors(clock_edges, aperture, centres, reach):
    """Sampling error of the clock edge that samples each bit, one error for each centre, in order.

    clock_edges are one slicer's clock rising 50 % crossings, aperture its aperture offset (sampling after the edge
    is positive) and centres the absolute times of the middle of the eye width for the bits that it samples. Each
    bit takes the edge whose sampling point lies nearest its centre, and that point must lie within reach of it.
    A bit with no sampling point in reach, or two bits taking one edge, fails, so that a lost clock edge can never
    pass as a small error. A positive error samples late.
    """
    edges = _times(clock_edges, "clock edges")
    centres = _times(centres, "eye centres")
    if not np.isfinite(aperture):
        raise ValueError("the aperture is NaN or infinity")
    if not np.isfinite(reach) or reach <= 0:
        raise ValueError(f"reach must be a positive time, not {reach}")
    if np.any(np.diff(edges) <= 0) or np.any(np.diff(centres) <= 0):
        raise ValueError("clock edges and eye centres must be increasing times")

    # Take the nearest sampling point for each bit
    points = edges + aperture
    right = np.clip(np.searchsorted(points, centres), 0, points.size - 1)
    left = np.maximum(right - 1, 0)
    nearest = np.where(np.abs(points[left] - centres) <= np.abs(points[right] - centres), left, right)
    errors = points[nearest] - centres

    # Refuse a bit that no edge samples
    missing = np.abs(errors) > reach
    if np.any(missing):
        where = int(np.argmax(missing))
        raise ValueError(f"the bit centred at {centres[where]:.6g} s has no clock edge within "
                         f"{reach * 1e12:.0f} ps (nearest sampling point {errors[where] * 1e12:+.1f} ps from it)")
    if np.any(np.diff(nearest) == 0):
        where = int(np.argmax(np.diff(nearest) == 0))
        raise ValueError(f"the bits centred at {centres[where]:.6g} s and {centres[where + 1]:.6g} s take one "
                         "clock edge")
    return errors


def worst_error(errors):
    """The error of largest magnitude, with its sign."""
    values = np.asarray(errors, dtype=float).ravel()
    if values.size == 0:
        raise ValueError("no errors to take the worst of")
    if not np.all(np.isfinite(values)):
        raise ValueError("an error is NaN or infinity")
    return float(values[int(np.argmax(np.abs(values)))])


def extreme_gaps(errors, earliest, latest):
    """The earliest and the latest error less the model's earliest and latest, as (early gap, late gap).

    Comparing each end with its own end keeps a slicer whose edges straddle its eye centre from being judged
    on one end here and the other end in the model.
    """
    values = np.asarray(errors, dtype=float).ravel()
    if values.size == 0:
        raise ValueError("no errors to compare")
    if not np.all(np.isfinite(values)) or not np.isfinite(earliest) or not np.isfinite(latest):
        raise ValueError("an error is NaN or infinity")
    if earliest > latest:
        raise ValueError(f"the model's earliest edge {earliest} lies after its latest {latest}")
    return float(values.min() - earliest), float(values.max() - latest)


def worst_by_label(errors, labels):
    """The worst error of each label (for example the DLL code at each edge), as a dict in label order."""
    values = np.asarray(errors, dtype=float)
    labels = list(labels)
    if values.ndim != 1 or values.size == 0 or len(labels) != values.size:
        raise ValueError(f"{values.size} errors against {len(labels)} labels")
    found = {}
    for label in sorted(set(labels)):
        found[label] = worst_error([value for value, mark in zip(values, labels) if mark == label])
    return found


def circular_mean(errors, unit):
    """Mean of sampling errors taken on a circle of one unit interval, in (-unit/2, unit/2].

    A sampling point half a unit early is as far from the eye centre as one half a unit late, so two slicers at
    -0.48 and +0.47 UI sit together on the eye's edge, where an arithmetic mean would put them in its middle.
    """
    values = _times(errors, "errors")
    if not np.isfinite(unit) or unit <= 0:
        raise ValueError(f"unit must be a positive time, not {unit}")

    # Average the points as unit vectors
    angles = 2 * np.pi * values / unit
    sine, cosine = np.sin(angles).mean(), np.cos(angles).mean()
    if np.hypot(sine, cosine) < 1e-6:
        raise ValueError("the errors spread evenly round the unit interval, so they have no mean")
    mean = np.arctan2(sine, cosine) * unit / (2 * np.pi)
    return float(unit / 2 if mean <= -unit / 2 else mean)


def next_edge_delays(first_edges, second_edges):
    """Time from each edge of one list to the next edge of the other, for the edges that have one."""
    second = np.asarray(second_edges, dtype=float)
    delays = []
    for edge in np.asarray(first_edges, dtype=float):
        later = second[second > edge]
        if later.size:
            delays.append(float(later[0] - edge))
    return delays


def edge_spacing(first_edges, second_edges, count=8):
    """Median time from each of the last count edges of one clock to the next edge of another.

    Two slicer clocks meant to sample alternate bits should read one unit interval, whatever delay they share.
    """
    first = _times(first_edges, "first edges")
    second = _times(second_edges, "second edges")
    if np.any(np.diff(first) <= 0) or np.any(np.diff(second) <= 0):
        raise ValueError("clock edges must be increasing times")

    # Pair each of the last edges with the next edge of the other clock
    spacings = next_edge_delays(first, second)
    if len(spacings) < count:
        raise ValueError(f"only {len(spacings)} edges are followed by an edge of the other clock, {count} are needed")
    return float(np.median(spacings[-count:]))


def sampling_margin(error, edges, unit):
    """Shorter distance from a sampling point to its eye's edges at 0 V, in seconds.

    error is the sampling point less the middle of the eye width, and edges the eye's opening (start, end) within
    the unit interval, as eye.fold_eye gives them. A point outside the opening gives a negative margin.
    """
    start, end = (float(edge) for edge in edges)
    if not all(np.isfinite([error, start, end, unit])) or unit <= 0:
        raise ValueError("error, edges and unit must be finite, and unit positive")
    if not 0 <= start < end <= unit:
        raise ValueError(f"the eye's edges {start:.4g} s and {end:.4g} s do not open inside one unit interval")
    half = (end - start) / 2
    return float(half - abs(error))
