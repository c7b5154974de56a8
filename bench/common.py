"""Shared plumbing of the command benches: corner environment, decks and ngspice runs."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from analysis import edges, power, waves

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "osdi" / "bsimcmg_limited.osdi"


class BenchError(RuntimeError):
    pass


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


def supply_circuit(corner, band, load, source=True):
    """Bias, ladder, regulator and chgsrc, with a resistor standing in for the ring on VREG.

    Decks that hold the detector leave chgsrc out, because the detector's own chgsrc loads IBCHG.
    """
    vdd = corner.vdd
    bits = "".join(f"V{node}src {node} 0 {level * vdd:.4f}\n" for node, level in zip(bus("band", 4), code_bits(band, 4)))
    return f"""{level_source('en', vdd)}{level_source('fbyp', vdd)}{level_source('chg', 0.0)}{bits}
Xbias vdd 0 en ibldo iblad ibchg bias
{"Xsource vdd 0 ibchg chg vs1 chgsrc" + chr(10) + "Cvs1 vs1 0 {100f*cscale}" if source else ""}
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
    return state


def supply_state(corner, folder, name, band, load):
    """Operating point of bias, ladder, regulator and chgsrc with a resistor standing in for the ring.

    ngspice cannot find the operating point with the ring in place, the ring draws a different current at
    its trip point than when it runs, and the regulator takes hundreds of nanoseconds to recover from such a
    step. So the oscillator decks start from this state (uic with .ic), with the resistor drawing about the
    running ring's current.

    At -40 C ngspice's search for this point fails at most bands of every corner, and a failed search
    can take tens of seconds (gmin stepping, source stepping, then a transient start). Once it has failed
    at a temperature, the later points there are not searched but settled at once (settled_state).
    """
    body = f"{SUPPLY}\n{supply_circuit(corner, band, load)}"
    if corner.temp not in _SEARCH_FAILED:
        state = _run_state(corner, folder, name, body, "op\nprint all")
        if state is not None:
            return state
        _SEARCH_FAILED.add(corner.temp)
    return settled_state(corner, folder, name, body)


_SEARCH_FAILED = set()  # temperatures at which the operating point search has failed


def settled_state(corner, folder, name, body):
    """The supply blocks settled at the corner's temperature by a transient of the same blocks.

    The run starts from the same point solved at 25 C, where the search converges at every corner, a few
    millivolts off. A settled state has VREG and VREF within 0.2 mV of their values 100 ns before the end
    of a 400 ns run; otherwise it is run on for 400 ns more, at most three times.
    """
    warm = _run_state(corner, folder, f"{name}_warm", f".temp 25\n{body}", "op\nprint all")
    if warm is None:
        raise BenchError(f"{name}: no operating point for the supply blocks even at 25 C, see "
                         f"{folder / (name + '_warm.log')}")
    start = initial(warm)
    nodes = [node for node in warm if not node.endswith("_src") and node != "vdd_pad"
             and not node.startswith(("en", "fbyp", "chg", "band"))]
    prints = "\n".join(f"let final = v({node})[length(time)-1]\necho {node} = $&final" for node in nodes)
    checks = "\n".join(f"meas tran {node}_before find v({node}) at=300n\necho {node}_before = $&{node}_before"
                       for node in ("vreg", "vref"))
    for attempt in range(4):
        label = f"{name}_settle" if attempt == 0 else f"{name}_settle{attempt}"
        state = _run_state(corner, folder, label, f"{body}{start}.tran 50p 400n 0 50p uic\n", f"run\n{prints}\n{checks}")
        if state is None or "vreg_before" not in state or "vref_before" not in state:
            raise BenchError(f"{name}: the supply blocks did not settle, see {folder / (label + '.log')}")
        moved = max(abs(state.pop("vreg_before") - state["vreg"]), abs(state.pop("vref_before") - state["vref"]))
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


# The ring on vreg_ring with its three fine banks, the output buffer with its 30 fF load, and an 8-fin
# inverter standing for div2's clock input.
_BANK_CODES = " ".join(["g11", "g10", "g9", "g8", "g7"] + bus("fi", 12)[5:] + bus("fp", 3))
OSCILLATOR = f"""Xring vreg_ring 0 r0 r1 r2 ring
Xdrive vreg_ring 0 fi11 fi10 fi9 fi8 fi7 g11 g10 g9 g8 g7 finedrv
Xbank0 vreg_ring 0 r0 {_BANK_CODES} finebank
Xbank1 vreg_ring 0 r1 {_BANK_CODES} finebank
Xbank2 vreg_ring 0 r2 {_BANK_CODES} finebank
Xbuffer vdd 0 r0 clk_out clk_div outbuf
Cload clk_out 0 30f
Ndivp div_in clk_div vdd vdd pmos_rvt nfin=8
Ndivn div_in clk_div 0 0 nmos_rvt nfin=8
"""


