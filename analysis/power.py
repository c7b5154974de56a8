"""Average supply power over a window of a transient."""

import numpy as np


def window_average(time, values, start=None, stop=None):
    """Time average of values over [start, stop], trapezoidal over the simulator's own steps.

    The ends are interpolated, so the window need not fall on a time point.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1 or time.size < 2:
        raise ValueError("time and values must be 1-D arrays of the same length, two points or more")
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start:.6e} to {stop:.6e} s is empty or outside the record "
                         f"({time[0]:.6e} to {time[-1]:.6e} s)")

    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    level = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.sum((level[1:] + level[:-1]) * np.diff(grid)) / 2 / (stop - start))


def supply_power(time, source_current, voltage, start=None, stop=None):
    """Average power delivered by a voltage source (W), positive for a source feeding the chip.

    source_current is ngspice's i(vsource), which is positive for current flowing into
    the + terminal, so a supply that delivers power reads negative and is negated here.
    voltage is the source voltage, a number or a waveform on the same time points.
    """
    source_current = np.asarray(source_current, dtype=float)
    voltage = np.broadcast_to(np.asarray(voltage, dtype=float), source_current.shape)
    return window_average(time, -voltage * source_current, start, stop)
