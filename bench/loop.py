#!/usr/bin/env python3
"""Loop bench: presets, settling run and transistor run of the closed loop at N = 20."""

import functools
import json
import math
import os
import re
import resource
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from analysis import edges, lock, power, step, waves  # noqa: E402
from bench.common import (OSCILLATOR, REACHED, ROOT, SUPPLY, BenchError, Corner, RingMeter, bench_cpu, bus,  # noqa: E402
                          code_bits, code_sources, figure, initial, level_source, perturbation, run_ngspice,
                          supply_state)
from bench import slots  # noqa: E402
from bench.transistor import (HOLD, detector_alone, gear_slew, report, sampled_levels, start_lines,  # noqa: E402
                              transistor_run)
from model import loop_model  # noqa: E402

N = 20
F_REF = 250e6
T_REF = 1.0 / F_REF
TARGET = N * F_REF
FI_MID = 2048

# lock run, in reference cycles
# Acquisition from START_ERROR winds the integrator up by several FI codes, which unwind with a time constant
# of about 50 cycles in the fast gear, so the fast gear runs on to cycle 130 as the logic's lock qualification
# would keep it. The 1x gear then takes the fast gear's residue of a picosecond or two back to its own lock
# point at 0.25 ps a cycle, behind an integrator that moves 3/64 of an FI code a decision. With the window 8
# cycles after the gear change the time error still crept by 1.22 ps over it at tt and FI moved 0.44 codes
# (transistor detector), and the loop model at the three corners' presets gave 0.4 to 0.7 ps and 0.3 to 0.44
# codes there, against 0.1 to 0.55 ps and 0.06 codes with the window 48 cycles after it.
ACQUIRE = 130
LOCK_CYCLES = ACQUIRE + 48 + 64
START_ERROR = 60e-12
# A settled window has 40 to 60% of its decisions late, FI's means over its first and last QUARTER cycles
# within FI_MOVE codes, and the time error's means over them within SETTLED.
LATE_SHARE = (0.40, 0.60)
QUARTER = 16
FI_MOVE = 0.5
SETTLED = 1e-12

# step run, in reference cycles, started near its own lock point
# A 20 ps step is slew-limited and tests the detector's gains only in its last 2 ps, where a gain twice too
# large or small moves the response by about a tenth of the step. So 4 ps steps go first. A single 4 ps step
# lands on the 1x gear's two-cycle dither (about 0.25 ps a cycle) at whatever phase the run is in, so there
# are six of alternating sign, and their mean response is read in pairs of cycles. Segment and window
# lengths follow the gear's slew (step_schedule).
# The threshold run's lock point lies up to about a picosecond from the settling deck's own, so the run
# settles for PRELUDE cycles in the 1x gear before its base cycles.
PRELUDE = 6

# REF's 20 ps PWL edge crosses VDD/2 halfway, so its edges are placed this much ahead of where te counts them.
REF_CROSSING = 10e-12
DETECTOR_STEP = 20e-12
# The StrongARM's latch nodes hold far less charge than ngspice's default chgtol (1e-14 C), so the step
# control never sees their regeneration. At ff -40 C that stopped the detector runs, so the decks without a
# window step (the trim run and the divider's edge) keep 1e-16. The decks whose windows the step guard holds
# at WINDOW_STEP (the settling runs and the open-loop gain, threshold and replay runs) take 3e-16. On 40
# cycles of the step run at tt, against the same run at a 2 ps step throughout, the guard with 3e-16 moved VS2
# at the compares by at most 0.046 mV and VS1 before SHR by at most 0.20 mV up to the first flipped decision,
# which was taken 23 uV from the threshold, with 59% of the Newton iterations of 4 ps breakpoints with 1e-16
# (97,044 against 165,362; the breakpoint deck read 0.020 and 0.077 mV). Any change of the step sequence flips
# decisions taken within some tens of microvolts: a maximum step of 19.9 or 20.1 ps instead of 20 ps moved VS2
# by up to 0.055 mV at tt and 0.12 mV at ff over 41 cycles. The criterion is the one for the window step, 1 mV
# on VS1 against a 2 ps run.
LATCH_OPTION = ".option chgtol=1e-16"
GUARDED_OPTION = ".option chgtol=3e-16"
# ngspice drops the truncation error's tolerance (trtol) from 7 to 1 in any deck with an XSPICE device, so the
# settling runs, which hold the logic through d_cosim, take most of their points where the step guard has
# already set a fine step. At trtol 3 the step deck made 26% fewer iterations over 41 cycles at tt (31% at
# ff, 22% at ss), and VS1 before SHR stayed within 0.39, 0.81 and 0.14 mV of a run with the guard at 2 ps
# (the baseline: 0.24, 0.28 and 0.21 mV). Decisions taken within about 0.2 mV of the threshold differ, as
# with any change of the step sequence.
SETTLING_SETTINGS = "set xtrtol=3\n"
DCO_OSDI = ROOT / "build" / "osdi" / "dco.osdi"

RING_STEP = 4e-12
HEADROOM = 55e-12  # the charge source's linear range beyond zero time error

# The settling decks hold their step to WINDOW_STEP by the step guard from WINDOW_BEFORE ahead of REF's PWL
# edge to WINDOW_AFTER past the charge window's end, and over the DAC step, and keep DETECTOR_STEP for the
# rest of the cycle.
WINDOW_STEP = 4e-12
WINDOW_BEFORE = 20e-12
WINDOW_AFTER = 100e-12  # for time errors up to 100 ps
GATE_EDGE = 1e-12
# dco.va's SA4 edge takes 2 atanh(0.6) / (2 pi) = 0.2206 of width / F_REF from 80 to 20%.
DCO_EDGE_SHARE = 2 * np.arctanh(0.6) / (2 * np.pi)
STAGE_SPREAD = 2e-12


def presets(corner):
    """Band and FI near 5.0 GHz, measured by short open-loop runs, and the fine gains around them."""
    meter = RingMeter(corner, "preset")
    seen = {}

    def at(band, fine, proportional):
        key = (band, fine, proportional)
        if key not in seen:
            seen[key] = meter.measure(band, fine, proportional)
            row = seen[key]
            print(f"preset run: band {band} FI {fine} FP {proportional} -> {row['f'] / 1e9:.5f} GHz")
        return seen[key]

    # The 1x gear's codes alternate about 4.5 in lock, and FP rests at 4, half an FP step below their mean.
    band = 7
    for _ in range(16):
        frequency = at(band, FI_MID, 4)["f"]
        step = 1 if frequency < TARGET else -1
        if not 0 <= band + step <= 15:
            break
        neighbour = at(band + step, FI_MID, 4)["f"]
        if (neighbour - TARGET) * (frequency - TARGET) <= 0:
            if abs(neighbour - TARGET) < abs(frequency - TARGET):
                band += step
            break
        band += step
    # FI's gain from two runs, FP's from two runs on a fixed VREG, and the preset from a line through every
    # FP = 4 run of the band, so that each run's reading error of about 1 MHz is averaged.
    middle = at(band, FI_MID, 4)["f"]
    other = FI_MID + (1024 if middle < TARGET else -1024)
    k_fi = (at(band, other, 4)["f"] - middle) / (other - FI_MID)
    if k_fi <= 0:
        raise BenchError(f"fine bank gain has the wrong sign: {k_fi:g} Hz a code")
    k_fp = proportional_gain(corner, band, FI_MID, at(band, FI_MID, 4)["vreg"])
    if k_fp <= 0:
        raise BenchError(f"proportional gain has the wrong sign: {k_fp:g} Hz a code")
    k_vreg = supply_gain(corner, band, FI_MID, at(band, FI_MID, 4)["vreg"])
    if k_vreg <= 0:
        raise BenchError(f"the ring slows as VREG rises: {k_vreg:g} Hz a volt")
    goal = TARGET - 0.5 * k_fp
    fine = int(round(FI_MID + (goal - middle) / k_fi))
    for _ in range(2):
        if not 0 <= fine <= 4095:
            raise BenchError(f"5.0 GHz lies outside band {band}'s fine range (FI would be {fine})")
        at(band, fine, 4)
        points = np.array([(code, row["f"]) for (b, code, fp), row in seen.items() if b == band and fp == 4])
        slope, intercept = np.polyfit(points[:, 0], points[:, 1], 1)
        fine = int(round((goal - intercept) / slope))
    f_4 = float(intercept + slope * fine)
    error = f_4 + 0.5 * k_fp - TARGET
    row = seen[(band, FI_MID, 4)]
    if abs(error) > 5e6:
        raise BenchError(f"no preset within 5 MHz of 5.0 GHz (band {band}, FI {fine}, {error / 1e6:+.2f} MHz)")
    return {"band": band, "fi": fine, "f_4": f_4, "k_fi": slope, "k_fp": k_fp, "k_vreg": k_vreg, "error": error,
            "current": row["current"], "vref": row["vref"], "runs": meter.count, "ring_state": meter.states[band]}


def ring_steps(corner, band, fine, vreg, runs):
    """Frequency steps of the ring on a fixed VREG, each from one run that changes VREG and FP halfway.

    runs holds (name, VREG before and after, FP before and after) of every run. The ring's own start still
    drifts by about a megahertz a nanosecond, so runs come in pairs that step the same way up and down, and
    the drift cancels in the difference of the two steps.
    """
    half, stop = 5e-9, 10e-9
    vdd = corner.vdd
    steps = []
    for name, (first_vreg, second_vreg), (first, second) in runs:
        deck = f"""* Cupvane ring step at {corner.name}, {corner.temp:g} C, band {band} FI {fine}, VREG {vreg:.4f} V
{corner.includes()}
Vdd vdd 0 {vdd:.4f}
Vreg vreg_ring 0 pwl(0 {first_vreg:.6g} {half:.6e} {first_vreg:.6g} {half + 20e-12:.6e} {second_vreg:.6g})
{code_sources("fi", 12, [(0.0, fine)], vdd)}{code_sources("fp", 3, [(0.0, first), (half, second)], vdd)}
{OSCILLATOR}.ic v(r0)=0 v(r1)={first_vreg:.6g} v(r2)=0
.tran {RING_STEP:g} {stop:.6e} 0 {RING_STEP:g} uic
.control
run
{REACHED}set numdgt=15
wrdata {name}.txt v(clk_out)
.endc
.end
"""
        run_ngspice(deck, corner.folder, name, stop)
        data = waves.read_wrdata(corner.folder / f"{name}.txt", ["v(clk_out)"])
        rising = edges.crossings(data["time"], data["v(clk_out)"], vdd / 2, "rising")
        before = edges.window(rising, 1.5e-9, half)
        after = edges.window(rising, half + 1e-9, stop)
        if before.size < 5 or after.size < 5:
            raise BenchError(f"{name}: the ring does not run on a fixed VREG of {vreg:.4f} V")
        steps.append(1.0 / edges.mean_period(after) - 1.0 / edges.mean_period(before))
    return steps


