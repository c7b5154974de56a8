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

from model import noise_budget  # noqa: E402

CHOICES = (("FP 4/5 (now)", {"high": 5, "low": 4}), ("KP x 1.5, no code pair", {"high": 5.25, "low": 3.75}),
           ("FP 3/6 (KP x 3)", {"high": 6, "low": 3}), ("FP 2/7 (KP x 5)", {"high": 7, "low": 2}))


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
        for label, codes in CHOICES:
            runs = noise_budget.time_domain_figures(result, loop, codes=codes)
            print(f"| {measured['corner']} | {label} | {runs['nominal']['jitter_rms_ps']:.2f} | "
                  f"{runs['raised']['jitter_rms_ps']:.2f} | {runs['nominal']['bandwidth_hz'] / 1e6:.2f} | "
                  f"{runs['raised']['bandwidth_hz'] / 1e6:.2f} | {runs['shaping_gain_db']:.2f} |")
    return 0


if __name__ == "__main__":
    if len(sys.argv) < 2:
        raise SystemExit(__doc__.splitlines()[2])
    raise SystemExit(main(sys.argv[1:]))
