"""Shared plumbing of the command benches: corner environment, decks and ngspice runs."""

import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

from analysis import edges, power, waves
from bench import slots

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "osdi" / "bsimcmg_limited.osdi"
# Two small devices that every command deck may use: the node hold of a saved start (model/node_hold.va) and
# the step guard of a fine window step (model/step_guard.va).
HOLD_OSDI = ROOT / "build" / "osdi" / "node_hold.osdi"
GUARD_OSDI = ROOT / "build" / "osdi" / "step_guard.osdi"


class BenchError(RuntimeError):
    pass


def cpu_seconds():
    """CPU time of every ngspice run this process has waited for."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


class Corner:
    """The corner that signoff hands a command bench through its environment."""

    def __init__(self):
        try:
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.name = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
        except KeyError as missing:
            raise BenchError(f"signoff environment variable {missing} is not set") from None
        except ValueError as error:
            raise BenchError(f"signoff environment is garbled: {error}") from None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"{path} does not exist")
        for path in (OSDI, HOLD_OSDI, GUARD_OSDI):
            if not path.is_file():
                raise BenchError(f"{path} does not exist (make osdi builds it)")
        self.own_temp = False
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(
            f"set num_threads=1\nset ng_nomodcheck\nset wr_singlescale\nset wr_vecnames\nosdi {OSDI}\n"
            f"osdi {HOLD_OSDI}\nosdi {GUARD_OSDI}\n")

    def includes(self):
        # A later .temp line overrides the one in signoff's header.
        temp = f".temp {self.temp:g}\n" if self.own_temp else ""
        return (f".include {self.header}\n.include {self.netlist}\n{temp}"
                ".model node_hold_model node_hold\n.model step_guard_model step_guard\n")

    def moved(self, name):
        """The same corner with its own run folder, for a second ngspice run going on at the same time."""
        other = object.__new__(Corner)
        other.__dict__.update(self.__dict__)
        other.folder = self.folder / name
        other.folder.mkdir(parents=True, exist_ok=True)
        (other.folder / ".spiceinit").write_text((self.folder / ".spiceinit").read_text())
        return other

    def at(self, temp, name):
        """The same process and supply at another temperature, with its own run folder."""
        other = self.moved(name)
        other.temp = float(temp)
        other.own_temp = True
        return other


def bus(name, width):
    """Port names of a bus, MSB first (FI11 ... FI0)."""
    return [f"{name}{index}" for index in reversed(range(width))]


def code_bits(code, width):
    """Bits of a code, MSB first."""
    if not 0 <= code < (1 << width):
        raise BenchError(f"code {code} does not fit {width} bits")
    return [(code >> index) & 1 for index in reversed(range(width))]


def code_sources(prefix, width, schedule, vdd, edge=20e-12, resistance=1e3):
    """PWL sources for a digital bus that steps through (time, code) pairs.

    Each bit reaches its block through a stated source resistance, the way a logic output would.
    """
    lines = []
    for position, node in enumerate(bus(prefix, width)):
        points = []
        level = None
        for time, code in schedule:
            value = code_bits(code, width)[position] * vdd
            if level is None:
                points.append((0.0, value))
            elif value != level:
                points.append((time, level))
                points.append((time + edge, value))
            level = value
        text = " ".join(f"{t:.6e} {v:.4f}" for t, v in points)
        lines.append(f"V{node}src {node}_src 0 pwl({text})")
        lines.append(f"R{node}src {node}_src {node} {resistance:g}")
    return "\n".join(lines) + "\n"


def level_source(node, value, resistance=1e3):
    return f"V{node}src {node}_src 0 {value:.4f}\nR{node}src {node}_src {node} {resistance:g}\n"


def run_ngspice(deck, folder, name, stop_time, expected=()):
    """Run one deck in its folder; fail unless ngspice ends cleanly and the transient reaches its stop time.

    Runs are bounded by their stop time alone. The bench's time-out in signoff is the only clock, because
    limits in seconds here failed under load. Error lines that match a pattern in expected are ones the
    deck allows for and checks itself.
    """
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck)
    result = slots.run(["ngspice", "-b", str(deck_path)], folder)
    log_path.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}, see {log_path}")
    # d_cosim reports a rejected ngspice step as a time reversal, because Icarus cannot step back. The
    # filter's outputs then move by less than a picosecond, so these lines are counted, not fatal.
    text = re.sub(r"^Error: time reversal .* in Icarus Shim VPI!\n", "", result.stdout + result.stderr,
                  flags=re.MULTILINE)
    for pattern in expected:
        text = re.sub(pattern, "", text, flags=re.MULTILINE)
    reversals = (result.stdout + result.stderr).count("in Icarus Shim VPI!")
    if reversals:
        print(f"{name}: {reversals} time reversals between ngspice and Icarus")
    for pattern in (r"^Error", r"simulation aborted", r"Timestep too small", r"doAnalyses:.*failed", r"FATAL"):
        match = re.search(pattern, text, re.MULTILINE | re.IGNORECASE)
        if match:
            raise BenchError(f"{name}: ngspice reported '{match.group(0)}', see {log_path}")
    reached = re.findall(r"^reached\s*=\s*([-+0-9.eE]+)", result.stdout, re.MULTILINE)
    if not reached or float(reached[-1]) < stop_time * (1 - 1e-6):
        raise BenchError(f"{name}: the transient did not reach {stop_time:g} s, see {log_path}")
    return log_path


REACHED = "let reached = time[length(time)-1]\nprint reached\n"


# Last-bit perturbations of the loop bench, for the spread of its figures (make spread): VS2's start in every
# detector deck moved by vs2_uv microvolts, and the step guard's fine step by guard_ppm. CI sets neither.
PERTURBATIONS = ("vs2_uv", "guard_ppm")


def perturbation():
    """The perturbation that CUPVANE_PERTURB asks for, as name=value items with commas between them."""
    values = dict.fromkeys(PERTURBATIONS, 0.0)
    for item in filter(None, os.environ.get("CUPVANE_PERTURB", "").split(",")):
        name, _, value = item.partition("=")
        if name not in values:
            raise BenchError(f"CUPVANE_PERTURB names {name!r}, not one of {', '.join(PERTURBATIONS)}")
        try:
            values[name] = float(value)
        except ValueError:
            raise BenchError(f"CUPVANE_PERTURB gives {name} the value {value!r}") from None
    return values


def bench_cpu():
    """Print the CPU minutes of this bench's process and of every process it waited for, ngspice included."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    figure("bench_cpu_min", (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60)


