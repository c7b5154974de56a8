import math

import numpy as np
import pytest

from bench import model as bench_model
from bench.common import BenchError
from model import loop_model
from model import noise_budget as nb

F_REF = 250e6
LOOP = dict(nb.LOOP, k_spd=2.2e9, v_fb=4.7e-3, alpha=0.82, k_fi=0.24e6, k_fp=0.67e6)


def test_synthesized_noise_has_its_density():
    frequency = nb.grid(F_REF)
    density = 1e-30 * (1 + 1e6 / frequency)
    values = nb.synthesize(frequency, density, 2 ** 16, F_REF, np.random.default_rng(5))
    bins = np.arange(1, 2 ** 15 + 1) * F_REF / 2 ** 16
    expected = np.sum(1e-30 * (1 + 1e6 / bins)) * F_REF / 2 ** 16
    assert np.var(values) == pytest.approx(expected, rel=0.05)
    # and the estimator reads it back over a band
    assert nb.band_power(values, F_REF, 1e7, 1e8) == pytest.approx(1e-30 * (9e7 + 1e6 * math.log(10)), rel=0.05)


def test_band_power_of_a_tone():
    cycles = np.arange(2 ** 14)
    tone = 1e-12 * np.sin(2 * np.pi * 5e6 / F_REF * cycles)
    assert nb.band_power(tone, F_REF, 1e6, 1e7) == pytest.approx(0.5e-24, rel=1e-3)
    assert nb.band_power(tone, F_REF, 1e7, 4e7) < 1e-30
    with pytest.raises(ValueError):
        nb.band_power(tone[:8], F_REF, 1e4, 2e4)


def test_filter_codes_from_the_rtl():
    assert nb.filter_parameters() == {"high": 5, "low": 4, "rest": 4, "ki": 3, "fraction_bits": 6, "ns_code": 14}


def test_quiet_loop_dithers_round_its_lock_point():
    quiet = np.zeros(4000)
    run = nb.loop_run(LOOP, quiet, quiet, lock_point=3e-12)
    late = run["te"][2000:]
    assert np.mean(late) == pytest.approx(3e-12, abs=0.3e-12)
    assert np.ptp(late) < 2e-12
    assert 0.3 < np.mean(run["decisions"][2000:]) < 0.7


def test_integrator_slews_at_ki_a_cycle():
    # a DCO 10 MHz slow makes every decision early on go up, and FI climbs 3/64 LSB a cycle
    c = 1 / (F_REF * 20 * F_REF)
    drift = np.full(200, 10e6 * c)
    run = nb.loop_run(LOOP, drift, np.zeros(200))
    assert np.all(run["decisions"][5:200])
    assert run["fi"][199] - run["fi"][7] == pytest.approx(192 * 3 / 64, abs=1)


def test_raised_noise_lowers_the_detector_gain():
    frequency = nb.grid(F_REF)
    f0 = 5e9
    ring = 1e-9 * (1e6 / frequency) ** 2
    result = {"frequency": frequency, "free": {"ring": ring, "regulator": np.zeros_like(frequency),
                                                 "fi_dither": np.zeros_like(frequency),
                                                 "detector": np.full_like(frequency, 1e-31),
                                                 "reference": np.zeros_like(frequency),
                                                 "dividers": np.zeros_like(frequency)},
              "shares_ps": {"buffer": 0.0}}
    shaped = nb.time_domain(result, LOOP, cycles=2 ** 15, in_band=3e6)
    raised = nb.time_domain(result, LOOP, cycles=2 ** 15, scale=1.2)
    assert raised["jitter_rms_ps"] > shaped["jitter_rms_ps"]
    assert raised["detector_gain_ratio"] < shaped["detector_gain_ratio"]
    # white FM of 1e-9 at 1 MHz, free-running, is 4.5 ps over the band, and the loop keeps well under it
    assert 0.2 < shaped["jitter_rms_ps"] < 4.5


def test_describing_function_agrees_with_the_cycle_equations():
    frequency = nb.grid(F_REF)
    spectra = {"ring": 3e-9 * (1e6 / frequency) ** 2, "regulator": np.zeros_like(frequency),
               "fi_dither": np.zeros_like(frequency), "detector": np.full_like(frequency, 2e-32),
               "reference": np.zeros_like(frequency), "dividers": np.zeros_like(frequency)}
    result = {"frequency": frequency, "free": spectra, "shares_ps": {"buffer": 0.0}}
    tau = LOOP["v_fb"] / LOOP["k_spd"]
    for ns in (True, False):
        solved = nb.solve_detector(frequency, LOOP, spectra, tau if ns else 0.0)
        run = nb.time_domain(result, LOOP, cycles=2 ** 16, ns=ns)
        assert run["comparator_input_ps"] * 1e-12 == pytest.approx(solved["sigma"], rel=0.35)


def test_gear_override_moves_the_proportional_step():
    assert nb.gear_override(None) == {}
    assert nb.gear_override({"high": 6, "low": 3}) == {"fp_step": 3, "ki": 3 / 64}


