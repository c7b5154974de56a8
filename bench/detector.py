#!/usr/bin/env python3
"""Detector bench: static phase error after trim over threshold mismatch seeds, on transistors."""

import re
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from analysis import detector, edges, waves  # noqa: E402
from bench import slots  # noqa: E402
from bench.common import (REACHED, SUPPLY, BenchError, Corner, bench_cpu, bus, code_sources, cpu_seconds,  # noqa: E402
                          figure, level_source, run_ngspice, supply_state)
from bench.loop import detector_lines, pwl_levels, ref_pwl  # noqa: E402
from model.loop_model import NS_CODE  # noqa: E402

T_REF = 4e-9
SEEDS = range(1, 11)
# Threshold mismatch goes on every device of the detector and of the divider that makes DIV. Bias stays
# nominal, because it is no part of the detector and a bias core started off its operating point takes
# hundreds of nanoseconds to settle.
MISMATCHED = ("pulsegen", "chgsrc", "cdac", "strongarm", "div8to10")

# REF's 20 ps PWL edge crosses VDD/2 halfway
REF_CROSSING = 10e-12
FIRST_REF = 1e-9
CHANGE = 0.9e-9  # codes and modes change this long before a REF edge, after the last cycle's RST
NOMINAL_CODE = 64
LSB_SPAN = 32
TRIALS = (-6e-12, 0.0, 6e-12)
DIRECTIONS = (1, -1, 1)  # NSU after an early decision, NSD after a late one

# The T_mid delay and the window's end are set by slow RC ramps into squaring inverters. At a 20 ps step
# limit the window's end moved by 2 ps from cycle to cycle in CAL mode, against 0.1 ps at 5 ps, so the
# step is held at 5 ps from each REF edge through the charge window by the step guard, and 20 ps elsewhere.
STEP = 20e-12
GRID = 5e-12
GRID_SPAN = (-10e-12, 500e-12)
GATE_EDGE = 1e-12
# chgtol for the StrongARM's latch nodes: 1e-16 where the comparator runs alone at a 10 ps step, 3e-16 in
# the detector runs, whose windows the step guard holds at GRID, as in the loop bench's settling decks.
LATCH_OPTION = ".option chgtol=1e-16"
GUARDED_OPTION = ".option chgtol=3e-16"

# Divider clock at 2.5 GHz through 100 ohm. A tanh of a sine gives edges of about 20 ps with no corner
# points, because every corner of a pulse source is a breakpoint that resets the step of the whole deck
# and made DIV's three edges cost more than the rest of the detector run. CK rests low until CK_START and
# RSTN is released before it starts.
CK_PERIOD = 400e-12
CK_SHARPNESS = 4.0
RELEASE_LEAD = 100e-12

# comparator ramp, one compare a nanosecond
COMPARE_PERIOD = 1e-9
RAMP = (20e-3, 1e-3)  # half span, step a compare
RAMP_RESISTANCE = 10e3

PROBES = ["v(ref)", "v(div)", "v(cal)", "v(dec)", "v(xdet.chg)", "v(xdet.xsource.chgb)", "v(xdet.dvc)", "v(xdet.shr)",
          "v(xdet.cmp)", "v(xdet.rst)",
          "v(xdet.vs1)", "v(xdet.vs2)", "v(xdet.xcomp.vref)"]

PRINT = threading.Lock()


def say(text):
    with PRINT:
        print(text, flush=True)


def model_file(header):
    for line in header.read_text().splitlines():
        match = re.match(r"(?i)^\.include\s+(\S+\.pm)\s*$", line.strip())
        if match:
            return Path(match.group(1))
    raise BenchError(f"no model file included by {header}")


class Seed:
    """One mismatch draw: its netlist and its own run folder."""

    def __init__(self, corner, text, lengths, seed):
        self.seed = seed
        self.name = f"seed{seed}" if seed else "nominal"
        self.corner = corner.moved(self.name)
        if seed:
            text, drawn = detector.with_mismatch(text, MISMATCHED, lengths, seed)
            self.devices = len(drawn)
        else:
            self.devices = 0
        path = self.corner.folder / "cells.spice"
        path.write_text(text)
        self.corner.netlist = path


def grid_source(rising, end):
    """A gate that is high through each charge window, up to end after each REF edge, and the step guard that
    holds the step to GRID while it is high, without breakpoints inside the window."""
    points = [(0.0, 0.0)]
    for time in rising:
        begin = time + GRID_SPAN[0]
        points += [(begin - GATE_EDGE, 0.0), (begin, 1.0), (time + end, 1.0), (time + end + GATE_EDGE, 0.0)]
    text = " ".join(f"{t:.6e} {v:g}" for t, v in points)
    return f"Vgrid grid 0 pwl({text})\nRgrid grid 0 1k\nNguard grid step_guard_model fine={GRID:g}\n"


