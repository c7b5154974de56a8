#!/usr/bin/env python3
"""Compare the check_logic.sp log with an independent copy of the filter, and check check_ctrl.sp's log."""
import re
import sys

# deck settings
COSIM_DELAY = 1e-12
DAC_HALF_RISE = 10e-12
PRESET = 2148
GEARS = {1: (7, 2, 9), 0: (5, 4, 3)}      # gear input: high, low, ki
NS_CODE = 0b1110
T_CLK0, T_REF = 1.01e-9, 4e-9
T_RESET = 20.01e-9
EDGES = 70
T_STOP = 280e-9
GEAR_LOW = [(98.01e-9, 218.01e-9)]
NS_EN_LOW = [(58.01e-9, 138.01e-9), (178.01e-9, 258.01e-9)]
STATES_MIN = 8

LATENCY_MAX = 20e-12


def decision(time):
    """Level of vdec at a time (pulse 3 ns delay, 8 ns high, 12 ns period)."""
    return 1 if (time - 3.01e-9) % 12e-9 < 8e-9 else 0


def level(time, low_spans):
    return 0 if any(begin <= time < end for begin, end in low_spans) else 1


def filter_codes(edges, gear_low=GEAR_LOW, ns_en_low=NS_EN_LOW):
    """Replica of pi_filter with the deck's decision, gear and ns_en patterns."""
    acc, frac = PRESET << 6, 0
    codes = []
    for index in range(edges):
        time = T_CLK0 + index * T_REF
        if time < T_RESET:
            continue
        dec = decision(time)
        gear, ns_en = level(time, gear_low), level(time, ns_en_low)
        fast, slow, ki = GEARS[gear]
        acc = min(acc + ki, (1 << 18) - 1) if dec else max(acc - ki, 0)
        total = frac + (acc & 63)
        frac = total & 63
        fi = min((acc >> 6) + (total >> 6), 4095)
        codes.append((time, fi, fast if dec else slow, NS_CODE * ns_en * (1 - dec), NS_CODE * ns_en * dec))
    return codes


def check_stimulus():
    """The deck must reach every gear and ns_en state and tell the two controls apart."""
    failures = 0
    states = {}
    for index in range(EDGES):
        time = T_CLK0 + index * T_REF
        if time >= T_RESET:
            state = (level(time, GEAR_LOW), level(time, NS_EN_LOW))
            states[state] = states.get(state, 0) + 1
    print("edges in each (gear, ns_en) state: " + ", ".join(f"{k}: {v}" for k, v in sorted(states.items())))
    for state in [(0, 0), (0, 1), (1, 0), (1, 1)]:
        if states.get(state, 0) < STATES_MIN:
            print(f"stimulus: (gear, ns_en) = {state} at {states.get(state, 0)} edges, need {STATES_MIN}")
            failures += 1
    expected = filter_codes(EDGES)
    for name, variant in [("gear and ns_en swapped", filter_codes(EDGES, NS_EN_LOW, GEAR_LOW)),
                          ("gear held high", filter_codes(EDGES, [], NS_EN_LOW)),
                          ("ns_en held high", filter_codes(EDGES, GEAR_LOW, []))]:
        if variant == expected:
            print(f"stimulus: {name} gives the same codes")
            failures += 1
    return failures


def check_latency(text):
    """Delay of the first fi0, fp0 and nsd3 rise after the CLKREF crossing."""
    failures = 0
    outputs = re.findall(r"^(fp0|nsd3|fi0)_rise = (\S+)", text, re.M)
    for name, value in sorted(set(outputs)):
        latency = (float(value) - T_CLK0) % T_REF
        print(f"{name} latency after CLKREF: {latency * 1e12:.2f} ps")
        if latency > LATENCY_MAX:
            failures += 1
    if len(set(outputs)) != 3:
        failures += 1
    return failures


def check_outputs(text):
    """Filter outputs of check_logic.sp, read from its eprint table."""
    rows = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 24 and re.match(r"^\d\.\d+e[-+]\d+$", fields[0]):
            bits = "".join(field[0] for field in fields[1:])
            rows.append((float(fields[0]), int(bits[0:12], 2), int(bits[12:15], 2),
                         int(bits[15:19], 2), int(bits[19:23], 2)))
    if len(rows) < 3:
        print(f"check_logic: {len(rows)} output rows in the log")
        return 1
    failures = 0
    checked = 0
    for time, *expected in filter_codes(EDGES):
        got = [row[1:] for row in rows if row[0] <= time + 1e-9][-1]
        checked += 1
        if list(got) != expected:
            print(f"codes after {time * 1e9:.2f} ns: expected {expected}, got {list(got)}")
            failures += 1
    for row in rows[2:]:
        latency = (row[0] - T_CLK0) % T_REF
        if latency > LATENCY_MAX:
            print(f"output change at {row[0] * 1e9:.4f} ns is {latency * 1e12:.1f} ps after CLKREF")
            failures += 1
    print(f"clock edges checked: {checked}, output changes: {len(rows) - 2}")
    return failures


