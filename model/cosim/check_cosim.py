#!/usr/bin/env python3
"""Compare the check_logic.sp log with an independent copy of the filter."""
import re
import sys

# deck settings
COSIM_DELAY = 1e-12
DAC_HALF_RISE = 10e-12
PRESET = 2148
GEARS = {1: (6, 3, 27), 0: (5, 4, 3)}      # gear input: high, low, ki
NS_CODE = 0b1100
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


def main(path):
    text = open(path).read()
    failures = 0
    if re.search(r"^Error", text, re.M):
        print("ngspice reported errors")
        failures += 1
    reached = re.findall(r"^reached = (\S+)", text, re.M)
    if not reached or float(reached[-1]) < T_STOP * (1 - 1e-9):
        print(f"the transient did not reach {T_STOP * 1e9:.0f} ns: {reached}")
        failures += 1
    failures += check_stimulus()
    failures += check_outputs(text)
    failures += check_latency(text)
    print("check_logic: " + ("PASS" if failures == 0 else f"{failures} failures"))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
