#!/usr/bin/env python3
"""Charge-current check: chgref against bias on chgsrc and the DAC, per corner and supply."""

import argparse
import json
import os
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from analysis import waves  # noqa: E402
from bench import slots  # noqa: E402
from bench.common import BenchError, parse_state  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7"
OSDI = ROOT / "build" / "osdi" / "bsimcmg_limited.osdi"
HOLD_OSDI = ROOT / "build" / "osdi" / "node_hold.osdi"
LIMITS = ROOT / "signoff" / "cupvane.limits.toml"

CORNERS = ("tt_25c", "ss_125c", "ff_m40c")
SUPPLY_STEPS = (-10e-3, 0.0, 10e-3)
JOBS = 3

# V_fb of today's detector from the model bench (code 1100), scaled with VDD in the table
V_FB_MODEL = {"tt_25c": 4.60e-3, "ss_125c": 4.44e-3, "ff_m40c": 5.16e-3}

T_REF = 4e-9
FIRST_REF = 1e-9
EDGE = 20e-12
DRIVE = 500

# chgref runs alone on chgsrc's diode from EN until it has settled, and the detector run starts from there.
# The start run ends on a whole number of REF cycles, so the detector run's REF continues in phase.
EN_RISE = 10e-9
START_STOP = 300 * T_REF
START_STEP = 20e-12

# Phases after the middle of each REF rising edge. CHG is an ideal pulse of the given width into chgsrc's
# own input inverter. VS1 is read 20 ps before DVC rises and 20 ps before SHR rises, 280 ps after DVC,
# once the ladder's plates have settled.
CHG_START = 60e-12
DVC_ON, DVC_OFF = 450e-12, 2.5e-9
SHR_ON, SHR_OFF = 750e-12, 1.05e-9
RST_ON, RST_OFF = 2.2e-9, 2.9e-9
READ_LEAD = 20e-12
CODE_CHANGE = 3.1e-9

# detector cycles: CHG width, NSU, NSD (TRIM 64 throughout). The last two take the NS steps with no window
# charge, as the model bench's gain run takes its NSU step.
SHORT, LONG, MIDDLE = 190e-12, 250e-12, 220e-12
NS = 0b1100
CYCLES = [(MIDDLE, 0, 0), (MIDDLE, 0, 0), (SHORT, 0, 0), (LONG, 0, 0), (MIDDLE, 0, 0),
          (MIDDLE, 0, NS), (MIDDLE, NS, 0), (MIDDLE, 0, 0), (0.0, NS, 0), (0.0, 0, NS)]
DETECTOR_STOP = FIRST_REF + len(CYCLES) * T_REF
DETECTOR_STEP = 5e-12
HOLD_RELEASE = 0.3e-9

# today's bias outputs see the regulator's and the ladder's inputs as resistors (the gain run's values)
BIAS_LOADS = "Rldo ibldo 0 34k\nRladder iblad 0 27k\n"
VS1_LOAD = "Cvs1 vs1 0 {100f*cscale}\nRvs1 vs1 0 {1meg*rscale}\n"


class Point:
    """One corner at one supply step, with its own run folder."""

    def __init__(self, corner, step, folder):
        self.name = corner["name"]
        self.process = corner["process"]
        self.nominal = corner["vdd"]
        self.vdd = corner["vdd"] + step
        self.step = step
        self.temp = corner["temp"]
        self.params = corner["params"]
        self.folder = folder / f"{self.name}_{round(step * 1e3):+d}mv"
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(
            f"set num_threads=1\nset ng_nomodcheck\nset wr_singlescale\nset wr_vecnames\n"
            f"osdi {OSDI}\nosdi {HOLD_OSDI}\n")

    def header(self):
        model = PDK / "models" / "ngspice" / f"7nm_{self.process.upper()}.pm"
        params = "".join(f".param {key}={value:g}\n" for key, value in self.params.items())
        return (f".include {model}\n.option seed=1 abstol=1e-11\n.temp {self.temp:g}\n{params}"
                f".include {ROOT / 'netlist' / 'chgsrc.sp'}\n.include {ROOT / 'netlist' / 'cdac.sp'}\n"
                f".include {ROOT / 'netlist' / 'chgref.sp'}\n.include {ROOT / 'netlist' / 'bias.sp'}\n"
                ".model node_hold_model node_hold\n")


def corners():
    table = {corner["name"]: corner for corner in tomllib.loads(LIMITS.read_text())["corner"]}
    return [table[name] for name in CORNERS]


