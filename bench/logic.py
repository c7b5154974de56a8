#!/usr/bin/env python3
"""Logic bench: every tests/cases/logic_*.case through the Verilator bench, and the Icarus reset test."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
BENCH = ROOT / "tb" / "logic_bench.sv"
RESET_TB = ROOT / "tb" / "ctrl_reset_tb.sv"
CASES = sorted((ROOT / "tests" / "cases").glob("logic_*.case"))

CASE_LINE = re.compile(r"^case (\S+): complete, checks (\d+), failures (\d+), lock_us (\S+)$", re.M)
FAIL_LINE = re.compile(r"^FAIL .*$", re.M)
RESET_LINE = re.compile(r"^reset_unknowns = (\d+)$", re.M)
MISMATCH_LINE = re.compile(r"^reset_state_mismatches = (\d+)$", re.M)


class LogicError(RuntimeError):
    pass


def read_case_log(text):
    """(name, checks, failures, lock time in us or None) of one case's log; a missing summary raises."""
    found = CASE_LINE.findall(text)
    if len(found) != 1:
        raise LogicError(f"{len(found)} summary lines in the case log")
    name, checks, failures, lock = found[0]
    checks, failures = int(checks), int(failures)
    if checks == 0:
        raise LogicError(f"case {name} made no checks")
    if failures != len(FAIL_LINE.findall(text)):
        raise LogicError(f"case {name} counts {failures} failures but lists {len(FAIL_LINE.findall(text))}")
    if lock == "none":
        return name, checks, failures, None
    try:
        lock_us = float(lock)
    except ValueError:
        raise LogicError(f"case {name}: lock time '{lock}'") from None
    if lock_us <= 0:
        raise LogicError(f"case {name}: lock time {lock_us}")
    return name, checks, failures, lock_us


def read_reset_log(text):
    """(unknown outputs, reset state mismatches) of the reset test's log; a missing figure raises."""
    unknowns, mismatches = RESET_LINE.findall(text), MISMATCH_LINE.findall(text)
    if len(unknowns) != 1 or len(mismatches) != 1:
        raise LogicError("the reset test's log lacks its figures")
    return int(unknowns[0]), int(mismatches[0])


def run(command, folder, log):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / log).write_text(result.stdout + result.stderr)
    return result


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)
    if len(CASES) == 0:
        raise LogicError("no case files under tests/cases")

    # Verilator bench
    built = run(["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-j", "2",
                 "--top-module", "logic_bench", "--Mdir", "obj_dir", "-o", "logic_bench", str(BENCH)]
                + [str(path) for path in RTL], folder, "verilator_build.log")
    if built.returncode != 0:
        raise LogicError("the Verilator bench did not build, see verilator_build.log")

    failures = 0
    cases = 0
    for path in CASES:
        result = run([str(folder / "obj_dir" / "logic_bench"), f"+case={path}"], folder, f"{path.stem}.log")
        text = result.stdout + result.stderr
        for line in FAIL_LINE.findall(text):
            print(line)
        try:
            if result.returncode != 0:
                raise LogicError(f"exit code {result.returncode}")
            name, checks, failed, lock_us = read_case_log(text)
        except LogicError as error:
            print(f"{path.name}: did not run to completion ({error}), see {path.stem}.log")
            failures += 1
            continue
        cases += 1
        failures += failed
        lock = f", lock at {lock_us:.3f} us" if lock_us is not None else ""
        print(f"{name}: {checks} checks, {failed} failures{lock}")

    # Icarus reset test
    vvp = folder / "ctrl_reset_tb.vvp"
    built = run(["iverilog", "-g2012", "-Wno-timescale", "-s", "ctrl_reset_tb", "-o", str(vvp), str(RESET_TB)]
                + [str(path) for path in RTL], folder, "reset_build.log")
    if built.returncode != 0:
        raise LogicError("the reset test did not build, see reset_build.log")
    result = run(["vvp", "-n", str(vvp)], folder, "reset.log")
    if result.returncode != 0:
        raise LogicError("the reset test did not run, see reset.log")
    unknowns, mismatches = read_reset_log(result.stdout)
    if mismatches:
        print(f"reset test: {mismatches} outputs away from the reset state")
        failures += mismatches

    print(f"CPU {cpu_seconds():.1f} s")
    print(f"failures = {failures}")
    print(f"cases = {cases}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except LogicError as error:
        print(f"logic bench: {error}")
        sys.exit(1)