def divider_lines(vdd, start):
    wave = f"0.5*(1 + tanh({CK_SHARPNESS:g}*sin(2*pi*(time - {start:.6e})/{CK_PERIOD:g} - pi/2)))"
    return f"""Bck ck_src 0 V = time < {start:.6e} ? 0 : {vdd:.4f}*({wave} - {0.5 * (1 - np.tanh(CK_SHARPNESS)):.6f})/{np.tanh(CK_SHARPNESS):.6f}
Rck ck_src ck 100
Vrstn rstn_src 0 pwl(0 0 {start - RELEASE_LEAD:.6e} 0 {start - RELEASE_LEAD + 20e-12:.6e} {vdd:.4f})
Rrstn rstn_src rstn 1k
{level_source('sel1', vdd)}{level_source('sel0', 0.0)}Xdivider vdd 0 ck rstn sel1 sel0 div div8to10
"""


def divider_alone(corner, start, stop, output, probes, steps=("2p", "10p"), option=""):
    """div8to10 alone with pulsegen's DIV inverter as its load, CK starting at start; the record of probes."""
    vdd = corner.vdd
    deck = f"""* Cupvane {output} at {corner.name}
{corner.includes()}{SUPPLY}.ic v(vdd)={vdd:.4f}
{divider_lines(vdd, start)}Nloadp divb div vdd vdd pmos_rvt nfin=8
Nloadn divb div 0 0 nmos_rvt nfin=8
Cdivb divb 0 {{cwire}}
{option}.tran {steps[0]} {stop:.6e} 0 {steps[1]} uic
.control
run
{REACHED}set numdgt=15
wrdata {output}.txt {' '.join(probes)}
.endc
.end
"""
    run_ngspice(deck, corner.folder, output, stop)
    return waves.read_wrdata(corner.folder / f"{output}.txt", probes)


def divider_edges(corner, count):
    """DIV's rising edges after CK starts at 1 ns, from div8to10 alone."""
    vdd = corner.vdd
    start = 1e-9
    stop = start + (count + 0.5) * T_REF + 0.5e-9
    data = divider_alone(corner, start, stop, "divider", ["v(div)"])
    rising = edges.window(edges.crossings(data["time"], data["v(div)"], vdd / 2, "rising"), start)
    if rising.size < count or np.any(np.abs(np.diff(rising[:count]) - T_REF) > 2e-12):
        raise BenchError(f"div8to10 gave no steady DIV at 250 MHz: edges at {np.round(rising * 1e9, 4)} ns")
    return rising[:count] - start


def comparator_ramp(seed, name, center, half, step):
    """Input differences and decisions of the comparator alone as VS2 ramps through its threshold.

    VS2 carries C2 and is driven through 10 kohm, so it holds its kick as in the detector, and both sides
    are read at each compare from the waveform. Returns the inputs, decisions and kicks on VS2.
    """
    corner = seed.corner
    vdd = corner.vdd
    count = int(round(2 * half / step))
    lead = 3  # compares before the ramp, left out
    start = lead * COMPARE_PERIOD
    low, high = vdd / 2 + center - half, vdd / 2 + center + half
    points = [(0.0, low), (start, low), (start + count * COMPARE_PERIOD, high)]
    stop = points[-1][0] + 0.5e-9
    text = " ".join(f"{t:.6e} {v:.6f}" for t, v in points)
    deck = f"""* Cupvane comparator offset at {corner.name}, {seed.name}
{corner.includes()}{SUPPLY}
Xcomp vdd 0 vs2 cmp dec strongarm
Vvs2 vs2_src 0 pwl({text})
Rvs2 vs2_src vs2 {RAMP_RESISTANCE:g}
C2 vs2 0 {{400f*cscale}}
Vcmp cmp_src 0 pulse(0 {vdd:.4f} 0.3n 20p 20p 0.48n {COMPARE_PERIOD:g})
Rcmp cmp_src cmp 200
Cdec dec 0 1f
.ic v(vdd)={vdd:.4f} v(vs2)={low:.6f} v(xcomp.vref)={vdd / 2:.6f}
{LATCH_OPTION}
.tran 2p {stop:.6e} 0 10p uic
.control
run
{REACHED}set numdgt=15
wrdata {name}.txt v(vs2) v(xcomp.vref) v(cmp) v(dec)
.endc
.end
"""
    run_ngspice(deck, corner.folder, name, stop)
    data = waves.read_wrdata(corner.folder / f"{name}.txt", ["v(vs2)", "v(xcomp.vref)", "v(cmp)", "v(dec)"])
    time = data["time"]
    compares = edges.window(edges.crossings(time, data["v(cmp)"], vdd / 2, "rising"), start, stop - 0.4e-9)
    inputs = np.interp(compares - 5e-12, time, data["v(vs2)"] - data["v(xcomp.vref)"])
    decisions = (np.interp(compares + 0.3e-9, time, data["v(dec)"]) > vdd / 2).astype(int)
    reference = np.interp(compares, time, data["v(xcomp.vref)"])
    if np.max(np.abs(reference - vdd / 2)) > 3e-3:
        raise BenchError(f"{seed.name}: the comparator's reference left VDD/2 by "
                         f"{np.max(np.abs(reference - vdd / 2)) * 1e3:.2f} mV in {name}")
    # The kick is VS2's move over a compare and the precharge after it. The source's pull over that time is
    # about the same for both decisions near the threshold, and only their difference is used.
    vs2 = data["v(vs2)"]
    kicks = np.interp(compares + 0.9 * COMPARE_PERIOD, time, vs2) - np.interp(compares - 5e-12, time, vs2)
    return inputs, decisions, kicks


