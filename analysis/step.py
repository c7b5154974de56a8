"""Agreement of two phase-step responses, as a share of each step."""

import numpy as np

# Cycles before the first step whose mean is the run's own lock point
BASE_CYCLES = 20


def step_mismatch(cycle, te_a, te_b, steps, base=BASE_CYCLES):
    """Largest difference of two responses over the compared cycles of each step, in percent of that step.

    cycle numbers the cycles of both records; steps is a list of (first cycle, last cycle, size in s), in
    order. Each response is taken from its own lock point, the mean of its base cycles before the first
    step, so that a lock point that differs between the runs drops out. The difference is read cycle by
    cycle and its largest magnitude over a step's cycles is that step's share. Returns the worst share and
    one share a step.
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
    if base < 1:
        raise ValueError(f"{base} base cycles")

    start = steps[0][0]
    before = (cycle >= start - base) & (cycle < start)
    if np.count_nonzero(before) != base:
        raise ValueError(f"the records do not hold the {base} cycles before cycle {start}")
    difference = (te_a - np.mean(te_a[before])) - (te_b - np.mean(te_b[before]))

    shares = []
    previous = start - 1
    for first, last, size in steps:
        if not size or not np.isfinite(size):
            raise ValueError(f"step size {size!r}")
        if first <= previous or last < first:
            raise ValueError(f"step cycles {first} to {last} overlap or run backwards")
        previous = last
        compared = (cycle >= first) & (cycle <= last)
        if np.count_nonzero(compared) != last - first + 1:
            raise ValueError(f"the records do not hold cycles {first} to {last}")
        shares.append(100.0 * float(np.max(np.abs(difference[compared]))) / abs(size))
    return max(shares), shares