def proportional_gain(corner, band, fine, vreg):
    """FP's gain in Hz a code, from two runs of the ring on a fixed VREG.

    A step of 7 FP codes moves the ring by a few megahertz, while the regulator's settling tail moves it
    by tens of megahertz within a 10 ns run, so VREG is held at the operating point that the preset runs
    read for this band. One run steps FP from 0 to 7 and the other from 7 to 0.
    """
    up, down = ring_steps(corner, band, fine, vreg, [("fp_gain_up", (vreg, vreg), (0, 7)),
                                                     ("fp_gain_down", (vreg, vreg), (7, 0))])
    gain = (up - down) / 14
    print(f"FP gain runs: band {band} FI {fine} VREG {vreg:.4f} V: steps {up / 1e6:+.3f} and "
          f"{down / 1e6:+.3f} MHz -> {gain / 1e6:.4f} MHz a code")
    return gain


# VREG's step for K_VREG, either way about the operating point
VREG_STEP = 1e-3


def supply_gain(corner, band, fine, vreg):
    """K_VREG in Hz a volt at FP 4, from two runs of the ring that step a fixed VREG up and down."""
    low, high = vreg - VREG_STEP / 2, vreg + VREG_STEP / 2
    up, down = ring_steps(corner, band, fine, vreg, [("vreg_gain_up", (low, high), (4, 4)),
                                                     ("vreg_gain_down", (high, low), (4, 4))])
    gain = (up - down) / (2 * VREG_STEP)
    print(f"VREG gain runs: band {band} FI {fine} VREG {vreg:.4f} V: steps {up / 1e6:+.3f} and "
          f"{down / 1e6:+.3f} MHz -> {gain / 1e9:.3f} GHz/V")
    return gain


def ref_pwl(rising, stop, vdd, edge=20e-12):
    """REF as a PWL source: 50% duty, real edges, through 50 ohm."""
    points = [(0.0, 0.0)]
    for time in rising:
        if time + edge > stop:
            break
        points += [(time, 0.0), (time + edge, vdd)]
        if time + T_REF / 2 + edge <= stop:
            points += [(time + T_REF / 2, vdd), (time + T_REF / 2 + edge, 0.0)]
    text = " ".join(f"{t:.9e} {v:.4f}" for t, v in points)
    return f"Vref ref_src 0 pwl({text})\nRref ref_src ref 50\n"


def pwl_levels(name, changes, vdd):
    """A control level that switches at the given times."""
    points = []
    for time, level in changes:
        value = vdd if level else 0.0
        if points:
            points.append((time, points[-1][1]))
            points.append((time + 20e-12, value))
        else:
            points.append((0.0, value))
    return f"V{name} {name} 0 pwl({' '.join(f'{t:.9e} {v:.4f}' for t, v in points)})\n"


def detector_lines(corner, state, body):
    """Bias and vbbpd on transistors at the supply's operating point, with body's sources between them.

    The ladder and regulator play no part here, so resistors that hold IBLAD and IBLDO at their operating
    point voltages with about the nominal currents stand in for them, to save simulation time.
    """
    vdd = corner.vdd
    nets = " ".join(bus("trim", 7) + bus("nsu", 4) + bus("nsd", 4))
    # The comparator's reference divider has a 10 ns time constant and would start at 0 V, so it is
    # started at VDD/2 like VS2.
    return f"""{corner.includes()}.include {ROOT / 'netlist' / 'vbbpd.sp'}
{SUPPLY}
{level_source('en', vdd)}Xbias vdd 0 en ibldo iblad ibchg bias
Rldo ibldo 0 {state['ibldo'] / 10e-6:.6g}
Rladder iblad 0 {state['iblad'] / 11e-6:.6g}
{body}
Xdet vdd 0 ibchg ref div cal clkref dec {nets} vbbpd
Cclkref clkref 0 1f
{initial(state, skip=('en', 'fbyp', 'chg', 'band', 'vs1', 'xsource.', 'xladder.', 'xldo.', 'vref', 'vreg'))}.ic v(xdet.vs2)={vdd / 2 + perturbation()['vs2_uv'] * 1e-6:.10f} v(xdet.xcomp.vref)={vdd / 2:.4f}
"""


def loop_supply(corner, found):
    """The supply blocks' operating point at the preset band, which every detector deck of the bench starts from.

    It is solved once, before any run goes on beside another, and handed to each deck, so that no run's start
    depends on which run solved a state first.
    """
    return supply_state(corner, corner.folder, "loop_op", found["band"], found["vref"] / found["current"])


def detector_deck(corner, found, title, body, stop, probes, output, osdi=(), option=LATCH_OPTION, settings=""):
    """Bias and the detector on transistors (detector_lines), started from the supply's operating point."""
    state = found["supply"]
    loads = "".join(f"pre_osdi {path}\n" for path in osdi) + settings
    (corner.folder / "cpu.sh").write_text(CPU_SCRIPT)
    return f"""* Cupvane {title} at {corner.name}
{detector_lines(corner, state, body)}{option}
.tran 2p {stop:.6e} 0 {DETECTOR_STEP:g} uic
.control
{loads}run
{REACHED}set numdgt=15
wrdata {output}.txt {probes}
rusage all
shell sh cpu.sh {output}.stat
.endc
.end
"""


# ngspice expands every $ in its control language, so its own process is found by a script beside the deck.
CPU_SCRIPT = """pid=$PPID
while [ "$(cat /proc/$pid/comm)" != ngspice ]; do pid=$(cut -d ' ' -f 4 /proc/$pid/stat); done
cat /proc/$pid/stat > "$1"
"""


def cpu_seconds(folder, output):
    """CPU time of a detector run's ngspice process, from the /proc record its deck wrote at its end."""
    path = folder / f"{output}.stat"
    try:
        fields = path.read_text().rsplit(")", 1)[1].split()
        ticks = int(fields[11]) + int(fields[12])
    except (OSError, IndexError, ValueError):
        raise BenchError(f"no CPU time in {path}") from None
    return ticks / os.sysconf("SC_CLK_TCK")


def transitions(time, wave, vdd, start, direction):
    """Times from 20 to 80% of VDD of each whole edge after start (80 to 20% for falling edges)."""
    first, last = (0.2, 0.8) if direction == "rising" else (0.8, 0.2)
    begins = edges.window(edges.crossings(time, wave, first * vdd, direction), start)
    ends = edges.window(edges.crossings(time, wave, last * vdd, direction), start)
    spans = [end - begins[begins < end][-1] for end in ends if np.any(begins < end)]
    return np.array([span for span in spans if span < 100e-12])


def divider_edge(corner):
    """dco.va's edge width that gives SA4 div8to10's own falling edge at this corner, from a short run of
    div8to10 alone with the pulse generator's DIV inverter as its load.

    SA4 falls where DIV rises, and the detector times that edge. With one width for every corner the
    settling decks' DIV rose in 10.4 ps (20 to 80%) at ss where the transistor run's rose in 13.2 ps, and
    their lock point lay 1.0 ps from the transistor run's.
    """
    from bench.detector import divider_alone

    vdd = corner.vdd
    start = 1e-9
    stop = start + 3.5 * T_REF
    data = divider_alone(corner, start, stop, "divider_edge", ["v(xdivider.sa4)", "v(div)"], ("1p", "1p"),
                         LATCH_OPTION + "\n")
    time = data["time"]
    falls = transitions(time, data["v(xdivider.sa4)"], vdd, start + T_REF, "falling")
    rises = transitions(time, data["v(div)"], vdd, start + T_REF, "rising")
    if falls.size < 2 or rises.size < 2:
        raise BenchError(f"div8to10 alone gave {falls.size} SA4 and {rises.size} DIV edges after its first")
    fall = float(np.median(falls))
    rise = float(np.median(rises))
    width = fall * F_REF / DCO_EDGE_SHARE
    progress(f"divider edge: SA4 falls in {fall * 1e12:.2f} ps and DIV rises in {rise * 1e12:.2f} ps (20 to 80%), "
             f"dco.va width {width:.5f}")
    return {"dco_width": width, "sa4_fall": fall, "div_rise": rise}


def divider_stage():
    """div8to10's output inverter and its wire load as the netlist draws them, from SA4 to DIV."""
    nodes = {"DIV": "div", "SA4": "sa4", "VDD": "vdd", "VSS": "0"}
    lines = []
    for line in (ROOT / "netlist" / "div8to10.sp").read_text().splitlines():
        words = line.split("$")[0].split()
        if words[:1] in (["Nop"], ["Non"], ["Cdiv"]):
            lines.append(" ".join([f"{words[0]}_stage"] + [nodes.get(word, word) for word in words[1:]]))
    if len(lines) != 3:
        raise BenchError(f"div8to10's output stage (Nop, Non, Cdiv) not found whole: {lines}")
    return "\n".join(lines) + "\n"


def stage_divider(vdd, div, high, edge=12e-12):
    """SA4 as a PWL source falling at the given times, through div8to10's output stage to DIV."""
    points = [(0.0, vdd)]
    for time in div:
        points += [(time - edge / 2, vdd), (time + edge / 2, 0.0), (time + high - edge / 2, 0.0),
                   (time + high + edge / 2, vdd)]
    levels = " ".join(f"{time:.9e} {level:.4f}" for time, level in points)
    return f"Vsa4 sa4 0 pwl({levels})\n{divider_stage()}"


