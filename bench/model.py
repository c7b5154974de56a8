#!/usr/bin/env python3
"""Model bench: the loop model's parameters from short transistor runs, then cold starts at N = 16, 18 and 20."""

import json
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from analysis import edges, waves  # noqa: E402
from bench.common import (OSCILLATOR, REACHED, RING_EXPONENT, ROOT, SOURCE_LOAD, SUPPLY, BenchError, Corner,  # noqa: E402
                          bench_cpu, code_sources, cpu_seconds, figure, level_source, ring_current,
                          run_ngspice)
from bench.loop import detector_gains, divider_edge, loop_supply, HEADROOM  # noqa: E402
from bench import noise, slots  # noqa: E402
from model import loop_model, noise_budget  # noqa: E402

F_REF = 250e6
T_REF = 1.0 / F_REF
FI_MID = 2048
DIVIDERS = (16, 18, 20)
CTRL_VVP = ROOT / "build" / "rtl" / "ctrl_cosim.vvp"

# supply run
EN_RISE = 5e-9
BAND_STEP = 700e-9  # the regulator's start overshoots and settles for about 400 ns at ss_125c
SUPPLY_STOP = 1000e-9
START_BAND = 8
SETTLE = 150e-9  # a band step must settle within this

# ring sweep on an ideal VREG: VREG at these bands' taps, then FI and FP steps at the middle band
SWEEP_BANDS = (0, 4, 8, 12, 15)
SWEEP_WARM = 2e-9
SWEEP_LEVEL = 2.5e-9
SWEEP_CODE = 3.5e-9
SWEEP_READ = 1.0e-9  # each segment is read from this long after its start
RING_STEP = 4e-12

# ngspice check of the time-domain runs: the first cycles of their noise at N = 20, started at the lock
# presets, compared after the settling cycles
CHECK_CYCLES = 2000
CHECK_SETTLE = 200

# cold starts
T_FIRST = 1e-9
T_RELEASE = 3e-9  # between REF edges
COLD_STOP = 8.5e-6
# div2's output has at least two points in each half period up to 5 GHz at this step
COLD_STEP = 50e-12
N_REGISTER = 0x0
VREF_BYPASSED = 2e-9


def supply_run(corner, load):
    """Bias, ladder and regulator from zero: EN rises, and the band steps from START_BAND up by one.

    Returns the record of VREG, VREF and every ladder tap.
    """
    vdd = corner.vdd
    taps = " ".join(f"v(xladder.tap{band})" for band in range(16))
    deck = f"""* Cupvane supply start-up and band step at {corner.name}
{corner.includes()}
{SUPPLY}
Venable en_src 0 pwl(0 0 {EN_RISE:.6e} 0 {EN_RISE + 20e-12:.6e} {vdd:.4f})
Renable en_src en 1k
{level_source('fbyp', vdd)}{level_source('chg', 0.0)}{code_sources('band', 4, [(0.0, START_BAND), (BAND_STEP, START_BAND + 1)], vdd)}
Xbias vdd 0 en ibldo iblad ibchg bias
{SOURCE_LOAD}
Xladder vdd 0 iblad band3 band2 band1 band0 fbyp vref refladder
Xldo vdd 0 ibldo en vref vreg ldo
Rring vreg 0 {load:.6g}
.tran 0.1n {SUPPLY_STOP:.6e} 0 0.5n uic
.control
run
{REACHED}set numdgt=12
wrdata supply.txt v(en) v(vreg) v(vref) {taps}
.endc
.end
"""
    run_ngspice(deck, corner.folder, "supply", SUPPLY_STOP)
    return waves.read_wrdata(corner.folder / "supply.txt", ["v(en)", "v(vreg)", "v(vref)"]
                             + [f"v(xladder.tap{band})" for band in range(16)])


