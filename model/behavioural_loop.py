#!/usr/bin/env python3
"""Behavioural closed loop at N = 20: reference, detector, pi_filter and DCO in one Icarus run."""

import argparse
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from analysis import lock  # noqa: E402

N = 20
T_REF = 4e-9
TARGET = N / T_REF
ACQUIRE = 60
STEP_AT = 80
COMPARED = 110
FINAL = 64
VDD = 0.70
LIMITS = ROOT / "signoff" / "cupvane.limits.toml"
ROWS = {"lock_pp_ps": "lock", "freq_error_ppm": "lock_frequency", "start_error_ps": "lock_start"}
CODE_LINE = re.compile(r"^dco_div: code (\S+) (\d+) (\d+) (\S+)$", re.M)


def read_log(path):
    ref, div, codes = [], [], []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        fields = line.split()
        try:
            if fields[0] == "ref" and len(fields) == 2:
                ref.append(float(fields[1]) * 1e-12)
            elif fields[0] == "div" and len(fields) == 2:
                div.append(float(fields[1]) * 1e-12)
            elif fields[0] == "code" and len(fields) == 5:
                codes.append([float(fields[1]) * 1e-12] + [int(field) for field in fields[2:]])
            else:
                raise ValueError
        except (ValueError, IndexError):
            raise ValueError(f"{path}:{number}: cannot read '{line}'") from None
    return np.array(ref), np.array(div), np.array(codes)


def read_limits(path=LIMITS):
    """{figure: ('max' or 'min', limit)} for the lock rows of the limits file."""
    rows = {row.get("name"): row for row in tomllib.loads(Path(path).read_text()).get("spec", [])}
    limits = {}
    for figure, name in ROWS.items():
        row = rows.get(name)
        if row is None:
            raise ValueError(f"{path}: no row {name}")
        if row.get("figure", "").split(".")[-1] != figure:
            raise ValueError(f"{path}: row {name} holds {row.get('figure')}, not {figure}")
        kinds = [kind for kind in ("max", "min") if kind in row]
        if len(kinds) != 1:
            raise ValueError(f"{path}: row {name} needs exactly one of max and min")
        limits[figure] = (kinds[0], float(row[kinds[0]]))
    return limits


def judge(figures, limits):
    """One line for each figure that is missing, not finite or beyond its limit."""
    failures = []
    for figure, (kind, limit) in limits.items():
        value = figures.get(figure)
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            failures.append(f"{figure} missing")
        elif (kind == "max" and value > limit) or (kind == "min" and value < limit):
            failures.append(f"{figure} = {value:.3f} misses the {kind} of {limit:g}")
    return failures


def read_codes(text):
    """(time s, FI, FP) of every code change the oscillator saw, from its trace."""
    return [(float(time) * 1e-12, int(fi), int(fp)) for time, fi, fp, _ in CODE_LINE.findall(text)]


def check_start(codes, preset, closed):
    """The oscillator must run at FI = preset from time zero until the filter's first edge (closed).

    A filter that lets FI fall to its reset value between reset release and that edge
    shifts the phase the loop starts from while the start error still reads the preset.
    """
    if not codes or codes[0][0] > 0.0:
        return ["no FI code at time zero in the oscillator trace"]
    wrong = [(time, fi) for time, fi, _ in codes if time < closed and fi != preset]
    return [f"FI = {fi} at {time * 1e9:.3f} ns before the first filter edge, preset {preset}"
            for time, fi in wrong[:3]]


