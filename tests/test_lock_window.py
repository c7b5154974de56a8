"""The loop bench's settled-window test, its charge-window gate and its DIV output stage."""

import re

import numpy as np
import pytest

from analysis.lock import time_error
from bench.common import BenchError
from model.loop_model import GEAR_CODES
from bench.loop import (GATE_EDGE, LOCK_CYCLES, T_REF, WINDOW_STEP, divider_stage, lock_point, lock_window,
                        window_gate)


def locked(te, codes, late, fine=None):
    ref = 1e-9 + T_REF * np.arange(len(te))
    compares = ref + 1.6e-9
    fine = np.where(np.arange(len(te)) % 3 == 0, 1553, 1552) if fine is None else np.asarray(fine)
    table = {"compare_s": compares, "fp": np.asarray(codes), "dec": np.asarray(late), "fi": fine}
    return {"result": time_error(ref, ref + np.asarray(te), ref[-1] + T_REF), "table": table}


def dither(count, centre=-3e-12):
    late = np.tile([1, 0, 0, 1], count // 4 + 1)[:count]
    return centre + np.where(late, 1e-12, -1e-12), late, np.where(late, GEAR_CODES[1], GEAR_CODES[0])


def test_settled_window_in_the_slow_gear():
    te, late, codes = dither(LOCK_CYCLES)
    window = lock_window(locked(te, codes, late))
    assert window["settled"] and window["slow"] and window["both"]
    assert len(window["fp"]) == 64 and set(window["fp"]) == set(GEAR_CODES)
    assert window["last"] - window["first"] == pytest.approx(0.0, abs=1e-15)


def test_fast_gear_inside_the_window_is_not_settled():
    te, late, codes = dither(LOCK_CYCLES)
    codes[-64] = 7
    window = lock_window(locked(te, codes, late))
    assert not window["slow"] and not window["settled"]


def test_drifting_window_is_not_settled():
    te, late, codes = dither(LOCK_CYCLES)
    te = te + np.concatenate((np.zeros(LOCK_CYCLES - 64), np.linspace(-1.5e-12, 0, 64)))
    window = lock_window(locked(te, codes, late))
    assert window["slow"] and window["both"]
    assert window["last"] - window["first"] > 1e-12
    assert not window["settled"]


def test_decisions_all_one_way_are_not_settled():
    te, late, codes = dither(LOCK_CYCLES)
    late[-64:] = 1
    window = lock_window(locked(te, codes, late))
    assert not window["both"] and not window["settled"]


@pytest.mark.parametrize("count, settled", [(25, False), (26, True), (38, True), (39, False)])
def test_late_share_bounds(count, settled):
    te, late, codes = dither(LOCK_CYCLES)
    late[-64:] = 0
    late[-64:][np.linspace(0, 63, count).astype(int)] = 1
    assert np.sum(late[-64:]) == count
    window = lock_window(locked(te, codes, late))
    assert window["share"] == pytest.approx(count / 64)
    assert window["settled"] == settled


@pytest.mark.parametrize("step, settled", [(0.4, True), (0.6, False), (-0.6, False), (-0.4, True)])
def test_fi_that_moves_over_the_window_is_not_settled(step, settled):
    te, late, codes = dither(LOCK_CYCLES)
    fine = np.full(LOCK_CYCLES, 1552.0)
    fine[-16:] += step
    window = lock_window(locked(te, codes, late, fine))
    assert window["fi_move"] == pytest.approx(step)
    assert window["settled"] == settled


def gate_points(text):
    points = [float(value) for value in re.search(r"pwl\(([^)]*)\)", text).group(1).split()]
    return np.array(points[0::2]), np.array(points[1::2])


def test_gate_repeats_every_reference_period_high_across_the_zones():
    text = window_gate(2e-9, [(-20e-12, 200e-12), (500e-12, 640e-12)])
    times, levels = gate_points(text)
    assert "r=0" in text and "td=1.979000000e-09" in text
    assert times[-1] == pytest.approx(T_REF)
    assert np.all(np.diff(times) > 0)
    assert set(levels) <= {0.0, 1.0}
    # from td: high from GATE_EDGE to 221 ps and from 521 to 661 ps, low elsewhere
    high = times[levels == 1.0]
    assert high == pytest.approx([GATE_EDGE, 221e-12, 521e-12, 661e-12], abs=1e-15)
    assert levels[0] == 0.0 and levels[-1] == 0.0
    assert re.search(rf"^Nguard grid step_guard_model fine={WINDOW_STEP:g}$", text, re.MULTILINE)


def test_gate_refuses_zones_that_overlap_or_leave_the_cycle():
    with pytest.raises(BenchError):
        window_gate(2e-9, [(-20e-12, 200e-12), (150e-12, 640e-12)])
    with pytest.raises(BenchError):
        window_gate(2e-9, [(-20e-12, T_REF)])


def test_output_stage_is_the_dividers_own():
    text = divider_stage()
    lines = text.splitlines()
    assert [line.split()[0] for line in lines] == ["Nop_stage", "Non_stage", "Cdiv_stage"]
    assert lines[0].split()[1:5] == ["div", "sa4", "vdd", "vdd"]
    assert lines[1].split()[1:5] == ["div", "sa4", "0", "0"]
    assert "pmos_rvt nfin=3" in lines[0] and "nmos_rvt nfin=2" in lines[1]
    assert "$" not in text


def test_lock_point_sign_and_te_correction(monkeypatch):
    k_spd = 2.2e9
    te = np.array([10.0, 4.5, 2.0, -1.0, -1.5]) * 1e-12
    checked = {"te": te, "vs1": k_spd * te - 2e-3, "shaping": [(12, 0)] * 5, "lock_point": 1e-12}
    replayed = {"te": te + 0.3e-12, "vs1": k_spd * (te + 0.3e-12) - 2e-3 + 4.4e-3, "vs2": te, "dec": te > 0,
                "iterations": 1, "seconds": 1.0}
    monkeypatch.setattr("bench.loop.replay_run", lambda *args, **kwargs: replayed)
    point = lock_point(None, {}, {"trim": 65}, {"k_spd": k_spd}, checked)
    # VS1 4.4 mV higher at the same te: the settling deck locks 2 ps earlier
    assert point["difference"] == pytest.approx(-2e-12, abs=1e-16)
    assert point["slope"] == pytest.approx(0.0, abs=1e-6)
    assert len(point["shifts"]) == 4


def test_lock_point_is_read_at_the_lock_point(monkeypatch):
    k_spd = 2.0e9
    lock = 0.8e-12
    te = lock + np.array([6.0, 5.0, 4.0, 3.0, -5.0, -6.0, -5.5]) * 1e-12
    shift = 0.3e-12 + 0.1 * (te - lock)  # grows away from the lock point
    shift[0] = 5e-12  # the first cycle is left out
    checked = {"te": te, "vs1": k_spd * te, "shaping": [(0, 0)] * 7, "lock_point": lock}
    replayed = {"te": te, "vs1": k_spd * (te - shift), "vs2": te, "dec": te > 0, "iterations": 1, "seconds": 1.0}
    monkeypatch.setattr("bench.loop.replay_run", lambda *args, **kwargs: replayed)
    point = lock_point(None, {}, {"trim": 65}, {"k_spd": k_spd}, checked)
    assert point["difference"] == pytest.approx(0.3e-12, abs=1e-16)
    assert point["slope"] == pytest.approx(0.1, abs=1e-9)
    # the average of the shifts would have read 0.27 ps here, and a run on one side cannot be read at all
    checked["lock_point"] = -10e-12
    with pytest.raises(BenchError, match="early"):
        lock_point(None, {}, {"trim": 65}, {"k_spd": k_spd}, checked)


def test_missing_output_stage_fails(monkeypatch, tmp_path):
    (tmp_path / "netlist").mkdir()
    (tmp_path / "netlist" / "div8to10.sp").write_text("* no stage\nNop DIV SA4 VDD VDD pmos_rvt nfin=3\n")
    monkeypatch.setattr("bench.loop.ROOT", tmp_path)
    with pytest.raises(BenchError):
        divider_stage()


def test_dco_drives_sa4_half_a_cycle_from_the_div_phase():
    from bench.loop import F_REF, N, dco_block

    found = {"f_4": N * F_REF, "k_fp": 0.67e6, "k_fi": 0.23e6, "fi": 1552, "dco_width": 0.0123}
    text, phase = dco_block(0.7, found, 6e-9, 8e-12)
    # SA4 falls, and DIV rises a stage delay later, where the returned phase is whole
    assert phase == pytest.approx((-F_REF * (6e-9 - 8e-12)) % 1.0, abs=1e-12)
    model = float(re.search(r"phase=([0-9.]+)", text).group(1))
    assert model == pytest.approx((phase + 0.5) % 1.0, abs=1e-12)
    assert "Ndco fdco sa4 dco_model" in text and "Nop_stage div sa4" in text
    assert "width=0.0123" in text


def test_report_prints_lock_figures_only_for_a_settled_window(capsys):
    from bench.loop import report_lock

    te, late, codes = dither(LOCK_CYCLES)
    te = np.concatenate(([60e-12], te[1:]))
    ring = {"ring": 5.0032e9, "fitted": 5.0e9}
    run = locked(te, codes, late)
    run = {**run, "window": lock_window(run), "ppm": 1.2, "seconds": 1500.0, "iterations": 800000, "ring": ring}
    report_lock(run)
    printed = capsys.readouterr()
    assert "lock_pp_ps = 2" in printed.out and "freq_error_ppm = 1.2" in printed.out
    assert "start_error_ps = 60" in printed.out
    assert "osc_fit_error_ppm = -639.6" in printed.out

    late[-64:] = 0
    run = locked(te, codes, late)
    report_lock({**run, "window": lock_window(run), "ppm": 1.2, "seconds": 1500.0, "iterations": 800000, "ring": ring})
    printed = capsys.readouterr()
    for name in ("lock_pp_ps", "freq_error_ppm", "start_error_ps"):
        assert f"{name} =" not in printed.out
    assert "not a settled window" in printed.err
    assert "lock_cpu_min = 25" in printed.out