def supply_figures(data):
    """Tap voltages, VREG's start-up time from EN (to 90%), the band step's time constant and its error
    SETTLE after the step."""
    time, vreg = data["time"], data["v(vreg)"]
    taps = [float(data[f"v(xladder.tap{band})"][-1]) for band in range(16)]
    if not all(b > a for a, b in zip(taps, taps[1:])):
        raise BenchError("supply run: the ladder's taps do not rise with the band")
    before = vreg[(time > BAND_STEP - 20e-9) & (time < BAND_STEP)]
    if before.size < 2:
        raise BenchError("supply run: no record before the band step")
    low, high = float(np.mean(before)), float(vreg[-1])
    if np.ptp(before) > 1e-3:
        raise BenchError(f"supply run: VREG still moves {np.ptp(before) * 1e3:.2f} mV before the band step")
    if abs(low - taps[START_BAND]) > 5e-3 or abs(high - taps[START_BAND + 1]) > 5e-3:
        raise BenchError(f"supply run: VREG {low:.4f} and {high:.4f} V against taps {taps[START_BAND]:.4f} "
                         f"and {taps[START_BAND + 1]:.4f} V")
    enable = edges.crossings(time, data["v(en)"], data["v(en)"][-1] / 2, "rising")
    start = edges.crossings(time, vreg, 0.9 * low, "rising")
    if enable.size == 0 or start.size == 0:
        raise BenchError("supply run: EN or VREG never rose")
    startup = float(start[0] - enable[0])
    after = time > BAND_STEP
    crossing = edges.crossings(time[after], vreg[after], low + (1 - math.exp(-1)) * (high - low), "rising")
    if crossing.size == 0:
        raise BenchError("supply run: VREG did not follow the band step")
    settle_error = float(np.interp(BAND_STEP + SETTLE, time, vreg) - high)
    return {"taps": taps, "startup": startup, "tau_reg": float(crossing[0] - BAND_STEP),
            "settle_error": settle_error, "step": high - low}


def model_startup(tau_bias, tau_reg, tau_fast=VREF_BYPASSED, step=0.1e-9, stop=3e-6):
    """Time from EN to VREG at 90% in the model's bias, VREF and regulator lags (first order each)."""
    bias = vref = vreg = 0.0
    for index in range(int(stop / step)):
        bias += step * (1 - bias) / tau_bias
        vref += step * (bias - vref) / tau_fast
        vreg += step * (vref - vreg) / tau_reg
        if vreg >= 0.9:
            return (index + 1) * step
    return math.inf


def fit_bias(startup, tau_reg):
    """The bias time constant that gives the measured start-up with the regulator's own time constant."""
    low, high = 0.1e-9, 2e-6
    if model_startup(low, tau_reg) >= startup:
        return low  # the regulator alone is already as slow as the measured start
    if model_startup(high, tau_reg) <= startup:
        raise BenchError(f"no bias time constant gives a start-up of {startup * 1e9:.0f} ns")
    for _ in range(40):
        middle = math.sqrt(low * high)
        if model_startup(middle, tau_reg) < startup:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def sweep_plan(taps):
    """Segments (start, end, VREG, FI, FP) of the ring sweep."""
    middle = taps[SWEEP_BANDS[2]]
    plan = [(0.0, SWEEP_WARM, middle, FI_MID, 0)]
    for band in SWEEP_BANDS:
        plan.append((plan[-1][1], plan[-1][1] + SWEEP_LEVEL, taps[band], FI_MID, 0))
    for fine, proportional in ((FI_MID + 1024, 0), (FI_MID - 1024, 0), (FI_MID, 0), (FI_MID, 7), (FI_MID, 0)):
        plan.append((plan[-1][1], plan[-1][1] + SWEEP_CODE, middle, fine, proportional))
    return plan


def ring_sweep(corner, taps):
    """The ring on an ideal VREG stepped through the plan; the frequency of each segment."""
    vdd = corner.vdd
    plan = sweep_plan(taps)
    stop = plan[-1][1]
    points = []
    for start, _, vreg, _, _ in plan:
        points += [(start, points[-1][1]), (start + 20e-12, vreg)] if points else [(0.0, vreg)]
    supply = "Vreg vreg_ring 0 pwl(" + " ".join(f"{t:.6e} {v:.6f}" for t, v in points) + ")\n"
    deck = f"""* Cupvane ring sweep on an ideal VREG at {corner.name}
{corner.includes()}
{SUPPLY}
{supply}{code_sources('fi', 12, [(start, fine) for start, _, _, fine, _ in plan], vdd)}{code_sources('fp', 3, [(start, proportional) for start, _, _, _, proportional in plan], vdd)}
{OSCILLATOR}.ic v(r0)=0 v(r1)={plan[0][2]:.6f} v(r2)=0
.tran {RING_STEP:g} {stop:.6e} 0 {RING_STEP:g} uic
.control
run
{REACHED}set numdgt=15
wrdata sweep.txt v(clk_out) i(vreg)
.endc
.end
"""
    run_ngspice(deck, corner.folder, "sweep", stop)
    data = waves.read_wrdata(corner.folder / "sweep.txt", ["v(clk_out)", "i(vreg)"])
    rising = edges.crossings(data["time"], data["v(clk_out)"], vdd / 2, "rising")
    readings = []
    for start, end, vreg, fine, proportional in plan:
        inside = edges.window(rising, start + SWEEP_READ, end)
        if inside.size < 3:
            raise BenchError(f"ring sweep: the ring does not run at VREG {vreg:.4f} V")
        # the mean over whole periods, from the supply into the ring, its driver and its banks
        whole = (data["time"] >= inside[0]) & (data["time"] <= inside[-1])
        current = -np.trapezoid(data["i(vreg)"][whole], data["time"][whole]) / (inside[-1] - inside[0])
        readings.append({"vreg": vreg, "fi": fine, "fp": proportional, "f": 1.0 / edges.mean_period(inside),
                         "current": float(current)})
    return readings


