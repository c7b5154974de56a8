#!/usr/bin/env python3
"""Noise measurements of the jitter budget: ring ISF and device noise, VREG noise, detector noise."""

import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from analysis import edges, waves  # noqa: E402
from bench import slots, supply  # noqa: E402
from bench.common import (REACHED, BenchError, bus, code_bits, figure,  # noqa: E402
                          level_source, run_ngspice, supply_state)

BOLTZMANN = 1.380649e-23
NODES = ("r0", "r1", "r2")
KICKS = 14  # a node
BIAS_POINTS = 24  # a period
KICK_CHARGE = 3e-15
KICK_WIDTH = 2e-12
KICK_SPACING = 3  # ring periods from one kick to the next
WARM_UP = 1e-9
GOLDEN = 0.6180339887
ISF_STEP = 1e-12
NOISE_SWEEP = "dec 10 1k 10g"
FLICKER_BELOW = 1e5  # the flicker coefficient is read from points below this frequency
WHITE_ABOVE = 1e9


def bank_load(netlist, fine, proportional):
    """The fine bank's capacitor devices with their plates tied to the level the plate inverters hold.

    A high bit drives its plate low. The plate inverters and the bank driver are static in lock, and
    leaving them out of the kick run cuts its devices to a third.
    """
    text = Path(netlist).read_text()
    match = re.search(r"^\.subckt finebank (.*?)$(.*?)^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise BenchError(f"no finebank subcircuit in {netlist}")
    bits = dict(zip(bus("fi", 12) + bus("fp", 3), code_bits(fine, 12) + code_bits(proportional, 3)))
    lines = []
    for line in match.group(2).splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("N") or len(fields) < 5 or fields[2] != "X":
            continue
        plate = fields[1]
        bit = plate.lower().replace("plate", "")
        if fields[3] != plate or bit not in bits:
            raise BenchError(f"finebank: unexpected capacitor device '{line.strip()}'")
        level = "VSS" if bits[bit] else "VREG"
        lines.append(" ".join([fields[0], level, "X", level] + fields[4:]).split("$")[0].rstrip())
    if len(lines) != 15:
        raise BenchError(f"finebank: found {len(lines)} capacitor devices, expected 15")
    return ".subckt bankload VREG VSS X\n" + "\n".join(lines) + "\n.ends\n"


def ring_deck(corner, found, title, kicks, stop, output, step):
    """The ring with its banks' capacitors and the output buffer on an ideal VREG, with charge kicks.

    kicks is a list of (time, node, charge), each a triangle of KICK_WIDTH.
    """
    vdd, vreg = corner.vdd, found["vreg"]
    sources = []
    for node in NODES:
        points = ["0 0"]
        for time, target, charge in kicks:
            if target == node:
                peak = 2 * charge / KICK_WIDTH
                points.append(f"{time:.6e} 0 {time + KICK_WIDTH / 2:.6e} {peak:.6e} {time + KICK_WIDTH:.6e} 0")
        sources.append(f"Ikick_{node} 0 {node} pwl({' '.join(points)})")
    banks = "".join(f"Xload{index} vreg_ring 0 {node} bankload\n" for index, node in enumerate(NODES))
    return f"""* Cupvane ring kicks ({title}) at {corner.name}, {corner.temp:g} C, FI {found['fi']}
{corner.includes()}{bank_load(corner.netlist, found['fi'], supply.FP_MID)}
Vdd vdd 0 {vdd:.4f}
Vreg vreg_ring 0 {vreg:.6g}
Xring vreg_ring 0 r0 r1 r2 ring
{banks}Xbuffer vdd 0 r0 clk_out clk_div outbuf
Cload clk_out 0 30f
Ndivp div_in clk_div vdd vdd pmos_rvt nfin=8
Ndivn div_in clk_div 0 0 nmos_rvt nfin=8
{chr(10).join(sources)}
.ic v(r0)=0 v(r1)={vreg:.6g} v(r2)=0
.tran {step:g} {stop:.6e} 0 {step:g} uic
.control
run
{REACHED}set numdgt=15
wrdata {output} v(r0) v(r1) v(r2)
rusage all
.endc
.end
"""


def kick_plan(period):
    """Kick times, nodes and charges, the nodes in turn.

    A node's phases step by the golden ratio of a period, so they spread over the cycle whatever the
    ring's period turns out to be. Signs alternate so the ring stays near its unkicked phase.
    """
    kicks = []
    for index in range(KICKS * len(NODES)):
        node = NODES[index % len(NODES)]
        phase = (0.5 + (index // len(NODES)) * GOLDEN) % 1.0
        time = WARM_UP + (index * KICK_SPACING + phase) * period
        kicks.append((time, node, KICK_CHARGE * (1 if index % 2 == 0 else -1)))
    return kicks


def kick_shifts(rising, kicks, spacing=KICK_SPACING):
    """Phase (fraction of a period after R0 rises) and edge shift per charge (s/C) of every kick.

    The ring runs on an ideal supply, so between kicks its period is constant. Each shift is the edge
    spacing across the kick, from the last edge before it to the last edge before the next kick, less
    whole periods. The period is the median spacing, which the kicks barely move. Also returns how far
    the edges still move in the last period before the next kick, as a share of the largest shift.
    """
    rising = np.asarray(rising)
    period = float(np.median(np.diff(rising[rising > kicks[0][0]])))
    phases = {node: [] for node in NODES}
    shifts = {node: [] for node in NODES}
    unsettled = 0.0
    largest = 1e-18
    for index, (time, node, charge) in enumerate(kicks):
        earlier = np.flatnonzero(rising < time)
        if earlier.size == 0:
            raise BenchError(f"no edge before the kick at {time:.4e} s")
        before = earlier[-1]
        if index + 1 < len(kicks):
            after = np.flatnonzero(rising < kicks[index + 1][0])[-1]
        else:
            after = before + spacing
        if after - before < 2 or after >= rising.size:
            raise BenchError(f"fewer than two periods after the kick at {time:.4e} s")
        shift = rising[after] - rising[before] - (after - before) * period
        phases[node].append(((time - rising[before]) / period) % 1.0)
        shifts[node].append(shift / charge)
        unsettled = max(unsettled, abs(rising[after] - rising[after - 1] - period))
        largest = max(largest, abs(shift))
    return ({node: np.array(values) for node, values in phases.items()},
            {node: np.array(values) for node, values in shifts.items()}, period, unsettled / largest)


def isf(corner, found, step=None, name="isf"):
    """Edge shift per kicked charge on each node over the cycle, from one run of the ring."""
    step = ISF_STEP if step is None else step
    period = 1.0 / found["f"]
    kicks = kick_plan(period)
    stop = kicks[-1][0] + (KICK_SPACING + 2) * period
    run_ngspice(ring_deck(corner, found, name, kicks, stop, f"{name}.txt", step), corner.folder, name, stop)
    data = waves.read_wrdata(corner.folder / f"{name}.txt", ["v(r0)", "v(r1)", "v(r2)"])
    rising = edges.crossings(data["time"], data["v(r0)"], found["vreg"] / 2, "rising")
    phases, shifts, measured, unsettled = kick_shifts(rising, kicks)
    largest = max(float(np.max(np.abs(values))) for values in shifts.values()) * KICK_CHARGE
    print(f"ISF run {name}: period {measured * 1e12:.3f} ps, {len(kicks)} kicks of {KICK_CHARGE * 1e15:g} fC, "
          f"largest shift {largest * 1e12:.4f} ps, edges still moving by at most {unsettled * 100:.1f}% of it "
          f"in the period before the next kick")
    bias = bias_points(data, rising, measured)
    return {"phases": phases, "shifts": shifts, "period": measured, "bias": bias, "unsettled": unsettled}


def bias_points(data, rising, period):
    """Node voltages at BIAS_POINTS phases of the last whole period, the phase counted from R0 rising."""
    start = rising[-2]
    if rising[-1] - start < 0.9 * period:
        raise BenchError("the ISF run's last period is incomplete")
    times = start + np.arange(BIAS_POINTS) / BIAS_POINTS * period
    return {node: np.interp(times, data["time"], data[f"v({node})"]) for node in NODES}


def sense_lines(node, name):
    """A source holding node at a level and a noiseless sense of the current through it (1 V/A)."""
    return f"V{name} {node} 0 0\nH{name} sense_{name} 0 V{name} 1\nR{name}_sense sense_{name} 0 1g\n"


def noise_spectra(corner, name, body, runs):
    """One deck of noise analyses; runs is a list of (label, setup lines, output, input source).

    Returns {label: (frequency, onoise_spectrum, inoise_spectrum)}.
    """
    control = []
    for index, (label, setup, output, source) in enumerate(runs):
        control.append(f"{setup}noise {output} {source} {NOISE_SWEEP}\nsetplot noise{2 * index + 1}\n"
                       f"wrdata {label}.txt onoise_spectrum inoise_spectrum\nsetplot const")
    text = f"""* Cupvane {name} at {corner.name}, {corner.temp:g} C
{corner.includes()}{body}
Vnoise_in noise_in 0 dc 0 ac 1
Rnoise_in noise_in 0 1k
.option sparse
.control
{chr(10).join(control)}
rusage all
.endc
.end
"""
    supply.run_deck(corner, name, text)
    spectra = {}
    for label, *_ in runs:
        data = supply.spectrum(corner.folder / f"{label}.txt", ["onoise_spectrum", "inoise_spectrum"])
        spectra[label] = (data["frequency"], data["onoise_spectrum"], data["inoise_spectrum"])
    return spectra


def white_and_flicker(frequency, density):
    """Coefficients (A, B) of A/f + B for a one-sided density given as its square root.

    A comes from the points below FLICKER_BELOW less the white level, and B from the median of the
    points between FLICKER_BELOW and WHITE_ABOVE less A/f, so a roll-off at the top is left out.
    """
    power = np.asarray(density) ** 2
    frequency = np.asarray(frequency)
    middle = (frequency >= FLICKER_BELOW) & (frequency <= WHITE_ABOVE)
    low = frequency < FLICKER_BELOW
    if middle.sum() < 3 or low.sum() < 2 or not np.all(np.isfinite(power)):
        raise BenchError("noise spectrum too short or not finite")
    white = float(np.median(power[middle]))
    for _ in range(3):
        flicker = float(np.median(np.clip(power[low] - white, 0.0, None) * frequency[low]))
        white = float(np.median(np.clip(power[middle] - flicker / frequency[middle], 0.0, None)))
    return flicker, white


def ring_noise(corner, found, bias):
    """Short-circuit noise current into each ring node at each bias point of the cycle.

    The ring's nodes are held at their voltages of that phase and the current through each holding
    source is the node's noise current, thermal and flicker, which the .noise of every device gives.
    """
    body = (f"Vreg vreg 0 {found['vreg']:.6g}\nXring vreg 0 r0 r1 r2 ring\n"
            + "".join(sense_lines(node, f"hold_{node}") for node in NODES))
    runs = []
    for point in range(BIAS_POINTS):
        setup = "".join(f"alter vhold_{node} dc={bias[node][point]:.6f}\n" for node in NODES)
        for node in NODES:
            runs.append((f"ring_{point}_{node}", setup if node == NODES[0] else "", f"v(sense_hold_{node})",
                         "vnoise_in"))
    spectra = noise_spectra(corner, "ring_noise", body, runs)
    flicker = {node: np.zeros(BIAS_POINTS) for node in NODES}
    white = {node: np.zeros(BIAS_POINTS) for node in NODES}
    for point in range(BIAS_POINTS):
        for node in NODES:
            frequency, density, _ = spectra[f"ring_{point}_{node}"]
            flicker[node][point], white[node][point] = white_and_flicker(frequency, density)
    return {"flicker": flicker, "white": white}


def vreg_noise(corner, found, state):
    """VREG's noise density with bias, ladder and regulator, the VREF filter in, from the supply bench."""
    small = supply.regulator_ac(corner, found, state)
    return {"frequency": small["noise_frequency"], "density": small["noise"]}


# The detector's capacitors, as the architecture sets them
C_VS1 = 100e-15
C_2 = 400e-15
# The integration ends when X or Y has fallen this far, so the latch's NMOS conduct
LATCH_ENTRY = 0.05
# P and Q are held this far below VDD, early in the integration while the latch's NMOS are still off
INTEGRATING = 0.1


def detector_noise(corner, found, state):
    """Current noise of chgsrc in its window and the comparator's input noise, with bias on transistors.

    The window in lock is found["t_mid"], the detector gain run's own T_mid.

    The comparator is held in its integration phase: clock high, X and Y precharged at VDD and P and Q
    early in their fall. The difference of the pair's currents is its output, and its noise referred to
    VS2 through the pair's transconductance, over the noise bandwidth 1 / (2 T) of an integration that
    lasts the time T the comparator's own transient gives (integration_time), is its input noise.
    """
    vdd = corner.vdd
    window = found["t_mid"]
    middle = 2e-3 / 1e-12 * window / 2
    guess = "".join(f".nodeset v({node})={value:.6g}\n" for node, value in sorted(state.items())
                    if node.startswith(("xbias.", "ibchg", "ibldo", "iblad")))
    held = "".join(f"V{node} xcomp.{node} 0 {level:.4f}\n" for node, level in
                   (("p", vdd - INTEGRATING), ("q", vdd - INTEGRATING), ("x", vdd), ("y", vdd)))
    body = f"""Vdd vdd 0 {vdd:.4f}
{level_source('en', vdd)}Xbias vdd 0 en ibldo iblad ibchg bias
Rldo ibldo 0 {state['ibldo'] / 10e-6:.6g}
Rladder iblad 0 {state['iblad'] / 11e-6:.6g}
Vchg chg 0 {vdd:.4f}
Xsource vdd 0 ibchg chg vs1 chgsrc
{sense_lines('vs1', 'vs1').replace('0 0', f'0 {middle:.4f}', 1)}Vvs2 vs2 0 dc {vdd / 2:.4f} ac 1
Vcmp cmp 0 {vdd:.4f}
Xcomp vdd 0 vs2 cmp dec strongarm
{held}Hp sense_p 0 Vp 1
Hq sense_q sense_p Vq -1
Rsense_q sense_q 0 1g
{guess}"""
    runs = [("source", "op\nprint i(vvs1) v(xcomp.vref) i(vp) i(vq)\n", "v(sense_vs1)", "vnoise_in"),
            ("comparator", "", "v(sense_q)", "vvs2")]
    spectra = noise_spectra(corner, "detector_noise", body, runs)
    log = (corner.folder / "detector_noise.log").read_text()
    printed = dict(re.findall(r"^(i\(vvs1\)|v\(xcomp.vref\)|i\(vp\)|i\(vq\)) = (\S+)", log, re.MULTILINE))
    if len(printed) != 4:
        raise BenchError("detector_noise: no operating point printed")
    current = abs(float(printed["i(vvs1)"]))
    frequency, density, _ = spectra["source"]
    comparator_frequency, output, referred = spectra["comparator"]
    band = (comparator_frequency >= 1e8) & (comparator_frequency <= 1e10)
    comparator_density = float(np.median(referred[band]))
    transconductance = float(np.median(output[band] / referred[band]))
    cscale = float(re.search(r"cscale\s*=\s*(\S+)", corner.header.read_text()).group(1))
    integrate = integration_time(corner)
    kt = BOLTZMANN * (corner.temp + 273.15)
    result = {"current": current, "k_spd": current / (C_VS1 * cscale), "t_window": window,
              "source_frequency": frequency, "source_density": density,
              "ktc_vs1": float(np.sqrt(kt / (C_VS1 * cscale))),
              "ktc_vs2": float(np.sqrt(kt / ((C_VS1 + C_2) * cscale))),
              "comparator": comparator_density * np.sqrt(1 / (2 * integrate)), "t_integrate": integrate,
              "comparator_density": comparator_density, "comparator_gm": transconductance,
              "vref": float(printed["v(xcomp.vref)"])}
    print(f"detector: source {current * 1e6:.1f} uA, K_SPD {result['k_spd'] * 1e-9:.3f} mV/ps, "
          f"{density[0] * 1e9:.3f} nA/rtHz at {frequency[0]:g} Hz and {density[-1] * 1e12:.2f} pA/rtHz at "
          f"{frequency[-1]:g} Hz; comparator pair {transconductance * 1e3:.2f} mS and "
          f"{(float(printed['i(vp)']) + float(printed['i(vq)'])) * -1e6:.1f} uA, {comparator_density * 1e9:.2f} "
          f"nV/rtHz, {integrate * 1e12:.1f} ps of integration, {result['comparator'] * 1e3:.3f} mV rms; kT/C {result['ktc_vs1'] * 1e3:.3f} mV on VS1, "
          f"{result['ktc_vs2'] * 1e3:.3f} mV on VS2")
    return result


def integration_time(corner):
    """Time from the comparator's clock rising to X or Y falling by LATCH_ENTRY, inputs balanced."""
    vdd, stop = corner.vdd, 150e-12
    deck = f"""* Cupvane comparator integration at {corner.name}, {corner.temp:g} C
{corner.includes()}
Vdd vdd 0 {vdd:.4f}
Vvs2 vs2 0 {vdd / 2:.4f}
Vcmp cmp 0 pwl(0 0 20p 0 40p {vdd:.4f})
Xcomp vdd 0 vs2 cmp dec strongarm
.ic v(xcomp.vref)={vdd / 2:.4f}
.tran 0.5p {stop:.4e} 0 0.5p
.control
run
{REACHED}set numdgt=15
wrdata integration.txt v(xcomp.clk) v(xcomp.x) v(xcomp.y)
.endc
.end
"""
    run_ngspice(deck, corner.folder, "integration", stop)
    data = waves.read_wrdata(corner.folder / "integration.txt", ["v(xcomp.clk)", "v(xcomp.x)", "v(xcomp.y)"])
    clock = edges.crossings(data["time"], data["v(xcomp.clk)"], vdd / 2, "rising")
    falls = [edges.crossings(data["time"], data[f"v(xcomp.{node})"], vdd - LATCH_ENTRY, "falling")
             for node in ("x", "y")]
    if clock.size != 1 or any(fall.size == 0 for fall in falls):
        raise BenchError("the comparator's integration run shows no clock edge or no latch entry, see "
                         f"{corner.folder / 'integration.txt'}")
    return min(float(fall[0]) for fall in falls) - float(clock[0])


SLIPPING_PS = 2000.0  # half a reference period, where the detector's time error wraps
DRIVERS = {"r0": "r2", "r1": "r0", "r2": "r1"}  # the node whose level switches each node's driver


def measure(corner, found, gains):
    """Every noise measurement of the budget at the corner, from the 5.0 GHz preset.

    found is the caller's preset (band, fi, vref, current, and vreg if known), and gains the ring's
    measured k_vreg and k_fi (Hz/V and Hz a code).
    """
    found = dict(found)
    state = supply_state(corner, corner.folder, "preset_op", found["band"], found["vref"] / found["current"])
    found.setdefault("vreg", state["vreg"])
    print(f"preset: band {found['band']} FI {found['fi']}, VREG {found['vreg']:.4f} V, "
          f"{found['current'] * 1e3:.2f} mA")
    found.setdefault("f", 5.0e9)  # plans the kicks only; kick_shifts reads the ring's own period

    def blocks():
        return vreg_noise(corner, found, state), detector_noise(corner, found, state)

    # The ISF run is the long one, so the rest runs beside it one deck at a time.
    with ThreadPoolExecutor(slots.workers(2)) as pool:
        kicked = pool.submit(isf, corner, found)
        others = pool.submit(blocks)
        result, (vreg, detector) = kicked.result(), others.result()
    devices = ring_noise(corner, found, result["bias"])
    ring = {"phases": result["phases"], "shifts": result["shifts"], "bias": result["bias"],
            "bias_phases": np.arange(BIAS_POINTS) / BIAS_POINTS, "white": devices["white"],
            "flicker": devices["flicker"], "drivers": DRIVERS, "vreg": found["vreg"],
            "period": result["period"], "unsettled": result["unsettled"]}
    return {"corner": corner.name, "preset": found, "ring": ring, "vreg": vreg, "k_vreg": gains["k_vreg"],
            "k_fi": gains["k_fi"], "detector": detector}


def report(result, runs):
    """Figures of the budget and of the time-domain runs, as the model bench prints them."""
    # ngspice's devices are silent in a transient, so every figure here is an estimate from sensitivities
    # and small-signal noise, never a noisy simulation.
    print("noise budget: model estimate from the ring's ISF, .noise at bias points and the loop's transfer "
          "functions, with the comparator's gain solved against the rms of its own input")
    if result["bounded"]:
        print("noise budget: the comparator's input has no fixed point below 1 ns, so its gain is taken there")
    tau = result["tau_fb_ps"]
    nominal, raised, plain = runs["nominal"], runs["raised"], runs["plain"]
    # The cycle equations do not wrap te, so a loop that slips cycles still gives a (large) figure.
    for name, run in (("nominal", nominal), ("raised", raised), ("NS off", plain)):
        figure(f"te_peak_{name.replace(' ', '_').lower()}_ps", run["te_peak_ps"])
        if run["te_peak_ps"] > SLIPPING_PS:
            print(f"time-domain run {name}: the time error reaches {run['te_peak_ps']:.0f} ps, beyond half a "
                  f"reference period, so that loop slips cycles and its jitter is no phase noise figure")
    print(f"time-domain runs: {nominal['cycles']} cycles of the loop's cycle equations on the budget's spectra: "
          f"{nominal['jitter_rms_ps']:.2f} ps rms, {raised['jitter_rms_ps']:.2f} ps with the ring and regulator "
          f"noise x{runs['scale']:g}, {plain['jitter_rms_ps']:.2f} ps with NS off")
    print(f"time-domain runs: the time error at the detector is {nominal['te_rms_ps'] / tau:.2f} tau_fb rms "
          f"(tau_fb {tau:.2f} ps) and VS2 {nominal['comparator_input_ps'] / tau:.2f} tau_fb rms, so the sign "
          f"decision gives {nominal['detector_gain_ratio']:.2f} / tau_fb in band, not 1 / tau_fb")
    for name, value in result["shares_ps"].items():
        figure(f"jitter_{name}_ps", value)
    figure("budget_jitter_ps", result["jitter_rms_ps"])
    figure("budget_shaping_db", result["shaping_gain_db"])
    figure("budget_bandwidth_mhz", result["bandwidth_hz"] / 1e6)
    figure("budget_comparator_input_ps", result["comparator_input_ps"])
    figure("jitter_rms_ps", nominal["jitter_rms_ps"])
    figure("jitter_noise20_rms_ps", raised["jitter_rms_ps"])
    figure("jitter_plain_ps", plain["jitter_rms_ps"])
    figure("shaping_gain_db", runs["shaping_gain_db"])
    figure("te_rms_ps", nominal["te_rms_ps"])
    figure("tau_fb_ps", tau)
    figure("te_rms_tau", nominal["te_rms_ps"] / tau)
    figure("comparator_input_ps", nominal["comparator_input_ps"])
    figure("detector_gain_ratio", nominal["detector_gain_ratio"])
    figure("detector_gain_noise20_ratio", raised["detector_gain_ratio"])
    figure("bandwidth_mhz", nominal["bandwidth_hz"] / 1e6)
    figure("bandwidth_noise20_mhz", raised["bandwidth_hz"] / 1e6)
    figure("plain_bandwidth_mhz", plain["bandwidth_hz"] / 1e6)
    for name in ("ring_l1m_dbc", "detector_input_ps", "comparator_mv"):
        figure(name, result[name])
    figure("ring_corner_mhz", result["ring_corner_hz"] / 1e6)
    figure("dco_cycle_khz", result["dco_cycle_hz"] / 1e3)
    figure("dco_white_khz", result["dco_white_hz"] / 1e3)


def plain(value):
    if isinstance(value, dict):
        return {key: plain(item) for key, item in value.items()}
    if isinstance(value, (np.ndarray, list, tuple)):
        return [plain(item) for item in value]
    if isinstance(value, np.generic):
        return value.item()
    return value


def save(path, measured, result, loop, runs=None):
    """Measurements, loop parameters and spectra by source, for the plot and for a rerun of the budget.

    The measurements are saved before the budget runs, so a budget that fails can be rerun from them.
    """
    import json
    keep = None
    if result is not None:
        keep = {key: result[key] for key in ("frequency", "sources", "total", "jitter_rms_ps", "shares_ps",
                                             "shaping_gain_db", "te_rms_ps", "bandwidth_hz")}
    path.write_text(json.dumps(plain({"measured": measured, "loop": loop, "result": keep, "time_domain": runs}),
                               indent=1))

