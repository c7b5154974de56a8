"""The ngspice slot pool (bench/slots.py) across processes."""

import fcntl
import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from bench import slots

ROOT = Path(__file__).resolve().parents[1]

# Each holder waits for the go file, so that all four ask for a slot together, then records when it held one.
HOLDER = """
import sys, time
from pathlib import Path
from bench import slots
folder, record, go, count = Path(sys.argv[1]), Path(sys.argv[2]), Path(sys.argv[3]), int(sys.argv[4])
while not go.exists():
    time.sleep(0.01)
with slots.slot(folder, count):
    start = time.monotonic()
    time.sleep(0.4)
    record.write_text(f"{start} {time.monotonic()}")
"""

# Takes the only slot, says so and sleeps until it is killed
SLEEPER = """
import sys, time
from pathlib import Path
from bench import slots
with slots.slot(Path(sys.argv[1]), 1):
    Path(sys.argv[2]).write_text("held")
    time.sleep(600)
"""


def python(script, *args):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.Popen([sys.executable, "-c", script, *map(str, args)], cwd=ROOT, env=environment)


def free(path):
    with open(path, "a") as handle:
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            return False
        return True


def test_no_more_holders_than_slots(tmp_path):
    go = tmp_path / "go"
    children = [python(HOLDER, tmp_path / "slots", tmp_path / f"held{index}", go, 2) for index in range(4)]
    go.touch()
    for child in children:
        assert child.wait() == 0

    # peak count of overlapping holds
    events = []
    for index in range(4):
        start, end = map(float, (tmp_path / f"held{index}").read_text().split())
        events += [(start, 1), (end, -1)]
    holders = peak = 0
    for _, change in sorted(events):
        holders += change
        peak = max(peak, holders)
    assert peak == 2


def test_killed_holder_frees_its_slot(tmp_path):
    folder, said = tmp_path / "slots", tmp_path / "held"
    child = python(SLEEPER, folder, said)
    for _ in range(500):
        if said.exists() or child.poll() is not None:
            break
        time.sleep(0.02)
    assert said.exists(), "the child never took its slot"
    assert not free(folder / "slot0")

    child.send_signal(signal.SIGKILL)
    child.wait()
    assert free(folder / "slot0")
    with slots.slot(folder, 1):
        assert not free(folder / "slot0")


def test_nested_take_refused(tmp_path):
    with slots.slot(tmp_path, 2):
        with pytest.raises(RuntimeError):
            with slots.slot(tmp_path, 2):
                pass
    with slots.slot(tmp_path, 2):
        pass


def test_workers_capped_by_tasks_and_cores():
    cores = len(os.sched_getaffinity(0))
    assert slots.workers(1) == 1
    assert slots.workers(1000) == cores
    assert slots.workers(0) == 1