def sweep_figures(readings):
    """F(VREG) at FI_mid and FP 0, K_FI, K_FP and K_VREG near 5 GHz, from the sweep's readings."""
    levels = readings[1:1 + len(SWEEP_BANDS)]
    up, down, base, seven, again = readings[1 + len(SWEEP_BANDS):]
    table = [(row["vreg"], row["f"]) for row in levels]
    if not all(row["current"] > 0 for row in levels):
        raise BenchError("ring sweep: the ring draws no current at some VREG: " +
                         ", ".join(f"{row['vreg']:.4f} V {row['current'] * 1e3:.3f} mA" for row in levels))
    if not all(b[0] > a[0] and b[1] > a[1] for a, b in zip(table, table[1:])):
        raise BenchError("ring sweep: the frequency does not rise with VREG: " +
                         ", ".join(f"{v:.4f} V {f / 1e9:.3f} GHz" for v, f in table))
    k_fi = (up["f"] - down["f"]) / (up["fi"] - down["fi"])
    k_fp = (seven["f"] - (base["f"] + again["f"]) / 2) / 7
    if not (k_fi > 0 and k_fp > 0):
        raise BenchError(f"ring sweep: fine gains {k_fi / 1e6:.4f} and {k_fp / 1e6:.4f} MHz a code")
    pairs = list(zip(table, table[1:]))
    lower, upper = min(pairs, key=lambda pair: abs((pair[0][1] + pair[1][1]) / 2 - 5e9))
    k_vreg = (upper[1] - lower[1]) / (upper[0] - lower[0])
    return {"table": table, "k_fi": k_fi, "k_fp": k_fp, "k_vreg": k_vreg,
            "currents": [(row["vreg"], row["current"]) for row in levels]}


def sweep_current(sweep, vreg):
    """The ring's current at vreg, from the nearest level of the sweep scaled by the cube law."""
    level, current = min(sweep["currents"], key=lambda pair: abs(pair[0] - vreg))
    return current * (vreg / level) ** RING_EXPONENT


def divider_run(corner):
    """div2 and div8to10 at N f_ref for N = 16, 18, 20, released from reset between clock edges.

    Returns where the restarted DIV sits against REF: the delay from the release to DIV's first rising
    edge, plus the half period from REF's edge to the release, folded into half a reference period
    either way.
    """
    vdd = corner.vdd
    release = 3.0e-9
    stop = release + 9e-9
    lines = []
    for n_div in DIVIDERS:
        period = 1.0 / (n_div * F_REF)
        sel = (n_div - 16) // 2
        lines.append(f"Vck{n_div} ck{n_div} 0 pulse(0 {vdd:.4f} {period / 4:.6e} 15p 15p {period / 2 - 15e-12:.6e} {period:.6e})")
        lines.append(f"Vsel1_{n_div} sel1_{n_div} 0 {vdd * (sel >> 1):.4f}")
        lines.append(f"Vsel0_{n_div} sel0_{n_div} 0 {vdd * (sel & 1):.4f}")
        lines.append(f"Xhalf{n_div} vdd 0 ck{n_div} rstn q{n_div} rq{n_div} div2")
        lines.append(f"Xdiv{n_div} vdd 0 q{n_div} rq{n_div} sel1_{n_div} sel0_{n_div} div{n_div} div8to10")
        lines.append(f"Cdiv{n_div} div{n_div} 0 1f")
    deck = f"""* Cupvane divider restart at {corner.name}
{corner.includes()}
Vdd vdd 0 {vdd:.4f}
Vrstn rstn 0 pwl(0 0 {release:.6e} 0 {release + 20e-12:.6e} {vdd:.4f})
{chr(10).join(lines)}
.tran 2p {stop:.6e} 0 5p uic
.control
run
{REACHED}set numdgt=15
wrdata divider.txt v(rstn) {' '.join(f'v(div{n_div})' for n_div in DIVIDERS)}
.endc
.end
"""
    run_ngspice(deck, corner.folder, "divider", stop)
    data = waves.read_wrdata(corner.folder / "divider.txt", ["v(rstn)"] + [f"v(div{n_div})" for n_div in DIVIDERS])
    return divider_delays(data, vdd)