def comparator_offset(seed):
    """Offset of the comparator alone (VS2 less the reference where the decision flips on a rising ramp),
    the ramp's step there, and the mean kick on VS2 after early and after late decisions."""
    try:
        inputs, decisions, kicks = comparator_ramp(seed, "comparator", 0.0, *RAMP)
        offset, gap = detector.comparator_offset(inputs, decisions)
    except ValueError as error:
        raise BenchError(f"{seed.name}: {error}") from None
    near = np.abs(inputs - offset) < 5e-3
    kick = {way: float(np.mean(kicks[near & (decisions == way)])) for way in (0, 1)
            if np.any(near & (decisions == way))}
    if len(kick) != 2:
        raise BenchError(f"{seed.name}: no kick of both decisions within 5 mV of the threshold")
    return offset, gap, kick


def detector_run(seed, state, name, rising, cal, trims, shaping, divider=None, grid_end=GRID_SPAN[1], choice=None):
    """vbbpd on transistors from the supply's operating point: REF edges at rising, CAL, TRIM and the NS
    bits as (time, value) schedules, and DIV from div8to10 started at divider (or held low).

    With choice, TRIM comes from DC sources that the run's own control script sets at pauses (trim_choice).
    """
    corner = seed.corner
    vdd = corner.vdd
    stop = rising[-1] + 2.6e-9
    nsu = [(time, NS_CODE if way > 0 else 0) for time, way in shaping]
    nsd = [(time, NS_CODE if way < 0 else 0) for time, way in shaping]
    body = pwl_levels("cal", cal, vdd).replace("Vcal cal 0", "Vcal cal_src 0") + "Rcal cal_src cal 1k\n"
    if choice is None:
        body += code_sources("trim", 7, trims, vdd)
        control = "run\n"
    else:
        body += "".join(level_source(node, 0.0) for node in bus("trim", 7))
        control = trim_choice(vdd, rising, choice)
    body += code_sources("nsu", 4, nsu, vdd) + code_sources("nsd", 4, nsd, vdd)
    body += ref_pwl(rising, stop, vdd)
    body += divider_lines(vdd, divider) if divider is not None else level_source("div", 0.0)
    probes = PROBES + [f"v({node})" for node in bus("trim", 7)]
    deck = f"""* Cupvane detector {name} at {corner.name}, {seed.name}
{detector_lines(corner, state, body)}{grid_source(rising, grid_end)}{GUARDED_OPTION}
.tran 2p {stop:.6e} 0 {STEP:g} uic
.control
{control}{REACHED}set numdgt=15
wrdata {name}.txt {' '.join(probes)}
.endc
.end
"""
    run_ngspice(deck, corner.folder, name, stop)
    data = waves.read_wrdata(corner.folder / f"{name}.txt", probes)
    rows = cycles(corner, data, rising, name)
    for row in rows:
        bits = [np.interp(row["cmp"], data["time"], data[f"v({node})"]) > vdd / 2 for node in bus("trim", 7)]
        row["code"] = int(sum(int(bit) << (6 - n) for n, bit in enumerate(bits)))
    return rows


