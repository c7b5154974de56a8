"""Ring readings and the current iteration that places them on the supply's operating point (bench/common.py)."""

import re

import numpy as np
import pytest

from analysis import edges, power
from bench import common
from bench.common import BenchError, RingMeter, check_step, converge, line_step
from conftest import jittered_grid, square


class Supply:
    """A regulator whose VREG falls with its load current, loaded by a resistor.

    The drop is resistance x current, plus curvature x current squared for a regulator near dropout.
    """

    def __init__(self, source, resistance, curvature=0.0):
        self.source = source
        self.vref = source
        self.resistance = resistance
        self.curvature = curvature
        self.loads = []

    def vreg(self, current):
        return self.source - self.resistance * current - self.curvature * current ** 2

    def __call__(self, load):
        self.loads.append(load)
        low, high = 0.0, self.source
        for _ in range(200):
            middle = 0.5 * (low + high)
            if self.vreg(middle / load) > middle:
                low = middle
            else:
                high = middle
        return {"vreg": middle, "vref": self.vref}


class Ring:
    """A ring whose current rises as VREG to a power and whose frequency follows VREG linearly.

    Like the deck, it reads its current at the state's VREG, steps VREG along the given line and is read
    there.
    """

    def __init__(self, gain=35e-3, exponent=3.0, kvreg=26e9):
        self.gain = gain
        self.exponent = exponent
        self.kvreg = kvreg
        self.ran_at = []

    def current(self, vreg):
        return self.gain * vreg ** self.exponent

    def __call__(self, state, current, resistance):
        vreg = line_step(state["vreg"], current, resistance, self.current(state["vreg"]))
        self.ran_at.append(vreg)
        return {"f": 5e9 + self.kvreg * (vreg - 0.5), "current": self.current(vreg), "vreg": vreg}


def crossing(supply, ring):
    """VREG where the supply meets the ring's current, by bisection."""
    low, high = 0.0, supply.source
    for _ in range(200):
        middle = 0.5 * (low + high)
        if supply.vreg(ring.current(middle)) > middle:
            low = middle
        else:
            high = middle
    return middle


def test_tolerance_holds_one_fine_step():
    # 0.25 MHz, one FI LSB, at the largest K_VREG read near 5 GHz
    assert 0.2e6 <= common.VREG_TOLERANCE * 26.1e9 <= 0.3e6


@pytest.mark.parametrize("resistance", [0.3, 1.5, 6.0])
@pytest.mark.parametrize("miss", [0.9, 1.1])
def test_one_run_meets_the_ring_current(resistance, miss):
    """A load estimate 10% off is put right within the run on a regulator with a straight load line."""
    supply, ring = Supply(0.5, resistance), Ring()
    exact = crossing(supply, ring)
    reading, state, moved, count = converge(supply, ring, exact / ring.current(exact) / miss)
    assert count == 1 and len(ring.ran_at) == 1
    assert abs(moved) <= common.VREG_TOLERANCE
    assert reading["vreg"] == pytest.approx(exact, abs=3e-6)
    assert state["vreg"] == pytest.approx(exact, abs=3e-6)
    assert reading["f"] == pytest.approx(5e9 + 26e9 * (exact - 0.5), abs=0.1e6)


def test_line_step_moves_against_the_current():
    # 0.2 mA more than the resistor drew through 2 ohms: VREG falls by about 0.4 mV
    lower = line_step(0.5, 4e-3, 2.0, 4.2e-3)
    assert -0.4e-3 < lower - 0.5 < -0.35e-3
    assert line_step(0.5, 4e-3, 2.0, 3.8e-3) - 0.5 == pytest.approx(-(lower - 0.5), rel=0.1)
    assert line_step(0.5, 4e-3, 0.0, 4.2e-3) == 0.5


def test_dropout_reruns_and_converges():
    """A regulator near dropout bends its load line, so a 20% miss needs a second run."""
    supply, ring = Supply(0.66, 2.0, curvature=2500.0), Ring()
    exact = crossing(supply, ring)
    # in dropout VREG sits some 20 mV below VREF, as at ss 125 C on the top taps
    supply.vref = exact + 0.02
    reading, state, moved, count = converge(supply, ring, exact / ring.current(exact) / 1.2)
    assert 1 < count <= common.PASSES
    assert abs(moved) <= common.VREG_TOLERANCE
    assert reading["vreg"] == pytest.approx(exact, abs=2 * common.VREG_TOLERANCE)


