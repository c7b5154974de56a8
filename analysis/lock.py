"""Detector time error, lock window, frequency error and start error from REF and DIV edges."""

from dataclasses import dataclass, field

import numpy as np

from .edges import checked_edges, mean_period
from .worst import peak_to_peak

LOCK_CYCLES = 64


@dataclass
class TimeError:
    """Paired cycles and the REF edges that could not be paired."""

    ref: np.ndarray                 # REF rising edge of each paired cycle (s)
    div: np.ndarray                 # its DIV partner (s)
    te: np.ndarray                  # div - ref (s), positive when DIV is late
    ref_period: float
    leading: np.ndarray = field(default_factory=lambda: np.empty(0))
    trailing: np.ndarray = field(default_factory=lambda: np.empty(0))
    missing: np.ndarray = field(default_factory=lambda: np.empty(0))


def time_error(ref_edges, div_edges, record_end, ref_period=None, allow_missing=False):
    """Pair every REF rising edge with the nearest DIV rising edge and return te = DIV - REF.

    A partner must lie strictly within half a reference period. REF edges before the
    divider starts (earlier than the first DIV edge less half a period) are listed in
    leading, and those within half a period of record_end in trailing, because their
    partner could fall outside the record. Any other REF edge without a partner is a
    missing cycle and raises unless allow_missing is set, in which case it is listed in
    missing. A DIV edge between the first and last compared cycle that is nobody's
    partner is an extra edge and always raises, because the divider then miscounted.
    """
    ref_edges = checked_edges(ref_edges, "REF")
    div_edges = checked_edges(div_edges, "DIV")
    if ref_period is None:
        ref_period = mean_period(ref_edges)
    half = ref_period / 2

    if div_edges.size == 0:
        raise ValueError("no DIV edges in the record")

    trailing = ref_edges > record_end - half
    leading = ref_edges < div_edges[0] - half
    candidates = ref_edges[~trailing & ~leading]
    if candidates.size == 0:
        raise ValueError("no REF cycle to compare")

    # Nearest DIV edge on either side
    after = np.clip(np.searchsorted(div_edges, candidates), 0, div_edges.size - 1)
    before = np.clip(after - 1, 0, div_edges.size - 1)
    take_before = np.abs(div_edges[before] - candidates) < np.abs(div_edges[after] - candidates)
    partner = np.where(take_before, before, after)
    nearest = div_edges[partner]
    offset = nearest - candidates
    paired = np.abs(offset) < half

    # Extra DIV edges
    judged = (div_edges >= candidates[0] - half) & (div_edges <= candidates[-1] + half)
    judged[partner[paired]] = False
    if np.any(judged):
        extra = div_edges[judged]
        shown = ", ".join(f"{t * 1e9:.4f} ns" for t in extra[:5])
        raise ValueError(f"{extra.size} DIV edges that no REF cycle pairs with: {shown}")

    missing = candidates[~paired]
    if missing.size and not allow_missing:
        shown = ", ".join(f"{t * 1e9:.4f} ns" for t in missing[:5])
        raise ValueError(f"{missing.size} REF cycles without a DIV edge within half a period: {shown}")

    return TimeError(
        ref=candidates[paired],
        div=nearest[paired],
        te=offset[paired],
        ref_period=ref_period,
        leading=ref_edges[leading],
        trailing=ref_edges[trailing],
        missing=missing,
    )


def _final(result, cycles):
    if result.te.size < cycles:
        raise ValueError(f"need {cycles} paired cycles, found {result.te.size}")
    first = result.ref[-cycles]
    if np.any(result.missing >= first):
        raise ValueError(f"REF cycle without a DIV partner inside the final {cycles} cycles")
    return slice(result.te.size - cycles, None)


def lock_window(result, cycles=LOCK_CYCLES):
    """Peak-to-peak te over the final cycles (s)."""
    return peak_to_peak(result.te[_final(result, cycles)])


@dataclass
class FrequencyError:
    ppm: float          # signed, positive when the output is fast
    magnitude: float    # |ppm|
    sign: int           # +1, -1 or 0
    f_out: float        # Hz
    f_ref: float        # Hz


def frequency_error(result, n_div, f_ref=None, cycles=LOCK_CYCLES):
    """Mean output frequency error over the final cycles, the same cycles as lock_window.

    The mean DIV period is taken over the cycles - 1 whole periods between the first
    and last paired DIV edge of those cycles, so nothing before them counts. Without
    f_ref the REF frequency is measured over the same window. Note that with an exact
    REF this is the slope of te over the window, so it stays within lock_window over
    (cycles - 1) REF periods and cannot stand in for an independent frequency reading.
    """
    final = _final(result, cycles)
    if f_ref is None:
        f_ref = 1.0 / mean_period(result.ref[final])
    f_out = n_div / mean_period(result.div[final])
    ppm = (f_out - n_div * f_ref) / (n_div * f_ref) * 1e6
    return FrequencyError(ppm=ppm, magnitude=abs(ppm), sign=int(np.sign(ppm)), f_out=f_out, f_ref=f_ref)


def window_trend(result, quarter, cycles=LOCK_CYCLES):
    """Mean te over the first and over the last quarter cycles of the final window (s)."""
    te = result.te[_final(result, cycles)]
    if not 0 < quarter <= cycles // 2:
        raise ValueError(f"a quarter of {quarter} cycles does not fit a window of {cycles}")
    return float(np.mean(te[:quarter])), float(np.mean(te[-quarter:]))


def start_error(result):
    """te at the first paired cycle (s)."""
    if result.te.size == 0:
        raise ValueError("no paired cycles")
    return float(result.te[0])
