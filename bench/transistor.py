"""Transistor run of the loop bench: ten reference cycles with every block on transistors, started in lock."""

import multiprocessing
import resource
import sys
from concurrent.futures import ProcessPoolExecutor

import numpy as np

from analysis import edges, lock, power, spur, waves
from bench import common, slots
from bench.common import (REACHED, ROOT, SUPPLY, BenchError, bus, code_sources, figure, level_source, ring_lines,
                          nearby_state, perturbation, run_ngspice)
from model.loop_model import GEAR_CODES, NS_CODE, REST

N = 20
F_REF = 250e6
T_REF = 1.0 / F_REF
TARGET = N * F_REF

CYCLES = 10
RING_STEP = 4e-12
LEAD = 1.5e-9
TE_PP = 20e-12
# Two parts from either side of the settling decks' lock point, so that both signs and a turn show. The 1x
# gear slews about 0.25 ps a cycle, so each part stays beyond tau_fb (up to 3.2 ps at ss) and every decision in
# it should take the part's sign. C2 keeps 0.83 of VS2 from one cycle to the next, so the detector still
# decides late once or twice after REF's delay, and the second part is the longer one.
FIRST = 4
FROM_LOCK = (6e-12, -6e-12)
# A decision is judged beyond JUDGED from the lock point once the two cycles before it lay on its side.
JUDGED = 3.5e-12
# The 1x gear's step on transistors against K_FP's. FP 4 to 5 moved the ring on a fixed VREG by 0.675, 0.615
# and 0.680 MHz at tt, ss and ff against K_FP's 0.666, 0.620 and 0.658, while a lost plate or a swapped bit is
# off by 2 or more.
SLEW_RATIO = (0.6, 1.5)
VREG_MOVE = 0.1e-3
DIVISORS = (1, 2, 5)

# chgtol as in the settling run, for the StrongARM's latch nodes
STEP_OPTION = ".option chgtol=1e-16"
# The logic's XSPICE devices force the truncation error's tolerance to 1, and the ring then took 27% of its
# steps again. At 3 the first three cycles at tt made 30% fewer iterations, the output periods moved by
# 0.019 ps rms and the ring ran 85 ppm slower, which the run's own first part reads and corrects with FI.
SETTINGS = "set xtrtol=3\n"

# snapshot runs
FREE_RUN = 10e-9
LINK = 7e-9
SAVED = 5.5e-9
# At ff_m40c the supply still moved by 0.3 MHz worth from one link to the next after four links, when the
# goal sat between two FI codes, so the search gets six.
LINKS = 6
REF_EDGE = 20e-12

# Nets of the snapshot decks that the run drives from its own sources, or that the detector owns there
DRIVEN = ("en", "fbyp", "chg", "band", "fi", "fp", "sel", "rstn", "vs1", "xsource.", "vring", "vdd_pad", "hold")


def oscillator(vdd):
    """Ring, banks, buffer and dividers with pll's instance and net names, and the detector's DIV inverter."""
    return ring_lines("vreg") + f"""Xdiv2 vdd 0 clk_div rstn q rstnq div2
Xdivider vdd 0 q rstnq sel1 sel0 div div8to10
Npdiv divb div vdd vdd pmos_rvt nfin=8 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07
Nndiv divb div 0 0 nmos_rvt nfin=8 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07
Cdivb divb 0 {{cwire}}
{level_source('sel1', vdd)}{level_source('sel0', 0.0)}"""


def in_pll(node):
    """A snapshot net's name in the transistor run."""
    if node in ("vdd", "clk_out"):
        return node
    if node == "divb":
        return "xpll.xpulse.divb"
    return "xpll." + node


def start_lines(values, rename=lambda node: node):
    """.ic lines for a saved state, with every node held there at the start of the run.

    The kit's BSIM-CMG has internal nodes that .ic cannot name, and with uic they start at 0 V. Their
    charge then kicks the nets around them on the first step: the regulator's gate jumps to 1 V and
    VREG falls by 10 mV, which its integrator takes hundreds of nanoseconds to forget. So every saved
    net is tied to its value through 10 milliohms until the internal nodes have settled, and then let go.
    VREG is let go two ring periods later, at the ring phase it was saved at, because a ring restarting
    on the bare output capacitor pulled it down by 0.7 mV. The tie is model/node_hold.va, which draws
    V(hold) * (V(net) - saved) as a B source of that expression did, at a small part of its cost.
    """
    lines = []
    for node, value in sorted(values.items()):
        if node in ("time", "reached") or "#" in node or node.endswith(("_src", "_drv")) or node.startswith(DRIVEN):
            continue
        name = rename(node)
        hold = "hold_vreg" if node == "vreg" else "hold"
        lines.append(f".ic v({name})={value:.7g}")
        lines.append(f"Nhold_{name.replace('.', '_')} {name} {hold} node_hold_model v0={value:.7g}")
    return "\n".join(lines) + "\n"