def divider_delays(data, vdd):
    time = data["time"]
    released = edges.crossings(time, data["v(rstn)"], vdd / 2, "rising")
    if released.size != 1:
        raise BenchError("divider run: RSTN does not rise once")
    delays = {}
    for n_div in DIVIDERS:
        rising = edges.window(edges.crossings(time, data[f"v(div{n_div})"], vdd / 2, "rising"), released[0])
        if rising.size < 2:
            raise BenchError(f"divider run: DIV at N = {n_div} does not run after the release")
        period = rising[1] - rising[0]
        if abs(period - T_REF) > 2e-12:
            raise BenchError(f"divider run: DIV at N = {n_div} runs at {period * 1e9:.4f} ns, not {T_REF * 1e9:g} ns")
        # The logic releases the divider on CLKREF's falling edge, half a period after REF's edge.
        delay = rising[0] - released[0] + T_REF / 2
        delays[n_div] = (delay + T_REF / 2) % T_REF - T_REF / 2
    return delays


def vref_filter(corner):
    """The ladder's VREF filter time constant with the bypass open, Rfilt Cfilt at the corner's scales."""
    text = corner.netlist.read_text()
    header = corner.header.read_text()
    values = {}
    for name, scale in (("Rfilt", "rscale"), ("Cfilt", "cscale")):
        match = re.search(rf"^{name}\s+\S+\s+\S+\s+\{{([0-9.eE+-]+)(meg|[kpfnu]?)\*{scale}\}}", text,
                          re.MULTILINE | re.IGNORECASE)
        factor = re.search(rf"\b{scale}\s*=\s*([0-9.eE+-]+)", header)
        if not match or not factor:
            raise BenchError(f"no {name} with {scale} in the netlist, or no {scale} in the header")
        unit = {"meg": 1e6, "k": 1e3, "p": 1e-12, "f": 1e-15, "n": 1e-9, "u": 1e-6, "": 1.0}[match.group(2).lower()]
        values[name] = float(match.group(1)) * unit * float(factor.group(1))
    return values["Rfilt"] * values["Cfilt"]


def model_parameters(vdd, supply, sweep, gains, delays, tau_bias, tau_filter):
    table = sweep["table"]
    params = {"vdd": vdd, "tau_bias": tau_bias, "tau_fast": VREF_BYPASSED, "tau_filter": tau_filter,
              "tau_reg": supply["tau_reg"], **{f"vtap{band}": supply["taps"][band] for band in range(16)},
              "vr0": 0.0, "k_fi": sweep["k_fi"] / 1e9, "k_fp": sweep["k_fp"] / 1e9,
              "k_spd": gains["k_spd"] * 1e-12, "t_mid": gains["t_mid"] * 1e12,
              "t_top": (gains["t_mid"] + HEADROOM) * 1e12, "v_zero": gains["v_zero"],
              "trim_lsb": gains["trim_lsb_gain"], "v_fb": gains["v_fb"], "alpha": gains["alpha"], "offset": 0.0}
    for point, (vreg, frequency) in enumerate(table, start=1):
        params[f"vr{point}"] = vreg
        params[f"fr{point}"] = frequency / 1e9
    for n_div in DIVIDERS:
        params[f"div_delay{n_div}"] = delays[n_div] * 1e12
    return params


