"""Jitter budget of the loop at 5.0 GHz from measured block noise and loop gains."""

import math
import re
from pathlib import Path

import numpy as np

FILTER = Path(__file__).resolve().parent.parent / "rtl" / "pi_filter.sv"
REGISTERS = Path(__file__).resolve().parent.parent / "rtl" / "regs.sv"

# Loop at N = 20 in the 1x gear. The model bench passes its measured k_spd, v_fb, alpha, k_fi and k_fp,
# and these values only stand in for a gain that has not been measured.
LOOP = {
    "n": 20,
    "f_ref": 250e6,
    "k_spd": 2.0e9,  # V/s
    "v_fb": 4.76e-3,  # NS code 1110 at 0.34 mV an LSB
    "alpha": 0.8,
    "k_fi": 0.245e6,  # Hz per FI LSB
    "k_fp": 0.69e6,  # Hz per FP code
    "latency": 1,  # reference cycles from the decision to the new code, besides the phase's own cycle
}

# Stated assumptions for blocks without a noise measurement
ASSUMED = {
    "reference_dbc": -150.0,  # reference floor at 250 MHz
    "divider_fs": 100.0,  # rms a DIV edge: div2, div8to10 and pulsegen together
    "buffer_dbc": -155.0,  # floor of outbuf at CLK_OUT
}

BAND = (10e3, 40e6)
GRID_START = 1e3
GRID_POINTS = 60  # a decade, up to f_ref / 2
SOURCES = ("ring", "regulator", "detector", "quantization", "fi_dither", "reference", "dividers", "buffer")


def grid(f_ref, points=GRID_POINTS, start=GRID_START):
    top = f_ref / 2
    count = int(math.ceil(points * math.log10(top / start))) + 1
    return np.logspace(math.log10(start), math.log10(top), count)


def integrate(frequency, density, low=None, high=None):
    """Integral of a one-sided density over [low, high], trapezoidal in log frequency."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must rise and match the density")
    if not np.all(np.isfinite(density)):
        raise ValueError("density is not finite")
    low = frequency[0] if low is None else low
    high = frequency[-1] if high is None else high
    if low < frequency[0] * (1 - 1e-9) or high > frequency[-1] * (1 + 1e-9) or low >= high:
        raise ValueError(f"[{low:g}, {high:g}] Hz lies outside the grid")
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate([[low], frequency[inside], [high]])
    values = np.exp(np.interp(np.log(points), np.log(frequency), np.log(np.maximum(density, 1e-300))))
    return float(np.trapezoid(values * points, np.log(points)))


def jitter_rms(frequency, ssb, f0, band=BAND):
    """rms jitter (s) of a single-sideband phase noise L(f) (linear, per Hz) over the band."""
    return math.sqrt(2 * integrate(frequency, ssb, *band)) / (2 * math.pi * f0)


def time_to_ssb(time_density, f0):
    """L(f) of a one-sided time-error density (s^2/Hz) on a carrier f0."""
    return (2 * math.pi * f0) ** 2 * np.asarray(time_density) / 2


def white_time(sigma, f_ref):
    """One-sided density (s^2/Hz) of white noise of sigma (s rms) a reference cycle."""
    return 2 * sigma ** 2 / f_ref


# Ring

def periodic(phases, values, points):
    """values at phases (fractions of a period), interpolated linearly onto points around the cycle."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.size < 4 or phases.shape != values.shape or not np.all(np.isfinite(values)):
        raise ValueError("too few or garbled ISF points")
    return np.interp(points, phases % 1.0, values, period=1.0)


def ring_ssb(ring, frequency, f0):
    """Ring phase noise from the ISF and the device noise at the cycle's bias points.

    For node n with edge shift h_n (s/C) per charge at phase t, white current density S_n(t) and
    flicker coefficient A_n(t) (A^2, density A/f), with means over the cycle,
        L(f) = f0^2 sum_n mean(h_n^2 S_n) / (2 f^2) + f0^2 sum_segments mean(h_n sqrt(A_n))^2 / (2 f^3).
    Flicker is a slow change of a device's current, so it moves the edges by the mean of h over the part
    of the cycle where that device conducts. The two devices that drive a node are independent, so the
    cycle is split where the driver's input crosses half the supply and each half is squared on its own.
    Returns (white, flicker) as L(f) parts.
    """
    points = np.arange(len(ring["bias_phases"])) / len(ring["bias_phases"])
    white_sum = 0.0
    flicker_sum = 0.0
    for node, driver in ring["drivers"].items():
        shift = periodic(ring["phases"][node], ring["shifts"][node], points)
        white = np.asarray(ring["white"][node], dtype=float)
        flicker = np.asarray(ring["flicker"][node], dtype=float)
        if np.any(white < 0) or np.any(flicker < 0) or white.size != points.size or flicker.size != points.size:
            raise ValueError(f"garbled device noise on {node}")
        white_sum += float(np.mean(shift ** 2 * white))
        high = np.asarray(ring["bias"][driver]) > ring["vreg"] / 2
        for part in (high, ~high):
            flicker_sum += float(np.sum(shift[part] * np.sqrt(flicker[part])) / points.size) ** 2
    frequency = np.asarray(frequency, dtype=float)
    return f0 ** 2 * white_sum / (2 * frequency ** 2), f0 ** 2 * flicker_sum / (2 * frequency ** 3)