def prepared_detector(corner, found, trim, lead, offset):
    """The settling decks' detector state, from a run of the detector alone with DIV offset behind REF, and
    what that run reads of the DIV path.

    Returns the .ic lines (every net held for the transistor run's HOLD), the output stage's delay from
    SA4's fall to DIV's rise, and the charge window's end after DIV's rise (CHG falling).
    """
    supply = found["supply"]
    # SA4's PWL ramp falls from 80 to 20% in 0.6 of its length, as div8to10's own edge does at this corner.
    divider = functools.partial(stage_divider, edge=found["sa4_fall"] / 0.6)
    values, div, data = detector_alone(corner, corner.folder, trim, corner.vdd, supply["ibchg"], lead,
                                       T_REF / 2, offset, divider, whole=True)
    time, vdd = data["time"], corner.vdd
    rising = edges.crossings(time, data["div"], vdd / 2, "rising")
    falling = edges.crossings(time, data["xdet.chg"], vdd / 2, "falling")
    step = edges.crossings(time, data["xdet.dvc"], vdd / 2, "rising")
    sharing = edges.crossings(time, data["xdet.shr"], vdd / 2, "rising")
    delays, windows, phases = [], [], []
    for moment in div:
        drawn = edges.window(rising, moment, moment + 50e-12)
        if drawn.size != 1:
            raise BenchError(f"the detector's own run has {drawn.size} DIV edges after SA4 falls at "
                             f"{moment * 1e9:.3f} ns")
        ended = edges.window(falling, drawn[0], drawn[0] + T_REF / 2)
        if ended.size == 0:
            raise BenchError(f"CHG did not fall after the DIV edge at {drawn[0] * 1e9:.3f} ns")
        delays.append(drawn[0] - moment)
        windows.append(ended[0] - drawn[0])
        ref = moment - offset - REF_CROSSING
        stepped, shared = edges.window(step, ref, ref + T_REF / 2), edges.window(sharing, ref, ref + T_REF / 2)
        if stepped.size == 0 or shared.size == 0:
            raise BenchError(f"no DVC or SHR edge after the REF edge at {ref * 1e9:.3f} ns in the detector's own run")
        phases.append((stepped[0] - ref, shared[0] - ref))
    nets = {name: value for name, value in values.items()
            if (name.startswith("xdet.") or name in ("clkref", "dec")) and name not in ("xdet.vs2", "xdet.xcomp.vref")}
    if "xdet.vs1" not in nets or "xdet.xpulse.qr" not in nets:
        raise BenchError("the detector's own run saved no xdet.vs1 or xdet.xpulse.qr")
    # The bias's internal nodes start at 0 V as well, and their kick left IBCHG 9 mV high and still
    # falling two cycles later, which put the first cycle's VS1 37 mV low at tt. So the bias is held too.
    held = {name: value for name, value in supply.items() if name.startswith(("xbias.", "ib"))}
    lines = start_lines({**held, **nets}) + f"Vhold hold 0 pwl(0 100 {HOLD:.6g} 100 {HOLD + 5e-12:.6g} 0)\n"
    window = float(np.mean(windows))
    dvc, shr = np.mean(phases, axis=0)
    # The DAC step's part runs from DVC to SHR, with room for the step run's 24 ps of steps on REF.
    zones = [(-WINDOW_BEFORE, REF_CROSSING + window + WINDOW_AFTER), (dvc - 10e-12, shr + 30e-12)]
    # The ring's current through the supply's 0.2 ohm lowers VDD by about 0.8 mV in the transistor run,
    # and leaving it out put the settling decks' lock point 0.1 to 0.16 ps later (tt and ss), so a resistor
    # draws it here.
    lines += f"Rring_current vdd 0 {corner.vdd / found['current']:.6g}\n"
    return {"lines": lines, "delay": float(np.mean(delays)), "window": window, "zones": zones}


def window_gate(first, zones):
    """A gate that is high across the given parts of every cycle, from the REF edge first on, and the step
    guard (model/step_guard.va) that holds the step to WINDOW_STEP while it is high.

    The guard bounds the step through OSDI's truncation call and places no breakpoints, so the detector's
    edges there are stepped as finely as in a run at WINDOW_STEP throughout, with the trapezoidal rule,
    while the rest of the cycle keeps DETECTOR_STEP. The gate's corners are its only breakpoints.
    """
    start = first + zones[0][0] - GATE_EDGE
    points = [(0.0, 0.0)]
    for begin, end in zones:
        begin, end = begin - zones[0][0] + GATE_EDGE, end - zones[0][0] + GATE_EDGE
        if begin > points[-1][0] + GATE_EDGE:
            points.append((begin - GATE_EDGE, 0.0))
        points += [(begin, 1.0), (end, 1.0), (end + GATE_EDGE, 0.0)]
    if not all(later > earlier for (earlier, _), (later, _) in zip(points, points[1:])) or points[-1][0] >= T_REF:
        raise BenchError(f"the window gate's zones overlap or leave the cycle: {zones}")
    points.append((T_REF, 0.0))
    text = " ".join(f"{time:.6e} {level:g}" for time, level in points)
    return (f"Vgrid grid 0 pwl({text}) r=0 td={start:.9e}\nRgrid grid 0 1k\n"
            f"Nguard grid step_guard_model fine={WINDOW_STEP * (1 + perturbation()['guard_ppm'] * 1e-6):.9g}\n")


def trim_preset(corner, found):
    """TRIM that puts VS1 after the DAC step at VDD/2 for a window of T_mid, from a short CAL-mode run."""
    rising = [1e-9 + n * T_REF for n in range(4)]
    stop = rising[-1] + 1.5e-9
    schedule = [(0.0, 64), (rising[2] - 1e-9, 72)]
    body = level_source("cal", corner.vdd) + level_source("div", 0.0)
    body += code_sources("trim", 7, schedule, corner.vdd)
    body += "".join(level_source(name, 0.0) for name in bus("nsu", 4) + bus("nsd", 4))
    body += ref_pwl(rising, stop, corner.vdd)
    text = detector_deck(corner, found, "trim preset", body, stop, "v(xdet.vs1) v(xdet.shr)", "trim")
    run_ngspice(text, corner.folder, "trim", stop)
    data = waves.read_wrdata(corner.folder / "trim.txt", ["v(xdet.vs1)", "v(xdet.shr)"])
    # VS1 is read 20 ps before SHR rises, after the DAC step, wherever the corner puts those phases.
    sharing = edges.crossings(data["time"], data["v(xdet.shr)"], corner.vdd / 2, "rising")

    def before_sharing(cycle):
        start = edges.window(sharing, rising[cycle], rising[cycle] + T_REF / 2)
        if start.size == 0:
            raise BenchError(f"SHR did not rise in trim cycle {cycle}")
        return float(np.interp(start[0] - 20e-12, data["time"], data["v(xdet.vs1)"]))

    at_64, at_72 = before_sharing(1), before_sharing(3)
    lsb = (at_72 - at_64) / 8
    if lsb <= 0:
        raise BenchError(f"trim step has the wrong sign ({lsb * 1e3:.3f} mV)")
    code = int(round(64 + (corner.vdd / 2 - at_64) / lsb))
    if not 0 <= code <= 127:
        raise BenchError(f"VS1 at T_mid is {at_64:.3f} V, outside the trim range")
    return {"trim": code, "trim_lsb": lsb, "vs1_tmid": at_64}


# detector cycles of the gain run: DIV's time error (s), TRIM, NSU and NSD
GAIN_CYCLES = [(0.0, 64, 0, 0), (0.0, 64, 0, loop_model.NS_CODE), (20e-12, 72, 0, 0), (-300e-12, 64, loop_model.NS_CODE, 0),
               (0.0, 64, 0, 0)]
GAIN_SHIFT = (2.5e-9, 3.5e-9)  # DIV is moved to its next time error inside this part of the cycle


def divider_shifts(rising, errors, vdd):
    """V(fdco) (GHz) for dco.va that moves DIV to each cycle's time error between the cycles."""
    points = [(0.0, N * F_REF / 1e9)]
    for cycle in range(1, len(errors)):
        move = errors[cycle] - errors[cycle - 1]
        if move == 0:
            continue
        start, end = (rising[cycle - 1] + shift for shift in GAIN_SHIFT)
        level = N * F_REF * (1 - move / (end - start - 20e-12)) / 1e9
        points += [(start, N * F_REF / 1e9), (start + 20e-12, level), (end - 20e-12, level), (end, N * F_REF / 1e9)]
    return "Vfdco fdco 0 pwl(" + " ".join(f"{t:.9e} {v:.9g}" for t, v in points) + ")\n"


def detector_gains(corner, found, cycles=GAIN_CYCLES):
    """K_SPD, T_mid, the DAC's steps and the sharing factor from a short run of the transistor detector.

    The settling decks' detector and DIV path run open loop, DIV moved between cycles to set each cycle's
    time error. VS1 is read 20 ps before DVC rises (window charge) and 20 ps before SHR rises (with the DAC
    step), VS2 before SHR rises and 20 ps after SHR falls.
    """
    names = ["v(ref)", "v(div)", "v(xdet.vs1)", "v(xdet.vs2)", "v(xdet.dvc)", "v(xdet.shr)"]
    first = open_loop_run(corner, found, cycles, "gains", names)
    data = waves.read_wrdata(corner.folder / "gains.txt", names)
    rising = [first + n * T_REF for n in range(len(cycles))]
    return gains_from_record(data, rising, cycles, corner.vdd)