def run(point, name, deck, stop=None):
    """One ngspice run in the point's folder; its log, after checking that it ended and reached stop."""
    (point.folder / f"{name}.sp").write_text(deck)
    result = slots.run(["ngspice", "-b", f"{name}.sp"], point.folder)
    log = result.stdout + result.stderr
    (point.folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"{point.folder.name}/{name}: ngspice exited with {result.returncode}")
    for pattern in (r"^Error", r"simulation aborted", r"Timestep too small", r"doAnalyses:.*failed"):
        if re.search(pattern, log, re.MULTILINE | re.IGNORECASE):
            raise BenchError(f"{point.folder.name}/{name}: ngspice reported '{pattern}', see its log")
    if stop is not None:
        reached = re.findall(r"^reached\s*=\s*(\S+)", result.stdout, re.MULTILINE)
        if not reached or float(reached[-1]) < stop * (1 - 1e-6):
            raise BenchError(f"{point.folder.name}/{name}: the transient did not reach {stop:g} s")
    return result.stdout


def subckt_nodes(path, instance, ports):
    """Internal nets of a subcircuit, named as ngspice names them under the instance."""
    nodes = set()
    for line in path.read_text().splitlines():
        tokens = line.split()
        if not tokens or tokens[0].startswith(("*", ".")):
            continue
        count = {"n": 4, "r": 2, "c": 2, "v": 2}.get(tokens[0][0].lower(), 0)
        nodes.update(token.lower() for token in tokens[1:1 + count])
    return sorted(f"{instance}.{node}" for node in nodes - {port.lower() for port in ports} - {"0"})


REF_SOURCE = "Vref ref_src 0 pulse(0 {vdd:.4f} {first:g} {edge:g} {edge:g} {high:g} {period:g})\nRref ref_src ref 200\n"
REFERENCE_NODES = subckt_nodes(ROOT / "netlist" / "chgref.sp", "xref", ["VDD", "VSS", "EN", "REF", "IBCHG"])
SOURCE_NODES = subckt_nodes(ROOT / "netlist" / "chgsrc.sp", "xsource", ["VDD", "VSS", "IB", "CHG", "VS1"])
BIAS_NODES = subckt_nodes(ROOT / "netlist" / "bias.sp", "xbias", ["VDD", "VSS", "EN", "IBLDO", "IBLAD", "IBCHG"])


def ref_source(vdd):
    return REF_SOURCE.format(vdd=vdd, first=FIRST_REF - EDGE / 2, edge=EDGE, high=T_REF / 2 - EDGE, period=T_REF)


def final_values(nodes):
    return "\n".join(f"let final = v({node})[length(time)-1]\necho {node} = $&final" for node in nodes)


# chgref start

def start_run(point):
    """chgref from EN on chgsrc's diode (CHG low): start-up, settled current, ripple and the final state."""
    vdd = point.vdd
    deck = f"""* chgref start at {point.name}, VDD {vdd:.3f} V
{point.header()}Vsupply vdd 0 {vdd:.4f}
Ven en 0 pwl(0 0 {EN_RISE:g} 0 {EN_RISE + EDGE:g} {vdd:.4f})
{ref_source(vdd)}Vchg chg 0 0
Xref vdd 0 en ref ibout chgref
Vmeas ibout ibchg 0
Xsource vdd 0 ibchg chg vs1 chgsrc
{VS1_LOAD}.tran {START_STEP:g} {START_STOP:g} 0 {START_STEP:g} uic
.control
run
let reached = time[length(time)-1]
print reached
set numdgt=12
wrdata start.txt i(vmeas) v(xref.g1) v(xref.x) v(xref.vr) v(xref.kick) v(ibchg)
{final_values(REFERENCE_NODES + SOURCE_NODES + ['ibchg', 'ibout', 'vs1'])}
.endc
.end
"""
    state = parse_state(run(point, "start", deck, START_STOP), point.folder / "start.log")
    if state is None:
        raise BenchError(f"{point.folder.name}/start: a final node value is not a number")
    data = waves.read_wrdata(point.folder / "start.txt")
    time, current = data["time"], -data["i(vmeas)"]

    def cycle_mean(end):
        inside = (time > end - T_REF) & (time <= end)
        return float(np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0]))

    ends = np.arange(EN_RISE + 2 * T_REF, START_STOP + 1e-12, T_REF)
    means = np.array([cycle_mean(end) for end in ends])
    final = means[-1]
    settling = {}
    for tolerance in (1e-2, 1e-3):
        outside = np.nonzero(np.abs(means / final - 1) > tolerance)[0]
        settling[tolerance] = float(ends[outside[-1]] - EN_RISE) if outside.size else 0.0
    if abs(means[-1] / means[-10] - 1) > 1e-4:
        raise BenchError(f"{point.folder.name}/start: the current still moves at the end of the run")
    # ripple over the last two cycles, and the mean over a 220 ps charge window against the cycle's mean
    last = time > START_STOP - 2 * T_REF
    cycle = START_STOP - 2 * T_REF + FIRST_REF
    inside = (time >= cycle) & (time <= cycle + T_REF)
    window = (time >= cycle + CHG_START) & (time <= cycle + CHG_START + MIDDLE)
    cycle_current = np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0])
    window_current = np.trapezoid(current[window], time[window]) / (time[window][-1] - time[window][0])
    return {"state": state, "current": final, "ripple": float(np.ptp(current[last])),
            "window_error": float(window_current / cycle_current - 1),
            "settle_1pct": settling[1e-2], "settle_01pct": settling[1e-3],
            "x": float(np.mean(data["v(xref.x)"][last])), "vr": float(np.mean(data["v(xref.vr)"][last]))}


