import numpy as np
import pytest

from analysis.edges import crossings
from analysis.spur import FLOOR_DBC, reference_spur
from conftest import jittered_grid

F_REF = 250e6
F_OUT = 5e9


def pm_clock_edges(deviations, periods=12, phase=0.4):
    """Rising edges of a sampled 5 GHz sine phase modulated at the REF harmonics."""
    time = jittered_grid(periods / F_REF, 1.5e-12)
    modulation = sum(phi * np.sin(2 * np.pi * h * F_REF * time + phase * h)
                     for h, phi in deviations.items())
    values = 0.35 + 0.35 * np.sin(2 * np.pi * F_OUT * time + modulation)
    return crossings(time, values, 0.35)


@pytest.mark.parametrize("phi", [0.02, 0.04])
def test_pm_clock_spur(phi):
    spur = reference_spur(pm_clock_edges({1: phi}), F_REF)
    assert not spur.too_short
    assert spur.dbc == pytest.approx(20 * np.log10(phi / 2), abs=0.5)
    assert spur.amplitude[1] == pytest.approx(phi / (2 * np.pi * F_OUT), rel=0.02)
    assert spur.f_out == pytest.approx(F_OUT, rel=1e-6)


@pytest.mark.parametrize("first, second, worst", [(0.02, 0.005, 1), (0.005, 0.02, 2)])
def test_worst_harmonic_both_orders(first, second, worst):
    spur = reference_spur(pm_clock_edges({1: first, 2: second}), F_REF, harmonics=(1, 2))
    assert spur.harmonic == worst
    assert spur.per_harmonic[1] == pytest.approx(20 * np.log10(first / 2), abs=0.5)
    assert spur.per_harmonic[2] == pytest.approx(20 * np.log10(second / 2), abs=0.5)
    assert spur.dbc == max(spur.per_harmonic.values())


def test_edge_times_with_known_amplitude():
    k = np.arange(2000)
    amplitude = 1e-12
    edges = 3e-9 + k / F_OUT + amplitude * np.cos(2 * np.pi * F_REF * k / F_OUT + 1.0) + 2e-12 * k / 2000
    spur = reference_spur(edges, F_REF, start=10e-9, stop=300e-9)
    assert spur.periods == 72
    assert spur.amplitude[1] == pytest.approx(amplitude, rel=1e-6)
    assert spur.dbc == pytest.approx(20 * np.log10(np.pi * F_OUT * amplitude), abs=0.01)


def test_clean_clock_reads_floor():
    edges = 1e-9 + np.arange(400) / F_OUT
    spur = reference_spur(edges, F_REF)
    assert spur.dbc == FLOOR_DBC
    assert not spur.too_short


def test_short_window_is_flagged():
    edges = 1e-9 + np.arange(30) / F_OUT
    spur = reference_spur(edges, F_REF)
    assert spur.too_short
    assert spur.periods == 1
    assert spur.dbc == FLOOR_DBC
