import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import behavioural_loop as loop  # noqa: E402

LIMITS = {"lock_pp_ps": ("max", 20.0), "freq_error_ppm": ("max", 100.0), "start_error_ps": ("min", 50.0)}
GOOD = {"lock_pp_ps": 1.4, "freq_error_ppm": 3.9, "start_error_ps": 60.0}


def test_limits_come_from_the_lock_rows():
    assert loop.read_limits() == LIMITS


def test_limits_file_without_a_row_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "lock"\nfigure = "loop.lock_pp_ps"\nmax = 20.0\n')
    with pytest.raises(ValueError, match="no row lock_frequency"):
        loop.read_limits(path)
    path.write_text('[[spec]]\nname = "lock"\nfigure = "loop.lock_pp_ps"\nmax = 20.0\nmin = 1.0\n')
    with pytest.raises(ValueError, match="exactly one"):
        loop.read_limits(path)


def test_figures_within_limits_pass():
    assert loop.judge(GOOD, LIMITS) == []
    assert loop.judge({"lock_pp_ps": 20.0, "freq_error_ppm": 100.0, "start_error_ps": 50.0}, LIMITS) == []


@pytest.mark.parametrize("figure, value", [("lock_pp_ps", 1347.0), ("lock_pp_ps", 20.01),
                                           ("freq_error_ppm", 5375.0), ("start_error_ps", 49.9),
                                           ("start_error_ps", -60.0)])
def test_figure_beyond_limit_fails(figure, value):
    failures = loop.judge({**GOOD, figure: value}, LIMITS)
    assert len(failures) == 1 and figure in failures[0]


@pytest.mark.parametrize("value", [None, math.nan, math.inf, "1.4"])
def test_missing_figure_fails(value):
    figures = dict(GOOD)
    if value is None:
        del figures["freq_error_ppm"]
    else:
        figures["freq_error_ppm"] = value
    assert loop.judge(figures, LIMITS) == ["freq_error_ppm missing"]


TRACE = """dco_div: f_c=4.99808e+09 k_fi=245000 k_fp=690000 fi_c=2048 n_div=20 t_div=0
dco_div: code 0.0000 2048 4 5000845000.000000
dco_div: code 12938.4790 2048 7 5002915000.000000
dco_div: code 20938.4790 2049 7 5003160000.000000
"""


def test_start_codes_held_at_preset():
    codes = loop.read_codes(TRACE)
    assert codes[1] == (pytest.approx(12.9384790e-9), 2048, 7)
    assert loop.check_start(codes, 2048, 12.93e-9) == []


def test_fi_at_zero_before_the_first_edge_fails():
    slipped = TRACE.replace("dco_div: code 12938", "dco_div: code 11938.4790 0 4 4499000000.000000\ndco_div: code 12938")
    failures = loop.check_start(loop.read_codes(slipped), 2048, 12.93e-9)
    assert len(failures) == 1 and "FI = 0" in failures[0]
    assert loop.check_start([], 2048, 12.93e-9) == ["no FI code at time zero in the oscillator trace"]


def test_behavioural_loop_starts_from_its_preset(tmp_path):
    args = loop.arguments(["--folder", str(tmp_path)])
    errors, _, failures = loop.run(args, tmp_path)
    assert failures == []
    # Until the filter first acts the oscillator runs 0.845 MHz fast, and in the first
    # closed cycle FP steps to 7 at most, so te moves by well under 3 ps a cycle.
    assert loop.lock.start_error(errors) == pytest.approx(args.start_error, abs=0.01e-12)
    assert np.all(np.abs(np.diff(errors.te[:3])) < 3e-12)
    figures = {"lock_pp_ps": loop.lock.lock_window(errors) * 1e12,
               "freq_error_ppm": loop.lock.frequency_error(errors, loop.N, 1 / loop.T_REF).magnitude,
               "start_error_ps": loop.lock.start_error(errors) * 1e12}
    assert loop.judge(figures, loop.read_limits()) == []
