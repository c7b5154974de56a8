"""The step comparison passes a loop model that only locks elsewhere and fails one with tau_fb off by 2.

The loop model with the tt presets stands in for the settling run. Each other run is the same model with
one change, started at its own lock point, and is compared with it over the loop bench's steps.
"""
import json
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from analysis.step import BASE_CYCLES, step_mismatch
from bench import loop

CASE = Path(__file__).parent / "cases" / "step_presets_tt.json"
LIMIT = 20.0
SHIFT = 6.0  # ps


def changed(params, name):
    """tau_fb is V_fb over K_SPD, and SHIFT moves the lock point by that many picoseconds."""
    if name == "shift":
        return dict(params, offset=params["offset"] + SHIFT * params["k_spd"])
    if name == "tau_fb_x2":
        return dict(params, v_fb=params["v_fb"] * 2)
    if name == "tau_fb_half":
        return dict(params, v_fb=params["v_fb"] / 2)
    raise ValueError(name)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    found = json.loads(CASE.read_text())
    params = loop.model_parameters(SimpleNamespace(vdd=0.7), found, found, found["threshold"])
    folder = tmp_path_factory.mktemp("step")
    return {name: loop.model_step_run(folder / name, params if name == "right" else changed(params, name),
                                      found, found)
            for name in ("right", "shift", "tau_fb_x2", "tau_fb_half")}


def share(runs, name):
    worst, shares = step_mismatch(runs["right"]["cycle"], runs["right"]["te"], runs[name]["te"],
                                  loop.compared_steps())
    print(f"{name}: {worst:.1f}% ({', '.join(f'{value:.1f}%' for value in shares)})")
    return worst


def test_model_dithers_about_its_lock_point_before_the_step(runs):
    for name in ("right", "shift"):
        run = runs[name]
        base = run["te"][(run["cycle"] < 0) & (run["cycle"] >= -BASE_CYCLES)]
        halves = np.split(base, 2)
        assert abs(np.mean(base) - run["start"]) < 1e-12
        assert abs(np.mean(halves[1]) - np.mean(halves[0])) < 0.3e-12
        assert np.ptp(base) < 3e-12  # a few of the 1x gear's proportional steps (0.8 ps a cycle at tt)


def test_lock_point_shift_alone_agrees(runs):
    assert runs["shift"]["start"] - runs["right"]["start"] == pytest.approx(SHIFT * 1e-12, rel=1e-6)
    assert share(runs, "shift") < 2.0


@pytest.mark.parametrize("name", ["tau_fb_x2", "tau_fb_half"])
def test_feedback_time_constant_off_by_two_fails_the_row(runs, name):
    assert share(runs, name) > LIMIT