def test_noise_text_drives_the_dco_and_refs_delay():
    params = {name: 1.0 for name in loop_model.PARAMETERS}
    params.update({f"vtap{band}": 0.35 + 0.016 * band for band in range(16)}, vdd=0.7)
    settings = {"n": 20, "band": 8, "trim": 64, "fi": 2048, "t_first": 1e-9, "t_release": 8e-9,
                "t_stop": 1e-9 + 3.5 / F_REF}
    text = loop_model.noise_text(settings, params, [1e6, 2e6, 3e6, 4e6], [1e-12, 2e-12, 3e-12, 4e-12])
    noise = [line for line in text.splitlines() if line.startswith("Vnoise")]
    delay = [line for line in text.splitlines() if line.startswith("Vstep")]
    assert len(noise) == 1 and len(delay) == 1
    assert noise[0] == ("Vnoise fnoise 0 pwl(0 0.001 5.000000000e-09 0.001 5.001000000e-09 0.002 "
                        "9.000000000e-09 0.002 9.001000000e-09 0.003 1.300000000e-08 0.003 1.300100000e-08 0.004)")
    assert delay[0].startswith("Vstep refdelay 0 pwl(0 -1 4.000000000e-09 -1 4.001000000e-09 -2 ")
    with pytest.raises(loop_model.ModelError):
        loop_model.noise_text(settings, params, [1e6] * 3, [0.0] * 3)


def test_vref_filter_from_the_netlist(tmp_path):
    class Corner:
        netlist = tmp_path / "cells.spice"
        header = tmp_path / "header.spice"

    Corner.netlist.write_text("Rfilt MUX VREF {10meg*rscale}\nCfilt VREF VSS {3p*cscale}\n")
    Corner.header.write_text(".param rscale=1.2\n.param cscale=1.1\n")
    assert bench_model.vref_filter(Corner) == pytest.approx(39.6e-6)
    Corner.netlist.write_text("Rfilt MUX VREF 10meg\nCfilt VREF VSS {3p*cscale}\n")
    with pytest.raises(BenchError):
        bench_model.vref_filter(Corner)


def test_charge_window_clamps_what_the_comparator_sees():
    # held 20 ps late with a 5 ps window above zero, VS2 settles at 5 ps, not 20
    late = np.full(300, 20e-12)
    quiet = np.zeros(300)
    # the filter held in reset with FP at its mean, so the DCO stays where it is
    held = {"high": 4, "low": 4}
    open_run = nb.loop_run(LOOP, quiet, late, ns=False, codes=held, run_from=10 ** 6)
    clamped = nb.loop_run(dict(LOOP, t_mid=150e-12, headroom=5e-12), quiet, late, ns=False, codes=held,
                          run_from=10 ** 6)
    assert open_run["vs2"][-1] == pytest.approx(20e-12, rel=1e-6)
    assert clamped["vs2"][-1] == pytest.approx(5e-12, rel=1e-6)


def test_response_bandwidth_of_a_first_order_loop():
    frequency = np.array(nb.TONE_FREQUENCIES)
    for corner in (2e6, 5e6, 21e6):
        magnitude = 1 / np.sqrt(1 + (frequency / corner) ** 2)
        assert nb.response_bandwidth(frequency, magnitude) == pytest.approx(corner, rel=0.03)
    # peaking first, then the fall
    peaked = np.where(frequency < 4e6, 1.3, 1 / np.sqrt(1 + (frequency / 5e6) ** 4))
    assert nb.response_bandwidth(frequency, peaked) == pytest.approx(5e6, rel=0.06)
    with pytest.raises(ValueError):
        nb.response_bandwidth(frequency, np.ones_like(frequency))
    with pytest.raises(ValueError):
        nb.response_bandwidth(frequency, np.full_like(frequency, 0.5))
    # a loop that slips or latches gets the end tone as its figure when rails are asked for
    assert nb.response_bandwidth(frequency, np.ones_like(frequency), rails=True) == frequency[-1]
    assert nb.response_bandwidth(frequency, np.full_like(frequency, 0.5), rails=True) == frequency[0]


def tone_result():
    frequency = nb.grid(F_REF)
    spectra = {"ring": 3e-9 * (1e6 / frequency) ** 2, "regulator": 2e-9 * (1e6 / frequency) ** 2,
               "fi_dither": np.zeros_like(frequency), "detector": np.full_like(frequency, 2e-32),
               "reference": np.zeros_like(frequency), "dividers": np.zeros_like(frequency)}
    return {"frequency": frequency, "free": spectra, "shares_ps": {"buffer": 0.0}}


def test_tones_agree_with_the_describing_function_and_follow_the_gain():
    result = tone_result()
    for low, high in ((4, 5), (3, 6)):
        codes = {"low": low, "high": high}
        tones = nb.tone_bandwidth(result, LOOP, codes=codes)
        described = nb.time_domain(result, LOOP, cycles=2 ** 16, codes=codes)["bandwidth_hz"]
        assert tones["bandwidth_hz"] == pytest.approx(described, rel=0.25)
        # seed by seed within a sixth of the mean
        for each in tones["seed_bandwidths_hz"]:
            assert each == pytest.approx(tones["bandwidth_hz"], rel=0.17)
        if (low, high) == (4, 5):
            narrow = tones["bandwidth_hz"]
    # three times the proportional step at least doubles the bandwidth
    assert tones["bandwidth_hz"] > 2 * narrow


def test_tone_bandwidth_does_not_hang_on_its_seeds():
    result = tone_result()
    first = nb.tone_bandwidth(result, LOOP, seeds=(1, 2, 3))["bandwidth_hz"]
    other = nb.tone_bandwidth(result, LOOP, seeds=(4, 5, 6))["bandwidth_hz"]
    assert other == pytest.approx(first, rel=0.1)
