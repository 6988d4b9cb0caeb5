"""Tests of diasquare.fit on synthetic grids with a known gain, offset and cubic error.

The synthetic multiplier of tests/cases/make_cases.py is
    Vout = K*x*y + C + A*(x^3 + y^3),   K = 4 /V, C = 3 mV, A = 0.25 /V^2.
The cubic term is orthogonal to x*y and to 1 over the symmetric grid, so the fit
must return K and C exactly and the cubic term as its residual:
    FS      = K*0.15^2 + 2*A*0.15^3
    nonlin  = 2*A*0.15^3 / FS * 100                    (at x = y = +-150 mV)
    offdiag = A*(0.15^3 + 0.1125^3) / FS * 100         (at |x| = 150, |y| = 112.5 mV)
"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from diasquare import fit  # noqa: E402
from diasquare.ngspice import SimulationError  # noqa: E402

CASES = ROOT / "tests" / "cases"

# The grid written out here, not taken from fit.GRID_MV, so a wrong grid shows.
XS_MV = [-150.0, -112.5, -75.0, -37.5, 0.0, 37.5, 75.0, 112.5, 150.0]
XS = [mv * 1e-3 for mv in XS_MV]
K, C, A = 4.0, 3.0e-3, 0.25
FS = K * 0.15 ** 2 + 2 * A * 0.15 ** 3
NONLIN_PCT = 2 * A * 0.15 ** 3 / FS * 100
OFFDIAG_PCT = A * (0.15 ** 3 + 0.1125 ** 3) / FS * 100


def synthetic(k=K, c=C, a=A, xs=XS, ys=XS):
    return [[k * x * y + c + a * (x ** 3 + y ** 3) for y in ys] for x in xs]


def test_fit_recovers_gain_sign_and_size():
    r = fit.fit(XS, XS, synthetic())
    assert r.k == pytest.approx(K, rel=1e-9)
    assert r.c == pytest.approx(C, rel=1e-9)
    assert r.fs == pytest.approx(FS, rel=1e-12)


def test_fit_recovers_a_negative_offset():
    r = fit.fit(XS, XS, synthetic(k=2.5, c=-7.0e-3, a=0.0))
    assert r.k == pytest.approx(2.5, rel=1e-9)
    assert r.c == pytest.approx(-7.0e-3, rel=1e-9)
    assert r.nonlin_pct == pytest.approx(0.0, abs=1e-9)


def test_fit_nonlinearity_of_known_cubic():
    r = fit.fit(XS, XS, synthetic())
    assert r.nonlin_pct == pytest.approx(NONLIN_PCT, rel=1e-9)
    assert r.offdiag_pct == pytest.approx(OFFDIAG_PCT, rel=1e-9)
    assert abs(r.offdiag_residual) == pytest.approx(A * (0.15 ** 3 + 0.1125 ** 3), rel=1e-9)
    assert abs(r.worst_residual) == pytest.approx(2 * A * 0.15 ** 3, rel=1e-9)


def test_fit_finds_the_worst_point():
    v = np.array(synthetic(a=0.0))
    v[2, 7] += 2.0e-3          # a lone error at x = -75 mV, y = +112.5 mV
    r = fit.fit(XS, XS, v)
    assert (r.worst_x, r.worst_y) == (pytest.approx(-0.075), pytest.approx(0.1125))
    assert r.worst_residual > 0
    assert r.offdiag_residual == pytest.approx(r.worst_residual)


def test_grid_is_nine_steps_of_37p5_mv():
    assert fit.GRID_MV == XS_MV


def test_read_grid_file_gives_known_gain():
    # A grid read at twice its step would give k = K/4 here.
    xs, ys, v = fit.read_grid(CASES / "grid_cubic.txt")
    r = fit.fit(xs, ys, v)
    assert r.k == pytest.approx(K, rel=1e-9)
    assert r.c == pytest.approx(C, rel=1e-9)
    assert r.nonlin_pct == pytest.approx(NONLIN_PCT, rel=1e-9)
    assert xs == pytest.approx(XS, abs=1e-12) and ys == pytest.approx(XS, abs=1e-12)


def test_read_grid_from_log_takes_the_last_value():
    r = fit.fit(*fit.read_grid(CASES / "grid_cubic.log"))
    assert r.k == pytest.approx(K, rel=1e-9)
    assert r.fs == pytest.approx(FS, rel=1e-9)


@pytest.mark.parametrize("name", ["grid_missing_point.txt", "grid_garbled.txt",
                                  "grid_nan.txt", "grid_error.log", "no_such_grid.txt"])
def test_read_grid_raises_on_a_bad_file(name):
    with pytest.raises(SimulationError):
        fit.read_grid(CASES / name)


def test_read_grid_raises_on_an_empty_file(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(SimulationError):
        fit.read_grid(empty)


def test_fit_rejects_a_wrong_shape():
    with pytest.raises(ValueError):
        fit.fit(XS, XS, [row[:8] for row in synthetic()])
    with pytest.raises(ValueError):
        fit.fit(XS, XS, synthetic()[:8])


def test_fit_rejects_a_non_finite_value():
    v = synthetic()
    v[3][3] = math.nan
    with pytest.raises(ValueError):
        fit.fit(XS, XS, v)
    v[3][3] = math.inf
    with pytest.raises(ValueError):
        fit.fit(XS, XS, v)


def test_fit_rejects_a_grid_without_zero_or_full_scale():
    no_zero = [x + 0.01 for x in XS]
    with pytest.raises(ValueError):
        fit.fit(no_zero, XS, synthetic(xs=no_zero))
    short = [x * 0.9 for x in XS]
    with pytest.raises(ValueError):
        fit.fit(short, short, synthetic(xs=short, ys=short))


def test_fit_rejects_a_full_scale_not_above_zero():
    with pytest.raises(ValueError):
        fit.fit(XS, XS, synthetic(k=-K, a=0.0))
    with pytest.raises(ValueError):
        fit.fit(XS, XS, synthetic(k=0.0, a=0.0))


def worst_cases():
    """The tables of tests/cases/worst_seeds.txt: (case, {seed: figure}, worst seed)."""
    tables, marked = {}, {}
    for line in (CASES / "worst_seeds.txt").read_text().splitlines():
        if line.startswith("#") or not line.strip():
            continue
        fields = line.split()
        case, seed, figure = fields[0], int(fields[1]), float(fields[2])
        tables.setdefault(case, {})[seed] = figure
        if fields[3:] == ["*"]:
            marked[case] = seed
    assert tables and set(marked) == set(tables)
    return [(case, tables[case], marked[case]) for case in tables]


@pytest.mark.parametrize("case,table,seed", worst_cases(), ids=[c[0] for c in worst_cases()])
def test_worst_picks_the_true_worst_seed(case, table, seed):
    assert fit.worst(table) == (seed, table[seed])
    backwards = dict(reversed(list(table.items())))
    assert fit.worst(backwards) == (seed, table[seed])


def test_worst_rejects_empty_and_non_finite():
    with pytest.raises(ValueError):
        fit.worst({})
    with pytest.raises(ValueError):
        fit.worst({1: 1e-3, 2: math.nan})
