import numpy as np
import pytest

from analysis.edges import crossings
from analysis.jitter import periodic_jitter
from bench import supply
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


# VREG settling through the tone run's window

K_VREG = 30e9  # above the largest K_VREG read near 5 GHz (29.6 GHz/V, model bench at ff)
SETTLE = 5e-9


def settling_edges(tone_pp, tau, phase, sign):
    """Edges of a 5 GHz clock whose VREG settles exponentially from the window's start, with and without a
    tone of tone_pp. The settling is sized so that the supply bench reads exactly its drift limit."""
    period = 1 / F_TONE
    time = np.linspace(SETTLE, SETTLE + period, 2001)
    reading = supply.tone_fit(time, np.exp(-(time - SETTLE) / tau))["slope"] * period
    step = sign * supply.DRIFT_LIMIT / abs(reading)
    ideal = np.arange(int((SETTLE + period + 1e-9) * F_OUT) + 1) / F_OUT
    # the ring runs fast by K_VREG times VREG's offset, so its edges come early by the integral
    offset = step * tau * np.exp(SETTLE / tau) * (1 - np.exp(-ideal / tau))
    quiet = ideal - K_VREG / F_OUT * offset
    return quiet + tone_pp / 2 * np.sin(2 * np.pi * F_TONE * quiet + phase), quiet


PHASES = np.linspace(0, 2 * np.pi, 12, endpoint=False)


def test_settling_misreads_a_one_period_fit():
    # This is why the supply bench runs a quiet reference. At its drift limit the fit alone reads a
    # 1.00 ps pp tone as 0.91 to 2.80 ps pp.
    readings = [periodic_jitter(settling_edges(1e-12, 10e-9, phase, sign)[0], F_TONE, SETTLE, 1).pp
                for phase in PHASES for sign in (1, -1)]
    assert max(readings) > 2.5e-12
    assert min(readings) < 0.95e-12


@pytest.mark.parametrize("tau", [3e-9, 10e-9, 30e-9])
@pytest.mark.parametrize("sign", [1, -1])
def test_settling_is_removed_by_the_quiet_reference(tau, sign):
    for phase in PHASES:
        toned, quiet = settling_edges(1e-12, tau, phase, sign)
        result = periodic_jitter(toned, F_TONE, SETTLE, 1, reference=quiet)
        assert result.pp == pytest.approx(1e-12, abs=0.005e-12)
        assert result.tone == pytest.approx(0.5e-12, abs=0.003e-12)
        assert result.drift > 5e-12


@pytest.mark.parametrize("phase", [0.0, 1.0, -2.0])
def test_tone_phase_is_read(phase):
    toned, quiet = settling_edges(1e-12, 10e-9, phase, 1)
    result = periodic_jitter(toned, F_TONE, SETTLE, 1, reference=quiet)
    expected = phase + 2 * np.pi * F_TONE * SETTLE
    assert np.cos(result.phase - expected) == pytest.approx(1.0, abs=1e-4)


def test_reference_that_does_not_pair_fails():
    toned, quiet = settling_edges(1e-12, 10e-9, 0.0, 1)
    with pytest.raises(ValueError, match="pair"):
        periodic_jitter(toned, F_TONE, SETTLE, 1, reference=np.delete(quiet, 60))
    with pytest.raises(ValueError, match="pair"):
        periodic_jitter(toned, F_TONE, SETTLE, 1, reference=quiet + 0.5 / F_OUT)
    with pytest.raises(ValueError, match="reference"):
        periodic_jitter(toned, F_TONE, SETTLE, 1, reference=quiet[::-1])
