#!/usr/bin/env python3
"""Supply bench: the regulator's rejection, loop and noise, and periodic jitter for a 50 MHz tone on VDD."""

import re
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from analysis import edges, jitter, power, waves  # noqa: E402
from bench import slots  # noqa: E402
from bench.common import (OSCILLATOR, REACHED, SUPPLY, BenchError, Corner, SOURCE_LOAD, bench_cpu,  # noqa: E402
                          code_sources, figure, level_source, nodesets, oscillator_deck, run_ngspice,
                          supply_state)

TARGET = 5.0e9
FI_MID = 2048
FP_MID = 4
TONE = 50e6
TONE_PP = 20e-3
# The tone run's step. The same tt deck read 0.160 ps pp at 1 ps, 0.206 at 2 ps and 0.185 at 3 ps, so
# 2 ps costs half as much and reads within 0.05 ps, against the specification's 6 ps.
RING_STEP = 2e-12
# CLK_OUT's period creeps by up to 7 ps over the first nanoseconds at tt while the ring's own period
# is steady, because the output buffer's AC-coupled self-bias settles with about 1.5 ns. The 3 ns
# snapshot leaves it a few millivolts short, so the window starts at 5 ns.
SETTLE = 5e-9
PERIODS = 1
DRIFT_LIMIT = 0.5e-3
SETTLED = 1e-3
# the small-signal deck's operating point against the settled state
POINT_TOLERANCE = 0.2e-3
NOISE_POINTS = {"10k": 1e4, "1m": 1e6, "40m": 4e7}
# loads that the ring draws over its bands, for the loop's phase margin
GRID = [(0.35, 2e-3), (0.35, 5e-3), (0.60, 2e-3), (0.60, 5e-3)]


def supply_with(text):
    """The stated supply with something added to its source line."""
    line = "Vsupply vdd_pad 0 {vdd}"
    if line not in SUPPLY:
        raise BenchError("the supply's source line has changed in bench/common.py")
    return SUPPLY.replace(line, f"{line} {text}")


def supply_blocks(corner, band, load, bypass, enable=None, schedule=None):
    """Bias, ladder and regulator with a resistor standing for the ring; EN and BAND may step."""
    vdd = corner.vdd
    en = enable if enable is not None else level_source("en", vdd)
    bits = code_sources("band", 4, schedule if schedule else [(0.0, band)], vdd)
    return f"""{en}{level_source('fbyp', vdd if bypass else 0.0)}{level_source('chg', 0.0)}{bits}
Xbias vdd 0 en ibldo iblad ibchg bias
{SOURCE_LOAD}
Xladder vdd 0 iblad band3 band2 band1 band0 fbyp vref refladder
Xldo vdd 0 ibldo en vref vreg ldo
Rring vreg 0 {load:.6g}
"""


def run_deck(corner, name, text):
    """A deck without a transient; ngspice must end without an error."""
    path = corner.folder / f"{name}.sp"
    path.write_text(text)
    result = slots.run(["ngspice", "-b", path.name], corner.folder)
    log = corner.folder / f"{name}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    # Each analysis searches its own operating point. Where gmin and source stepping fail, ngspice's
    # transient operating point takes over, which is a result, not an error.
    for pattern in (r"^Error", r"simulation aborted", r"Timestep too small", r"doAnalyses:.*failed", r"FATAL",
                    r"Transient op failed"):
        match = re.search(pattern, result.stdout + result.stderr, re.MULTILINE | re.IGNORECASE)
        if match:
            raise BenchError(f"{name}: ngspice reported '{match.group(0)}', see {log}")
    return log


LOOP = """alter vsupply acmag=0
alter @v.xldo.vsense[acmag]=1
ac dec 40 10k 1g
let loop = -v(vreg)/v(xldo.sense)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
wrdata {name}.txt loop_db loop_deg
alter vsupply acmag=1
alter @v.xldo.vsense[acmag]=0
"""


