#!/usr/bin/env python3
"""Phase noise at CLK_OUT by source, from the noise budget that a noise run saved.

usage: python3 model/noise_plot.py RUN/noise_budget.json [more runs] --name "run name" --out doc/phase_noise.png
"""

import argparse
import json
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

LABELS = {"ring": "ring (ISF)", "regulator": "VREG through K_VREG", "detector": "detector",
          "quantization": "shaped quantization", "fi_dither": "FI sigma-delta", "reference": "reference (assumed)",
          "dividers": "dividers, pulsegen (assumed)", "buffer": "buffer (assumed)"}


def read(path):
    try:
        data = json.loads(Path(path).read_text())
        result = data["result"]
        frequency = np.asarray(result["frequency"], dtype=float)
        sources = {name: np.asarray(values, dtype=float) for name, values in result["sources"].items()}
        total = np.asarray(result["total"], dtype=float)
    except (OSError, KeyError, ValueError, TypeError) as error:
        raise SystemExit(f"{path}: unreadable noise budget ({error})")
    if frequency.size < 10 or any(values.shape != frequency.shape for values in [total, *sources.values()]):
        raise SystemExit(f"{path}: spectra do not match the frequency grid")
    return data["measured"].get("corner", Path(path).parent.name), frequency, sources, total, result, data.get("time_domain")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("runs", nargs="+")
    parser.add_argument("--name", required=True, help="the run the figures come from, for the title")
    parser.add_argument("--out", default="doc/phase_noise.png")
    args = parser.parse_args()
    figure, axes = plt.subplots(1, len(args.runs), figsize=(4.2 * len(args.runs), 3.6), sharey=True, squeeze=False)
    for axis, path in zip(axes[0], args.runs):
        corner, frequency, sources, total, result, runs = read(path)
        shown = (frequency >= 10e3) & (frequency <= 100e6)
        for name, values in sources.items():
            axis.semilogx(frequency[shown], 10 * np.log10(values[shown]), lw=1,
                          label=f"{LABELS.get(name, name)} {result['shares_ps'][name]:.2f} ps")
        axis.semilogx(frequency[shown], 10 * np.log10(total[shown]), "k", lw=2,
                      label=f"total {result['jitter_rms_ps']:.2f} ps")
        axis.axvline(40e6, color="grey", lw=0.5)
        if runs:
            title = (f"{corner}, time domain {runs['nominal']['jitter_rms_ps']:.2f} ps, "
                     f"shaping {runs['shaping_gain_db']:.1f} dB")
        else:
            title = f"{corner}, shaping {result['shaping_gain_db']:.1f} dB"
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("offset from 5.0 GHz (Hz)")
        axis.set_ylim(-180, -80)
        axis.grid(True, which="both", lw=0.3)
        axis.legend(fontsize=5.5, loc="lower left")
    axes[0][0].set_ylabel("L(f) at CLK_OUT (dBc/Hz)")
    figure.suptitle(f"Phase noise by source, model estimate ({args.name})", fontsize=9)
    figure.tight_layout()
    figure.savefig(args.out, dpi=72)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