def figure(name, value, digits=4):
    """Print one figure the way signoff reads it."""
    print(f"{name} = {value:.{digits}g}")
    sys.stdout.flush()


SUPPLY = """Vsupply vdd_pad 0 {vdd}
Rsupply vdd_pad vdd 0.2
Cdecouple vdd 0 {1n*cscale}
"""


# VS1 stands for the DAC's plate. The resistor stands for its reset switch, because with the charge
# switch off VS1 has no other DC path and the operating point matrix is singular there at -40 C.
SOURCE_LOAD = """Xsource vdd 0 ibchg chg vs1 chgsrc
Cvs1 vs1 0 {100f*cscale}
Rvs1 vs1 0 {1meg*rscale}"""


def supply_circuit(corner, band, load, source=True):
    """Bias, ladder, regulator and chgsrc, with a resistor standing in for the ring on VREG.

    Decks that hold the detector leave chgsrc out, because the detector's own chgsrc loads IBCHG.
    """
    vdd = corner.vdd
    bits = "".join(f"V{node}src {node} 0 {level * vdd:.4f}\n" for node, level in zip(bus("band", 4), code_bits(band, 4)))
    return f"""{level_source('en', vdd)}{level_source('fbyp', vdd)}{level_source('chg', 0.0)}{bits}
Xbias vdd 0 en ibldo iblad ibchg bias
{SOURCE_LOAD if source else ""}
Xladder vdd 0 iblad band3 band2 band1 band0 fbyp vref refladder
Xldo vdd 0 ibldo en vref vreg ldo
Rring vreg 0 {load:.6g}
"""


def parse_state(text, log):
    """Node values printed as 'name = value' lines; None when a value is NaN or infinite.

    ngspice prints small values as 2.17526E-05 and larger ones as 0.3476. A value that is not a number
    stops the bench.
    """
    state = {}
    for match in re.finditer(r"^([a-z][a-z0-9_.]*) = (\S+)$", text, re.MULTILINE):
        try:
            value = float(match.group(2))
        except ValueError:
            raise BenchError(f"unreadable value in line '{match.group(0)}', see {log}") from None
        state[match.group(1)] = value
    if any(value != value or abs(value) == float("inf") for value in state.values()):
        return None  # a point that did not converge
    return state