@pytest.mark.parametrize("sign", [1, -1])
def test_rerun_only_beyond_the_tolerance(sign):
    """A supply whose VREG moves by a set step at the check after the first run."""
    for step, runs in ((0.9 * common.VREG_TOLERANCE, 1), (1.1 * common.VREG_TOLERANCE, 2)):
        solved = []

        def solve(load):
            solved.append(load)
            return {"vreg": 0.5 + (sign * step if len(solved) >= 3 else 0.0), "vref": 0.5}

        ring = Ring(gain=0.0)
        ring.current = lambda vreg: 4e-3
        reading, state, moved, count = converge(solve, ring, 125.0)
        assert count == runs == len(ring.ran_at)
        assert moved == pytest.approx(sign * step if runs == 1 else 0.0, abs=1e-9)


def test_no_convergence_fails_after_the_bounded_count():
    solved = []

    def solve(load):
        solved.append(load)
        return {"vreg": 0.5 + (1e-3 if len(solved) % 3 == 0 else 0.0), "vref": 0.5}

    ring = Ring()
    with pytest.raises(BenchError, match="did not settle"):
        converge(solve, ring, 100.0)
    assert len(ring.ran_at) == common.PASSES


def test_latched_regulator_that_flips_between_states_gives_its_reading():
    """A regulator with its inputs swapped sits far above VREF and flips by mV from one solve to the next.

    It regulates nothing, so the band bench takes the first reading rather than stopping, while the same
    flipping 1 mV from VREF still fails (the case above)."""
    for vref, raises in ((0.48, False), (0.649, True)):
        solved = []

        def solve(load):
            solved.append(load)
            return {"vreg": 0.6499 if len(solved) % 4 < 2 else 0.6466, "vref": vref}

        ring = Ring()
        if raises:
            with pytest.raises(BenchError, match="did not settle"):
                converge(solve, ring, 100.0)
        else:
            reading, state, moved, count = converge(solve, ring, 100.0)
            assert count == 1 and reading["f"] > 5e9


def test_wild_load_line_fails():
    loads = iter([100.0, 0.0])

    def solve(load):
        return {"vreg": 0.5 if load == 100.0 else 0.2, "vref": 0.5}

    with pytest.raises(BenchError, match="load line"):
        converge(solve, Ring(), next(loads))


def test_stopped_ring_is_not_iterated():
    supply = Supply(0.5, 1.0)
    reading, state, moved, count = converge(supply, lambda *line: {"f": 0.0, "current": 0.0, "vreg": 0.5}, 100.0)
    assert reading["f"] == 0.0 and count == 1 and len(supply.loads) == 2


def ring_record(period, current, vreg=0.46, step=0.0, stop=5e-9, first=0.3e-9, switch=1.5e-9):
    """A run's record: clk_out and R0 at the period, the source's current, VREG stepping at switch."""
    time = jittered_grid(stop, 4e-12)
    rising = np.arange(first, stop, period)
    ripple = 1.0 + 0.5 * np.sin(2 * np.pi * (time - first) / period)
    return {"time": time, "v(clk_out)": square(time, rising, rising + period / 2),
            "v(r0)": square(time, rising, rising + period / 2, high=vreg),
            "i(vring)": -current * ripple, "v(vreg_ring)": np.where(time > switch, vreg + step, vreg),
            "rising": rising}


def test_reading_gives_frequency_current_and_vreg():
    meter = RingMeter.__new__(RingMeter)
    reading = meter.reading(ring_record(200e-12, 4.5e-3, step=-2e-4), 2e-9, 5e-9)
    assert reading["f"] == pytest.approx(5e9, rel=1e-9)
    assert reading["current"] == pytest.approx(4.5e-3, rel=1e-3)
    assert reading["vreg"] == pytest.approx(0.4598, abs=1e-9)


def test_reading_of_a_stopped_ring_is_zero():
    meter = RingMeter.__new__(RingMeter)
    reading = meter.reading(ring_record(200e-12, 4.5e-3, first=4.7e-9), 2e-9, 5e-9)
    assert reading["f"] == 0.0 and reading["current"] == 0.0


def pilot(data, vreg):
    """What the deck prints for the pilot window from 0.5 to 1.5 ns."""
    rising = data["rising"][(data["rising"] > 0.5e-9) & (data["rising"] < 1.5e-9)]
    current = -power.window_average(data["time"], data["i(vring)"], rising[0], rising[-1])
    return {"pilot_first": rising[0], "pilot_last": rising[-1], "pilot_current": current}


def test_check_step_accepts_the_step_the_pilot_gives():
    line = (4.0e-3, 2.0)
    first = ring_record(200e-12, 4.5e-3)
    printed = pilot(first, 0.46)
    move = line_step(0.46, *line, printed["pilot_current"]) - 0.46
    data = ring_record(200e-12, 4.5e-3, step=move)
    check_step(data, dict(printed, vreg_move=move), 0.46, line, "log")


