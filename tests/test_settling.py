import os
import subprocess

import numpy as np
import pytest

from analysis import waves
from bench.common import BenchError
from bench.loop import DCO_OSDI, F_REF, cpu_seconds, div_edges

DECK = """* dco at a {step}p maximum step
.model dcomod dco n=20 f_ref=250e6 vdd=0.7 phase=0.1
Vfreq freq 0 pwl(0 5.0 100n 5.0 100.02n 5.001 250n 5.001 250.02n 4.998)
Ndco freq div dcomod
Cload div 0 2f
.tran 1p 400n 0 {step}p uic
.control
pre_osdi {osdi}
run
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata {output} v(div) v(ndco#dev)
.endc
.end
"""


def test_edges_fall_where_the_phase_is_whole():
    time = np.linspace(0, 40e-9, 4001)
    deviation = 0.25 * time / 40e-9  # a quarter cycle slip over ten cycles: DIV runs fast
    edges = div_edges(time, deviation, 0.5)
    cycles = F_REF * edges + 0.25 * edges / 40e-9 + 0.5
    np.testing.assert_allclose(cycles, np.round(cycles), atol=1e-9)
    assert edges[0] == pytest.approx(0.5 / (F_REF + 0.25 / 40e-9), rel=1e-6)
    assert np.mean(np.diff(edges)) < 1 / F_REF


def test_edges_refuse_a_phase_that_runs_back():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(BenchError):
        div_edges(time, -3 * F_REF * time, 0.0)


def test_cpu_time_from_the_proc_record(tmp_path):
    ticks = os.sysconf("SC_CLK_TCK")
    record = f"4242 (ngspice) R 4200 1 1 0 -1 4194304 10 0 0 0 {300 * ticks} {60 * ticks} 0 0 20 0 1 0 5 0 0"
    (tmp_path / "lock.stat").write_text(record)
    assert cpu_seconds(tmp_path, "lock") == pytest.approx(360.0)


def test_cpu_time_missing_or_garbled_fails(tmp_path):
    with pytest.raises(BenchError):
        cpu_seconds(tmp_path, "lock")
    (tmp_path / "lock.stat").write_text("4242 (ngspice) R")
    with pytest.raises(BenchError):
        cpu_seconds(tmp_path, "lock")


def run_dco(folder, step):
    if not DCO_OSDI.is_file():
        raise AssertionError(f"{DCO_OSDI} is missing: run make osdi")
    output = folder / f"dco{step}.txt"
    deck = folder / f"dco{step}.sp"
    deck.write_text(DECK.format(step=step, osdi=DCO_OSDI, output=output))
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, check=True)
    data = waves.read_wrdata(output, ["v(div)", "v(ndco#dev)"])
    return div_edges(data["time"], data["v(ndco#dev)"], 0.1)


def test_div_period_follows_the_input_at_every_step(tmp_path):
    runs = {step: run_dco(tmp_path, step) for step in (5, 10, 20)}
    for step, edges in runs.items():
        for start, stop, frequency in ((10e-9, 100e-9, 5.0e9), (110e-9, 250e-9, 5.001e9), (260e-9, 390e-9, 4.998e9)):
            inside = edges[(edges > start) & (edges < stop)]
            period = (inside[-1] - inside[0]) / (inside.size - 1)
            assert period * frequency / 20 == pytest.approx(1.0, abs=1e-6), (step, frequency)
    for step in (10, 20):
        assert runs[step].size == runs[5].size
        np.testing.assert_allclose(runs[step], runs[5], rtol=0, atol=1e-15)