def trim_choice(vdd, rising, choice):
    """Control script that sets TRIM before cycles 1 to 6 of a confirm run.

    Cycles 0 and 1 run at choice["guess"]. With choice["fixed"] the code is that one, and otherwise it is
    computed in the run from VS1 in cycle 1, 20 ps before SHR, as in predict. Cycle 2 runs at code, cycles
    3, 4 and 5 at code - 1, code and code + 1 for the search, and the trials from cycle 6 on at code.

    TRIM changes in the middle of the previous cycle's RST (choice["reset"] after its REF edge). Changed
    after RST, the plate drivers' gates kicked the floating ladder nodes, and VS1 after the DAC step then
    depended on the code before (at tt, code 71 read 2.1 mV apart after codes 70 and 72). The search
    discards its first decisions after each change, so that memory is no part of the trim, and cycle 2
    still takes the jump from the guess.
    """
    def set_code(expression):
        lines = [f"let trial = {expression}"]
        for n, node in zip(range(6, -1, -1), bus("trim", 7)):
            lines.append(f"let volts = {vdd:.4f}*(floor(trial/{1 << n}) - 2*floor(trial/{2 << n}))")
            lines.append(f"alter v{node}src dc = $&volts")
        return "\n".join(lines) + "\n"

    def pause(cycle):
        return f"stop when time > {rising[cycle - 1] + choice['reset']:.6e}\n"

    text = set_code(str(choice["guess"])) + pause(2) + "run\n"
    if "fixed" in choice:
        text += f"let code = {choice['fixed']}\n"
    else:
        text += f"""meas tran sharing when v(xdet.shr)={vdd / 2:.4f} rise=1 from={rising[1]:.6e}
let sample = sharing - 20e-12
meas tran level find v(xdet.vs1) at=$&sample
let code = {choice['guess']} + ceil(({choice['threshold']:.6e} - {choice['pedestal']:.6e} - level)/{choice['lsb']:.6e}) - 1
if code < 2
  let code = 2
end
if code > 125
  let code = 125
end
"""
    steps = (0, -1, 0, 1, 0)
    for cycle, step in zip(range(2, 7), steps):
        text += set_code(f"code + {step}") + "delete all\n"
        text += (pause(cycle + 1) if cycle < 6 else "") + "resume\n"
    return text


def cycles(corner, data, rising, name):
    """Per-cycle readings of a detector run, each cycle from its REF edge."""
    vdd = corner.vdd
    time = data["time"]

    def crossings(probe, edge):
        return edges.crossings(time, data[probe], vdd / 2, edge)

    ref = crossings("v(ref)", "rising")
    div = crossings("v(div)", "rising")
    charge_on, charge_off = crossings("v(xdet.chg)", "rising"), crossings("v(xdet.chg)", "falling")
    dvc, sharing, compares = crossings("v(xdet.dvc)", "rising"), crossings("v(xdet.shr)", "rising"), crossings("v(xdet.cmp)", "rising")
    reset_on, reset_off = crossings("v(xdet.rst)", "rising"), crossings("v(xdet.rst)", "falling")
    rows = []
    for index, start in enumerate(rising):
        def one(values, label, after=start):
            inside = edges.window(values, after, start + T_REF - 0.5e-9)
            if inside.size != 1:
                raise BenchError(f"{corner.folder.name} {name}: {inside.size} {label} edges in cycle {index}")
            return float(inside[0])
        row = {"ref": one(ref, "REF")}
        row["on"] = one(charge_on, "CHG rising", row["ref"] - 50e-12)
        row["off"] = one(charge_off, "CHG falling", row["on"])
        row["dvc"], row["shr"], row["cmp"] = one(dvc, "DVC"), one(sharing, "SHR"), one(compares, "CMP")
        # The run may stop before the last cycle's RST ends.
        began, ended = (edges.window(values, row["cmp"], start + T_REF - 0.5e-9) for values in (reset_on, reset_off))
        row["rst"] = (float(began[0]), float(ended[0])) if began.size == 1 and ended.size == 1 else None
        if not row["on"] < row["off"] < row["dvc"] < row["shr"] < row["cmp"]:
            raise BenchError(f"{corner.folder.name} {name}: phases out of order in cycle {index}")
        near = edges.window(div, start - 0.2e-9, start + 0.3e-9)
        row["div"] = float(near[0]) if near.size == 1 else None
        row["cal"] = float(np.interp(row["cmp"], time, data["v(cal)"])) > vdd / 2
        row["a"] = float(np.interp(row["shr"] - 20e-12, time, data["v(xdet.vs2)"]))
        row["s"] = float(np.interp(row["shr"] - 20e-12, time, data["v(xdet.vs1)"]))
        row["held"] = float(np.interp(row["dvc"] - 20e-12, time, data["v(xdet.vs1)"]))
        row["b"] = float(np.interp(row["cmp"] - 20e-12, time, data["v(xdet.vs2)"]))
        row["vref"] = float(np.interp(row["cmp"] - 20e-12, time, data["v(xdet.xcomp.vref)"]))
        row["dec"] = int(np.interp(row["cmp"] + 0.4e-9, time, data["v(dec)"]) > vdd / 2)
        gate = edges.window(crossings("v(xdet.xsource.chgb)", "falling"), row["on"], row["off"])
        if gate.size != 1:
            raise BenchError(f"{corner.folder.name} {name}: the charge switch turned on {gate.size} times in cycle {index}")
        # The pedestal is read in CAL mode only, because a trial's window can be too short for the fit at ff.
        row["pedestal"], row["slope"] = (detector.pedestal(time, data["v(xdet.vs1)"], float(gate[0]), row["off"])
                                         if row["cal"] else (None, None))
        rows.append(row)
    for row, following in zip(rows, rows[1:]):
        row["kick"] = following["a"] - row["b"]
    return rows


