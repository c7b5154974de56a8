import numpy as np
import pytest

from analysis.edges import crossings
from analysis.spur import in_lock_spur
from conftest import jittered_grid

F_REF = 250e6
F_OUT = 5e9
T_REF = 1 / F_REF
N_DIV = 20


def pm_clock_edges(deviations, periods=12, phase=0.4):
    """Rising edges of a sampled 5 GHz sine phase modulated at the REF harmonics."""
    time = jittered_grid(periods / F_REF, 1.5e-12)
    modulation = sum(phi * np.sin(2 * np.pi * h * F_REF * time + phase * h)
                     for h, phi in deviations.items())
    values = 0.35 + 0.35 * np.sin(2 * np.pi * F_OUT * time + modulation)
    return crossings(time, values, 0.35)


def pm_edges(tones, periods, ppm=0.0, first=1e-9, phase=0.4):
    """Exact rising edges of a clock phase modulated by beta sin(2 pi f_ref/d t + d phase) for each d: beta."""
    frequency = F_OUT * (1 + ppm * 1e-6)
    count = np.arange(int(periods * F_OUT / F_REF) + 3)
    edges = first + count / frequency
    for _ in range(30):
        modulation = sum(beta * np.sin(2 * np.pi * F_REF / d * edges + phase * d) for d, beta in tones.items())
        edges = first + (count - modulation / (2 * np.pi)) / frequency
    return edges


def loop_edges(signs, step_hz, offset_ppm, delay, first_ref=1e-9, phase=0.3):
    """Exact edges of an oscillator whose frequency steps by +-step_hz a REF cycle, delay after each REF edge.

    Each REF cycle holds one frequency, so the period deviations repeat nothing at f_ref,
    while the time error ramps inside every cycle and across the record.
    """
    base = N_DIV * F_REF * (1 + offset_ppm * 1e-6)
    bounds = first_ref + delay + T_REF * np.arange(len(signs) + 1)
    spans = [(first_ref - T_REF, bounds[0], base)]
    spans += [(bounds[k], bounds[k + 1], base + step_hz * sign) for k, sign in enumerate(signs)]
    edges = []
    for begin, end, frequency in spans:
        after = phase + frequency * (end - begin)
        whole = np.arange(np.floor(phase) + 1, np.floor(after) + 1)
        edges.extend(begin + (whole - phase) / frequency)
        phase = after
    return np.array(edges)


@pytest.mark.parametrize("divisor", [1, 2, 5])
@pytest.mark.parametrize("beta", [0.01, 0.04])
def test_in_lock_pm_tone(divisor, beta):
    edges = pm_edges({divisor: beta}, 12, ppm=60)
    spur = in_lock_spur(edges, F_REF, 1e-9 - 0.1e-9, 1e-9 + 10.5 * T_REF)
    assert spur.periods == 10
    assert spur.tones[divisor] == pytest.approx(20 * np.log10(beta / 2), abs=0.5)
    assert spur.dbc == spur.tones[divisor]
    assert spur.divisor == divisor
    assert all(level < -80 for d, level in spur.tones.items() if d != divisor)


def test_in_lock_sampled_pm_clock():
    spur = in_lock_spur(pm_clock_edges({1: 0.03}), F_REF, 0.0, 12 / F_REF)
    assert spur.tones[1] == pytest.approx(20 * np.log10(0.015), abs=0.5)
    assert spur.f_out == pytest.approx(F_OUT, rel=1e-6)


def test_in_lock_factor_of_two():
    small = in_lock_spur(pm_edges({1: 0.01}, 12), F_REF, 0.9e-9, 1e-9 + 10.5 * T_REF)
    large = in_lock_spur(pm_edges({1: 0.02}, 12), F_REF, 0.9e-9, 1e-9 + 10.5 * T_REF)
    assert large.dbc - small.dbc == pytest.approx(20 * np.log10(2), abs=0.05)


@pytest.mark.parametrize("first, second, worst", [(0.03, 0.01, 1), (0.01, 0.03, 2)])
def test_in_lock_worst_tone_both_orders(first, second, worst):
    spur = in_lock_spur(pm_edges({1: first, 2: second}, 12), F_REF, 0.9e-9, 1e-9 + 10.5 * T_REF)
    assert spur.divisor == worst
    assert spur.tones[1] == pytest.approx(20 * np.log10(first / 2), abs=0.5)
    assert spur.tones[2] == pytest.approx(20 * np.log10(second / 2), abs=0.5)
    assert spur.dbc == max(spur.tones.values())


@pytest.mark.parametrize("seed", range(20))
def test_in_lock_ramp_and_dither_read_no_tone(seed):
    rng = np.random.default_rng(seed)
    signs = rng.choice([-1, 1], 14)
    edges = loop_edges(signs, 2.4e6, rng.uniform(-100, 100), rng.uniform(0, 100e-12))
    start = 1e-9 + 2 * T_REF
    spur = in_lock_spur(edges, F_REF, start, start + 10 * T_REF)
    assert spur.tones[1] < -60