def vreg_ssb(frequency, vreg_frequency, vreg_density, k_vreg):
    """Phase noise of the ring from VREG noise (V/rtHz) through K_VREG (Hz/V)."""
    density = np.exp(np.interp(np.log(frequency), np.log(vreg_frequency), np.log(vreg_density)))
    return k_vreg ** 2 * density ** 2 / (2 * np.asarray(frequency) ** 2)


def source_time(frequency, detector, f_ref):
    """Time-error density of the charge source's current noise.

    A current error held over the window moves the charge as a time error of T_w / I would, so below
    f_ref / 2 the density is (T_w / I)^2 S_I(f). The current noise from f_ref / 2 up to the window's own
    bandwidth 1 / (2 T_w) is sampled once a cycle and folds into white noise.
    """
    window = detector["t_window"] / detector["current"]
    measured = np.asarray(detector["source_frequency"], dtype=float)
    density = np.asarray(detector["source_density"], dtype=float) ** 2
    if measured.size < 5 or measured.shape != density.shape or np.any(np.diff(measured) <= 0):
        raise ValueError("garbled charge source spectrum")
    top = 1 / (2 * detector["t_window"])
    if measured[0] > frequency[0] or measured[-1] < top:
        raise ValueError(f"the charge source spectrum must span {frequency[0]:g} to {top:g} Hz")
    in_band = np.exp(np.interp(np.log(frequency), np.log(measured), np.log(density)))
    folded = integrate(measured, density, f_ref / 2, top)
    return window ** 2 * (in_band + white_time(math.sqrt(folded), f_ref))


# Loop

def filter_parameters(path=FILTER, registers=REGISTERS):
    """pi_filter's 1x gear codes, its rest code, NS code, the FI fraction and KI_SLOW's reset value, from the
    RTL."""
    text = Path(path).read_text()
    values = {}
    for name in ("SLOW_HIGH", "SLOW_LOW", "REST"):
        match = re.search(rf"parameter\s+logic\s+\[\d+:0\]\s+{name}\s*=\s*\d+'d(\d+)", text)
        if not match:
            raise ValueError(f"{path}: no parameter {name}")
        values[name] = int(match.group(1))
    shaping = re.search(r"parameter\s+logic\s+\[3:0\]\s+NS_CODE\s*=\s*4'b([01]{4})", text)
    if not shaping:
        raise ValueError(f"{path}: no parameter NS_CODE")
    accumulator = re.search(r"logic\s+\[(\d+):0\]\s+acc;", text)
    fine = re.search(r"output\s+logic\s+\[(\d+):0\]\s+fi\b", text)
    if not accumulator or not fine:
        raise ValueError(f"{path}: no integrator or no FI output")
    fraction = int(accumulator.group(1)) - int(fine.group(1))
    step = re.search(r"ki_slow\s*<=\s*8'd(\d+);", Path(registers).read_text())
    if not step:
        raise ValueError(f"{registers}: no reset value of ki_slow")
    ki = int(step.group(1))
    if values["SLOW_HIGH"] <= values["SLOW_LOW"] or ki == 0 or fraction <= 0:
        raise ValueError(f"{path}: 1x gear with FP {values['SLOW_HIGH']} and {values['SLOW_LOW']}, ki {ki}")
    return {"high": values["SLOW_HIGH"], "low": values["SLOW_LOW"], "rest": values["REST"], "ki": ki,
            "fraction_bits": fraction, "ns_code": int(shaping.group(1), 2)}


def read_filter(path=FILTER, registers=REGISTERS):
    """The 1x gear's integral step (in FI LSBs), FP's step between its two codes and the FI fraction."""
    codes = filter_parameters(path, registers)
    return {"fp_step": codes["high"] - codes["low"], "ki": codes["ki"] / 2 ** codes["fraction_bits"],
            "fraction_bits": codes["fraction_bits"]}


