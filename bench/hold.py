#!/usr/bin/env python3
"""Hold bench: one band code held from -40 to 125 C at one process corner and supply.

Band search keeps the band whose frequency at the centre of the fine range (FI 2048, FP 4) is nearer
5.0 GHz, so 5.0 GHz can sit up to half a band step from that centre. Once the loop has locked, the fine
range has to absorb the drift of that code over the whole temperature range, or FI reaches its end and
band search restarts while the serializer transmits (second review of the plan, case 2).

The bench runs the ring at -40 and 125 C with the process and supply of its corner, whatever the
corner's own temperature:

- at each temperature, the centre frequency of the bands around 5.0 GHz, which gives band search's
  choice and the band step there;
- both fine ends and the centre of each chosen band at both temperatures.

It prints, in percent of frequency (natural-log ratios times 100):

- drift_pct: change of the centre frequency of a held code from -40 to 125 C (largest magnitude over
  the chosen bands, with its sign);
- hold_pct: least distance of 5.0 GHz inside the fine range at the other temperature, for the band
  chosen at each temperature (negative when 5.0 GHz falls outside);
- drift_margin_pct: the same with 5.0 GHz placed at the worst band-search residue, half a band step
  from the centre, on the side the drift makes worse.
"""

import json
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bench.common import BenchError, Corner, RingMeter, bench_cpu, figure  # noqa: E402

FI_TOP = 4095
FI_MID = 2048
FP_MID = 4
TARGET = 5.0e9
TEMPS = (-40.0, 125.0)


class Temperature:
    """Frequencies of the ring at one temperature, measured as they are needed."""

    def __init__(self, corner, temp):
        self.temp = temp
        self.meter = RingMeter(corner.at(temp, f"t{temp:g}"), "hold")
        self.rows = {}

    def f(self, band, where):
        codes = {"bottom": (0, 0), "centre": (FI_MID, FP_MID), "top": (FI_TOP, 7)}[where]
        key = (band, where)
        if key not in self.rows:
            row = self.meter.measure(band, *codes)
            if row["f"] <= 0.0:
                raise BenchError(f"the ring does not run at {self.temp:g} C, band {band}, FI {codes[0]}")
            self.rows[key] = row
            print(f"{self.temp:5.0f} C band {band:2d} {where:6s}: {row['f'] / 1e9:7.4f} GHz  "
                  f"VREG {row['vreg']:.4f} V  VREF {row['vref']:.4f} V  "
                  f"{row['passes']} ring runs, last solve {row['moved_uv']:+.1f} uV  {row['cpu_s']:.0f} CPU-s")
            sys.stdout.flush()
        return self.rows[key]["f"]

    def choose(self, start):
        """Band search's choice and the band step, from the centres of the bands around 5.0 GHz."""
        band = start
        while band < 15 and self.f(band, "centre") < TARGET:
            band += 1
        while band > 0 and self.f(band, "centre") > TARGET:
            band -= 1
        if not 0 <= band < 15 or not self.f(band, "centre") <= TARGET <= self.f(band + 1, "centre"):
            raise BenchError(f"no two adjacent band centres bracket 5.0 GHz at {self.temp:g} C")
        low, high = self.f(band, "centre"), self.f(band + 1, "centre")
        chosen = band if math.log(TARGET / low) <= math.log(high / TARGET) else band + 1
        return chosen, math.log(high / low)


def main():
    corner = Corner()
    temps = {temp: Temperature(corner, temp) for temp in TEMPS}
    choice = {}
    start = 7
    for temp in TEMPS:
        choice[temp] = temps[temp].choose(start)
        start = choice[temp][0]

    drift = []
    hold = []
    margin = []
    for lock, other in (TEMPS, TEMPS[::-1]):
        band, step = choice[lock]
        there = temps[other]
        centre_lock = temps[lock].f(band, "centre")
        centre, bottom, top = there.f(band, "centre"), there.f(band, "bottom"), there.f(band, "top")
        shift = math.log(centre / centre_lock)  # the code's drift from the lock temperature
        drift.append(shift if lock == TEMPS[0] else -shift)
        hold.append(min(math.log(TARGET / bottom), math.log(top / TARGET)))
        # 5.0 GHz at centre_lock * exp(u) with |u| <= step / 2 sits at u - shift from the new centre.
        margin.append(min(math.log(centre / bottom) - step / 2 - shift,
                          math.log(top / centre) - step / 2 + shift))
        print(f"locked at {lock:g} C in band {band} (band step {100 * step:.2f}%), at {other:g} C: "
              f"{bottom / 1e9:.4f} to {top / 1e9:.4f} GHz, centre moved {100 * shift:+.2f}%")

    rows = [dict(row, temp=temp.temp) for temp in temps.values() for row in temp.rows.values()]
    (corner.folder / "hold.json").write_text(json.dumps(rows, indent=1))
    figure("drift_pct", 100 * max(drift, key=abs))
    figure("hold_pct", 100 * min(hold))
    figure("drift_margin_pct", 100 * min(margin))
    figure("runs", sum(temp.meter.count for temp in temps.values()))
    cpu = sum(row["cpu_s"] for row in rows)
    print(f"hold bench: {len(rows)} runs, {cpu:.0f} CPU-s in ngspice ({cpu / 60:.1f} CPU-min)")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"hold bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        bench_cpu()
