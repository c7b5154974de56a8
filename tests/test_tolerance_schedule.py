import subprocess

import pytest

from bench.common import BenchError
from bench.loop import (COMPARE_WINDOW, IDLE_CHGTOL, LATCH_CHGTOL, WINDOW_MARGIN, tolerance_schedule,
                        window_check)


def stops(lines):
    return [line.split("stop when ", 1)[1] for line in lines if line.startswith("stop when")]


def test_schedule_follows_each_edge():
    rising = [2e-9, 6e-9, 10e-9]
    lines = tolerance_schedule(rising, 12e-9, 0.7).splitlines()
    conditions = stops(lines)

    # one stop a switch, each run or resumed exactly once
    assert lines[0] == f"echo chgtol {LATCH_CHGTOL:g} from 0"
    verbs = [line for line in lines if line in ("run", "resume")]
    assert verbs[0] == "run" and set(verbs[1:]) == {"resume"}
    assert len(verbs) == len(conditions) + 1
    assert lines[-1] == "resume"

    # fixed times from the first two edges
    timed = [float(condition.split("> ")[1]) for condition in conditions if condition.startswith("time > ")
             and "$" not in condition]
    expected = []
    for edge in rising[:2]:
        expected += [edge - WINDOW_MARGIN, edge + COMPARE_WINDOW[0], edge + COMPARE_WINDOW[1]]
    expected.append(rising[2] - WINDOW_MARGIN)
    assert timed == pytest.approx(expected, abs=1e-15)

    # SHR and RST close the windows, slow5 opens the one around RST
    assert conditions.count("v(xdet.shr) > 0.3500") == 2
    assert conditions.count("v(xdet.shr) < 0.3500") == 2
    assert conditions.count("v(xdet.rst) < 0.3500") == 2
    assert conditions.count("v(xdet.xpulse.slow5) > 0.1750") == 2

    # tight and loose in turn, ending tight from the last edge on
    values = [float(line.split("=")[1]) for line in lines if line.startswith("option chgtol=")]
    assert values == [LATCH_CHGTOL, IDLE_CHGTOL, LATCH_CHGTOL, IDLE_CHGTOL, LATCH_CHGTOL, IDLE_CHGTOL] * 2 + [LATCH_CHGTOL]


def test_schedule_skips_an_edge_before_the_start():
    lines = tolerance_schedule([0.1e-9, 4.1e-9], 6e-9, 0.7).splitlines()
    timed = [condition for condition in stops(lines) if condition.startswith("time > ") and "$" not in condition]
    assert float(timed[0].split("> ")[1]) == pytest.approx(0.1e-9 + COMPARE_WINDOW[0])


SCHEDULE = """Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
chgtol 1e-16 from 0
chgtol 1e-14 from 1.2E-09
chgtol 1e-16 from 3.95E-09
chgtol 1e-14 from 4.3E-09
chgtol 1e-16 from 4.7E-09
chgtol 1e-14 from 5.04E-09
"""


def test_events_inside_the_windows_pass():
    window_check(SCHEDULE, {"SHR falling": [1.0e-9], "CMP rising": [0.02e-9, 4.05e-9], "RST falling": [4.88e-9]})


@pytest.mark.parametrize("name, moment", [
    ("CMP rising", 4.25e-9),    # too close to the window's end
    ("CMP rising", 3.98e-9),    # too close to its start
    ("RST falling", 2.5e-9),    # in an idle stretch
    ("SHR falling", 5.5e-9),    # after the last switch to idle
])
def test_events_outside_the_windows_fail(name, moment):
    with pytest.raises(BenchError, match=name):
        window_check(SCHEDULE, {name: [moment]})


def test_missing_garbled_or_restarted_schedule_fails():
    with pytest.raises(BenchError, match="no chgtol"):
        window_check("reached = 1e-08\n", {})
    with pytest.raises(BenchError, match="garbled"):
        window_check("chgtol 1e-16 from 0\nchgtol 1e-14 from soon\n", {})
    # a stop that never fired ends the run, and the next resume starts it again from zero
    with pytest.raises(BenchError, match="runs back"):
        window_check(SCHEDULE + "chgtol 1e-16 from 3.2E-10\n", {})


# At 20 GHz the 0.1 fF nodes hold charges near LATCH_CHGTOL, so chgtol sets the step there.
DECK = """* chgtol switched by stop and resume
Vin in 0 sin(0.35 0.35 20G)
R1 in a 1k
C1 a 0 0.1f
R2 a b 1k
C2 b 0 0.1f
.option chgtol={LATCH_CHGTOL:g}
.tran 1p 6n 0 20p
.control
{control}
set wr_singlescale
wrdata {output} v(b)
.endc
.end
"""


def test_option_takes_effect_on_resume(tmp_path):
    """ngspice copies its options into the circuit on every resume, which the schedule relies on."""
    control = "\n".join([
        "echo chgtol 1e-16 from 0", "stop when time > 2e-9", "run", "delete all", f"option chgtol={IDLE_CHGTOL:g}",
        "stop when time > 4e-9", "resume", "delete all", f"option chgtol={LATCH_CHGTOL:g}", "resume"])
    counts = {}
    for name, text in (("switched", control), ("tight", "run")):
        output = tmp_path / f"{name}.txt"
        deck = tmp_path / f"{name}.sp"
        deck.write_text(DECK.format(LATCH_CHGTOL=LATCH_CHGTOL, control=text, output=output))
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
        assert result.returncode == 0, result.stdout + result.stderr
        times = [float(line.split()[0]) for line in output.read_text().splitlines() if line.strip()]
        counts[name] = [sum(lo <= t < hi for t in times) for lo, hi in ((0, 2e-9), (2e-9, 4e-9), (4e-9, 6e-9))]
    tight, switched = counts["tight"], counts["switched"]
    assert switched[1] < 0.7 * tight[1]
    assert switched[2] == pytest.approx(tight[2], rel=0.1)