def gains(loop):
    """Per-decision frequency steps and the constants of the discrete loop.

    A decision moves FP between the 1x gear's two codes, so the proportional step is half their distance
    either side of the mean, and it steps the integrator by ki FI LSBs. Both come from the RTL unless
    loop gives fp_step or ki.
    """
    gear = {**read_filter(), **{key: loop[key] for key in ("fp_step", "ki") if key in loop}}
    f0 = loop["n"] * loop["f_ref"]
    tau = loop["v_fb"] / loop["k_spd"]
    kp = 0.5 * gear["fp_step"] * loop["k_fp"]
    ki = gear["ki"] * loop["k_fi"]
    return {"f0": f0, "tau": tau, "kp": kp, "ki": ki, "c": 1 / (loop["f_ref"] * f0)}


def open_loop(frequency, loop, detector):
    """Open-loop gain in time error at the detector; detector is its gain in decisions per second.

    A decision sets FP and steps the integrator at the next reference edge, and that frequency moves the
    DIV edge over the cycle after it, so L(z) = D c (KP + KI / (1 - 1/z)) z^-(1 + latency) / (1 - 1/z),
    with c = T_ref / f0 the time moved by 1 Hz over one cycle.
    """
    g = gains(loop)
    z = np.exp(2j * np.pi * np.asarray(frequency) / loop["f_ref"])
    integral = 1 - 1 / z
    filt = g["kp"] + g["ki"] / integral
    return detector * g["c"] * filt * z ** -(1 + loop["latency"]) / integral


def stable(loop, gain, leak=None):
    """Whether the loop's poles lie inside the unit circle, for a detector gain D (decisions a second),
    flat or through C2's leak (1 - alpha) / (1 - alpha/z) when leak is alpha.

    In w = 1/z the loop closes on (1 - a w)(1 - w)^2 + D (1 - a) c (KP (1 - w) + KI) w^(1 + latency) = 0,
    with a = 0 for a flat detector, and it is stable when every root in w lies outside the unit circle.
    """
    g = gains(loop)
    a = 0.0 if leak is None else leak
    delay = np.zeros(int(loop["latency"]) + 2)
    delay[0] = 1.0  # w^(1 + latency), highest power first
    delay = np.polymul(delay, gain * (1 - a) * g["c"] * np.array([-g["kp"], g["kp"] + g["ki"]]))
    base = np.polymul([-a, 1.0], np.polymul([-1.0, 1.0], [-1.0, 1.0]))
    roots = np.roots(np.polyadd(base, delay))
    return bool(np.all(np.abs(roots) > 1.0))


def bandwidth(frequency, closed):
    """First frequency at which |closed| falls below 1/sqrt(2)."""
    below = np.flatnonzero(np.abs(closed) < 1 / math.sqrt(2))
    if below.size == 0:
        raise ValueError("the loop's bandwidth lies above the grid")
    return float(frequency[below[0]])


def sources_at_output(frequency, loop, spectra, detector, quantization):
    """Output L(f) of each source for one detector model.

    spectra holds the DCO's free-running L(f) parts (ring, regulator, fi_dither), the time-error densities
    at the detector's input (detector, reference, dividers) and the buffer's L(f). quantization is the
    one-sided density of the decision's quantization error, and detector the decision gain D(f).
    """
    g = gains(loop)
    gain = open_loop(frequency, loop, detector)
    high = np.abs(1 / (1 + gain)) ** 2
    low = np.abs(gain / (1 + gain)) ** 2
    result = {}
    for name in ("ring", "regulator", "fi_dither"):
        result[name] = high * spectra[name]
    for name in ("detector", "reference", "dividers"):
        result[name] = low * time_to_ssb(spectra[name], g["f0"])
    result["quantization"] = low * time_to_ssb(quantization / np.abs(detector) ** 2, g["f0"])
    result["buffer"] = spectra["buffer"]
    return result, gain


def time_error(frequency, loop, spectra, detector, quantization, gain, own=True):
    """Density (s^2/Hz) of the time error at the detector, DIV's edge against REF's.

    With own set, the detector's own noise is added, which gives what the comparator decides on (the
    bang-bang gain follows its rms). Without it, the result is the edges' own error.
    """
    g = gains(loop)
    high = np.abs(1 / (1 + gain)) ** 2
    low = np.abs(gain / (1 + gain)) ** 2
    omega = (2 * math.pi * g["f0"]) ** 2 / 2
    dco = sum(spectra[name] for name in ("ring", "regulator", "fi_dither")) / omega
    edges = high * (dco + spectra["reference"] + spectra["dividers"])
    if own:
        return edges + high * spectra["detector"] + low * quantization / np.abs(detector) ** 2
    return edges + low * (spectra["detector"] + quantization / np.abs(detector) ** 2)