# today's bias

def bias_state(point):
    """Operating point of bias and chgsrc (CHG low), with the regulator's and ladder's inputs as resistors."""
    vdd = point.vdd
    deck = f"""* bias state at {point.name}, VDD {vdd:.3f} V
{point.header()}Vsupply vdd 0 {vdd:.4f}
Ven en 0 {vdd:.4f}
Vchg chg 0 0
Xbias vdd 0 en ibldo iblad ibout bias
{BIAS_LOADS}Vmeas ibout ibchg 0
Xsource vdd 0 ibchg chg vs1 chgsrc
{VS1_LOAD}.control
op
print all
print i(vmeas)
.endc
.end
"""
    text = run(point, "bias", deck)
    if "Transient op started" in text:
        raise BenchError(f"{point.folder.name}/bias: no operating point (ngspice fell back to a transient)")
    state = parse_state(text, point.folder / "bias.log")
    current = re.search(r"^i\(vmeas\) = (\S+)", text, re.MULTILINE)
    if state is None or current is None or "xbias.gate" not in state:
        raise BenchError(f"{point.folder.name}/bias: no operating point")
    return {"state": state, "current": -float(current.group(1))}


# detector

def pwl(points, name, resistance=DRIVE):
    text = " ".join(f"{time:.6e} {level:.4f}" for time, level in points)
    return f"V{name} {name}_src 0 pwl({text})\nR{name} {name}_src {name} {resistance}\n"


