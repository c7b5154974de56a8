import numpy as np
import pytest

from analysis.power import supply_power, window_average
from conftest import jittered_grid


def test_constant_current_power():
    time = jittered_grid(20e-9, 5e-12)
    current = np.full(time.size, -2e-3)
    assert supply_power(time, current, 0.7) == pytest.approx(1.4e-3, rel=1e-12)


def test_current_into_source_reads_negative():
    time = jittered_grid(20e-9, 5e-12)
    assert supply_power(time, np.full(time.size, 2e-3), 0.7) == pytest.approx(-1.4e-3, rel=1e-12)


def test_window_off_grid():
    time = np.array([0.0, 1e-9, 2.5e-9, 3e-9, 7e-9, 10e-9])
    # Ramp from 0 at 2.5 ns to -1 mA at 3 ns, then flat
    current = np.where(time < 2.8e-9, 0.0, -1e-3)
    average = window_average(time, -current, 2e-9, 9e-9)
    assert average == pytest.approx((0.25e-9 * 1e-3 + 6e-9 * 1e-3) / 7e-9, rel=1e-12)


@pytest.mark.parametrize("start, stop", [(5e-9, 5e-9), (6e-9, 5e-9), (-1e-9, 5e-9), (0.0, 11e-9)])
def test_bad_window_raises(start, stop):
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(ValueError, match="window"):
        supply_power(time, np.zeros(11), 0.7, start, stop)