def run(args, folder):
    """Run the loop once; return the paired cycles, the filter codes at each REF edge and the start check."""
    release = 5e-9
    f_zero = TARGET + args.error - 4.5 * args.k_fp
    # In reset the filter holds FP at 4, so the DCO runs there until the loop closes.
    f_reset = f_zero + 4 * args.k_fp
    div_first = (math.floor(f_reset * release) + N) / f_reset
    first_ref = div_first - args.start_error
    while first_ref - T_REF > 0.5e-9:
        first_ref -= T_REF
    # The first compared cycle is the one whose REF edge precedes the first DIV edge.
    compared = first_ref + round((div_first - first_ref) / T_REF) * T_REF
    step_cycle = round((compared - first_ref) / T_REF) + STEP_AT
    stop = compared + (STEP_AT + COMPARED + FINAL + 0.5) * T_REF
    plusargs = [f"+f_c={f_zero:.9e}", f"+k_fi={args.k_fi:.6e}", f"+k_fp={args.k_fp:.6e}",
                f"+fi_c={args.fi}", f"+fi_preset={args.fi}", f"+n_div={N}", "+t_div=0",
                f"+ref_first={first_ref:.9e}", f"+ref_step={args.step:.6e}", f"+step_cycle={step_cycle}",
                f"+k_spd={args.k_spd:.6e}", f"+t_mid={args.t_mid:.6e}", f"+trim_lsb={args.trim_lsb:.6e}",
                f"+ns_lsb={args.ns_lsb:.6e}", f"+alpha={args.alpha}", f"+vdd={VDD}", f"+offset={args.offset:.6e}",
                f"+trim={args.trim}", f"+release={release:.6e}", f"+logic={compared + 3e-9:.9e}",
                f"+gear_off={compared + ACQUIRE * T_REF + 3e-9:.9e}", f"+stop={stop:.9e}",
                "+log=loop_behavioural.log", "+dco_trace"]
    vvp = ROOT / "build" / "rtl" / "loop_behavioural.vvp"
    if not vvp.is_file():
        raise RuntimeError(f"{vvp} is missing: run make rtl")
    result = subprocess.run(["vvp", "-n", str(vvp)] + plusargs, cwd=folder, capture_output=True, text=True)
    (folder / "vvp.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout:
        raise RuntimeError(f"the behavioural loop failed, see {folder / 'vvp.log'}")
    ref, div, codes = read_log(folder / "loop_behavioural.log")
    if ref.size == 0 or ref[-1] < stop - T_REF:
        raise RuntimeError("the behavioural loop stopped early")
    errors = lock.time_error(ref, div, stop, T_REF)
    # The filter leaves reset 3 ns after the compared REF edge and first clocks on the next one.
    start = check_start(read_codes(result.stdout), args.fi, compared + T_REF - 10e-12)
    return errors, codes, start


def arguments(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=str(ROOT / "build" / "model" / "behavioural"))
    parser.add_argument("--error", type=float, default=0.5e6, help="preset frequency error at the mean FP code, Hz")
    parser.add_argument("--k_fi", type=float, default=0.245e6, help="Hz per FI LSB")
    parser.add_argument("--k_fp", type=float, default=0.69e6, help="Hz per FP LSB")
    parser.add_argument("--fi", type=int, default=2048, help="FI preset")
    parser.add_argument("--trim", type=int, default=62)
    parser.add_argument("--k_spd", type=float, default=2.0e9, help="V/s")
    parser.add_argument("--t_mid", type=float, default=180e-12)
    parser.add_argument("--trim_lsb", type=float, default=5.5e-3)
    parser.add_argument("--ns_lsb", type=float, default=0.34e-3)
    parser.add_argument("--alpha", type=float, default=0.8)
    parser.add_argument("--offset", type=float, default=0.0)
    parser.add_argument("--start_error", type=float, default=60e-12)
    parser.add_argument("--step", type=float, default=20e-12)
    return parser.parse_args(argv)


def main():
    args = arguments()
    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    limits = read_limits()
    try:
        errors, codes, failures = run(args, folder)
    except (RuntimeError, ValueError) as error:
        print(f"behavioural loop: {error}")
        return 1
    np.savetxt(folder / "te.csv", np.column_stack([errors.ref, errors.te]), header="ref_s te_s", comments="")

    # figures
    readings = {
        "lock_pp_ps": lambda: lock.lock_window(errors) * 1e12,
        "freq_error_ppm": lambda: lock.frequency_error(errors, N, 1 / T_REF).magnitude,
        "start_error_ps": lambda: lock.start_error(errors) * 1e12,
    }
    figures = {}
    for name, reading in readings.items():
        try:
            figures[name] = reading()
            print(f"{name} = {figures[name]:.3f}")
        except ValueError as error:
            print(f"{name}: {error}")

    failures += judge(figures, limits)
    for failure in failures:
        print(f"FAIL {failure}")
    print("behavioural loop: " + ("PASS" if not failures else f"{len(failures)} failures"))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