def pulses(vdd, spans, initial=0.0):
    points = [(0.0, initial)]
    for rise, fall in spans:
        points += [(rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
    return points


def stimulus(vdd):
    """CHG, DVC, SHR, RST and the NS bits of every cycle, at TRIM 64."""
    starts = [FIRST_REF + n * T_REF for n in range(len(CYCLES))]
    text = pwl(pulses(vdd, [(t + CHG_START, t + CHG_START + width) for t, (width, _, _) in zip(starts, CYCLES)
                            if width > 0]), "chg")
    text += pwl(pulses(vdd, [(t + DVC_ON, t + DVC_OFF) for t in starts]), "dvc")
    text += pwl(pulses(vdd, [(t + SHR_ON, t + SHR_OFF) for t in starts]), "shr")
    text += pwl([(0.0, vdd), (0.5e-9, vdd), (0.5e-9 + EDGE, 0.0)]
                + pulses(vdd, [(t + RST_ON, t + RST_OFF) for t in starts])[1:], "rst")
    for prefix, column in (("nsu", 1), ("nsd", 2)):
        for bit in range(4):
            points = [(0.0, 0.0)]
            for start, cycle in zip(starts, CYCLES):
                level = vdd if (cycle[column] >> bit) & 1 else 0.0
                change = start - T_REF + CODE_CHANGE
                if level != points[-1][1]:
                    points += [(change, points[-1][1]), (change + EDGE, level)]
            text += pwl(points, f"{prefix}{bit}")
    text += "".join(f"Vtrim{bit} trim{bit} 0 {vdd if bit == 6 else 0.0:.4f}\n" for bit in range(7))
    return text + "Vcal cal 0 0\n"


# X and the half that is dumping into it fall at the sink's current from the first instant, and holding
# them put 3 fC too many on X, which the loop took 100 ns to remove. They start from .ic alone.
FREE = ("xref.x", "xref.topa", "xref.topb")


def held(state, nodes):
    """Nets held at their saved values until HOLD_RELEASE, so the devices' internal nodes settle first."""
    lines = [f"Vhold hold 0 pwl(0 1 {HOLD_RELEASE:g} 1 {HOLD_RELEASE + 0.1e-9:g} 0)"]
    for node in nodes:
        if node in FREE and node in state:
            lines.append(f".ic v({node})={state[node]:.9g}")
        elif node in state:
            label = node.replace(".", "_")
            lines.append(f".ic v({node})={state[node]:.9g}\nNhold_{label} {node} hold node_hold_model v0={state[node]:.9g}")
    return "\n".join(lines) + "\n"


def detector_run(point, source, state):
    """chgsrc and the DAC for the cycles of CYCLES, fed by chgref or by today's bias."""
    vdd = point.vdd
    if source == "chgref":
        feed = f"{ref_source(vdd)}Ven en 0 {vdd:.4f}\nXref vdd 0 en ref ibout chgref\n"
        nodes = REFERENCE_NODES
    else:
        feed = f"Ven en 0 {vdd:.4f}\nXbias vdd 0 en ibldo iblad ibout bias\n{BIAS_LOADS}"
        nodes = BIAS_NODES + ["ibldo", "iblad"]
    name = f"detector_{source}"
    deck = f"""* {source} on chgsrc and the DAC at {point.name}, VDD {vdd:.3f} V
{point.header()}Vsupply vdd 0 {vdd:.4f}
{feed}Vmeas ibout ibchg 0
Xsource vdd 0 ibchg chg vs1 chgsrc
Xdac vdd 0 vs1 vs2 dvc shr rst cal trim6 trim5 trim4 trim3 trim2 trim1 trim0 nsu3 nsu2 nsu1 nsu0 nsd3 nsd2 nsd1 nsd0 cdac
{stimulus(vdd)}{held(state, nodes + SOURCE_NODES + ['ibchg', 'ibout'])}.ic v(vs2)={vdd / 2:.4f}
.tran {DETECTOR_STEP / 5:g} {DETECTOR_STOP:g} 0 {DETECTOR_STEP:g} uic
.control
run
let reached = time[length(time)-1]
print reached
set numdgt=12
wrdata {name}.txt v(vs1) i(vmeas) v(chg) v(dvc) v(shr)
.endc
.end
"""
    run(point, name, deck, DETECTOR_STOP)
    return readings(point, waves.read_wrdata(point.folder / f"{name}.txt"))


def readings(point, data):
    time, vs1, current = data["time"], data["v(vs1)"], -data["i(vmeas)"]
    starts = [FIRST_REF + n * T_REF for n in range(len(CYCLES))]
    rows = []
    for start, (width, nsu, nsd) in zip(starts, CYCLES):
        window = float(np.interp(start + DVC_ON - READ_LEAD, time, vs1))
        after = float(np.interp(start + SHR_ON - READ_LEAD, time, vs1))
        inside = (time >= start) & (time < start + T_REF)
        mean = float(np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0]))
        rows.append({"width": width, "nsu": nsu, "nsd": nsd, "window": window, "after": after,
                     "step": after - window, "current": mean, "ripple": float(np.ptp(current[inside]))})
    short, long, middle, down, up, last, up_empty, down_empty = rows[2:10]
    k_spd = (long["window"] - short["window"]) / (LONG - SHORT)
    if not k_spd > 0:
        raise BenchError(f"{point.folder.name}: VS1 does not rise with the window ({k_spd * 1e-9:.3f} mV/ps)")
    bend = middle["window"] - (short["window"] + long["window"]) / 2
    slope_after = (long["after"] - short["after"]) / (LONG - SHORT)
    measured = rows[2:8]
    return {"k_spd": k_spd, "bend": bend, "v_fb": (up["step"] - down["step"]) / 2,
            "v_fb_empty": (up_empty["step"] - down_empty["step"]) / 2,
            "v_fb_gain_run": (up_empty["step"] - down["step"]) / 2,
            "short": short, "long": long, "drift": last["window"] - middle["window"],
            "slope_after": slope_after,
            "current": float(np.mean([row["current"] for row in measured])),
            "ripple": float(max(row["ripple"] for row in measured)), "rows": rows}


# figures

def lock_figures(results, nominal):
    """Window T_lock that puts VS1 after the DAC step at VDD/2 at nominal VDD, and the lock point's and the
    window charge's sensitivity to VDD there."""
    base = results[0.0]
    short = base["short"]
    t_lock = SHORT + (nominal / 2 - short["after"]) / base["slope_after"]

    def at(result, key):
        row = result["short"]
        slope = result["slope_after"] if key == "after" else result["k_spd"]
        return row[key] + slope * (t_lock - SHORT)

    span = SUPPLY_STEPS[-1] - SUPPLY_STEPS[0]
    errors = {}
    for key in ("after", "window"):
        high = at(results[SUPPLY_STEPS[-1]], key) - (nominal + SUPPLY_STEPS[-1]) / 2
        low = at(results[SUPPLY_STEPS[0]], key) - (nominal + SUPPLY_STEPS[0]) / 2
        errors[key] = (high - low) / span
    return {"t_lock": t_lock, "lock_mv_per_mv": errors["after"], "window_mv_per_mv": errors["window"],
            "lock_ps_per_mv": errors["after"] / base["k_spd"] * 1e9,
            "window_ps_per_mv": errors["window"] / base["k_spd"] * 1e9}