def gains_from_record(data, rising, cycles, vdd):
    time = data["time"]
    result = drawn_time_error(time, data, vdd, rising[0] - T_REF / 8, len(cycles), "detector gain run")
    dvc = edges.crossings(time, data["v(xdet.dvc)"], vdd / 2, "rising")
    shr_up = edges.crossings(time, data["v(xdet.shr)"], vdd / 2, "rising")
    shr_down = edges.crossings(time, data["v(xdet.shr)"], vdd / 2, "falling")

    def first(events, cycle):
        inside = edges.window(events, rising[cycle], rising[cycle] + T_REF / 2)
        if inside.size == 0:
            raise BenchError(f"detector gain run: a phase is missing in cycle {cycle}")
        return inside[0]

    def at(name, moment):
        return float(np.interp(moment, time, data[name]))

    rows = []
    for cycle in range(len(cycles)):
        window = at("v(xdet.vs1)", first(dvc, cycle) - 20e-12)
        shared = at("v(xdet.vs1)", first(shr_up, cycle) - 20e-12)
        rows.append({"te": float(result.te[cycle]), "window": window, "step": shared - window, "vs1": shared,
                     "vs2_before": at("v(xdet.vs2)", first(shr_up, cycle) - 20e-12),
                     "vs2_after": at("v(xdet.vs2)", first(shr_down, cycle) + 20e-12)})
    return gains_from_rows(rows, cycles)


def gains_from_rows(rows, cycles=GAIN_CYCLES):
    """The detector's model parameters from the readings of the gain run's cycles (GAIN_CYCLES' order)."""
    if len(rows) != len(cycles) or [tuple(cycle[1:]) for cycle in cycles] != [tuple(c[1:]) for c in GAIN_CYCLES]:
        raise BenchError("detector gain readings do not follow the gain run's cycles")
    _, minus, trimmed, empty, last = rows
    # The window charge at zero time error moved by up to 15 mV from one cycle to the next at ff_m40c, so
    # the two cycles at zero are averaged.
    zero_te = (minus["te"] + last["te"]) / 2
    zero = (minus["window"] + last["window"]) / 2
    k_spd = (trimmed["window"] - zero) / (trimmed["te"] - zero_te)
    if not k_spd > 0:
        raise BenchError(f"detector gain run: K_SPD has the wrong sign ({k_spd * 1e-9:.3f} mV/ps)")
    # NSD and NSU at the NS code lie either side of the DAC's step at TRIM 64 with the NS bits off
    v_fb = (empty["step"] - minus["step"]) / 2
    middle = (empty["step"] + minus["step"]) / 2
    trim_lsb = (trimmed["step"] - middle) / 8
    t_mid = (zero - empty["window"]) / k_spd - zero_te
    if not (v_fb > 0 and trim_lsb > 0 and t_mid > 0):
        raise BenchError(f"detector gain run: V_fb {v_fb * 1e3:.3f} mV, trim LSB {trim_lsb * 1e3:.3f} mV, "
                         f"T_mid {t_mid * 1e12:.1f} ps")
    shares = [(row["vs2_after"] - row["vs1"]) / (row["vs2_before"] - row["vs1"]) for row in (trimmed, empty)
              if abs(row["vs2_before"] - row["vs1"]) > 10e-3]
    if len(shares) < 2 or not all(0 < share < 1 for share in shares):
        raise BenchError(f"detector gain run: sharing factors {shares} are not between 0 and 1")
    return {"k_spd": k_spd, "v_fb": v_fb, "trim_lsb_gain": trim_lsb, "t_mid": t_mid,
            "alpha": float(np.mean(shares)),
            "v_zero": zero - k_spd * zero_te + middle, "rows": rows}


def cosim_model(name, vvp):
    """ngspice lowercases sim_args, so the .vvp sits in the run folder and is named relatively."""
    return f'.model {name} d_cosim simulation="ivlng" delay=1e-12 sim_args=["{vvp}"]\n'


def bridges(vdd):
    return f""".model adc_in adc_bridge in_low={vdd / 2:.4f} in_high={vdd / 2:.4f} rise_delay=1e-12 fall_delay=1e-12
.model dac_out dac_bridge out_low=0 out_high={vdd:.4f} t_rise=20p t_fall=20p
"""


def drive(digital, analog, resistance=200):
    """Logic outputs reach the analog inputs through a bridge and a stated source resistance."""
    lines = [f"Aout_{a} [{d}] [{a}_drv] dac_out\nRout_{a} {a}_drv {a} {resistance}" for d, a in zip(digital, analog)]
    return "\n".join(lines) + "\n"


def logic_block(corner, clock, dec, rst, gear, preset):
    """pi_filter through d_cosim: CLKREF, DEC and the controls in, FI, FP and the NS bits out."""
    vdd = corner.vdd
    (corner.folder / "logic_cosim.vvp").write_bytes((ROOT / "build" / "rtl" / "logic_cosim.vvp").read_bytes())
    fine = [f"d_fi{n}" for n in reversed(range(12))] + ["d_fp2", "d_fp1", "d_fp0"]
    shaping = [f"d_nsu{n}" for n in reversed(range(4))] + [f"d_nsd{n}" for n in reversed(range(4))]
    inputs = f"{clock} {rst} {dec} {gear} high {' '.join('high' if bit else 'low' for bit in code_bits(preset, 12))}"
    digital = f"d_clk d_rst d_dec d_gear d_ns {' '.join(f'd_pre{n}' for n in reversed(range(12)))}"
    text = f"""Vhigh high 0 {vdd:.4f}
Vlow low 0 0
Ain [{inputs}] [{digital}] adc_in
Alogic [{digital}] [{' '.join(fine + shaping)}] filter
{cosim_model('filter', 'logic_cosim.vvp')}{bridges(vdd)}"""
    return text, fine, shaping


def dco_block(vdd, found, first_div, delay):
    """Behavioural oscillator and dividers (model/dco.va) driven by FI and FP through this corner's gains,
    ending in div8to10's own output stage.

    V(fdco) is the commanded output frequency in GHz. dco.va drives SA4, the stage's input, which falls
    when the divider's phase is whole, and the phase is set so that the first DIV edge falls at first_div
    (delay after SA4) while the filter holds its reset codes (FI preset, FP 4). Returns the deck text and
    that phase.
    """
    f_zero = found["f_4"] - 4 * found["k_fp"]
    code = " + ".join(f"{1 << n}*v(fi{n})" for n in range(12))
    fp_code = "4*v(fp2) + 2*v(fp1) + v(fp0)"
    phase = (-found["f_4"] / N * (first_div - delay)) % 1.0
    text = f"""Bfreq fdco 0 V = ({f_zero:.6e} + {found['k_fi']:.6e}*(({code})/{vdd:.4f} - {found['fi']}) + {found['k_fp']:.6e}*({fp_code})/{vdd:.4f})/1e9
Ndco fdco sa4 dco_model
.model dco_model dco gain=1e9 n={N} f_ref={F_REF:.6e} phase={(phase + 0.5) % 1.0:.15f} vdd={vdd:.4f} rout=100 width={found['dco_width']:.6g}
{divider_stage()}"""
    return text, phase


def div_edges(time, deviation, phase):
    """DIV rising edges from the oscillator's phase state: the times at which f_ref*t + x + phase is whole.

    These are the zero crossings of the sine behind DIV, exact to the state's own precision, where edges
    interpolated from the sampled DIV wave move by up to a picosecond with the time step.
    """
    cycles = F_REF * np.asarray(time, dtype=float) + np.asarray(deviation, dtype=float) + phase
    if np.any(np.diff(cycles) < 0):
        raise BenchError("the oscillator's phase runs back")
    whole = np.arange(math.ceil(cycles[0]), math.floor(cycles[-1]) + 1)
    return np.interp(whole, cycles, time)


def code_value(data, name, width, time, vdd):
    """A bus's code at the given times, from its bits' voltages."""
    bits = [np.interp(time, data["time"], data[f"v({name}{n})"]) > vdd / 2 for n in range(width)]
    return sum(bit.astype(int) << n for n, bit in enumerate(bits))


PROGRESS = threading.Lock()


def progress(text):
    with PROGRESS:
        print(text, flush=True)