def cold_settings(n_div):
    return {"n": n_div, "t_first": T_FIRST, "t_release": T_RELEASE, "t_stop": COLD_STOP, "max_step": COLD_STEP,
            # written in the middle of the sixth REF cycle, after the reset synchroniser has let go, so that one
            # CLKREF edge samples it
            "reg_time": T_FIRST + 5 * T_REF + T_REF / 2, "reg_addr": N_REGISTER, "reg_value": n_div}


def cold_start(folder, params, n_div):
    settings = cold_settings(n_div)
    data, cpu = loop_model.cold_start_run(folder, params, settings, CTRL_VVP)
    summary = loop_model.lock_summary(data, params, settings)
    summary["cpu"] = cpu
    return summary


def lock_presets(params, n_div=20):
    """Band, FI and TRIM at which the model sits at N f_ref with its detector centred, from its parameters."""
    table = [(params[f"vr{point}"], params[f"fr{point}"] * 1e9) for point in range(1, 6)]
    volts, hertz = zip(*table)
    target = n_div * F_REF
    band = min(range(16), key=lambda b: abs(np.interp(params[f"vtap{b}"], volts, hertz) - target))
    # FP averages 4.5 in the 1x gear
    base = np.interp(params[f"vtap{band}"], volts, hertz) + 4.5 * params["k_fp"] * 1e9
    fine = int(round(FI_MID + (target - base) / (params["k_fi"] * 1e9)))
    trim = int(round(64 + (params["vdd"] / 2 + params["offset"] - params["v_zero"]) / params["trim_lsb"]))
    if not (0 <= fine <= 4095 and 0 <= trim <= 127):
        raise BenchError(f"no lock preset for the noise run (band {band}, FI {fine}, TRIM {trim})")
    return band, fine, trim


def noise_check(folder, params, result, loop):
    """The loop's cycle equations and the ngspice model on the same CHECK_CYCLES of the long runs' noise.

    Both start at the model's lock presets with FI moved by the DCO's own mean frequency over the first
    cycles, and both read the DIV time error without the error added at the detector. Returns the rms of
    that error and its jitter over the band, each from both.
    """
    band, fine, trim = lock_presets(params)
    loop = {**noise_budget.LOOP, **loop}
    drift, added = noise_budget.noise_sequences(result, loop, noise_budget.WARM_UP + noise_budget.CYCLES)
    drift, added = drift[:CHECK_CYCLES + 1], added[:CHECK_CYCLES + 1]
    c = 1 / (F_REF * loop["n"] * F_REF)
    fine += int(round(float(np.mean(drift[:256])) / (c * params["k_fi"] * 1e9)))
    quiet = dict(params, div_delay16=0.0, div_delay18=0.0, div_delay20=0.0)
    settings = {"n": 20, "band": band, "trim": trim, "fi": fine, "t_first": T_FIRST, "t_release": T_FIRST + T_REF + 3e-9,
                "t_stop": T_FIRST + (CHECK_CYCLES + 0.5) * T_REF, "max_step": COLD_STEP}
    spice = loop_model.noise_run(folder, quiet, settings, -drift / c, added)
    count = spice["te"].size

    volts, hertz = zip(*[(params[f"vr{point}"], params[f"fr{point}"] * 1e9) for point in range(1, 6)])
    preset = (np.interp(params[f"vtap{band}"], volts, hertz) + params["k_fi"] * 1e9 * (fine - FI_MID)
              + 4.5 * params["k_fp"] * 1e9)
    lock_point = (params["vdd"] / 2 + params["offset"] - params["v_zero"]
                  - params["trim_lsb"] * (trim - 64)) / params["k_spd"] * 1e-12
    # pi_filter leaves reset between REF edges 1 and 2
    equations = noise_budget.loop_run(loop, drift[:count], added[:count], lock_point=lock_point,
                                      f_offset=preset - loop["n"] * F_REF, fi_start=fine, run_from=2)
    figures = {"cycles": count - CHECK_SETTLE, "cpu": spice["cpu"]}
    for name, error in (("equations", equations["out"]), ("spice", spice["te"] - added[:count])):
        kept = error[CHECK_SETTLE:]
        figures[f"{name}_rms_ps"] = float(np.std(kept)) * 1e12
        figures[f"{name}_mean_ps"] = float(np.mean(kept)) * 1e12
        figures[f"{name}_jitter_ps"] = math.sqrt(noise_budget.band_power(kept, F_REF, *noise_budget.BAND)) * 1e12
    return figures


