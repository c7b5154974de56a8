#!/usr/bin/env python3
"""Spread of the loop bench's figures over runs perturbed in their last bits (make spread, outside CI).

The bang-bang loop turns a difference in the last bits of floating point, as between two machines, into
another dither. Each corner runs the loop bench as it stands and with VS2's start moved by +1 and -1 uV and
the step guard's fine step by +0.1% (CUPVANE_PERTURB), and the table gives each figure's range against its
row's margin. Runs go side by side in their own folders under build/spread.
"""

import os
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "spread"
CORNERS = ("tt_25c", "ss_125c", "ff_m40c")
RUNS = {"as_is": "", "vs2_up": "vs2_uv=1", "vs2_down": "vs2_uv=-1", "guard": "guard_ppm=1000"}
# each loop bench keeps up to three ngspice runs going
LOOP_RUNS = 3

# (figure, row, lower limit, upper limit) of the rows that the loop bench's figures are judged by
ROWS = [
    ("lock_pp_ps", "lock", None, 20.0),
    ("freq_error_ppm", "lock_frequency", None, 100.0),
    ("start_error_ps", "lock_start", 50.0, None),
    ("step_mismatch_pct", "step_agreement", None, 20.0),
    ("lock_point_diff_ps", "lock_point", -1.0, 1.0),
    ("power_mw", "power", None, 18.0),
    ("ref_spur_dbc", "ref_spur", None, -35.0),
]
# figures printed beside the rows, with no limit of their own
OTHERS = ["lock_window_late_pct", "lock_window_fi_move", "lock_window_drift_ps", "osc_fit_error_ppm",
          "step_pairs_pct", "step_overshoot_pct", "step_large_pct", "transistor_slew_ratio", "transistor_late",
          "lock_iterations"]

SAY = threading.Lock()


def say(text):
    with SAY:
        print(text, flush=True)


def run(corner, name):
    folder = OUT / f"{corner}_{name}"
    environment = dict(os.environ, CUPVANE_PERTURB=RUNS[name])
    start = time.time()
    say(f"{corner} {name}: started ({RUNS[name] or 'no perturbation'})")
    done = subprocess.run(["signoff", "sim", "signoff/cupvane.toml", "loop", "--corner", corner, "--out", str(folder)],
                          cwd=ROOT, env=environment, capture_output=True, text=True)
    (OUT / f"{corner}_{name}.log").write_text(done.stdout + done.stderr)
    log = folder / "spec" / "loop" / corner / "command.log"
    figures = {}
    if log.is_file():
        for match in re.finditer(r"^([a-z0-9_]+) = (\S+)$", log.read_text(), re.MULTILINE):
            figures[match.group(1)] = float(match.group(2))
    say(f"{corner} {name}: ended after {(time.time() - start) / 60:.1f} minutes with {len(figures)} figures")
    return figures


def margin(value, lower, upper):
    sides = [value - lower] if lower is not None else []
    sides += [upper - value] if upper is not None else []
    return min(sides)


def table(results):
    lines = ["| Corner | Figure | Row | As is | Perturbed runs | Range | Margin | Range / margin |",
             "|---|---|---|---|---|---|---|---|"]
    missing = []
    for corner in CORNERS:
        for name, row, lower, upper in ROWS + [(other, "", None, None) for other in OTHERS]:
            values = [results[(corner, run_name)].get(name) for run_name in RUNS]
            if any(value is None for value in values):
                if row:
                    missing.append(f"{corner} {name}")
                continue
            spread = max(values) - min(values)
            room = margin(values[0], lower, upper) if row else None
            share = f"{spread / room:.2f}" if room and room > 0 else ""
            lines.append(f"| {corner} | {name} | {row} | {values[0]:.4g} | "
                         + ", ".join(f"{value:.4g}" for value in values[1:])
                         + f" | {spread:.3g} | {'' if room is None else f'{room:.3g}'} | {share} |")
    return "\n".join(lines) + "\n", missing


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    # the slots bound the ngspice runs, so one more bench than the cores hold keeps them busy
    workers = max(1, len(os.sched_getaffinity(0)) // LOOP_RUNS + 1)
    jobs = [(corner, name) for corner in CORNERS for name in RUNS]
    say(f"spread: {len(jobs)} loop bench runs, {workers} at a time, in {OUT}")
    with ThreadPoolExecutor(workers) as pool:
        futures = {job: pool.submit(run, *job) for job in jobs}
    results = {job: future.result() for job, future in futures.items()}
    text, missing = table(results)
    (OUT / "spread.md").write_text(text)
    print(text)
    if missing:
        print("spread: no figure from " + ", ".join(missing), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
