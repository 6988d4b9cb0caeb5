"""The macro in the equations of its quarter-square form."""

import json
import math
from dataclasses import asdict, dataclass, replace

import numpy as np

from . import ngspice

MAGNITUDE_BITS = 5
FULL_SCALE_V = 0.150
NOISE_HZ = 10e6
BAUD = 125e6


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


@dataclass(frozen=True)
class Transconductor:
    """a - b = G*u + g3*u^3 + o, V."""
    G: float
    g3: float
    o: float

    def __call__(self, u):
        return self.G * u + self.g3 * u ** 3 + self.o


@dataclass(frozen=True)
class Squarer:
    """dp - dn = K*v^2 + K4*v^4, A, with v = (a - b)/2."""
    K: float
    K4: float

    def __call__(self, v):
        return self.K * v ** 2 + self.K4 * v ** 4


@dataclass(frozen=True)
class Dynamics:
    """H: the input and a/b poles on each input, the tap's step and the output pole on the product.

    Above tap_hz the common mode of a and b no longer reaches M3's gate, and the product rises by
    step (a ratio); the step is a shelf, so the product's mean is left alone.
    """
    pole_in_hz: float
    pole_ab_hz: float
    tap_hz: float
    step: float
    pole_out_hz: float

    def input(self, f):
        s = 1j * np.asarray(f, dtype=float)
        return 1 / ((1 + s / self.pole_in_hz) * (1 + s / self.pole_ab_hz))

    def product(self, f):
        s = 1j * np.asarray(f, dtype=float)
        return (1 + self.step * s / self.tap_hz) / (1 + s / self.tap_hz) / (1 + s / self.pole_out_hz)

    def __call__(self, f):
        """H for one input driven, the other at DC."""
        return self.input(f) * self.product(f)


@dataclass(frozen=True)
class Model:
    """Vout = RL*[(dp1 - dn1) - (dp2 - dn2)]*H + c + D(code), cell 1 on u = x + y, cell 2 on x - y.

    RL is the load resistor with the output conductance of the squarers and the DAC across it; c
    is what is left at rest (the squarers' and the DAC's rest imbalance, and the load's).
    noise_out holds each block's output noise density at 10 MHz, V/rtHz.
    """
    cell1: Transconductor
    cell2: Transconductor
    squarer1: Squarer
    squarer2: Squarer
    RL: float
    c: float
    weights: tuple
    dynamics: Dynamics
    noise_out: dict

    # Static transfer

    def vout(self, x, y, code=0):
        v1 = self.cell1(np.add(x, y)) / 2
        v2 = self.cell2(np.subtract(x, y)) / 2
        return self.RL * (self.squarer1(v1) - self.squarer2(v2)) + self.c + dac(code, self.weights)

    def grid(self, xs, ys):
        x, y = np.meshgrid(xs, ys, indexing="ij")
        return self.vout(x, y)

    def slope_x(self, y, x=0.0, dx=1e-4):
        return float(self.vout(x + dx, y) - self.vout(x - dx, y)) / (2 * dx)

    # Expansion: Vout = k*x*y + k3*x*y*(x^2 + y^2) + fx*x + fy*y + ...

    def _cells(self):
        return ((self.cell1, self.squarer1), (self.cell2, self.squarer2))

    @property
    def k(self):
        return self.RL * sum(sq.K * gm.G ** 2 for gm, sq in self._cells()) / 2

    @property
    def k3(self):
        return self.RL * sum(4 * sq.K * gm.G * gm.g3 + sq.K4 * gm.G ** 4 / 2
                             for gm, sq in self._cells()) / 2

    @property
    def fx(self):
        return self.RL * (self.squarer1.K * self.cell1.G * self.cell1.o
                          - self.squarer2.K * self.cell2.G * self.cell2.o) / 2

    @property
    def fy(self):
        return self.RL * (self.squarer1.K * self.cell1.G * self.cell1.o
                          + self.squarer2.K * self.cell2.G * self.cell2.o) / 2

    @property
    def fs(self):
        return float(self.vout(FULL_SCALE_V, FULL_SCALE_V) - self.vout(0.0, 0.0))

    # Dynamics and noise

    def response_x(self, f, y=FULL_SCALE_V):
        """Vout/x for a small x about 0, y at DC."""
        return self.slope_x(y) * self.dynamics(f)

    def bandwidth_hz(self, f_min=1e4, f_max=1e10, points=4000):
        """-3 dB below the response's highest gain, the plateau above the tap's step."""
        f = np.logspace(math.log10(f_min), math.log10(f_max), points)
        db = 20 * np.log10(np.abs(self.dynamics(f)))
        peak = int(np.argmax(db))
        return crossing_hz(f, db, db[peak] - 3, start=peak)

    def input_noise(self, y=FULL_SCALE_V):
        """Input-referred density at 10 MHz, V/rtHz: the blocks' output noise over |Vout/x|."""
        total = math.sqrt(sum(n ** 2 for n in self.noise_out.values()))
        return total / abs(self.response_x(NOISE_HZ, y))

    # Storage

    def to_json(self):
        return json.dumps(asdict(self), indent=1) + "\n"

    @classmethod
    def from_json(cls, text):
        d = json.loads(text)
        return cls(cell1=Transconductor(**d["cell1"]), cell2=Transconductor(**d["cell2"]),
                   squarer1=Squarer(**d["squarer1"]), squarer2=Squarer(**d["squarer2"]),
                   RL=d["RL"], c=d["c"], weights=tuple(d["weights"]),
                   dynamics=Dynamics(**d["dynamics"]), noise_out=dict(d["noise_out"]))


