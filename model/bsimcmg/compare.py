#!/usr/bin/env python3
"""Check that the limited BSIM-CMG build gives the kit build's currents: DC sweeps of every flavour at each corner."""

import re
import subprocess
import sys
import tempfile
from pathlib import Path

KIT = Path("/opt/pdk/asap7/models")
FLAVOURS = ["nmos_rvt", "pmos_rvt", "nmos_lvt", "pmos_lvt", "nmos_slvt", "pmos_slvt"]
CORNERS = [("TT", 25, 0.70), ("SS", 125, 0.665), ("FF", -40, 0.735)]
RELATIVE = 1e-5
FLOOR = 2e-12   # A, the print resolution of sub-nA currents


def sweep(osdi, corner, temp, vdd, folder):
    """Source currents of one device of each flavour over a grid of gate and drain voltages."""
    lines = [f"* limiting check {corner}", f".include {KIT / 'ngspice' / f'7nm_{corner}.pm'}", f".temp {temp}",
             f"Vd d 0 {vdd}", f"Vg g 0 {vdd}"]
    for index, flavour in enumerate(FLAVOURS):
        source = vdd if flavour.startswith("p") else 0.0
        lines.append(f"Vs{index} s{index} 0 {source}")
        lines.append(f"N{index} d g s{index} s{index} {flavour} nfin=2")
    probes = " ".join(f"i(vs{index})" for index in range(len(FLAVOURS)))
    deck = "\n".join(lines) + f"\n.dc Vg 0 {vdd} 0.05 Vd 0 {vdd} 0.175\n.control\nrun\nprint {probes}\n.endc\n.end\n"
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nset width=400\nosdi {osdi}\n")
    (folder / "check.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder, capture_output=True, text=True)
    rows = re.findall(r"^\s*\d+\s+([-+0-9.e]+(?:\s+[-+0-9.e]+){%d})\s*$" % len(FLAVOURS), result.stdout, re.MULTILINE)
    values = [float(v) for row in rows for v in row.split()[1:]]
    if result.returncode != 0 or not values:
        raise RuntimeError(f"{corner}: ngspice failed with {osdi}")
    return values


def main(kit_osdi, limited_osdi):
    worst = 0.0
    for corner, temp, vdd in CORNERS:
        with tempfile.TemporaryDirectory() as a, tempfile.TemporaryDirectory() as b:
            reference = sweep(kit_osdi, corner, temp, vdd, Path(a))
            limited = sweep(limited_osdi, corner, temp, vdd, Path(b))
        if len(reference) != len(limited):
            print(f"{corner}: {len(reference)} against {len(limited)} points")
            return 1
        for x, y in zip(reference, limited):
            worst = max(worst, abs(x - y) / (RELATIVE * abs(x) + FLOOR))
        print(f"{corner}: {len(reference)} currents compared")
    print(f"worst difference {worst:.3g} of the allowance (1e-5 relative plus 2 pA)")
    return 0 if worst <= 1.0 else 1


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:3]))