def spectrum(path, names):
    """Columns of a wrdata file over frequency, as {'frequency': ..., name: ...}."""
    try:
        lines = path.read_text().splitlines()
        header = lines[0].split()
        data = np.loadtxt(lines[1:], ndmin=2)
    except (OSError, IndexError, ValueError) as error:
        raise BenchError(f"{path}: unreadable ({error})") from None
    if header[:1] != ["frequency"] or any(name not in header for name in names) or data.shape[1] != len(header):
        raise BenchError(f"{path}: expected frequency and {', '.join(names)}, found {' '.join(header)}")
    if data.shape[0] < 10 or not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise BenchError(f"{path}: garbled or too short")
    return {name: data[:, index] for index, name in enumerate(header)}


def margin(path):
    """Phase margin and crossover from a loop-gain file (frequency, dB, degrees)."""
    data = spectrum(path, ["loop_db", "loop_deg"])
    gain, phase, frequency = data["loop_db"], data["loop_deg"], data["frequency"]
    if gain[0] <= 0:
        raise BenchError(f"{path}: the loop gain is below 1 at {frequency[0]:g} Hz ({gain[0]:.1f} dB)")
    below = np.flatnonzero((gain[:-1] > 0) & (gain[1:] <= 0))
    if below.size == 0:
        raise BenchError(f"{path}: the loop gain does not cross 0 dB")
    index = below[0]
    share = gain[index] / (gain[index] - gain[index + 1])
    crossing = frequency[index] * (frequency[index + 1] / frequency[index]) ** share
    at = phase[index] + share * (phase[index + 1] - phase[index])
    # the phase starts near 0 degrees for negative feedback, so the margin is what is left to -180
    return 180.0 + at - 360.0 * np.round(phase[0] / 360.0), crossing


def regulator_ac(corner, found, state):
    """Rejection and VREG noise with bias and ladder, VREF filter in, at the 5 GHz preset."""
    load = found["vref"] / found["current"]
    body = f"{supply_with('ac 1')}\n{supply_blocks(corner, found['band'], load, bypass=False)}"
    # Where Newton fails, ngspice falls back on its transient operating point, which leaves VREF charging
    # through the filter's 10 MOhm (63 mV low at tt and 0.27 V low at ff -40 C), so the deck checks its point.
    guess = "".join(line for line in nodesets(state).splitlines(keepends=True) if "xladder.fbypn" not in line)
    text = f"""* Cupvane regulator small-signal at {corner.name}, {corner.temp:g} C, band {found['band']}
{corner.includes()}{body}
{guess}
.option sparse
.control
op
let point_vreg = v(vreg)
let point_vref = v(vref)
echo point vreg = $&point_vreg
echo point vref = $&point_vref
noise v(vreg) vsupply dec 20 1k 100meg
setplot noise1
wrdata noise.txt onoise_spectrum
ac dec 40 10k 1g
let rejection = db(v(vreg)/v(vdd))
wrdata rejection.txt rejection
.endc
.end
"""
    log = run_deck(corner, "regulator_ac", text)
    point = dict(re.findall(r"^point (vreg|vref) = (\S+)$", log.read_text(), re.MULTILINE))
    if "Transient op" in log.read_text():
        raise BenchError(f"regulator_ac: an operating point needed ngspice's transient fallback, see {log}")
    for node in ("vreg", "vref"):
        if node not in point or not abs(float(point[node]) - state[node]) < POINT_TOLERANCE:
            raise BenchError(f"regulator_ac: {node} at {point.get(node, 'no value')} V against the settled "
                             f"{state[node]:.6f} V, see {log}")
    rejection = spectrum(corner.folder / "rejection.txt", ["rejection"])
    noise = spectrum(corner.folder / "noise.txt", ["onoise_spectrum"])
    return {"frequency": rejection["frequency"], "rejection": rejection["rejection"],
            "noise_frequency": noise["frequency"], "noise": noise["onoise_spectrum"], "log": log}


