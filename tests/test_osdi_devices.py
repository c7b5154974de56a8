"""The two small devices of the command decks, each in ngspice against what it stands for.

model/node_hold.va must draw what the B source V(hold) * (V(n) - v0) drew, and model/step_guard.va must hold
the step to its fine value while its gate is high and leave it alone while the gate is low.
"""

import subprocess

import numpy as np
import pytest

from analysis import waves
from bench.common import GUARD_OSDI, HOLD_OSDI

HOLD_DECK = """* node held at 0.3 V for 50 ps, then let go into an RC towards 0.7 V
Vsupply vdd 0 0.7
R1 vdd n 10k
C1 n 0 2f
Vhold hold 0 pwl(0 100 50p 100 55p 0)
{hold}
.model node_hold_model node_hold
.ic v(n)=0.3
.tran 0.1p 200p 0 1p uic
.control
pre_osdi {osdi}
run
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata {output} v(n)
.endc
.end
"""

GUARD_DECK = """* an RC ramp, its step held to 2 ps while the gate is high from 1 to 2 ns
Vin in 0 pwl(0 0 0.1n 0.7)
R1 in out 10k
C1 out 0 100f
Vgate gate 0 pwl(0 0 0.999n 0 1n 1 2n 1 2.001n 0)
Nguard gate guard fine=2p
.model guard step_guard
.tran 1p 3n 0 100p
.control
pre_osdi {osdi}
run
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata {output} v(out) v(gate)
.endc
.end
"""


def run(folder, name, deck, osdi, probes):
    if not osdi.is_file():
        raise AssertionError(f"{osdi} is missing: run make osdi")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    path = folder / f"{name}.sp"
    output = folder / f"{name}.txt"
    path.write_text(deck.format(osdi=osdi, output=output))
    subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, check=True)
    return waves.read_wrdata(output, probes)


def test_node_hold_draws_what_the_b_source_drew(tmp_path):
    device = run(tmp_path, "device", HOLD_DECK.replace("{hold}", "Nhold n hold node_hold_model v0=0.3"),
                 HOLD_OSDI, ["v(n)"])
    source = run(tmp_path, "source", HOLD_DECK.replace("{hold}", "Bhold n 0 I = v(hold)*(v(n) - 0.3)"),
                 HOLD_OSDI, ["v(n)"])
    times = np.linspace(0, 200e-12, 41)
    held = np.interp(times, device["time"], device["v(n)"])
    np.testing.assert_allclose(held, np.interp(times, source["time"], source["v(n)"]), atol=1e-6)
    # held at 0.3 V, then rising towards 0.7 V with 20 ps
    assert held[times <= 50e-12] == pytest.approx(0.3, abs=1e-4)
    assert 0.6 < held[-1] < 0.7


def test_step_guard_bounds_the_step_only_while_its_gate_is_high(tmp_path):
    data = run(tmp_path, "guard", GUARD_DECK, GUARD_OSDI, ["v(out)", "v(gate)"])
    time = data["time"]
    steps = np.diff(time)
    inside = (time[:-1] >= 1.01e-9) & (time[1:] <= 1.99e-9)
    outside = (time[:-1] >= 2.1e-9)
    assert np.max(steps[inside]) <= 2e-12 * (1 + 1e-6)
    assert np.max(steps[outside]) > 20e-12