def settling_run(corner, found, trim, name, rising, gear, first_div):
    """Detector on transistors, oscillator and dividers behavioural, logic through d_cosim.

    Returns the paired cycles, a table of every compare (FI, FP, DEC, VS2 and the comparator's reference),
    the record and the run's CPU seconds.
    """
    vdd = corner.vdd
    stop = rising[-1] + 0.5 * T_REF

    # detector's start
    # The first REF edge pairs with the DIV edge a period before first_div.
    offset = (first_div - rising[0] - REF_CROSSING + T_REF / 2) % T_REF - T_REF / 2
    prepared = prepared_detector(corner, found, trim, rising[0], offset)

    logic, fine, shaping = logic_block(corner, "clkref", "dec", "rst_a", "gear_a", found["fi"])
    oscillator, phase = dco_block(vdd, found, first_div, prepared["delay"])
    body = f"""{level_source('cal', 0.0)}{code_sources('trim', 7, [(0.0, trim['trim'])], vdd)}{ref_pwl(rising, stop, vdd)}
* logic
{pwl_levels('rst_a', [(0.0, 0), (rising[1] + 3e-9, 1)], vdd)}{pwl_levels('gear_a', gear, vdd)}{logic}{drive(shaping, bus('nsu', 4) + bus('nsd', 4))}Afine [{' '.join(fine)}] [{' '.join(f'fi{n}' for n in reversed(range(12)))} fp2 fp1 fp0] dac_out

* oscillator and dividers
{oscillator}
* detector's start and step
{prepared['lines']}{window_gate(rising[0], prepared['zones'])}"""
    codes = bus("fi", 12) + bus("fp", 3)
    names = ["v(ref)", "v(div)", "v(dec)", "v(fdco)", "v(ndco#dev)", "v(xdet.cmp)", "v(xdet.vs2)",
             "v(xdet.xcomp.vref)", "v(xdet.vs1)", "v(xdet.shr)", "v(clkref)", "v(rst_a)", "v(gear_a)"]
    names += [f"v({code})" for code in codes]
    progress(f"{name} run started: {len(rising) - 1} reference cycles, {stop * 1e9:.1f} ns, output stage "
             f"{prepared['delay'] * 1e12:.1f} ps, charge window ends {prepared['window'] * 1e12:.1f} ps after DIV")
    text = detector_deck(corner, found, f"{name} run", body, stop, " ".join(names), name,
                         osdi=[DCO_OSDI], option=GUARDED_OPTION, settings=SETTLING_SETTINGS)
    run_ngspice(text, corner.folder, name, stop)
    seconds = cpu_seconds(corner.folder, name)
    data = waves.read_wrdata(corner.folder / f"{name}.txt", names)
    time = data["time"]

    # DIV at the detector, against the phase behind it
    # The detector sees the stage's output, so te counts from there, as in the transistor run. The
    # stage's delay from the phase must stay put, or the stage or the step has gone wrong, and its mean is
    # added to the phase's edges, which no step size moves.
    ref_edges = edges.crossings(time, data["v(ref)"], vdd / 2, "rising")
    drawn = edges.window(edges.crossings(time, data["v(div)"], vdd / 2, "rising"), 1e-9)
    phased = edges.window(div_edges(time, data["v(ndco#dev)"], phase), 1e-9 - prepared["delay"])
    if drawn.size != phased.size or drawn.size == 0:
        raise BenchError(f"{name}: the DIV wave has {drawn.size} edges against {phased.size} of the "
                         f"oscillator's phase")
    delays = drawn - phased
    rise = np.median(transitions(time, data["v(div)"], vdd, 1e-9, "rising"))
    if np.ptp(delays) > STAGE_SPREAD:
        raise BenchError(f"{name}: the output stage's delay spans {delays.min() * 1e12:.2f} to "
                         f"{delays.max() * 1e12:.2f} ps")
    result = lock.time_error(ref_edges, phased + np.mean(delays), time[-1], T_REF)

    # every compare
    # CMP rises from 0 V at the start as well, which is no compare.
    compares = edges.window(edges.crossings(time, data["v(xdet.cmp)"], vdd / 2, "rising"), 1e-9, time[-1] - 1.5e-9)
    table = {
        "compare_s": compares,
        "dec": (np.interp(compares + 1e-9, time, data["v(dec)"]) > vdd / 2).astype(int),
        "vs2_v": np.interp(compares, time, data["v(xdet.vs2)"]),
        "vref_v": np.interp(compares, time, data["v(xdet.xcomp.vref)"]),
        "fi": code_value(data, "fi", 12, compares, vdd),
        "fp": code_value(data, "fp", 3, compares, vdd),
    }
    np.savetxt(corner.folder / f"{name}_compares.csv", np.column_stack(list(table.values())),
               header=" ".join(table), comments="", fmt="%.12g")
    replayed = logic_replay(corner.folder, name, data, found["fi"], vdd)
    progress(f"{name} run: FI and FP after each of {replayed['edges']} CLKREF edges equal the RTL's own replay "
             f"of the run's RST, gear and DEC, with {reversals(corner.folder, name)} time reversals reported by d_cosim")
    progress(f"{name} run done: {result.te.size} paired cycles, {compares.size} compares, "
             f"{seconds / 60:.1f} CPU minutes, {iterations(corner.folder, name)} iterations, output stage "
             f"{delays.mean() * 1e12:.2f} ps ({np.ptp(delays) * 1e12:.2f} ps pp), DIV rises in {rise * 1e12:.2f} ps")
    return result, table, data, seconds


REPLAY_VVP = ROOT / "build" / "rtl" / "filter_replay.vvp"


def reversals(folder, name):
    """How many times d_cosim reported ngspice stepping back behind Icarus in a run."""
    return (folder / f"{name}.log").read_text().count("in Icarus Shim VPI!")


def logic_replay(folder, name, data, preset, vdd):
    """The filter's codes after every CLKREF edge of a settling run, against the RTL run again on its own.

    d_cosim cannot roll Icarus back when ngspice rejects a step, and reports each such step as a time
    reversal. The run's RST, gear and DEC levels just before each CLKREF edge go through logic_cosim in a
    plain Icarus run, and FI and FP read 1 ns after each edge in the settling run must equal what that run
    gives. A logic state that a reversal had changed would show here as a differing code.
    """
    if not REPLAY_VVP.is_file():
        raise BenchError(f"{REPLAY_VVP} does not exist (make rtl builds it)")
    time = data["time"]
    clocks = edges.crossings(time, data["v(clkref)"], vdd / 2, "rising")
    clocks = clocks[(clocks > time[0] + 10e-12) & (clocks < time[-1] - 1.1e-9)]
    if clocks.size == 0:
        raise BenchError(f"{name}: no CLKREF edge to replay")
    before = clocks - 5e-12
    levels = np.column_stack([np.interp(before, time, data[probe]) > vdd / 2
                              for probe in ("v(rst_a)", "v(gear_a)", "v(dec)")]).astype(int)
    path = folder / f"{name}_edges.txt"
    np.savetxt(path, levels, fmt="%d")
    result = subprocess.run(["vvp", "-n", str(REPLAY_VVP), f"+preset={int(preset)}", f"+edges={path.name}"],
                            cwd=folder, capture_output=True, text=True)
    (folder / f"{name}_replay.log").write_text(result.stdout + result.stderr)
    rows = [line.split() for line in result.stdout.splitlines() if line.strip()]
    rows = [row for row in rows if len(row) == 4 and all(word.isdigit() for word in row)]
    if result.returncode != 0 or len(rows) != clocks.size:
        raise BenchError(f"{name}: the RTL replay gave {len(rows)} lines for {clocks.size} CLKREF edges, see "
                         f"{folder / (name + '_replay.log')}")
    expected = np.array(rows, dtype=int)
    after = clocks + 1e-9
    seen = np.column_stack([code_value(data, "fi", 12, after, vdd), code_value(data, "fp", 3, after, vdd)])
    wrong = np.flatnonzero(np.any(seen != expected[:, :2], axis=1))
    if wrong.size:
        first = wrong[0]
        raise BenchError(f"{name}: after CLKREF edge {first} at {clocks[first] * 1e9:.4f} ns the run's filter gave FI "
                         f"{seen[first, 0]} FP {seen[first, 1]}, and the RTL replay FI {expected[first, 0]} FP "
                         f"{expected[first, 1]} ({wrong.size} edges differ)")
    return {"edges": int(clocks.size)}


def iterations(folder, name):
    """Newton iterations of a run, from the rusage lines of its log."""
    found = re.findall(r"^Transient iterations\s*=\s*(\d+)", (folder / f"{name}.log").read_text(), re.MULTILINE)
    if not found:
        raise BenchError(f"no iteration count in {folder / (name + '.log')}")
    return int(found[-1])


def lock_run(corner, found, trim):
    """From the preset with REF START_ERROR ahead of DIV, acquisition in the 4x gear, then the 1x gear."""
    first_div = 6e-9
    first = first_div - START_ERROR - REF_CROSSING
    rising = [first - T_REF] + [first + n * T_REF for n in range(LOCK_CYCLES + 1)]
    gear = [(0.0, 1), (first + ACQUIRE * T_REF + 3e-9, 0)]
    result, table, data, seconds = settling_run(corner, found, trim, "lock", rising, gear, first_div)
    np.savetxt(corner.folder / "lock_te.csv", np.column_stack([result.ref, result.te]), header="ref_s te_s",
               comments="")

    # Frequency error from the oscillator's own input: the mean of V(fdco) over the window.
    # The oscillator's phase is the integral of that input, so this mean is N*f_ref plus N times the
    # change of the DIV time error over the window divided by its length (256 ns). Like the figure
    # from DIV edges, it therefore cannot exceed lock_pp / 256 ns, 78 ppm at the 20 ps limit, and it
    # cannot see how far the fitted oscillator is from the transistor ring. What it adds is a reading
    # free of edge interpolation, and a check that the filter has brought the commanded frequency, not
    # only the phase, to N*f_ref.
    start, finish = result.ref[-lock.LOCK_CYCLES], result.ref[-1]
    commanded = power.window_average(data["time"], data["v(fdco)"], start, finish) * 1e9
    edge_ppm = lock.frequency_error(result, N, F_REF).ppm
    ppm = (commanded - TARGET) / TARGET * 1e6
    progress(f"lock run: commanded {commanded / 1e9:.9f} GHz over the final {lock.LOCK_CYCLES} cycles "
             f"({ppm:+.3f} ppm), from DIV edges {edge_ppm:+.3f} ppm")
    window = lock_window({"result": result, "table": table})
    ring = window_frequency(corner, found, float(np.mean(window["fi"])), float(np.mean(window["fp"])))
    return {"result": result, "table": table, "window": window, "ppm": ppm, "edge_ppm": edge_ppm, "seconds": seconds,
            "ring": ring, "iterations": iterations(corner.folder, "lock")}


# The ring meter's trapezoidal steps slow the ring as the step squared: at tt, band 8, FI 1555, FP 4 it read
# 4.99876, 5.00208, 5.00293 and 5.00314 GHz at 4, 2, 1 and 0.5 ps, so readings at 2 and 1 ps are extrapolated
# to a zero step (5.00322 GHz there, and 5.00321 from 1 and 0.5 ps).
WINDOW_STEPS = (2e-12, 1e-12)


def window_frequency(corner, found, fine, proportional):
    """The transistor ring's frequency at the lock window's mean FI and FP, and the settling runs' oscillator's.

    The ring is read at the nearest whole FI code with FP at 4 (RingMeter, from the presets' supply state),
    at the two steps of WINDOW_STEPS, and extrapolated to a zero step. The fractions of a code are added at
    the presets' K_FI and K_FP, as the settling runs' oscillator adds whole codes.
    """
    code = int(round(fine))
    readings = []
    for step in WINDOW_STEPS:
        meter = RingMeter(corner.moved(f"ring_{step * 1e12:g}ps"), "window")
        meter.STEP = step
        meter.states[found["band"]] = found["ring_state"]
        meter.currents[found["band"]] = found["current"]
        readings.append(meter.measure(found["band"], code, 4)["f"])
    coarse, fine_step = readings
    ratio = (WINDOW_STEPS[0] / WINDOW_STEPS[1]) ** 2
    ring = (ratio * fine_step - coarse) / (ratio - 1) + found["k_fi"] * (fine - code) + found["k_fp"] * (proportional - 4)
    fitted = found["f_4"] + found["k_fi"] * (fine - found["fi"]) + found["k_fp"] * (proportional - 4)
    progress(f"lock window: mean FI {fine:.2f} FP {proportional:.2f}; transistor ring {readings[0] / 1e9:.6f} and "
             f"{readings[1] / 1e9:.6f} GHz at FI {code} FP 4 with {WINDOW_STEPS[0] * 1e12:g} and "
             f"{WINDOW_STEPS[1] * 1e12:g} ps steps, {ring / 1e9:.6f} GHz at a zero step and the window's codes, "
             f"fitted oscillator {fitted / 1e9:.6f} GHz")
    return {"ring": ring, "fitted": fitted, "readings": readings}