def _run_state(corner, folder, name, body, control):
    text = f"""* Cupvane supply state at {corner.name}, {corner.temp:g} C
{corner.includes()}{body}
.control
{control}
.endc
.end
"""
    (folder / f"{name}.sp").write_text(text)
    result = slots.run(["ngspice", "-b", f"{name}.sp"], folder)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    state = parse_state(result.stdout, folder / f"{name}.log")
    if state is None:
        return None
    if result.returncode != 0 or "vreg" not in state or "xldo.amp" not in state:
        return None
    # ngspice's last resort after gmin and source stepping is a transient from zero, which stops while
    # the bias core is still climbing out of its low-current states (VREF 2 to 8 mV low), so it is no
    # operating point here.
    if "Transient op started" in result.stdout + result.stderr:
        return None
    return state


def nodesets(state):
    return "".join(f".nodeset v({node})={value:.6g}\n" for node, value in sorted(state.items())
                   if not node.endswith("_src") and node != "vdd_pad"
                   and not node.startswith(("en", "fbyp", "chg", "band")))


def supply_state(corner, folder, name, band, load, extra=""):
    """Operating point of bias, ladder, regulator and chgsrc with a resistor standing in for the ring.

    ngspice cannot find the operating point with the ring in place, the ring draws a different current at
    its trip point than when it runs, and the regulator takes hundreds of nanoseconds to recover from such a
    step. So the oscillator decks start from this state (uic with .ic), with the resistor drawing about the
    running ring's current.

    Newton from zero fails for these blocks together at -40 C and at some bands at 25 and 125 C, although
    each block alone converges, and it failed as well from the state of a neighbouring band. It converges
    at once from a state a few millivolts away. So the first point at a temperature is searched from zero
    (above 0 C only), then from the same point solved at 25 C, and every later point is settled by a
    transient from the last one and finished by Newton (settled_state). Lines in extra join the deck, for
    nodes an oscillator deck wants to start from their operating point.
    """
    body = f"{SUPPLY}\n{supply_circuit(corner, band, load)}{extra}"
    key = (corner.temp, extra)
    last = _LAST_STATE.get(key)
    if last is not None:
        state = settled_state(corner, folder, name, body, last)
        _LAST_STATE[key] = state
        return state
    # Below 0 C the search from zero failed at every band and corner tried, at 5 to 10 CPU-s each
    state = _run_state(corner, folder, name, body, "op\nprint all") if corner.temp >= 0 else None
    if state is None:
        warm = _run_state(corner, folder, f"{name}_warm", f".temp 25\n{body}", "op\nprint all")
        if warm is None:
            raise BenchError(f"{name}: no operating point for the supply blocks even at 25 C, see "
                             f"{folder / (name + '_warm.log')}")
        state = _run_state(corner, folder, f"{name}_cold", f"{nodesets(warm)}{body}", "op\nprint all")
        if state is None:
            state = settled_state(corner, folder, name, body, warm)
    _LAST_STATE[key] = state
    return state


_LAST_STATE = {}  # last supply state found at each temperature and deck


def nearby_state(corner, folder, name, band, load, near, extra=""):
    """The supply state at a load close to that of a state just found at the same band.

    Newton started from that state converges at once, so the settling run of supply_state is left for
    the case where it does not. At the default reltol Newton stopped up to 10 uV short on VREG at -40 C,
    depending on where it started, so these points are solved to a reltol of 1e-6 (within 0.5 uV).
    """
    body = f"{SUPPLY}\n{supply_circuit(corner, band, load)}{extra}.option reltol=1e-6\n"
    state = _run_state(corner, folder, name, f"{nodesets(near)}{body}", "op\nprint all")
    if state is None:
        return supply_state(corner, folder, name, band, load, extra)
    _LAST_STATE[(corner.temp, extra)] = state
    return state
SETTLE_STEP = 1e-9


