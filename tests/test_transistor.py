"""Start state and checks of the loop bench's transistor run (bench/transistor.py)."""

import subprocess
import sys

import numpy as np
import pytest

from bench.common import BenchError
from bench.transistor import (FROM_LOCK, detector_nets, gear_slews, in_pll, judged_signs, measured, read_all, report,
                              sampled_levels, second_part_delay, start_lines, supply_moves)
from model.loop_model import GEAR_CODES

# Two parts about a lock point at +1 ps: DIV late by 5 ps and pulled in at 0.8 ps a cycle at the gear's high
# code, then 5 ps early after REF's delay of 6 ps, one more cycle at the high code and the rest at the low one,
# rising 0.5 ps a cycle.
LOW, HIGH = GEAR_CODES
HALVES = np.array([6.0, 6.3, 5.5, 4.7, -4.1, -4.9, -4.4, -3.9, -3.4, -2.9]) * 1e-12
CODES = [4] + [HIGH] * 4 + [LOW] * 5
DELAY = 8.0e-12


def in_lock(**changes):
    checked = {
        "fi": 1602,
        "te": HALVES,
        "decisions": [True] * 5 + [False] * 5,
        "fp": CODES,
        "ref_delay": DELAY,
        "supply_moves": np.zeros(9),
        "lock_point": 1e-12,
        "slew": 0.65e-12,
        "counts": [20] * 10,
        "judged": 5,
        "agree": 5,
        "vs1": np.full(10, 15e-3),
        "vs2": np.full(10, 3e-3),
        "vreg_move": 0.02e-3,
        "vreg_drift": 0.01e-3,
        "window": (1.5e-9, 41.5e-9),
        "power": 3e-3,
        "out_edges": np.arange(1.5e-9, 41.5e-9, 0.2e-9),
        "cpu": 1500.0,
    }
    checked.update(changes)
    return checked


def test_start_lines_rename_and_hold():
    text = start_lines({"vreg": 0.4748, "r0": 0.1, "clk_out": 0.7, "divb": 0.0, "fi3": 0.7, "vdd_pad": 0.7,
                        "n.xring.np0#di": 0.47, "rstn_src": 0.7, "hold": 0.0, "reached": 1e-8}, in_pll)
    assert ".ic v(xpll.vreg)=0.4748" in text
    assert "Nhold_xpll_vreg xpll.vreg hold_vreg node_hold_model v0=0.4748" in text
    assert "Nhold_xpll_r0 xpll.r0 hold node_hold_model v0=0.1" in text
    assert ".ic v(clk_out)=0.7" in text
    assert ".ic v(xpll.xpulse.divb)=0" in text
    for skipped in ("fi3", "vdd_pad", "#", "rstn", "v(hold)=", "v(xpll.hold", "reached"):
        assert f".ic v({skipped}" not in text and f"v(xpll.{skipped}" not in text
    assert text.count(".ic") == 4


BUSY = "import time\nstart = time.process_time()\nwhile time.process_time() - start < 0.5:\n    pass\n"


def test_measured_counts_cpu_not_wall():
    result, cpu = measured(subprocess.run, ["sleep", "0.5"], cache={})
    assert result.returncode == 0
    assert cpu < 0.1
    _, cpu = measured(subprocess.run, [sys.executable, "-c", BUSY], cache={})
    assert 0.4 < cpu < 0.9


def test_measured_passes_failures_on():
    with pytest.raises(subprocess.CalledProcessError):
        measured(subprocess.check_call, ["false"], cache={})


def cached_states():
    from bench import common
    return dict(common._LAST_STATE)


def test_measured_child_starts_from_the_given_states_alone():
    from bench import common
    common._LAST_STATE[("stray", "")] = {"vreg": 0.1}
    try:
        states, _ = measured(cached_states, cache={(25.0, ""): {"vreg": 0.475}})
    finally:
        del common._LAST_STATE[("stray", "")]
    assert states == {(25.0, ""): {"vreg": 0.475}}


