"""The macro in the equations of its quarter-square form."""

MAGNITUDE_BITS = 5


def dac(code, weights):
    """D(code), V: the trim DAC's output step for a sign-magnitude code -31..+31.

    weights[b] is the step of magnitude bit b (b = 0..4), nominally lsb * 2**b; a positive code
    raises Vout.
    """
    if isinstance(code, bool) or int(code) != code or abs(code) >= 1 << MAGNITUDE_BITS:
        raise ValueError(f"trim code {code!r} outside -31..+31")
    if len(weights) != MAGNITUDE_BITS:
        raise ValueError(f"{len(weights)} bit weights, not {MAGNITUDE_BITS}")
    magnitude = abs(int(code))
    step = sum(w for b, w in enumerate(weights) if magnitude >> b & 1)
    return step if code >= 0 else -step
