import math

import numpy as np
import pytest

from bench import loop
from bench import model as bench_model
from bench.common import BenchError
from model import loop_model

K_SPD = 2.3e9      # V/s
T_MID = 150e-12
V_FB = 4.5e-3
LSB = 5.0e-3
ALPHA = 0.8
TRIM_64 = -0.3e-3  # DAC step at TRIM 64 with the NS bits off


def gain_rows(k_spd=K_SPD, v_fb=V_FB, lsb=LSB, alpha=ALPHA):
    rows, vs2 = [], 0.35
    for te, trim, nsu, nsd in loop.GAIN_CYCLES:
        window = max(te + T_MID, 0.0) * k_spd
        step = TRIM_64 + (trim - 64) * lsb + (nsu - nsd) / loop_model.NS_CODE * v_fb
        vs1 = window + step
        after = (1 - alpha) * vs1 + alpha * vs2
        rows.append({"te": te, "window": window, "step": step, "vs1": vs1, "vs2_before": vs2, "vs2_after": after})
        vs2 = after
    return rows


def test_detector_gains_known_answer():
    gains = loop.gains_from_rows(gain_rows())
    assert gains["k_spd"] == pytest.approx(K_SPD, rel=1e-9)
    assert gains["v_fb"] == pytest.approx(V_FB, rel=1e-9)
    assert gains["trim_lsb_gain"] == pytest.approx(LSB, rel=1e-9)
    assert gains["t_mid"] == pytest.approx(T_MID, rel=1e-9)
    assert gains["alpha"] == pytest.approx(ALPHA, rel=1e-9)
    assert gains["v_zero"] == pytest.approx(K_SPD * T_MID + TRIM_64, rel=1e-9)


def test_detector_gains_see_a_factor_of_two():
    gains = loop.gains_from_rows(gain_rows(k_spd=2 * K_SPD, v_fb=2 * V_FB))
    assert gains["k_spd"] == pytest.approx(2 * K_SPD, rel=1e-9)
    assert gains["v_fb"] == pytest.approx(2 * V_FB, rel=1e-9)


def test_detector_gains_fail_on_swapped_or_missing_rows():
    rows = gain_rows()
    with pytest.raises(BenchError):
        loop.gains_from_rows(rows[:-1])
    swapped = gain_rows()
    swapped[1], swapped[3] = swapped[3], swapped[1]
    with pytest.raises(BenchError):
        loop.gains_from_rows(swapped)


def supply_record(tau=30e-9, startup=200e-9):
    time = np.arange(0, bench_model.SUPPLY_STOP, 0.2e-9)
    taps = [0.35 + 0.016 * band for band in range(16)]
    low, high = taps[bench_model.START_BAND], taps[bench_model.START_BAND + 1]
    vreg = np.where(time < bench_model.EN_RISE + startup, 0.0, low)
    vreg = vreg + np.where(time > bench_model.BAND_STEP, (high - low) * (1 - np.exp(-(time - bench_model.BAND_STEP) / tau)), 0.0)
    data = {"time": time, "v(vreg)": vreg, "v(vref)": vreg, "v(en)": np.where(time > bench_model.EN_RISE, 0.7, 0.0)}
    data.update({f"v(xladder.tap{band})": np.full(time.size, tap) for band, tap in enumerate(taps)})
    return data


def test_supply_figures_known_answer():
    figures = bench_model.supply_figures(supply_record())
    assert figures["tau_reg"] == pytest.approx(30e-9, abs=0.3e-9)
    assert figures["startup"] == pytest.approx(200e-9, abs=0.5e-9)
    assert figures["settle_error"] == pytest.approx(-0.016 * math.exp(-5), rel=0.02)
    assert bench_model.supply_figures(supply_record(tau=60e-9))["tau_reg"] == pytest.approx(60e-9, rel=0.02)


