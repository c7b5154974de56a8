"""Agreement of two runs' responses to the step run's phase steps on REF, as shares of the steps."""

import math
from dataclasses import dataclass
from typing import NamedTuple

import numpy as np

BASE_CYCLES = 20
SMALL = 4e-12
LARGE = 20e-12
SIGNS = (1, -1, 1, -1, 1, -1)
LEAD = 8  # cycles before the large step that its response is taken from

# Window lengths from the 1x gear's slew
# A window holds the slew back from its step with a quarter more for the loop's latency and the integral
# path's overshoot, then ROOM cycles at the base. Those average the two-cycle dither and give the large
# step its LEAD cycles from the base.
SETTLE = 1.25
ROOM = LEAD


@dataclass(frozen=True)
class Schedule:
    """The step run's cycles, counted from the first step (cycle 0) on.

    Small step k lands at cycle k * segment and is compared over its segment. The large step lands after
    the last segment and is compared over window cycles.
    """
    segment: int
    window: int
    sizes: tuple = tuple(sign * SMALL for sign in SIGNS)
    large: float = LARGE
    base: int = BASE_CYCLES
    lead: int = LEAD

    def __post_init__(self):
        if self.segment < 2 or self.segment % 2:
            raise ValueError(f"segment of {self.segment} cycles (an even count is needed for the pairs)")
        if self.window < 1 or self.base < 2 or not 2 <= self.lead <= self.segment:
            raise ValueError(f"window {self.window}, base {self.base} and lead {self.lead} cycles")
        sizes = np.asarray(self.sizes, dtype=float)
        if sizes.size == 0 or not np.all(np.isfinite(sizes)) or np.any(sizes == 0):
            raise ValueError(f"small steps {self.sizes!r}")
        if not np.allclose(np.abs(sizes), abs(sizes[0]), rtol=1e-9, atol=0):
            raise ValueError(f"small steps of unequal size {self.sizes!r}")
        if not (math.isfinite(self.large) and self.large != 0):
            raise ValueError(f"large step {self.large!r}")

    @property
    def small(self):
        return abs(self.sizes[0])

    @property
    def large_cycle(self):
        return len(self.sizes) * self.segment

    @property
    def cycles(self):
        """Cycles from the first step to the end of the large step's window."""
        return self.large_cycle + self.window

    def steps(self):
        """(cycle, size) of every step on REF, in order."""
        return [(k * self.segment, size) for k, size in enumerate(self.sizes)] + [(self.large_cycle, self.large)]


def even_cycles(value):
    return 2 * math.ceil(value / 2 - 1e-9)


def schedule(slew):
    """The step run's schedule for a 1x gear that slews the time error by slew (s) a reference cycle."""
    if not (math.isfinite(slew) and 0.05e-12 < slew < 20e-12):
        raise ValueError(f"slew of {slew!r} s a cycle")
    return Schedule(segment=even_cycles(SETTLE * SMALL / slew + ROOM),
                    window=even_cycles(SETTLE * LARGE / slew + ROOM))


def cycles_of(cycle, te, first, last):
    """te at every cycle from first to last, in order; fails on a missing, repeated or garbled cycle."""
    cycle = np.asarray(cycle)
    te = np.asarray(te, dtype=float)
    if cycle.ndim != 1 or cycle.shape != te.shape or cycle.size == 0:
        raise ValueError("cycle numbers and time errors must be records of the same length")
    if not np.all(np.isfinite(te)):
        raise ValueError("a time error is not a number")
    if not np.issubdtype(cycle.dtype, np.integer):
        raise ValueError("cycle numbers must be whole numbers")
    if np.unique(cycle).size != cycle.size:
        raise ValueError("a cycle appears twice in the record")
    wanted = np.arange(first, last + 1)
    order = np.argsort(cycle)
    where = order[np.clip(np.searchsorted(cycle[order], wanted), 0, cycle.size - 1)]
    found = cycle[where] == wanted
    if not np.all(found):
        raise ValueError(f"the record does not hold cycle {wanted[~found][0]} ({first} to {last} needed)")
    return te[where]


class Response(NamedTuple):
    pairs: np.ndarray  # mean small-step response, one value a pair of cycles (s)
    overshoot: float   # mean over the small steps of the highest pair above the base (s)
    large: np.ndarray  # large-step response, one value a cycle (s)
    base: float        # mean of the base cycles (s)


def response(cycle, te, plan):
    """One run's responses to the steps of plan.

    te is DIV - REF, so a later REF edge first pulls it down. Each small step's response is its segment's
    te less the base mean, with the step's sign taken out, so every one starts near minus the step and an
    overshoot lies above the base. Neighbouring cycles are averaged in pairs from the step on, which
    removes the 1x gear's two-cycle dither. The large step's response is taken from the mean of its own
    lead cycles.
    """
    te = cycles_of(cycle, te, -plan.base, plan.cycles - 1)
    at = plan.base
    base = float(np.mean(te[:at]))
    segments = np.array([np.sign(size) * (te[at + k * plan.segment:at + (k + 1) * plan.segment] - base)
                         for k, size in enumerate(plan.sizes)])
    pairs = segments.reshape(len(plan.sizes), plan.segment // 2, 2).mean(axis=2)
    overshoot = float(np.mean(np.maximum(pairs.max(axis=1), 0.0)))
    large = at + plan.large_cycle
    return Response(pairs=pairs.mean(axis=0), overshoot=overshoot,
                    large=te[large:large + plan.window] - np.mean(te[large - plan.lead:large]), base=base)


class Mismatch(NamedTuple):
    worst: float      # %
    pairs: float      # % of the small step
    overshoot: float  # % of the small step
    large: float      # % of the large step


def step_mismatch(cycle, te_a, te_b, plan):
    """Difference of two runs' responses to the steps of plan, in percent of each step.

    pairs is the largest difference of the mean small-step responses over their pairs of cycles,
    overshoot the difference of the mean overshoots, large the largest difference cycle by cycle after the
    large step, and worst the largest of the three.
    """
    a = response(cycle, te_a, plan)
    b = response(cycle, te_b, plan)
    pairs = 100.0 * float(np.max(np.abs(a.pairs - b.pairs))) / plan.small
    overshoot = 100.0 * abs(a.overshoot - b.overshoot) / plan.small
    large = 100.0 * float(np.max(np.abs(a.large - b.large))) / abs(plan.large)
    return Mismatch(worst=max(pairs, overshoot, large), pairs=pairs, overshoot=overshoot, large=large)
