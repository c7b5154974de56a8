"""Periodic jitter of a clock under a supply tone, from its rising-edge times."""

from dataclasses import dataclass

import numpy as np


@dataclass
class PeriodicJitter:
    pp: float            # peak to peak of the time error left after the drift is removed (s)
    tone: float          # peak time error at the tone's fundamental (s)
    phase: float         # phase of that fundamental, as tone * sin(2 pi f (t - start) + phase) (rad)
    period: float        # mean clock period (s)
    edges: int           # edges in the window
    drift: float         # time error that the drift removal took out over the window, peak to peak (s)


def _window(edges, tone_hz, start, periods, harmonics, name="edges"):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise ValueError(f"{name} must be a 1-D array of finite times")
    stop = start + periods / tone_hz
    if edges.size < 2 or edges[0] > start or edges[-1] < stop:
        raise ValueError(f"the {name} do not cover {start:.4g} to {stop:.4g} s")
    inside = edges[(edges >= start) & (edges <= stop)]
    gaps = np.diff(inside)
    if inside.size < 8 * periods * (harmonics + 1) or np.any(gaps <= 0):
        raise ValueError(f"{inside.size} {name} are too few for {periods} tone periods")
    typical = np.median(gaps)
    if gaps.max() > 1.5 * typical or gaps.min() < 0.5 * typical:
        raise ValueError(f"a clock period in the window of the {name} is missing or split ({gaps.min():.4g} "
                         f"to {gaps.max():.4g} s against {typical:.4g} s)")
    return inside, typical


def _partners(inside, reference, typical):
    """The reference edge nearest each edge, one for one and within a quarter period."""
    reference = np.asarray(reference, dtype=float)
    if reference.ndim != 1 or reference.size < 2 or not np.all(np.isfinite(reference)) \
            or np.any(np.diff(reference) <= 0):
        raise ValueError("the reference edges must be a rising 1-D array of finite times")
    after = np.clip(np.searchsorted(reference, inside), 1, reference.size - 1)
    nearest = np.where(inside - reference[after - 1] < reference[after] - inside, after - 1, after)
    paired = reference[nearest]
    if np.any(np.abs(inside - paired) > typical / 4) or np.any(np.diff(nearest) != 1):
        raise ValueError("the edges and the reference edges do not pair one for one within a quarter period")
    return paired


def periodic_jitter(edges, tone_hz, start, periods, order=2, harmonics=3, reference=None):
    """Time interval error over a whole number of tone periods from start, after a slow drift is taken out.

    The edge times are fitted at once with a polynomial in the edge count (the mean period and a slow
    drift of it) and sines and cosines at the tone and its harmonics. Only the polynomial is removed,
    so the tone stays in the time error. Over one tone period a drift that is not a polynomial leaks
    into the tone terms: VREG settling with tau = 10 ns, at the supply bench's drift limit, turns a
    1.00 ps pp tone into 0.91 to 2.80 ps pp. A bench should therefore pass reference, the edges of the
    same run without the tone. Each edge then has its nearest reference edge taken off, which removes
    the drift whatever its shape, and the polynomial only takes up what is left.

    Raises ValueError when the edges do not cover the window, a period in it is missing, or the
    reference edges do not pair with the edges.
    """
    if periods < 1 or int(periods) != periods:
        raise ValueError(f"the window must hold a whole number of tone periods, not {periods}")
    inside, typical = _window(edges, tone_hz, start, periods, harmonics)

    count = np.arange(inside.size, dtype=float)
    scale = count / count[-1]
    drift_columns = [scale ** power for power in range(order + 1)]
    phase = 2 * np.pi * tone_hz * (inside - start)
    tone_columns = []
    for harmonic in range(1, harmonics + 1):
        tone_columns += [np.sin(harmonic * phase), np.cos(harmonic * phase)]
    design = np.column_stack(drift_columns + tone_columns)

    clock, *_ = np.linalg.lstsq(design, inside, rcond=None)
    if reference is None:
        target, taken, solution = inside, np.zeros(inside.size), clock
    else:
        paired = _partners(inside, reference, typical)
        target = inside - paired
        taken = paired - design[:, :2] @ np.linalg.lstsq(design[:, :2], paired, rcond=None)[0]
        solution, *_ = np.linalg.lstsq(design, target, rcond=None)
    error = target - design[:, :order + 1] @ solution[:order + 1]
    # constant and linear terms are the clock itself
    taken = taken + design[:, 2:order + 1] @ solution[2:order + 1]
    sine, cosine = solution[order + 1:order + 3]
    return PeriodicJitter(pp=float(error.max() - error.min()),
                          tone=float(np.hypot(sine, cosine)),
                          phase=float(np.arctan2(cosine, sine)),
                          period=float(clock[1] / count[-1]),
                          edges=int(inside.size),
                          drift=float(taken.max() - taken.min()))
