"""The production trim search of the 6-bit sign-magnitude offset code.

    code = (1 - 2*t5) * (16*t4 + 8*t3 + 4*t2 + 2*t1 + t0),   -31 <= code <= +31

A positive code raises Vout. With both inputs at common mode:

    v0   = Vout(code 0);  t5 = 1 if v0 > 0 (a positive offset needs a negative code)
    for b = 4, 3, 2, 1, 0:
        trial = (1 - 2*t5) * (m + 2^b)      (m: the magnitude kept so far)
        keep bit b if sign(Vout(trial)) == sign(v0)

so the search stops one step short of crossing zero, on the side it started:
on a linear plant v(code) = v0 + lsb*code, 0 <= |v(final)| < lsb when the
offset lies within the trim range.
"""

import argparse
import json
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import ngspice
from .fit import worst  # noqa: F401  (the worst-seed pick is shared with the fit)

MAX_MAGNITUDE = 31


@dataclass
class TrimResult:
    code: int               # -31..+31, positive raises Vout
    offset_before: float    # Vout at code 0, V
    offset_after: float     # Vout at the chosen code, V
    steps: list = field(default_factory=list)  # (code, Vout) in the order measured


def code_to_bits(code):
    """Code -31..+31 -> [t5, t4, t3, t2, t1, t0]; t5 = 1 means negative."""
    if isinstance(code, bool) or int(code) != code or abs(code) > MAX_MAGNITUDE:
        raise ValueError(f"trim code {code!r} outside -31..+31")
    code = int(code)
    mag = abs(code)
    return [1 if code < 0 else 0] + [(mag >> b) & 1 for b in range(4, -1, -1)]


def bits_to_code(bits):
    """[t5, t4, t3, t2, t1, t0] -> code -31..+31."""
    bits = list(bits)
    if len(bits) != 6 or any(b not in (0, 1) for b in bits):
        raise ValueError(f"trim bits {bits!r} are not six 0/1 values")
    mag = sum(b << w for b, w in zip(bits[1:], range(4, -1, -1)))
    return -mag if bits[0] else mag


def bit_params(code):
    """One SPICE line setting the six trim bits of code."""
    bits = code_to_bits(code)
    names = ["t5", "t4", "t3", "t2", "t1", "t0"]
    return ".param " + " ".join(f"{n}={b}" for n, b in zip(names, bits))


def search(measure):
    """Run the production trim; measure(code) returns Vout (V) at common mode."""
    steps = []

    def probe(code):
        v = float(measure(code))
        steps.append((code, v))
        return v

    v0 = probe(0)
    positive = v0 > 0
    sign = -1 if positive else 1
    mag = 0
    for b in range(4, -1, -1):
        trial = mag | (1 << b)
        v = probe(sign * trial)
        if (v > 0) == positive:
            mag = trial
    code = sign * mag
    after = steps[-1][1] if steps[-1][0] == code else probe(code)
    return TrimResult(code=code, offset_before=v0, offset_after=after, steps=steps)


class NgspiceMeasure:
    """measure(code) through ngspice: fills {bits} of a deck template.

    The template prints ``vout`` (Vout = outp - outn, V) at common mode. Each
    run writes folder/<name>_<m|p><NN>.sp and .log; runs lists (code, Vout).
    check, when given, is called on each run's log before it is read and raises
    SimulationError when the run is not the one meant (supply, temperature).
    """

    def __init__(self, template, folder, name="trim", check=None):
        if "{bits}" not in template:
            raise ValueError("trim deck template has no {bits} placeholder")
        self.template = template
        self.folder = Path(folder)
        self.name = name
        self.check = check
        self.runs = []

    def __call__(self, code):
        deck = self.template.replace("{bits}", bit_params(code))
        tag = f"{self.name}_{'m' if code < 0 else 'p'}{abs(code):02d}"
        log = ngspice.run(deck, self.folder, tag)
        if self.check is not None:
            self.check(log)
        vout = ngspice.values(log, ["vout"])["vout"]
        self.runs.append((code, vout))
        return vout


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m diasquare.trim",
                                     description="Production trim search through ngspice.")
    parser.add_argument("--template", required=True,
                        help="deck template with a {bits} line; prints vout")
    parser.add_argument("--folder", required=True, help="folder for decks and logs")
    parser.add_argument("--out", help="JSON file for the result")
    args = parser.parse_args(argv)
    try:
        template = Path(args.template).read_text()
        result = search(NgspiceMeasure(template, args.folder))
        report = {
            "code": result.code,
            "bits": code_to_bits(result.code),
            "offset_before_mv": result.offset_before * 1e3,
            "offset_after_mv": result.offset_after * 1e3,
            "steps": [[c, v * 1e3] for c, v in result.steps],
        }
        if args.out:
            Path(args.out).write_text(json.dumps(report, indent=2) + "\n")
    except (OSError, ValueError, ngspice.SimulationError) as exc:
        print(f"trim: error: {exc}", file=sys.stderr)
        return 1
    print(f"code = {report['code']}")
    print(f"offset_before_mv = {report['offset_before_mv']:.6e}")
    print(f"offset_after_mv = {report['offset_after_mv']:.6e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