def crossing_hz(frequencies, db, level, start=0):
    """First frequency from index start on where db falls below level (log interpolation)."""
    below = np.nonzero(db[start:] < level)[0]
    if below.size == 0 or start + below[0] == 0:
        raise ValueError(f"a response does not fall below {level:.2f} dB in the swept band")
    j = start + below[0]
    t = (db[j - 1] - level) / (db[j - 1] - db[j])
    return float(10 ** (math.log10(frequencies[j - 1]) + t * math.log10(frequencies[j] / frequencies[j - 1])))


# Fits of the block curves

def _least_squares(columns, values):
    a = np.column_stack(columns)
    values = np.asarray(values, dtype=float)
    if not (np.all(np.isfinite(a)) and np.all(np.isfinite(values))):
        raise ValueError("block curve holds a non-finite value")
    if a.shape[0] < 2 * a.shape[1]:
        raise ValueError(f"{a.shape[0]} points are too few for {a.shape[1]} terms")
    coefficients, *_ = np.linalg.lstsq(a, values, rcond=None)
    return coefficients


def fit_shelf(frequencies, rise_db, f_max, taps=400, steps=401):
    """tap_hz and step of the first-order shelf (1 + step*s/tap)/(1 + s/tap) whose worst dB error
    against rise_db up to f_max is least, searched on a grid of taps (log) and steps (dB).

    The squarer's rise is not one shelf: M3's gate capacitance pulls cm toward s above the tap's
    pole, so the rise keeps climbing slowly past it. Its highest point in the band would overstate
    the step where the bandwidth is set, and a least-squares fit weighs the flat decades below.
    """
    f = np.asarray(frequencies, dtype=float)
    rise = np.asarray(rise_db, dtype=float)
    if f.shape != rise.shape or not (np.all(np.isfinite(f)) and np.all(np.isfinite(rise))):
        raise ValueError("the squarer's rise is not a finite curve on the frequencies")
    band = f <= f_max
    if np.count_nonzero(band) < 10:
        raise ValueError(f"{np.count_nonzero(band)} points up to {f_max:.3g} Hz are too few for a shelf")
    f, rise = f[band], rise[band]
    top = float(np.max(np.abs(rise)))
    step_db = np.linspace(-2 * top, 2 * top, steps)
    gain = 10 ** (step_db / 20)
    best = (math.inf, 0.0, 1.0)
    for tap in np.logspace(math.log10(f[0]), math.log10(f[-1]), taps):
        x = (f / tap) ** 2
        shelf = 10 * np.log10((1 + np.outer(gain ** 2, x)) / (1 + x))
        worst = np.max(np.abs(shelf - rise), axis=1)
        k = int(np.argmin(worst))
        if worst[k] < best[0]:
            best = (float(worst[k]), float(tap), float(gain[k]))
    return best[1], best[2]