def settled_state(corner, folder, name, body, start_state, polish=True):
    """The supply blocks settled by a transient from a nearby state, then finished by Newton.

    Each 400 ns run at a 1 ns step is followed by a Newton search from where it ended, which gives the
    exact point once the run has come close. Without that, a state counts as settled when VREG and VREF
    moved less than 0.2 mV in the last 100 ns; otherwise the run goes on, four runs at most. A 1 ns step
    reaches the state of a 50 ps step within a few microvolts at a fifteenth of the cost, because nothing
    in these blocks is fast.
    """
    start = initial(start_state)
    nodes = [node for node in start_state if not node.endswith("_src") and node != "vdd_pad"
             and not node.startswith(("en", "fbyp", "chg", "band"))]
    prints = "\n".join(f"let final = v({node})[length(time)-1]\necho {node} = $&final" for node in nodes)
    checks = "\n".join(f"meas tran {node}_before find v({node}) at=300n\necho {node}_before = $&{node}_before"
                       for node in ("vreg", "vref"))
    step = f"{SETTLE_STEP:g}"
    for attempt in range(4):
        label = f"{name}_settle" if attempt == 0 else f"{name}_settle{attempt}"
        state = _run_state(corner, folder, label, f"{body}{start}.tran {step} 400n 0 {step} uic\n",
                           f"run\n{prints}\n{checks}")
        if state is None or "vreg_before" not in state or "vref_before" not in state:
            raise BenchError(f"{name}: the supply blocks did not settle, see {folder / (label + '.log')}")
        moved = max(abs(state.pop("vreg_before") - state["vreg"]), abs(state.pop("vref_before") - state["vref"]))
        if polish:
            exact = _run_state(corner, folder, f"{label}_op", f"{nodesets(state)}{body}", "op\nprint all")
            if exact is not None:
                return exact
        if moved < 0.2e-3:
            return state
        start = initial(state)  # run on from where the last run ended
    raise BenchError(f"{name}: VREG or VREF still moved {moved * 1e3:.2f} mV in the last 100 ns after "
                     f"four runs, see {folder / (label + '.log')}")


def initial(state, prefix="", skip=("en", "fbyp", "chg", "band", "vs1", "xsource.")):
    """.ic lines for a supply state, its nets renamed into an instance when prefix is given."""
    lines = []
    for node, value in sorted(state.items()):
        if node.endswith("_src") or node.startswith(skip) or node == "vdd_pad":
            continue
        name = node if node == "vdd" or not prefix else prefix + node
        lines.append(f".ic v({name})={value:.6g}")
    return "\n".join(lines) + "\n"


def ring_lines(supply):
    """The ring on the given supply net with its bank driver and three fine banks, and the output buffer
    with its 30 fF load."""
    codes = " ".join(["g11", "g10", "g9", "g8", "g7"] + bus("fi", 12)[5:] + bus("fp", 3))
    return f"""Xring {supply} 0 r0 r1 r2 ring
Xdrive {supply} 0 fi11 fi10 fi9 fi8 fi7 g11 g10 g9 g8 g7 finedrv
Xbank0 {supply} 0 r0 {codes} finebank
Xbank1 {supply} 0 r1 {codes} finebank
Xbank2 {supply} 0 r2 {codes} finebank
Xbuffer vdd 0 r0 clk_out clk_div outbuf
Cload clk_out 0 30f
"""


# An 8-fin inverter stands for div2's clock input.
OSCILLATOR = ring_lines("vreg_ring") + """Ndivp div_in clk_div vdd vdd pmos_rvt nfin=8
Ndivn div_in clk_div 0 0 nmos_rvt nfin=8
"""


def oscillator_deck(corner, title, times, codes, stop, step, probes, output, state):
    """Open-loop deck of the regulated ring stepping (band, fi, fp) codes at the given times.

    Bias, ladder, regulator, ring, the three fine banks and the output buffer are the project's blocks.
    chgsrc stands on IBCHG as its load, and an 8-fin inverter stands for div2's clock input. The run starts
    from the supply state, with the ring and its banks at zero.
    """
    vdd = corner.vdd
    start = initial(state, skip=("en", "fbyp", "chg", "band", "vs1", "xsource.", "buffer_in"))
    vreg = state["vreg"]
    return f"""* Cupvane {title} at {corner.name}, {corner.temp:g} C
{corner.includes()}
{SUPPLY}
{level_source('en', vdd)}{level_source('fbyp', vdd)}{level_source('chg', 0.0)}{code_sources('band', 4, list(zip(times, (c[0] for c in codes))), vdd)}{code_sources('fi', 12, list(zip(times, (c[1] for c in codes))), vdd)}{code_sources('fp', 3, list(zip(times, (c[2] for c in codes))), vdd)}
Xbias vdd 0 en ibldo iblad ibchg bias
{SOURCE_LOAD}
Xladder vdd 0 iblad band3 band2 band1 band0 fbyp vref refladder
Xldo vdd 0 ibldo en vref vreg ldo
Vring vreg vreg_ring 0
{OSCILLATOR}
{start}.ic v(r0)=0 v(r1)={vreg:.6g} v(r2)=0 v(vreg_ring)={vreg:.6g}
.tran {step:g} {stop:.6e} 0 {step:g} uic
.control
run
{REACHED}set numdgt=15
wrdata {output} {probes}
.endc
.end
"""