def regulator_grid(corner, found):
    """Phase margin over VREF and load, and the regulator's own noise at the preset, with ideal VREF and IB."""
    vdd = corner.vdd
    points = GRID + [(found["vref"], found["current"])]
    runs = []
    for index, (vref, current) in enumerate(points):
        runs.append(f"alter vref_src dc={vref:.4f}\nalter rring r={vref / current:.6g}\nop\n"
                    f"print v(vreg) v(xldo.gate)\n{LOOP.format(name=f'grid{index}')}")
    text = f"""* Cupvane regulator alone at {corner.name}, {corner.temp:g} C
{corner.includes()}{supply_with('ac 1')}
{level_source('en', vdd)}Iib vdd ibldo 10u
Vref_src vref 0 {found['vref']:.4f}
Xldo vdd 0 ibldo en vref vreg ldo
Rring vreg 0 {found['vref'] / found['current']:.6g}
.option sparse
.control
noise v(vreg) vsupply dec 20 1k 100meg
setplot noise1
wrdata own_noise.txt onoise_spectrum
{''.join(runs)}.endc
.end
"""
    run_deck(corner, "regulator_grid", text)
    rows = []
    for index, (vref, current) in enumerate(points):
        path = corner.folder / f"grid{index}.txt"
        if spectrum(path, ["loop_db"])["loop_db"][0] <= 0:
            # Out of headroom the pass device is in triode and the loop has no gain to lose its margin.
            print(f"loop at VREF {vref:.3f} V, {current * 1e3:.2f} mA: in dropout, no loop gain at 10 kHz")
            rows.append((vref, current, None, None))
            continue
        phase_margin, crossover = margin(path)
        rows.append((vref, current, phase_margin, crossover))
        print(f"loop at VREF {vref:.3f} V, {current * 1e3:.2f} mA: phase margin {phase_margin:.1f} deg, "
              f"crossover {crossover / 1e6:.2f} MHz")
    if rows[-1][2] is None:
        raise BenchError("the regulator is in dropout at the 5 GHz preset")
    own = spectrum(corner.folder / "own_noise.txt", ["onoise_spectrum"])
    return rows, own


def at_frequency(frequency, values, point, log=False):
    if not frequency[0] <= point <= frequency[-1]:
        raise BenchError(f"{point:g} Hz is outside the analysed range")
    if log:
        return float(np.exp(np.interp(np.log(point), np.log(frequency), np.log(values))))
    return float(np.interp(np.log(point), np.log(frequency), values))


def settling(time, values, start, final, tolerance):
    """Time from start after which values stay within tolerance of final; None if they never do."""
    after = time >= start
    outside = np.flatnonzero(after & (np.abs(values - final) > tolerance))
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= time.size:
        return None
    return float(time[last + 1] - start)


def start_and_step(corner, found):
    """Start-up from EN and a band step of one code with FBYP closed, the ring a resistor."""
    vdd = corner.vdd
    enable_at, step_at, stop = 20e-9, 0.7e-6, 1.0e-6
    band = found["band"]
    other = band + 1 if band < 15 else band - 1
    enable = (f"Ven_src en_src 0 pwl(0 0 {enable_at:.4e} 0 {enable_at + 20e-12:.4e} {vdd:.4f})\n"
              f"Ren_src en_src en 1k\n")
    body = supply_blocks(corner, band, found["vref"] / found["current"], bypass=True, enable=enable,
                         schedule=[(0.0, band), (step_at, other)])
    text = f"""* Cupvane regulator start-up and band step at {corner.name}, {corner.temp:g} C
{corner.includes()}{SUPPLY}
{body}
* from the disabled state, so Czero and the bias start where a powered chip holds them
.tran 0.5n {stop:.4e} 0 0.5n
.control
run
let reached = time[length(time)-1]
print reached
set numdgt=15
wrdata start.txt v(vreg) v(vref) v(en)
.endc
.end
"""
    run_ngspice(text, corner.folder, "start", stop)
    data = waves.read_wrdata(corner.folder / "start.txt", ["v(vreg)", "v(vref)", "v(en)"])
    time, vreg, vref = data["time"], data["v(vreg)"], data["v(vref)"]
    before = float(np.interp(step_at - 1e-9, time, vreg))
    after = float(vreg[-1])
    if float(np.ptp(vreg[(time > step_at - 50e-9) & (time <= step_at)])) > SETTLED:
        raise BenchError(f"VREG still moves by more than {SETTLED * 1e3:g} mV before the band step, see start.txt")
    startup = settling(time[time < step_at], vreg[time < step_at], enable_at, before, SETTLED)
    step = settling(time, vreg, step_at, after, SETTLED)
    ladder = settling(time, vref, step_at, float(vref[-1]), SETTLED)
    if startup is None or step is None:
        raise BenchError("VREG did not settle in the start-up run, see start.txt")
    print(f"start-up run: VREG {before:.4f} V at band {band}, {after:.4f} V at band {other}; VREF alone "
          f"settles in {ladder * 1e9:.1f} ns")
    return startup, step, after - before


