import math

import numpy as np
import pytest

from model import noise_budget as nb

F0 = 5e9


def test_flat_phase_noise_integrates_to_known_jitter():
    frequency = np.logspace(3, 8, 300)
    ssb = np.full_like(frequency, 1e-10)
    # 2 x 1e-10 x (40 MHz - 10 kHz), as rad^2, on a 5 GHz carrier
    expected = math.sqrt(2e-10 * (40e6 - 10e3)) / (2 * math.pi * F0)
    assert nb.jitter_rms(frequency, ssb, F0) == pytest.approx(expected, rel=1e-3)
    assert expected * 1e12 == pytest.approx(2.846, abs=1e-3)


def test_white_fm_integrates_to_known_jitter():
    frequency = np.logspace(3, 8, 300)
    ssb = 1e-9 * (1e6 / frequency) ** 2
    expected = math.sqrt(2 * 1e-9 * 1e12 * (1 / 10e3 - 1 / 40e6)) / (2 * math.pi * F0)
    assert nb.jitter_rms(frequency, ssb, F0) == pytest.approx(expected, rel=2e-3)


def test_integration_rejects_a_band_off_the_grid_and_garbled_values():
    frequency = np.logspace(4, 7, 50)
    with pytest.raises(ValueError):
        nb.integrate(frequency, np.ones(50), 1e3, 1e6)
    with pytest.raises(ValueError):
        nb.integrate(frequency, np.where(frequency > 1e5, np.nan, 1.0))
    with pytest.raises(ValueError):
        nb.integrate(frequency[::-1], np.ones(50))


def first_order(gain):
    """Loop parameters whose open loop is gain z^-1 / (1 - z^-1): no latency, a negligible integral path."""
    loop = dict(nb.LOOP, latency=0, ki=1e-12, k_spd=1.0, v_fb=1.0, fp_step=1)
    loop["k_fp"] = 2 * gain / nb.gains(loop)["c"]
    return loop


@pytest.mark.parametrize("gain", [0.1, 0.3])
def test_first_order_loop_transfer(gain):
    loop = first_order(gain)
    nyquist = np.array([loop["f_ref"] / 2])
    value = nb.open_loop(nyquist, loop, 1.0)[0]
    assert value.real == pytest.approx(-gain / 2, rel=1e-6)
    closed = value / (1 + value)
    assert abs(closed) == pytest.approx(gain / (2 - gain), rel=1e-6)
    # in band the loop tracks with its own sign: L / (1 + L) tends to +1
    low = nb.open_loop(np.array([1e3]), loop, 1.0)[0]
    assert (low / (1 + low)).real == pytest.approx(1.0, abs=1e-3)


def test_first_order_loop_time_error_of_a_random_walk():
    # A DCO whose time error steps by sigma a cycle leaves sigma^2 / (g (2 - g)) at the detector.
    gain, sigma = 0.2, 0.3e-12
    loop = first_order(gain)
    frequency = nb.grid(loop["f_ref"], 400, 10.0)
    z = np.exp(2j * np.pi * frequency / loop["f_ref"])
    walk = nb.white_time(sigma, loop["f_ref"]) / np.abs(1 - 1 / z) ** 2
    zero = np.zeros_like(frequency)
    spectra = {"ring": nb.time_to_ssb(walk, F0), "regulator": zero, "fi_dither": zero, "detector": zero,
               "reference": zero, "dividers": zero}
    gain_curve = nb.open_loop(frequency, loop, 1.0)
    density = nb.time_error(frequency, loop, spectra, 1.0, zero, gain_curve)
    expected = sigma / math.sqrt(gain * (2 - gain))
    assert math.sqrt(nb.integrate(frequency, density)) == pytest.approx(expected, rel=0.01)


def flat_ring(shift=1e-4 * 1e15 * 1e-15, white=1e-22, flicker=1e-17, points=12, opposite=False):
    """A ring whose every node has the same edge shift per charge and the same device noise."""
    phases = np.arange(points) / points
    bias = (phases < 0.5).astype(float)
    shifts = np.full(points, shift)
    if opposite:
        shifts = np.where(bias > 0.5, shift, -shift)
    return {"phases": {n: phases for n in ("r0", "r1", "r2")},
            "shifts": {n: shifts for n in ("r0", "r1", "r2")},
            "bias_phases": phases, "bias": {n: bias for n in ("r0", "r1", "r2")},
            "white": {n: np.full(points, white) for n in ("r0", "r1", "r2")},
            "flicker": {n: np.full(points, flicker) for n in ("r0", "r1", "r2")},
            "drivers": {"r0": "r2", "r1": "r0", "r2": "r1"}, "vreg": 1.0}