def lock_window(locked):
    """The final window's gear, decisions and trend, and whether the loop has settled into the 1x gear there.

    The window is settled when every compare in it finds FP at the 1x gear's codes, LATE_SHARE of its
    decisions are late, FI has not moved (its means over the first and last QUARTER compares lie within
    FI_MOVE), and the time error's means over its first and last QUARTER cycles lie within SETTLED of each
    other. A window that the integrator is still crossing has too many decisions one way and a moving FI.
    """
    result, table = locked["result"], locked["table"]
    te = result.te[-lock.LOCK_CYCLES:]
    inside = (table["compare_s"] >= result.ref[-lock.LOCK_CYCLES]) & (table["compare_s"] < result.ref[-1] + T_REF)
    codes, late, fine = table["fp"][inside], table["dec"][inside], table["fi"][inside]
    first, last = lock.window_trend(result, QUARTER)
    slow = len(codes) == lock.LOCK_CYCLES and bool(np.all(np.isin(codes, loop_model.GEAR_CODES)))
    share = float(np.mean(late)) if len(late) else float("nan")
    both = LATE_SHARE[0] <= share <= LATE_SHARE[1]
    moved = float(np.mean(fine[-QUARTER:]) - np.mean(fine[:QUARTER])) if len(fine) >= QUARTER else float("nan")
    still = abs(moved) <= FI_MOVE
    return {"te": te, "fp": codes, "dec": late, "fi": fine, "first": first, "last": last, "slow": slow,
            "both": both, "share": share, "fi_move": moved, "still": still,
            "settled": slow and both and still and abs(last - first) <= SETTLED}


def lock_point(corner, found, trim, gains, checked):
    """The settling decks' lock point less the transistor run's, from the transistor run's own cycles.

    Every cycle of the transistor run after its first, with its time error and NS codes, goes through the
    settling decks' detector and DIV path. At the same time error a detector that reads VS1 higher against
    its reference locks earlier, by the difference over K_SPD. The replay's DIV lands within a fraction of
    a picosecond of the asked time error, and K_SPD takes up what is left.
    """
    cycles = [(te, nsu, nsd) for te, (nsu, nsd) in zip(checked["te"], checked["shaping"])]
    replayed = replay_run(corner, found, trim, cycles, "replay")
    k_spd = gains["k_spd"]
    moved = replayed["vs1"] - k_spd * (replayed["te"] - np.asarray(checked["te"]))
    shifts = -(moved - np.asarray(checked["vs1"]))[1:] / k_spd
    # The shift changes with the time error, and the run's cycles lie on both sides of the lock point, so a
    # line through the shifts is read at the lock point.
    error = np.asarray(checked["te"])[1:] - checked["lock_point"]
    if np.count_nonzero(error > 0) < 2 or np.count_nonzero(error < 0) < 2:
        raise BenchError(f"the transistor run has {np.count_nonzero(error > 0)} cycles late of the lock point and "
                         f"{np.count_nonzero(error < 0)} early, so its lock point is not read between them")
    slope, at_lock = np.polyfit(error, shifts, 1)
    progress("lock point: replay te (ps) " + " ".join(f"{te * 1e12:.2f}" for te in replayed["te"]))
    progress("lock point: replay VS1 before SHR from the reference (mV) "
             + " ".join(f"{v * 1e3:.1f}" for v in replayed["vs1"]))
    progress("lock point: shift a cycle (ps) " + " ".join(f"{shift * 1e12:+.2f}" for shift in shifts)
             + f", {at_lock * 1e12:+.3f} ps at the lock point and {slope:+.4f} ps a ps of time error")
    return {"difference": float(at_lock), "slope": float(slope), "shifts": shifts, "replay": replayed}


def transistor_and_lock_point(corner, found, trim, gains, threshold_point):
    """The transistor run from either side of the threshold run's lock point, then the replay of its cycles
    through the settling decks' detector."""
    checked = transistor_run(corner.moved("transistor"), found, trim, threshold_point)
    try:
        point = lock_point(corner.moved("replay"), found, trim, gains, checked)
    except (BenchError, ValueError) as error:
        point = {"error": str(error)}
    return {**checked, "lock_point": point}


REPLAY_PROBES = ["v(ref)", "v(div)", "v(dec)", "v(xdet.vs1)", "v(xdet.vs2)", "v(xdet.shr)", "v(xdet.cmp)",
                 "v(xdet.xcomp.vref)"]


def open_loop_run(corner, found, cycles, name, probes):
    """The settling decks' detector, DIV path, start and step, open loop over given cycles.

    cycles holds each cycle's time error at DIV (s) and its TRIM, NSU and NSD codes. DIV is moved between
    the cycles by the oscillator's frequency, and the guarded part of each cycle reaches back to the
    earliest DIV edge. Returns the first REF edge.
    """
    vdd = corner.vdd
    rising = [1e-9 + n * T_REF for n in range(len(cycles))]
    stop = rising[-1] + 2.5e-9
    prepared = prepared_detector(corner, found, {"trim": cycles[0][1]}, rising[0], cycles[0][0])
    errors = [cycle[0] - prepared["delay"] for cycle in cycles]
    phase = (-F_REF * (rising[0] + REF_CROSSING + errors[0])) % 1.0
    zones = prepared["zones"]
    earliest = REF_CROSSING + min(cycle[0] for cycle in cycles) - WINDOW_BEFORE
    zones = [(min(zones[0][0], earliest), zones[0][1])] + zones[1:]
    body = level_source("cal", 0.0) + ref_pwl(rising, stop, vdd)
    for bus_name, width, column in (("trim", 7, 1), ("nsu", 4, 2), ("nsd", 4, 3)):
        body += code_sources(bus_name, width, [(rising[n] - 1e-9, cycles[n][column]) for n in range(len(cycles))],
                             vdd)
    body += divider_shifts(rising, errors, vdd)
    body += (f"Ndco fdco sa4 dco_model\n.model dco_model dco gain=1e9 n={N} f_ref={F_REF:.6e} "
             f"phase={(phase + 0.5) % 1.0:.15f} vdd={vdd:.4f} rout=100 width={found['dco_width']:.6g}\n"
             f"{divider_stage()}")
    body += prepared["lines"] + window_gate(rising[0], zones)
    text = detector_deck(corner, found, f"{name} run", body, stop, " ".join(probes), name,
                         osdi=[DCO_OSDI], option=GUARDED_OPTION)
    run_ngspice(text, corner.folder, name, stop)
    return rising[0]


def drawn_time_error(time, data, vdd, start, count, name):
    """Each cycle's time error from the REF and DIV waves at the detector, DIV's edges taken from start on."""
    # DIV starts at 0 V and the stage lifts it at once, which is no edge.
    result = lock.time_error(edges.crossings(time, data["v(ref)"], vdd / 2, "rising"),
                             edges.window(edges.crossings(time, data["v(div)"], vdd / 2, "rising"), start),
                             time[-1], T_REF)
    if result.te.size != count:
        raise BenchError(f"{name}: {result.te.size} paired cycles against {count}")
    return result


def replay_run(corner, found, trim, cycles, name):
    """The settling decks' detector over given cycles of time error (s) and NSU and NSD codes, at the
    preset TRIM. Returns each cycle's te, VS1 before SHR and VS2 at CMP (both from the comparator's
    reference), DEC, and the run's iterations."""
    first = open_loop_run(corner, found, [(te, trim["trim"], nsu, nsd) for te, nsu, nsd in cycles], name,
                          REPLAY_PROBES)
    return replay_record(corner, name, len(cycles), first - T_REF / 8)


def replay_record(corner, name, count, start):
    """The readings of a replay run's record, DIV's edges taken from start on."""
    vdd = corner.vdd
    data = waves.read_wrdata(corner.folder / f"{name}.txt", REPLAY_PROBES)
    time = data["time"]
    result = drawn_time_error(time, data, vdd, start, count, name)
    levels = sampled_levels(time, data, result.ref, vdd, "xdet")
    decisions = np.array([np.interp(start + 3.5e-9, time, data["v(dec)"]) > vdd / 2 for start in result.ref])
    return {"te": result.te, "vs1": levels["vs1"], "vs2": levels["vs2"], "dec": decisions,
            "iterations": iterations(corner.folder, name), "seconds": cpu_seconds(corner.folder, name)}


def step_schedule(found):
    """The step run's schedule (analysis.step) for this corner's 1x gear, shared by the settling run and the
    loop model's run."""
    return step.schedule(gear_slew(found))


def step_delay(n, plan):
    """REF's delay at its edge n, counted from the first edge after the one that clocks the reset."""
    return sum(size for cycle, size in plan.steps() if n >= PRELUDE + plan.base + cycle)


# threshold run: VS2 is led across VDD/2 +- THRESHOLD_SPAN in THRESHOLD_STEP a cycle
THRESHOLD_SPAN = 12e-3
THRESHOLD_STEP = 1e-3


def threshold_schedule(gains, trim, vdd):
    """DIV's time error in each cycle of the threshold run, from the gain run's model of the detector.

    VS2 moves only 1 - alpha of the way to VS1 at each sharing, so VS1 is placed beyond where VS2 should
    go next by the ratio of the two. The first cycle sits at VDD/2 while the detector warms up.
    """
    share = 1 - gains["alpha"]
    zero = gains["v_zero"] + gains["trim_lsb_gain"] * (trim["trim"] - 64)
    targets = np.arange(-THRESHOLD_SPAN, THRESHOLD_SPAN + THRESHOLD_STEP / 2, THRESHOLD_STEP)
    levels, held = [0.0], 0.0
    for target in targets:
        levels.append(held + (target - held) / share)
        held = target
    return [(vdd / 2 + level - zero) / gains["k_spd"] for level in levels]