def tone_figures(result, loop):
    """The loop's bandwidth from tones at the detector's input, at the budget's noise and with the ring and
    regulator raised as for jitter_noise20."""
    found = {}
    for name, scale in (("", 1.0), ("_noise20", noise_budget.RAISED)):
        tones = noise_budget.tone_bandwidth(result, loop, scale=scale, rails=True)
        if tones["on_rail"]:
            print(f"tone bandwidth at noise x{scale:g}: no -3 dB point among the tones, so the figure is the "
                  f"end tone where the response gives out")
        print(f"tone response at noise x{scale:g}, mean of seeds {', '.join(map(str, noise_budget.TONE_SEEDS))} "
              f"(MHz: |H|): " + " ".join(f"{f / 1e6:.1f}: {m:.2f}" for f, m in zip(tones["frequency"], tones["magnitude"])))
        print(f"tone bandwidth at noise x{scale:g}: {tones['bandwidth_hz'] / 1e6:.2f} MHz from the mean, "
              + ", ".join(f"{b / 1e6:.2f}" for b in tones["seed_bandwidths_hz"]) + " MHz seed by seed")
        figure(f"tone_bandwidth{name}_mhz", tones["bandwidth_hz"] / 1e6)
        figure(f"tone_peaking{name}_db", tones["peaking_db"])
        found[scale] = tones
    return found


