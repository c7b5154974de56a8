#!/usr/bin/env python3
"""Band bench: tuning range and band overlap at one corner and temperature."""

import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bench.common import ASTRAY, BenchError, Corner, RingMeter, bench_cpu, figure  # noqa: E402

FI_TOP = 4095
LOW = 4.0e9
HIGH = 5.0e9
TARGET = 5.0e9


class Bands:
    """Fine ends of the bands, measured as they are needed."""

    def __init__(self, meter):
        self.meter = meter
        self.ends = {}

    def end(self, band, top):
        key = (band, top)
        if key not in self.ends:
            self.ends[key] = self.meter.measure(band, FI_TOP if top else 0, 7 if top else 0)
            row = self.ends[key]
            print(f"band {band:2d} FI {row['fi']:4d} FP {row['fp']}: {row['f'] / 1e9:7.4f} GHz  "
                  f"VREG {row['vreg']:.4f} V  VREF {row['vref']:.4f} V  {row['current'] * 1e3:.2f} mA  "
                  f"{row['passes']} ring runs, last solve {row['moved_uv']:+.1f} uV  {row['cpu_s']:.0f} CPU-s")
            sys.stdout.flush()
        return self.ends[key]["f"]

    def span(self, band):
        return self.end(band, False), self.end(band, True)

    def known(self, band, top):
        row = self.ends.get((band, top))
        return None if row is None else row["f"]


def walk(bands, start):
    """Measure the ends that the pairs of neighbours meeting 4.0 to 5.0 GHz need, and the range's ends.

    Going up, the bottoms are measured until one lies above 5.0 GHz (band high), and going down the tops
    until one lies below 4.0 GHz (band low). The pairs from low to high need the top of every band from
    low to high - 1 and the bottom of every band from low + 1 to high, so the bottom of band low and the
    top of band high are left out unless they are range ends. Neighbouring runs keep the load estimate
    close, so the order goes up, to band 15, down, to band 0, and up again.
    """
    high = start
    while high < 15 and bands.end(high, False) <= HIGH:
        high += 1
    bands.end(high, False)
    bands.end(15, True)
    low = high - 1
    while low > 0 and bands.end(low, True) >= LOW:
        low -= 1
    bands.end(low, True)
    bands.end(0, False)
    for band in range(low + 1, start):
        bands.end(band, False)
    return low, high


def overlap(bands):
    """Least overlap of adjacent bands across 4.0 to 5.0 GHz, in percent; None if nothing was measured there.

    A pair counts when the top of the lower band and the bottom of the upper one are measured. The ends
    that walk leaves out are those that cannot exclude a pair: the bottom of band low lies below its top,
    which is below 4.0 GHz, and the top of band high lies above its bottom, which is above 5.0 GHz. A part
    of the span that no band holds counts as well (holes).
    """
    shares = holes(bands)
    for band in range(15):
        top, next_bottom = bands.known(band, True), bands.known(band + 1, False)
        if top is None or next_bottom is None or next_bottom <= 0.0:
            continue
        bottom, next_top = bands.known(band, False), bands.known(band + 1, True)
        if (next_top is not None and next_top < LOW) or (bottom is not None and bottom > HIGH):
            continue
        shares.append(100.0 * (top - next_bottom) / next_bottom)
    return min(shares) if shares else None


def holes(bands):
    """Overlap in percent at every part of 4.0 to 5.0 GHz that no measured band holds.

    A hole between two bands reads as their pair would, the top below less the bottom above over the
    bottom above. A hole with no running band beyond it on one side reads -100%, as with a band whose
    ring does not run. With the regulator latched at a rail every band runs at VDD's frequency or not at
    all, so the span is left bare whichever rail it is.
    """
    ranges = []
    for band in range(16):
        ends = [f for f in (bands.known(band, False), bands.known(band, True)) if f is not None and f > 0.0]
        if ends:
            ranges.append((min(ends), max(ends)))
    gaps = []
    reach = LOW
    for bottom, top in sorted(ranges):
        if bottom > reach and reach < HIGH:
            gaps.append((reach, bottom))
        reach = max(reach, top)
    if reach < HIGH:
        gaps.append((reach, float("inf")))

    shares = []
    for start, stop in gaps:
        below = [top for bottom, top in ranges if top <= start]
        above = [bottom for bottom, top in ranges if bottom >= stop]
        if not below or not above:
            shares.append(-100.0)
        else:
            shares.append(100.0 * (max(below) - min(above)) / min(above))
    return shares


def main():
    corner = Corner()
    meter = RingMeter(corner, "band")
    bands = Bands(meter)
    low, high = walk(bands, 7)
    f_low = bands.known(0, False)
    f_high = bands.known(15, True)
    stopped = sorted({row["band"] for row in bands.ends.values() if row["f"] <= 0.0})
    if stopped:
        print("band bench: the ring does not run at band " + ", ".join(map(str, stopped)), file=sys.stderr)
    astray = sorted({row["band"] for row in bands.ends.values() if abs(row["vreg"] - row["vref"]) > ASTRAY})
    if astray:
        print(f"band bench: VREG lies more than {ASTRAY * 1e3:.0f} mV from VREF at band "
              + ", ".join(map(str, astray)), file=sys.stderr)
    rows = sorted(bands.ends.values(), key=lambda row: (row["band"], row["fi"]))
    (corner.folder / "bands.json").write_text(json.dumps(rows, indent=1))

    # A range that misses 4.0 to 5.0 GHz is a measurement, not a failed bench: the figures that exist are
    # printed for the rows to judge, and one that does not exist is left out, which signoff reports as a
    # row with no value.
    figure("f_low_ghz", f_low / 1e9)
    figure("f_high_ghz", f_high / 1e9)
    least = overlap(bands)
    if least is None:
        print("band bench: no pair of adjacent bands meets 4.0 to 5.0 GHz and no part of it is bare, so "
              "overlap_pct is not printed", file=sys.stderr)
    else:
        figure("overlap_pct", least)
    figure("tap_bottom_v", bands.ends[(0, False)]["vref"])
    figure("tap_top_v", bands.ends[(15, True)]["vref"])

    holding = [band for band in range(16) if (band, False) in bands.ends and (band, True) in bands.ends
               and bands.span(band)[0] <= TARGET <= bands.span(band)[1]]
    if not holding:
        print("band bench: no measured band holds 5.0 GHz, so band_5ghz, fi_lsb_mhz and kvreg_ghz_per_v are "
              "not printed", file=sys.stderr)
        finish(bands, meter)
        return
    band = max(holding)
    bottom, top = bands.span(band)
    figure("band_5ghz", band)
    figure("fi_lsb_mhz", (top - bottom) / FI_TOP / 1e6)
    neighbour = band - 1 if band > 0 else band + 1
    lower, upper = sorted((band, neighbour))
    rise = bands.end(upper, False) - bands.end(lower, False)
    step = bands.ends[(upper, False)]["vreg"] - bands.ends[(lower, False)]["vreg"]
    if step > 1e-3:
        figure("kvreg_ghz_per_v", rise / step / 1e9)
    else:
        print(f"band bench: VREG moved {step * 1e3:.2f} mV from band {lower} to {upper}, so kvreg_ghz_per_v "
              "is not printed", file=sys.stderr)
    finish(bands, meter)


def finish(bands, meter):
    figure("runs", meter.count)
    cpu = sum(row["cpu_s"] for row in bands.ends.values())
    print(f"band bench: {meter.count} runs, {cpu:.0f} CPU-s in ngspice ({cpu / 60:.1f} CPU-min)")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"band bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        bench_cpu()
