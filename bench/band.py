#!/usr/bin/env python3
"""Band bench: tuning range and band overlap at one corner and temperature."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from analysis import edges, power, waves  # noqa: E402
from bench.common import BenchError, Corner, figure, oscillator_deck, run_ngspice  # noqa: E402

FI_TOP = 4095
START = 12e-9
SEGMENT = 8e-9
WINDOW = 2e-9
STEP = 3e-12


def schedule():
    """Codes in the order they are applied: every band at both fine ends, VREG only ever stepping up."""
    steps = []
    for band in range(16):
        steps.append((band, 0))
        steps.append((band, FI_TOP))
    return steps


def deck(corner, steps):
    times = [0.0] + [START + n * SEGMENT for n in range(1, len(steps))]
    codes = [(band, fine, 0) for band, fine in steps]
    stop = START + len(steps) * SEGMENT
    return oscillator_deck(corner, "band bench", times, codes, stop, STEP, "v(clk_out) v(vreg) v(vref)", "band.txt"), stop


def segment_figures(data, vdd, steps):
    time = data["time"]
    rising = edges.crossings(time, data["v(clk_out)"], vdd / 2, "rising")
    rows = []
    for n, (band, fine) in enumerate(steps):
        end = START + (n + 1) * SEGMENT
        begin = end - WINDOW
        inside = edges.window(rising, begin, end)
        # A ring that has stopped reads 0 Hz, which is a measurement and not a failed run.
        frequency = 1.0 / edges.mean_period(inside) if inside.size >= 3 else 0.0
        vreg = power.window_average(time, data["v(vreg)"], begin, end)
        vref = power.window_average(time, data["v(vref)"], begin, end)
        rows.append((band, fine, frequency, vreg, vref))
    return rows


def overlap(rows, low=4.0e9, high=5.0e9):
    """Least overlap of adjacent bands whose joint range meets 4.0 to 5.0 GHz, in percent."""
    span = {}
    for band, fine, frequency, _, _ in rows:
        span.setdefault(band, {})[fine] = frequency
    worst = None
    for band in range(15):
        bottom, top = span[band][0], span[band][FI_TOP]
        next_bottom, next_top = span[band + 1][0], span[band + 1][FI_TOP]
        if next_top < low or bottom > high:
            continue
        share = 100.0 * (top - next_bottom) / next_bottom
        worst = share if worst is None else min(worst, share)
    if worst is None:
        raise BenchError("no pair of adjacent bands reaches 4.0 to 5.0 GHz")
    return worst


def near(rows, target=5.0e9):
    """K_VREG and the fine LSB of the band whose fine range holds the target."""
    by_band = {}
    for band, fine, frequency, vreg, _ in rows:
        by_band.setdefault(band, {})[fine] = (frequency, vreg)
    holding = [band for band in by_band if by_band[band][0][0] <= target <= by_band[band][FI_TOP][0]]
    if not holding:
        raise BenchError("no band holds 5.0 GHz")
    band = min(holding, key=lambda b: abs(0.5 * (by_band[b][0][0] + by_band[b][FI_TOP][0]) - target))
    lsb = (by_band[band][FI_TOP][0] - by_band[band][0][0]) / FI_TOP
    partner = band + 1 if band + 1 in by_band else band - 1
    (f_a, v_a), (f_b, v_b) = by_band[band][0], by_band[partner][0]
    kvreg = (f_b - f_a) / (v_b - v_a)
    return band, kvreg, lsb


def main():
    corner = Corner()
    steps = schedule()
    text, stop = deck(corner, steps)
    run_ngspice(text, corner.folder, "band", stop, minutes=18)
    data = waves.read_wrdata(corner.folder / "band.txt", ["v(clk_out)", "v(vreg)", "v(vref)"])
    rows = segment_figures(data, corner.vdd, steps)

    print("band  fi     f_GHz    vreg_V   vref_V")
    for band, fine, frequency, vreg, vref in rows:
        print(f"{band:4d}  {fine:4d}  {frequency / 1e9:7.4f}  {vreg:7.4f}  {vref:7.4f}")

    figure("tap_bottom_v", rows[0][4])
    figure("tap_top_v", rows[-1][4])
    figure("f_high_ghz", max(row[2] for row in rows) / 1e9)
    stopped = sum(1 for row in rows if row[2] == 0.0)
    figure("stopped_segments", stopped)
    if stopped:
        # Without oscillation in every segment the low end and the overlap are undefined, so
        # they are left unprinted and their rows fail as unmeasured.
        print(f"band bench: the ring stopped in {stopped} of {len(rows)} segments", file=sys.stderr)
        return
    figure("f_low_ghz", min(row[2] for row in rows) / 1e9)
    figure("overlap_pct", overlap(rows))
    band, kvreg, lsb = near(rows)
    figure("band_5ghz", band)
    figure("kvreg_ghz_per_v", kvreg / 1e9)
    figure("fi_lsb_mhz", lsb / 1e6)


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"band bench failed: {error}", file=sys.stderr)
        sys.exit(1)