# check_ctrl.sp: cupvane_ctrl's 50 outputs, most significant first
CTRL_FIELDS = [("en", 1), ("band", 4), ("fbyp", 1), ("fi", 12), ("fp", 3), ("nsu", 4), ("nsd", 4), ("trim", 7),
               ("cal", 1), ("sel", 2), ("div_rstn", 1), ("locked", 1), ("cal_fail", 1), ("reg_rdata", 8)]
CTRL_RESET = {"en": 0, "band": 8, "fbyp": 1, "fi": 2048, "fp": 4, "nsu": 0, "nsd": 0, "trim": 64, "cal": 0,
              "sel": 2, "div_rstn": 0, "locked": 0, "cal_fail": 0, "reg_rdata": 20}
CTRL_STOP = 540e-9
CTRL_EN = T_CLK0 + 7 * T_REF          # third CLKREF edge after rst_n rises at 20 ns
CTRL_SEARCH = CTRL_EN + 124.5 * T_REF  # divider out of reset on the falling edge as band search starts
CTRL_CAL = CTRL_EN + 125 * T_REF      # centring 0.5 us after en


def ctrl_rows(text):
    """(time, {field: value}) of every output change in the check_ctrl.sp log."""
    rows = []
    width = sum(bits for _, bits in CTRL_FIELDS)
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == width + 1 and re.match(r"^\d\.\d+e[-+]\d+$", fields[0]):
            bits = "".join(field[0] for field in fields[1:])
            if set(bits) - {"0", "1"}:
                rows.append((float(fields[0]), None))
                continue
            values, at = {}, 0
            for name, size in CTRL_FIELDS:
                values[name] = int(bits[at:at + size], 2)
                at += size
            rows.append((float(fields[0]), values))
    return rows


def first_change(rows, name, level):
    for time, values in rows:
        if values is not None and values[name] == level:
            return time
    return None


def run_failures(text, stop):
    """1 for ngspice errors in the log and 1 for a transient that stopped short of stop."""
    failures = 0
    if re.search(r"^Error", text, re.M):
        print("ngspice reported errors")
        failures += 1
    reached = re.findall(r"^reached = (\S+)", text, re.M)
    if not reached or float(reached[-1]) < stop * (1 - 1e-9):
        print(f"the transient did not reach {stop * 1e9:.0f} ns: {reached}")
        failures += 1
    return failures


def check_ctrl(text):
    """Reset state, en, the divider release and CAL of cupvane_ctrl through the ctrl_cosim wrapper."""
    failures = run_failures(text, CTRL_STOP)
    rows = ctrl_rows(text)
    if len(rows) < 3:
        print(f"check_ctrl: {len(rows)} output rows in the log")
        return failures + 1
    for time, values in rows[1:]:
        if values is None:
            print(f"unknown output at {time * 1e9:.3f} ns")
            failures += 1
    in_reset = [values for time, values in rows[1:] if time < CTRL_EN - 1e-9]
    if not in_reset or any(values != CTRL_RESET for values in in_reset):
        print(f"reset state: {in_reset}")
        failures += 1
    for name, level, expected in (("en", 1, CTRL_EN), ("div_rstn", 1, CTRL_SEARCH), ("cal", 1, CTRL_CAL)):
        time = first_change(rows, name, level)
        print(f"{name} rises at {time * 1e9 if time else float('nan'):.3f} ns, expected {expected * 1e9:.3f} ns")
        if time is None or not 0 <= time - expected <= LATENCY_MAX:
            failures += 1
    for time, values in rows[1:]:
        if values is not None and (values["band"] != 8 or values["fbyp"] != 1):
            print(f"band {values['band']} fbyp {values['fbyp']} at {time * 1e9:.3f} ns in soft start")
            failures += 1
    print("check_ctrl: " + ("PASS" if failures == 0 else f"{failures} failures"))
    return 1 if failures else 0


def main(path):
    text = open(path).read()
    failures = run_failures(text, T_STOP)
    failures += check_stimulus()
    failures += check_outputs(text)
    failures += check_latency(text)
    print("check_logic: " + ("PASS" if failures == 0 else f"{failures} failures"))
    return 1 if failures else 0


if __name__ == "__main__":
    if len(sys.argv) == 3 and sys.argv[1] == "--ctrl":
        sys.exit(check_ctrl(open(sys.argv[2]).read()))
    sys.exit(main(sys.argv[1]))
