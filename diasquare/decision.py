"""Decision noise of the self-calibration comparator, estimated from .noise densities.

One decision integrates Vout for T after the auto-zero releases and compares the result with the
correction that the auto-zero stored. Referred to the comparator's input, with unit-DC-gain kernels:

    sigma^2 = int S_macro^2 |B_T|^2 df                     the macro's output noise, averaged over T
            + int S_cmp^2 (|B_T|^2 + |E_s|^2) df            the comparator's own noise, in the decision
                                                             and in the stored correction
            + 2 kT / (C_s A_q^2) + copier^2                 the storage's kT/C and the copiers' sample

    |B_T|^2 = sinc^2(f T)               boxcar over the integration window
    |E_s|^2 = 1 / (1 + (2 pi f tau_s)^2)  the storage's slow reset (tau_s = R_s C_s)

Every integral starts at f_min, the inverse of the calibration's length: slower noise is the same in
the correction and in every decision of one calibration, so it cancels. Treating the correction and
the decision as independent above f_min overstates the comparator's part.
"""

import math
from pathlib import Path

BOLTZMANN = 1.380649e-23


class SpectrumError(ValueError):
    """A density file that cannot be read."""


def read_density(path):
    """(frequencies, densities) from a two-column wrdata file of a .noise run (Hz, V/rtHz); * starts a comment."""
    path = Path(path)
    if not path.is_file():
        raise SpectrumError(f"{path}: no such density file")
    freqs, dens = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        try:
            f, d = float(words[0]), float(words[1])
        except (ValueError, IndexError):
            raise SpectrumError(f"{path}:{number}: not a frequency and a density: {line!r}")
        if not (math.isfinite(f) and math.isfinite(d)) or f <= 0 or d < 0:
            raise SpectrumError(f"{path}:{number}: {line!r} is not a density")
        if freqs and f <= freqs[-1]:
            raise SpectrumError(f"{path}:{number}: frequencies do not rise")
        freqs.append(f)
        dens.append(d)
    if len(freqs) < 10:
        raise SpectrumError(f"{path}: {len(freqs)} points, too few for a spectrum")
    return freqs, dens


def boxcar(f, window):
    """|B_T(f)|^2 of a unit-gain average over window seconds."""
    x = math.pi * f * window
    return 1.0 if x == 0 else (math.sin(x) / x) ** 2


def exponential(f, tau):
    """|E(f)|^2 of a unit-gain exponential average with time constant tau."""
    return 1.0 / (1.0 + (2 * math.pi * f * tau) ** 2)


def _interpolate(freqs, dens, f):
    """Density at f, log-log between points; zero above the last point, the first value below."""
    if f <= freqs[0]:
        return dens[0]
    if f >= freqs[-1]:
        return 0.0
    hi = next(k for k, x in enumerate(freqs) if x >= f)
    f0, f1, d0, d1 = freqs[hi - 1], freqs[hi], dens[hi - 1], dens[hi]
    if d0 <= 0 or d1 <= 0:
        return d0 + (d1 - d0) * (f - f0) / (f1 - f0)
    return math.exp(math.log(d0) + (math.log(d1) - math.log(d0)) * math.log(f / f0) / math.log(f1 / f0))


def integrate(spectrum, response, f_min, f_max=1e9, points=4000):
    """int_{f_min}^{f_max} S(f)^2 response(f) df on a log grid (trapezoids), S from (freqs, dens)."""
    freqs, dens = spectrum
    grid = [f_min * (f_max / f_min) ** (k / (points - 1)) for k in range(points)]
    values = [_interpolate(freqs, dens, f) ** 2 * response(f) for f in grid]
    return sum((grid[k + 1] - grid[k]) * (values[k] + values[k + 1]) / 2 for k in range(points - 1))


def decision_sigma(macro, comparator, window, tau_s, c_storage, gain_q, temp_c, copier, f_min):
    """Each part of one decision's noise sigma (V, input-referred) and their root sum of squares."""
    parts = {
        "macro": math.sqrt(integrate(macro, lambda f: boxcar(f, window), f_min)),
        "comparator": math.sqrt(integrate(comparator, lambda f: boxcar(f, window) + exponential(f, tau_s), f_min)),
        "storage": math.sqrt(2 * BOLTZMANN * (temp_c + 273.15) / c_storage) / gain_q,
        "copier": copier,
    }
    parts["total"] = math.sqrt(sum(v * v for v in parts.values()))
    return parts
