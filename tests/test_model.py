"""Tests of diasquare.model on block curves with known parameters.

The transconductor is a - b = G*u + g3*u^3 + o and the squarer dp - dn = K*v^2 + K4*v^4 with
v = (a - b)/2. With the load RL the product expands to
    k  = RL*K*G^2
    k3 = RL*(4*K*G*g3 + K4*G^4/2)
    fx = RL*K*G*(o1 - o2)/2,  fy = RL*K*G*(o1 + o2)/2
The expected numbers below are worked out by hand from the values in the test, not taken from the
model.
"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from diasquare import model  # noqa: E402
from diasquare.ngspice import SimulationError  # noqa: E402

CASES = ROOT / "tests" / "cases"

G, G3 = 0.63, -0.08
K, K4 = 2.0e-3, -9.8e-3
RL = 2000.0
K_EXPECTED = 1.5876              # 2000 * 2e-3 * 0.63^2
K3_EXPECTED = -2.35019018        # 2000 * (4 * 2e-3 * 0.63 * -0.08 + -9.8e-3 * 0.63^4 / 2)
SWEEP = np.linspace(-0.15, 0.15, 31)
WIDE = model.Dynamics(pole_in_hz=1e15, pole_ab_hz=1e15, tap_hz=1e15, step=1.0, pole_out_hz=1e15)


def block_curves(o1=0.0, o2=0.0, squarer_rest=0.0):
    """What the bench reads on the two diagonals: a - b of each cell and dp - dn of each squarer."""
    curves = {}
    for tag, direction in (("d1", 1), ("d2", -1)):
        u1, u2 = 2 * SWEEP * (direction == 1), 2 * SWEEP * (direction == -1)
        ab1 = G * u1 + G3 * u1 ** 3 + o1
        ab2 = G * u2 + G3 * u2 ** 3 + o2
        curves[tag] = (ab1, ab2, [K * (ab / 2) ** 2 + K4 * (ab / 2) ** 4 + squarer_rest for ab in (ab1, ab2)])
    return curves


def fitted(o1=0.0, o2=0.0, c=0.0):
    curves = block_curves(o1, o2)
    cell1 = model.fit_transconductor(2 * SWEEP, curves["d1"][0])
    cell2 = model.fit_transconductor(2 * SWEEP, curves["d2"][1])
    v1 = np.concatenate([curves["d1"][0], curves["d2"][0]]) / 2
    v2 = np.concatenate([curves["d1"][1], curves["d2"][1]]) / 2
    squarer1, _ = model.fit_squarer(v1, np.concatenate([curves["d1"][2][0], curves["d2"][2][0]]))
    squarer2, _ = model.fit_squarer(v2, np.concatenate([curves["d1"][2][1], curves["d2"][2][1]]))
    return model.Model(cell1=cell1, cell2=cell2, squarer1=squarer1, squarer2=squarer2, RL=RL, c=c,
                       weights=(1e-4, 2e-4, 4e-4, 8e-4, 16e-4), dynamics=WIDE, noise_out={"core": 1e-9})


def test_block_fits_recover_known_parameters():
    m = fitted(o1=1.5e-3, o2=-0.5e-3)
    assert m.cell1.G == pytest.approx(G, rel=1e-9)
    assert m.cell1.g3 == pytest.approx(G3, rel=1e-9)
    assert m.cell1.o == pytest.approx(1.5e-3, rel=1e-9)
    assert m.cell2.o == pytest.approx(-0.5e-3, rel=1e-9)
    assert m.squarer1.K == pytest.approx(K, rel=1e-7)
    assert m.squarer2.K4 == pytest.approx(K4, rel=1e-6)


def test_squarer_rest_is_kept_apart_from_k():
    v = SWEEP / 2
    squarer, rest = model.fit_squarer(v, K * v ** 2 + K4 * v ** 4 + 3e-7)
    assert rest == pytest.approx(3e-7, rel=1e-6)
    assert squarer.K == pytest.approx(K, rel=1e-7)


def test_gain_and_cubic_from_block_curves():
    m = fitted()
    assert m.k == pytest.approx(K_EXPECTED, rel=1e-7)
    assert m.k3 == pytest.approx(K3_EXPECTED, rel=1e-6)


def test_expansion_matches_the_composed_model():
    """On the diagonals, (V(t, t) - V(t, -t))/2 = k*t^2 + 2*k3*t^4 + O(t^6)."""
    m = fitted()
    t = np.linspace(1e-3, 0.03, 30)
    half = (m.vout(t, t) - m.vout(t, -t)) / 2
    c2, c4, c6 = np.linalg.lstsq(np.column_stack([t ** 2, t ** 4, t ** 6]), half, rcond=None)[0]
    assert c2 == pytest.approx(K_EXPECTED, rel=1e-6)
    assert c4 / 2 == pytest.approx(K3_EXPECTED, rel=1e-3)


def test_feedthroughs_from_offsets():
    o1, o2 = 2e-3, 0.5e-3
    m = fitted(o1=o1, o2=o2)
    assert m.fx == pytest.approx(RL * K * G * (o1 - o2) / 2, rel=1e-7)
    assert m.fy == pytest.approx(RL * K * G * (o1 + o2) / 2, rel=1e-7)
    assert m.fx == pytest.approx(0.00189, rel=1e-6)
    dx = 1e-5
    assert (m.vout(dx, 0.0) - m.vout(-dx, 0.0)) / (2 * dx) == pytest.approx(m.fx, rel=1e-4)
    assert (m.vout(0.0, dx) - m.vout(0.0, -dx)) / (2 * dx) == pytest.approx(m.fy, rel=1e-4)


def test_offset_and_code():
    m = fitted(c=-2e-3)
    assert m.vout(0.0, 0.0) == pytest.approx(-2e-3, abs=1e-15)
    assert m.vout(0.0, 0.0, code=5) == pytest.approx(-2e-3 + 5e-4, abs=1e-15)
    assert m.vout(0.0, 0.0, code=-3) == pytest.approx(-2e-3 - 3e-4, abs=1e-15)


def test_single_output_pole_sets_the_bandwidth():
    """3 dB down, not 3.01: a single pole at 100 MHz gives 100 MHz * sqrt(10^0.3 - 1)."""
    d = model.Dynamics(pole_in_hz=1e13, pole_ab_hz=1e13, tap_hz=1e13, step=1.0, pole_out_hz=100e6)
    m = model.Model(**{**fitted().__dict__, "dynamics": d})
    assert m.bandwidth_hz() == pytest.approx(99.763e6, rel=1e-4)


def test_tap_step_is_a_shelf():
    d = model.Dynamics(pole_in_hz=1e13, pole_ab_hz=1e13, tap_hz=3e6, step=1.5, pole_out_hz=1e13)
    assert abs(d(1e3)) == pytest.approx(1.0, rel=1e-6)
    assert abs(d(3e9)) == pytest.approx(1.5, rel=1e-5)


def test_shelf_fit_recovers_a_known_shelf():
    """A shelf of 1.4 (2.92 dB) at 8 MHz, sampled from 10 kHz to 10 GHz, fitted up to 150 MHz."""
    f = np.logspace(4, 10, 241)
    rise = 20 * np.log10(np.abs(model.Dynamics(1e15, 1e15, 8e6, 1.4, 1e15)(f)))
    tap, step = model.fit_shelf(f, rise, 150e6)
    assert tap == pytest.approx(8e6, rel=0.02)
    assert step == pytest.approx(1.4, rel=0.005)


def test_shelf_fit_ignores_the_rise_above_the_band():
    """A rise that climbs by another 6 dB from 1 GHz on must not move the shelf fitted to 150 MHz."""
    f = np.logspace(4, 10, 241)
    shelf = 20 * np.log10(np.abs(model.Dynamics(1e15, 1e15, 8e6, 1.4, 1e15)(f)))
    climb = 20 * np.log10(np.abs(1 + 1j * f / 1e9))
    tap, step = model.fit_shelf(f, shelf + climb, 150e6)
    assert tap == pytest.approx(8e6, rel=0.05)
    assert step == pytest.approx(1.4, rel=0.01)


def test_shelf_fit_refuses_a_broken_curve():
    f = np.logspace(4, 10, 241)
    rise = np.zeros_like(f)
    rise[100] = np.nan
    with pytest.raises(ValueError):
        model.fit_shelf(f, rise, 150e6)
    with pytest.raises(ValueError):
        model.fit_shelf(f, np.zeros_like(f), 1.5e4)


def test_input_noise_adds_blocks_in_power():
    m = model.Model(**{**fitted().__dict__, "noise_out": {"a": 3e-9, "b": 4e-9}})
    assert m.input_noise() == pytest.approx(5e-9 / abs(m.response_x(model.NOISE_HZ)), rel=1e-12)
    assert abs(m.response_x(model.NOISE_HZ)) == pytest.approx(m.slope_x(0.15), rel=1e-6)


def test_json_round_trip():
    m = fitted(o1=1e-3, c=1e-4)
    assert model.Model.from_json(m.to_json()) == m


def test_mlt3_levels():
    assert list(model.mlt3([1, 1, 1, 1, 0, 1, 0, 1])) == [1, 0, -1, 0, 0, 1, 1, 0]


def test_record_has_the_known_correlation():
    x, w, rate = model.record(4096, seed=3)
    assert rate == pytest.approx(2e9)
    assert np.dot(x, w) == pytest.approx(0.0, abs=1e-9)
    assert set(np.unique(x)) <= {-0.15, 0.0, 0.15}


def test_an_offset_settles_the_loop_at_minus_the_offset():
    """An ideal multiplier k*x*y + c settles where k*E[x*y] = -c."""
    for c in (3e-4, -1e-4):
        m = model.Model(cell1=model.Transconductor(G, 0.0, 0.0), cell2=model.Transconductor(G, 0.0, 0.0),
                        squarer1=model.Squarer(K, 0.0), squarer2=model.Squarer(K, 0.0), RL=RL, c=c,
                        weights=(0.0,) * 5, dynamics=WIDE, noise_out={})
        x, w, rate = model.record(1 << 12, seed=1)
        assert model.correlator_bias(m, x, w, rate) == pytest.approx(-c, rel=1e-6)


def test_trimmed_sample_keeps_its_offset_and_feedthroughs():
    base = fitted()
    m = model.trimmed(base, offset=4e-5, e1=0.5e-3, e2=2e-3)
    assert m.vout(0.0, 0.0) == pytest.approx(4e-5, rel=1e-9)
    assert m.fx == pytest.approx(RL * K * G * (0.5e-3 - 2e-3) / 2, rel=1e-7)


def test_read_curve_gives_the_known_gain():
    curve = model.read_curve((CASES / "model_curve.log").read_text(), "d1_ab1", 13)
    cell = model.fit_transconductor(np.linspace(-0.3, 0.3, 13), curve)
    assert cell.G == pytest.approx(0.6, rel=1e-4)
    assert cell.o == pytest.approx(1e-3, rel=1e-3)


@pytest.mark.parametrize("case", ["model_curve_missing.log", "model_curve_garbled.log"])
def test_read_curve_refuses_a_broken_log(case):
    with pytest.raises(SimulationError):
        model.read_curve((CASES / case).read_text(), "d1_ab1", 13)


def test_read_curve_refuses_an_empty_log():
    with pytest.raises(SimulationError):
        model.read_curve("", "d1_ab1", 13)


def test_fits_refuse_a_non_finite_point():
    ab = G * SWEEP
    ab[4] = float("nan")
    with pytest.raises(ValueError):
        model.fit_transconductor(SWEEP, ab)


def report(*args):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "model_report.py"), *args],
                          capture_output=True, text=True, cwd=ROOT)


def test_report_needs_a_trim_folder():
    done = report()
    assert done.returncode != 0
    assert "TRIM=" in done.stderr


def test_report_stops_on_a_folder_without_trim_results(tmp_path):
    done = report(str(tmp_path))
    assert done.returncode != 0
    assert "trim_result.json" in done.stderr and str(tmp_path) in done.stderr


def test_report_stops_on_a_sample_without_its_log(tmp_path):
    sample = tmp_path / "spec" / "trim" / "tt_sample_1"
    sample.mkdir(parents=True)
    (sample / "trim_result.json").write_text('{"corner": "tt", "seed": "1", "offset_after_mv": 0.04, "fs_mv": 34.1}')
    done = report(str(tmp_path))
    assert done.returncode != 0
    assert "command.log" in done.stderr
