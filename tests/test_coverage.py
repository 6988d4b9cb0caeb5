"""Trim coverage on populations with a known answer."""
import pytest

from diasquare.coverage import trim_coverage


def test_three_sigma_range_leaves_a_known_share():
    offsets = [-1.0, 1.0] * 50  # mean 0, sigma 1.005
    got = trim_coverage(offsets, [3.0] * 100)
    assert got["ratio"] == pytest.approx(3.0 / 1.00504, rel=1e-4)
    assert got["outside"] == pytest.approx(2 * 0.001353, rel=0.05)


def test_a_shifted_mean_counts_the_near_side_either_way():
    up = trim_coverage([0.5 + d for d in (-1.0, 1.0) * 50], [3.0] * 100)
    down = trim_coverage([-0.5 + d for d in (-1.0, 1.0) * 50], [3.0] * 100)
    assert up["outside"] == pytest.approx(down["outside"])
    assert up["outside"] > 2 * 0.001353
    assert up["mean"] == pytest.approx(0.5) and down["mean"] == pytest.approx(-0.5)


def test_a_doubled_range_shrinks_the_share():
    offsets = [-1.0, 1.0] * 50
    assert trim_coverage(offsets, [6.0] * 100)["outside"] < 1e-6


@pytest.mark.parametrize("offsets, ranges", [([], []), ([1.0], [3.0]), ([1.0, 2.0], [3.0]),
                                             ([1.0, float("nan")], [3.0, 3.0]), ([1.0, 2.0], [3.0, 0.0])])
def test_missing_or_garbled_input_fails(offsets, ranges):
    with pytest.raises(ValueError):
        trim_coverage(offsets, ranges)