def check_run(seed, rows, cal, offset, name):
    """The run is in the state its figures assume: CAL as scheduled, the comparator's reference at VDD/2,
    and every decision taken more than a millivolt from the threshold on the right side."""
    vdd = seed.corner.vdd
    for index, (row, wanted) in enumerate(zip(rows, cal)):
        if row["cal"] != wanted:
            raise BenchError(f"{seed.name} {name}: CAL is {'high' if row['cal'] else 'low'} in cycle {index}")
        if abs(row["vref"] - vdd / 2) > 3e-3:
            raise BenchError(f"{seed.name} {name}: the comparator's reference is {row['vref']:.4f} V in cycle {index}")
        margin = row["b"] - row["vref"] - offset
        if index and abs(margin) > 1e-3 and row["dec"] != int(margin > 0):
            raise BenchError(f"{seed.name} {name}: cycle {index} decided {row['dec']} with VS2 {margin * 1e3:+.2f} mV "
                             f"from the threshold that the comparator alone gave")


def sharing(seed, rows, comparator_kick, alpha=None, limit=4e-3):
    """alpha, q and the kicks after early and late decisions, from the cycles of one run after its first.

    alpha is fitted where it is not given. A seed takes the nominal alpha, which the ideal capacitors set,
    and fits only q, because its few cycles span too little of VS2 - VS1 to fit both. VS2's move from one
    compare to the next sharing is the comparator's kick for the decision taken (from the comparator alone,
    because a run seldom holds both decisions) plus a droop that is the same for both, taken from the run.
    """
    # The first cycles sit far from the code's level, where alpha moves with the junction capacitances, so
    # a seed's q comes from the cycles from its code on, as their median.
    used = rows[1:] if alpha is None else rows[2:]
    before, source, after = (np.array([r[key] for r in used]) for key in ("a", "s", "b"))
    if alpha is None:
        try:
            alpha, q, residual = detector.share_fit(before, source, after)
        except ValueError as error:
            raise BenchError(f"{seed.name}: {error}") from None
    else:
        steps = after - (1 - alpha) * source - alpha * before
        q = float(np.median(steps))
        residual = float(np.max(np.abs(steps - q)))
    if not 0.6 < alpha < 0.95 or residual > limit:
        raise BenchError(f"{seed.name}: charge sharing gives alpha {alpha:.3f} with a residual of "
                         f"{residual * 1e3:.2f} mV")
    droop = [r["kick"] - comparator_kick[r["dec"]] for r in rows if "kick" in r]
    if not droop:
        raise BenchError(f"{seed.name}: no kick measured")
    droop = float(np.mean(droop))
    return {"alpha": alpha, "q": q, "early": droop + comparator_kick[0], "late": droop + comparator_kick[1],
            "droop": droop, "residual": residual}


def nominal_calibration(seed, state):
    """Trim step, charge sharing, pedestal and phases of the nominal detector in CAL mode.

    The step is the mean over codes 32 to 96, because the ladder's steps differ by up to a step at its
    major transitions and the guess in trim_choice reaches over tens of codes. Each code runs twice, and
    the second cycle is read, because TRIM changes here after RST and VS1 keeps part of the code before.
    """
    codes = [NOMINAL_CODE, NOMINAL_CODE, NOMINAL_CODE + LSB_SPAN, NOMINAL_CODE + LSB_SPAN,
             NOMINAL_CODE - LSB_SPAN, NOMINAL_CODE - LSB_SPAN]
    rising = [FIRST_REF + n * T_REF for n in range(len(codes))]
    schedule = [(0.0, codes[0])] + [(time - CHANGE, code) for time, code in zip(rising[1:], codes[1:])]
    rows = detector_run(seed, state, "calibration", rising, [(0.0, 1)], schedule, [(0.0, 0)])
    if [r["code"] for r in rows] != codes:
        raise BenchError(f"the calibration run took the codes {[r['code'] for r in rows]}")
    lsb = (rows[3]["s"] - rows[5]["s"]) / (2 * LSB_SPAN)
    if not lsb > 0:
        raise BenchError(f"the trim step has the wrong sign ({lsb * 1e3:.3f} mV)")
    return rows, lsb