def test_in_lock_dither_that_a_line_fit_reads_as_a_tone():
    signs = [1, 1, -1, -1, -1, 1, 1, 1, -1, 1, -1, -1, 1, 1]
    edges = loop_edges(signs, 2.4e6, 80.0, 30e-12)
    start = 1e-9 + 2 * T_REF
    assert in_lock_spur(edges, F_REF, start, start + 10 * T_REF).tones[1] < -60


def test_in_lock_alternating_dither_is_a_half_rate_tone():
    step = 2.4e6
    edges = loop_edges([1, -1] * 7, step, 0.0, 0.0)
    spur = in_lock_spur(edges, F_REF, 1e-9 + 2 * T_REF - 0.1e-9, 1e-9 + 12.5 * T_REF)
    # A square frequency of +-step at f_ref/2 is a triangular phase of peak pi step T_REF,
    # whose fundamental has 8 / pi^2 of that peak.
    beta = 8 / np.pi ** 2 * np.pi * step * T_REF
    assert spur.tones[2] == pytest.approx(20 * np.log10(beta / 2), abs=0.5)
    assert spur.tones[1] < -80


@pytest.mark.parametrize("divisor, beta", [(1, 0.04), (2, 0.02), (5, 0.01)])
def test_in_lock_non_whole_window(divisor, beta):
    edges = pm_edges({divisor: beta}, 12, ppm=80)
    spur = in_lock_spur(edges, F_REF, 0.9e-9, 1e-9 + 9.5 * T_REF)
    assert spur.periods == 9
    assert spur.used == {1: 9, 2: 8, 5: 5}
    assert spur.tones[divisor] == pytest.approx(20 * np.log10(beta / 2), abs=0.5)
    if divisor == 1:
        assert spur.tones[2] < -80
        assert spur.tones[5] < -80


def test_in_lock_tone_under_dither_in_non_whole_window():
    signs = [1, 1, -1, 1, -1, -1, -1, 1, 1, -1, 1, 1, -1, -1]
    clean = loop_edges(signs, 2.4e6, 50.0, 20e-12)
    # A fixed kick in every REF cycle, as a reference feedthrough would give
    kicked = clean + 0.3e-12 * np.sin(2 * np.pi * F_REF * clean)
    start = 1e-9 + 2 * T_REF - 0.1e-9
    spur = in_lock_spur(kicked, F_REF, start, start + 9.5 * T_REF)
    assert spur.periods == 9
    beta = 2 * np.pi * F_OUT * 0.3e-12
    assert spur.tones[1] == pytest.approx(20 * np.log10(beta / 2), abs=0.5)
    assert in_lock_spur(clean, F_REF, start, start + 9.5 * T_REF).tones[1] < -60


@pytest.mark.parametrize("ppm", [-80.0, 0.0, 80.0])
def test_in_lock_whole_periods_counted(ppm):
    edges = pm_edges({}, 12, ppm=ppm)
    assert in_lock_spur(edges, F_REF, 0.9e-9, 1e-9 + 10 * T_REF + 0.1e-9).periods == 10
    assert in_lock_spur(edges, F_REF, 0.9e-9, 1e-9 + 10 * T_REF - 0.1e-9).periods == 9


def test_in_lock_extra_or_missing_edge_raises():
    edges = pm_edges({1: 0.01}, 12)
    extra = np.sort(np.append(edges, edges[57] + 0.3 / F_OUT))
    with pytest.raises(ValueError, match="extra or missing"):
        in_lock_spur(extra, F_REF, 0.9e-9, 1e-9 + 10.5 * T_REF)
    with pytest.raises(ValueError, match="extra or missing"):
        in_lock_spur(np.delete(edges, 120), F_REF, 0.9e-9, 1e-9 + 10.5 * T_REF)


@pytest.mark.parametrize("garble", ["unsorted", "nan", "few", "empty", "2d"])
def test_in_lock_garbled_input_raises(garble):
    edges = pm_edges({}, 12)
    if garble == "unsorted":
        edges[[30, 31]] = edges[[31, 30]]
    elif garble == "nan":
        edges[40] = np.nan
    elif garble == "few":
        edges = edges[:2]
    elif garble == "empty":
        edges = edges[:0]
    else:
        edges = edges.reshape(-1, 1)
    with pytest.raises(ValueError):
        in_lock_spur(edges, F_REF, 0.0, 1e-6)


def test_in_lock_window_too_short_for_divisor():
    edges = pm_edges({}, 12)
    with pytest.raises(ValueError, match="f_ref/5 needs at least 5"):
        in_lock_spur(edges, F_REF, 0.9e-9, 1e-9 + 4.5 * T_REF)
    assert in_lock_spur(edges, F_REF, 0.9e-9, 1e-9 + 4.5 * T_REF, divisors=(1, 2)).used == {1: 4, 2: 4}


@pytest.mark.parametrize("window", [(50e-9, 50e-9), (60e-9, 50e-9), (0.0, float("nan"))])
def test_in_lock_empty_window_raises(window):
    with pytest.raises(ValueError):
        in_lock_spur(pm_edges({}, 12), F_REF, *window)
