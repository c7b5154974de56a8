import numpy as np
import pytest

from bench import noise
from bench.common import ROOT, BenchError


def test_kick_shifts_recover_known_shifts():
    period = 200e-12
    kicks = noise.kick_plan(period)
    rng = np.random.default_rng(3)
    per_charge = {node: rng.uniform(-2e2, 2e2, noise.KICKS) for node in noise.NODES}
    counters = {node: 0 for node in noise.NODES}
    rising = 0.3e-9 + np.arange(200) * period
    for time, node, charge in kicks:
        value = per_charge[node][counters[node]]
        counters[node] += 1
        rising = np.where(rising > time, rising + value * charge, rising)
    phases, shifts, measured, unsettled = noise.kick_shifts(rising, kicks)
    assert measured == pytest.approx(period, rel=1e-9)
    assert unsettled < 1e-6
    for node in noise.NODES:
        assert shifts[node] == pytest.approx(per_charge[node], rel=1e-6, abs=1e-6)
        assert np.all((phases[node] >= 0) & (phases[node] < 1))
    # a later edge moves the shift with its sign
    assert np.sign(shifts["r0"][0]) == np.sign(per_charge["r0"][0])


def test_kick_plan_spreads_each_node_over_the_cycle():
    kicks = noise.kick_plan(200e-12)
    assert 20 <= len(kicks) <= 50
    for node in noise.NODES:
        phases = np.sort([((t - noise.WARM_UP) / 200e-12) % 1 for t, n, _ in kicks if n == node])
        gaps = np.diff(np.concatenate([phases, [phases[0] + 1]]))
        assert gaps.max() < 0.2
    assert sum(q for *_, q in kicks) == pytest.approx(0.0)


def test_kick_shifts_need_edges_after_the_last_kick():
    kicks = noise.kick_plan(200e-12)
    rising = 0.3e-9 + np.arange(40) * 200e-12
    with pytest.raises(BenchError):
        noise.kick_shifts(rising, kicks)


def test_white_and_flicker_fit():
    frequency = np.logspace(3, 10, 71)
    density = np.sqrt(4e-18 / frequency + 2e-22)
    flicker, white = noise.white_and_flicker(frequency, density)
    assert flicker == pytest.approx(4e-18, rel=0.05)
    assert white == pytest.approx(2e-22, rel=0.05)
    with pytest.raises(BenchError):
        noise.white_and_flicker(frequency[:3], density[:3])


def test_bank_load_ties_plates_to_the_code():
    text = noise.bank_load(ROOT / "netlist" / "finebank.sp", 0b100000000001, 0b010)
    lines = text.splitlines()
    assert lines[0] == ".subckt bankload VREG VSS X" and lines[-1] == ".ends"
    devices = {line.split()[0]: line.split() for line in lines[1:-1]}
    assert len(devices) == 15
    # a high bit drives its plate low
    assert devices["NcapFI11"][1] == "VSS" and devices["NcapFI11"][3] == "VSS"
    assert devices["NcapFI0"][1] == "VSS"
    assert devices["NcapFI10"][1] == "VREG"
    assert devices["NcapFP1"][1] == "VSS" and devices["NcapFP0"][1] == "VREG"
    assert all(fields[2] == "X" and "$" not in " ".join(fields) for fields in devices.values())


def test_bank_load_fails_without_the_bank(tmp_path):
    path = tmp_path / "cells.sp"
    path.write_text(".subckt ring VREG VSS R0 R1 R2\n.ends\n")
    with pytest.raises(BenchError):
        noise.bank_load(path, 0, 0)
