"""Reading the logic bench's case and reset logs."""

import pytest

from bench.logic import LogicError, read_case_log, read_reset_log

CASE = """cold_n20: locked at 4.659 us from reset release (258 cycles after the restart), te -1.0 ps
case cold_n20: complete, checks 1236, failures 0, lock_us 4.659
"""

FAILED = """FAIL r2_3_slip at 8.514 us: loss of lock not flagged
FAIL r2_3_slip at 8.518 us: loss of lock not flagged
case r2_3_slip: complete, checks 1928, failures 2, lock_us none
"""


def test_case_known_answer():
    assert read_case_log(CASE) == ("cold_n20", 1236, 0, 4.659)


def test_case_failures_and_no_lock():
    name, checks, failures, lock = read_case_log(FAILED)
    assert (name, checks, failures, lock) == ("r2_3_slip", 1928, 2, None)


def test_case_failures_must_match_listed():
    with pytest.raises(LogicError):
        read_case_log(FAILED.replace("failures 2", "failures 0"))


@pytest.mark.parametrize("text", ["", "case cold_n20: complete, checks 12", CASE + CASE,
                                  CASE.replace("checks 1236", "checks 0"), CASE.replace("4.659\n", "x\n")])
def test_case_missing_or_garbled(text):
    with pytest.raises(LogicError):
        read_case_log(text)


def test_reset_known_answer():
    assert read_reset_log("reset_unknowns = 3\nreset_state_mismatches = 1\n") == (3, 1)
    assert read_reset_log("reset_state_mismatches = 0\nreset_unknowns = 0\n") == (0, 0)


@pytest.mark.parametrize("text", ["", "reset_unknowns = 0\n", "reset_unknowns = x\nreset_state_mismatches = 0\n"])
def test_reset_missing_or_garbled(text):
    with pytest.raises(LogicError):
        read_reset_log(text)