def point_task(point, source):
    if source == "chgref":
        start = start_run(point)
        result = detector_run(point, source, start["state"])
        result["start"] = {key: value for key, value in start.items() if key != "state"}
    else:
        state = bias_state(point)
        result = detector_run(point, source, state["state"])
        result["start"] = {"current": state["current"]}
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "chgref_check"))
    parser.add_argument("--corner", action="append", choices=CORNERS)
    parser.add_argument("--source", action="append", choices=("chgref", "bias"))
    args = parser.parse_args()
    if not OSDI.is_file() or not HOLD_OSDI.is_file():
        raise BenchError("make osdi builds the device models first")
    folder = Path(args.out)
    chosen = [corner for corner in corners() if not args.corner or corner["name"] in args.corner]
    sources = args.source or ["chgref", "bias"]
    tasks = {}
    with ThreadPoolExecutor(max_workers=min(JOBS, slots.cores())) as pool:
        for corner in chosen:
            for step in SUPPLY_STEPS:
                point = Point(corner, step, folder)
                for source in sources:
                    tasks[(corner["name"], source, step)] = pool.submit(point_task, point, source)
        results = {key: task.result() for key, task in tasks.items()}

    table = []
    for corner in chosen:
        for source in sources:
            by_step = {step: results[(corner["name"], source, step)] for step in SUPPLY_STEPS}
            lock = lock_figures(by_step, corner["vdd"])
            for step in SUPPLY_STEPS:
                result = by_step[step]
                vdd = corner["vdd"] + step
                v_fb_model = V_FB_MODEL[corner["name"]] * vdd / corner["vdd"]
                row = {"corner": corner["name"], "source": source, "vdd": vdd,
                       "current_ua": result["current"] * 1e6, "ripple_pct": result["ripple"] / result["current"] * 100,
                       "k_spd_mv_per_ps": result["k_spd"] * 1e-9, "bend_mv": result["bend"] * 1e3,
                       "drift_mv": result["drift"] * 1e3,
                       "v_fb_mv": result["v_fb"] * 1e3, "v_fb_model_mv": v_fb_model * 1e3,
                       "v_fb_empty_mv": result["v_fb_empty"] * 1e3, "v_fb_gain_run_mv": result["v_fb_gain_run"] * 1e3,
                       "tau_fb_ps": v_fb_model / result["k_spd"] * 1e12,
                       "tau_fb_measured_ps": result["v_fb"] / result["k_spd"] * 1e12,
                       "start": result["start"]}
                if step == 0.0:
                    row.update({"t_lock_ps": lock["t_lock"] * 1e12, "lock_ps_per_mv": lock["lock_ps_per_mv"],
                                "window_ps_per_mv": lock["window_ps_per_mv"],
                                "lock_mv_per_mv": lock["lock_mv_per_mv"], "window_mv_per_mv": lock["window_mv_per_mv"]})
                table.append(row)
    (folder / "chgref_check.json").write_text(json.dumps(table, indent=1))

    print(f"{'corner':8} {'source':6} {'VDD':>6} {'I uA':>7} {'rip %':>6} {'K mV/ps':>8} {'Vfb':>5} {'Vfb m':>5} "
          f"{'tau':>5} {'tau m':>5} {'lock ps/mV':>10} {'win ps/mV':>9}")
    for row in table:
        extra = (f" {row['lock_ps_per_mv']:10.3f} {row['window_ps_per_mv']:9.3f}" if "lock_ps_per_mv" in row else "")
        print(f"{row['corner']:8} {row['source']:6} {row['vdd']:6.3f} {row['current_ua']:7.3f} {row['ripple_pct']:6.3f} "
              f"{row['k_spd_mv_per_ps']:8.4f} {row['v_fb_model_mv']:5.2f} {row['v_fb_mv']:5.2f} {row['tau_fb_ps']:5.3f} "
              f"{row['tau_fb_measured_ps']:5.3f}{extra}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"chgref_check: {error}", file=sys.stderr)
        sys.exit(1)