HOLD = 20e-12
RELEASE = HOLD + 2.5e-12  # where the saved instant falls in the run


def hold_sources(ring_period):
    """Tie conductances in siemens as voltages: every net for HOLD, VREG for two ring periods more."""
    late = HOLD + 2 * ring_period
    return (f"Vhold hold 0 pwl(0 100 {HOLD:.6g} 100 {HOLD + 5e-12:.6g} 0)\n"
            f"Vhold_vreg hold_vreg 0 pwl(0 100 {late:.6g} 100 {late + 5e-12:.6g} 0)\n")


def _children_run(function, args, cache):
    common._LAST_STATE.clear()
    common._LAST_STATE.update(cache)
    sys.stdout.reconfigure(line_buffering=True)
    result = function(*args)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return result, usage.ru_utime + usage.ru_stime


def measured(function, *args, cache):
    """Run function in a process of its own and return its result and the CPU seconds of every process it ran.

    ngspice reports only wall time, and the loop bench's three runs share one process, so the children's
    getrusage there would mix them. A spawned process runs one thing at a time. Its supply_state starts from
    the states in cache alone, never from whatever the runs beside it happen to have solved by then.
    """
    context = multiprocessing.get_context("spawn")
    with ProcessPoolExecutor(slots.workers(1), mp_context=context) as pool:
        return pool.submit(_children_run, function, args, cache).result()


