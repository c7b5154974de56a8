"""Start state and checks of the loop bench's transistor run (bench/transistor.py)."""

import numpy as np
import pytest

from bench.common import BenchError
from bench.transistor import cpu_seconds, in_pll, read_all, report, start_lines


def in_lock(**changes):
    checked = {
        "fi": 1602,
        "te": np.array([0.4, -1.2, 2.0, -3.1, 6.2, -0.5, 1.1, -2.2, 0.3, 1.0]) * 1e-12,
        "decisions": [True] * 10,
        "counts": [20] * 10,
        "judged": 1,
        "agree": 1,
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
    assert "Bhold_xpll_vreg xpll.vreg 0 I = v(hold_vreg)*(v(xpll.vreg) - 0.4748)" in text
    assert "Bhold_xpll_r0 xpll.r0 0 I = v(hold)*(v(xpll.r0) - 0.1)" in text
    assert ".ic v(clk_out)=0.7" in text
    assert ".ic v(xpll.xpulse.divb)=0" in text
    for skipped in ("fi3", "vdd_pad", "#", "rstn", "v(hold)=", "v(xpll.hold", "reached"):
        assert f".ic v({skipped}" not in text and f"v(xpll.{skipped}" not in text
    assert text.count(".ic") == 4


def test_cpu_seconds(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Total analysis time (seconds) = 12.5\nTotal analysis time (seconds) = 1402.25\n")
    assert cpu_seconds(log) == pytest.approx(1402.25)
    log.write_text("Total elapsed time (seconds) = 3\n")
    with pytest.raises(BenchError):
        cpu_seconds(log)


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
    assert "transistor_te_pp_ps = 9.3" in out
    assert "transistor_count_min = 19" in out