def test_detector_nets_renamed_into_pll():
    values = {"time": 1e-9, "xdet.vs1": 0.001, "xdet.xdac.l0": 0.13, "xdet.xpulse.qr": 0.0, "xdet.xpulse.divb": 0.7,
              "xdet.vs2": 0.36, "xdet.xcomp.vref": 0.35, "clkref": 0.0, "dec": 0.7, "ref": 0.0, "div": 0.0,
              "vibchg#branch": 2e-5, "vdd": 0.7, "ibchg": 0.357}
    nets = detector_nets(values)
    assert nets == {"xpll.vs1": 0.001, "xpll.xdac.l0": 0.13, "xpll.xpulse.qr": 0.0, "clkref": 0.0, "dec": 0.7}
    del values["xdet.xdac.l0"]
    with pytest.raises(BenchError, match="xdet.xdac.l0"):
        detector_nets(values)


def test_judged_signs():
    error = np.array([10.0, 8.0, 3.0, 6.0, -5.0, -8.0, -7.0, -3.4]) * 1e-12
    late = [True, True, True, True, True, True, True, False]
    # 3.0 is inside the band, 6.0 follows it on the same side, -5.0 and -8.0 follow a late side, and -3.4 is inside
    assert judged_signs(error, late) == {"judged": 4, "agree": 3}
    assert judged_signs(error, [not value for value in late]) == {"judged": 4, "agree": 1}
    assert judged_signs(error[[2, 7]], [True, True]) == {"judged": 0, "agree": 0}


def test_gear_slews_follow_the_fp_code_through_each_cycle():
    fall, rise, falling, rising = gear_slews(HALVES, CODES, DELAY)
    # cycles 1 to 4 fall 0.8 ps at the high code, the move across the jump once REF's delay is taken off
    assert (falling, rising) == (4, 4)
    assert fall == pytest.approx(0.8e-12, abs=1e-18)
    assert rise == pytest.approx(0.5e-12, abs=1e-18)
    fall, rise, falling, rising = gear_slews(-HALVES, CODES, -DELAY)
    assert fall < 0 and rise < 0
    with pytest.raises(BenchError):
        gear_slews(HALVES[:9], CODES, DELAY)


def test_gear_slews_take_the_supply_drift_off():
    # VREG rising through the run speeds the ring up, so DIV comes earlier by a growing amount each cycle
    drift = -0.04e-12 * np.arange(9)
    moved = HALVES + np.concatenate([[0.0], np.cumsum(drift)])
    raw = gear_slews(moved, CODES, DELAY)
    fall, rise, falling, rising = gear_slews(moved, CODES, DELAY, drift)
    assert (falling, rising) == (4, 4)
    assert fall == pytest.approx(0.8e-12, abs=1e-18)
    assert rise == pytest.approx(0.5e-12, abs=1e-18)
    assert raw[1] < 0.4e-12
    with pytest.raises(BenchError):
        gear_slews(moved, CODES, DELAY, drift[:5])


def test_supply_moves_follow_vreg():
    moves = supply_moves([0.5, 0.5 + 10e-6, 0.5 + 20e-6], 20e9)
    # 10 uV at 20 GHz/V is 0.2 MHz, 0.16 ps a cycle at 5 GHz
    np.testing.assert_allclose(moves, [0.0, -0.16e-12, -0.32e-12], atol=1e-18)


def test_second_part_starts_where_asked():
    found = {"k_fp": 0.6e6}
    code = 0.6e6 / 5e9 * 4e-9
    slew = (HIGH - LOW) / 2 * code
    delay = second_part_delay(found, 6e-12, 1e-12)
    # first part: the rest code's half code behind the gear's mean in the reset cycle, then three cycles down;
    # the second part starts FROM_LOCK[1] from the lock point
    assert 6e-12 + 0.5 * code - 3 * slew - delay == pytest.approx(1e-12 + FROM_LOCK[1], abs=1e-18)


