import math

import numpy as np
import pytest

from analysis import detector

DEVICES = """* two cells
.subckt keep A B
Nfirst A B VDD VDD pmos_rvt nfin=4 m=12 asej=1e-15 $ reason one
Nsecond A B VSS VSS nmos_lvt nfin=2 $ reason two
C1 A VSS {cwire}
.ends
.subckt other A
Nthird A A VSS VSS nmos_rvt nfin=8 $ untouched
.ends
"""
LENGTHS = {"pmos_rvt": 21e-9, "nmos_lvt": 21e-9, "nmos_rvt": 21e-9}


def test_sigma_known_answer():
    assert detector.sigma_vt(4, 12, 21e-9) == pytest.approx(27e-3 / math.sqrt(48 * 1.05), rel=1e-9)
    assert detector.sigma_vt(1, 1, 20e-9) == pytest.approx(27e-3)
    # four times the area halves the sigma
    assert detector.sigma_vt(4, 1, 20e-9) == pytest.approx(13.5e-3)


def test_sigma_needs_area():
    with pytest.raises(ValueError):
        detector.sigma_vt(0, 1, 21e-9)


def test_model_lengths():
    text = ".model nmos_rvt bsimcmg_va type = 1\n+l       = 2.1e-008  xl = 1e-009\n.model pmos_rvt bsimcmg_va type = -1\n+l = 3e-8\n"
    assert detector.model_lengths(text) == {"nmos_rvt": pytest.approx(21e-9), "pmos_rvt": pytest.approx(30e-9)}
    with pytest.raises(ValueError):
        detector.model_lengths("* no models here\n")


def test_mismatch_only_in_named_cells_and_seeded():
    text, drawn = detector.with_mismatch(DEVICES, ["keep"], LENGTHS, 3)
    assert [device for _, device, _, _ in drawn] == ["Nfirst", "Nsecond"]
    assert "Nthird A A VSS VSS nmos_rvt nfin=8 $ untouched" in text
    assert "$ reason one" in text and text.count("delvtrand=") == 2
    assert drawn[0][2] == pytest.approx(detector.sigma_vt(4, 12, 21e-9))
    assert drawn[1][2] == pytest.approx(detector.sigma_vt(2, 1, 21e-9))
    again, _ = detector.with_mismatch(DEVICES, ["keep"], LENGTHS, 3)
    other, _ = detector.with_mismatch(DEVICES, ["keep"], LENGTHS, 4)
    assert again == text and other != text


def test_mismatch_spread_matches_sigma():
    lines = "\n".join(f"Nd{n} A B VSS VSS nmos_rvt nfin=4" for n in range(4000))
    _, drawn = detector.with_mismatch(f".subckt big A B\n{lines}\n.ends\n", ["big"], LENGTHS, 1)
    values = np.array([value for *_, value in drawn])
    assert np.std(values) == pytest.approx(detector.sigma_vt(4, 1, 21e-9), rel=0.05)


@pytest.mark.parametrize("text, cells", [
    (DEVICES, ["missing"]),
    (DEVICES.replace("Nsecond A B VSS VSS nmos_lvt", "Nsecond A B"), ["keep"]),
    (DEVICES.replace("nmos_lvt", "nmos_unknown"), ["keep"]),
])
def test_mismatch_garbled_input_fails(text, cells):
    with pytest.raises(ValueError):
        detector.with_mismatch(text, cells, LENGTHS, 1)


def test_comparator_offset_rising_and_falling():
    inputs = np.arange(-10, 11) * 1e-3
    decisions = (inputs > 3.5e-3).astype(int)
    assert detector.comparator_offset(inputs, decisions)[0] == pytest.approx(3.5e-3)
    assert detector.comparator_offset(inputs[::-1], decisions[::-1])[0] == pytest.approx(3.5e-3)
    negative = (inputs > -4.5e-3).astype(int)
    assert detector.comparator_offset(inputs, negative)[0] == pytest.approx(-4.5e-3)