def fit_transconductor(u, ab):
    """G, g3 and o from a - b against u on a diagonal (x = y for cell 1, x = -y for cell 2)."""
    u = np.asarray(u, dtype=float)
    o, G, g3 = _least_squares([np.ones_like(u), u, u ** 3], ab)
    return Transconductor(G=float(G), g3=float(g3), o=float(o))


def fit_squarer(v, idiff):
    """K and K4 from dp - dn against v = (a - b)/2; the rest value is returned beside them."""
    v = np.asarray(v, dtype=float)
    rest, K, K4 = _least_squares([np.ones_like(v), v ** 2, v ** 4], idiff)
    return Squarer(K=float(K), K4=float(K4)), float(rest)


def read_curve(log_text, name, count):
    """A block curve printed as name_0 .. name_<count-1> = value; a missing or garbled point raises
    ngspice.SimulationError."""
    got = ngspice.values(log_text, [f"{name}_{k}" for k in range(count)])
    return np.array([got[f"{name}_{k}"] for k in range(count)])


# The correlator over a long record

def mlt3(bits):
    """MLT-3 levels -1, 0, +1: each 1 bit steps the line to the next level of 0, +1, 0, -1."""
    cycle = np.array([0, 1, 0, -1])
    return cycle[np.cumsum(np.asarray(bits, dtype=int)) % 4]


def filtered(samples, rate, response):
    """samples through response(f) over one period of the record (the record repeats)."""
    f = np.fft.rfftfreq(samples.size, 1 / rate)
    return np.fft.irfft(np.fft.rfft(samples) * response(f), samples.size)


def record(symbols, seed, oversample=16, amplitude=FULL_SCALE_V):
    """x: MLT-3 data at full scale; w: MLT-3 of its own at half full scale, made orthogonal to x
    over the record, so that y = share*x + w has E[x*y] = share*E[x^2] exactly.

    Returns x, w and the sample rate.
    """
    rng = np.random.default_rng(seed)
    x = mlt3(rng.integers(0, 2, symbols)).astype(float)
    w = mlt3(rng.integers(0, 2, symbols)).astype(float)
    w -= x * np.dot(w, x) / np.dot(x, x)
    return np.repeat(x, oversample) * amplitude, np.repeat(w, oversample) * amplitude / 2, BAUD * oversample


def correlation(fitted, x, y, rate):
    """The correlator's settled output, V: mean(Vout) over the record.

    Each input goes through the input and a/b poles before the squarers; the product's own
    dynamics (the tap's step, the output pole) have unit gain at DC and leave the mean alone.
    """
    xf = filtered(x, rate, fitted.dynamics.input)
    yf = filtered(y, rate, fitted.dynamics.input)
    return float(np.mean(fitted.vout(xf, yf)))


def correlator_bias(fitted, x, w, rate, share=0.25):
    """Where the loop settles: the correlation k*E[x*y] left when mean(Vout) is zero, V.

    The loop moves the share of x in the error y = share*x + w until the correlator reads zero.
    Two records, at no share and at the known one, give the correlator's slope; the settled
    share is where that line crosses zero.
    """
    rest = correlation(fitted, x, w, rate)
    slope = (correlation(fitted, x, share * x + w, rate) - rest) / share
    if not slope > 0:
        raise ValueError(f"the correlator's slope {slope:g} V is not positive")
    return fitted.k * (-rest / slope) * float(np.mean(x * x))


def trimmed(fitted, offset, e1, e2):
    """The model of one trimmed sample: transconductor offsets e1, e2 at the a/b nodes, and the
    rest output offset that the trim left."""
    cell1 = replace(fitted.cell1, o=e1)
    cell2 = replace(fitted.cell2, o=e2)
    squares = fitted.RL * (fitted.squarer1(e1 / 2) - fitted.squarer2(e2 / 2))
    return replace(fitted, cell1=cell1, cell2=cell2, c=offset - squares)