def solve_detector(frequency, loop, spectra, tau, sigma=None):
    """The comparator's gain against the rms of its own input, with NS (tau = tau_fb) or without (tau = 0).

    C2 leaks VS1 into VS2 through G = (1 - alpha) / (1 - alpha/z), and with NS the previous decision's DAC
    step takes tau from VS1. The sign is linearised as d = K v + q, with K = sqrt(2/pi) / sigma_v and q
    white of variance 1 - 2/pi, so time error reaches the decision through K G / (1 + K G tau/z) and q
    through 1 / (1 + K G tau/z). sigma_v is the fixed point, found by bisection in log sigma, of the
    loop's own v with every source in, q's path round the loop included. A given sigma (a time-domain
    run's own) is taken as it is, and without a fixed point below 1 ns the gain is taken at 1 ns.
    """
    g = gains(loop)
    alpha = loop["alpha"]
    w = np.exp(-2j * np.pi * np.asarray(frequency) / loop["f_ref"])
    leak = (1 - alpha) / (1 - alpha * w)
    per_decision = open_loop(frequency, loop, 1.0)
    omega = (2 * math.pi * g["f0"]) ** 2 / 2
    inputs = (sum(spectra[name] for name in ("ring", "regulator", "fi_dither")) / omega
              + spectra["detector"] + spectra["reference"] + spectra["dividers"])
    q_density = white_time(math.sqrt(1 - 2 / math.pi), loop["f_ref"])

    def linear(gain):
        pole = alpha - gain * (1 - alpha) * tau
        if not (abs(pole) < 1 and stable(loop, gain * (1 - alpha) / (1 - pole), pole)):
            return None
        shaping = 1 / (1 + gain * leak * tau * w)
        transfer = gain * leak * shaping
        closed = 1 + per_decision * transfer
        density = (np.abs(leak * shaping / closed) ** 2 * inputs
                   + np.abs(leak * shaping * (per_decision * shaping / closed + tau * w)) ** 2 * q_density)
        return transfer, shaping, math.sqrt(integrate(frequency, density))

    def gain_of(sigma):
        return math.sqrt(2 / math.pi) / sigma

    low, high = math.log(1e-15), math.log(1e-9)
    top = linear(gain_of(math.exp(high)))
    if top is None:
        raise ValueError("the loop is unstable even for 1 ns at the comparator")
    # Past 1 ns at its input the loop only slews, and the gain is then taken there.
    given = sigma is not None
    bounded = top[2] > math.exp(high) and not given
    if given:
        low = high = math.log(sigma)
    for _ in range(0 if given or bounded else 80):
        middle = (low + high) / 2
        trial = linear(gain_of(math.exp(middle)))
        if trial is None or trial[2] > math.exp(middle):
            low = middle
        else:
            high = middle
    sigma = math.exp(high)
    gain = gain_of(sigma)
    solved = linear(gain)
    if solved is None:
        raise ValueError(f"the loop is unstable with {sigma * 1e12:.3f} ps at the comparator")
    transfer, shaping, _ = solved
    return {"sigma": sigma, "gain": gain, "transfer": transfer, "quantization": q_density * np.abs(shaping) ** 2,
            "in_band": gain / (1 + gain * tau), "bounded": bounded}


