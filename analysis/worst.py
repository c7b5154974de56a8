"""Worst-case picks over corners, seeds and segments."""

import math

import numpy as np


def _items(values):
    if isinstance(values, dict):
        items = list(values.items())
    else:
        items = list(enumerate(values))
    if not items:
        raise ValueError("no values to pick from")
    for key, value in items:
        if value is None or math.isnan(value):
            raise ValueError(f"value for {key!r} is {value}")
    return items


def worst(values, direction):
    """(key, value) of the largest value for direction 'max', the smallest for 'min'.

    values is a dict (keys are corner or segment names) or a sequence (keys are indices).
    A tie goes to the first one found.
    """
    items = _items(values)
    if direction == "max":
        return max(items, key=lambda item: item[1])
    if direction == "min":
        return min(items, key=lambda item: item[1])
    raise ValueError(f"direction must be 'max' or 'min', not {direction!r}")


def worst_max(values):
    return worst(values, "max")


def worst_min(values):
    return worst(values, "min")


def worst_magnitude(values):
    """(key, value) of the value furthest from zero, sign kept."""
    items = _items(values)
    return max(items, key=lambda item: abs(item[1]))


def peak_to_peak(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise ValueError("no values for peak to peak")
    if np.any(np.isnan(values)):
        raise ValueError("NaN in peak to peak")
    return float(values.max() - values.min())


def segments(values, length, measure=peak_to_peak):
    """measure() of consecutive segments of length values.

    Segments are counted back from the last value, so the final segment is always
    whole and a partial one at the start is left out.
    """
    values = np.asarray(values, dtype=float)
    if length < 1:
        raise ValueError("segment length must be at least 1")
    count = values.size // length
    if count == 0:
        raise ValueError(f"need at least {length} values for one segment, found {values.size}")
    start = values.size - count * length
    return [measure(values[start + k * length:start + (k + 1) * length]) for k in range(count)]


def worst_segment(values, length, direction="max", measure=peak_to_peak):
    """(segment index, value) of the worst segment, index 0 being the earliest whole one."""
    return worst(segments(values, length, measure), direction)
