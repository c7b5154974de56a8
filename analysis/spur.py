"""Reference spur at the output from the rising-edge times of the output clock."""

from dataclasses import dataclass

import numpy as np

from .edges import checked_edges

FLOOR_DBC = -150.0
PERIOD_SPREAD = 0.25


@dataclass
class InLockSpur:
    dbc: float                  # worst tone
    divisor: int                # f_ref / divisor gave it
    tones: dict                 # divisor -> dBc
    periods: int                # whole REF periods in the window
    used: dict                  # divisor -> REF periods taken for that tone
    f_out: float                # mean over the whole REF periods


def _pm_dbc(amplitude, f_tone, out_period):
    """Sideband level of a period deviation tone of the given peak amplitude (s).

    A time error A cos(2 pi f t) moves each period by 2 A sin(pi f T), and A is a phase
    deviation beta = 2 pi A / T, whose sidebands sit at 20 log10(beta / 2).
    """
    error = amplitude / (2 * np.sin(np.pi * f_tone * out_period))
    beta = 2 * np.pi * error / out_period
    return float(max(20 * np.log10(beta / 2), FLOOR_DBC)) if beta > 0 else FLOOR_DBC


def in_lock_spur(out_edges, f_ref, start, stop, divisors=(1, 2, 5)):
    """Tones at f_ref / divisor in the output's period deviations over whole REF periods.

    The window runs from the first output edge at or after start. For each divisor the
    tone is read over the largest whole number of its own periods that fits, so the
    periods taken are a multiple of the divisor, and a pattern that repeats every REF
    period with no content at f_ref reads nothing, whatever its mean. start should sit
    on a REF edge (or just before the output edge that follows it). A window needs
    divisor * f_out / f_ref + 1 edges for one period of the largest divisor, and
    raises with fewer. A period more than a quarter away from the median means an
    extra or missing edge and raises.
    """
    edges = checked_edges(out_edges, "output")
    divisors = tuple(int(d) for d in divisors)
    if not divisors or min(divisors) < 1 or len(set(divisors)) != len(divisors):
        raise ValueError(f"divisors must be distinct positive integers, not {divisors}")
    if not (np.isfinite(f_ref) and f_ref > 0):
        raise ValueError(f"f_ref must be a positive frequency, not {f_ref}")
    if not (np.isfinite(start) and np.isfinite(stop) and start < stop):
        raise ValueError(f"spur window {start} to {stop} s is empty")

    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 3:
        raise ValueError(f"{edges.size} output edges in the spur window, need at least 3")
    out_periods = np.diff(edges)
    median = float(np.median(out_periods))
    odd = np.flatnonzero(np.abs(out_periods / median - 1) > PERIOD_SPREAD)
    if odd.size:
        shown = ", ".join(f"{edges[k] * 1e9:.4f} ns" for k in odd[:5])
        raise ValueError(f"{odd.size} output periods off the median by over a quarter (extra or "
                         f"missing edge) at {shown}")

    # Whole REF periods
    ratio = 1.0 / (f_ref * float(np.mean(out_periods)))
    periods = int(np.floor((out_periods.size + 0.5) / ratio))
    largest = max(divisors)
    if periods < largest:
        raise ValueError(f"the spur window holds {periods} whole REF periods, the tone at "
                         f"f_ref/{largest} needs at least {largest}")

    whole = min(int(round(periods * ratio)), out_periods.size)
    tones = {}
    used = {}
    for divisor in divisors:
        used[divisor] = divisor * (periods // divisor)
        count = min(int(round(used[divisor] * ratio)), out_periods.size)
        deviation = out_periods[:count] - np.mean(out_periods[:count])
        cycles = used[divisor] // divisor
        angle = 2 * np.pi * cycles * np.arange(count) / count
        amplitude = 2 / count * abs(np.sum(deviation * np.exp(-1j * angle)))
        tones[divisor] = _pm_dbc(amplitude, f_ref / divisor, float(np.mean(out_periods[:count])))

    divisor = max(tones, key=tones.get)
    return InLockSpur(dbc=tones[divisor], divisor=divisor, tones=tones, periods=periods, used=used,
                      f_out=1.0 / float(np.mean(out_periods[:whole])))