def ring_run(corner, name, vreg, fine):
    """Frequency and current of the ring, its banks and buffer on a fixed VREG, from a short run."""
    vdd = corner.vdd
    stop = 4e-9
    deck = f"""* Cupvane ring on a fixed VREG at {corner.name}, {corner.temp:g} C, FI {fine}, VREG {vreg:.4f} V
{corner.includes()}
Vdd vdd 0 {vdd:.4f}
Vreg vreg_ring 0 {vreg:.6g}
{code_sources("fi", 12, [(0.0, fine)], vdd)}{code_sources("fp", 3, [(0.0, FP_MID)], vdd)}
{OSCILLATOR}.ic v(r0)=0 v(r1)={vreg:.6g} v(r2)=0
.tran 4p {stop:.6e} 0 4p uic
.control
run
{REACHED}set numdgt=15
wrdata {name}.txt v(clk_out) i(vreg)
.endc
.end
"""
    run_ngspice(deck, corner.folder, name, stop)
    data = waves.read_wrdata(corner.folder / f"{name}.txt", ["v(clk_out)", "i(vreg)"])
    rising = edges.window(edges.crossings(data["time"], data["v(clk_out)"], vdd / 2, "rising"), 2e-9, stop)
    if rising.size < 5:
        return 0.0, 0.0
    current = -power.window_average(data["time"], data["i(vreg)"], rising[0], rising[-1])
    return 1.0 / edges.mean_period(rising), current


def snapshot(corner, vreg, fine):
    """Node voltages of the ring, banks and buffer running on a fixed VREG, at the end of a short run.

    The tone run starts its ring, banks and buffer from these voltages. Device-internal nodes cannot be
    named in .ic and are left to the operating point.
    """
    vdd = corner.vdd
    stop = 3e-9
    deck = f"""* Cupvane ring snapshot at {corner.name}, {corner.temp:g} C, FI {fine}, VREG {vreg:.5f} V
{corner.includes()}
Vdd vdd 0 {vdd:.4f}
Vreg vreg_ring 0 {vreg:.6g}
{code_sources("fi", 12, [(0.0, fine)], vdd)}{code_sources("fp", 3, [(0.0, FP_MID)], vdd)}
{OSCILLATOR}.ic v(r0)=0 v(r1)={vreg:.6g} v(r2)=0
.tran 4p {stop:.6e} {stop - 20e-12:.6e} 4p uic
.control
run
{REACHED}set filetype=ascii
write snapshot.raw
.endc
.end
"""
    run_ngspice(deck, corner.folder, "snapshot", stop)
    try:
        lines = (corner.folder / "snapshot.raw").read_text().splitlines()
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [line.split()[1] for line in lines[start:start + count]]
        values = [float(line.split()[-1]) for line in lines[lines.index("Values:") + 1:] if line.strip()]
    except (OSError, StopIteration, ValueError, IndexError) as error:
        raise BenchError(f"snapshot: unreadable snapshot.raw ({error})") from None
    if len(values) < count or len(values) % count:
        raise BenchError(f"snapshot: {len(values)} values for {count} vectors in snapshot.raw")
    last = dict(zip(names, values[-count:]))
    nodes = {}
    for name, value in last.items():
        match = re.fullmatch(r"v\(([^#()]+)\)", name)
        if not match or match.group(1) in ("vdd", "vreg_ring") or match.group(1).startswith(("fi", "fp")):
            continue
        nodes[match.group(1)] = value
    if not {"r0", "r1", "r2", "clk_out"} <= set(nodes):
        raise BenchError("snapshot: the ring's nodes are missing from snapshot.raw")
    return nodes


