import math

import pytest

from diasquare import decision

FLAT = "tests/cases/density_flat.txt"


def test_white_noise_through_a_boxcar_is_s_over_root_2t():
    spectrum = decision.read_density(FLAT)
    window = 1e-6
    sigma = math.sqrt(decision.integrate(spectrum, lambda f: decision.boxcar(f, window), 1.0, 1e10, 40000))
    assert sigma == pytest.approx(10e-9 / math.sqrt(2 * window), rel=0.01)


def test_a_longer_window_averages_more():
    spectrum = decision.read_density(FLAT)
    short, long = (math.sqrt(decision.integrate(spectrum, lambda f: decision.boxcar(f, t), 1.0, 1e10, 40000))
                   for t in (1e-6, 4e-6))
    assert short / long == pytest.approx(2.0, rel=0.02)


def test_white_noise_through_an_exponential_is_s_over_root_4tau():
    spectrum = decision.read_density(FLAT)
    sigma = math.sqrt(decision.integrate(spectrum, lambda f: decision.exponential(f, 1e-6), 1.0, 1e10, 40000))
    assert sigma == pytest.approx(10e-9 / math.sqrt(4e-6), rel=0.01)


def test_decision_sigma_adds_the_parts_in_squares():
    spectrum = decision.read_density(FLAT)
    parts = decision.decision_sigma(spectrum, spectrum, 1e-6, 1e-6, 2e-12, 10.0, 27.0, 1e-6, 1.0)
    assert parts["storage"] == pytest.approx(math.sqrt(2 * 1.380649e-23 * 300.15 / 2e-12) / 10, rel=1e-9)
    assert parts["total"] ** 2 == pytest.approx(sum(parts[k] ** 2 for k in ("macro", "comparator", "storage", "copier")))
    assert parts["comparator"] > parts["macro"]


def test_a_garbled_density_file_fails():
    with pytest.raises(decision.SpectrumError, match="not a frequency"):
        decision.read_density("tests/cases/density_garbled.txt")


def test_a_missing_density_file_fails(tmp_path):
    with pytest.raises(decision.SpectrumError, match="no such"):
        decision.read_density(tmp_path / "none.txt")
