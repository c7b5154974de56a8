"""Detector measurements: threshold mismatch, comparator offset, charge sharing, trim pick and lock point."""

import math
import re

import numpy as np

SIGMA_VT = 27e-3
SIGMA_AREA = 20e-9  # nfin * m * l at which the sigma is SIGMA_VT


def sigma_vt(nfin, multiplier, length):
    """Threshold sigma of one device, 27 mV / sqrt(nfin * m * l / 20 nm)."""
    area = nfin * multiplier * length
    if not area > 0:
        raise ValueError(f"device area must be positive (nfin {nfin}, m {multiplier}, l {length})")
    return SIGMA_VT / math.sqrt(area / SIGMA_AREA)


def model_lengths(text):
    """The l of every model card in a model file, by model name."""
    lengths = {}
    for match in re.finditer(r"(?ims)^\.model\s+(\S+)\s+\S+(.*?)(?=^\.model|\Z)", text):
        found = re.search(r"(?i)(?<![\w.])l\s*=\s*([-+0-9.eE]+)", match.group(2))
        if found:
            lengths[match.group(1).lower()] = float(found.group(1))
    if not lengths:
        raise ValueError("no model card with a length found")
    return lengths


def _parameter(line, name, default):
    found = re.search(rf"(?i)(?<![\w.]){name}\s*=\s*([-+0-9.eE]+)", line)
    return float(found.group(1)) if found else default


def with_mismatch(text, cells, lengths, seed):
    """The netlist text with a delvtrand drawn for every device line inside the named subcircuits.

    Devices are drawn in the order of the text from one generator seeded by seed, so a seed always gives
    the same draw. Returns the text and a list of (cell, device, sigma, delvtrand).
    """
    generator = np.random.default_rng(seed)
    wanted = {cell.lower() for cell in cells}
    inside, seen_cells, drawn, lines = None, set(), [], []
    for line in text.split("\n"):
        head = line.split()
        if head and head[0].lower() == ".subckt":
            inside = head[1].lower()
            seen_cells.add(inside)
        elif head and head[0].lower() == ".ends":
            inside = None
        elif inside in wanted and head and head[0][0] in "Nn":
            body, _, reason = line.partition("$")
            fields = body.split()
            if len(fields) < 6 or "delvtrand" in body.lower():
                raise ValueError(f"unreadable or already mismatched device line: {line}")
            model = fields[5].lower()
            if model not in lengths:
                raise ValueError(f"no length for model {model} of device {fields[0]}")
            sigma = sigma_vt(_parameter(body, "nfin", 1.0), _parameter(body, "m", 1.0),
                             _parameter(body, "l", lengths[model]))
            value = float(generator.normal(0.0, sigma))
            drawn.append((inside, fields[0], sigma, value))
            line = f"{body.rstrip()} delvtrand={value:.6e}" + (f" ${reason}" if reason else "")
        lines.append(line)
    missing = wanted - seen_cells
    if missing:
        raise ValueError(f"no subcircuit {', '.join(sorted(missing))} in the netlist")
    return "\n".join(lines), drawn


def comparator_offset(inputs, decisions):
    """Input difference at which the decisions of a ramp flip, midway between the last compare before the
    flip and the first after it, and the gap between those two.

    inputs are VS2 less the reference at each compare, decisions 1 for high. The ramp may run either way,
    but the decisions must change exactly once.
    """
    inputs = np.asarray(inputs, dtype=float)
    decisions = np.asarray(decisions, dtype=int)
    if inputs.size != decisions.size or inputs.size < 2 or not np.all(np.isfinite(inputs)):
        raise ValueError("comparator ramp: inputs and decisions must be finite and of one length")
    rising = inputs[-1] > inputs[0]
    flips = np.flatnonzero(np.diff(decisions) != 0)
    if flips.size != 1:
        raise ValueError(f"comparator ramp: the decisions change {flips.size} times, not once")
    index = flips[0]
    if decisions[index + 1] != (1 if rising else 0):
        raise ValueError("comparator ramp: the decision follows the input the wrong way")
    return 0.5 * (inputs[index] + inputs[index + 1]), abs(inputs[index + 1] - inputs[index])


def share_fit(before, source, after):
    """alpha and the injected step q of charge sharing, after = (1 - alpha)*source + alpha*before + q.

    before is VS2 before SHR, source VS1 before SHR and after VS2 at the compare, one entry a cycle.
    """
    before, source, after = (np.asarray(v, dtype=float) for v in (before, source, after))
    if not before.size == source.size == after.size or before.size < 3:
        raise ValueError("charge sharing fit needs at least three cycles of equal length records")
    spread = before - source
    if np.ptp(spread) < 2e-3:
        raise ValueError(f"charge sharing fit: VS2 - VS1 spans only {np.ptp(spread) * 1e3:.2f} mV")
    matrix = np.column_stack([spread, np.ones_like(spread)])
    (alpha, q), *_ = np.linalg.lstsq(matrix, after - source, rcond=None)
    residual = float(np.max(np.abs(matrix @ [alpha, q] - (after - source))))
    return float(alpha), float(q), residual


def settled(source, alpha, q, kick):
    """VS2 at the compare once a cycle has repeated: the fixed point of sharing, with the kick that the
    compare leaves on VS2 before the next sharing."""
    if not 0.0 < alpha < 1.0:
        raise ValueError(f"alpha {alpha} is outside (0, 1)")
    return source + (q + alpha * kick) / (1.0 - alpha)