def predict(level, code, lsb, share, threshold):
    """The largest code whose settled VS2 lies below the threshold, from one code's VS1 level."""
    settled = detector.settled(level, share["alpha"], share["q"], share["early"])
    return code + int(np.ceil((threshold - settled) / lsb)) - 1


def seed_run(seed, state, calibration, div_edges):
    """Offset, trim code and lock point of one mismatch seed."""
    vdd = seed.corner.vdd
    offset, gap, comparator_kick = comparator_offset(seed)
    threshold = vdd / 2 + offset
    nominal = calibration["share"]
    early = nominal["droop"] + comparator_kick[0]
    choice = {"guess": calibration["code"], "threshold": threshold, "lsb": calibration["lsb"],
              "reset": calibration["reset"],
              "pedestal": (nominal["q"] + nominal["alpha"] * early) / (1 - nominal["alpha"])}

    positions = []
    for attempt in range(2):
        rows, picked, position, share, levels = confirm(seed, state, choice, offset, threshold, div_edges, calibration,
                                                comparator_kick, attempt)
        code = rows[2]["code"]
        positions.append(position)
        if position == "inside":
            break
        # The sharing model's pedestal moves by a few millivolts from run to run, so two runs can put the
        # crossing on either side of the code where their ranges meet. That code is then taken, and the
        # error range below spans a step on each side of it.
        if attempt and positions[0] != position:
            picked = code + 1 if position == "above" else code - 1
            break
        # The search ends outside the three codes, so the next run takes its code from the nearest end.
        end = 2 if position == "above" else 0
        fixed = code - 1 + end + int(np.ceil((threshold - levels[end]) / calibration["lsb"])) - 1
        choice = {**choice, "guess": min(max(fixed, 2), 125), "fixed": min(max(fixed, 2), 125)}
    else:
        raise BenchError(f"{seed.name}: the trim codes around {code} do not bracket the threshold")

    # The trials ran at code, so the picked code's step from it is added to their levels.
    trials = rows[6:]
    raw = [r["s"] for r in rows[3:6]]
    steps = [raw[1] - raw[0], raw[2] - raw[1]]
    lsb = calibration["lsb"]
    index = picked - code + 1
    code_level = raw[index] if 0 <= index <= 2 else raw[2] + lsb if index > 2 else raw[0] - lsb
    # The step above the last code is not measured, so it is taken as the mean step.
    below = steps[index - 1] if 1 <= index <= 2 else lsb
    above = steps[index] if 0 <= index <= 1 else lsb
    moved = code_level - raw[1]
    mean_kick = 0.5 * (share["early"] + share["late"])
    settled = [detector.settled(r["s"], share["alpha"], share["q"], mean_kick) + moved for r in trials]
    offsets = [r["div"] - r["ref"] for r in trials]
    shift = share["alpha"] / (1 - share["alpha"]) * 0.5 * (share["late"] - share["early"])
    try:
        error, slope, step = detector.lock_point(offsets, settled, DIRECTIONS, threshold)
        low, centre, high = detector.error_range(offsets, [r["s"] + moved for r in trials], DIRECTIONS, code_level,
                                                 max(below, 0.0), max(above, 0.0), shift)
    except ValueError as error:
        raise BenchError(f"{seed.name}: {error}") from None
    window = np.mean([r["off"] - r["on"] for r in rows[3:6]])
    path = np.mean([(r["off"] - r["on"]) - (r["div"] - r["ref"]) - window for r in trials])
    residue = error - centre
    kick = shift / slope
    say(f"{seed.name}: offset {offset * 1e3:+.2f} mV (ramp step {gap * 1e3:.2f}), code {picked}, residue "
        f"{residue * 1e12:+.2f} ps, path {path * 1e12:+.2f} ps, kick term {kick * 1e12:+.2f} ps, NS step "
        f"{-step / 2 * 1e3:.2f} mV, K_SPD {slope * 1e-9:.3f} mV/ps, q {share['q'] * 1e3:+.2f} mV "
        f"(residual {share['residual'] * 1e3:.2f}), trials at "
        + " ".join(f"{o * 1e12:+.2f}" for o in offsets) + f" ps -> lock point {error * 1e12:+.2f} ps, "
        f"{low * 1e12:+.2f} to {high * 1e12:+.2f} ps over the residue (CAL steps {steps[0] * 1e3:.2f} "
        f"{steps[1] * 1e3:.2f} mV)")
    return {"seed": seed.seed, "offset": offset, "code": picked, "residue": residue, "path": path, "kick": kick,
            "error": error, "bound": max(abs(low), abs(high)), "centre": centre, "slope": slope, "ns_step": -step / 2,
            "pedestal": float(np.mean([r["pedestal"] for r in rows[3:6]])), "droop": share["droop"],
            "lsb": 0.5 * (levels[2] - levels[0])}


