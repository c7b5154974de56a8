#!/usr/bin/env python3
"""The 1x gear's proportional step in the loop's cycle equations, on the budget that a model bench saved.

usage: python3 model/gear_study.py RUN/noise_budget.json [more runs]

FP's bank is binary (4, 2 and 1 steps), so the pairs that keep the mean at 4.5 are 4/5, 3/6 and 2/7.
A step of 1.5 (KP x 1.5) is not a pair of codes, and its row shows only what it would give.
"""

import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from model import loop_model, noise_budget  # noqa: E402

# FP's low and high codes about 4.5, and one step that no pair of codes gives
CHOICES = ((4, 5), (3.75, 5.25), (3, 6), (2, 7))


def label(low, high):
    """The row's name; the pair that rtl/pi_filter.sv holds for the 1x gear is marked as the current one."""
    step = f"KP x {high - low:g}"
    if low != int(low):
        return f"{step}, no code pair"
    now = ", 1x gear now" if (low, high) == loop_model.GEAR_CODES else ""
    return f"FP {low:g}/{high:g} ({step}{now})"


def arrays(value):
    if isinstance(value, dict):
        return {key: arrays(item) for key, item in value.items()}
    if isinstance(value, list) and value and all(isinstance(item, (int, float)) for item in value):
        return np.array(value, dtype=float)
    return value


def main(paths):
    print("| Corner | 1x gear | jitter (ps) | +20% (ps) | bandwidth (MHz) | +20% (MHz) | shaping (dB) |")
    print("|---|---|---|---|---|---|---|")
    for path in paths:
        data = json.loads(Path(path).read_text())
        measured, loop = arrays(data["measured"]), data["loop"]
        result = noise_budget.budget(measured, loop)
        for low, high in CHOICES:
            runs = noise_budget.time_domain_figures(result, loop, codes={"high": high, "low": low})
            print(f"| {measured['corner']} | {label(low, high)} | {runs['nominal']['jitter_rms_ps']:.2f} | "
                  f"{runs['raised']['jitter_rms_ps']:.2f} | {runs['nominal']['bandwidth_hz'] / 1e6:.2f} | "
                  f"{runs['raised']['bandwidth_hz'] / 1e6:.2f} | {runs['shaping_gain_db']:.2f} |")
    return 0


if __name__ == "__main__":
    if len(sys.argv) < 2:
        raise SystemExit(__doc__.splitlines()[2])
    raise SystemExit(main(sys.argv[1:]))