def presets(corner):
    """Band and FI near 5.0 GHz, from the ladder's taps at one operating point and short ring runs.

    VREG at each band is its tap plus the regulator's offset at band 7, and the ring runs on that VREG
    alone, which costs a sixth of a run with the supply blocks.
    """
    state = supply_state(corner, corner.folder, "ladder_op", 7, 0.46 / 3.7e-3)
    offset = state["vreg"] - state["vref"]
    taps = [state[f"xladder.tap{index}"] for index in range(16)]
    seen = {}

    def at(band, fine):
        if (band, fine) not in seen:
            vreg = taps[band] + offset
            seen[(band, fine)] = (*ring_run(corner, f"preset{len(seen)}", vreg, fine), vreg)
            frequency, current, _ = seen[(band, fine)]
            print(f"preset run: band {band} FI {fine} VREG {vreg:.4f} V -> {frequency / 1e9:.4f} GHz, "
                  f"{current * 1e3:.2f} mA")
        return seen[(band, fine)][0]

    band = 7
    for _ in range(16):
        frequency = at(band, FI_MID)
        if frequency <= 0:
            raise BenchError(f"the ring does not run at band {band}")
        # bands lie about 7% apart
        move = int(np.clip(np.round(np.log(TARGET / frequency) / np.log(1.07)), -3, 3))
        if move == 0 or not 0 <= band + move <= 15 or (band + move, FI_MID) in seen:
            break
        band += move
    middle = at(band, FI_MID)
    other = FI_MID + (1024 if middle < TARGET else -1024)
    slope = (at(band, other) - middle) / (other - FI_MID)
    if slope <= 0:
        raise BenchError(f"fine bank gain has the wrong sign: {slope:g} Hz a code")
    fine = int(round(FI_MID + (TARGET - middle) / slope))
    if not 0 <= fine <= 4095:
        raise BenchError(f"5.0 GHz lies outside band {band}'s fine range (FI would be {fine})")
    share = (fine - FI_MID) / (other - FI_MID)
    current = seen[(band, FI_MID)][1] + share * (seen[(band, other)][1] - seen[(band, FI_MID)][1])
    return {"band": band, "fi": fine, "vref": taps[band], "vreg": seen[(band, FI_MID)][2], "current": current,
            "runs": len(seen)}


def tone_fit(time, values):
    """Mean, slope and 50 MHz amplitude of a waveform, fitted together."""
    phase = 2 * np.pi * TONE * time
    design = np.column_stack([np.ones(time.size), time - time.mean(), np.sin(phase), np.cos(phase)])
    solution, *_ = np.linalg.lstsq(design, values, rcond=None)
    return {"mean": solution[0], "slope": solution[1], "amplitude": float(np.hypot(*solution[2:]))}


# The tone runs. "all" is the chip as drawn, one supply for regulator and buffer. In "ring" the
# buffer and div2's input run on a quiet supply of their own, so the edges carry the ring's term
# alone, and in "buffer" only that own supply carries the tone. "quiet" has no tone and gives the
# drift that the other three share, because all four start from the same state.
TONED = {"all": ("core", "buffer"), "ring": ("core",), "buffer": ("buffer",), "quiet": ()}
BUFFER_LOADS = ("Xbuffer vdd 0 r0 clk_out clk_div outbuf\n", "Ndivp div_in clk_div vdd vdd pmos_rvt nfin=8\n")


