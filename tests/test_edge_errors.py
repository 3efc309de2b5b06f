"""Tests of the sampling error on every edge."""

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from lane import timing  # noqa: E402

UI = 625e-12
PERIOD = 2 * UI
APERTURE = 12e-12
REACH = UI / 2


def slicer_clock(first_centre, count, offset=0.0):
    """Centres of every second bit and a clock whose sampling points sit offset from them."""
    centres = first_centre + PERIOD * np.arange(count)
    return centres, centres + offset - APERTURE


def test_one_late_edge_is_the_worst():
    print("edge_errors: one edge of sixteen 37 ps late reads +37 ps, the mean under 3 ps")
    centres, edges = slicer_clock(10e-9, 16)
    edges[5] += 37e-12
    errors = timing.edge_errors(edges, APERTURE, centres, REACH)
    assert errors.size == 16
    assert timing.worst_error(errors) == pytest.approx(37e-12, abs=0.1e-12)
    assert abs(errors.mean()) < 3e-12
    assert errors[5] == pytest.approx(37e-12, abs=0.1e-12)


def test_early_first_edge_is_negative():
    print("edge_errors: a first edge 80 ps early and the rest 10 ps late read -80 ps")
    centres, edges = slicer_clock(10e-9, 8, offset=10e-12)
    edges[0] -= 90e-12
    errors = timing.edge_errors(edges, APERTURE, centres, REACH)
    assert timing.worst_error(errors) == pytest.approx(-80e-12, abs=0.1e-12)
    assert errors[1:] == pytest.approx(np.full(7, 10e-12), abs=0.1e-12)


@pytest.mark.parametrize("rising, falling, worst", [(-31e-12, 22e-12, -31e-12), (22e-12, -31e-12, -31e-12),
                                                    (19e-12, -8e-12, 19e-12), (-8e-12, 19e-12, 19e-12)])
def test_worst_of_two_slicers_in_either_order(rising, falling, worst):
    print(f"worst_error: slicers with a worst edge of {rising * 1e12:+.0f} and {falling * 1e12:+.0f} ps "
          f"read {worst * 1e12:+.0f} ps")
    centres_rising, edges_rising = slicer_clock(10e-9, 8, offset=2e-12)
    centres_falling, edges_falling = slicer_clock(10e-9 + UI, 8, offset=-2e-12)
    edges_rising[3] += rising - 2e-12
    edges_falling[6] += falling + 2e-12
    errors_rising = timing.edge_errors(edges_rising, APERTURE, centres_rising, REACH)
    errors_falling = timing.edge_errors(edges_falling, APERTURE, centres_falling, REACH)
    assert timing.worst_error(np.concatenate([errors_rising, errors_falling])) == pytest.approx(worst, abs=0.1e-12)
    assert timing.worst_error(np.concatenate([errors_falling, errors_rising])) == pytest.approx(worst, abs=0.1e-12)


def test_worst_by_code():
    print("worst_by_label: codes 18 and 19 keep their own worst edges, -25 and +14 ps")
    errors = [3e-12, -25e-12, 14e-12, -6e-12, 9e-12]
    codes = [18, 18, 19, 19, 18]
    found = timing.worst_by_label(errors, codes)
    assert list(found) == [18, 19]
    assert found[18] == pytest.approx(-25e-12)
    assert found[19] == pytest.approx(14e-12)


def test_a_missing_edge_fails():
    print("edge_errors: a bit whose clock edge is missing must raise ValueError")
    centres, edges = slicer_clock(10e-9, 16)
    with pytest.raises(ValueError, match="no clock edge"):
        timing.edge_errors(np.delete(edges, 7), APERTURE, centres, REACH)
    with pytest.raises(ValueError, match="no clock edge"):
        timing.edge_errors(edges[:-1], APERTURE, centres, REACH)


def test_one_edge_for_two_bits_fails():
    print("edge_errors: two bits that take one edge must raise ValueError")
    centres = 10e-9 + 400e-12 * np.arange(2)
    edges = np.array([10e-9 + 200e-12 - APERTURE])
    with pytest.raises(ValueError, match="take one clock edge"):
        timing.edge_errors(edges, APERTURE, centres, REACH)


def test_garbled_inputs_fail():
    print("edge_errors and worst_error: NaN, empty lists, unsorted edges and a zero reach must raise ValueError")
    centres, edges = slicer_clock(10e-9, 4)
    broken = edges.copy()
    broken[2] = np.nan
    with pytest.raises(ValueError):
        timing.edge_errors(broken, APERTURE, centres, REACH)
    with pytest.raises(ValueError):
        timing.edge_errors([], APERTURE, centres, REACH)
    with pytest.raises(ValueError):
        timing.edge_errors(edges[::-1], APERTURE, centres, REACH)
    with pytest.raises(ValueError):
        timing.edge_errors(edges, APERTURE, centres, 0.0)
    with pytest.raises(ValueError):
        timing.worst_error([])
    with pytest.raises(ValueError):
        timing.worst_error([1e-12, np.nan])
    with pytest.raises(ValueError):
        timing.worst_by_label([1e-12, 2e-12], [18])


def test_extremes_compare_end_with_end():
    print("extreme_gaps: edges from -20 to +5 ps against a model from -10 to +19 ps differ by -10 and -14 ps")
    early, late = timing.extreme_gaps([-20e-12, -3e-12, 5e-12], -10e-12, 19e-12)
    assert early == pytest.approx(-10e-12)
    assert late == pytest.approx(-14e-12)
    assert timing.worst_error([early, late]) == pytest.approx(-14e-12)


def test_extremes_refuse_bad_input():
    print("extreme_gaps: no edges, a NaN edge or a model whose earliest edge lies after its latest fail")
    with pytest.raises(ValueError):
        timing.extreme_gaps([], -1e-12, 1e-12)
    with pytest.raises(ValueError):
        timing.extreme_gaps([np.nan], -1e-12, 1e-12)
    with pytest.raises(ValueError):
        timing.extreme_gaps([0.0], 2e-12, 1e-12)