def trim_pick(codes, levels, threshold, lsb, bits=7):
    """The code that a successive-approximation search with unanimous votes ends on, from the settled VS2
    of three consecutive codes.

    The search sets each bit from the MSB down where the trial code's VS2 lies below the threshold. Trials
    on the three codes use their levels, and any other trial the nearest of them moved by lsb a code, so
    a step that falls or nearly vanishes between the three codes is judged as the search would judge it.
    Returns (code, "inside") when the search ends on one of the three codes, and (None, "below") or
    (None, "above") when it ends under or over them. On the last code the step above it is not measured.
    """
    codes = [int(code) for code in codes]
    levels = np.asarray(levels, dtype=float)
    if len(codes) != 3 or levels.size != 3 or np.any(np.diff(codes) != 1) or not np.all(np.isfinite(levels)):
        raise ValueError("trim pick needs three consecutive rising codes with one level each")
    if not lsb > 0:
        raise ValueError(f"trim pick needs a positive trim step, not {lsb}")
    known = dict(zip(codes, levels))

    def level(code):
        if code in known:
            return known[code]
        nearest = min(codes, key=lambda other: abs(other - code))
        return known[nearest] + (code - nearest) * lsb

    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if level(trial) < threshold:
            code = trial
    if code < codes[0]:
        return None, "below"
    if code > codes[2]:
        return None, "above"
    return code, "inside"


def lock_point(times, levels, directions, threshold):
    """Time error at which the mean settled VS2 meets the threshold, from three trials.

    The trials hold the noise-shaping bits as in lock: directions is +1 where the previous decision was
    early (NSU on) and -1 where it was late (NSD on). Two trials of one direction give the slope, the third
    the step between the directions, and lock sits at the mean of the two lines. Returns (time error,
    slope, step of the down trial against the up line).
    """
    times, levels = np.asarray(times, dtype=float), np.asarray(levels, dtype=float)
    directions = list(directions)
    if not times.size == levels.size == len(directions) == 3 or not np.all(np.isfinite(levels)):
        raise ValueError("lock point needs three trials")
    ups = [index for index, way in enumerate(directions) if way > 0]
    downs = [index for index, way in enumerate(directions) if way < 0]
    if len(ups) != 2 or len(downs) != 1:
        raise ValueError("lock point needs two trials with NSU and one with NSD")
    first, second = ups
    if abs(times[second] - times[first]) < 1e-12:
        raise ValueError("the two NSU trials need different time errors")
    slope = (levels[second] - levels[first]) / (times[second] - times[first])
    if not slope > 0:
        raise ValueError(f"VS2 falls with the time error ({slope:.4g} V/s)")
    step = levels[downs[0]] - (levels[first] + slope * (times[downs[0]] - times[first]))
    zero = times[first] + (threshold - levels[first] - step / 2) / slope
    return float(zero), float(slope), float(step)


def error_range(times, levels, directions, code_level, step_below, step_above, shift=0.0):
    """Lock point with the trim residue left open, from the trials' VS1 levels.

    levels are VS1 after the DAC step in the trials and code_level VS1 at the picked code in CAL mode, both
    raw, so the charge sharing's pedestal, the comparator's offset and the kick, which CAL and normal mode
    share, drop out. shift is VS2's extra offset in normal mode (the kick asymmetry). The residue lies
    between minus the step below the code and the step above it, which covers the code and the one
    beneath it, so the range does not rest on the sharing model's choice between the two. Returns (low,
    centre, high) time errors.
    """
    if step_below < 0 or step_above < 0:
        raise ValueError("trim steps must not be negative")
    centre, slope, _ = lock_point(times, levels, directions, code_level - shift)
    return centre - step_below / slope, centre, centre + step_above / slope


def static_error(errors):
    """The larger of the worst seed's error and |mean| + 3 sigma, with both parts."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < 2 or not np.all(np.isfinite(errors)):
        raise ValueError("static error needs at least two finite seeds")
    worst = float(np.max(np.abs(errors)))
    spread = float(abs(np.mean(errors)) + 3 * np.std(errors, ddof=1))
    return max(worst, spread), worst, spread


def pedestal(time, vs1, switch_on, charge_off):
    """VS1's step at the start of the charge window: the early ramp, fitted from 50 to 110 ps after the
    charge switch's gate crosses VDD/2, taken back to that instant, less VS1 just before it. Returns
    (pedestal, early slope)."""
    time, vs1 = np.asarray(time, dtype=float), np.asarray(vs1, dtype=float)
    if not charge_off - switch_on > 115e-12:
        raise ValueError(f"charge window of {(charge_off - switch_on) * 1e12:.1f} ps is too short for a slope")
    inside = (time >= switch_on + 50e-12) & (time <= switch_on + 110e-12)
    if np.count_nonzero(inside) < 5:
        raise ValueError("too few points on the early ramp")
    slope, intercept = np.polyfit(time[inside] - switch_on, vs1[inside], 1)
    if not slope > 0:
        raise ValueError("VS1 does not rise in the charge window")
    return float(intercept - np.interp(switch_on - 5e-12, time, vs1)), float(slope)
