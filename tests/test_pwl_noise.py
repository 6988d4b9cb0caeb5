"""Tests of diasquare.pwl_noise: records of known density and known means, and records that must be refused."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from diasquare import pwl_noise  # noqa: E402

DENSITY = 35e-9
STEP = 4e-9


def test_white_record_has_its_density_in_band_and_after_averaging():
    times, values = pwl_noise.white_record(DENSITY, STEP, 400e-6, [2, 1])
    assert times[0] == 0 and values[0] == 0
    grid, level = pwl_noise.uniform(times, values, STEP / 4)
    assert pwl_noise.band_density(grid, level, 50e3, 5e6, 20e-6) == pytest.approx(DENSITY, rel=0.06)
    window = 1e-6
    assert pwl_noise.window_rms(times, values, window) == pytest.approx(DENSITY / math.sqrt(2 * window), rel=0.12)


def test_white_record_follows_its_seed():
    first = pwl_noise.white_record(DENSITY, STEP, 1e-6, [1, 7])[1]
    assert np.array_equal(first, pwl_noise.white_record(DENSITY, STEP, 1e-6, [1, 7])[1])
    assert not np.array_equal(first, pwl_noise.white_record(DENSITY, STEP, 1e-6, [1, 8])[1])


def test_band_density_of_a_sine_gives_its_power():
    # 1 mV at 1 MHz, a whole number of cycles a segment: its power over the band is 0.5 mV^2
    step, segment = 10e-9, 20e-6
    times = step * np.arange(int(200e-6 / step))
    values = 1e-3 * np.sin(2 * math.pi * 1e6 * times)
    low, high = 0.5e6, 1.5e6
    bins = np.count_nonzero((np.fft.rfftfreq(int(segment / step), step) >= low)
                            & (np.fft.rfftfreq(int(segment / step), step) <= high))
    density = pwl_noise.band_density(times, values, low, high, segment)
    assert density ** 2 * bins / segment == pytest.approx(0.5e-6, rel=0.01)


def test_window_rms_of_known_means():
    # a ramp from 0 to 2 over each 1 us window has mean 1; a step of +1/-1 windows has rms 1
    times = np.array([0, 1, 1.001, 2, 2.001, 3, 3.001, 4, 4.001, 5, 5.001, 6, 6.001, 7, 7.001, 8, 8.001, 9]) * 1e-6
    values = np.tile([0.0, 2.0], 9)
    assert pwl_noise.window_rms(times, values, 1e-6) == pytest.approx(1.0, rel=2e-3)
    times = np.linspace(0, 9e-6, 9001)
    values = np.where(np.floor(times / 1e-6) % 2 == 0, 1.0, -1.0)
    assert pwl_noise.window_rms(times, values, 1e-6) == pytest.approx(1.0, rel=2e-3)


def test_pwl_text_pairs():
    text = pwl_noise.pwl_text([0, 1e-9, 2e-9], [0, 1e-6, -1e-6], per_line=2)
    assert text.splitlines() == ["+ 0.000000e+00 0.000000e+00 1.000000e-09 1.000000e-06", "+ 2.000000e-09 -1.000000e-06"]


@pytest.mark.parametrize("times, values", [
    ([0, 2e-9, 1e-9, 3e-9], [0, 1, 2, 3]),          # time goes back
    ([0, 1e-9, 1e-9, 3e-9], [0, 1, 2, 3]),          # time stands
    ([0, 1e-9, 2e-9, 3e-9], [0, 1, float("nan"), 3]),
    ([0, 1e-9, 2e-9], [0, 1]),                      # columns of unequal length
    ([0], [0]),
])
def test_garbled_records_are_refused(times, values):
    with pytest.raises(ValueError):
        pwl_noise.pwl_text(times, values)
    with pytest.raises(ValueError):
        pwl_noise.window_rms(times, values, 1e-9)


def test_short_or_uneven_records_are_refused():
    times, values = pwl_noise.white_record(DENSITY, STEP, 10e-6, [3])
    with pytest.raises(ValueError):
        pwl_noise.band_density(times, values, 50e3, 5e6, 20e-6)       # under four segments
    with pytest.raises(ValueError):
        pwl_noise.window_rms(times, values, 2e-6)                     # under eight windows
    uneven = np.sort(np.concatenate([times, times[:-1] + STEP / 3]))
    with pytest.raises(ValueError):
        pwl_noise.band_density(uneven, np.interp(uneven, times, values), 50e3, 5e6, 1e-6)
    with pytest.raises(ValueError):
        pwl_noise.white_record(-DENSITY, STEP, 10e-6, [3])
