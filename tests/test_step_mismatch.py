import numpy as np
import pytest

from analysis.step import Schedule, response, schedule, step_mismatch

PS = 1e-12
PLAN = Schedule(segment=14, window=10)
# share of each step still out, cycle by cycle; in pairs 0.9, 0.4, -0.25 and then 0
SHAPE = np.array([1.0, 0.8, 0.5, 0.3, -0.2, -0.3])
LARGE_SHAPE = np.array([1.0, 0.9, 0.7, 0.4, 0.1, -0.1, -0.05])


def record(level=0.0, dither=0.0, shape=SHAPE, large_shape=LARGE_SHAPE, signed=True):
    """te = DIV - REF of a run with the known responses, dithering by +-dither about level.

    The cycles ahead of the base hold a walk far from the lock point, which must not count.
    """
    cycle = np.arange(-PLAN.base - 4, PLAN.cycles)
    te = level + dither * (-1.0) ** cycle
    for start, size in PLAN.steps()[:-1]:
        size = size if signed else abs(size)
        for offset, value in enumerate(shape):
            te[cycle == start + offset] -= size * value
    for offset, value in enumerate(large_shape):
        te[cycle == PLAN.large_cycle + offset] -= PLAN.large * value
    te[cycle < -PLAN.base] += 50 * PS
    return cycle, te


def add(te, cycle, at, value):
    changed = te.copy()
    changed[np.isin(cycle, at)] += value
    return changed


def both_orders(cycle, te_a, te_b):
    forward = step_mismatch(cycle, te_a, te_b, PLAN)
    assert step_mismatch(cycle, te_b, te_a, PLAN) == pytest.approx(forward, rel=1e-9, abs=1e-9)
    return forward


def test_response_known_answer():
    cycle, te = record(level=3 * PS, dither=0.4 * PS)
    answer = response(cycle, te, PLAN)
    assert answer.base == pytest.approx(3 * PS, abs=1e-18)
    assert answer.pairs == pytest.approx(np.array([-3.6, -1.6, 1.0, 0, 0, 0, 0]) * PS, abs=1e-18)
    assert answer.overshoot == pytest.approx(1.0 * PS, abs=1e-18)
    after = np.arange(PLAN.window) + PLAN.large_cycle
    expected = 0.4 * PS * (-1.0) ** after - 20 * PS * np.append(LARGE_SHAPE, [0, 0, 0])
    assert answer.large == pytest.approx(expected, abs=1e-18)


def test_lock_point_and_dither_phase_drop_out_of_the_small_steps():
    cycle, te = record(dither=0.4 * PS)
    _, other = record(level=2 * PS, dither=-0.4 * PS)
    result = both_orders(cycle, te, other)
    assert result.pairs == pytest.approx(0, abs=1e-9)
    assert result.overshoot == pytest.approx(0, abs=1e-9)
    # the large step is compared cycle by cycle, so the opposite dither counts there: 0.8 ps of 20
    assert result.large == pytest.approx(4.0)
    assert result.worst == pytest.approx(4.0)


@pytest.mark.parametrize("factor, pairs, overshoot, large", [(2.0, 90.0, 25.0, 100.0), (0.5, 45.0, 12.5, 50.0)])
def test_response_off_by_a_factor_of_two(factor, pairs, overshoot, large):
    cycle, te = record()
    _, other = record(shape=factor * SHAPE, large_shape=factor * LARGE_SHAPE)
    result = both_orders(cycle, te, other)
    assert tuple(result) == pytest.approx((large, pairs, overshoot, large))


def test_negative_steps_are_turned_round():
    cycle, te = record()
    _, unsigned = record(signed=False)
    result = both_orders(cycle, te, unsigned)
    # the three negative steps now cancel the three positive ones, and their overshoot reads 3.6 ps
    assert result.pairs == pytest.approx(90.0)
    assert result.overshoot == pytest.approx(100 * ((3 * 1.0 + 3 * 3.6) / 6 - 1.0) / 4)
    assert result.large == pytest.approx(0, abs=1e-9)


def test_pairs_are_read_from_the_step_on():
    cycle, te = record(dither=0.4 * PS)
    # a response one cycle late splits each of the step's pairs
    late = np.concatenate([[0.0], SHAPE])
    _, other = record(dither=0.4 * PS, shape=late)
    result = both_orders(cycle, te, other)
    moved = np.append(late, 0.0).reshape(-1, 2).mean(axis=1)
    settled = np.append(SHAPE, [0.0, 0.0]).reshape(-1, 2).mean(axis=1)
    assert result.pairs == pytest.approx(100 * np.max(np.abs(moved - settled)))
    assert result.pairs == pytest.approx(40.0)


@pytest.mark.parametrize("early, late", [(6.0, 3.0), (3.0, 6.0)])
def test_largest_pair_difference_wherever_it_lies(early, late):
    cycle, te = record()
    other = add(te, cycle, [2, 3], early * PS)
    other = add(other, cycle, [8, 9], late * PS)
    result = both_orders(cycle, te, other)
    # a sixth of 6 ps on a 4 ps step, and segment 0's overshoot from 1.0 ps to the larger of its raised pairs
    assert result.pairs == pytest.approx(25.0)
    highest = max(-1.6 + early, late)
    assert result.overshoot == pytest.approx(100 * (highest - 1.0) / 6 / 4)
    assert result.large == pytest.approx(0, abs=1e-9)
    assert result.worst == pytest.approx(25.0)


