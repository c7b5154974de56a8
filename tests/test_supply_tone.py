import re

import pytest

from bench import supply


class Corner:
    name = "tt_25c"
    temp = 25.0
    vdd = 0.7

    def includes(self):
        return ".include header.spice\n"


STATE = {"vreg": 0.475, "vdd": 0.7, "vref": 0.47}
FOUND = {"band": 8, "fi": 1555, "vref": 0.47, "current": 3.7e-3}
TONE = "sin({vdd} 0.01 5e+07)"


def deck(case):
    return supply.tone_deck(Corner(), FOUND, STATE, {"r0": 0.1, "clk_out": 0.0}, case)[1]


def source(text, name):
    return next(line for line in text.splitlines() if line.startswith(name + " "))


@pytest.mark.parametrize("case, core, buffer", [("quiet", False, None), ("all", True, None),
                                                 ("ring", True, False), ("buffer", False, True)])
def test_tone_on_the_case_supplies(case, core, buffer):
    text = deck(case)
    assert (TONE in source(text, "Vsupply")) == core
    if buffer is None:
        assert "vdd_buffer" not in text
        assert source(text, "Xbuffer").startswith("Xbuffer vdd 0 ")
    else:
        assert (TONE in source(text, "Vbuffer")) == buffer
        assert source(text, "Xbuffer").startswith("Xbuffer vdd_buffer 0 ")
        assert source(text, "Ndivp") == "Ndivp div_in clk_div vdd_buffer vdd_buffer pmos_rvt nfin=8"
        assert re.search(r"^wrdata \S+ v\(clk_out\) v\(vreg\) v\(vdd\) v\(vdd_buffer\)$", text, re.M)
    assert text.count("sin(") == (core or bool(buffer))


def test_runs_differ_only_in_their_supplies():
    quiet = deck("quiet")
    assert deck("all").replace(" " + TONE, "").replace("tone.txt", "tone_quiet.txt").replace("(all)", "(quiet)") \
        == quiet
    assert " uic" not in re.search(r"^\.tran .*$", quiet, re.M).group(0)
