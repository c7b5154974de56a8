import numpy as np
import pytest

from analysis.step import step_mismatch

STEPS = [(0, 39, 4e-12), (40, 99, 20e-12)]


def records(offset=0.0):
    cycle = np.arange(-21, 100)
    te = np.where(cycle >= 0, -4e-12 * np.exp(-np.clip(cycle, 0, None) / 8.0), 0.0)
    te = te + np.where(cycle >= 40, -20e-12 * np.exp(-np.clip(cycle - 40, 0, None) / 30.0), 0.0)
    return cycle, te + offset


def test_same_response_at_another_lock_point_agrees():
    cycle, te = records()
    _, moved = records(offset=6e-12)
    worst, shares = step_mismatch(cycle, te, moved, STEPS)
    assert worst == pytest.approx(0.0, abs=1e-9)
    assert len(shares) == 2


def test_each_run_is_taken_from_its_own_base_mean():
    cycle, te = records()
    rng = np.random.default_rng(3)
    dither = np.where(cycle < 0, rng.choice([-0.5e-12, 0.5e-12], cycle.size), 0.0)
    other = te + dither + 2e-12
    base = (cycle >= -20) & (cycle < 0)
    shift = 2e-12 + np.mean(dither[base])
    worst, shares = step_mismatch(cycle, te, other, STEPS)
    assert shares[0] == pytest.approx(100.0 * abs(2e-12 - shift) / 4e-12, abs=1e-9)
    assert shares[1] == pytest.approx(100.0 * abs(2e-12 - shift) / 20e-12, abs=1e-9)


def test_a_single_cycle_counts_in_full():
    cycle, te = records()
    other = te.copy()
    other[cycle == 10] += 1.2e-12
    assert step_mismatch(cycle, te, other, STEPS)[1][0] == pytest.approx(30.0, rel=1e-6)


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


@pytest.mark.parametrize("damage", ["nan", "short", "no_base", "no_steps", "overlap"])
def test_missing_or_garbled_records_fail(damage):
    cycle, te = records()
    other = te.copy()
    steps = STEPS
    if damage == "nan":
        other[50] = np.nan
    elif damage == "short":
        cycle, te, other = cycle[:100], te[:100], other[:100]
    elif damage == "no_base":
        cycle, te, other = cycle[5:], te[5:], other[5:]
    elif damage == "overlap":
        steps = [(0, 45, 4e-12), (40, 99, 20e-12)]
    else:
        steps = []
    with pytest.raises(ValueError):
        step_mismatch(cycle, te, other, steps)
