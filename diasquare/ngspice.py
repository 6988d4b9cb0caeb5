"""Run ngspice in batch mode and read named values from its log.

A value line is ``name = 1.234e-03``, as ngspice's ``print``, ``echo`` and
``.meas`` write it; the last occurrence of a name wins. A log that is empty,
that reports an error, that lacks a name or holds a value that is not a finite
number raises SimulationError: a run that cannot be read never counts as a pass.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path


class SimulationError(RuntimeError):
    """ngspice failed, or its log cannot be read."""


# Lines that begin with these mean ngspice reported an error.
_ERROR_STARTS = ("Error", "error:")
# Lines that contain these (any case) mean the same.
_ERROR_PARTS = (
    "simulation(s) aborted",
    "timestep too small",
    "no such command",
    "undefined parameter",
    "unable to open",
    "too few parameters for subcircuit",
    "too many parameters for subcircuit",
    "expression err",
    "cannot compute substitute",
    "fatal error",
)
# A failed measure: "  .meas tran tr when v(b)=5 rise=1 failed!" or "tr = failed".
_MEAS_FAILED = re.compile(r"^\s*\.?meas\b.*\bfailed\b|^\s*\S+\s*=\s*failed\b", re.I)


def error_lines(log_text):
    """Return the lines of log_text where ngspice reported an error."""
    found = []
    for line in log_text.splitlines():
        text = line.strip()
        low = text.lower()
        if (text.startswith(_ERROR_STARTS)
                or any(part in low for part in _ERROR_PARTS)
                or _MEAS_FAILED.search(text)):
            found.append(text)
    return found


def run(deck_text, folder, name, timeout=None):
    """Write folder/name.sp, run ``ngspice -b`` on it in folder, return the log.

    The log (stdout and stderr) goes to folder/name.log; stdout is line-buffered
    (stdbuf) so that a message on stderr cannot land inside a printed number. The environment is
    passed through, so SPICE_USERINIT_DIR and the like reach ngspice.
    Raises SimulationError on a non-zero exit, a time-out or an error line.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    with open(log, "w") as out:
        try:
            proc = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=folder,
                                  stdin=subprocess.DEVNULL, stdout=out,
                                  stderr=subprocess.STDOUT, env=os.environ.copy(),
                                  timeout=timeout)
        except subprocess.TimeoutExpired:
            raise SimulationError(f"{log}: ngspice timed out after {timeout} s")
        except OSError as exc:
            raise SimulationError(f"cannot start ngspice: {exc}")
    text = log.read_text(errors="replace")
    errors = error_lines(text)
    if proc.returncode != 0:
        first = f" ({errors[0]})" if errors else ""
        raise SimulationError(f"{log}: ngspice exited with {proc.returncode}{first}")
    if errors:
        raise SimulationError(f"{log}: {errors[0]}")
    return text


def values(log_text, names):
    """Return {name: float} for each name, read from ``name = value`` lines.

    Raises SimulationError on an empty log, an error line, a missing name or a
    value that is not a finite float.
    """
    if not log_text or not log_text.strip():
        raise SimulationError("empty ngspice log")
    errors = error_lines(log_text)
    if errors:
        raise SimulationError(f"ngspice reported: {errors[0]}")
    result = {}
    for name in names:
        pattern = re.compile(rf"^[ \t]*{re.escape(name)}[ \t]*=[ \t]*(\S+)", re.I | re.M)
        found = pattern.findall(log_text)
        if not found:
            raise SimulationError(f"no value for {name!r} in the ngspice log")
        try:
            value = float(found[-1])
        except ValueError:
            raise SimulationError(f"{name} = {found[-1]!r} is not a number")
        if not math.isfinite(value):
            raise SimulationError(f"{name} = {found[-1]!r} is not finite")
        result[name] = value
    return result


def read_log(path, names):
    """values() from the file at path; a missing file raises SimulationError."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as exc:
        raise SimulationError(f"cannot read ngspice log {path}: {exc}")
    try:
        return values(text, names)
    except SimulationError as exc:
        raise SimulationError(f"{path}: {exc}")


def project_deck(path, root, drop=()):
    """A project deck's title line and its other lines, with relative .include paths made absolute
    under root and the includes named in drop left out (a command bench puts its own cells first)."""
    title, *body = Path(path).read_text().splitlines()
    kept = []
    for line in body:
        words = line.split()
        if words[:1] == [".include"] and len(words) > 1 and not words[1].startswith("/"):
            if words[1] in drop:
                continue
            line = f".include {Path(root) / words[1]}"
        kept.append(line)
    return title, kept


def at_conditions(log_text, temp, vdd):
    """Return the log when it shows the temperature and the supply (printed as vsupply) that the run
    was meant to run at; raise SimulationError when it does not."""
    if not re.search(rf"TEMP = {temp:.6f}", log_text):
        raise SimulationError(f"the run did not report TEMP = {temp}")
    supply = values(log_text, ["vsupply"])["vsupply"]
    if abs(supply - vdd) > 1e-6:
        raise SimulationError(f"the run's supply was {supply} V, not {vdd} V")
    return log_text


def command_bench(main, name):
    """Run a command bench's main and exit non-zero, with the reason, when a simulation fails."""
    try:
        sys.exit(main())
    except (OSError, ValueError, KeyError, SimulationError, subprocess.SubprocessError) as exc:
        print(f"{name}: error: {exc}", file=sys.stderr)
        sys.exit(1)
