import numpy as np
import pytest

from analysis.edges import crossings
from analysis.lock import (first_settled, frequency_error, is_settled, lock_window, start_error,
                           time_error)
from conftest import jittered_grid, square

T_REF = 4e-9
N_DIV = 20


def ref_edges(cycles, first=1e-9):
    return first + T_REF * np.arange(cycles)


def test_late_div_gives_positive_te():
    stop = 100e-9
    time = jittered_grid(stop, 2e-12)
    ref = ref_edges(24)
    div = ref + 37e-12
    ref_wave = square(time, ref, ref + T_REF / 2)
    div_wave = square(time, div, div + 0.2e-9)

    result = time_error(crossings(time, ref_wave, 0.35), crossings(time, div_wave, 0.35), stop)
    np.testing.assert_allclose(result.te, 37e-12, rtol=0, atol=0.01e-12)
    assert result.te.size == 24
    assert result.missing.size == 0


def test_early_div_gives_negative_te():
    ref = ref_edges(70)
    result = time_error(ref, ref - 12e-12, 300e-9)
    np.testing.assert_allclose(result.te, -12e-12, atol=1e-18)


def test_leading_and_trailing_cycles_are_listed():
    ref = ref_edges(80)
    div = ref[5:] + 50e-12
    stop = ref[-1] + 1e-9
    result = time_error(ref, div[:-1], stop)
    assert result.leading.size == 5
    assert result.trailing.size == 1
    assert result.te.size == 74
    assert start_error(result) == pytest.approx(50e-12)


def test_missing_partner_raises():
    ref = ref_edges(100)
    div = np.delete(ref + 5e-12, 40)
    with pytest.raises(ValueError, match="1 REF cycles without a DIV edge"):
        time_error(ref, div, 500e-9)


def test_missing_partner_reported_when_allowed():
    ref = ref_edges(100)
    div = np.delete(ref + 5e-12, 90)
    result = time_error(ref, div, 500e-9, allow_missing=True)
    np.testing.assert_allclose(result.missing, [ref[90]])
    with pytest.raises(ValueError, match="final 64"):
        lock_window(result)


def test_div_at_half_rate_is_missing():
    ref = ref_edges(100)
    with pytest.raises(ValueError, match="50 REF cycles"):
        time_error(ref, ref[::2] + 5e-12, 500e-9)


def test_nearest_partner_within_half_period():
    ref = ref_edges(100)
    result = time_error(ref, ref + 2.1e-9, 500e-9)
    np.testing.assert_allclose(result.te, -1.9e-9, atol=1e-18)
    assert result.leading.size == 1


@pytest.mark.parametrize("high_first", [True, False])
def test_lock_window_both_orders(high_first):
    te = np.zeros(100)
    te[:36] = 80e-12
    high, low = (40, 70) if high_first else (70, 40)
    te[high] = 9e-12
    te[low] = -4e-12
    ref = ref_edges(100)
    result = time_error(ref, ref + te, 500e-9)
    assert lock_window(result) == pytest.approx(13e-12, abs=1e-18)


def test_lock_window_includes_first_of_final_cycles():
    te = np.zeros(100)
    te[36] = 20e-12
    ref = ref_edges(100)
    assert lock_window(time_error(ref, ref + te, 500e-9)) == pytest.approx(20e-12, abs=1e-18)
    te[35] = 90e-12
    te[36] = 0
    assert lock_window(time_error(ref, ref + te, 500e-9)) == 0


def test_lock_window_needs_64_cycles():
    ref = ref_edges(63)
    with pytest.raises(ValueError, match="need 64"):
        lock_window(time_error(ref, ref, 500e-9))


@pytest.mark.parametrize("ppm", [50.0, -50.0])
def test_frequency_error_sign(ppm):
    ref = ref_edges(100)
    div = ref[0] + 3e-12 + T_REF / (1 + ppm * 1e-6) * np.arange(100)
    result = time_error(ref, div, 500e-9)

    measured = frequency_error(result, N_DIV, f_ref=1 / T_REF)
    assert measured.ppm == pytest.approx(ppm, abs=1e-6)
    assert measured.magnitude == pytest.approx(50.0, abs=1e-6)
    assert measured.sign == np.sign(ppm)
    assert measured.f_out == pytest.approx(N_DIV / T_REF * (1 + ppm * 1e-6))

    assert frequency_error(result, N_DIV).ppm == pytest.approx(ppm, abs=1e-6)


def test_settled_helpers():
    te = np.concatenate((np.full(50, 60e-12), np.tile([2e-12, -2e-12], 50)))
    assert is_settled(te, 5e-12)
    assert not is_settled(te, 3e-12)
    assert not is_settled(te[:60], 5e-12)
    assert first_settled(te, 5e-12) == 50
    assert first_settled(te, 3e-12) is None