def test_sampled_levels():
    time = np.linspace(0, 8e-9, 8001)
    ref = np.array([0.5e-9, 4.5e-9])
    shr = np.where(((time > 1.5e-9) & (time < 2.0e-9)) | ((time > 5.5e-9) & (time < 6.0e-9)), 0.7, 0.0)
    cmp_ = np.where(((time > 2.5e-9) & (time < 4.5e-9)) | ((time > 6.5e-9) & (time < 8.0e-9)), 0.7, 0.0)
    # VS1 ramps before SHR, so a sample taken at the wrong edge reads a different level
    vs1 = np.where(time < 4.5e-9, 0.33 + 0.02 * (time - 0.5e-9) / 1e-9, 0.37 - 0.01 * (time - 4.5e-9) / 1e-9)
    vs2 = np.where(time < 4.5e-9, 0.356, 0.347)
    data = {"v(xpll.shr)": shr, "v(xpll.cmp)": cmp_, "v(xpll.vs1)": vs1, "v(xpll.vs2)": vs2,
            "v(xpll.xcomp.vref)": np.full_like(time, 0.350)}
    levels = sampled_levels(time, data, ref, 0.7)
    np.testing.assert_allclose(levels["vs1"], [0.33 + 0.02 * 0.98 - 0.35, 0.37 - 0.01 * 0.98 - 0.35], atol=2e-5)
    np.testing.assert_allclose(levels["vs2"], [0.006, -0.003], atol=1e-6)
    np.testing.assert_allclose(levels["share"], [1.48e-9, 5.48e-9], atol=2e-12)
    with pytest.raises(BenchError, match="no SHR or CMP"):
        sampled_levels(time, {**data, "v(xpll.shr)": np.zeros_like(time)}, ref, 0.7)

    # the settling decks' detector is instance xdet
    renamed = {name.replace("v(xpll.", "v(xdet."): vector for name, vector in data.items()}
    again = sampled_levels(time, renamed, ref, 0.7, "xdet")
    np.testing.assert_allclose(again["vs1"], levels["vs1"], atol=1e-12)
    with pytest.raises(KeyError):
        sampled_levels(time, renamed, ref, 0.7)


def test_read_all(tmp_path):
    path = tmp_path / "all.txt"
    rows = "\n".join(f" {n * 1e-12:.6e}  {0.1 * n:.6e}  {0.7:.6e}" for n in range(12))
    path.write_text(" time  R0  n.xring.np0#di\n" + rows + "\n")
    data = read_all(path)
    assert data["r0"][3] == pytest.approx(0.3)
    assert data["n.xring.np0#di"][0] == pytest.approx(0.7)
    path.write_text(" time  r0  r1  r2\n" + rows + "\n")
    with pytest.raises((BenchError, ValueError)):
        read_all(path)


@pytest.mark.parametrize("changes, message", [
    ({"vreg_move": -0.15e-3}, "VREG moved"),
    ({"te": np.linspace(-10.5e-12, 10.5e-12, 10)}, "ps pp"),
    ({"te": np.linspace(10.5e-12, -10.5e-12, 10)}, "ps pp"),
    ({"counts": [20] * 9 + [19]}, "divide by 20"),
    ({"counts": [21] + [20] * 9}, "divide by 20"),
    ({"counts": [20] * 8}, "divide by 20"),
    ({"judged": 3, "agree": 2}, "wrong sign"),
    ({"judged": 0, "agree": 0}, "no decision was judged"),
    ({"decisions": [True] * 10}, "only one way"),
    ({"decisions": [False] * 10}, "only one way"),
    ({"te": np.linspace(6e-12, 10e-12, 10)}, "did not turn"),
    ({"te": -HALVES, "ref_delay": -DELAY}, "did not turn"),
    ({"fp": [4] + [HIGH] * 7 + [LOW] * 2}, "did not turn"),
    ({"slew": 0.4e-12}, "slews 1.6"),
    ({"slew": 1.6e-12}, "slews 0.4"),
    ({"te": np.zeros(7)}, "paired 7 of 10"),
])
def test_report_fails(changes, message, capsys):
    with pytest.raises(BenchError, match=message):
        report(in_lock(**changes))
    assert "transistor_te_pp_ps" in capsys.readouterr().out


def test_report_prints_pp_before_checks(capsys):
    with pytest.raises(BenchError):
        report(in_lock(counts=[19] * 10))
    out = capsys.readouterr().out
    assert "transistor_te_pp_ps = 11.2" in out
    assert "transistor_count_min = 19" in out


def test_report_passes_a_run_that_turns(capsys):
    report(in_lock())
    out = capsys.readouterr().out
    assert "transistor_late = 5" in out
    assert "transistor_slew_ratio = 1" in out
    assert "power_mw = 3" in out and "ref_spur_dbc = " in out