def test_overshoot_is_the_mean_over_the_steps():
    cycle, te = record()
    other = te.copy()
    for k, (start, size) in enumerate(PLAN.steps()[:-1]):
        # 2 ps more at pair 2, 3 or 4 of each step, in the step's own sign
        pair = 2 + k % 3
        other = add(other, cycle, [start + 2 * pair, start + 2 * pair + 1], np.sign(size) * 2 * PS)
    result = both_orders(cycle, te, other)
    # overshoots 3.0 ps at steps 0 and 3, 2.0 ps at the other four, against 1.0 ps each
    assert result.overshoot == pytest.approx(100 * (14 / 6 - 1.0) / 4)
    assert result.pairs == pytest.approx(100 * (2 / 3) / 4)
    assert result.worst == pytest.approx(result.overshoot)
    assert result.worst > result.pairs > result.large


def test_response_that_stays_out_has_no_overshoot():
    cycle, te = record()
    _, other = record(shape=np.ones(PLAN.segment))
    assert response(cycle, other, PLAN).overshoot == 0.0
    result = both_orders(cycle, te, other)
    assert result.overshoot == pytest.approx(25.0)
    assert result.pairs == pytest.approx(125.0)


@pytest.mark.parametrize("first, second", [(1.0, 0.5), (0.5, 1.0)])
def test_largest_difference_after_the_large_step(first, second):
    cycle, te = record()
    other = add(te, cycle, [PLAN.large_cycle + 1], first * PS)
    other = add(other, cycle, [PLAN.large_cycle + 8], second * PS)
    result = both_orders(cycle, te, other)
    assert tuple(result) == pytest.approx((5.0, 0.0, 0.0, 5.0), abs=1e-9)


def test_large_step_is_taken_from_its_own_lead_cycles():
    cycle, te = record()
    # the lock point moves by 1 ps over the last segment's final 8 cycles and stays there
    other = add(te, cycle, np.arange(PLAN.large_cycle - PLAN.lead, PLAN.cycles), 1 * PS)
    result = both_orders(cycle, te, other)
    assert result.large == pytest.approx(0, abs=1e-9)
    assert result.pairs == pytest.approx(100 * (1 / 6) / 4)
    assert result.overshoot == pytest.approx(0, abs=1e-9)


def test_schedule_follows_the_slew():
    today = schedule(0.807 * PS)
    assert (today.segment, today.window, today.cycles) == (16, 40, 136)
    assert today.steps() == [(0, 4 * PS), (16, -4 * PS), (32, 4 * PS), (48, -4 * PS), (64, 4 * PS), (80, -4 * PS),
                             (96, 20 * PS)]
    assert (schedule(0.75 * PS).segment, schedule(0.75 * PS).window) == (16, 42)
    for slew in (0.27 * PS, 0.21 * PS):
        slow = schedule(slew)
        assert slow.segment >= 24 and slow.window >= 60
        assert slow.segment % 2 == 0 and slow.window % 2 == 0
    assert schedule(0.21 * PS).cycles > schedule(0.27 * PS).cycles > today.cycles


@pytest.mark.parametrize("slew", [0.0, -0.8e-12, float("nan"), float("inf"), 0.8])
def test_schedule_refuses_a_wrong_slew(slew):
    with pytest.raises(ValueError):
        schedule(slew)


@pytest.mark.parametrize("fields", [{"segment": 15, "window": 40}, {"segment": 0, "window": 40},
                                    {"segment": 16, "window": 0}, {"segment": 16, "window": 40, "lead": 18},
                                    {"segment": 16, "window": 40, "sizes": (4e-12, -2e-12)},
                                    {"segment": 16, "window": 40, "sizes": (4e-12, 0.0)},
                                    {"segment": 16, "window": 40, "sizes": ()},
                                    {"segment": 16, "window": 40, "large": float("nan")}])
def test_schedule_refuses_a_garbled_plan(fields):
    with pytest.raises(ValueError):
        Schedule(**fields)


@pytest.mark.parametrize("damage", ["nan", "short", "no_base", "repeated", "fractional", "lengths", "empty",
                                    "table"])
def test_missing_or_garbled_records_fail(damage):
    cycle, te = record()
    other = te.copy()
    if damage == "nan":
        other[-5] = np.nan
    elif damage == "short":
        cycle, te, other = cycle[:-1], te[:-1], other[:-1]
    elif damage == "no_base":
        keep = cycle != -3
        cycle, te, other = cycle[keep], te[keep], other[keep]
    elif damage == "repeated":
        cycle = cycle.copy()
        cycle[-1] = cycle[-2]
    elif damage == "fractional":
        cycle = cycle + 0.5
    elif damage == "lengths":
        other = other[:-1]
    elif damage == "empty":
        cycle, te, other = cycle[:0], te[:0], other[:0]
    else:
        cycle, te, other = cycle[None, :], te[None, :], other[None, :]
    with pytest.raises(ValueError):
        step_mismatch(cycle, te, other, PLAN)