def confirm(seed, state, choice, offset, threshold, div_edges, calibration, comparator_kick, attempt):
    """Two CAL cycles at the guessed code, CAL cycles at code, code - 1, code and code + 1, then the three
    time-error trials in normal mode at code, all in one run that picks code itself (trim_choice).

    DIV comes from div8to10, started so that its first edge meets the first trial.
    """
    cal_rising = [FIRST_REF + n * T_REF for n in range(6)]
    # DIV's first edge after the release comes a period ahead of the trials, because at tt it left the
    # window 0.9 ps shorter against the time error than the edges after it.
    start = cal_rising[-1] + T_REF + REF_CROSSING - div_edges[1]
    div = [edge + start for edge in div_edges[1:]]
    trial_rising = [edge - error - REF_CROSSING for edge, error in zip(div, TRIALS)]
    rising = cal_rising + trial_rising
    # The logic updates the NS bits on CLKREF, which follows REF, so they change at the trial's REF edge.
    shaping = [(0.0, 0)] + [(rising[6 + n], way) for n, way in enumerate(DIRECTIONS)]
    cal = [(0.0, 1), (rising[6] - CHANGE, 0)]
    name = f"confirm{attempt}"
    rows = detector_run(seed, state, name, rising, cal, None, shaping, start, calibration["grid"], choice)
    check_run(seed, rows, [True] * 6 + [False] * 3, offset, name)
    if any(r["div"] is None for r in rows[6:]):
        raise BenchError(f"{seed.name} {name}: no DIV edge next to a trial's REF edge")
    code = rows[2]["code"]
    codes = [r["code"] for r in rows]
    if codes[:2] != [choice["guess"]] * 2 or codes[2:] != [code, code - 1, code, code + 1] + [code] * 3:
        raise BenchError(f"{seed.name} {name}: the run took the codes {codes}")
    # A seed's cycles cross the same junction capacitances as the nominal run, so its fit takes the same
    # 4 mV bound (2.03 mV was seen at ff_m40c). The error range in the figure does not rest on the fit.
    share = sharing(seed, rows, comparator_kick, calibration["share"]["alpha"], limit=4e-3)
    levels = [detector.settled(r["s"], share["alpha"], share["q"], share["early"]) for r in rows[3:6]]
    try:
        picked, position = detector.trim_pick([code - 1, code, code + 1], levels, threshold, calibration["lsb"])
    except ValueError as error:
        raise BenchError(f"{seed.name}: {error}") from None
    say(f"{seed.name} {name}: settled VS2 at codes {code - 1}..{code + 1} from the threshold "
        + " ".join(f"{(level - threshold) * 1e3:+.2f}" for level in levels) + f" mV: {position}")
    return rows, picked, position, share, levels


