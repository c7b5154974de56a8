import numpy as np
import pytest

from analysis.step import step_mismatch

STEPS = [(0, 39, 4e-12), (40, 109, 20e-12)]


def records(offset=0.0):
    cycle = np.arange(-11, 110)
    te = np.where(cycle >= 0, -4e-12 * np.exp(-np.clip(cycle, 0, None) / 8.0), 0.0)
    te = te + np.where(cycle >= 40, -20e-12 * np.exp(-np.clip(cycle - 40, 0, None) / 30.0), 0.0)
    return cycle, te + offset


def test_same_response_at_another_lock_point_agrees():
    cycle, te = records()
    _, moved = records(offset=6e-12)
    worst, shares = step_mismatch(cycle, te, moved, STEPS)
    assert worst == pytest.approx(0.0, abs=1e-9)
    assert len(shares) == 2


def test_one_picosecond_on_the_small_step_is_a_quarter():
    cycle, te = records()
    other = te.copy()
    other[(cycle >= 5) & (cycle < 40)] += 1e-12
    worst, shares = step_mismatch(cycle, te, other, STEPS)
    assert shares[0] == pytest.approx(25.0, rel=1e-6)
    assert worst == pytest.approx(25.0, rel=1e-6)
    assert step_mismatch(cycle, other, te, STEPS)[0] == pytest.approx(25.0, rel=1e-6)


def test_response_twice_as_large_is_caught():
    cycle, te = records()
    worst, shares = step_mismatch(cycle, te, 2 * te, STEPS)
    # the small step's response doubles: 4 ps off on a 4 ps step
    assert shares[0] == pytest.approx(100.0, rel=1e-3)
    assert worst >= shares[1]


def test_worst_step_is_taken_in_either_order():
    cycle, te = records()
    other = te.copy()
    other[cycle == 60] += 5e-12
    worst, shares = step_mismatch(cycle, te, other, STEPS)
    assert shares == pytest.approx([0.0, 25.0])
    assert worst == pytest.approx(25.0)


@pytest.mark.parametrize("damage", ["nan", "short", "no_steps"])
def test_missing_or_garbled_records_fail(damage):
    cycle, te = records()
    other = te.copy()
    steps = STEPS
    if damage == "nan":
        other[50] = np.nan
    elif damage == "short":
        cycle, te, other = cycle[:100], te[:100], other[:100]
    else:
        steps = []
    with pytest.raises(ValueError):
        step_mismatch(cycle, te, other, steps)
