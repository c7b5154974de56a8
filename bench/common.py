"""Shared plumbing of the command benches: corner environment, decks and ngspice runs."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from analysis import edges, power, waves

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "osdi" / "bsimcmg_limited.osdi"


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
        for path in (self.header, self.netlist, OSDI):
            if not path.is_file():
                raise BenchError(f"{path} does not exist (make osdi builds the limited model)")
        self.own_temp = False
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(
            f"set num_threads=1\nset ng_nomodcheck\nset wr_singlescale\nset wr_vecnames\nosdi {OSDI}\n")

    def includes(self):
        # A later .temp line overrides the one in signoff's header.
        temp = f".temp {self.temp:g}\n" if self.own_temp else ""
        return f".include {self.header}\n.include {self.netlist}\n{temp}"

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


def run_ngspice(deck, folder, name, stop_time):
    """Run one deck in its folder; fail unless ngspice ends cleanly and the transient reaches its stop time.

    Runs are bounded by their stop time alone. The bench's time-out in signoff is the only clock, because
    limits in seconds here failed under load.
    """
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=folder, capture_output=True, text=True)
    log_path.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}, see {log_path}")
    # d_cosim reports a rejected ngspice step as a time reversal, because Icarus cannot step back. The
    # filter's outputs then move by less than a picosecond, so these lines are counted, not fatal.
    text = re.sub(r"^Error: time reversal .* in Icarus Shim VPI!\n", "", result.stdout + result.stderr,
                  flags=re.MULTILINE)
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
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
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


def _nodesets(state):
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
        state = _run_state(corner, folder, f"{name}_cold", f"{_nodesets(warm)}{body}", "op\nprint all")
        if state is None:
            state = settled_state(corner, folder, name, body, warm)
    _LAST_STATE[key] = state
    return state


_LAST_STATE = {}  # last supply state found at each temperature and deck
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
            exact = _run_state(corner, folder, f"{label}_op", f"{_nodesets(state)}{body}", "op\nprint all")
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


# The output buffer's input is AC coupled with a 2 ns time constant, and started from zero its
# self-bias drifted through the first 4 ns and bent the f against VREG line. Its operating point is
# solved with the supply, the input held at ground, and the run starts from it.
BUFFER_START = """Xbuffer vdd 0 buffer_in clk_out clk_div outbuf
Vbuffer_in buffer_in 0 0
Cload clk_out 0 30f
Ndivp div_in clk_div vdd vdd pmos_rvt nfin=8
Ndivn div_in clk_div 0 0 nmos_rvt nfin=8
"""


class RingMeter:
    """Steady frequency of the regulated ring at a set of codes, one short run per code set.

    Each run starts from the supply's operating point with the ring's current drawn by a sink, so only the
    regulator's fast loop has to recover when the ring starts. Its last millivolts settle with a time
    constant of about 130 ns, far longer than a run, so the frequency is read off the straight line that
    f and VREG trace over the last nanoseconds and taken at the operating point's VREG.

    Against a 30 ns run read from its last 10 ns, the line over 3 to 9 ns of a 9 ns run read within
    1.1 MHz at 5 GHz, as the line over 4 to 10 ns did. Over 2 to 8 ns it read up to 4 MHz off when VREG
    started 5 mV from its operating point.
    """

    RUN = 9e-9
    FIT = (3e-9, 9e-9)
    WINDOW = 1.5e-9
    STEP = 4e-12

    def __init__(self, corner, prefix):
        self.corner = corner
        self.prefix = prefix
        self.count = 0
        self.currents = {}  # band: ring current measured there

    @staticmethod
    def tap(band):
        return 0.35 + band * 0.017

    def estimate(self, band):
        """The ring's current at a band: that of the nearest band measured, scaled as the tap squared.

        The regulator's output impedance is about 40 ohms until its integrator catches up, so a load
        0.2 mA short of the ring's current left VREG 8 mV low and nearly still through a run, and the
        line through f and VREG could not be read.
        """
        if not self.currents:
            return 3.7e-3 * (self.tap(band) / 0.46) ** 2
        nearest = min(self.currents, key=lambda other: (abs(other - band), other))
        return self.currents[nearest] * (self.tap(band) / self.tap(nearest)) ** 2

    def _run(self, band, schedule):
        corner = self.corner
        name = f"{self.prefix}{self.count}"
        self.count += 1
        state = supply_state(corner, corner.folder, f"{name}_op", band, self.tap(band) / self.estimate(band),
                             BUFFER_START)
        times = [time for time, _ in schedule]
        codes = [code for _, code in schedule]
        text = oscillator_deck(corner, name, times, codes, self.RUN, self.STEP, "v(clk_out) v(vreg) i(vring)",
                               f"{name}.txt", state)
        run_ngspice(text, corner.folder, name, self.RUN)
        data = waves.read_wrdata(corner.folder / f"{name}.txt", ["v(clk_out)", "v(vreg)", "i(vring)"])
        data["rising"] = edges.crossings(data["time"], data["v(clk_out)"], corner.vdd / 2, "rising")
        return data, state

    def measure(self, band, fine, proportional):
        before = cpu_seconds()
        row = self._measure(band, fine, proportional)
        row["cpu_s"] = cpu_seconds() - before
        return row

    def _measure(self, band, fine, proportional):
        row = self._read(band, fine, proportional)
        if row["far"]:
            # The operating point's VREG lay further from the fitted points than 2.5 times their spread
            # (1.8 at most in well-loaded runs, 74 in one that was 0.2 mA short), so the run is repeated
            # once with the load set to the current just measured.
            print(f"band {band} FI {fine} FP {proportional}: VREG ended {row['offset_mv']:+.2f} mV from the "
                  f"operating point, run again with a {row['current'] * 1e3:.2f} mA load")
            row = self._read(band, fine, proportional)
        del row["far"]
        return row

    def _read(self, band, fine, proportional):
        data, state = self._run(band, [(0.0, (band, fine, proportional))])
        time = data["time"]
        rising = data["rising"]
        points = []
        for start in np.arange(self.FIT[0], self.FIT[1] - 0.5 * self.WINDOW, self.WINDOW):
            inside = edges.window(rising, start, start + self.WINDOW)
            if inside.size < 2:
                return {"band": band, "fi": fine, "fp": proportional, "f": 0.0, "vreg": state["vreg"],
                        "vref": state["vref"], "current": 0.0, "offset_mv": float("nan"), "far": False}
            points.append((power.window_average(time, data["v(vreg)"], inside[0], inside[-1]),
                           1.0 / edges.mean_period(inside)))
        vreg, frequency = np.array(points).T
        slope, intercept = np.polyfit(vreg, frequency, 1)
        current = power.window_average(time, data["i(vring)"], *self.FIT)
        self.currents[band] = current
        distance = max(vreg.min() - state["vreg"], state["vreg"] - vreg.max(), 0.0)
        return {"band": band, "fi": fine, "fp": proportional, "f": float(intercept + slope * state["vreg"]),
                "vreg": state["vreg"], "vref": state["vref"], "current": current,
                "offset_mv": float((vreg[-1] - state["vreg"]) * 1e3), "far": bool(distance > 2.5 * np.ptp(vreg))}
