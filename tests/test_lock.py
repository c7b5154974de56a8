import numpy as np
import pytest

from analysis.edges import crossings
from analysis.lock import frequency_error, lock_window, start_error, time_error, window_trend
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


@pytest.mark.parametrize("place", [0.3, 0.5, -0.45])
def test_extra_div_edge_raises(place):
    ref = ref_edges(100)
    div = np.sort(np.append(ref + 5e-12, ref[40] + place * T_REF))
    with pytest.raises(ValueError, match="1 DIV edges that no REF cycle pairs with"):
        time_error(ref, div, 500e-9)
    with pytest.raises(ValueError, match="no REF cycle pairs with"):
        time_error(ref, div, 500e-9, allow_missing=True)


def test_two_div_edges_near_one_ref_edge_raise():
    ref = ref_edges(100)
    div = np.sort(np.append(ref + 5e-12, ref[70] - 30e-12))
    with pytest.raises(ValueError, match="no REF cycle pairs with"):
        time_error(ref, div, 500e-9)


def test_div_edges_outside_compared_cycles_are_not_judged():
    ref = ref_edges(100)
    div = np.append(ref + 5e-12, ref[-1] + 0.7 * T_REF)
    result = time_error(ref, div, ref[-1] + 0.2 * T_REF)
    assert result.te.size == 99
    assert result.trailing.size == 1


@pytest.mark.parametrize("garble", ["ref_unsorted", "div_unsorted", "ref_nan", "div_nan", "div_repeated"])
def test_garbled_edges_raise(garble):
    ref = ref_edges(100)
    div = ref + 5e-12
    if garble == "ref_unsorted":
        ref[[10, 11]] = ref[[11, 10]]
    elif garble == "div_unsorted":
        div[[10, 11]] = div[[11, 10]]
    elif garble == "ref_nan":
        ref[20] = np.nan
    elif garble == "div_nan":
        div[20] = np.nan
    else:
        div = np.insert(div, 30, div[30])
    with pytest.raises(ValueError):
        time_error(ref, div, 500e-9)


def test_frequency_error_ignores_cycles_before_the_window():
    # +500 ppm for the first 60 cycles, exact over the final 64
    ref = ref_edges(124)
    period = np.where(np.arange(123) < 60, T_REF / (1 + 500e-6), T_REF)
    div = ref[0] + 4e-12 + np.concatenate(([0.0], np.cumsum(period)))
    result = time_error(ref, div, 600e-9)
    assert frequency_error(result, N_DIV, f_ref=1 / T_REF).ppm == pytest.approx(0.0, abs=1e-6)
    assert frequency_error(result, N_DIV).ppm == pytest.approx(0.0, abs=1e-6)
    assert frequency_error(result, N_DIV, f_ref=1 / T_REF, cycles=124).ppm > 200


def test_frequency_error_spans_exactly_the_lock_window():
    # te moves by delta between the first and second of the final 64 cycles and not elsewhere,
    # so the window's 63 DIV periods are longer by delta in all and the output is slow.
    delta = 2.52e-12
    te = np.zeros(100)
    te[:37] = -delta
    te[:35] = 40e-12
    ref = ref_edges(100)
    result = time_error(ref, ref + te, 500e-9)
    expected = (63 * T_REF / (63 * T_REF + delta) - 1) * 1e6
    measured = frequency_error(result, N_DIV, f_ref=1 / T_REF)
    assert measured.ppm == pytest.approx(expected, rel=1e-6)
    assert measured.ppm == pytest.approx(-10.0, abs=0.01)
    assert measured.sign == -1
    assert lock_window(result) == pytest.approx(delta, abs=1e-18)


def test_window_trend_reads_the_final_window_only():
    ref = ref_edges(150)
    te = np.concatenate((np.full(86, 40e-12), np.linspace(-4e-12, -2e-12, 64)))
    first, last = window_trend(time_error(ref, ref + te, 700e-9), 16)
    assert first == pytest.approx(np.mean(te[86:102]), abs=1e-18)
    assert last == pytest.approx(np.mean(te[-16:]), abs=1e-18)
    assert last - first == pytest.approx(1.5e-12, abs=0.05e-12)


def test_window_trend_refuses_a_quarter_that_does_not_fit():
    ref = ref_edges(80)
    with pytest.raises(ValueError):
        window_trend(time_error(ref, ref, 400e-9), 33)
    with pytest.raises(ValueError, match="need 64"):
        window_trend(time_error(ref[:60], ref[:60], 400e-9), 16)
