"""The grid fit of the multiplier's DC transfer, and the worst-seed pick.

Model over the grid points (x_i, y_j), with p = x*y:

    Vout = k*p + c

Least squares minimises S = sum (v - k*p - c)^2; dS/dk = dS/dc = 0 gives the
normal equations

    k*sum(p^2) + c*sum(p) = sum(p*v)
    k*sum(p)   + c*N      = sum(v)

    D = N*sum(p^2) - sum(p)^2
    k = (N*sum(p*v) - sum(p)*sum(v)) / D
    c = (sum(p^2)*sum(v) - sum(p)*sum(p*v)) / D

(on the symmetric grid sum(p) = 0, so k = sum(p*v)/sum(p^2) and c = mean(v)).

    FS        = Vout(+150 mV, +150 mV) - Vout(0, 0)
    r         = v - (k*p + c)
    nonlin    = max |r| / FS * 100                 (% FS)
    offdiag   = max |r| over |x| != |y|, / FS * 100 (% FS)
"""

import math
from dataclasses import dataclass

import numpy as np

from . import ngspice

# The 9 x 9 DC grid of each differential input, mV: -150 to +150 in 37.5 mV steps.
GRID_MV = [-150.0, -112.5, -75.0, -37.5, 0.0, 37.5, 75.0, 112.5, 150.0]
FULL_SCALE_V = 0.150
_TOL_V = 1e-9  # a grid value matches a wanted one within 1 nV


@dataclass(frozen=True)
class FitResult:
    k: float                 # gain, 1/V (Vout = k*x*y + c)
    c: float                 # fitted output at x*y = 0, V
    fs: float                # Vout(+150 mV, +150 mV) - Vout(0, 0), V
    nonlin_pct: float        # worst |residual| / FS * 100
    offdiag_pct: float       # worst |residual| over |x| != |y|, / FS * 100
    worst_x: float           # x of the worst residual, V
    worst_y: float           # y of the worst residual, V
    worst_residual: float    # signed residual there, V
    offdiag_residual: float  # signed worst residual over |x| != |y|, V


def _index(values, wanted, axis):
    hits = [i for i, v in enumerate(values) if abs(v - wanted) <= _TOL_V]
    if not hits:
        raise ValueError(f"grid {axis} lacks {wanted * 1e3:g} mV")
    return hits[0]


def fit(xs, ys, vout):
    """Fit Vout = k*x*y + c; xs, ys in volts, vout[i][j] at x = xs[i], y = ys[j].

    Raises ValueError on a wrong shape, a non-finite value, a grid without
    both (0, 0) and (+150, +150) mV, or FS <= 0.
    """
    xs = np.asarray(xs, dtype=float)
    ys = np.asarray(ys, dtype=float)
    v = np.asarray(vout, dtype=float)
    if xs.ndim != 1 or ys.ndim != 1 or v.shape != (xs.size, ys.size):
        raise ValueError(f"vout shape {v.shape} does not match "
                         f"{xs.size} x values by {ys.size} y values")
    if not (np.all(np.isfinite(xs)) and np.all(np.isfinite(ys))
            and np.all(np.isfinite(v))):
        raise ValueError("grid holds a non-finite value")
    i0, j0 = _index(xs, 0.0, "x"), _index(ys, 0.0, "y")
    i1, j1 = _index(xs, FULL_SCALE_V, "x"), _index(ys, FULL_SCALE_V, "y")
    fs = v[i1, j1] - v[i0, j0]
    if not fs > 0:
        raise ValueError(f"full scale {fs:g} V is not positive")

    x, y = np.meshgrid(xs, ys, indexing="ij")
    p = x * y
    n = p.size
    sp, spp, sv, spv = p.sum(), (p * p).sum(), v.sum(), (p * v).sum()
    det = n * spp - sp * sp
    if det <= 0:
        raise ValueError("grid has no spread in x*y")
    k = (n * spv - sp * sv) / det
    c = (spp * sv - sp * spv) / det

    r = v - (k * p + c)
    iw, jw = np.unravel_index(np.argmax(np.abs(r)), r.shape)
    off = ~np.isclose(np.abs(x), np.abs(y), rtol=0.0, atol=_TOL_V)
    if off.any():
        r_off = np.where(off, r, 0.0)
        io, jo = np.unravel_index(np.argmax(np.abs(r_off)), r.shape)
        offdiag_residual = float(r[io, jo])
    else:
        offdiag_residual = 0.0
    return FitResult(k=float(k), c=float(c), fs=float(fs),
                     nonlin_pct=float(abs(r[iw, jw]) / fs * 100),
                     offdiag_pct=abs(offdiag_residual) / float(fs) * 100,
                     worst_x=float(xs[iw]), worst_y=float(ys[jw]),
                     worst_residual=float(r[iw, jw]),
                     offdiag_residual=offdiag_residual)


def grid_names():
    """The 81 value names of a grid file: vout_<i>_<j>, i and j = 0..8."""
    n = len(GRID_MV)
    return [f"vout_{i}_{j}" for i in range(n) for j in range(n)]


def read_grid(path):
    """Read a grid file or log (lines ``vout_<i>_<j> = value``).

    Returns (xs, ys, vout) in volts, ready for fit(*read_grid(path)); i and j
    index GRID_MV. A missing or garbled file, or a missing point, raises
    ngspice.SimulationError.
    """
    found = ngspice.read_log(path, grid_names())
    n = len(GRID_MV)
    vout = [[found[f"vout_{i}_{j}"] for j in range(n)] for i in range(n)]
    volts = [mv * 1e-3 for mv in GRID_MV]
    return volts, list(volts), vout


def worst(results):
    """Return (seed, figure) with the largest |figure|; ties go to the lowest seed.

    results maps seed -> figure. Raises ValueError when it is empty or a
    figure is not finite.
    """
    if not results:
        raise ValueError("no results to pick the worst from")
    best = None
    for seed in sorted(results):
        figure = float(results[seed])
        if not math.isfinite(figure):
            raise ValueError(f"seed {seed}: figure {figure} is not finite")
        if best is None or abs(figure) > abs(best[1]):
            best = (seed, figure)
    return best
