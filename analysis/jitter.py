"""Periodic jitter of a clock under a supply tone, from its rising-edge times."""

from dataclasses import dataclass

import numpy as np


@dataclass
class PeriodicJitter:
    pp: float            # peak to peak of the time error left after the drift is removed (s)
    tone: float          # peak time error at the tone's fundamental (s)
    period: float        # mean clock period (s)
    edges: int           # edges in the window
    drift: float         # time error that the drift polynomial took out over the window, peak to peak (s)


def periodic_jitter(edges, tone_hz, start, periods, order=2, harmonics=3):
    """Time interval error over a whole number of tone periods from start, after a slow drift is taken out.

    The edge times are fitted at once with a polynomial in the edge count (the mean period and a slow
    drift of it) and sines and cosines at the tone and its harmonics. Only the polynomial is removed,
    so the tone stays in the time error whatever the drift. Raises ValueError when the edges do not
    cover the window or a period in it is missing.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise ValueError("edges must be a 1-D array of finite times")
    if periods < 1 or int(periods) != periods:
        raise ValueError(f"the window must hold a whole number of tone periods, not {periods}")
    stop = start + periods / tone_hz
    if edges.size < 2 or edges[0] > start or edges[-1] < stop:
        raise ValueError(f"the edges do not cover {start:.4g} to {stop:.4g} s")
    inside = edges[(edges >= start) & (edges <= stop)]
    gaps = np.diff(inside)
    if inside.size < 8 * periods * (harmonics + 1) or np.any(gaps <= 0):
        raise ValueError(f"{inside.size} edges are too few for {periods} tone periods")
    typical = np.median(gaps)
    if gaps.max() > 1.5 * typical or gaps.min() < 0.5 * typical:
        raise ValueError(f"a clock period in the window is missing or split ({gaps.min():.4g} to "
                         f"{gaps.max():.4g} s against {typical:.4g} s)")

    count = np.arange(inside.size, dtype=float)
    scale = count / count[-1]
    drift_columns = [scale ** power for power in range(order + 1)]
    phase = 2 * np.pi * tone_hz * (inside - start)
    tone_columns = []
    for harmonic in range(1, harmonics + 1):
        tone_columns += [np.sin(harmonic * phase), np.cos(harmonic * phase)]
    design = np.column_stack(drift_columns + tone_columns)
    solution, *_ = np.linalg.lstsq(design, inside, rcond=None)
    drift = design[:, :order + 1] @ solution[:order + 1]
    error = inside - drift
    # constant and linear terms are the clock itself
    ramp = design[:, 2:order + 1] @ solution[2:order + 1] if order >= 2 else np.zeros(inside.size)
    return PeriodicJitter(pp=float(error.max() - error.min()),
                          tone=float(np.hypot(*solution[order + 1:order + 3])),
                          period=float(solution[1] / count[-1]),
                          edges=int(inside.size),
                          drift=float(ramp.max() - ramp.min()))
