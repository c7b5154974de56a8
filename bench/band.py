#!/usr/bin/env python3
"""Band bench: tuning range and band overlap at one corner and temperature."""

import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bench.common import BenchError, Corner, RingMeter, figure  # noqa: E402

FI_TOP = 4095
LOW = 4.0e9
HIGH = 5.0e9
TARGET = 5.0e9


class Bands:
    """Both fine ends of the bands, measured as they are needed."""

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
                  f"last window {row['offset_mv']:+.2f} mV from the operating point")
        return self.ends[key]["f"]

    def span(self, band):
        return self.end(band, False), self.end(band, True)


def walk(bands, start):
    """Measure every band that takes part in a pair of neighbours meeting 4.0 to 5.0 GHz."""
    band = start
    while band > 0 and bands.span(band)[1] >= LOW:
        band -= 1
    bands.span(band)
    band = start
    while band < 15 and bands.span(band)[0] <= HIGH:
        band += 1
    bands.span(band)


def overlap(bands):
    """Least overlap of adjacent bands whose joint range meets 4.0 to 5.0 GHz, in percent; None if no pair does."""
    worst = None
    for band in range(15):
        if (band, False) not in bands.ends or (band + 1, True) not in bands.ends:
            continue
        bottom, top = bands.span(band)
        next_bottom, next_top = bands.span(band + 1)
        if next_top < LOW or bottom > HIGH:
            continue
        share = 100.0 * (top - next_bottom) / next_bottom
        worst = share if worst is None else min(worst, share)
    return worst


def main():
    corner = Corner()
    bands = Bands(RingMeter(corner, "band"))
    f_low = bands.end(0, False)
    f_high = bands.end(15, True)
    if f_low == 0.0 or f_high == 0.0:
        # A stopped ring reads 0 Hz. The overlap is then undefined and is left unprinted.
        figure("f_high_ghz", f_high / 1e9)
        figure("tap_bottom_v", bands.ends[(0, False)]["vref"])
        figure("tap_top_v", bands.ends[(15, True)]["vref"])
        print("band bench: the ring does not run at an end band", file=sys.stderr)
        return
    walk(bands, 7)
    rows = sorted(bands.ends.values(), key=lambda row: (row["band"], row["fi"]))
    (corner.folder / "bands.json").write_text(json.dumps(rows, indent=1))

    # A range that misses 4.0 to 5.0 GHz is a measurement, not a failed bench: the figures that exist are
    # printed for the rows to judge, and one that does not exist is left out, which signoff reports as a
    # row with no value.
    figure("f_low_ghz", f_low / 1e9)
    figure("f_high_ghz", f_high / 1e9)
    least = overlap(bands)
    if least is None:
        print("band bench: no pair of adjacent bands reaches 4.0 to 5.0 GHz, so overlap_pct is not printed",
              file=sys.stderr)
    else:
        figure("overlap_pct", least)
    figure("tap_bottom_v", bands.ends[(0, False)]["vref"])
    figure("tap_top_v", bands.ends[(15, True)]["vref"])
    figure("runs", bands.meter.count)

    holding = [band for band in range(16) if (band, False) in bands.ends and (band, True) in bands.ends
               and bands.span(band)[0] <= TARGET <= bands.span(band)[1]]
    if not holding:
        print("band bench: no measured band holds 5.0 GHz, so band_5ghz, fi_lsb_mhz and kvreg_ghz_per_v are "
              "not printed", file=sys.stderr)
        return
    band = max(holding)
    bottom, top = bands.span(band)
    figure("band_5ghz", band)
    figure("fi_lsb_mhz", (top - bottom) / FI_TOP / 1e6)
    neighbour = band - 1 if (band - 1, False) in bands.ends else band + 1
    lower, upper = sorted((band, neighbour))
    rise = bands.span(upper)[0] - bands.span(lower)[0]
    step = bands.ends[(upper, False)]["vreg"] - bands.ends[(lower, False)]["vreg"]
    figure("kvreg_ghz_per_v", rise / step / 1e9)


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"band bench failed: {error}", file=sys.stderr)
        sys.exit(1)