def test_ring_phase_noise_from_a_flat_isf():
    h, white, flicker = 1e-1, 1e-22, 1e-17
    frequency = np.array([1e5, 1e6])
    thermal, slow = nb.ring_ssb(flat_ring(h, white, flicker), frequency, F0)
    # three nodes, each F0^2 h^2 S / (2 f^2); flicker in two halves of h sqrt(A) / 2 each
    assert thermal == pytest.approx(3 * F0 ** 2 * h ** 2 * white / (2 * frequency ** 2), rel=1e-9)
    assert slow == pytest.approx(3 * 2 * F0 ** 2 * (h * math.sqrt(flicker) / 2) ** 2 / (2 * frequency ** 3),
                                 rel=1e-9)


def test_ring_flicker_of_independent_devices_does_not_cancel():
    frequency = np.array([1e6])
    same = nb.ring_ssb(flat_ring(), frequency, F0)[1]
    opposite = nb.ring_ssb(flat_ring(opposite=True), frequency, F0)[1]
    assert opposite == pytest.approx(same, rel=1e-9)


def test_ring_rejects_garbled_noise():
    ring = flat_ring()
    ring["white"]["r1"] = ring["white"]["r1"][:5]
    with pytest.raises(ValueError):
        nb.ring_ssb(ring, np.array([1e6]), F0)
    ring = flat_ring()
    ring["shifts"]["r2"] = np.full(12, np.nan)
    with pytest.raises(ValueError):
        nb.ring_ssb(ring, np.array([1e6]), F0)


def test_vreg_noise_through_k_vreg():
    frequency = np.array([1e6])
    ssb = nb.vreg_ssb(frequency, np.array([1e3, 1e8]), np.array([1e-9, 1e-9]), 20e9)
    # (20 GHz/V x 1 nV)^2 / (2 x 1 MHz^2) = 2e-10, -97.0 dBc/Hz
    assert 10 * math.log10(ssb[0]) == pytest.approx(-96.99, abs=0.01)


def test_charge_source_noise_in_time():
    frequency = np.array([1e4, 1e6])
    detector = {"t_window": 200e-12, "current": 200e-6, "source_frequency": np.logspace(3, 10, 30),
                "source_density": np.full(30, 10e-12)}
    density = nb.source_time(frequency, detector, 250e6)
    window = 200e-12 / 200e-6
    folded = 1e-22 * (1 / 400e-12 - 125e6)
    expected = window ** 2 * (1e-22 + 2 * folded / 250e6)
    assert density == pytest.approx(np.full(2, expected), rel=1e-3)
    detector["source_frequency"] = np.logspace(3, 8, 30)
    with pytest.raises(ValueError):
        nb.source_time(frequency, detector, 250e6)


def measurement():
    detector = {"k_spd": 2e9, "current": 200e-6, "t_window": 180e-12, "source_frequency": np.logspace(3, 10, 30),
                "source_density": np.full(30, 7e-12), "ktc_vs1": 0.2e-3, "ktc_vs2": 0.09e-3, "comparator": 0.4e-3}
    return {"ring": flat_ring(0.1, 2e-22, 1e-17), "vreg": {"frequency": np.array([1e3, 1e8]),
            "density": np.array([5e-9, 5e-9])}, "k_vreg": 20e9, "detector": detector}


def test_budget_adds_its_sources_and_shapes():
    result = nb.budget(measurement())
    shares = result["shares_ps"]
    assert set(shares) == set(nb.SOURCES)
    assert result["jitter_rms_ps"] == pytest.approx(math.sqrt(sum(v ** 2 for v in shares.values())), rel=1e-6)
    assert result["shaping_gain_db"] > 0
    # a tenth of the VREG noise leaves less than a tenth of its jitter, because the comparator's gain
    # rises as its input gets quieter and the loop tracks more of it
    quiet = measurement()
    quiet["vreg"]["density"] = quiet["vreg"]["density"] / 10
    calm = nb.budget(quiet)
    assert calm["shares_ps"]["regulator"] < shares["regulator"] / 10
    assert calm["comparator_input_ps"] < result["comparator_input_ps"]
    assert calm["detector_gain_ratio"] > result["detector_gain_ratio"]