def read_all(path):
    """Every vector of a 'wrdata all' file, by name."""
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(names) or data.shape[0] < 10:
        raise BenchError(f"{path}: garbled snapshot ({data.shape} for {len(names)} names)")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def whole_periods(rising, start, stop):
    inside = edges.window(rising, start, stop)
    if inside.size < 3:
        raise BenchError(f"fewer than three output edges between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    return inside[0], inside[-1]


class Snapshot:
    """One free-running link of the oscillator and dividers, saved whole over its last nanoseconds."""

    def __init__(self, corner, name, text, stop):
        self.name = name
        run_ngspice(text, corner.folder, name, stop)
        self.data = read_all(corner.folder / f"{name}.txt")
        self.time = self.data["time"]
        vdd = corner.vdd
        self.rising = edges.crossings(self.time, self.data["clk_out"], vdd / 2, "rising")
        self.div = edges.crossings(self.time, self.data["div"], vdd / 2, "rising")
        first, last = whole_periods(self.rising, self.time[0] + 0.2e-9, self.time[-1])
        self.frequency = 1.0 / edges.mean_period(edges.window(self.rising, first, last))
        self.vreg = power.window_average(self.time, self.data["vreg"], first, last)
        half = self.time[0] + 0.5 * (self.time[-1] - self.time[0])
        early = whole_periods(self.rising, first, half)
        late = whole_periods(self.rising, half, last)
        self.drift = (power.window_average(self.time, self.data["vreg"], *late)
                      - power.window_average(self.time, self.data["vreg"], *early))
        self.window = (first, last)

    def values(self, at=None):
        index = -1 if at is None else int(np.argmin(np.abs(self.time - at)))
        return {name: float(vector[index]) for name, vector in self.data.items()}, float(self.time[index])


def link_deck(corner, title, body, start, stop):
    return f"""* Cupvane {title} at {corner.name}
{corner.includes()}{SUPPLY}
{body}
{start}.tran 2p {stop:.6e} {stop - SAVED:.6e} {RING_STEP:g} uic
.control
run
{REACHED}set numdgt=15
wrdata {title}.txt all
rusage all
.endc
.end
"""


def free_run(corner, band, fine, vreg):
    """The oscillator and dividers on an ideal VREG, started from a stopped ring and a divider reset."""
    vdd = corner.vdd
    body = f"""Vring vreg 0 {vreg:.7g}
{code_sources('fi', 12, [(0.0, fine)], vdd)}{code_sources('fp', 3, [(0.0, 4)], vdd)}V_rstn rstn_src 0 pwl(0 0 0.5n 0 0.52n {vdd:.4f})
R_rstn rstn_src rstn 1k
{oscillator(vdd)}"""
    start = f".ic v(r0)=0 v(r1)={vreg:.7g} v(r2)=0\n"
    return Snapshot(corner, "snapshot0", link_deck(corner, "snapshot0", body, start, FREE_RUN), FREE_RUN)


def supplied_run(corner, name, band, fine, start, ring_period):
    """The oscillator and dividers on bias, ladder, regulator and chgsrc, as in pll, from a given start."""
    vdd = corner.vdd
    bits = "".join(f"V{node}src {node} 0 {level * vdd:.4f}\n"
                   for node, level in zip(bus("band", 4), [(band >> n) & 1 for n in reversed(range(4))]))
    body = f"""{level_source('en', vdd)}{level_source('fbyp', 0.0)}{level_source('chg', 0.0)}{bits}{level_source('rstn', vdd)}
{code_sources('fi', 12, [(0.0, fine)], vdd)}{code_sources('fp', 3, [(0.0, 4)], vdd)}Xbias vdd 0 en ibldo iblad ibchg bias
Xsource vdd 0 ibchg chg vs1 chgsrc
Cvs1 vs1 0 {{100f*cscale}}
Xladder vdd 0 iblad band3 band2 band1 band0 fbyp vref refladder
Xldo vdd 0 ibldo en vref vreg ldo
{oscillator(vdd)}{hold_sources(ring_period)}"""
    return Snapshot(corner, name, link_deck(corner, name, body, start, LINK), LINK)


def prepare(corner, found, trim, offset):
    """The loop's state in lock, cheaply: supply, ring, buffer and dividers running at the run's FI.

    The ring first runs on an ideal VREG at the supply's operating point to measure its mean current and
    reach a running state. The supply's operating point is then found again with a resistor drawing that
    current, and the ring with its dividers runs on from there on the real regulator, one short link at
    a time, until FI gives N x 250 MHz at the VREG that the regulator really holds.
    """
    band = found["band"]
    goal = TARGET - 0.5 * found["k_fp"]  # FP rests at 4 in reset and averages 4.5 in the 1x gear
    first = found["supply"]
    free = free_run(corner, band, found["fi"], first["vreg"])
    current = -power.window_average(free.time, free.data["vring#branch"], *free.window)
    if current <= 0:
        raise BenchError(f"the ring draws no current on a VREG of {first['vreg']:.4f} V")
    supply = nearby_state(corner, corner.folder, "transistor_op1", band, first["vreg"] / current, first)
    print(f"transistor state: ring {current * 1e3:.3f} mA at VREG {first['vreg']:.5f} V, "
          f"{free.frequency / 1e9:.5f} GHz on an ideal VREG; supply held at VREG {supply['vreg']:.5f} V")

    ring, _ = free.values()
    start = start_lines(supply) + start_lines({k: v for k, v in ring.items() if k not in supply and k != "vreg"})
    fine = found["fi"]
    links = [free]
    for count in range(1, LINKS + 1):
        link = supplied_run(corner, f"snapshot{count}", band, fine, start, 1.0 / links[-1].frequency)
        links.append(link)
        error = link.frequency - goal
        print(f"transistor state: link {count} FI {fine} -> {link.frequency / 1e9:.6f} GHz "
              f"({error / 1e6:+.3f} MHz from FP 4's goal), VREG {link.vreg:.5f} V moving "
              f"{link.drift * 1e3:+.4f} mV over {(link.window[1] - link.window[0]) * 1e9:.1f} ns")
        # Each restart moves VREG by some 10 uV, or about 0.3 MHz, so a code's error is close enough.
        if abs(error) < found["k_fi"] and abs(link.drift) < VREG_MOVE / 2:
            break
        fine += int(round(-error / found["k_fi"]))
        if not 0 <= fine <= 4095:
            raise BenchError(f"FI left its range while the run's state was prepared ({fine})")
        values, _ = link.values()
        start = start_lines(values)
    else:
        raise BenchError(f"the oscillator did not reach a steady state at 5.0 GHz in {LINKS} links "
                         f"({error / 1e6:+.3f} MHz, VREG moving {link.drift * 1e3:+.4f} mV)")

    # The run starts LEAD before a DIV edge of the last link, so that edge is the first one compared.
    chosen = edges.window(link.div, link.time[0] + LEAD + 0.1e-9, link.time[-1])
    if chosen.size == 0:
        raise BenchError(f"no DIV edge in the saved part of {link.name}")
    values, at = link.values(chosen[-1] - LEAD)
    before = whole_periods(link.rising, at - LEAD, at)
    first_div = chosen[-1] - at + RELEASE
    falling = edges.crossings(link.time, link.data["div"], corner.vdd / 2, "falling")
    if falling.size == 0:
        raise BenchError(f"no whole DIV pulse in the saved part of {link.name}")
    detector = detector_state(corner, trim, values, first_div - REF_EDGE / 2 - offset - RELEASE,
                              (falling[-1] - link.div[-1]) % T_REF, offset)
    return {
        "fi": fine,
        "start": start_lines(values, in_pll) + detector,
        "first_div": first_div,
        "vdd": values["vdd"],
        "vreg": power.window_average(link.time, link.data["vreg"], *before),
        "frequency": link.frequency,
        "error": link.frequency - goal,
        "links": len(links) - 1,
    }


DIV_EDGE = 15e-12  # div8to10's output edge, about 9 ps from 20 to 80% at tt


def detector_state(corner, trim, values, lead, high, offset):
    """.ic lines for pulsegen, chgsrc, cdac and strongarm at the run's start, from a run of the detector alone.

    The oscillator's snapshots hold none of the detector's nets. From 0 V pulsegen's REF flop came up set,
    so the first CHG began with REF's clock 37 ps before its time at tt, and VS1 stood 59 mV above VDD/2
    before SHR. C2 is never reset, so a fifth of that reached the compare and the next four compares still
    read late. So the detector runs alone on the saved supply and IBCHG for two reference cycles, with REF
    and DIV as the run will have them, and its nets are taken at the same distance (lead) before its third
    REF edge as the run starts before its first. VS2 and the comparator's reference start at VDD/2 as
    before.
    """
    saved, _, _ = detector_alone(corner, corner.folder, trim, values["vdd"], values["ibchg"], lead, high, offset)
    return start_lines(detector_nets(saved))


def pwl_divider(vdd, div, high):
    """DIV as a PWL source with div8to10's edge, rising at the given times."""
    points = [(0.0, 0.0)]
    for time in div:
        points += [(time - DIV_EDGE / 2, 0.0), (time + DIV_EDGE / 2, vdd),
                   (time + high - DIV_EDGE / 2, vdd), (time + high + DIV_EDGE / 2, 0.0)]
    levels = " ".join(f"{time:.9e} {level:.4f}" for time, level in points)
    return f"Vdiv div 0 pwl({levels})\n"


def detector_alone(corner, folder, trim, supply, bias, lead, high, offset, divider=pwl_divider, whole=False):
    """The detector alone for two reference cycles with DIV offset behind REF, and its nets lead before the
    third REF edge. Returns those values, the DIV rising times handed to divider, and the record, which
    holds only the last 0.2 ns unless whole is set."""
    vdd = corner.vdd
    rising = [1e-9 + n * T_REF for n in range(3)]
    at = rising[-1] - lead
    div = [time + REF_EDGE / 2 + offset for time in rising if time + REF_EDGE / 2 + offset < at + 0.2e-9]
    nets = " ".join(bus("trim", 7) + bus("nsu", 4) + bus("nsd", 4))
    # The detector rests at the saved instant, so the settling deck's step is fine for its state
    from bench.loop import DETECTOR_STEP, ref_pwl  # loop.py imports this module
    text = f"""* Cupvane detector state at {corner.name}
{corner.includes()}.include {ROOT / 'netlist' / 'vbbpd.sp'}
Vsupply vdd 0 {supply:.7g}
Vibchg ibchg 0 {bias:.7g}
{level_source('cal', 0.0)}{code_sources('trim', 7, [(0.0, trim['trim'])], vdd)}{''.join(level_source(name, 0.0) for name in bus('nsu', 4) + bus('nsd', 4))}{ref_pwl(rising, at + 0.2e-9, vdd)}{divider(vdd, div, high)}Xdet vdd 0 ibchg ref div cal clkref dec {nets} vbbpd
.ic v(xdet.vs2)={supply / 2:.7g} v(xdet.xcomp.vref)={supply / 2:.7g}
{STEP_OPTION}
.tran 2p {at + 0.1e-9:.6e} {0.0 if whole else at - 0.1e-9:.6e} {DETECTOR_STEP:g} uic
.control
run
{REACHED}set numdgt=15
wrdata detector.txt all
rusage all
.endc
.end
"""
    run_ngspice(text, folder, "detector", at + 0.1e-9)
    data = read_all(folder / "detector.txt")
    index = int(np.argmin(np.abs(data["time"] - at)))
    return {name: float(vector[index]) for name, vector in data.items()}, div, data


def detector_nets(values):
    """The detector's own nets of a vbbpd run, named as in the transistor run.

    divb comes with the oscillator's snapshot, and VS2 and the comparator's reference are set apart.
    """
    missing = [name for name in ("xdet.vs1", "xdet.xdac.l0", "xdet.xpulse.qr", "clkref", "dec") if name not in values]
    if missing:
        raise BenchError(f"the detector's run saved no {', '.join(missing)}")
    nets = {name.replace("xdet.", "xpll.", 1): value for name, value in values.items()
            if name.startswith("xdet.") and name not in ("xdet.xpulse.divb", "xdet.vs2", "xdet.xcomp.vref")}
    nets.update({name: values[name] for name in ("clkref", "dec")})
    return nets


def pll_deck(corner, found, trim, state, fine, rising, stop, output, probes):
    """The whole loop on transistors from the prepared state, the logic in the 1x gear."""
    from bench.loop import drive, logic_block, pwl_levels, ref_pwl  # loop.py imports this module

    vdd = corner.vdd
    logic, bits, shaping = logic_block(corner, "clkref", "dec", "rst_a", "low", fine)
    fine_ports = " ".join(bus("fi", 12) + bus("fp", 3))
    band_bits = code_sources("band", 4, [(0.0, found["band"])], vdd)
    return f"""* Cupvane transistor run at {corner.name}
{corner.includes()}.include {ROOT / 'netlist' / 'pll.sp'}
{SUPPLY}
{level_source('en', vdd)}{level_source('cal', 0.0)}{level_source('fbyp', 0.0)}{level_source('sel1', vdd)}{level_source('sel0', 0.0)}{band_bits}{code_sources('trim', 7, [(0.0, trim['trim'])], vdd)}{level_source('rstn', vdd)}
{ref_pwl(rising, stop, vdd)}
Xpll vdd 0 en ref cal fbyp rstn sel1 sel0 {' '.join(bus('band', 4))} {fine_ports}
+ {' '.join(bus('trim', 7))} {' '.join(bus('nsu', 4))} {' '.join(bus('nsd', 4))} clkref dec clk_out pll
Cload clk_out 0 30f

* logic in the 1x gear, out of reset after the first CLKREF, so the first compare sees no NS step
{pwl_levels('rst_a', [(0.0, 0), (rising[0] + T_REF / 2, 1)], vdd)}{logic}{drive(bits + shaping, bus('fi', 12) + bus('fp', 3) + bus('nsu', 4) + bus('nsd', 4))}
* start in lock
{state['start']}{start_lines({'xcomp.vref': state['vdd'] / 2, 'vs2': state['vdd'] / 2 + perturbation()['vs2_uv'] * 1e-6}, in_pll)}{hold_sources(1.0 / state['frequency'])}{STEP_OPTION}
.tran 2p {stop:.6e} 0 {RING_STEP:g} uic
.control
{SETTINGS}run
{REACHED}set numdgt=15
wrdata {output} {probes}
rusage all
.endc
.end
"""


def transistor_run(corner, found, trim, lock_point):
    """Ten reference cycles with every block on transistors, and the CPU time of every ngspice run it took."""
    result, cpu = measured(run, corner, found, trim, lock_point, cache={(corner.temp, ""): found["supply"]})
    return {**result, "cpu": cpu}


def gear_slew(found):
    """How far the 1x gear's proportional step moves DIV in a cycle (s): half the gear's code step at K_FP."""
    low, high = GEAR_CODES
    return (high - low) / 2 * found["k_fp"] / TARGET * T_REF


def rest_move(found):
    """How far DIV falls behind in the reset cycle (s), where FP rests below the 1x gear's mean."""
    low, high = GEAR_CODES
    return ((low + high) / 2 - REST) * found["k_fp"] / TARGET * T_REF


def second_part_delay(found, offset, lock_point):
    """REF's added delay from edge FIRST on, which puts the second part's first time error about FROM_LOCK[1]
    from the lock point. The first cycle runs at the rest code and the next FIRST - 1 at the gear's high
    code."""
    expected = offset + rest_move(found) - (FIRST - 1) * gear_slew(found)
    return expected - (lock_point + FROM_LOCK[1])


def run(corner, found, trim, lock_point):
    """Ten reference cycles with every block on transistors, started in lock in the 1x gear.

    The run has two parts. REF's first edge is placed FROM_LOCK[0] ahead of the settling decks' lock point
    from the DIV edge that the last snapshot predicts, so DIV starts late and the loop pulls it in. From
    edge FIRST on REF comes later by second_part_delay, so DIV is early by about FROM_LOCK[1] and the loop
    turns. The comparator's reference and VS2 start at VDD/2, where the loop holds VS2 in lock, so every
    compare from the first one counts.

    The whole loop takes about 2.5 times the time points of a snapshot, and the trapezoidal rule's
    frequency error falls with the step, so the ring ran 3 MHz faster in it than in the snapshot at the
    same FI and VREG. A short first part of the run itself therefore reads the ring's frequency and the
    first DIV edge, and the run proper starts again from the same state with FI corrected for it.
    """
    vdd = corner.vdd
    offset = lock_point + FROM_LOCK[0]
    state = prepare(corner, found, trim, offset)
    goal = TARGET - 0.5 * found["k_fp"]

    # first part of the run
    rising = [state["first_div"] - REF_EDGE / 2 - offset]
    stop = state["first_div"] + 0.5e-9
    run_ngspice(pll_deck(corner, found, trim, state, state["fi"], rising, stop, "pre.txt",
                         "v(clk_out) v(xpll.div)"), corner.folder, "transistor_pre", stop)
    data = waves.read_wrdata(corner.folder / "pre.txt", ["v(clk_out)", "v(xpll.div)"])
    out_edges = edges.crossings(data["time"], data["v(clk_out)"], vdd / 2, "rising")
    frequency = 1.0 / edges.mean_period(edges.window(out_edges, 0.5e-9, stop))
    div_edges = edges.window(edges.crossings(data["time"], data["v(xpll.div)"], vdd / 2, "rising"),
                             state["first_div"] - 0.5e-9, stop)
    if div_edges.size != 1:
        raise BenchError(f"the first part of the transistor run has {div_edges.size} DIV edges near "
                         f"{state['first_div'] * 1e9:.3f} ns")
    step = int(round((goal - frequency) / found["k_fi"]))
    fine = state["fi"] + step
    first_div = RELEASE + (div_edges[0] - RELEASE) * frequency / (frequency + step * found["k_fi"])
    print(f"transistor run: first part at FI {state['fi']} -> {frequency / 1e9:.6f} GHz "
          f"({(frequency - goal) / 1e6:+.3f} MHz from FP 4's goal), DIV at {div_edges[0] * 1e9:.4f} ns "
          f"against {state['first_div'] * 1e9:.4f} ns from the snapshot; FI {fine} for the run")

    delay = second_part_delay(found, offset, lock_point)
    rising = [first_div - REF_EDGE / 2 - offset + n * T_REF + (delay if n >= FIRST else 0.0) for n in range(CYCLES + 1)]
    print(f"transistor run: DIV {offset * 1e12:+.2f} ps from REF at the first edge, REF {delay * 1e12:+.2f} ps later "
          f"from edge {FIRST} on, lock point {lock_point * 1e12:+.2f} ps")
    stop = rising[-1] + 0.25e-9
    probes = ("v(ref) v(xpll.div) v(clk_out) v(dec) i(vsupply) v(xpll.vreg) v(xpll.vs2) v(xpll.xcomp.vref) "
              "v(clkref) v(fp2) v(fp1) v(fp0) v(fi1) v(fi0) v(nsu3) v(nsd3) v(xpll.vs1) v(xpll.shr) v(xpll.cmp)")
    text = pll_deck(corner, found, trim, state, fine, rising, stop, "pll.txt", probes)
    run_ngspice(text, corner.folder, "transistor", stop)
    names = probes.split()
    data = waves.read_wrdata(corner.folder / "pll.txt", names)
    time = data["time"]
    ref_edges = edges.crossings(time, data["v(ref)"], vdd / 2, "rising")
    div_edges = edges.crossings(time, data["v(xpll.div)"], vdd / 2, "rising")
    out_edges = edges.crossings(time, data["v(clk_out)"], vdd / 2, "rising")
    result = lock.time_error(ref_edges, div_edges, time[-1], T_REF)
    counts = [int(np.count_nonzero((out_edges > a) & (out_edges <= b))) for a, b in zip(div_edges, div_edges[1:])]
    decisions = [float(np.interp(r + 3.5e-9, time, data["v(dec)"])) > vdd / 2 for r in result.ref]
    # FP as the ring sees it through each cycle, well after CLKREF has updated it
    codes = [sum(int(np.interp(r + 2e-9, time, data[f"v(fp{bit})"]) > vdd / 2) << bit for bit in range(3))
             for r in result.ref]
    window = (ref_edges[0], ref_edges[CYCLES]) if ref_edges.size > CYCLES else None
    sampled = sampled_levels(time, data, result.ref, vdd)
    # NSU3 and NSD3 tell the NS codes
    shaping = [(NS_CODE if np.interp(moment, time, data["v(nsu3)"]) > vdd / 2 else 0,
                NS_CODE if np.interp(moment, time, data["v(nsd3)"]) > vdd / 2 else 0) for moment in sampled["share"]]

    # supply at the start and over the run, and VREG through each cycle
    cycles_vreg = np.array([power.window_average(time, data["v(xpll.vreg)"], start, start + T_REF)
                            for start in result.ref[:CYCLES - 1]])
    first = whole_periods(out_edges, 0.1e-9, ref_edges[0])
    vreg_start = power.window_average(time, data["v(xpll.vreg)"], *first)
    vreg_end = power.window_average(time, data["v(xpll.vreg)"], *whole_periods(out_edges, time[-1] - T_REF, time[-1]))
    return {
        "fi": fine,
        "state_error": state["error"],
        "links": state["links"],
        "te": result.te,
        "decisions": decisions,
        "counts": counts,
        "fp": codes,
        "lock_point": lock_point,
        "slew": gear_slew(found),
        "ref_delay": delay,
        "supply_moves": supply_moves(cycles_vreg, found["k_vreg"]),
        **judged_signs(result.te - lock_point, decisions),
        "vs1": sampled["vs1"],
        "vs2": sampled["vs2"],
        "shaping": shaping,
        "vreg_move": vreg_start - state["vreg"],
        "vreg_drift": vreg_end - vreg_start,
        "window": window,
        "power": power.supply_power(time, data["i(vsupply)"], vdd, *window) if window else None,
        "out_edges": out_edges,
    }


def judged_signs(error, decisions):
    """Decisions taken more than JUDGED from the lock point once the two cycles before lay on the same side
    (error is the time error less the lock point; the first two cycles follow a detector prepared on their
    side), and how many of them say late when DIV is late."""
    error = np.asarray(error, dtype=float)
    judged = [(value, late) for index, (value, late) in enumerate(zip(error, decisions))
              if abs(value) > JUDGED and np.all(np.sign(error[max(index - 2, 0):index]) == np.sign(value))]
    return {"judged": len(judged), "agree": sum(1 for value, late in judged if late == (value > 0))}


def supply_moves(vreg, k_vreg):
    """How far VREG's drift moves DIV in each cycle (s), from VREG's mean through the cycle against the
    first cycle's and the ring's K_VREG on a fixed supply."""
    vreg = np.asarray(vreg, dtype=float)
    return -k_vreg * (vreg - vreg[0]) / TARGET * T_REF


def gear_slews(te, codes, delay, drift=None):
    """Mean fall of the time error a cycle while FP holds the 1x gear's high code, and mean rise while it holds
    the low one (s), with the number of cycles of each.

    A cycle's move follows the FP code through it. The reset cycle is left out, because its rest code may be
    one of the gear's, and REF's delay is taken off the move across edge FIRST. drift holds the move that
    VREG's own drift gives each cycle (supply_moves), which is taken off as well. The FI step between the
    transistor run's first part and the run proper moves the ring's current, and VREG settles from it over
    some 20 ns, by up to 0.3 ps a cycle at ss against the gear's 0.25.
    """
    te = np.asarray(te, dtype=float)
    if te.size < CYCLES or len(codes) < CYCLES:
        raise BenchError(f"{te.size} time errors and {len(codes)} FP codes, not {CYCLES}")
    moves = np.diff(te[:CYCLES])
    if drift is not None:
        drift = np.asarray(drift, dtype=float)
        if drift.size < CYCLES - 1:
            raise BenchError(f"{drift.size} supply moves, not {CYCLES - 1}")
        moves = moves - drift[:CYCLES - 1]
    moves = moves[1:]
    moves[FIRST - 2] += delay
    codes = np.asarray(codes[1:CYCLES - 1])
    low, high = GEAR_CODES
    falls, rises = -moves[codes == high], moves[codes == low]
    fall = float(np.mean(falls)) if falls.size else float("nan")
    rise = float(np.mean(rises)) if rises.size else float("nan")
    return fall, rise, int(falls.size), int(rises.size)


def sampled_levels(time, data, ref, vdd, instance="xpll"):
    """VS1 20 ps before SHR rises and VS2 20 ps before CMP rises in each cycle, both from the comparator's
    reference at that compare."""
    if instance != "xpll":
        data = {name.replace(f"v({instance}.", "v(xpll.", 1): vector for name, vector in data.items()}
    sharing = edges.crossings(time, data["v(xpll.shr)"], vdd / 2, "rising")
    compares = edges.crossings(time, data["v(xpll.cmp)"], vdd / 2, "rising")
    vs1, vs2, shares = [], [], []
    for start in ref:
        share = edges.window(sharing, start, start + T_REF / 2)
        compare = edges.window(compares, start, start + T_REF)
        if share.size == 0 or compare.size == 0:
            raise BenchError(f"no SHR or CMP edge in the cycle from {start * 1e9:.3f} ns")
        reference = float(np.interp(compare[0] - 20e-12, time, data["v(xpll.xcomp.vref)"]))
        vs1.append(float(np.interp(share[0] - 20e-12, time, data["v(xpll.vs1)"])) - reference)
        vs2.append(float(np.interp(compare[0] - 20e-12, time, data["v(xpll.vs2)"])) - reference)
        shares.append(share[0] - 20e-12)
    return {"vs1": np.array(vs1), "vs2": np.array(vs2), "share": np.array(shares)}


def report(checked):
    """Print the run's figures, then fail the bench on any check it misses."""
    print("transistor run te (ps): " + " ".join(f"{te * 1e12:.1f}" for te in checked["te"]))
    print("transistor run DEC: " + "".join("1" if late else "0" for late in checked["decisions"]))
    print("transistor run counts: " + " ".join(str(count) for count in checked["counts"]))
    print("transistor run VS1 before SHR from the reference (mV): " + " ".join(f"{v * 1e3:.1f}" for v in checked["vs1"]))
    print("transistor run VS2 at CMP from the reference (mV): " + " ".join(f"{v * 1e3:.2f}" for v in checked["vs2"]))
    figure("transistor_fi", checked["fi"])
    figure("transistor_vreg_move_mv", checked["vreg_move"] * 1e3)
    figure("transistor_vreg_drift_mv", checked["vreg_drift"] * 1e3)
    figure("transistor_te_pp_ps", float(np.ptp(checked["te"])) * 1e12 if len(checked["te"]) else float("nan"))
    figure("transistor_count_min", min(checked["counts"], default=0))
    figure("transistor_count_max", max(checked["counts"], default=0))
    figure("transistor_judged", checked["judged"])
    figure("transistor_agree", checked["agree"])
    print("transistor run FP: " + "".join(str(code) for code in checked["fp"]))
    figure("transistor_late", sum(bool(late) for late in checked["decisions"]))
    if len(checked["te"]) >= CYCLES:
        print("transistor run moves from VREG's drift (ps): "
              + " ".join(f"{move * 1e12:+.3f}" for move in checked["supply_moves"]))
        fall, rise, falling, rising = gear_slews(checked["te"], checked["fp"], checked["ref_delay"],
                                                 checked["supply_moves"])
        raw = gear_slews(checked["te"], checked["fp"], checked["ref_delay"])
        figure("transistor_slew_ratio_uncorrected", (raw[0] + raw[1]) / 2 / checked["slew"])
    else:
        fall, rise, falling, rising = float("nan"), float("nan"), 0, 0
    ratio = (fall + rise) / 2 / checked["slew"]
    figure("transistor_fall_ps", fall * 1e12)
    figure("transistor_rise_ps", rise * 1e12)
    figure("transistor_slew_ratio", ratio)
    figure("transistor_cpu_min", checked["cpu"] / 60)

    if abs(checked["vreg_move"]) >= VREG_MOVE:
        raise BenchError(f"VREG moved {checked['vreg_move'] * 1e3:+.3f} mV at the start of the transistor run, "
                         f"so it did not start in lock")
    if len(checked["te"]) < CYCLES or checked["window"] is None:
        raise BenchError(f"the transistor run paired {len(checked['te'])} of {CYCLES} cycles")
    if np.ptp(checked["te"]) > TE_PP:
        raise BenchError(f"the transistor run's time error spans {np.ptp(checked['te']) * 1e12:.1f} ps pp, "
                         f"more than {TE_PP * 1e12:.0f} ps")
    if len(checked["counts"]) < CYCLES or set(checked["counts"]) != {N}:
        raise BenchError(f"the transistor run does not divide by {N}: {checked['counts']}")
    if all(checked["decisions"]) or not any(checked["decisions"]):
        raise BenchError("the transistor run decided only one way, so its detector may be stuck")
    if checked["judged"] == 0:
        raise BenchError(f"no cycle of the transistor run lay more than {JUDGED * 1e12:.1f} ps from the lock point, "
                         f"so no decision was judged")
    if checked["agree"] != checked["judged"]:
        raise BenchError(f"the transistor run decides with the wrong sign in {checked['judged'] - checked['agree']} "
                         f"of {checked['judged']} cycles")
    low, high = GEAR_CODES
    if falling < 2 or rising < 2 or not (fall > 0 and rise > 0):
        raise BenchError(f"the transistor run's time error did not turn: it moved {-fall * 1e12:+.2f} ps a cycle over "
                         f"{falling} cycles at FP {high} and {rise * 1e12:+.2f} ps over {rising} cycles at FP {low}")
    if not SLEW_RATIO[0] <= ratio <= SLEW_RATIO[1]:
        raise BenchError(f"the transistor run slews {ratio:.2f} times the 1x gear's proportional step "
                         f"({checked['slew'] * 1e12:.2f} ps a cycle at K_FP)")

    figure("power_mw", checked["power"] * 1e3)
    try:
        tones = spur.in_lock_spur(checked["out_edges"], F_REF, *checked["window"], divisors=DIVISORS)
    except ValueError as error:
        raise BenchError(f"no reference spur from the transistor run: {error}") from None
    figure("ref_spur_dbc", tones.dbc)
    for divisor in DIVISORS:
        figure(f"spur_div{divisor}_dbc", tones.tones[divisor])