def test_supply_figures_fail_on_taps_out_of_order():
    data = supply_record()
    data["v(xladder.tap3)"] = data["v(xladder.tap2)"] - 0.01
    with pytest.raises(BenchError):
        bench_model.supply_figures(data)


def test_bias_fit_reproduces_the_start():
    tau_bias = bench_model.fit_bias(300e-9, 30e-9)
    assert bench_model.model_startup(tau_bias, 30e-9) == pytest.approx(300e-9, rel=0.01)
    assert bench_model.fit_bias(600e-9, 30e-9) > 1.8 * tau_bias


def divider_record(delay, n_divs=bench_model.DIVIDERS):
    time = np.arange(0, 12e-9, 1e-12)
    data = {"time": time, "v(rstn)": np.where(time > 3e-9, 0.7, 0.0)}
    for n_div in n_divs:
        first = 3e-9 + delay[n_div]
        phase = (time - first) / loop_model.T_REF
        data[f"v(div{n_div})"] = np.where((time >= first) & (phase % 1 < 0.5), 0.7, 0.0)
    return data


def test_divider_delay_counts_from_the_falling_edge_release_and_is_folded():
    # released half a period (2 ns) after REF's edge, so DIV sits at delay + 2 ns, folded to +-2 ns
    delays = bench_model.divider_delays(divider_record({16: 2.05e-9, 18: 1.0e-9, 20: 4.07e-9}), 0.7)
    assert delays[16] == pytest.approx(0.05e-9, abs=2e-12)
    assert delays[18] == pytest.approx(-1.0e-9, abs=2e-12)
    assert delays[20] == pytest.approx(2.07e-9 - 4e-9, abs=2e-12)


def test_sweep_figures_known_answer():
    vregs = [0.35, 0.41, 0.47, 0.53, 0.59]
    rows = [{"vreg": 0.47, "fi": 2048, "fp": 0, "f": 4.9e9}]
    rows += [{"vreg": v, "fi": 2048, "fp": 0, "f": 4.9e9 + 25e9 * (v - 0.47)} for v in vregs]
    rows += [{"vreg": 0.47, "fi": 3072, "fp": 0, "f": 4.9e9 + 1024 * 0.25e6},
             {"vreg": 0.47, "fi": 1024, "fp": 0, "f": 4.9e9 - 1024 * 0.25e6},
             {"vreg": 0.47, "fi": 2048, "fp": 0, "f": 4.9e9 + 1e6},
             {"vreg": 0.47, "fi": 2048, "fp": 7, "f": 4.9e9 + 7 * 0.66e6 + 2e6},
             {"vreg": 0.47, "fi": 2048, "fp": 0, "f": 4.9e9 + 3e6}]
    for row in rows:
        row["current"] = 3.7e-3 * (row["vreg"] / 0.46) ** 3
    figures = bench_model.sweep_figures(rows)
    assert figures["k_fi"] == pytest.approx(0.25e6, rel=1e-9)
    assert figures["k_fp"] == pytest.approx(0.66e6, rel=1e-9)
    assert figures["k_vreg"] == pytest.approx(25e9, rel=1e-9)
    # the current at 0.46 V comes from the nearest level, 0.47 V, by the cube law
    assert bench_model.sweep_current(figures, 0.46) == pytest.approx(3.7e-3, rel=1e-9)
    rows[3]["f"] = 3e9
    with pytest.raises(BenchError):
        bench_model.sweep_figures(rows)
    rows[3]["f"] = 4.9e9 + 25e9 * (0.41 - 0.47)
    rows[2]["current"] = 0.0
    with pytest.raises(BenchError):
        bench_model.sweep_figures(rows)


def params():
    values = {name: 1.0 for name in loop_model.PARAMETERS}
    values.update({f"vtap{band}": 0.35 + 0.016 * band for band in range(16)}, vdd=0.7)
    return values


