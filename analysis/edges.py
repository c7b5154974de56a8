"""Threshold crossings and clock periods from sampled waveforms."""

import numpy as np


def _raw_crossings(values, threshold, edge):
    above = values >= threshold
    if edge == "rising":
        return np.flatnonzero(~above[:-1] & above[1:])
    if edge == "falling":
        return np.flatnonzero(above[:-1] & ~above[1:])
    raise ValueError(f"edge must be 'rising' or 'falling', not {edge!r}")


def crossings(time, values, threshold, edge="rising", hysteresis=0.0):
    """Times at which values cross threshold in the given direction, interpolated linearly.

    With hysteresis h an edge counts only once the signal has gone from below
    threshold - h/2 to above threshold + h/2 (or the reverse for falling), and the
    time reported is the last crossing of threshold itself before that.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1:
        raise ValueError("time and values must be 1-D arrays of the same length")
    if hysteresis < 0:
        raise ValueError("hysteresis must not be negative")
    if time.size < 2:
        return np.empty(0)

    index = _raw_crossings(values, threshold, edge)

    if hysteresis > 0 and index.size:
        # Band state per sample, held through the band, then keep band exits only
        state = np.zeros(values.size, dtype=int)
        state[values <= threshold - hysteresis / 2] = -1
        state[values >= threshold + hysteresis / 2] = 1
        last = np.maximum.accumulate(np.where(state != 0, np.arange(values.size), 0))
        held = state[last]
        start, finish = (-1, 1) if edge == "rising" else (1, -1)
        exits = np.flatnonzero((held[:-1] == start) & (held[1:] == finish)) + 1
        index = index[np.searchsorted(index, exits) - 1]

    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def checked_edges(edges, name="clock"):
    """edges as a 1-D float array, raising unless every one is finite and later than the last."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise ValueError(f"{name} edges must be a 1-D array")
    if not np.all(np.isfinite(edges)):
        raise ValueError(f"{name} edges are not all finite")
    if np.any(np.diff(edges) <= 0):
        at = int(np.argmax(np.diff(edges) <= 0))
        raise ValueError(f"{name} edges do not increase at {edges[at + 1] * 1e9:.4f} ns")
    return edges


def window(edges, start=None, stop=None):
    """Edges inside [start, stop]."""
    edges = np.asarray(edges, dtype=float)
    keep = np.ones(edges.size, dtype=bool)
    if start is not None:
        keep &= edges >= start
    if stop is not None:
        keep &= edges <= stop
    return edges[keep]


def mean_period(edges):
    """Mean period over the whole periods between the first and last edge."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise ValueError(f"need at least two edges for a period, found {edges.size}")
    return (edges[-1] - edges[0]) / (edges.size - 1)
