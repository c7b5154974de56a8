import numpy as np
import pytest

from analysis.edges import crossings
from analysis.jitter import periodic_jitter
from conftest import jittered_grid

F_OUT = 5e9
F_TONE = 50e6


def pm_edges(amplitude, stop=60e-9, drift=0.0, phase=0.3, tone=F_TONE):
    """Rising edges of a sampled 5 GHz sine whose edges move by amplitude (s, peak) at the tone.

    drift is a frequency ramp in Hz/s, as a settling supply would give.
    """
    time = jittered_grid(stop, 1.0e-12)
    theta = 2 * np.pi * (F_OUT * time + 0.5 * drift * time ** 2)
    theta += 2 * np.pi * F_OUT * amplitude * np.sin(2 * np.pi * tone * time + phase)
    return crossings(time, 0.35 + 0.35 * np.sin(theta), 0.35)


@pytest.mark.parametrize("amplitude, periods", [(1e-12, 2), (3e-12, 2), (1e-12, 1)])
def test_known_tone_is_recovered(amplitude, periods):
    result = periodic_jitter(pm_edges(amplitude), F_TONE, 10e-9, periods)
    assert result.pp == pytest.approx(2 * amplitude, rel=0.03)
    assert result.tone == pytest.approx(amplitude, rel=0.03)
    assert 1 / result.period == pytest.approx(F_OUT, rel=1e-5)


def test_twice_the_tone_reads_twice():
    small = periodic_jitter(pm_edges(1e-12), F_TONE, 10e-9, 2).pp
    large = periodic_jitter(pm_edges(2e-12), F_TONE, 10e-9, 2).pp
    assert large / small == pytest.approx(2.0, rel=0.03)
    assert large == pytest.approx(4e-12, rel=0.03)


def test_drift_is_removed_and_tone_kept():
    # 20 MHz over 40 ns of frequency ramp moves the edges by tens of picoseconds
    drifting = pm_edges(1.5e-12, drift=20e6 / 40e-9)
    result = periodic_jitter(drifting, F_TONE, 10e-9, 2)
    assert result.drift > 10e-12
    assert result.pp == pytest.approx(3e-12, rel=0.03)


def test_drift_over_one_period():
    drifting = pm_edges(1.5e-12, drift=20e6 / 40e-9)
    assert periodic_jitter(drifting, F_TONE, 5e-9, 1).pp == pytest.approx(3e-12, rel=0.03)


def test_drift_left_in_without_the_polynomial():
    drifting = pm_edges(1.5e-12, drift=20e6 / 40e-9)
    assert periodic_jitter(drifting, F_TONE, 10e-9, 2, order=1).pp > 6e-12


def test_clean_clock_reads_near_zero():
    assert periodic_jitter(pm_edges(0.0), F_TONE, 10e-9, 2).pp < 0.05e-12


def test_short_window_fails():
    with pytest.raises(ValueError):
        periodic_jitter(pm_edges(1e-12, stop=40e-9), F_TONE, 10e-9, 2)


def test_part_period_fails():
    with pytest.raises(ValueError):
        periodic_jitter(pm_edges(1e-12), F_TONE, 10e-9, 1.5)


def test_missing_edge_fails():
    edges = pm_edges(1e-12)
    with pytest.raises(ValueError):
        periodic_jitter(np.delete(edges, 120), F_TONE, 10e-9, 2)


def test_garbled_edges_fail():
    edges = pm_edges(1e-12)
    edges[50] = np.nan
    with pytest.raises(ValueError):
        periodic_jitter(edges, F_TONE, 10e-9, 2)