def cold_record(lock_at=4e-6, pp=4e-12, codes=loop_model.GEAR_CODES, stop=6e-6):
    time = np.arange(0, stop, 0.2e-9)
    vdd = 0.7
    settings = {"t_first": 1e-9, "t_release": 5e-9, "n": 20}
    te_cycle = pp / 2 * np.sin(2 * np.pi * (time - 1e-9) / (8.25 * loop_model.T_REF))
    data = {"time": time, "v(held)": te_cycle * 1e12, "v(vreg)": np.full(time.size, 0.35 + 0.016 * 9),
            "v(vref)": np.full(time.size, 0.35 + 0.016 * 9), "v(bandcode)": np.full(time.size, 9.0),
            "v(fpcode)": np.where(np.arange(time.size) % 2, codes[0], codes[1]).astype(float),
            "v(ficode)": np.full(time.size, 1500.0), "v(trimcode)": np.full(time.size, 64.0),
            "v(locked)": np.where(time > lock_at, vdd, 0.0), "v(nratio)": np.full(time.size, 20.0)}
    return data, settings


def test_lock_summary_known_answer():
    data, settings = cold_record()
    summary = loop_model.lock_summary(data, params(), settings)
    assert summary["counted"], summary["problems"]
    assert summary["lock_time"] == pytest.approx(4e-6 - 5e-9, abs=0.3e-9)


@pytest.mark.parametrize("damage", ["pp", "gear", "never", "supply", "divider"])
def test_lock_summary_refuses_a_false_lock(damage):
    data, settings = cold_record(pp=30e-12 if damage == "pp" else 4e-12, codes=(2, 7) if damage == "gear" else loop_model.GEAR_CODES,
                                 lock_at=7e-6 if damage == "never" else 4e-6)
    if damage == "supply":
        data["v(vreg)"] = data["v(vreg)"] - 0.01
    if damage == "divider":
        data["v(nratio)"] = data["v(nratio)"] - 2
    summary = loop_model.lock_summary(data, params(), settings)
    assert not summary["counted"]
    assert summary["problems"]


def test_params_text_needs_every_parameter():
    values = params()
    text = loop_model.params_text(values, "test")
    assert ".param k_spd=1" in text
    del values["alpha"]
    with pytest.raises(loop_model.ModelError):
        loop_model.params_text(values, "test")
    values = params()
    values["k_fi"] = float("nan")
    with pytest.raises(loop_model.ModelError):
        loop_model.params_text(values, "test")


def test_read_table_fails_on_garbled_or_missing_columns(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text(" time v(held)\n 0 1\n 1e-9 2\n")
    assert loop_model.read_table(path, ["v(held)"])["v(held)"].tolist() == [1.0, 2.0]
    with pytest.raises(loop_model.ModelError):
        loop_model.read_table(path, ["v(vreg)"])
    path.write_text(" time v(held)\n 0 1\n 1e-9 x\n")
    with pytest.raises(loop_model.ModelError):
        loop_model.read_table(path, ["v(held)"])
    with pytest.raises(loop_model.ModelError):
        loop_model.read_table(tmp_path / "missing.txt", ["v(held)"])


def test_lock_presets_known_answer():
    values = params()
    values.update({f"vr{point}": 0.30 + 0.05 * point for point in range(1, 6)})
    values.update({f"fr{point}": 3.0 + 0.5 * point for point in range(1, 6)})  # 5.0 GHz at 0.50 V
    values.update({f"vtap{band}": 0.35 + 0.02 * band for band in range(16)})  # band 8 at 0.51 V: 5.1 GHz
    values.update(k_fi=0.25e-3, k_fp=0.6e-3, v_zero=0.340, trim_lsb=5e-3, offset=0.0, vdd=0.7)
    band, fine, trim = bench_model.lock_presets(values)
    assert band == 7  # 0.49 V: 4.9 GHz, nearer than band 8's 5.1 GHz
    assert fine == round(2048 + (5.0e9 - 4.9e9 - 4.5 * 0.6e6) / 0.25e6)
    assert trim == 66