def tone_deck(corner, found, state, running, case):
    """The regulated ring at the preset with 20 mV pp at 50 MHz on the supplies of the case, 2 ps steps."""
    vdd = corner.vdd
    name = "tone" if case == "all" else f"tone_{case}"
    stop = SETTLE + PERIODS / TONE + 0.3e-9
    text = oscillator_deck(corner, f"supply tone run ({case})", [0.0], [(found["band"], found["fi"], FP_MID)],
                           stop, RING_STEP, "v(clk_out) v(vreg) v(vdd)", f"{name}.txt", state)
    ring_start = f".ic v(r0)=0 v(r1)={state['vreg']:.6g} v(r2)=0 v(vreg_ring)={state['vreg']:.6g}\n"
    if ring_start not in text:
        raise BenchError("the oscillator deck no longer starts the ring the way this bench edits")
    text = text.replace(ring_start, f".ic v(vreg_ring)={state['vreg']:.6g}\n"
                        + "".join(f".ic v({node})={value:.6g}\n" for node, value in sorted(running.items())))
    tone = f"sin({{vdd}} {TONE_PP / 2:g} {TONE:g})"
    toned = TONED[case]
    if SUPPLY not in text:
        raise BenchError("the oscillator deck no longer has the supply this bench edits")
    core = supply_with(tone) if "core" in toned else SUPPLY
    if len(toned) == 1:
        if any(line not in text for line in BUFFER_LOADS):
            raise BenchError("the oscillator deck no longer has the buffer lines this bench moves")
        for line in BUFFER_LOADS:
            text = text.replace(line, re.sub(r"\bvdd\b", "vdd_buffer", line))
        own = (f"Vbuffer buffer_pad 0 {{vdd}}{' ' + tone if 'buffer' in toned else ''}\n"
               f"Rbuffer buffer_pad vdd_buffer 0.2\nCbuffer vdd_buffer 0 {{1n*cscale}}\n")
        core += own
        probes = f"wrdata {name}.txt v(clk_out) v(vreg) v(vdd)\n"
        if probes not in text:
            raise BenchError("the oscillator deck no longer writes the probes this bench reads")
        text = text.replace(probes, probes.replace("v(vdd)", "v(vdd) v(vdd_buffer)"))
    text = text.replace(SUPPLY, core)
    # With uic the devices' internal drain and source nodes, which .ic cannot name, start at 0 V and
    # pull AMP by 0.14 V at the first step, and VREG then drifts by 1.5 mV over the window. Without
    # uic the .ic nodes are held while ngspice solves the rest, internal nodes included. The ring
    # stands apart from VREG in that solution, a resistor draws its current, and the two change
    # places over the first 10 ps.
    step_line = f"{RING_STEP:g} {stop:.6e} 0 {RING_STEP:g} uic\n"
    link = "Vring vreg vreg_ring 0\n"
    if step_line not in text or link not in text:
        raise BenchError("the oscillator deck no longer has the ring or transient line this bench edits")
    text = text.replace(step_line, step_line.replace(" uic", ""))
    ramp = "min(1, max(0, time / 10p))"
    text = text.replace(link, f"Bring vreg vreg_ring I = v(vreg, vreg_ring) * (1e-9 + 1e3 * {ramp})\n"
                              f"Bstand vreg 0 I = v(vreg) / {found['vref'] / found['current']:.6g} * (1 - {ramp})\n")
    # VREF filter in, as in lock; the state was solved with it bypassed, which moves only FBYPN
    bypass = level_source("fbyp", vdd)
    if bypass not in text:
        raise BenchError("the oscillator deck no longer sets FBYP the way this bench edits")
    text = text.replace(bypass, level_source("fbyp", 0.0))
    text = re.sub(r"^\.ic v\(xladder\.fbypn\)=.*\n", "", text, flags=re.MULTILINE)
    return name, text, stop


def tone_runs(corner, found):
    """The four tone runs, each checked for a settled VREG, with CLK_OUT's rising edges."""
    state = supply_state(corner, corner.folder, "tone_op", found["band"], found["vref"] / found["current"])
    running = snapshot(corner, state["vreg"], found["fi"])
    period = PERIODS / TONE
    runs = {}
    for case in ("quiet", "all", "ring", "buffer"):
        name, text, stop = tone_deck(corner, found, state, running, case)
        run_ngspice(text, corner.folder, name, stop)
        source = "v(vdd_buffer)" if case == "buffer" else "v(vdd)"
        data = waves.read_wrdata(corner.folder / f"{name}.txt", ["v(clk_out)", "v(vreg)", source])
        time = data["time"]
        inside = (time >= SETTLE) & (time <= SETTLE + period)
        vreg = tone_fit(time[inside], data["v(vreg)"][inside])
        supply = tone_fit(time[inside], data[source][inside])
        drift = vreg["slope"] * period
        print(f"tone run {case}: VREG {vreg['mean']:.5f} V (operating point {state['vreg']:.5f} V), drift "
              f"{drift * 1e3:+.4f} mV over the window, tone {2e3 * vreg['amplitude']:.4f} mV pp against "
              f"{source} {2e3 * supply['amplitude']:.2f} mV pp")
        if abs(drift) > DRIFT_LIMIT:
            raise BenchError(f"VREG drifts by {drift * 1e3:.3f} mV over the tone periods in {name}, so the "
                             f"supply was not settled with the ring running, see {name}.txt")
        rising = edges.crossings(time, data["v(clk_out)"], corner.vdd / 2, "rising")
        runs[case] = {"edges": rising, "drift": drift, "ripple": vreg["amplitude"] / supply["amplitude"]}
    return runs