def main():
    sys.stdout.reconfigure(line_buffering=True)
    corner = Corner()
    vdd = corner.vdd
    text = corner.netlist.read_text()
    try:
        lengths = detector.model_lengths(model_file(corner.header).read_text())
    except (OSError, ValueError) as error:
        raise BenchError(f"no device lengths: {error}") from None
    say(f"mismatch: delvtrand of sigma {detector.SIGMA_VT * 1e3:g} mV / sqrt(nfin m l / 20 nm) on every device "
        f"of {', '.join(MISMATCHED)}, seeds {SEEDS.start} to {SEEDS.stop - 1}")

    # supply operating point for bias, ladder and regulator
    state = supply_state(corner, corner.folder, "supply_op", 8, 0.486 / 3.7e-3)

    nominal = Seed(corner, text, lengths, 0)
    div_edges = divider_edges(nominal.corner, 4)
    offset, _, comparator_kick = comparator_offset(nominal)
    rows, lsb = nominal_calibration(nominal, state)
    # The nominal run spans 0.2 V of VS1, over which alpha moves with the junction capacitances (2.7 mV of
    # residual at ff_m40c), so its fit is looser. It serves only the guess and the seeds' alpha, and the
    # figure's error range does not rest on either.
    share = sharing(nominal, rows, comparator_kick, limit=4e-3)
    check_run(nominal, rows, [True] * len(rows), offset, "calibration")
    code = predict(rows[1]["s"], NOMINAL_CODE, lsb, share, vdd / 2 + offset)
    # The grid runs to 50 ps past the longest nominal window, which leaves room for the +6 ps trial.
    grid_end = max(r["off"] - r["ref"] for r in rows[1:]) + 50e-12
    resets = [r for r in rows[1:] if r["rst"] is not None]
    if not resets:
        raise BenchError("no whole RST pulse in the calibration run")
    reset = float(np.mean([0.5 * (r["rst"][0] + r["rst"][1]) - r["ref"] for r in resets])) + REF_CROSSING
    calibration = {"lsb": lsb, "share": share, "code": min(max(code, 2), 125), "grid": grid_end, "reset": reset}
    say(f"nominal: RST from {np.mean([r['rst'][0] - r['ref'] for r in resets]) * 1e9:.3f} to "
        f"{np.mean([r['rst'][1] - r['ref'] for r in resets]) * 1e9:.3f} ns after REF; TRIM changes at {reset * 1e9:.3f} ns")
    pedestal = rows[1]["pedestal"]
    say(f"nominal: trim step {lsb * 1e3:.3f} mV, alpha {share['alpha']:.3f}, q {share['q'] * 1e3:+.2f} mV, "
        f"offset {offset * 1e3:+.2f} mV, code {code}, CAL window {(rows[1]['off'] - rows[1]['on']) * 1e12:.2f} ps, "
        f"pedestal {pedestal * 1e3:.1f} mV, early ramp {rows[1]['slope'] * 1e-9:.3f} mV/ps, kicks "
        f"{comparator_kick[0] * 1e3:+.3f} (early) {comparator_kick[1] * 1e3:+.3f} (late) mV, droop {share['droop'] * 1e3:+.3f} mV")

    seeds = [Seed(corner, text, lengths, number) for number in SEEDS]
    with ThreadPoolExecutor(slots.workers(len(seeds))) as pool:
        futures = [pool.submit(seed_run, seed, state, calibration, div_edges) for seed in seeds]
    results = []
    for future in futures:
        results.append(future.result())  # a failed seed fails the bench

    # The figure takes the larger of the statistic of the model's lock points and the worst seed's range.
    errors = [r["error"] for r in results]
    total, worst, spread = detector.static_error(errors)
    bound = max(r["bound"] for r in results)
    figure("static_error_ps", max(total, bound) * 1e12)
    figure("worst_range_ps", bound * 1e12)
    figure("worst_seed_ps", worst * 1e12)
    figure("mean_3sigma_ps", spread * 1e12)
    figure("mean_error_ps", float(np.mean(errors)) * 1e12)
    figure("sigma_error_ps", float(np.std(errors, ddof=1)) * 1e12)
    figure("residue_max_ps", max(abs(r["residue"]) for r in results) * 1e12)
    figure("div_path_ps", float(np.mean([r["path"] for r in results])) * 1e12)
    figure("path_sigma_ps", float(np.std([r["path"] for r in results], ddof=1)) * 1e12)
    figure("kick_term_ps", float(np.mean([r["kick"] for r in results])) * 1e12)
    figure("kick_term_max_ps", max(abs(r["kick"]) for r in results) * 1e12)
    figure("droop_mv", float(np.mean([r["droop"] for r in results])) * 1e3)
    figure("trim_lsb_seeds_mv", float(np.mean([r["lsb"] for r in results])) * 1e3)
    figure("offset_sigma_mv", float(np.std([r["offset"] for r in results], ddof=1)) * 1e3)
    figure("k_spd_mv_ps", float(np.mean([r["slope"] for r in results])) * 1e-9)
    figure("ns_step_mv", float(np.mean([r["ns_step"] for r in results])) * 1e3)
    figure("trim_lsb_mv", lsb * 1e3)
    figure("trim_code_min", min(r["code"] for r in results))
    figure("trim_code_max", max(r["code"] for r in results))
    figure("pedestal_mv", pedestal * 1e3)
    figure("pedestal_codes", pedestal / lsb)
    figure("pedestal_seeds_mv", float(np.mean([r["pedestal"] for r in results])) * 1e3)
    figure("seeds", len(results))
    figure("detector_cpu_min", cpu_seconds() / 60)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as error:
        print(f"detector bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        bench_cpu()
