"""Reading the supply state that ngspice prints (bench/common.py, parse_state)."""

import pytest

from bench.common import BenchError, parse_state

# The form of the settled state that CI could not read: small values with an upper-case exponent.
PRINTED = """No. of Data Rows : 2015
ibchg = 0.329646
vref = 0.347756
vreg = 2.17526E-05
xldo.amp = 3.27467E-05
"""


def test_exponent_forms_are_read():
    state = parse_state(PRINTED, "log")
    assert state["vreg"] == pytest.approx(2.17526e-5)
    assert state["xldo.amp"] == pytest.approx(3.27467e-5)
    assert state["vref"] == pytest.approx(0.347756)
    assert len(state) == 4


def test_garbled_value_stops_the_bench():
    with pytest.raises(BenchError):
        parse_state(PRINTED + "xldo.gate = 0.4x1\n", "log")


def test_nan_marks_a_failed_point():
    assert parse_state(PRINTED + "xldo.gate = nan\n", "log") is None