def threshold_run(corner, found, trim, gains):
    """VS2 at which the settling deck's comparator turns, and the time error that puts VS1 there.

    The settling decks' detector and DIV path with TRIM at its preset and the NS bits off leads VS2
    through THRESHOLD_SPAN either side of VDD/2. The comparator's offset lies midway between the highest
    VS2 - VREF decided early and the lowest decided late, and the lock point is where a line through VS1
    against the time error crosses VREF plus that offset.
    """
    errors = threshold_schedule(gains, trim, corner.vdd)
    progress(f"threshold run started: {len(errors)} cycles")
    first = open_loop_run(corner, found, [(te, trim["trim"], 0, 0) for te in errors], "threshold", REPLAY_PROBES)
    data = waves.read_wrdata(corner.folder / "threshold.txt", REPLAY_PROBES)
    rising = [first + n * T_REF for n in range(len(errors))]
    return threshold_from_record(data, rising, corner.vdd, cpu_seconds(corner.folder, "threshold"))


def threshold_from_record(data, rising, vdd, seconds):
    time = data["time"]
    result = drawn_time_error(time, data, vdd, rising[0] - T_REF / 8, len(rising), "threshold run")
    shares = edges.crossings(time, data["v(xdet.shr)"], vdd / 2, "rising")
    compares = edges.crossings(time, data["v(xdet.cmp)"], vdd / 2, "rising")
    rows = []
    for cycle, start in enumerate(rising):
        share = edges.window(shares, start, start + T_REF / 2)
        compare = edges.window(compares, start, start + T_REF)
        if share.size == 0 or compare.size == 0:
            raise BenchError(f"threshold run: no sharing or compare in cycle {cycle}")
        rows.append((float(result.te[cycle]),
                     float(np.interp(share[0] - 20e-12, time, data["v(xdet.vs1)"])),
                     float(np.interp(compare[0], time, data["v(xdet.vs2)"])),
                     float(np.interp(compare[0], time, data["v(xdet.xcomp.vref)"])),
                     int(np.interp(compare[0] + 1e-9, time, data["v(dec)"]) > vdd / 2)))
    te, vs1, vs2, vref, dec = (np.array(column) for column in zip(*rows))
    # The comparator's reference is still settling from VDD/2 over the first cycles, so VS2 is taken
    # against it, and the offset found is added to its final level. The first cycle starts the detector
    # cold and is left out.
    above = vs2[1:] - vref[1:]
    late, early = above[dec[1:] == 1], above[dec[1:] == 0]
    if late.size < 3 or early.size < 3:
        raise BenchError(f"threshold run: {early.size} early and {late.size} late decisions over VS2 - VREF "
                         f"{np.min(above) * 1e3:+.1f} to {np.max(above) * 1e3:+.1f} mV, so the comparator did "
                         "not turn inside the run")
    offset = (np.max(early) + np.min(late)) / 2
    gap = np.min(late) - np.max(early)
    threshold = vref[-1] + offset
    near = np.abs(vs1 - threshold) < 25e-3
    near[0] = False
    if np.count_nonzero(near) < 4:
        raise BenchError("threshold run: fewer than 4 cycles with VS1 within 25 mV of the threshold")
    slope, intercept = np.polyfit(te[near], vs1[near], 1)
    if not slope > 0:
        raise BenchError(f"threshold run: VS1 falls with the time error ({slope * 1e-9:.3f} mV/ps)")
    for row in rows:
        progress(f"threshold run: te {row[0] * 1e12:+7.2f} ps VS1 {row[1] * 1e3:7.2f} mV VS2 {row[2] * 1e3:7.2f} mV "
                 f"VREF {row[3] * 1e3:7.2f} mV DEC {row[4]}")
    return {"threshold": float(threshold), "offset": float(offset), "gap": float(gap), "vref": float(vref[-1]),
            "lock_point": float((threshold - intercept) / slope), "slope": float(slope), "seconds": seconds}


def step_run(corner, found, trim, lock_point):
    """Started at the lock point in the 1x gear, then the steps on REF and the cycles compared after them."""
    plan = step_schedule(found)
    first_div = 6e-9
    first = first_div - lock_point - REF_CROSSING
    cycles = PRELUDE + plan.base + plan.cycles
    progress(f"step run schedule: slew {gear_slew(found) * 1e12:.3f} ps a cycle, {len(plan.sizes)} steps of "
             f"{plan.small * 1e12:g} ps {plan.segment} cycles apart, {plan.large * 1e12:+g} ps over {plan.window} "
             f"cycles, {cycles} cycles in all")
    rising = [first - T_REF] + [first + n * T_REF + step_delay(n, plan) for n in range(cycles + 1)]
    result, table, data, seconds = settling_run(corner, found, trim, "step", rising, [(0.0, 0)], first_div)
    stepped = rising[1 + PRELUDE + plan.base]
    cycle = np.round((result.ref - stepped) / T_REF).astype(int)
    np.savetxt(corner.folder / "step_te.csv", np.column_stack([cycle, result.ref, result.te]),
               header="cycle ref_s te_s", comments="", fmt=["%d", "%.12e", "%.6e"])
    return {"result": result, "table": table, "cycle": cycle, "seconds": seconds, "start": lock_point,
            "schedule": plan}


def threshold_and_step_run(corner, found, trim, threshold):
    """The step run from the lock point that the threshold run found."""
    return {**step_run(corner, found, trim, threshold["lock_point"]), "threshold": threshold}


def model_parameters(corner, found, gains, threshold=None, line=None):
    """The loop model's parameters for runs at the preset band: the ring's frequency from the presets'
    fit, as in the settling runs, the detector from the gain run and the comparator's threshold (V, VDD/2
    when None) from the threshold run.

    line (slope in V/s, lock point in s, TRIM code) puts the model's VS1 on the threshold run's line near
    lock instead of the gain run's: the gain run reads K_SPD as the secant from 0 to 20 ps, where the
    phase steps and the dither keep the time error within a few picoseconds of lock.
    """
    f_zero = found["f_4"] - 4 * found["k_fp"]
    flat = (f_zero - found["k_fi"] * (found["fi"] - FI_MID)) / 1e9
    params = {"vdd": corner.vdd, "tau_bias": 50e-9, "tau_fast": 5e-9, "tau_filter": 30e-6, "tau_reg": 20e-9,
              **{f"vtap{band}": found["vref"] for band in range(16)}, "vr0": 0.0,
              **{f"vr{point}": 0.1 * point + 0.1 for point in range(1, 6)},
              **{f"fr{point}": flat for point in range(1, 6)},
              "k_fi": found["k_fi"] / 1e9, "k_fp": found["k_fp"] / 1e9,
              "div_delay16": 0.0, "div_delay18": 0.0, "div_delay20": 0.0,
              "k_spd": gains["k_spd"] * 1e-12, "t_mid": gains["t_mid"] * 1e12,
              "t_top": (gains["t_mid"] + HEADROOM) * 1e12, "v_zero": gains["v_zero"],
              "trim_lsb": gains["trim_lsb_gain"], "v_fb": gains["v_fb"], "alpha": gains["alpha"],
              "offset": 0.0 if threshold is None else threshold - corner.vdd / 2}
    if line is not None:
        slope, point, code = line
        params["k_spd"] = slope * 1e-12
        params["v_zero"] = threshold - slope * point - params["trim_lsb"] * (code - 64)
    return params


def model_lock_point(params, trim):
    """The time error (s) at which the model's VS1 with the NS bits off sits at its comparator's threshold."""
    level = params["vdd"] / 2 + params["offset"] - params["v_zero"] - params["trim_lsb"] * (trim["trim"] - 64)
    return level / params["k_spd"] * 1e-12


def model_step_run(folder, params, found, trim, plan, moved=0.0, noise_ghz=0.0, seed=1):
    """The loop model's run of the step run: same presets, reset and steps, started at its own lock point
    plus moved (s), with the oscillator's seeded frequency noise (GHz rms a cycle) when asked."""
    first = 6e-9 - REF_CROSSING
    t_first = first - T_REF
    lead = PRELUDE + plan.base
    start = model_lock_point(params, trim) + moved
    settings = {"n": N, "band": found["band"], "trim": trim["trim"], "fi": found["fi"], "t_first": t_first,
                "t_release": first + 3e-9, "t_stop": first + (lead + plan.cycles + 0.5) * T_REF, "te_start": start,
                "steps": [(t_first + (lead + cycle) * T_REF + 2.5e-9, size) for cycle, size in plan.steps()],
                "noise_ghz": noise_ghz, "seed": seed}
    result = loop_model.step_run(folder, params, settings)
    cycle = np.arange(result["te"].size) - (1 + lead)
    return {"cycle": cycle, "te": result["te"], "cpu": result["cpu"], "start": start}


def step_decisions(stepped):
    """The step run's decisions on the time errors of its base cycles."""
    result, table = stepped["result"], stepped["table"]
    base = result.ref[(stepped["cycle"] < 0) & (stepped["cycle"] >= -stepped["schedule"].base)]
    taken = []
    for ref in base:
        compare = edges.window(table["compare_s"], ref, ref + T_REF)
        if compare.size:
            taken.append(int(table["dec"][np.searchsorted(table["compare_s"], compare[0])]))
    return taken