@pytest.mark.parametrize("decisions", [
    [0, 0, 1, 0, 1, 1],  # two flips
    [1, 1, 1, 0, 0, 0],  # the wrong way
    [0, 0, 0, 0, 0, 0],  # never
])
def test_comparator_offset_rejects(decisions):
    with pytest.raises(ValueError):
        detector.comparator_offset(np.linspace(-3e-3, 2e-3, 6), decisions)


def test_comparator_offset_garbled():
    with pytest.raises(ValueError):
        detector.comparator_offset([0.0, float("nan"), 1.0], [0, 1, 1])
    with pytest.raises(ValueError):
        detector.comparator_offset([0.0, 1.0], [0, 1, 1])


def test_share_fit_known_answer():
    before = np.array([0.350, 0.356, 0.349, 0.352, 0.360])
    source = np.array([0.340, 0.362, 0.351, 0.345, 0.370])
    after = 0.2 * source + 0.8 * before + 1e-3
    alpha, q, residual = detector.share_fit(before, source, after)
    assert alpha == pytest.approx(0.8, abs=1e-9)
    assert q == pytest.approx(1e-3, abs=1e-12)
    assert residual < 1e-12


def test_share_fit_needs_spread_and_length():
    with pytest.raises(ValueError):
        detector.share_fit([0.35, 0.35, 0.35], [0.35, 0.3505, 0.351], [0.35, 0.35, 0.35])
    with pytest.raises(ValueError):
        detector.share_fit([0.35, 0.36], [0.34, 0.37], [0.35, 0.36])


def test_settled_known_answer():
    # q and the kick over (1 - alpha): 1 mV + 0.8 * 0.5 mV over 0.2 gives 7 mV
    assert detector.settled(0.35, 0.8, 1e-3, 0.5e-3) == pytest.approx(0.357)
    with pytest.raises(ValueError):
        detector.settled(0.35, 1.0, 0.0, 0.0)


@pytest.mark.parametrize("levels, expected", [
    ([0.340, 0.345, 0.351], (11, "inside")),
    ([0.346, 0.351, 0.356], (10, "inside")),
    ([0.351, 0.356, 0.361], (None, "below")),
    ([0.336, 0.341, 0.347], (12, "inside")),
    ([0.330, 0.335, 0.3449], (None, "above")),
])
def test_trim_pick(levels, expected):
    assert detector.trim_pick([10, 11, 12], levels, 0.350, 5e-3) == expected


@pytest.mark.parametrize("levels, expected", [
    # 71 to 72 falls: the search decides bit 3 on 72 alone
    ([0.3515, 0.3495, 0.356], (72, "inside")),
    ([0.3505, 0.3502, 0.356], (None, "below")),
    ([0.3490, 0.3502, 0.356], (71, "inside")),
])
def test_trim_pick_across_a_falling_step(levels, expected):
    assert detector.trim_pick([71, 72, 73], levels, 0.350, 5e-3) == expected


def test_trim_pick_rejects_gaps_and_garbage():
    with pytest.raises(ValueError):
        detector.trim_pick([10, 12, 13], [0.340, 0.345, 0.351], 0.350, 5e-3)
    with pytest.raises(ValueError):
        detector.trim_pick([10, 11, 12], [0.340, float("nan"), 0.351], 0.350, 5e-3)
    with pytest.raises(ValueError):
        detector.trim_pick([10, 11, 12], [0.340, 0.345, 0.351], 0.350, 0.0)


def line(times, directions, zero, slope, half_step):
    return [slope * (t - zero) + 0.35 + (half_step if way > 0 else -half_step) for t, way in zip(times, directions)]


def test_lock_point_known_answer():
    times = [-6e-12, 0.0, 6e-12]
    directions = [1, -1, 1]
    levels = line(times, directions, 2e-12, 2e9, 4e-3)
    zero, slope, step = detector.lock_point(times, levels, directions, 0.35)
    assert zero == pytest.approx(2e-12, abs=1e-16)
    assert slope == pytest.approx(2e9)
    assert step == pytest.approx(-8e-3)
    # twice the slope halves the time error of a fixed voltage offset
    levels = line(times, directions, 2e-12, 4e9, 4e-3)
    assert detector.lock_point(times, levels, directions, 0.35 + 8e-3)[0] == pytest.approx(4e-12, abs=1e-16)


