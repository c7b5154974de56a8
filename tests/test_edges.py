import numpy as np
import pytest

from analysis.edges import crossings, mean_period
from conftest import jittered_grid, square

F_OUT = 5e9
PHASE = 0.7


def sine_clock(time):
    return 0.35 + 0.35 * np.sin(2 * np.pi * F_OUT * time + PHASE)


def test_sine_crossings_to_10_fs():
    time = jittered_grid(2e-9, 2e-12)
    values = sine_clock(time)
    rising = crossings(time, values, 0.35, "rising")
    falling = crossings(time, values, 0.35, "falling")

    k = np.arange(1, 11)
    expected_rising = (k - PHASE / (2 * np.pi)) / F_OUT
    expected_falling = (k - 0.5 - PHASE / (2 * np.pi)) / F_OUT
    np.testing.assert_allclose(rising, expected_rising, rtol=0, atol=0.01e-12)
    np.testing.assert_allclose(falling, expected_falling, rtol=0, atol=0.01e-12)


def test_trapezoid_edges_exact():
    time = jittered_grid(3e-9, 1e-12)
    rising = np.array([0.2e-9, 1.2137e-9, 2.5e-9])
    falling = np.array([0.7e-9, 1.9e-9])
    values = square(time, rising, falling)
    np.testing.assert_allclose(crossings(time, values, 0.35, "rising"), rising, rtol=0, atol=1e-16)
    np.testing.assert_allclose(crossings(time, values, 0.35, "falling"), falling, rtol=0, atol=1e-16)


def test_sample_on_threshold_counts_once():
    time = np.arange(6) * 1e-12
    values = np.array([0.0, 0.2, 0.35, 0.5, 0.35, 0.1])
    np.testing.assert_allclose(crossings(time, values, 0.35, "rising"), [2e-12])
    np.testing.assert_allclose(crossings(time, values, 0.35, "falling"), [4e-12])


def test_hysteresis_removes_chatter():
    time = np.arange(12) * 1e-12
    values = np.array([0.0, 0.30, 0.36, 0.34, 0.37, 0.33, 0.36, 0.5, 0.7, 0.36, 0.34, 0.0])
    assert crossings(time, values, 0.35, "rising").size == 3
    rising = crossings(time, values, 0.35, "rising", hysteresis=0.1)
    falling = crossings(time, values, 0.35, "falling", hysteresis=0.1)
    np.testing.assert_allclose(rising, [(5 + 2 / 3) * 1e-12])
    np.testing.assert_allclose(falling, [9.5e-12])


def test_unknown_edge_rejected():
    with pytest.raises(ValueError, match="rising"):
        crossings([0, 1], [0, 1], 0.5, "up")


def test_mean_period_needs_two_edges():
    assert mean_period([1.0, 1.5, 3.0]) == pytest.approx(1.0)
    with pytest.raises(ValueError, match="two edges"):
        mean_period([1.0])