def oscillator_deck(corner, title, times, codes, stop, step, probes, output, state):
    """Open-loop deck of the regulated ring stepping (band, fi, fp) codes at the given times.

    Bias, ladder, regulator, ring, the three fine banks and the output buffer are the project's blocks.
    chgsrc stands on IBCHG as its load, and an 8-fin inverter stands for div2's clock input. The run starts
    from the supply state, with the ring and its banks at zero.
    """
    vdd = corner.vdd
    start = initial(state)
    vreg = state["vreg"]
    return f"""* Cupvane {title} at {corner.name}, {corner.temp:g} C
{corner.includes()}
{SUPPLY}
{level_source('en', vdd)}{level_source('fbyp', vdd)}{level_source('chg', 0.0)}{code_sources('band', 4, list(zip(times, (c[0] for c in codes))), vdd)}{code_sources('fi', 12, list(zip(times, (c[1] for c in codes))), vdd)}{code_sources('fp', 3, list(zip(times, (c[2] for c in codes))), vdd)}
Xbias vdd 0 en ibldo iblad ibchg bias
Xsource vdd 0 ibchg chg vs1 chgsrc
Cvs1 vs1 0 {{100f*cscale}}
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


class RingMeter:
    """Steady frequency of the regulated ring at a set of codes, one short run per code set.

    Each run starts from the supply's operating point with the ring's current drawn by a sink, so only the
    regulator's fast loop has to recover when the ring starts. Its last millivolts settle with a time
    constant of about 130 ns, far longer than a run, so the frequency is read off the straight line that
    f and VREG trace over the last nanoseconds and taken at the operating point's VREG.
    """

    RUN = 10e-9
    FIT = (4e-9, 10e-9)
    WINDOW = 1.5e-9
    STEP = 4e-12

    def __init__(self, corner, prefix):
        self.corner = corner
        self.prefix = prefix
        self.count = 0
        self.last = None

    def estimate(self, vref):
        if self.last is None:
            return 3.7e-3 * (vref / 0.46) ** 2
        current, voltage = self.last
        return current * (vref / voltage) ** 2

    def _run(self, band, schedule):
        corner = self.corner
        name = f"{self.prefix}{self.count}"
        self.count += 1
        tap = 0.35 + band * 0.017
        state = supply_state(corner, corner.folder, f"{name}_op", band, tap / self.estimate(tap))
        times = [time for time, _ in schedule]
        codes = [code for _, code in schedule]
        text = oscillator_deck(corner, name, times, codes, self.RUN, self.STEP, "v(clk_out) v(vreg) i(vring)",
                               f"{name}.txt", state)
        run_ngspice(text, corner.folder, name, self.RUN)
        data = waves.read_wrdata(corner.folder / f"{name}.txt", ["v(clk_out)", "v(vreg)", "i(vring)"])
        data["rising"] = edges.crossings(data["time"], data["v(clk_out)"], corner.vdd / 2, "rising")
        return data, state

    def measure(self, band, fine, proportional):
        data, state = self._run(band, [(0.0, (band, fine, proportional))])
        time = data["time"]
        rising = data["rising"]
        points = []
        for start in np.arange(self.FIT[0], self.FIT[1] - 0.5 * self.WINDOW, self.WINDOW):
            inside = edges.window(rising, start, start + self.WINDOW)
            if inside.size < 2:
                return {"band": band, "fi": fine, "fp": proportional, "f": 0.0, "vreg": state["vreg"],
                        "vref": state["vref"], "current": 0.0, "offset_mv": float("nan")}
            points.append((power.window_average(time, data["v(vreg)"], inside[0], inside[-1]),
                           1.0 / edges.mean_period(inside)))
        vreg, frequency = np.array(points).T
        slope, intercept = np.polyfit(vreg, frequency, 1)
        current = power.window_average(time, data["i(vring)"], *self.FIT)
        self.last = (current, state["vreg"])
        return {"band": band, "fi": fine, "fp": proportional, "f": float(intercept + slope * state["vreg"]),
                "vreg": state["vreg"], "vref": state["vref"], "current": current,
                "offset_mv": float((vreg[-1] - state["vreg"]) * 1e3)}
