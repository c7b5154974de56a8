"""Band bench: which ends the walk measures, and the least overlap it reads from them (bench/band.py)."""

import pytest

from bench import band


class Meter:
    """Stands in for RingMeter with a made-up set of bands."""

    def __init__(self, bottoms, tops):
        self.bottoms = bottoms
        self.tops = tops
        self.count = 0
        self.asked = []

    def measure(self, number, fine, proportional):
        self.count += 1
        top = fine == band.FI_TOP
        self.asked.append((number, top))
        f = (self.tops if top else self.bottoms)[number]
        return {"band": number, "fi": fine, "fp": proportional, "f": f, "vreg": 0.35 + 0.017 * number,
                "vref": 0.35 + 0.017 * number, "current": 3e-3, "moved_uv": 0.0, "passes": 1, "cpu_s": 1.0}


def geometric(step, span, first=2.5e9):
    bottoms = [first * step ** number for number in range(16)]
    return bottoms, [bottom * span for bottom in bottoms]


def least_from_every_end(bottoms, tops):
    """The same overlap read with both ends of every band known."""
    shares = [100.0 * (tops[number] - bottoms[number + 1]) / bottoms[number + 1] for number in range(15)
              if tops[number + 1] >= band.LOW and bottoms[number] <= band.HIGH]
    return min(shares) if shares else None


def walked(bottoms, tops):
    meter = Meter(bottoms, tops)
    bands = band.Bands(meter)
    low, high = band.walk(bands, 7)
    return meter, bands, low, high


def test_walk_leaves_out_the_outer_ends_only():
    bottoms, tops = geometric(1.06, 1.12)
    meter, bands, low, high = walked(bottoms, tops)
    assert tops[low] < band.LOW <= tops[low + 1]
    assert bottoms[high] > band.HIGH >= bottoms[high - 1]
    expected = {(number, True) for number in range(low, high)} | {(number, False) for number in range(low + 1, high + 1)}
    expected |= {(0, False), (15, True)}
    assert set(meter.asked) == expected
    assert len(meter.asked) == len(set(meter.asked))
    assert (low, False) not in meter.asked and (high, True) not in meter.asked


def test_overlap_matches_every_end_known():
    bottoms, tops = geometric(1.06, 1.12)
    meter, bands, low, high = walked(bottoms, tops)
    assert band.overlap(bands) == pytest.approx(least_from_every_end(bottoms, tops))
    assert band.overlap(bands) == pytest.approx(100.0 * (1.12 / 1.06 - 1.0))


@pytest.mark.parametrize("worst", [7, 10])
def test_overlap_picks_the_least_pair_wherever_it_is(worst):
    bottoms, tops = geometric(1.06, 1.12)
    tops[worst] = bottoms[worst + 1] * 1.02  # 2% overlap between this band and the next
    meter, bands, low, high = walked(bottoms, tops)
    assert low < worst < high
    assert band.overlap(bands) == pytest.approx(2.0)
    assert band.overlap(bands) == pytest.approx(least_from_every_end(bottoms, tops))


def test_a_gap_reads_negative():
    bottoms, tops = geometric(1.06, 1.12)
    tops[6] = bottoms[7] * 0.97
    meter, bands, low, high = walked(bottoms, tops)
    assert band.overlap(bands) == pytest.approx(-3.0)


def test_range_above_the_span_reads_a_bare_span():
    bottoms, tops = geometric(1.06, 1.12, first=6.0e9)
    meter, bands, low, high = walked(bottoms, tops)
    assert band.overlap(bands) == pytest.approx(-100.0)


def test_range_that_starts_inside_the_span():
    # band 0 starts at 4.5 GHz: no band below it holds 4.0 to 4.5 GHz
    bottoms, tops = geometric(1.06, 1.12, first=4.5e9)
    meter, bands, low, high = walked(bottoms, tops)
    assert band.overlap(bands) == pytest.approx(-100.0)


def test_hole_between_bands_reads_as_the_pair():
    bottoms, tops = geometric(1.06, 1.12)
    tops[8] = bottoms[9] * 0.97
    meter, bands, low, high = walked(bottoms, tops)
    # band 7 still reaches 4.21 GHz, so only 4.21 to 4.22 GHz is bare
    assert band.holes(bands) == [pytest.approx(100.0 * (tops[7] - bottoms[9]) / bottoms[9])]
    assert -0.5 < band.holes(bands)[0] < 0.0
    assert band.overlap(bands) == pytest.approx(-3.0)


def test_covered_span_has_no_holes():
    for step, span in ((1.06, 1.12), (1.07, 1.10)):
        meter, bands, low, high = walked(*geometric(step, span))
        assert band.holes(bands) == []


def test_load_estimate_takes_the_nearest_band():
    from bench.common import RingMeter
    meter = RingMeter.__new__(RingMeter)
    meter.currents = {}
    assert meter.estimate(7) == pytest.approx(3.7e-3 * (0.469 / 0.46) ** 3)
    meter.currents = {3: 2.4e-3, 10: 5.0e-3}
    assert meter.estimate(3) == pytest.approx(2.4e-3)
    assert meter.estimate(4) == pytest.approx(2.4e-3 * (0.418 / 0.401) ** 3)
    assert meter.estimate(9) == pytest.approx(5.0e-3 * (0.503 / 0.52) ** 3)


def test_a_stopped_end_holds_nothing():
    bottoms, tops = geometric(1.06, 1.12)
    bottoms[9] = 0.0  # the ring runs at the top of band 9 only
    meter, bands, low, high = walked(bottoms, tops)
    # band 9 holds 4.73 GHz alone, which band 10 holds too, so 4.46 to 4.48 GHz is bare
    assert band.holes(bands) == [pytest.approx(100.0 * (tops[8] - bottoms[10]) / bottoms[10])]