def test_lock_point_asymmetric_shaping_moves_lock():
    times = [-6e-12, 0.0, 6e-12]
    directions = [1, -1, 1]
    # NSU 5 mV up, NSD 3 mV down: lock sits 1 mV / 2 mV/ps = 0.5 ps early
    levels = [2e9 * t + 0.35 + (5e-3 if way > 0 else -3e-3) for t, way in zip(times, directions)]
    assert detector.lock_point(times, levels, directions, 0.35)[0] == pytest.approx(-0.5e-12, abs=1e-16)


@pytest.mark.parametrize("times, levels, directions", [
    ([0.0, 1e-12], [0.35, 0.36], [1, -1]),
    ([0.0, 1e-12, 2e-12], [0.35, 0.36, 0.37], [1, 1, 1]),
    ([0.0, 1e-12, 0.0], [0.35, 0.36, 0.35], [1, -1, 1]),
    ([0.0, 1e-12, 2e-12], [0.37, 0.36, 0.35], [1, -1, 1]),
    ([0.0, 1e-12, 2e-12], [0.35, float("nan"), 0.37], [1, -1, 1]),
])
def test_lock_point_rejects(times, levels, directions):
    with pytest.raises(ValueError):
        detector.lock_point(times, levels, directions, 0.35)


@pytest.mark.parametrize("errors", [[1e-12, 1e-12, 1e-12, 1e-12, 6e-12], [6e-12, 1e-12, 1e-12, 1e-12, 1e-12]])
def test_static_error_both_orders(errors):
    total, worst, spread = detector.static_error(errors)
    assert worst == pytest.approx(6e-12)
    assert spread == pytest.approx(2e-12 + 3 * np.std(errors, ddof=1))
    assert total == max(worst, spread)


def test_static_error_uses_magnitude_and_sigma():
    errors = [-3e-12, -2e-12, -4e-12]
    total, worst, spread = detector.static_error(errors)
    assert worst == pytest.approx(4e-12)
    assert spread == pytest.approx(3e-12 + 3e-12)
    assert total == pytest.approx(6e-12)
    with pytest.raises(ValueError):
        detector.static_error([1e-12, float("nan")])
    with pytest.raises(ValueError):
        detector.static_error([1e-12])


def test_pedestal_known_answer():
    time = np.arange(0, 400e-12, 1e-12)
    switch = 100e-12
    vs1 = np.where(time < switch, 1e-3, 1e-3 + 0.044 + 2e9 * (time - switch))
    step, slope = detector.pedestal(time, vs1, switch, 300e-12)
    assert step == pytest.approx(0.044, abs=1e-6)
    assert slope == pytest.approx(2e9)
    with pytest.raises(ValueError):
        detector.pedestal(time, vs1, switch, 200e-12)


def test_error_range_known_answer_and_sign():
    times = [-6e-12, 0.0, 6e-12]
    directions = [1, -1, 1]
    # trials at a code whose CAL level is 0.35 V: VS1 meets it 1 ps late, steps of 5 and 6 mV at 2 mV/ps
    levels = [2e9 * (t - 1e-12) + 0.35 + (4e-3 if way > 0 else -4e-3) for t, way in zip(times, directions)]
    low, centre, high = detector.error_range(times, levels, directions, 0.35, 5e-3, 6e-3)
    assert centre == pytest.approx(1e-12, abs=1e-16)
    assert low == pytest.approx(-1.5e-12, abs=1e-16)
    assert high == pytest.approx(4e-12, abs=1e-16)
    # a kick asymmetry that lifts VS2 in normal mode by 2 mV moves lock 1 ps earlier
    assert detector.error_range(times, levels, directions, 0.35, 5e-3, 6e-3, 2e-3)[1] == pytest.approx(0.0, abs=1e-16)
    with pytest.raises(ValueError):
        detector.error_range(times, levels, directions, 0.35, -1e-3, 6e-3)
