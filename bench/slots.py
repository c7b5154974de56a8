"""Slots that bound how many ngspice runs go on at once, across every bench process of one project copy."""

import fcntl
import os
import subprocess
import tempfile
import threading
import time
from contextlib import contextmanager
from pathlib import Path

# signoff starts every bench as a process of its own, and runs the copies of its planted faults side by
# side, while each bench runs ngspice from a pool of threads, so no single process can count the runs. The
# slots are therefore lock files in the machine's temporary folder, one a core, which every bench process of
# every copy shares.
FOLDER = Path(tempfile.gettempdir()) / f"cupvane-slots-{os.getuid()}"
POLL = 0.1

_held = threading.local()


def cores():
    return len(os.sched_getaffinity(0))


def workers(tasks):
    """Threads for a pool of that many tasks: one a core, and at most one a task."""
    return max(1, min(tasks, cores()))


@contextmanager
def slot(folder=FOLDER, count=None):
    """Hold one free slot, waiting without a time-out until one is free; yields its open file.

    Waiters queue on a door lock, and only the one that holds the door polls the slots. A run never waits
    while it holds a slot, so a nested take is refused rather than left to deadlock. The kernel drops a
    flock when its holder dies, so a killed run frees its slot.
    """
    if getattr(_held, "slot", None) is not None:
        raise RuntimeError("this thread already holds a slot, and waiting for a second could deadlock")
    count = count or cores()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # queue at the door, then poll the slots
    taken = None
    with open(folder / "door", "a") as door:
        fcntl.flock(door, fcntl.LOCK_EX)
        while taken is None:
            for index in range(count):
                handle = open(folder / f"slot{index}", "a")
                try:
                    fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                except BlockingIOError:
                    handle.close()
                    continue
                taken = handle
                break
            else:
                time.sleep(POLL)

    _held.slot = taken
    try:
        yield taken
    finally:
        _held.slot = None
        taken.close()


def run(command, cwd):
    """subprocess.run of one ngspice command inside a slot, its output captured as text.

    The child gets the slot's descriptor too, so the slot stays taken as long as ngspice runs, even if
    this process is killed first.
    """
    with slot() as held:
        return subprocess.run(command, cwd=cwd, capture_output=True, text=True, pass_fds=(held.fileno(),))
