import math
import re

import pytest

from bench import hold

STEP = math.log(1.07)
BELOW, ABOVE = 0.12, 0.09  # fine range around the centre, natural-log units


class Corner:
    def __init__(self, folder):
        self.folder = folder

    def at(self, temp, label):
        return temp


def meter(drift):
    """A ring whose band centres lie a band step apart and move by drift (log) from -40 to 125 C."""

    class Meter:
        def __init__(self, temp, name):
            self.temp = temp
            self.count = 0

        def measure(self, band, fine, proportional):
            self.count += 1
            centre = 5.0e9 * math.exp(0.02 + STEP * (band - 7) + (drift if self.temp == 125.0 else 0.0))
            where = {0: -BELOW, hold.FI_MID: 0.0, hold.FI_TOP: ABOVE}[fine]
            return {"f": centre * math.exp(where), "vreg": 0.4, "vref": 0.4, "passes": 1, "moved_uv": 0.0,
                    "cpu_s": 1.0}

    return Meter


def figures(drift, tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(hold, "Corner", lambda: Corner(tmp_path))
    monkeypatch.setattr(hold, "RingMeter", meter(drift))
    hold.main()
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.M)}


# A code that falls by 8% from -40 to 125 C, held from -40 C, leaves 5.0 GHz at the worst residue
# 8% + half a band step above the centre, so the upper 9% of the fine range is the short side.
# Held from 125 C the code rises and the lower 12% is used. The rising case is the mirror image.
@pytest.mark.parametrize("drift", [-0.08, 0.08])
def test_drift_margin_sign_and_worst_pick(drift, tmp_path, monkeypatch, capsys):
    found = figures(drift, tmp_path, monkeypatch, capsys)
    assert found["drift_pct"] == pytest.approx(100 * drift, abs=1e-3)
    assert found["drift_margin_pct"] == pytest.approx(100 * (ABOVE - STEP / 2 - 0.08), abs=1e-3)


def test_drift_margin_positive_without_drift(tmp_path, monkeypatch, capsys):
    found = figures(0.0, tmp_path, monkeypatch, capsys)
    assert found["drift_pct"] == pytest.approx(0.0, abs=1e-6)
    assert found["drift_margin_pct"] == pytest.approx(100 * (ABOVE - STEP / 2), abs=1e-3)