@pytest.mark.parametrize("wrong", ["current", "move", "stale"])
def test_check_step_catches_a_wrong_step(wrong):
    line = (4.0e-3, 2.0)
    printed = pilot(ring_record(200e-12, 4.5e-3), 0.46)
    move = line_step(0.46, *line, printed["pilot_current"]) - 0.46
    if wrong == "current":
        printed["pilot_current"] *= 1.01
    elif wrong == "move":
        move *= 2
    data = ring_record(200e-12, 4.5e-3, step=0.0 if wrong == "stale" else move)
    with pytest.raises(BenchError):
        check_step(data, dict(printed, vreg_move=move), 0.46, line, "log")


def test_check_step_without_a_pilot_keeps_vreg():
    data = ring_record(200e-12, 4.5e-3, first=4.7e-9)
    check_step(data, {}, 0.46, (4e-3, 2.0), "log")
    with pytest.raises(BenchError):
        check_step(ring_record(200e-12, 4.5e-3, first=4.7e-9, step=1e-4), {}, 0.46, (4e-3, 2.0), "log")


def test_collapsed_regulator_is_read_where_it_stands():
    def solve(load):
        return {"vreg": 0.01 if load == 100.0 else 0.002, "vref": 0.5}

    lines = []

    def run(state, current, resistance):
        lines.append(resistance)
        return {"f": 0.0, "current": 0.0, "vreg": state["vreg"]}

    reading, state, moved, count = converge(solve, run, 100.0)
    assert lines == [0.0] and reading["vreg"] == 0.01 and count == 1 and np.isnan(moved)


def test_regulated_output_with_a_wild_load_line_still_fails():
    def solve(load):
        return {"vreg": 0.3 if load == 100.0 else 0.1, "vref": 0.5}

    with pytest.raises(BenchError, match="load line"):
        converge(solve, Ring(), 100.0)


def test_only_the_pilot_meas_errors_are_expected():
    log = ("Error: measure  pilot_first  when(WHEN) : out of interval\n"
           "Error: measure  pilot_last  when(WHEN) : out of interval\n"
           "Error: measure  charge_first  when(WHEN) : out of interval\n"
           "Error: no such vector pilot_current\n")
    left = re.sub(common.PILOT_MISSED, "", log, flags=re.MULTILINE)
    assert left.splitlines() == ["Error: measure  charge_first  when(WHEN) : out of interval",
                                 "Error: no such vector pilot_current"]


@pytest.mark.parametrize("last, stands", [(30e-6, True), (60e-6, False)])
def test_slow_convergence_stands_only_within_a_megahertz(last, stands):
    # Each re-solve moves VREG by a shrinking amount, never within the tolerance, and ends at last.
    moves = iter([800e-6, 400e-6, 200e-6, last])

    def solve(load):
        return {"vreg": 0.5, "vref": 0.5}

    def run(state, current, resistance):
        return {"f": 5e9, "current": 5e-3, "vreg": 0.5 - next(moves)}

    if stands:
        reading, state, moved, count = converge(solve, run, 100.0)
        assert count == common.PASSES and moved == pytest.approx(last)
    else:
        with pytest.raises(BenchError, match="did not settle"):
            converge(solve, run, 100.0)


def spiky_record(period=110e-12, current=13.2e-3, vreg=0.667, stop=2e-9):
    """A ring at 9 GHz on VDD's rail: its current comes in a 12 ps spike at each edge of R0."""
    time = jittered_grid(stop, 4e-12, seed=3)
    rising = np.arange(0.31e-9, stop, period)
    phase = np.mod(time - rising[0], period / 2)
    spike = np.where(phase < 12e-12, np.sin(np.pi * phase / 12e-12), 0.0)
    source = -current * spike / np.mean(spike)
    return {"time": time, "v(clk_out)": square(time, rising, rising + period / 2),
            "v(r0)": square(time, rising, rising + period / 2, high=vreg), "i(vring)": source,
            "v(vreg_ring)": np.full(time.shape, vreg), "rising": rising}


def deck_charge(time, source_current, at):
    """What the deck's capacitor holds at a time: trapezoidal steps, read between points by a straight line."""
    charge = [0.0]
    for index in range(1, len(time)):
        charge.append(charge[-1] - (source_current[index] + source_current[index - 1]) / 2
                      * (time[index] - time[index - 1]))
    return np.interp(at, time, charge)


def test_pilot_current_is_read_the_way_the_deck_reads_it():
    data = spiky_record()
    time, source = data["time"], data["i(vring)"]
    first, last = data["rising"][2], data["rising"][10]
    printed = (deck_charge(time, source, last) - deck_charge(time, source, first)) / (last - first)
    assert common.pilot_current(time, source, first, last) == pytest.approx(printed, rel=1e-9)
    # the old reading by an average of the interpolated current
    averaged = -power.window_average(time, source, first, last)
    assert abs(averaged / printed - 1.0) > 1e-3


