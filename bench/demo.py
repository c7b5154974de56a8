#!/usr/bin/env python3
"""A first look at the loop: a cold start of the loop model, the band bench at tt_25c and the open rows."""

import json
import shutil
import subprocess
import sys
import textwrap
import threading
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from bench import model as model_bench  # noqa: E402
from model import loop_model  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "demo"
N_DIV = 20
TEMPS = ("-40", "125")
START = time.monotonic()


def say(text):
    minutes, seconds = divmod(int(time.monotonic() - START), 60)
    print(f"[{minutes:2d}:{seconds:02d}] {text}", flush=True)


def cold_start(folder, params, outcome):
    try:
        outcome["summary"] = model_bench.cold_start(folder, params, N_DIV)
    except (loop_model.ModelError, model_bench.BenchError) as error:
        outcome["error"] = str(error)


def plot(folder, summary, vdd, output):
    """Time error, band, FI and the lock flag of the cold start against time."""
    data = loop_model.read_table(folder / "cold_start.txt", loop_model.COLD_COLUMNS)
    settings = model_bench.cold_settings(N_DIV)
    ref = settings["t_first"] + np.arange(summary["te"].size) * loop_model.T_REF
    panels = (("time error (ps)", ref, summary["te"] * 1e12), ("band", data["time"], data["v(bandcode)"]),
              ("FI", data["time"], data["v(ficode)"]), ("locked", data["time"], data["v(locked)"] / vdd))
    figure, axes = plt.subplots(len(panels), 1, figsize=(7, 6.5), sharex=True)
    for axis, (label, time_axis, values) in zip(axes, panels):
        axis.plot(time_axis * 1e6, values, linewidth=0.8)
        axis.set_ylabel(label)
        axis.grid(alpha=0.3)
        if summary["lock_time"] is not None:
            axis.axvline((settings["t_release"] + summary["lock_time"]) * 1e6, color="tab:red", linewidth=0.8)

    # the time error spans nanoseconds before the loop closes and picoseconds after
    axes[0].set_yscale("symlog", linthresh=10)
    axes[-1].set_xlabel("time (us)")
    axes[0].set_title(f"Cold start of the loop model at N = {N_DIV}, tt_25c parameters, red at lock (bench/demo.py)", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    plt.close(figure)


def report_cold(outcome, folder, vdd):
    if "error" in outcome:
        say(f"cold start failed: {outcome['error']}")
        return False
    summary = outcome["summary"]
    if summary["lock_time"] is None:
        say("cold start: the loop never locked")
    else:
        say(f"cold start: locked {summary['lock_time'] * 1e6:.2f} us after reset, band {summary['band']}, "
            f"FI {summary['fi']:.0f}, TRIM {summary['trim']:.0f}, time error over the final 64 cycles "
            f"{summary['te_mean'] * 1e12:+.2f} ps mean and {summary['te_pp'] * 1e12:.2f} ps pp, "
            f"{summary['cpu']:.0f} CPU-s")
    for problem in summary["problems"]:
        say(f"cold start: {problem}")
    output = OUT / "lock_transient.png"
    plot(folder, summary, vdd, output)
    say(f"cold start: lock transient plotted in {output.relative_to(ROOT)}")
    return summary["counted"]


class Follower:
    """New lines of a bench's command.log, which signoff writes as the bench runs."""

    def __init__(self, path, label):
        self.path = path
        self.label = label
        self.done = 0

    def show(self):
        if not self.path.is_file():
            return
        lines = self.path.read_text(errors="replace").splitlines()
        for line in lines[self.done:]:
            say(f"band bench, {self.label}: {line}")
        self.done = len(lines)


def pending_rows():
    """Every entry of signoff/pending, its reason wrapped."""
    print("\nOpen rows and items (signoff/pending):")
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        name, _, reason = line.partition(" ")
        print(f"\n  {name}")
        print(textwrap.fill(reason.strip(), width=108, initial_indent="    ", subsequent_indent="    "))


def main():
    shutil.rmtree(OUT, ignore_errors=True)
    OUT.mkdir(parents=True)
    params = json.loads((ROOT / "model" / "params_tt.json").read_text())

    # band bench
    band_out = OUT / "band"
    command = ["signoff", "sim", "signoff/cupvane.toml", "band", "--corner", "tt_25c", "--out", str(band_out)]
    say(f"band bench: {' '.join(command[:6])} at -40 and 125 C, in {band_out.relative_to(ROOT)}")
    band_log = OUT / "band.log"
    with open(band_log, "w") as stream:
        band = subprocess.Popen(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
    followers = [Follower(band_out / "spec" / "band" / f"tt_25c_temp_{temp}" / "command.log", f"{temp} C")
                 for temp in TEMPS]

    # cold start beside it
    folder = OUT / f"cold_n{N_DIV}"
    say(f"cold start: the loop model from reset at N = {N_DIV} with model/params_tt.json, in "
        f"{folder.relative_to(ROOT)} (about a minute)")
    outcome = {}
    worker = threading.Thread(target=cold_start, args=(folder, params, outcome))
    worker.start()

    locked = None
    while band.poll() is None or worker.is_alive():
        for follower in followers:
            follower.show()
        if locked is None and not worker.is_alive():
            locked = report_cold(outcome, folder, params["vdd"])
        time.sleep(2)
    for follower in followers:
        follower.show()
    if locked is None:
        locked = report_cold(outcome, folder, params["vdd"])

    say(f"band bench: signoff sim ended with exit status {band.returncode}")
    print(band_log.read_text().rstrip())
    pending_rows()
    print(f"\nDemo done in {(time.monotonic() - START) / 60:.1f} minutes. The closed loop on the transistor "
          "detector runs with make loop-tt (about 15 minutes).")
    return 0 if locked and band.returncode == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