# The ring runs on an ideal VREG at the regulator's operating point for its own mean current. The 3 nF
# on VREG holds the ripple at the ring frequency to about 7 uV pp (whole deck, tt 125 C, bands 0, 7 and
# 15), a fifth of a megahertz through K_VREG, so the ideal source reads the same frequency.
# VREG_TOLERANCE is one FI LSB (0.25 MHz) at the largest K_VREG read near 5 GHz (26 GHz/V).
VREG_TOLERANCE = 10e-6
PASSES = 4
# A reading after the last pass stands if VREG moved less than this, about 1 MHz at 26 GHz/V
ACCEPTED = 40e-6
LINE_STEP = 0.03
LINE_LIMIT = 100.0
COLLAPSED = 0.5  # VREG below this share of VREF is no regulated output
ASTRAY = 0.05  # VREG this far from VREF is not regulated


def collapsed(state):
    return state["vreg"] < COLLAPSED * state["vref"]


def converge(solve, run, load, tolerance=VREG_TOLERANCE, passes=PASSES):
    """Ring reading at the VREG that the supply holds for the ring's own current.

    solve(load) gives the supply state with a resistor of that value on VREG. A second state with 3%
    more current gives the supply's load line, and run(state, current, resistance) reads the ring on an
    ideal VREG that starts at state["vreg"] and moves along that line to the ring's own current once the
    ring has measured it. The supply is then solved again with the current the ring drew, and the ring
    runs again only when that VREG lies more than the tolerance from the one the ring was read at.
    Returns the reading, the last state, the VREG change of the last solve and the number of ring runs.
    """
    state = solve(load)
    moves = []
    for count in range(1, passes + 1):
        current = state["vreg"] / load
        if collapsed(state):
            # A regulator whose output has collapsed has no load line, so the ring is read where it stands.
            return run(state, current, 0.0), state, float("nan"), count
        other = solve(load / (1 + LINE_STEP))
        resistance = (state["vreg"] - other["vreg"]) / (other["vreg"] * (1 + LINE_STEP) / load - current)
        if not abs(resistance) < LINE_LIMIT:
            raise BenchError(f"the supply's load line at VREG {state['vreg']:.4f} V has a slope of "
                             f"{resistance:.4g} ohm")
        reading = run(state, current, resistance)
        if reading["f"] <= 0.0 or reading["current"] <= 0.0:
            return reading, state, float("nan"), count  # a stopped ring has no current to match
        load = reading["vreg"] / reading["current"]
        state = solve(load)
        moved = state["vreg"] - reading["vreg"]
        if abs(moved) <= tolerance:
            return reading, state, moved, count
        if abs(state["vreg"] - state["vref"]) > ASTRAY:
            # A latched regulator can flip between its states from one solve to the next. It regulates
            # nothing, so its first reading stands, and the band bench reports the band as astray.
            return reading, state, moved, count
        moves.append(moved)
    if abs(moves[-1]) <= ACCEPTED:
        # Still converging, and the last move is worth less than 1 MHz, so the reading stands with it.
        return reading, state, moves[-1], passes
    raise BenchError(f"VREG did not settle within {tolerance * 1e6:.0f} uV of the ring's own operating point "
                     f"in {passes} ring runs (moves " + ", ".join(f"{move * 1e6:+.1f}" for move in moves)
                     + " uV)")


# The ring's current rises about as VREG cubed (as the 2.8th power at 125 C, the 3.8th at -40 C, tt)
RING_EXPONENT = 3.0


