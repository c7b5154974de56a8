import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))


def format_wrdata(names, columns):
    """Text laid out the way ngspice's wrdata writes it."""
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    for row in np.column_stack(columns):
        lines.append("".join(f" {value:.8e} " for value in row))
    return "\n".join(lines) + "\n"


@pytest.fixture
def write_wrdata(tmp_path):
    def write(text, name="wave.txt"):
        path = tmp_path / name
        path.write_text(text)
        return path
    return write


def jittered_grid(stop, step, seed=1):
    """Time points with uneven steps between 0.5 and 1.5 of step, as a variable-step solver gives."""
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.5, 1.5, int(stop / step * 1.2) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def square(time, edges_rising, edges_falling, low=0.0, high=0.7, ramp=10e-12):
    """Trapezoid clock whose mid-level crossings fall exactly on the given edge times."""
    events = sorted([(t, 1) for t in edges_rising] + [(t, -1) for t in edges_falling])
    points_t = [time[0]]
    points_v = [low if events[0][1] == 1 else high]
    for t, direction in events:
        points_t += [t - ramp / 2, t + ramp / 2]
        points_v += [low, high] if direction == 1 else [high, low]
    points_t.append(time[-1])
    points_v.append(points_v[-1])
    return np.interp(time, points_t, points_v)
