"""Agreement of two phase-step responses, as a share of each step."""

import numpy as np

# Cycles before a step whose mean is that run's own level before the step
BASE_CYCLES = 5


def step_mismatch(cycle, te_a, te_b, steps, base=BASE_CYCLES):
    """Largest difference of two responses over the compared cycles of each step, in percent of that step.

    cycle numbers the cycles of both records; steps is a list of (first cycle, last cycle, size in s).
    Each response is taken from its own mean over the base cycles before the step, so that the two runs'
    lock points, which the step does not exercise, drop out. Returns the worst share and one share a step.
    """
    cycle = np.asarray(cycle)
    te_a = np.asarray(te_a, dtype=float)
    te_b = np.asarray(te_b, dtype=float)
    if not (cycle.shape == te_a.shape == te_b.shape) or cycle.ndim != 1:
        raise ValueError("cycle numbers and both time errors must be records of the same length")
    if not (np.all(np.isfinite(te_a)) and np.all(np.isfinite(te_b))):
        raise ValueError("a time error is not a number")
    if not steps:
        raise ValueError("no step to compare")
    shares = []
    for first, last, size in steps:
        if not size or not np.isfinite(size):
            raise ValueError(f"step size {size!r}")
        before = (cycle >= first - base) & (cycle < first)
        compared = (cycle >= first) & (cycle <= last)
        if np.count_nonzero(before) != base or np.count_nonzero(compared) != last - first + 1:
            raise ValueError(f"the records do not hold cycles {first - base} to {last}")
        response_a = te_a[compared] - np.mean(te_a[before])
        response_b = te_b[compared] - np.mean(te_b[before])
        shares.append(100.0 * float(np.max(np.abs(response_a - response_b))) / abs(size))
    return max(shares), shares