def ring_current(vreg):
    """The ring's estimated current on a VREG: 3.7 mA at 0.46 V, scaled as VREG cubed."""
    return 3.7e-3 * (vreg / 0.46) ** RING_EXPONENT


def line_step(vreg, current, resistance, measured):
    """VREG where the supply's load line through (vreg, current) meets the ring's current, from the
    current measured at vreg."""
    return vreg - resistance * (measured - current) / (1.0 + resistance * RING_EXPONENT * measured / vreg)


# The output buffer's input is AC coupled with a 2 ns time constant, and started from zero its
# self-bias drifted through the first 4 ns. Its operating point is solved with the supply, the input
# held at ground, and the ring run starts it from there.
BUFFER_START = """Xbuffer vdd 0 buffer_in clk_out clk_div outbuf
Vbuffer_in buffer_in 0 0
Cload clk_out 0 30f
Ndivp div_in clk_div vdd vdd pmos_rvt nfin=8
Ndivn div_in clk_div 0 0 nmos_rvt nfin=8
"""
BUFFER_NODES = ("vdd", "clk_out", "clk_div", "div_in")
BUFFER_SHIFT = 0.44
CHARGE_SCALE = 10e-12


# A ring that does not run leaves the pilot window's meas without an edge. ngspice reports it as an
# error, the step is then skipped, and check_step confirms that VREG stayed put.
PILOT_MISSED = r"^Error: measure\s+pilot_(first|last)\s+when\(WHEN\) : out of interval\n"


def ring_deck(corner, title, fine, proportional, state, line, times, stop, step, output):
    """The ring, its bank driver and banks on an ideal VREG, with the output buffer and div2's input
    inverter on VDD started from their operating point in state.

    VREG starts at state["vreg"]. The ring's mean current over its whole R0 periods between the two
    times is measured in the run, and VREG then steps to the supply's load line (line_step), given as
    (current, resistance) through state.
    """
    vdd = corner.vdd
    vreg = state["vreg"]
    # The buffer's operating point holds its input at ground, while the running ring's R0 averages 0.45
    # of VREG and the self-bias settles a few millivolts above its DC level, so the coupling capacitor
    # starts charged to 0.44 of VREG. Started at the ground level, the self-bias settled with a 1.1 ns
    # time constant and the ring read 5 MHz high from 2 to 4 ns.
    shift = {"xbuffer.bias": BUFFER_SHIFT * vreg}
    start = "".join(f".ic v({node})={value - shift.get(node, 0.0):.7g}\n" for node, value in sorted(state.items())
                    if node in BUFFER_NODES or node.startswith("xbuffer."))
    # Ccharge integrates the ring's current, because meas integ leaves out the partial steps at the ends
    # of its window (0.25% off over six periods). A failed meas keeps its old value, so both edges start
    # at zero and VREG moves only when both were found. The move is altered on a source of its own,
    # because alter takes six digits.
    return f"""* Cupvane {title} at {corner.name}, {corner.temp:g} C
{corner.includes()}
{SUPPLY}
{code_sources('fi', 12, [(0.0, fine)], vdd)}{code_sources('fp', 3, [(0.0, proportional)], vdd)}
Vbase vreg_base 0 {vreg:.7g}
Vring vreg_ring vreg_base 0
Fcharge 0 ring_charge vring -1
Ccharge ring_charge 0 {CHARGE_SCALE:g}
{OSCILLATOR}
{start}.ic v(r0)=0 v(r1)={vreg:.7g} v(r2)=0
.tran {step:g} {stop:.6e} 0 {step:g} uic
.control
set numdgt=15
{pilot_step(vreg, line, times) if line[1] != 0.0 else "run"}
{REACHED}wrdata {output} v(clk_out) i(vring) v(r0) v(vreg_ring)
.endc
.end
"""


