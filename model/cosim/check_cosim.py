#!/usr/bin/env python3
"""Compare the check_logic.sp log with an independent copy of the filter."""
import math
import re
import sys

# deck settings
COSIM_DELAY = 1e-12
DAC_HALF_RISE = 10e-12
PRESET = 2148
FAST4, SLOW4, KI4, NS_CODE = 7, 0, 16, 0b1100
T_CLK0, T_REF = 1.01e-9, 4e-9
T_RESET = 20.01e-9

LATENCY_MAX = 20e-12


def decision(time):
    """Level of vdec at a time (pulse 3 ns delay, 8 ns high, 12 ns period)."""
    return 1 if (time - 3.01e-9) % 12e-9 < 8e-9 else 0


def filter_codes(edges):
    """Replica of pi_filter at 4x with the deck's decision pattern."""
    acc, frac = PRESET << 6, 0
    codes = []
    for index in range(edges):
        time = T_CLK0 + index * T_REF
        if time < T_RESET:
            continue
        dec = decision(time)
        acc = min(acc + KI4, (1 << 18) - 1) if dec else max(acc - KI4, 0)
        total = frac + (acc & 63)
        frac = total & 63
        fi = min((acc >> 6) + (total >> 6), 4095)
        codes.append((time, fi, FAST4 if dec else SLOW4, NS_CODE * (1 - dec), NS_CODE * dec))
    return codes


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
    failures = 0
    checked = 0
    for time, *expected in filter_codes(50):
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
    failures += check_outputs(text)
    failures += check_latency(text)
    print("check_logic: " + ("PASS" if failures == 0 else f"{failures} failures"))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