def main():
    sys.stdout.reconfigure(line_buffering=True)
    corner = Corner()
    for path in (loop_model.RING_OSDI, CTRL_VVP, ROOT / "build" / "osdi" / "dco.osdi"):
        if not path.is_file():
            raise BenchError(f"{path} does not exist (make all builds it)")

    # block measurements
    load = 0.486 / ring_current(0.486)
    supply = supply_figures(supply_run(corner, load))
    print("taps (V): " + " ".join(f"{tap:.4f}" for tap in supply["taps"]))
    sweep = sweep_figures(ring_sweep(corner, supply["taps"]))
    print("F(VREG) at FI 2048, FP 0: " + ", ".join(f"{v:.4f} V {f / 1e9:.4f} GHz" for v, f in sweep["table"]))
    delays = divider_run(corner)
    band = min(range(16), key=lambda b: abs(np.interp(supply["taps"][b], *zip(*sweep["table"])) - 5e9))
    found = {"band": band, "vref": supply["taps"][band], "current": sweep_current(sweep, supply["taps"][band])}
    found["supply"] = loop_supply(corner, found)
    found.update(divider_edge(corner.moved("divider")))
    gains = detector_gains(corner.moved("gains"), found)
    tau_bias = fit_bias(supply["startup"], supply["tau_reg"])
    tau_filter = vref_filter(corner)
    params = model_parameters(corner.vdd, supply, sweep, gains, delays, tau_bias, tau_filter)
    (corner.folder / "model_parameters.json").write_text(json.dumps(params, indent=1))
    measured_cpu = cpu_seconds()

    figure("k_vreg_ghz_per_v", sweep["k_vreg"] / 1e9)
    figure("k_fi_mhz", sweep["k_fi"] / 1e6)
    figure("k_fp_mhz", sweep["k_fp"] / 1e6)
    figure("k_spd_mv_per_ps", gains["k_spd"] * 1e-9)
    figure("v_fb_mv", gains["v_fb"] * 1e3)
    figure("alpha", gains["alpha"])
    figure("trim_lsb_mv", gains["trim_lsb_gain"] * 1e3)
    figure("t_mid_ps", gains["t_mid"] * 1e12)
    figure("div_delay_ps", delays[20] * 1e12)
    figure("vref_filter_us", tau_filter * 1e6)
    figure("ring_current_ma", found["current"] * 1e3)
    figure("startup_ns", supply["startup"] * 1e9)
    figure("tau_reg_ns", supply["tau_reg"] * 1e9)
    figure("band_step_error_mv", supply["settle_error"] * 1e3)
    figure("measure_cpu_min", measured_cpu / 60)

    # cold starts, side by side
    with ThreadPoolExecutor(slots.workers(len(DIVIDERS))) as pool:
        futures = {n_div: pool.submit(cold_start, corner.folder / f"cold_n{n_div}", params, n_div)
                   for n_div in DIVIDERS}
    summaries, failed = {}, []
    for n_div, future in futures.items():
        try:
            summaries[n_div] = future.result()
        except loop_model.ModelError as error:
            failed.append(f"N = {n_div}: {error}")
    if failed:
        raise BenchError("; ".join(failed))
    for n_div, summary in summaries.items():
        te = summary.pop("te")
        lock = "none" if summary["lock_time"] is None else f"{summary['lock_time'] * 1e6:.3f} us"
        print(f"cold start N = {n_div}: locked at {lock}, band {summary['band']}, FI {summary['fi']:.0f}, "
              f"TRIM {summary['trim']:.0f}, te over the final cycles {summary['te_mean'] * 1e12:+.2f} ps mean, "
              f"{summary['te_pp'] * 1e12:.2f} ps pp, {summary['cpu']:.1f} CPU-s")
        print(f"cold start N = {n_div} te of the final 32 cycles (ps): " + " ".join(f"{t * 1e12:.1f}" for t in te[-32:]))
        for problem in summary["problems"]:
            print(f"cold start N = {n_div}: {problem}")
    counted = [summary for summary in summaries.values() if summary["counted"]]

    # noise budget at the 5.0 GHz preset
    # lock_presets picks the same band as found, from the same sweep
    preset = {key: value for key, value in found.items() if key != "supply"}
    _, fine, _ = lock_presets(params)
    measured = noise.measure(corner.moved("noise_budget"), dict(preset, fi=fine, t_mid=gains["t_mid"]),
                             gains={"k_vreg": sweep["k_vreg"], "k_fi": sweep["k_fi"]})
    loop = {"k_spd": gains["k_spd"], "v_fb": gains["v_fb"], "alpha": gains["alpha"], "k_fi": sweep["k_fi"],
            "k_fp": sweep["k_fp"], "t_mid": gains["t_mid"], "headroom": HEADROOM}
    noise.save(corner.folder / "noise_budget.json", measured, None, loop)
    result = noise_budget.budget(measured, loop)
    before = time.process_time()
    runs = noise_budget.time_domain_figures(result, loop)
    runs_cpu = time.process_time() - before
    noise.report(result, runs)
    before = time.process_time()
    runs["tones"] = tone_figures(result, loop)
    figure("tone_cpu_s", time.process_time() - before)
    noise.save(corner.folder / "noise_budget.json", measured, result, loop, runs)
    figure("time_domain_cpu_s", runs_cpu)
    check = noise_check(corner.folder / "noise", params, result, loop)
    print(f"noise check: {check['cycles']} cycles of the same noise after {CHECK_SETTLE} settling cycles, DIV's "
          f"time error {check['equations_rms_ps']:.2f} ps rms (cycle equations) and {check['spice_rms_ps']:.2f} "
          f"(ngspice model), means {check['equations_mean_ps']:+.2f} and {check['spice_mean_ps']:+.2f} ps, "
          f"jitter {check['equations_jitter_ps']:.2f} and {check['spice_jitter_ps']:.2f} ps, "
          f"{check['cpu']:.1f} CPU-s in ngspice")
    figure("check_equations_jitter_ps", check["equations_jitter_ps"])
    figure("check_spice_jitter_ps", check["spice_jitter_ps"])
    figure("check_difference_pct", 100 * abs(check["spice_jitter_ps"] / check["equations_jitter_ps"] - 1))
    figure("check_spice_cpu_s", check["cpu"])
    figure("model_locked_runs", len(counted))
    if len(counted) == len(DIVIDERS):
        figure("lock_time_us", max(summary["lock_time"] for summary in counted) * 1e6)
    else:
        print("model bench: not every cold start reached a qualified lock, so lock_time_us is not printed",
              file=sys.stderr)
    figure("model_cpu_min", (cpu_seconds() + time.process_time()) / 60)


def by_hand(n_div=20):
    """A cold start in build/model with the committed tt_25c parameters, for a look at its waveforms."""
    params = json.loads((ROOT / "model" / "params_tt.json").read_text())
    folder = ROOT / "build" / "model"
    summary = cold_start(folder, params, n_div)
    summary.pop("te")
    print(f"cold start at N = {n_div} in {folder}: {summary}")


if __name__ == "__main__":
    try:
        if sys.argv[1:] == ["--by-hand"]:
            by_hand()
            sys.exit(0)
        main()
    except (BenchError, loop_model.ModelError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        bench_cpu()