def pilot_step(vreg, line, times):
    """Control lines that read the ring's current over the pilot window and step VREG along the line.

    A line of zero resistance asks for no step, and its deck leaves the pilot out. A collapsed VREG of a
    few microvolts still crosses VREG/2 in R0's numerical noise, and the pilot then read a window of
    0.03 ps (ff_m40c, -40 C, regulator latched at 0 V).
    """
    current, resistance = line
    pilot, switch = times
    return f"""stop when time > {switch:.6e}
run
let pilot_first = 0
let pilot_last = 0
meas tran pilot_first when v(r0)={vreg / 2:.6g} rise=1 td={pilot:.6e}
meas tran pilot_last when v(r0)={vreg / 2:.6g} rise=last
if pilot_first > 0
  if pilot_last > pilot_first
    meas tran charge_first find v(ring_charge) at=pilot_first
    meas tran charge_last find v(ring_charge) at=pilot_last
    let pilot_current = {CHARGE_SCALE:g} * (charge_last - charge_first) / (pilot_last - pilot_first)
    let vreg_move = -{resistance:.9g} * (pilot_current - {current:.9g}) / (1 + {resistance:.9g} * {RING_EXPONENT:g} * pilot_current / {vreg:.9g})
    print pilot_first pilot_last pilot_current vreg_move
    alter vring dc = $&vreg_move
  end
end
delete all
resume"""


class RingMeter:
    """Steady frequency of the regulated ring at a set of codes.

    Each reading solves the supply blocks' operating point with a resistor drawing the ring's estimated
    current and runs the ring on an ideal VREG there. The ring's current, read over its whole periods
    from PILOT to SWITCH, moves VREG along the supply's load line, and the frequency is the mean over the
    whole periods from START to RUN. The supply is then solved for the current the ring drew, and the
    ring runs again when that moves VREG by more than VREG_TOLERANCE (converge).

    The ring's mean current settles within 0.5 ns on a fixed VREG, but the buffer's start slows the
    frequency's. The window from 2 to 5 ns read 0.03 to 0.47 MHz below the last 10 ns of the same run
    taken to 30 ns, at tt, at 125 C (band 0 at FI 0, band 7 at both fine ends, band 15 at the top, after
    VREG steps of -0.35 to +5.2 mV) and at -40 C (band 8 at both ends). Readings over single nanoseconds
    scatter by about 0.5 MHz, so shorter windows read worse.
    """

    PILOT = 0.5e-9
    SWITCH = 1.5e-9
    START = 2e-9
    RUN = 5e-9
    STEP = 4e-12

    def __init__(self, corner, prefix):
        self.corner = corner
        self.prefix = prefix
        self.count = 0  # ring runs
        self.readings = 0
        self.currents = {}  # band: ring current measured there
        self.states = {}  # band: supply state of the last reading there

    @staticmethod
    def tap(band):
        return 0.35 + band * 0.017

    def estimate(self, band):
        """The ring's current at a band: that of the nearest band measured, scaled as the tap cubed."""
        if not self.currents:
            return ring_current(self.tap(band))
        nearest = min(self.currents, key=lambda other: (abs(other - band), other))
        return self.currents[nearest] * (self.tap(band) / self.tap(nearest)) ** RING_EXPONENT

    def load(self, band):
        """Resistance that stands for the ring at a band, from the tap and the estimated current.

        Where the nearest band measured had VREG astray from VREF (a latched regulator), VREG does not
        follow the tap, so that band's own load is taken. Scaled by the tap, it was 20 to 50% off on
        VDD's rail and took three or four ring runs a reading.
        """
        if self.currents:
            nearest = min(self.currents, key=lambda other: (abs(other - band), other))
            state = self.states[nearest]
            if abs(state["vreg"] - state["vref"]) > ASTRAY:
                return state["vreg"] / self.currents[nearest]
        return self.tap(band) / self.estimate(band)

    def ring(self, fine, proportional, state, line, name, stop=None):
        """One ring run; its record (time, v(clk_out), i(vring), v(r0), v(vreg_ring)) with the rising
        edges of CLK_OUT, after checking the step that the run made on VREG."""
        corner = self.corner
        stop = self.RUN if stop is None else stop
        self.count += 1
        text = ring_deck(corner, name, fine, proportional, state, line, (self.PILOT, self.SWITCH), stop,
                         self.STEP, f"{name}.txt")
        log = run_ngspice(text, corner.folder, name, stop, expected=(PILOT_MISSED,))
        data = waves.read_wrdata(corner.folder / f"{name}.txt", ["v(clk_out)", "i(vring)", "v(r0)", "v(vreg_ring)"])
        data["rising"] = edges.crossings(data["time"], data["v(clk_out)"], corner.vdd / 2, "rising")
        check_step(data, parse_state(log.read_text(), log) or {}, state["vreg"], line, log)
        return data

    def reading(self, data, start=None, stop=None):
        """Frequency, the ring's mean current and VREG over the whole periods between start and stop."""
        start = self.START if start is None else start
        stop = self.RUN if stop is None else stop
        inside = edges.window(data["rising"], start, stop)
        if inside.size < 3:
            return {"f": 0.0, "current": 0.0, "vreg": float(data["v(vreg_ring)"][-1])}
        time = data["time"]
        return {"f": 1.0 / edges.mean_period(inside),
                "current": -power.window_average(time, data["i(vring)"], inside[0], inside[-1]),
                "vreg": power.window_average(time, data["v(vreg_ring)"], inside[0], inside[-1])}

    def measure(self, band, fine, proportional):
        before = cpu_seconds()
        corner = self.corner
        name = f"{self.prefix}{self.readings}"
        self.readings += 1
        states, runs = [], []

        def solve(load):
            label = f"{name}_op{len(states)}"
            near = states[-1] if states else self.states.get(band)
            # A collapsed regulator is read where it stands, so its settled point serves. Newton at
            # nearby_state's tight tolerance from such a point ran into NaN at -40 C after about 19 CPU-s.
            state = None
            if near is None:
                near = supply_state(corner, corner.folder, f"{label}_first", band, load, BUFFER_START)
                if collapsed(near):
                    state = near
            elif collapsed(near):
                state = supply_state(corner, corner.folder, label, band, load, BUFFER_START)
            if state is None:
                state = nearby_state(corner, corner.folder, label, band, load, near, BUFFER_START)
            states.append(state)
            return state

        def run(state, current, resistance):
            runs.append(f"{name}_run{len(runs)}")
            return self.reading(self.ring(fine, proportional, state, (current, resistance), runs[-1]))

        reading, state, moved, count = converge(solve, run, self.load(band))
        if reading["current"] > 0.0:
            self.currents[band] = reading["current"]
            self.states[band] = state
        return {"band": band, "fi": fine, "fp": proportional, "f": reading["f"], "vreg": reading["vreg"],
                "vref": state["vref"], "current": reading["current"], "moved_uv": moved * 1e6,
                "passes": count, "cpu_s": cpu_seconds() - before}


