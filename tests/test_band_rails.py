"""Band bench figures with the regulator latched at either rail, from made-up ring readings (bench/band.py)."""

import re

import pytest

from bench import band

VDD_RAIL = 0.667


class Corner:
    def __init__(self, folder):
        self.folder = folder


class Meter:
    """Ring readings at each band: (bottom, top, vreg), a frequency of 0 for a ring that does not run."""

    def __init__(self, table):
        self.table = table
        self.count = 0

    def measure(self, number, fine, proportional):
        self.count += 1
        bottom, top, vreg = self.table[number]
        f = top if fine == band.FI_TOP else bottom
        return {"band": number, "fi": fine, "fp": proportional, "f": f, "vreg": vreg,
                "vref": 0.35 + 0.017 * number, "current": 13e-3 if f > 0 else 0.0,
                "moved_uv": 0.0 if f > 0 else float("nan"), "passes": 1, "cpu_s": 1.0}


def regulated():
    return [(2.5e9 * 1.06 ** number, 2.8e9 * 1.06 ** number, 0.35 + 0.017 * number) for number in range(16)]


def on_vdd():
    return (9.1e9, 10.9e9, VDD_RAIL)


def stopped():
    return (0.0, 0.0, 2e-5)


def figures(table, tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(band, "Corner", lambda: Corner(tmp_path))
    monkeypatch.setattr(band, "RingMeter", lambda corner, prefix: Meter(table))
    band.main()
    out, err = capsys.readouterr()
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", out, re.MULTILINE)}, err


def test_regulated_bands(tmp_path, monkeypatch, capsys):
    printed, err = figures(regulated(), tmp_path, monkeypatch, capsys)
    assert printed["f_low_ghz"] == pytest.approx(2.5)
    assert printed["f_high_ghz"] == pytest.approx(2.8 * 1.06 ** 15, rel=1e-3)
    assert printed["overlap_pct"] == pytest.approx(100.0 * (2.8 / 2.5 / 1.06 - 1.0), rel=1e-3)
    assert printed["band_5ghz"] == 11 and "kvreg_ghz_per_v" in printed
    assert err == ""


def test_every_band_on_vdd(tmp_path, monkeypatch, capsys):
    printed, err = figures([on_vdd()] * 16, tmp_path, monkeypatch, capsys)
    assert printed["f_low_ghz"] == pytest.approx(9.1)
    assert printed["f_high_ghz"] == pytest.approx(10.9)
    assert printed["overlap_pct"] == pytest.approx(-100.0)
    assert "VREG lies more than 50 mV from VREF" in err


def test_every_band_at_zero(tmp_path, monkeypatch, capsys):
    printed, err = figures([stopped()] * 16, tmp_path, monkeypatch, capsys)
    assert printed["f_low_ghz"] == 0.0 and printed["f_high_ghz"] == 0.0
    assert printed["overlap_pct"] == pytest.approx(-100.0)
    assert "band_5ghz" not in printed
    assert "the ring does not run at band" in err


@pytest.mark.parametrize("split", [1, 7, 15])
@pytest.mark.parametrize("low_rail", ["zero", "vdd"])
def test_bands_split_between_the_rails(split, low_rail, tmp_path, monkeypatch, capsys):
    below, above = (stopped(), on_vdd()) if low_rail == "zero" else (on_vdd(), stopped())
    printed, err = figures([below] * split + [above] * (16 - split), tmp_path, monkeypatch, capsys)
    assert printed["overlap_pct"] == pytest.approx(-100.0)
    assert {"f_low_ghz", "f_high_ghz", "tap_bottom_v", "tap_top_v", "runs"} <= set(printed)


def test_one_band_whose_ring_does_not_run(tmp_path, monkeypatch, capsys):
    table = regulated()
    table[10] = stopped()
    printed, err = figures(table, tmp_path, monkeypatch, capsys)
    assert printed["overlap_pct"] < 0.0
    assert "the ring does not run at band 10" in err


def test_same_vreg_at_neighbouring_bands_leaves_out_kvreg(tmp_path, monkeypatch, capsys):
    table = [(4.6e9, 5.4e9, 0.6)] * 16
    printed, err = figures(table, tmp_path, monkeypatch, capsys)
    assert "kvreg_ghz_per_v" not in printed and "band_5ghz" in printed
    assert "kvreg_ghz_per_v is not printed" in err
