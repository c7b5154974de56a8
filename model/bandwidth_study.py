#!/usr/bin/env python3
"""Tone bandwidth and jitter of candidate 1x gears, on the noise budgets that model bench runs saved.

usage: python3 model/bandwidth_study.py RUN/noise_budget.json [more runs]

The budgets must come from a model bench at the NS code that pi_filter.sv holds now. Each row changes one
thing against the shipped loop: the FP pair, VREG's noise density (halved), the NS
code (V_fb scales with it), or tau_fb held at one value at every corner. The lag-1 autocorrelation of
the decisions is printed beside it, to see whether one target of it would hold the bandwidth.
"""

import json
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from model import noise_budget  # noqa: E402
from model.gear_study import arrays  # noqa: E402

# label, FP pair, VREG noise factor, NS code, tau_fb in ps (None: as measured)
CASES = (
    ("FP 3/6, NS 12", (3, 6), 1.0, 12, None),
    ("FP 4/5, NS 12", (4, 5), 1.0, 12, None),
    ("FP 4/5, NS 14", (4, 5), 1.0, 14, None),
    ("FP 4/5, NS 14, VREG noise halved", (4, 5), 0.5, 14, None),
    ("FP 4/5, NS 15", (4, 5), 1.0, 15, None),
    ("FP 4/5, tau_fb 2.6 ps", (4, 5), 1.0, 14, 2.6),
)
# The model bench reads V_fb at pi_filter's own NS code
SHIPPED_NS = noise_budget.filter_parameters()["ns_code"]


def lag_one(result, loop, codes, seed=noise_budget.SEED):
    """Lag-1 autocorrelation of the decisions over the time-domain run's cycles."""
    loop = {**noise_budget.LOOP, **loop}
    warm = noise_budget.WARM_UP
    drift, added = noise_budget.noise_sequences(result, loop, warm + 2 ** 17, seed)
    c = 1 / (loop["f_ref"] * loop["n"] * loop["f_ref"])
    run = noise_budget.loop_run(loop, drift, added, codes=codes,
                                preload=float(np.mean(drift[:256])) / (c * loop["k_fi"]))
    signs = np.where(run["decisions"][warm:], 1.0, -1.0)
    return float(np.mean(signs[:-1] * signs[1:]))


def main(paths):
    print("| Corner | 1x gear | bandwidth (MHz) | +20% noise (MHz) | jitter (ps) | +20% (ps) | lag-1 autocorrelation |")
    print("|---|---|---|---|---|---|---|")
    for path in paths:
        data = json.loads(Path(path).read_text())
        measured, measured_loop = arrays(data["measured"]), data["loop"]
        shipped = noise_budget.budget(measured, measured_loop)
        for label, (low, high), vreg, ns_code, tau in CASES:
            result = dict(shipped, free=dict(shipped["free"], regulator=vreg ** 2 * shipped["free"]["regulator"]))
            v_fb = measured_loop["v_fb"] * ns_code / SHIPPED_NS if tau is None else tau * 1e-12 * measured_loop["k_spd"]
            loop = dict(measured_loop, v_fb=v_fb)
            codes = {"high": high, "low": low}
            row = []
            for scale in (1.0, noise_budget.RAISED):
                tones = noise_budget.tone_bandwidth(result, loop, scale=scale, codes=codes)
                jitter = noise_budget.time_domain(result, loop, scale=scale, codes=codes)["jitter_rms_ps"]
                row.append((tones["bandwidth_hz"] / 1e6, jitter))
            print(f"| {measured['corner']} | {label} | {row[0][0]:.2f} | {row[1][0]:.2f} | {row[0][1]:.2f} | "
                  f"{row[1][1]:.2f} | {lag_one(result, loop, codes):+.3f} |", flush=True)
    return 0


if __name__ == "__main__":
    if len(sys.argv) < 2:
        raise SystemExit(__doc__.splitlines()[2])
    raise SystemExit(main(sys.argv[1:]))
