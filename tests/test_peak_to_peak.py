import math

import pytest

from analysis.worst import peak_to_peak


@pytest.mark.parametrize("values", [[3.0, -1.0, 0.5], [-1.0, 0.5, 3.0]])
def test_peak_to_peak_both_orders(values):
    assert peak_to_peak(values) == 4.0


@pytest.mark.parametrize("values", [[], [1.0, math.nan]])
def test_empty_or_nan_raises(values):
    with pytest.raises(ValueError):
        peak_to_peak(values)
