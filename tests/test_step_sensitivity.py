"""The step comparison rejects a loop model whose detector gain or feedback step is off by 2.

The loop model with the tt presets stands in for the settling run, and copies of its parameters with
K_SPD or V_fb doubled or halved are compared with it over the loop bench's steps.
"""
import json
from pathlib import Path
from types import SimpleNamespace

import pytest

from analysis.step import step_mismatch
from bench import loop

CASE = Path(__file__).parent / "cases" / "step_presets_tt.json"
LIMIT = 20.0


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    found = json.loads(CASE.read_text())
    corner = SimpleNamespace(vdd=0.7)
    params = loop.model_parameters(corner, found, found)
    folder = tmp_path_factory.mktemp("step")
    right = loop.model_step_run(folder / "right", params, found, found)
    wrong = {}
    for name, key, factor in (("k_spd_x2", "k_spd", 2.0), ("k_spd_half", "k_spd", 0.5),
                              ("v_fb_x2", "v_fb", 2.0), ("v_fb_half", "v_fb", 0.5)):
        wrong[name] = loop.model_step_run(folder / name, dict(params, **{key: params[key] * factor}), found, found)
    return right, wrong


def test_right_model_agrees_with_itself(runs):
    right, _ = runs
    assert step_mismatch(right["cycle"], right["te"], right["te"], loop.compared_steps())[0] == 0.0


@pytest.mark.parametrize("name", ["k_spd_x2", "k_spd_half", "v_fb_x2", "v_fb_half"])
def test_gain_off_by_two_fails_the_row(runs, name):
    right, wrong = runs
    worst, shares = step_mismatch(right["cycle"], right["te"], wrong[name]["te"], loop.compared_steps())
    print(f"{name}: {worst:.1f}% ({', '.join(f'{share:.1f}%' for share in shares)})")
    assert worst > LIMIT