def budget(measured, loop=None, assumed=None, band=BAND):
    """Jitter by source, total, shaping gain and the detector's time error at one corner.

    measured holds the bench's measurements: ring (ISF and device noise at the bias points), vreg
    (frequency, density), k_vreg, and detector (current, t_window, source_frequency, source_density,
    ktc_vs1, ktc_vs2, comparator). loop overrides LOOP and may carry k_vreg, and assumed overrides
    ASSUMED.
    """
    loop = {**LOOP, **(loop or {})}
    assumed = {**ASSUMED, **(assumed or {})}
    for key, value in loop.items():
        floor = 0 if key == "latency" else 1e-300
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < floor:
            raise ValueError(f"loop parameter {key} = {value!r}")
    if not 0 < loop["alpha"] < 1:
        raise ValueError(f"alpha = {loop['alpha']} lies outside (0, 1)")
    g = gains(loop)
    f_ref, f0 = loop["f_ref"], g["f0"]
    frequency = grid(f_ref)
    z = np.exp(2j * np.pi * frequency / f_ref)

    spectra = {}
    white, flicker = ring_ssb(measured["ring"], frequency, f0)
    spectra["ring"] = white + flicker
    vreg = measured["vreg"]
    k_vreg = loop.get("k_vreg", measured["k_vreg"])
    spectra["regulator"] = vreg_ssb(frequency, vreg["frequency"], vreg["density"], k_vreg)
    # first-order sigma-delta on FI's fraction: white time steps of c k_fi / sqrt(12) a cycle
    spectra["fi_dither"] = time_to_ssb(white_time(g["c"] * loop["k_fi"] / math.sqrt(12), f_ref), f0)

    # detector, referred to its input in time; VS2 and comparator noise pass C2's integrator in band
    det = measured["detector"]
    k_spd = loop["k_spd"]
    alpha = loop["alpha"]
    sampled = (det["ktc_vs1"] ** 2 + (det["ktc_vs2"] / (1 - alpha)) ** 2) / k_spd ** 2
    comparator = det["comparator"] ** 2 / k_spd ** 2 * np.abs((1 - alpha / z) / (1 - alpha)) ** 2
    spectra["detector"] = (white_time(math.sqrt(sampled), f_ref) + white_time(1.0, f_ref) * comparator
                           + source_time(frequency, det, f_ref))
    spectra["reference"] = 2 * 10 ** (assumed["reference_dbc"] / 10) / (2 * math.pi * f_ref) ** 2 * np.ones_like(frequency)
    spectra["dividers"] = white_time(assumed["divider_fs"] * 1e-15, f_ref) * np.ones_like(frequency)
    spectra["buffer"] = 10 ** (assumed["buffer_dbc"] / 10) * np.ones_like(frequency)

    # The comparator is a sign decision whose gain sqrt(2/pi) / sigma follows the rms of its own input, with
    # NS behind the previous decision's DAC step and without it.
    shaped = solve_detector(frequency, loop, spectra, g["tau"])
    plain = solve_detector(frequency, loop, spectra, 0.0)
    out, gain = sources_at_output(frequency, loop, spectra, shaped["transfer"], shaped["quantization"])
    te = time_error(frequency, loop, spectra, shaped["transfer"], shaped["quantization"], gain, own=False)
    te_rms = math.sqrt(integrate(frequency, te))
    f_bw = bandwidth(frequency, gain / (1 + gain))
    total = sum(out.values())
    shares = {name: jitter_rms(frequency, out[name], f0, band) for name in SOURCES}
    plain_out, plain_gain = sources_at_output(frequency, loop, spectra, plain["transfer"], plain["quantization"])
    in_band = (band[0], f_bw)
    shaped_in_band = integrate(frequency, total, *in_band)
    plain_in_band = integrate(frequency, sum(plain_out.values()), *in_band)

    # sizes for a time-domain run: the DCO's rms frequency a cycle, all of it and the white FM that
    # gives its L(f) at the loop's bandwidth, and the detector's input noise a cycle
    dco = sum(spectra[name] for name in ("ring", "regulator", "fi_dither"))
    increments = dco / ((2 * math.pi * f0) ** 2 / 2) * np.abs(1 - 1 / z) ** 2
    cycle = math.sqrt(integrate(frequency, increments))
    at_bandwidth = float(np.exp(np.interp(math.log(f_bw), np.log(frequency), np.log(dco))))
    white_fm = f_bw * math.sqrt(at_bandwidth / f_ref) / f0
    detector_input = math.sqrt(sampled + integrate(frequency, source_time(frequency, det, f_ref)))
    return {
        "frequency": frequency, "sources": out, "total": total, "free": spectra,
        "jitter_rms_ps": jitter_rms(frequency, total, f0, band) * 1e12,
        "shares_ps": {name: value * 1e12 for name, value in shares.items()},
        "shaping_gain_db": 10 * math.log10(plain_in_band / shaped_in_band),
        "te_rms_ps": te_rms * 1e12, "tau_fb_ps": g["tau"] * 1e12,
        "comparator_input_ps": shaped["sigma"] * 1e12, "comparator_gain": shaped["gain"],
        "detector_gain_ratio": shaped["in_band"] * g["tau"],
        "te_plain_ps": plain["sigma"] * 1e12, "bounded": shaped["bounded"] or plain["bounded"], "bandwidth_hz": f_bw,
        "plain_bandwidth_hz": bandwidth(frequency, plain_gain / (1 + plain_gain)),
        "ring_l1m_dbc": 10 * math.log10(float(np.interp(1e6, frequency, spectra["ring"]))),
        "ring_corner_hz": float(flicker[0] / white[0] * frequency[0]),
        "dco_cycle_hz": cycle / g["c"], "dco_white_hz": white_fm / g["c"],
        "detector_input_ps": detector_input * 1e12, "comparator_mv": det["comparator"] * 1e3,
    }


# Time-domain loop

CYCLES = 2 ** 18
WARM_UP = 2 ** 12
SEED = 1
RAISED = 1.2  # ring and regulator noise, in rms, for the margin figure