def pilot_current(time, source_current, first, last):
    """The ring's mean current from first to last, integrated the way the deck's charge capacitor does it.

    The deck reads its trapezoidal charge at the two edges by linear interpolation. An average of the
    linearly interpolated current differs from that at the window's partial steps, by 0.1% at 13 mA and
    9 GHz (VREG at VDD), so the record is integrated the same way.
    """
    time = np.asarray(time, dtype=float)
    source_current = np.asarray(source_current, dtype=float)
    charge = np.concatenate(([0.0], np.cumsum((source_current[1:] + source_current[:-1]) / 2 * np.diff(time))))
    return -float(np.interp(last, time, charge) - np.interp(first, time, charge)) / (last - first)


def check_step(data, printed, vreg, line, log):
    """The VREG step that a ring run made, against its printed pilot window and current.

    A run whose ring did not start keeps VREG where it was.
    """
    time = data["time"]
    after = float(data["v(vreg_ring)"][-1])
    if "pilot_current" not in printed:
        if abs(after - vreg) > 1e-9:
            raise BenchError(f"VREG moved to {after:.7f} V without a pilot current, see {log}")
        return
    first, last = printed.get("pilot_first", 0.0), printed.get("pilot_last", 0.0)
    rising = edges.crossings(time, data["v(r0)"], vreg / 2, "rising")
    inside = edges.window(rising, first - 1e-12, last + 1e-12)
    if inside.size < 2 or abs(inside[0] - first) > 1e-12 or abs(inside[-1] - last) > 1e-12:
        raise BenchError(f"the pilot window {first:.4e} to {last:.4e} s does not fall on R0's edges, see {log}")
    current = pilot_current(time, data["i(vring)"], first, last)
    step = line_step(vreg, *line, printed["pilot_current"])
    if abs(current - printed["pilot_current"]) > 1e-3 * current or abs(after - step) > 1e-8 + 1e-5 * abs(step - vreg):
        raise BenchError(f"VREG stepped to {after:.7f} V for a pilot current of {printed['pilot_current'] * 1e3:.4f} "
                         f"mA, while the record gives {current * 1e3:.4f} mA and a step to {step:.7f} V, see {log}")
