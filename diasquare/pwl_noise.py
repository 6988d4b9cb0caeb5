"""Seeded white noise as a piecewise-linear source, and its density read back from a waveform.

A record holds Gaussian samples of sigma = density / sqrt(2*Ts) every Ts, joined by straight lines,
so that its one-sided density is `density` near DC. The straight lines weigh its power by
sinc(f*Ts)^4, 1.6 % down at 0.05/Ts. Averaged over a window T, such noise has an rms of
density / sqrt(2*T).
"""

import math

import numpy as np


def white_record(density, sample_time, length, seed):
    """Times and values of a record that starts at 0 at t = 0; seed is an int or a sequence of ints."""
    if not (density > 0 and sample_time > 0 and length >= 2 * sample_time):
        raise ValueError(f"no record of density {density}, sample time {sample_time} and length {length}")
    count = int(math.ceil(length / sample_time))
    times = sample_time * np.arange(count + 1)
    values = np.zeros(count + 1)
    values[1:] = np.random.default_rng(seed).standard_normal(count) * density / math.sqrt(2 * sample_time)
    return times, values


def pwl_text(times, values, per_line=6):
    """The pairs of a SPICE pwl() as continuation lines ('+ t v t v ...')."""
    times, values = _checked(times, values)
    pairs = [f"{t:.6e} {v:.6e}" for t, v in zip(times, values)]
    return "\n".join("+ " + " ".join(pairs[k:k + per_line]) for k in range(0, len(pairs), per_line))


def uniform(times, values, step):
    """The waveform on an even grid of step, by linear interpolation (a transient's points are uneven)."""
    times, values = _checked(times, values)
    if not step > 0 or times[-1] - times[0] < 2 * step:
        raise ValueError(f"a record of {times[-1] - times[0]:.3e} s cannot be resampled at {step:.3e} s")
    grid = np.arange(times[0], times[-1], step)
    return grid, np.interp(grid, times, values)


def band_density(times, values, low, high, segment):
    """rms density (unit/rtHz) over low..high, from Welch's average of Hann-windowed periodograms.

    The record is cut into halves-overlapping segments of `segment` seconds; each segment's mean is
    removed. Needs at least four segments and a bin inside the band."""
    times, values = _checked(times, values)
    step = float(np.median(np.diff(times)))
    if not np.allclose(np.diff(times), step, rtol=1e-6, atol=0):
        raise ValueError("band_density needs an even grid: resample the waveform with uniform() first")
    size = int(round(segment / step))
    hop = size // 2
    starts = range(0, len(values) - size + 1, hop)
    if size < 8 or len(starts) < 4:
        raise ValueError(f"a record of {len(values)} points holds fewer than four segments of {size}")
    window = np.hanning(size)
    power = np.zeros(size // 2 + 1)
    for start in starts:
        piece = values[start:start + size]
        power += np.abs(np.fft.rfft(window * (piece - piece.mean()))) ** 2
    # one-sided density of each bin
    power *= 2 * step / (np.sum(window ** 2) * len(starts))
    freqs = np.fft.rfftfreq(size, step)
    inside = (freqs >= low) & (freqs <= high)
    if not inside.any():
        raise ValueError(f"no bin between {low:g} and {high:g} Hz with segments of {segment:g} s")
    return math.sqrt(float(power[inside].mean()))


def window_rms(times, values, window):
    """rms of the means over consecutive windows of `window` seconds (at least eight of them)."""
    times, values = _checked(times, values)
    edges = np.arange(times[0], times[-1] + 0.5 * window, window)
    if len(edges) < 9:
        raise ValueError(f"a record of {times[-1] - times[0]:.3e} s holds fewer than eight windows of {window:.3e} s")
    # exact means of the piecewise-linear waveform: integral over each window by the trapezoid rule
    grid = np.union1d(times, edges)
    level = np.interp(grid, times, values)
    area = np.concatenate([[0.0], np.cumsum(np.diff(grid) * (level[1:] + level[:-1]) / 2)])
    means = np.diff(np.interp(edges, grid, area)) / window
    return math.sqrt(float(np.mean(means ** 2)))


def _checked(times, values):
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or len(times) < 2:
        raise ValueError("a record needs two equal one-dimensional arrays of at least two points")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise ValueError("a record holds a value that is not a finite number")
    if np.any(np.diff(times) <= 0):
        raise ValueError("a record's times must rise")
    return times, values
