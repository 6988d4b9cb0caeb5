"""How much of the untrimmed offset population the trim range covers."""
import math
import statistics


def trim_coverage(offsets, ranges):
    """Sigma, mean, mean range, range over sigma and the normal estimate of the share of parts
    outside the range, from each sample's untrimmed offset and its range (both in % FS)."""
    if len(offsets) < 2 or len(offsets) != len(ranges):
        raise ValueError(f"{len(offsets)} offsets and {len(ranges)} ranges: need two or more of each, paired")
    if any(not math.isfinite(v) for v in list(offsets) + list(ranges)) or min(ranges) <= 0:
        raise ValueError("an offset or range is not a finite number, or a range is not positive")
    sigma = statistics.stdev(offsets)
    mean = statistics.fmean(offsets)
    reach = statistics.fmean(ranges)
    tail = statistics.NormalDist(mean, sigma)
    outside = tail.cdf(-reach) + (1 - tail.cdf(reach))
    return {"sigma": sigma, "mean": mean, "range": reach, "ratio": reach / sigma, "outside": outside}