def periodic(runs, case):
    """Periodic jitter of one tone run against the quiet run's edges."""
    try:
        result = jitter.periodic_jitter(runs[case]["edges"], TONE, SETTLE, PERIODS,
                                        reference=runs["quiet"]["edges"])
    except ValueError as error:
        raise BenchError(f"tone run {case}: {error}") from None
    print(f"tone run {case}: {result.pp * 1e12:.4f} ps pp, fundamental {2 * result.tone * 1e12:.4f} ps pp at "
          f"{np.degrees(result.phase):+.0f} deg, {result.drift * 1e12:.3f} ps pp of drift taken out")
    return result


def main():
    corner = Corner()
    found = presets(corner)
    print(f"preset: band {found['band']} FI {found['fi']}, VREF {found['vref']:.4f} V, "
          f"{found['current'] * 1e3:.2f} mA, {found['runs']} runs")

    # small-signal
    state = supply_state(corner, corner.folder, "ac_op", found["band"], found["vref"] / found["current"])
    small = regulator_ac(corner, found, state)
    grid, own = regulator_grid(corner, found)
    frequency, rejection = small["frequency"], small["rejection"]
    worst = int(np.argmax(rejection))
    np.savetxt(corner.folder / "rejection.csv", np.column_stack([frequency, rejection]),
               header="frequency_hz vreg_over_vdd_db", comments="")
    for label, point in (("1mhz", 1e6), ("10mhz", 1e7), ("50mhz", 5e7)):
        figure(f"psrr_{label}_db", at_frequency(frequency, rejection, point))
    figure("psrr_worst_db", rejection[worst])
    figure("psrr_worst_mhz", frequency[worst] / 1e6)
    figure("phase_margin_deg", min(row[2] for row in grid if row[2] is not None))
    figure("grid_dropout", sum(1 for row in grid if row[2] is None))
    figure("crossover_mhz", grid[-1][3] / 1e6)
    for label, point in NOISE_POINTS.items():
        figure(f"vreg_noise_{label}_nv", at_frequency(small["noise_frequency"], small["noise"], point, True) * 1e9)
    for label, point in NOISE_POINTS.items():
        figure(f"ldo_noise_{label}_nv", at_frequency(own["frequency"], own["onoise_spectrum"], point, True) * 1e9)

    startup, step, size = start_and_step(corner, found)
    figure("startup_ns", startup * 1e9)
    figure("band_step_ns", step * 1e9)
    figure("band_step_mv", size * 1e3)

    runs = tone_runs(corner, found)
    result = periodic(runs, "all")
    figure("f_clk_ghz", 1e-9 / result.period)
    figure("vreg_drift_mv", runs["all"]["drift"] * 1e3)
    figure("vreg_tone_db", 20 * np.log10(runs["all"]["ripple"]))
    figure("tone_edges", result.edges)
    figure("pj_pp_ps", result.pp * 1e12)
    figure("pj_tone_ps", 2 * result.tone * 1e12)
    # The ring's and the buffer's terms are time errors at the same 50 MHz, so they add as phasors,
    # not as peak-to-peak values. The buffer's term has come out 154 to 180 degrees from the ring's
    # at every corner, so the buffer's delay cancels much of the ring's term and pj_pp_ps is smaller
    # than either.
    figure("pj_ring_pp_ps", periodic(runs, "ring").pp * 1e12)
    figure("pj_buffer_pp_ps", periodic(runs, "buffer").pp * 1e12)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    figure("cpu_min", (used.ru_utime + used.ru_stime) / 60)


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"supply bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        bench_cpu()