def step_figures(corner, found, trim, gains, stepped):
    """The threshold and step runs' figures, then the step comparison."""
    result = stepped["result"]
    threshold = stepped["threshold"]
    plan = stepped["schedule"]
    base = (stepped["cycle"] < 0) & (stepped["cycle"] >= -plan.base)
    before = result.te[base]
    decisions = step_decisions(stepped)
    print("step run te (ps): " + " ".join(f"{te * 1e12:.2f}" for te in result.te), flush=True)
    print("step run DEC over the base cycles: " + "".join(str(int(late)) for late in decisions), flush=True)
    figure("step_threshold_mv", (threshold["threshold"] - corner.vdd / 2) * 1e3)
    figure("step_comparator_offset_mv", threshold["offset"] * 1e3)
    figure("step_threshold_gap_mv", threshold["gap"] * 1e3)
    figure("step_lock_point_ps", stepped["start"] * 1e12)
    figure("step_threshold_cpu_min", threshold["seconds"] / 60)
    figure("step_start_ps", result.te[0] * 1e12)
    figure("step_before_mean_ps", np.mean(before) * 1e12 if before.size else float("nan"))
    figure("step_before_pp_ps", np.ptp(before) * 1e12 if before.size else float("nan"))
    halves = np.array_split(before, 2)
    figure("step_before_drift_ps", (np.mean(halves[1]) - np.mean(halves[0])) * 1e12)
    figure("step_before_late", int(np.sum(decisions)))
    figure("step_compared", int(np.count_nonzero(stepped["cycle"] >= 0)))
    figure("step_slew_ps", gear_slew(found) * 1e12)
    figure("step_segment_cycles", plan.segment)
    figure("step_window_cycles", plan.window)
    figure("step_total_cycles", PRELUDE + plan.base + plan.cycles)
    figure("step_cpu_min", stepped["seconds"] / 60)
    # As in the lock run, decisions all one way mean the loop is still slewing, and the responses would not
    # start from a lock point.
    if len(decisions) != plan.base or not 0 < sum(decisions) < len(decisions):
        raise BenchError(f"the step run's detector decided {sum(decisions)} of {len(decisions)} base cycles late, "
                         "so the run is not in lock before its first step and step_mismatch_pct is not printed")
    compare_step(corner, found, trim, gains, stepped)


def children_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def compare_step(corner, found, trim, gains, stepped):
    """The loop model's run of the same steps, and step_mismatch_pct against the settling run."""
    plan = stepped["schedule"]
    threshold = stepped["threshold"]
    params = model_parameters(corner, found, gains, threshold["threshold"],
                              line=(threshold["slope"], threshold["lock_point"], trim["trim"]))
    model = model_step_run(corner.folder / "step_model", params, found, trim, plan)
    result = stepped["result"]
    common = np.intersect1d(stepped["cycle"], model["cycle"])
    settled = result.te[np.isin(stepped["cycle"], common)]
    modelled = model["te"][np.isin(model["cycle"], common)]
    np.savetxt(corner.folder / "step_model_te.csv", np.column_stack([common, settled, modelled]),
               header="cycle te_settling_s te_model_s", comments="", fmt=["%d", "%.6e", "%.6e"])
    print("step model te (ps): " + " ".join(f"{te * 1e12:.2f}" for te in modelled), flush=True)
    base = (common < 0) & (common >= -plan.base)
    print(f"step model: offset {params['offset'] * 1e3:+.2f} mV, started at {model['start'] * 1e12:+.2f} ps, "
          f"base cycles {np.mean(modelled[base]) * 1e12:+.2f} ps mean and {np.ptp(modelled[base]) * 1e12:.2f} ps pp",
          flush=True)
    figure("step_model_offset_mv", params["offset"] * 1e3)
    figure("step_model_start_ps", model["start"] * 1e12)
    figure("step_model_k_spd_mv_per_ps", params["k_spd"] * 1e3)

    # both responses, then the comparison
    for name, te in (("settling", settled), ("model", modelled)):
        answer = step.response(common, te, plan)
        print(f"step {name} response: base {answer.base * 1e12:+.2f} ps, {plan.small * 1e12:g} ps steps in pairs "
              + " ".join(f"{value * 1e12:+.2f}" for value in answer.pairs)
              + f", overshoot {answer.overshoot * 1e12:.2f} ps, {plan.large * 1e12:+g} ps step "
              + " ".join(f"{value * 1e12:+.2f}" for value in answer.large), flush=True)
    mismatch = step.step_mismatch(common, settled, modelled, plan)
    figure("step_pairs_pct", mismatch.pairs)
    figure("step_overshoot_pct", mismatch.overshoot)
    figure("step_large_pct", mismatch.large)
    figure("step_mismatch_pct", mismatch.worst)
    figure("step_model_cpu_s", model["cpu"])


def report_lock(locked):
    """The lock run's record, and its figures when the window is a settled one in the 1x gear."""
    result, window = locked["result"], locked["window"]
    print("lock run te (ps): " + " ".join(f"{te * 1e12:.1f}" for te in result.te), flush=True)
    print("lock run DEC over the window: " + "".join(str(int(late)) for late in window["dec"]), flush=True)
    print("lock run FP over the window: " + "".join(str(int(code)) for code in window["fp"]), flush=True)
    print(f"lock run window: te mean {window['first'] * 1e12:+.2f} ps over its first {QUARTER} cycles, "
          f"{window['last'] * 1e12:+.2f} ps over its last {QUARTER}", flush=True)
    # A window read before the 1x gear has settled describes the tail of acquisition, so then no lock
    # figure is printed and the lock rows fail.
    if window["settled"]:
        figure("lock_pp_ps", lock.lock_window(result) * 1e12)
        figure("freq_error_ppm", abs(locked["ppm"]))
        figure("start_error_ps", lock.start_error(result) * 1e12)
    else:
        print(f"loop bench: the lock run's final {lock.LOCK_CYCLES} cycles are not a settled window of the "
              f"1x gear (FP {loop_model.GEAR_CODES} throughout: {window['slow']}, {window['share'] * 100:.0f}% of "
              f"the decisions late against {LATE_SHARE[0] * 100:.0f} to {LATE_SHARE[1] * 100:.0f}%, FI moved "
              f"{window['fi_move']:+.2f} codes against {FI_MOVE:g}, first and last {QUARTER}-cycle means "
              f"{(window['last'] - window['first']) * 1e12:+.2f} ps apart against {SETTLED * 1e12:g}), so "
              "lock_pp_ps, freq_error_ppm and start_error_ps are not printed", file=sys.stderr, flush=True)
    figure("lock_window_drift_ps", (window["last"] - window["first"]) * 1e12)
    figure("ring_window_ghz", locked["ring"]["ring"] / 1e9, 7)
    figure("osc_fit_error_ppm", (locked["ring"]["fitted"] / locked["ring"]["ring"] - 1) * 1e6)
    figure("lock_window_late_pct", window["share"] * 100)
    figure("lock_window_fi_move", window["fi_move"])
    figure("lock_cpu_min", locked["seconds"] / 60)
    figure("lock_iterations", locked["iterations"])


def report_lock_point(point):
    figure("lock_point_diff_ps", point["difference"] * 1e12)
    figure("lock_point_slope", point["slope"])
    figure("replay_cpu_min", point["replay"]["seconds"] / 60)


def main():
    sys.stdout.reconfigure(line_buffering=True)
    corner = Corner()
    if not DCO_OSDI.is_file():
        raise BenchError(f"{DCO_OSDI} does not exist (make osdi builds the oscillator model)")
    moved = {name: value for name, value in perturbation().items() if value}
    if moved:
        progress("perturbed run: " + ", ".join(f"{name} {value:g}" for name, value in moved.items()))
    progress("presets")
    found = presets(corner)
    found["supply"] = loop_supply(corner, found)
    found.update(divider_edge(corner.moved("divider")))
    trim = trim_preset(corner, found)
    gains = detector_gains(corner.moved("gains"), found)
    saved = {key: value for key, value in {**found, **trim, **gains}.items() if key not in ("supply", "ring_state")}
    (corner.folder / "presets.json").write_text(json.dumps(saved, indent=1))
    figure("preset_band", found["band"])
    figure("preset_fi", found["fi"])
    figure("preset_trim", trim["trim"])
    figure("preset_error_mhz", found["error"] / 1e6)
    figure("k_fi_mhz", found["k_fi"] / 1e6)
    figure("k_fp_mhz", found["k_fp"] / 1e6)
    figure("k_vreg_ghz_per_v", found["k_vreg"] / 1e9)
    figure("trim_lsb_mv", trim["trim_lsb"] * 1e3)
    figure("k_spd_mv_per_ps", gains["k_spd"] * 1e-9)
    figure("v_fb_mv", gains["v_fb"] * 1e3)
    figure("alpha", gains["alpha"])
    figure("t_mid_ps", gains["t_mid"] * 1e12)
    figure("sa4_fall_ps", found["sa4_fall"] * 1e12)
    figure("div_rise_ps", found["div_rise"] * 1e12)
    figure("dco_width", found["dco_width"])
    figure("preset_cpu_min", children_seconds() / 60)

    # The threshold run's lock point is where the step run and the transistor run start.
    threshold = threshold_run(corner.moved("threshold"), found, trim, gains)
    progress(f"threshold run: VS2 turns the comparator at {threshold['threshold'] * 1e3:.2f} mV, VREF "
             f"{threshold['vref'] * 1e3:.2f} mV plus {threshold['offset'] * 1e3:+.2f} mV (gap "
             f"{threshold['gap'] * 1e3:+.2f} mV), VDD/2 {corner.vdd / 2 * 1e3:.2f} mV, lock point "
             f"{threshold['lock_point'] * 1e12:+.2f} ps, {threshold['seconds'] / 60:.1f} CPU minutes")

    # The three runs share nothing, so they go on side by side in their own folders.
    with ThreadPoolExecutor(slots.workers(3)) as pool:
        futures = {
            "lock": pool.submit(lock_run, corner.moved("lock"), found, trim),
            "step": pool.submit(threshold_and_step_run, corner.moved("step"), found, trim, threshold),
            "transistor": pool.submit(transistor_and_lock_point, corner, found, trim, gains, threshold["lock_point"]),
        }
    done, failed = {}, []
    for name, future in futures.items():
        try:
            done[name] = future.result()
        except (BenchError, ValueError) as error:
            failed.append(f"{name} run: {error}")
            print(f"{name} run failed: {error}", flush=True)

    # lock run
    if "lock" in done:
        report_lock(done["lock"])

    # step run, kept for the loop model's step comparison
    if "step" in done:
        try:
            step_figures(corner, found, trim, gains, done["step"])
        except (BenchError, loop_model.ModelError, ValueError) as error:
            failed.append(f"step comparison: {error}")

    # transistor run, and the lock point against the settling decks'
    if "transistor" in done:
        point = done["transistor"]["lock_point"]
        if "error" in point:
            failed.append(f"lock point: {point['error']}")
        else:
            report_lock_point(point)
        try:
            report(done["transistor"])
        except BenchError as error:
            failed.append(str(error))
    if failed:
        raise BenchError("; ".join(failed))


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        bench_cpu()
