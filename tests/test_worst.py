import math

import numpy as np
import pytest

from analysis.worst import peak_to_peak, segments, worst, worst_magnitude, worst_max, worst_min, worst_segment


@pytest.mark.parametrize("values", [{"tt_25c": 1.0, "ss_125c": 3.0}, {"ss_125c": 3.0, "tt_25c": 1.0}])
def test_corner_picks_both_orders(values):
    assert worst_max(values) == ("ss_125c", 3.0)
    assert worst_min(values) == ("tt_25c", 1.0)


@pytest.mark.parametrize("values, index", [([2.0, -5.0], 1), ([-5.0, 2.0], 0)])
def test_sequence_picks_both_orders(values, index):
    assert worst(values, "min") == (index, -5.0)
    assert worst(values, "max") == (1 - index, 2.0)
    assert worst_magnitude(values) == (index, -5.0)


@pytest.mark.parametrize("values, expected", [
    ({"tt_25c": 3.0, "ss_125c": -1.0}, ("tt_25c", 3.0)),
    ({"ss_125c": -1.0, "tt_25c": 3.0}, ("tt_25c", 3.0)),
    ({"tt_25c": -4.0, "ff_m40c": 1.0}, ("tt_25c", -4.0)),
    ({"ff_m40c": 1.0, "tt_25c": -4.0}, ("tt_25c", -4.0)),
    ({"tt_25c": -2.0, "ss_125c": -7.0, "ff_m40c": 5.0}, ("ss_125c", -7.0)),
    ({"tt_25c": 2.0, "ss_125c": 7.0, "ff_m40c": -5.0}, ("ss_125c", 7.0)),
])
def test_magnitude_pick_keeps_sign(values, expected):
    assert worst_magnitude(values) == expected


@pytest.mark.parametrize("values", [[], {}, [1.0, math.nan], {"a": None}])
def test_empty_or_nan_raises(values):
    with pytest.raises(ValueError):
        worst_max(values)


def test_direction_checked():
    with pytest.raises(ValueError, match="direction"):
        worst([1.0], "largest")


@pytest.mark.parametrize("values", [[3.0, -1.0, 0.5], [-1.0, 0.5, 3.0]])
def test_peak_to_peak_both_orders(values):
    assert peak_to_peak(values) == 4.0


@pytest.mark.parametrize("order", [1, -1])
def test_worst_segment_both_orders(order):
    quiet = [0.0, 1.0, 0.0, 1.0]
    loud = [0.0, 5.0, 0.0, 5.0]
    values = [9.0, 9.0] + (quiet + loud if order == 1 else loud + quiet)
    assert segments(values, 4) == ([1.0, 5.0] if order == 1 else [5.0, 1.0])
    assert worst_segment(values, 4) == ((1, 5.0) if order == 1 else (0, 5.0))
    assert worst_segment(values, 4, "min") == ((0, 1.0) if order == 1 else (1, 1.0))


def test_segment_measure_and_length():
    assert segments(np.arange(6.0), 3, measure=np.mean) == [1.0, 4.0]
    with pytest.raises(ValueError, match="at least 4"):
        segments([1.0, 2.0], 4)