def synthesize(frequency, density, count, f_ref, rng):
    """A real sequence of count samples at f_ref with the one-sided density given on the grid.

    Each FFT bin takes a complex Gaussian sized by the density there (log-interpolated, held below the
    grid), so the sequence is periodic over count samples and its DC bin is empty.
    """
    bins = np.arange(1, count // 2 + 1) * f_ref / count
    values = np.exp(np.interp(np.log(bins), np.log(frequency), np.log(np.maximum(density, 1e-300))))
    spectrum = np.zeros(count // 2 + 1, dtype=complex)
    spectrum[1:] = (np.sqrt(count * f_ref * values / 2)
                    * (rng.standard_normal(bins.size) + 1j * rng.standard_normal(bins.size)) / math.sqrt(2))
    return np.fft.irfft(spectrum, count)


def noise_sequences(result, loop, count, seed=SEED):
    """Per-cycle noise of the budget's own spectra: the DCO's free-running time step (ring and regulator)
    and the time error added at the detector's input (detector, reference, dividers), in seconds."""
    loop = {**LOOP, **loop}
    frequency, spectra = result["frequency"], result["free"]
    f0 = loop["n"] * loop["f_ref"]
    w = np.exp(-2j * np.pi * frequency / loop["f_ref"])
    steps = (spectra["ring"] + spectra["regulator"]) / ((2 * math.pi * f0) ** 2 / 2) * np.abs(1 - w) ** 2
    inputs = spectra["detector"] + spectra["reference"] + spectra["dividers"]
    drift = synthesize(frequency, steps, count, loop["f_ref"], np.random.default_rng([seed, 1]))
    added = synthesize(frequency, inputs, count, loop["f_ref"], np.random.default_rng([seed, 2]))
    return drift, added


def loop_run(loop, drift, added, ns=True, codes=None, lock_point=0.0, f_offset=0.0, fi_start=2048, run_from=0,
             preload=0.0):
    """The loop cycle by cycle: DCO, sign decision behind C2's leak and the NS step, and pi_filter's 1x gear.

    drift is the DCO's own time step over each reference cycle and added the error added at the
    detector's input. te > 0 is DIV late. A decision at cycle k sets FP, the integrator and the NS bits at
    REF edge k + 1, and that frequency moves DIV over cycle k + 1. The integrator is pi_filter's, 12.6
    fixed point with its sigma-delta onto FI, and the filter runs from REF edge run_from on. f_offset is
    the DCO's error at the starting codes with FP at its mean, and lock_point the time error at which
    VS1 sits at the comparator's threshold. If loop gives t_mid and headroom, the charge window clamps te
    to [-t_mid, headroom] as the detector model does. preload (FI LSBs) starts the integrator that far
    off the starting code. Returns the DIV time error (DCO alone), te, VS2 (s), the decisions and FI of every
    cycle.
    """
    loop = {**LOOP, **loop}
    codes = {**filter_parameters(), **(codes or {})}
    f0 = loop["n"] * loop["f_ref"]
    c = 1 / (loop["f_ref"] * f0)
    tau = loop["v_fb"] / loop["k_spd"]
    alpha = loop["alpha"]
    fine, proportional = c * loop["k_fi"], c * loop["k_fp"]
    middle = (codes["high"] + codes["low"]) / 2
    bits = codes["fraction_bits"]
    mask, top = (1 << bits) - 1, (1 << (12 + bits)) - 1
    step = int(codes["ki"])
    offset = c * f_offset
    low, high = -loop.get("t_mid", math.inf), loop.get("headroom", math.inf)

    drift = np.asarray(drift, dtype=float).tolist()
    added = np.asarray(added, dtype=float).tolist()
    count = len(drift)
    outs, tes, held, decisions, codes_fi = [0.0] * count, [0.0] * count, [0.0] * count, [False] * count, [0] * count
    acc = min(max((fi_start << bits) + round(preload * (1 << bits)), 0), top)
    fraction, fi, fp = 0, acc >> bits, codes["rest"]
    out = vs2 = feedback = 0.0
    for k in range(count):
        te = out + added[k]
        vs2 = alpha * vs2 + (1 - alpha) * (min(max(te, low), high) - lock_point + feedback)
        dec = vs2 > 0.0
        outs[k], tes[k], held[k], decisions[k], codes_fi[k] = out, te, vs2, dec, fi
        out += drift[k] - fine * (fi - fi_start) - proportional * (fp - middle) - offset
        if k + 1 < run_from:
            continue
        acc = min(acc + step, top) if dec else max(acc - step, 0)
        total = fraction + (acc & mask)
        fi = min((acc >> bits) + (total >> bits), 4095)
        fraction = total & mask
        fp = codes["high"] if dec else codes["low"]
        if ns:
            feedback = -tau if dec else tau
    return {"out": np.array(outs), "te": np.array(tes), "vs2": np.array(held), "decisions": np.array(decisions),
            "fi": np.array(codes_fi)}


def periodogram(sequence, f_ref):
    """Frequencies and one-sided density (s^2/Hz) of a sequence a reference cycle, Hann window."""
    values = np.asarray(sequence, dtype=float)
    window = np.hanning(values.size)
    spectrum = np.fft.rfft((values - values.mean()) * window)
    density = 2 * np.abs(spectrum) ** 2 / (f_ref * np.sum(window ** 2))
    return np.arange(density.size) * f_ref / values.size, density


def band_power(sequence, f_ref, low, high):
    frequency, density = periodogram(sequence, f_ref)
    inside = (frequency >= low) & (frequency <= high)
    if inside.sum() < 2:
        raise ValueError(f"no bins between {low:g} and {high:g} Hz in {len(sequence)} cycles")
    return float(np.sum(density[inside]) * (frequency[1] - frequency[0]))


def gear_override(codes):
    """fp_step and ki for gains() from a time-domain run's codes, if it has its own."""
    if not codes:
        return {}
    merged = {**filter_parameters(), **codes}
    return {"fp_step": merged["high"] - merged["low"], "ki": merged["ki"] / 2 ** merged["fraction_bits"]}


def time_domain(result, loop, cycles=CYCLES, warm_up=WARM_UP, seed=SEED, scale=1.0, ns=True, codes=None,
                band=BAND, in_band=None):
    """Jitter of a long run of the loop's cycle equations on the budget's spectra, the DCO's noise scaled
    by scale in rms. The buffer's share, which the loop does not see, adds in quadrature.

    The bandwidth is the describing function's at the rms that the run's comparator saw, and in_band
    the top of the band whose noise the shaping figure compares (that bandwidth if not given).
    """
    loop = {**LOOP, **loop}
    drift, added = noise_sequences(result, loop, warm_up + cycles, seed)
    # The synthesized DCO starts wherever its slowest bins put it, up to MHz off, and the 1x gear's
    # integrator would take some 10,000 cycles to slew there, so it starts at the DCO's mean over the
    # first cycles.
    c = 1 / (loop["f_ref"] * loop["n"] * loop["f_ref"])
    run = loop_run(loop, scale * drift, added, ns=ns, codes=codes,
                   preload=scale * float(np.mean(drift[:256])) / (c * loop["k_fi"]))
    out, vs2 = run["out"][warm_up:], run["vs2"][warm_up:]
    decisions = np.where(run["decisions"][warm_up:], 1.0, -1.0)
    f_ref = loop["f_ref"]
    loop_jitter = math.sqrt(band_power(out, f_ref, *band))
    buffer = result["shares_ps"]["buffer"] * 1e-12
    spread = vs2 - vs2.mean()
    tau = loop["v_fb"] / loop["k_spd"] if ns else 0.0
    scaled = dict(result["free"], ring=scale ** 2 * result["free"]["ring"],
                  regulator=scale ** 2 * result["free"]["regulator"])
    fitted = solve_detector(result["frequency"], {**loop, **gear_override(codes)}, scaled, tau,
                            sigma=float(np.std(vs2)))
    gain = open_loop(result["frequency"], {**loop, **gear_override(codes)}, fitted["transfer"])
    f_bw = bandwidth(result["frequency"], gain / (1 + gain))
    return {"jitter_rms_ps": math.hypot(loop_jitter, buffer) * 1e12, "te_rms_ps": float(np.std(out)) * 1e12,
            "te_peak_ps": float(np.max(np.abs(out))) * 1e12,
            "comparator_input_ps": float(np.std(vs2)) * 1e12,
            "detector_gain_ratio": fitted["in_band"] * loop["v_fb"] / loop["k_spd"],
            # Bussgang's gain of the sign on its own input, in decisions a second
            "comparator_gain": float(np.mean(decisions * spread) / np.mean(spread ** 2)),
            "bandwidth_hz": f_bw,
            "in_band": band_power(out, f_ref, band[0], in_band or f_bw), "cycles": cycles}


# Loop bandwidth from tones at the detector's input

TONE_SETTLE = 2 ** 14
TONE_CYCLES = 2 ** 17
TONE_AMPLITUDE = 0.15e-12
TONE_FREQUENCIES = (0.5e6, 1e6, 1.5e6, 2e6, 3e6, 4e6, 5e6, 6e6, 7e6, 8e6, 10e6, 12e6, 15e6, 20e6, 25e6, 30e6,
                    35e6, 45e6)
TONE_SEEDS = (1, 2, 3)
TONE_PHASE_SEED = 7


def tone_response(result, loop, seed=SEED, scale=1.0, codes=None, frequencies=TONE_FREQUENCIES,
                  amplitude=TONE_AMPLITUDE, settle=TONE_SETTLE, cycles=TONE_CYCLES):
    """Complex response from a tone added to the detector's input to DIV's time error, on the loop's own noise.

    Each tone sits on a bin of the measured window. The tones go in two interleaved groups, so a run adds
    only about 0.3 ps rms to what the comparator sees, and each group's run is compared with a run on the
    same noise without tones. The loop drives te to its lock point, so DIV follows minus the tone in band
    and the response is 1 there.
    """
    loop = {**LOOP, **loop}
    f_ref = loop["f_ref"]
    drift, added = noise_sequences(result, loop, settle + cycles, seed)
    c = 1 / (f_ref * loop["n"] * f_ref)
    preload = scale * float(np.mean(drift[:256])) / (c * loop["k_fi"])
    base = loop_run(loop, scale * drift, added, codes=codes, preload=preload)["out"][settle:]

    bins = sorted({round(f * cycles / f_ref) for f in frequencies})
    phases = np.random.default_rng(TONE_PHASE_SEED).uniform(0, 2 * math.pi, len(bins))
    k = np.arange(settle + cycles)
    response = np.zeros(len(bins), dtype=complex)
    for group in (range(0, len(bins), 2), range(1, len(bins), 2)):
        tones = sum(amplitude * np.cos(2 * math.pi * bins[i] * k / cycles + phases[i]) for i in group)
        out = loop_run(loop, scale * drift, added + tones, codes=codes, preload=preload)["out"][settle:]
        moved = np.fft.rfft(out - base)
        driven = np.fft.rfft(tones[settle:])
        for i in group:
            response[i] = -moved[bins[i]] / driven[bins[i]]
    return np.array(bins) * f_ref / cycles, response


def response_bandwidth(frequency, magnitude, rails=False):
    """Where |H| first falls below 1/sqrt(2), interpolated in dB against log f from the tone before.

    With rails set, a response that never falls below it gives the highest tone, and one that starts
    below it the lowest, so that a loop that slips or latches still gets a figure.
    """
    magnitude = np.asarray(magnitude, dtype=float)
    below = np.flatnonzero(magnitude < 1 / math.sqrt(2))
    if below.size == 0:
        if rails:
            return float(frequency[-1])
        raise ValueError(f"the response stays above -3 dB up to the highest tone, {frequency[-1] / 1e6:g} MHz")
    first = int(below[0])
    if first == 0:
        if rails:
            return float(frequency[0])
        raise ValueError(f"the response is below -3 dB at the lowest tone, {frequency[0] / 1e6:g} MHz")
    before, after = 20 * np.log10(magnitude[first - 1:first + 1])
    share = (-10 * math.log10(2) - before) / (after - before)
    low, high = math.log(frequency[first - 1]), math.log(frequency[first])
    return math.exp(low + share * (high - low))


def tone_bandwidth(result, loop, scale=1.0, seeds=TONE_SEEDS, codes=None, rails=False):
    """The loop's -3 dB bandwidth from tone runs on several noise seeds, their magnitudes averaged."""
    responses = []
    for seed in seeds:
        frequency, response = tone_response(result, loop, seed=seed, scale=scale, codes=codes)
        responses.append(np.abs(response))
    magnitude = np.mean(responses, axis=0)
    each = [response_bandwidth(frequency, single, rails) for single in responses]
    bandwidth = response_bandwidth(frequency, magnitude, rails)
    return {"bandwidth_hz": bandwidth, "frequency": frequency,
            "on_rail": bandwidth in (float(frequency[0]), float(frequency[-1])),
            "magnitude": magnitude, "peaking_db": float(20 * np.log10(np.max(magnitude))),
            "seed_bandwidths_hz": each}


def time_domain_figures(result, loop, codes=None, seed=SEED):
    """NS on at the budget's noise and with the ring and regulator raised by RAISED, and NS off for the
    shaping figure over the NS run's own band, all on the same noise sequences."""
    nominal = time_domain(result, loop, codes=codes, seed=seed)
    raised = time_domain(result, loop, scale=RAISED, codes=codes, seed=seed)
    plain = time_domain(result, loop, ns=False, codes=codes, seed=seed, in_band=nominal["bandwidth_hz"])
    return {"nominal": nominal, "raised": raised, "plain": plain, "scale": RAISED,
            "shaping_gain_db": 10 * math.log10(plain["in_band"] / nominal["in_band"])}

