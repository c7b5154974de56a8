import numpy as np
import pytest

from bench import supply
from bench.common import ROOT, BenchError

CASE = ROOT / "tests" / "cases" / "supply_rejection_tt.txt"


def record(tmp_path, text=None):
    """The cut record without its comment lines, as ngspice wrote it."""
    if text is None:
        text = "".join(line for line in CASE.read_text().splitlines(keepends=True) if not line.startswith("#"))
    path = tmp_path / "rejection.txt"
    path.write_text(text)
    return path


def test_rejection_read_as_the_run_printed(tmp_path):
    data = supply.spectrum(record(tmp_path), ["rejection"])
    assert round(supply.at_frequency(data["frequency"], data["rejection"], 5e7), 2) == -48.25
    assert round(supply.at_frequency(data["frequency"], data["rejection"], 1e7), 2) == -37.40


def test_rejection_between_points_is_interpolated_in_log_frequency(tmp_path):
    data = supply.spectrum(record(tmp_path), ["rejection"])
    frequency, rejection = data["frequency"], data["rejection"]
    middle = np.sqrt(frequency[3] * frequency[4])
    assert supply.at_frequency(frequency, rejection, middle) == pytest.approx((rejection[3] + rejection[4]) / 2)


def test_noise_is_interpolated_in_log_log():
    frequency = np.array([1e4, 1e5, 1e6])
    noise = np.array([1e-6, 1e-7, 1e-8])
    assert supply.at_frequency(frequency, noise, np.sqrt(1e4 * 1e5), log=True) == pytest.approx(np.sqrt(1e-13))


def test_point_outside_the_record_fails(tmp_path):
    data = supply.spectrum(record(tmp_path), ["rejection"])
    with pytest.raises(BenchError, match="outside"):
        supply.at_frequency(data["frequency"], data["rejection"], 1e6)


def test_bad_records_fail(tmp_path):
    lines = record(tmp_path).read_text().splitlines(keepends=True)
    with pytest.raises(BenchError, match="expected"):
        supply.spectrum(record(tmp_path), ["onoise_spectrum"])
    with pytest.raises(BenchError, match="garbled or too short"):
        supply.spectrum(record(tmp_path, "".join(lines[:6])), ["rejection"])
    with pytest.raises(BenchError, match="garbled or too short"):
        supply.spectrum(record(tmp_path, "".join(lines[:1] + lines[1:20][::-1])), ["rejection"])
    with pytest.raises(BenchError, match="unreadable"):
        supply.spectrum(record(tmp_path, "".join(lines[:10]) + " 5.0e7 nan?\n"), ["rejection"])
