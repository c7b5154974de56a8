"""Peak to peak of a record."""

import numpy as np


def peak_to_peak(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise ValueError("no values for peak to peak")
    if np.any(np.isnan(values)):
        raise ValueError("NaN in peak to peak")
    return float(values.max() - values.min())
