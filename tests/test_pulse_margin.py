"""The pulse generator deck's own arithmetic (margin_pct and valid), run on a stand-in pulsegen.

The stand-in drives CHG, DVC, SHR, CMP, RST and CLKREF from PWL sources at chosen times, so the deck's
measures and its margin can be checked against figures worked out by hand.
"""

import re
import subprocess

import pytest

from bench.common import ROOT

VDD = 0.7
EDGE = 10e-12
# REF crosses VDD/2 7.5 ps after each 15 ps edge starts (the deck's own sources)
REF = [0.5075e-9 + 4e-9 * cycle for cycle in range(5)]
FALL = 2.0e-9  # REF falls 2.0 ns after it rises
DIV_LATE = 100e-12  # DIV in cycle 2

# Event times from REF rising in cycle 1, the nominal timing of the stand-in
TIMING = {"chg_on": 30e-12, "chg_off_div": 40e-12, "timeout": 600e-12, "dvc_on": 700e-12, "shr_on": 900e-12,
          "shr_off": 1200e-12, "cmp": 2100e-12, "rst_on": 2400e-12, "dvc_off": 2500e-12,
          "rst_off": 2800e-12, "clkref": 3000e-12}


def pwl(name, pulses):
    """A source on node name, high between the VDD/2 crossings of each (rise, fall) pair."""
    points = [(0.0, 0.0)]
    for rise, fall in pulses:
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, VDD), (fall - EDGE / 2, VDD), (fall + EDGE / 2, 0.0)]
    text = " ".join(f"{time:.6e} {level:g}" for time, level in points)
    return f"V{name} {name} vss pwl({text})\n"


def stand_in(timing):
    pulses = {name: [] for name in ("chg", "dvc", "shr", "cmp", "rst", "clkref")}
    for cycle in (1, 2, 3, 4):
        ref = REF[cycle]
        if cycle == 4:
            end = ref + timing["timeout"]  # DIV missing
        elif cycle == 2:
            end = ref + DIV_LATE + timing["chg_off_div"]
        else:
            end = ref + timing["chg_off_div"]  # in step, and DIV ignored under CAL in cycle 3
        pulses["chg"].append((ref + timing["chg_on"], end))
        pulses["dvc"].append((ref + timing["dvc_on"], ref + timing["dvc_off"]))
        pulses["shr"].append((ref + timing["shr_on"], ref + timing["shr_off"]))
        pulses["cmp"].append((ref + timing["cmp"], ref + 3300e-12))
        pulses["rst"].append((ref + timing["rst_on"], ref + timing["rst_off"]))
        pulses["clkref"].append((ref + timing["clkref"], ref + 3500e-12))
    body = "".join(pwl(name, [pulse for pulse in pulses[name] if pulse[0] < pulse[1]]) for name in pulses)
    return f".subckt pulsegen vdd vss ref div cal clkref chg dvc shr cmp rst\n{body}.ends\n"


def run_deck(folder, timing):
    deck = (ROOT / "bench" / "pulsegen.sp").read_text()
    # The loads are kit devices; the stand-in needs none of them.
    deck = re.sub(r"^N\S+ .*\n", "", deck, flags=re.MULTILINE)
    title, rest = deck.split("\n", 1)
    path = folder / "pulsegen.sp"
    path.write_text(f"{title}\n.param vdd={VDD}\n{stand_in(timing)}{rest}")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE)}


def test_nominal_margin(tmp_path):
    found = run_deck(tmp_path, TIMING)
    assert found["valid"] == 1
    assert found["window_ps"] == pytest.approx(10.0, abs=0.1)
    assert found["timeout_ps"] == pytest.approx(600.0, abs=0.1)
    assert found["tmid_ps"] == pytest.approx(10.0, abs=0.1)
    # SHR ends 1.2 ns after REF rises and CMP 0.1 ns after REF falls, so 0.548 of 0.9 ns is left
    assert found["margin_pct"] == pytest.approx(100 * (2.0 + 1.32 * 0.1 - 1.32 * 1.2) / 0.9, abs=0.1)


# Gaps from one source edge to events timed from another, each made the least in turn
@pytest.mark.parametrize("change, margin", [
    ({"cmp": 2050e-12}, 100 * (2.0 + 1.32 * 0.05 - 1.32 * 1.2) / 0.85),
    ({"shr_off": 1900e-12}, 100 * (2.0 + 1.32 * 0.1 - 1.32 * 1.9) / 0.2),
    ({"rst_off": 3700e-12}, 100 * (4.0 - 2.0 - 1.32 * 1.7) / 0.3),
])
def test_least_gap_sets_the_margin(change, margin, tmp_path):
    found = run_deck(tmp_path, dict(TIMING, **change))
    assert found["valid"] == 1
    assert found["margin_pct"] == pytest.approx(margin, abs=0.2)


def test_events_out_of_order_read_minus_100(tmp_path):
    found = run_deck(tmp_path, dict(TIMING, dvc_on=500e-12))  # DVC ahead of the timeout's CHG end
    assert found["valid"] == 1
    assert found["margin_pct"] == -100


def test_missing_edge_is_invalid(tmp_path):
    found = run_deck(tmp_path, dict(TIMING, cmp=5000e-12))  # CMP never rises
    assert found["valid"] == 0
    assert found["margin_pct"] == -100