def test_check_step_on_the_vdd_rail():
    """No move on the load line (a collapsed or latched regulator is read where it stands)."""
    data = spiky_record()
    time, source = data["time"], data["i(vring)"]
    rising = edges.crossings(time, data["v(r0)"], 0.667 / 2, "rising")
    inside = edges.window(rising, 0.5e-9, 1.5e-9)
    first, last = inside[0], inside[-1]
    printed = {"pilot_first": first, "pilot_last": last,
               "pilot_current": (deck_charge(time, source, last) - deck_charge(time, source, first)) / (last - first)}
    check_step(data, printed, 0.667, (13.0e-3, 0.0), "log")
    printed["pilot_current"] *= 1.002
    with pytest.raises(BenchError, match="pilot current"):
        check_step(data, printed, 0.667, (13.0e-3, 0.0), "log")


def bare_meter(monkeypatch, supply, reading):
    meter = RingMeter.__new__(RingMeter)
    meter.corner = type("Corner", (), {"folder": "."})()
    meter.prefix, meter.count, meter.readings, meter.currents, meter.states = "band", 0, 0, {}, {}
    solves = []

    def supply_state(corner, folder, name, band, load, extra=""):
        solves.append(("settled", name))
        return dict(supply)

    def nearby_state(corner, folder, name, band, load, near, extra=""):
        solves.append(("tight", name))
        return dict(supply)

    monkeypatch.setattr(common, "supply_state", supply_state)
    monkeypatch.setattr(common, "nearby_state", nearby_state)
    monkeypatch.setattr(meter, "ring", lambda *args, **keywords: None)
    monkeypatch.setattr(meter, "reading", lambda data: dict(reading))
    return meter, solves


def test_collapsed_regulator_takes_the_settled_point(monkeypatch):
    meter, solves = bare_meter(monkeypatch, {"vreg": 2e-5, "vref": 0.45}, {"f": 0.0, "current": 0.0, "vreg": 2e-5})
    row = meter.measure(7, 0, 0)
    assert row["f"] == 0.0 and row["passes"] == 1
    assert [kind for kind, name in solves] == ["settled"]
    assert meter.states == {}


def test_regulated_point_is_solved_tight(monkeypatch):
    meter, solves = bare_meter(monkeypatch, {"vreg": 0.45, "vref": 0.45}, {"f": 5e9, "current": 0.0, "vreg": 0.45})
    meter.measure(7, 0, 0)
    assert [kind for kind, name in solves] == ["settled", "tight", "tight"]


def test_collapsed_regulator_with_a_tame_load_line_is_read_where_it_stands():
    """Settled points a few microvolts apart can give any slope, so the slope is not asked for."""
    solved, lines = [], []

    def solve(load):
        solved.append(load)
        return {"vreg": 2.2e-5 if len(solved) == 1 else 1.5e-5, "vref": 0.578}

    def run(state, current, resistance):
        lines.append(resistance)
        return {"f": 0.0, "current": 0.0, "vreg": state["vreg"]}

    reading, state, moved, count = converge(solve, run, 40.0)
    assert lines == [0.0] and solved == [40.0] and count == 1


def test_deck_without_a_line_has_no_pilot():
    class Corner:
        vdd, name, temp = 0.735, "ff_m40c", -40.0

        def includes(self):
            return ""

    state = {"vreg": 2.2e-5, "vdd": 0.735, "clk_out": 0.0}
    stands = common.ring_deck(Corner(), "t", 0, 0, state, (5e-7, 0.0), (0.5e-9, 1.5e-9), 5e-9, 4e-12, "o.txt")
    steps = common.ring_deck(Corner(), "t", 0, 0, state, (5e-7, 2.0), (0.5e-9, 1.5e-9), 5e-9, 4e-12, "o.txt")
    assert "pilot" not in stands and "alter vring" not in stands and "\nrun\n" in stands
    assert "meas tran pilot_first" in steps and "alter vring dc = $&vreg_move" in steps


def test_load_follows_the_tap_only_where_vreg_follows_vref():
    meter = RingMeter.__new__(RingMeter)
    meter.currents, meter.states = {}, {}
    assert meter.load(7) == pytest.approx(meter.tap(7) / meter.estimate(7))
    meter.currents = {7: 3.6e-3}
    meter.states = {7: {"vreg": 0.4547, "vref": 0.4541}}
    assert meter.load(6) == pytest.approx(meter.tap(6) / (3.6e-3 * (meter.tap(6) / meter.tap(7)) ** 3))
    meter.currents = {7: 15.6e-3}
    meter.states = {7: {"vreg": 0.669, "vref": 0.4494}}
    assert meter.load(6) == pytest.approx(0.669 / 15.6e-3)
    assert meter.load(15) == pytest.approx(0.669 / 15.6e-3)
