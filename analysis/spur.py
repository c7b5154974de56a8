"""Reference spur at the output from the rising-edge times of the output clock."""

from dataclasses import dataclass, field

import numpy as np

FLOOR_DBC = -150.0


@dataclass
class Spur:
    dbc: float                  # worst sideband over the harmonics asked for
    harmonic: int               # harmonic that gave it
    per_harmonic: dict = field(default_factory=dict)
    amplitude: dict = field(default_factory=dict)     # time error amplitude per harmonic (s)
    periods: int = 0            # reference periods in the window
    f_out: float = 0.0
    too_short: bool = False


def reference_spur(edges, f_ref, harmonics=(1,), start=None, stop=None, floor_dbc=FLOOR_DBC):
    """Sideband level in dBc at each harmonic of f_ref, narrowband FM.

    The time error of the edges against a straight line is resolved into its
    component at h*f_ref over a whole number of reference periods. A time error
    amplitude A gives phi = 2*pi*f_out*A and each sideband sits at 20*log10(phi/2).
    Levels are clipped at floor_dbc. A window shorter than two reference periods
    returns floor_dbc with too_short set, so the caller must check the flag.
    """
    edges = np.asarray(edges, dtype=float)
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    harmonics = tuple(int(h) for h in harmonics)
    if not harmonics or min(harmonics) < 1:
        raise ValueError("harmonics must be positive integers")

    ref_period = 1.0 / f_ref
    if edges.size >= 3:
        out_period = float(np.median(np.diff(edges)))
        covered = edges[-1] - edges[0] + out_period
        periods = int(np.floor((covered + out_period / 4) / ref_period))
    else:
        periods = 0
    if periods < 2:
        floor = {h: floor_dbc for h in harmonics}
        return Spur(dbc=floor_dbc, harmonic=harmonics[0], per_harmonic=floor,
                    amplitude={h: 0.0 for h in harmonics}, periods=periods, too_short=True)

    # Whole reference periods only
    edges = edges[edges - edges[0] < periods * ref_period - out_period / 2]

    # Line and sinusoids fitted together, because a line fitted alone takes part of
    # the spur into its slope when the window is only a few periods long
    count = np.arange(edges.size)
    columns = [np.ones(edges.size), count]
    for h in harmonics:
        angle = 2 * np.pi * h * f_ref * (edges - edges[0])
        columns += [np.cos(angle), np.sin(angle)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), edges, rcond=None)
    f_out = 1.0 / coefficients[1]

    per_harmonic = {}
    amplitude = {}
    for position, h in enumerate(harmonics):
        cosine, sine = coefficients[2 + 2 * position:4 + 2 * position]
        amplitude[h] = float(np.hypot(cosine, sine))
        phi = 2 * np.pi * f_out * amplitude[h]
        level = 20 * np.log10(phi / 2) if phi > 0 else -np.inf
        per_harmonic[h] = float(max(level, floor_dbc))

    harmonic = max(per_harmonic, key=per_harmonic.get)
    return Spur(dbc=per_harmonic[harmonic], harmonic=harmonic, per_harmonic=per_harmonic,
                amplitude=amplitude, periods=periods, f_out=f_out)