def test_budget_needs_every_input():
    broken = measurement()
    del broken["detector"]["comparator"]
    with pytest.raises(KeyError):
        nb.budget(broken)
    with pytest.raises(ValueError):
        nb.budget(measurement(), {"alpha": 1.2})
    with pytest.raises(ValueError):
        nb.budget(measurement(), {"k_spd": float("nan")})


def test_filter_gains_from_the_rtl(tmp_path):
    gear = nb.read_filter()
    # pi_filter's 1x gear: FP 5 and 4, KI_SLOW's reset value 3 over a 6-bit fraction
    assert gear == {"fp_step": 1, "ki": 3 / 64, "fraction_bits": 6}
    loop = dict(nb.LOOP, k_fp=0.6e6, k_fi=0.24e6)
    assert nb.gains(loop)["kp"] == pytest.approx(0.3e6)
    assert nb.gains(loop)["ki"] == pytest.approx(11.25e3)
    garbled = tmp_path / "pi_filter.sv"
    garbled.write_text(nb.FILTER.read_text().replace("SLOW_LOW  = 3'd4", "SLOW_LOW = 4"))
    with pytest.raises(ValueError):
        nb.read_filter(garbled)
    garbled.write_text(nb.FILTER.read_text().replace("NS_CODE   = 4'b1110", "NS_CODE = 14"))
    with pytest.raises(ValueError):
        nb.filter_parameters(garbled)
    with pytest.raises(OSError):
        nb.read_filter(tmp_path / "missing.sv")


def decays(loop, detector, leak=0.0, cycles=3000):
    """The linear loop run cycle by cycle from a 1 ps error: does the error die away?"""
    g = nb.gains(loop)
    delay = 1 + int(loop["latency"])
    error = [1e-12] * (delay + 1)
    command = [0.0] * (delay + 1)
    state = integral = 0.0
    for _ in range(cycles):
        error.append(error[-1] - g["c"] * command[-delay])
        state = leak * state + (1 - leak) * error[-1]
        decision = detector * state
        integral += g["ki"] * decision
        command.append(g["kp"] * decision + integral)
    return abs(error[-1]) < 1e-15


@pytest.mark.parametrize("leak", [None, 0.8])
def test_stability_matches_the_loop_run_cycle_by_cycle(leak):
    loop = dict(nb.LOOP, fp_step=1)
    gains = np.logspace(10, 13, 61)
    verdicts = [nb.stable(loop, gain, leak) for gain in gains]
    assert verdicts[0] and not verdicts[-1]
    edge = gains[verdicts.index(False)]
    for gain in (0.9 * edge, 1.1 * edge):
        assert nb.stable(loop, gain, leak) == decays(loop, gain, leak or 0.0)
    assert not nb.stable(loop, -1e11, leak)


def test_budget_takes_the_gain_at_1ns_without_a_fixed_point():
    # a loop this noisy slews; no comparator gain keeps its input below 1 ns, and the budget still gives
    # a figure, so that a fault this large is caught on the jitter row
    assert not nb.budget(measurement())["bounded"]
    noisy = nb.budget(measurement(), {"k_vreg": 1e16})
    assert noisy["bounded"]
    assert noisy["comparator_input_ps"] == pytest.approx(1000.0)
    assert noisy["jitter_rms_ps"] > 5.0


def test_comparator_gain_follows_its_input():
    result = nb.budget(measurement())
    assert result["comparator_gain"] * result["comparator_input_ps"] * 1e-12 == pytest.approx(math.sqrt(2 / math.pi))
    # with NS the decision sees the time error through K / (1 + K tau_fb), below 1 / tau_fb
    assert 0 < result["detector_gain_ratio"] < 1


def test_k_vreg_from_the_loop_overrides_the_bench():
    doubled = nb.budget(measurement(), {"k_vreg": 40e9})
    measured = measurement()
    measured["k_vreg"] = 40e9
    assert doubled["shares_ps"]["regulator"] == pytest.approx(nb.budget(measured)["shares_ps"]["regulator"], rel=1e-9)
    assert doubled["shares_ps"]["regulator"] > nb.budget(measurement())["shares_ps"]["regulator"]
