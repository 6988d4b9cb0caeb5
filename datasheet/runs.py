"""Reading the run folders that the datasheet is made from."""
import csv
import json
import math
import re
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot", "sf_cold"]
STATISTIC_WORDS = {"3sigma": "mean + 3σ", "sigma": "σ", "sigma/mean": "σ / mean", "mean": "mean"}


class MissingInput(RuntimeError):
    """A run folder, a file in it, a row, a corner or a value that the datasheet needs is not there."""


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    unit: str
    about: str
    minimum: float | None
    maximum: float | None
    corners: tuple
    samples: int
    statistic: str
    stretch: bool
    source: str  # the file that holds the row

    @property
    def bench(self):
        return self.figure.rpartition(".")[0]

    @property
    def quantity(self):
        return self.figure.rpartition(".")[2]

    def margin(self, value):
        """Distance from the limit on the side that passes (negative where missed)."""
        sides = [value - self.minimum] if self.minimum is not None else []
        if self.maximum is not None:
            sides.append(self.maximum - value)
        return min(sides) if sides else math.inf

    def limit_text(self):
        unit = f" {self.unit}" if self.unit else ""
        words = []
        if self.minimum is not None:
            words.append(f"≥ {self.minimum:g}{unit}")
        if self.maximum is not None:
            words.append(f"≤ {self.maximum:g}{unit}")
        text = " and ".join(words)
        if self.statistic not in ("", "worst"):
            text = f"{STATISTIC_WORDS.get(self.statistic, self.statistic)} {text}"
        return text


def read_rows(path):
    """The [[spec]] rows of a limits or configuration file, in file order."""
    path = Path(path)
    if not path.is_file():
        raise MissingInput(f"{path}: no such file")
    with open(path, "rb") as stream:
        data = tomllib.load(stream)
    corners = tuple(c["name"] for c in data.get("corner", [])) or tuple(CORNERS)
    typical = tuple(c["name"] for c in data.get("corner", []) if c.get("process") == "tt")[:1] or ("tt",)
    rows = []
    for entry in data.get("spec", []):
        # a row with samples and no corners of its own is run at the typical corner alone
        default = typical if entry.get("samples") else corners
        rows.append(Row(name=entry["name"], figure=entry["figure"], unit=entry.get("unit", ""),
                        about=entry.get("about", ""), minimum=entry.get("min"), maximum=entry.get("max"),
                        corners=tuple(entry.get("corners", default)), samples=entry.get("samples", 0),
                        statistic=entry.get("statistic", "worst"), stretch=entry.get("stretch", False),
                        source=str(path.relative_to(ROOT) if path.is_absolute() and ROOT in path.parents else path)))
    return rows


def read_pending(path):
    """{key: reason} of the pending list; keys as written (diasquare:spec:ROW or a bare name)."""
    path = Path(path)
    if not path.is_file():
        raise MissingInput(f"{path}: no such file")
    found = {}
    for line in path.read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        found[key] = reason.strip()
    return found


def pending_reason(pending, config, row):
    for key in (f"{config}:spec:{row}", f"{config}:spec:*", row):
        if key in pending:
            return pending[key]
    return None


@dataclass(frozen=True)
class Value:
    value: float
    where: str
    netlist: str

    @property
    def corner(self):
        return re.split(r"[ ,]", self.where, maxsplit=1)[0]


class RunFolder:
    """One run folder of signoff (run or sim): its values, tables, logs and the commit it ran at."""

    def __init__(self, path, label):
        self.path = Path(path)
        self.label = label
        if not self.path.is_dir():
            raise MissingInput(f"{label}: run folder {self.path} is missing")

    def file(self, relative):
        path = self.path / relative
        if not path.is_file() or path.stat().st_size == 0:
            raise MissingInput(f"{self.label}: {path} is missing or empty")
        return path

    def commit(self):
        """The commit the run was made at, from commit.txt (written by make beside the run).

        A run made where nothing recorded its commit can still be read if commit.txt says so in
        words ('not recorded: ...'), and the datasheet then prints that sentence in place of a commit."""
        text = self.file("commit.txt").read_text().strip()
        if not re.fullmatch(r"[0-9a-f]{7,40}( with local changes)?|not recorded: .{10,}", text):
            raise MissingInput(f"{self.label}: {self.path / 'commit.txt'} holds {text!r}, not a commit")
        return text

    def values(self):
        """{row: [Value]} from spec/values.csv."""
        path = self.file("spec/values.csv")
        found = {}
        with open(path, newline="") as stream:
            table = csv.reader(stream)
            head = next(table, None)
            if head != ["row", "where", "value", "unit", "netlist"]:
                raise MissingInput(f"{self.label}: {path} begins {head}, not the columns row, where, value, unit, netlist")
            for number, line in enumerate(table, start=2):
                try:
                    name, where, value, _, netlist = line
                    value = float(value)
                except ValueError:
                    raise MissingInput(f"{self.label}: {path} line {number} cannot be read: {line}")
                if not math.isfinite(value):
                    raise MissingInput(f"{self.label}: {path} line {number} holds {value}")
                found.setdefault(name, []).append(Value(value, where, netlist))
        return found

    def report(self):
        path = self.file("report.json")
        try:
            return json.loads(path.read_text())
        except json.JSONDecodeError as exc:
            raise MissingInput(f"{self.label}: {path} cannot be read: {exc}")

    def log(self, bench, point, names):
        """{name: float} from the logs of one run of a bench (point as tt or tt_sample_3): the deck's
        run.log and its post script's post.log, or a command bench's command.log."""
        folder = self.path / "spec" / bench / point
        logs = [folder / name for name in ("run.log", "post.log", "command.log") if (folder / name).is_file()]
        if not logs:
            raise MissingInput(f"{self.label}: {folder} has no run.log, post.log or command.log")
        found = {}
        for name in names:
            for path in logs:
                try:
                    found.update(read_values(path, [name], self.label))
                    break
                except MissingInput:
                    if path == logs[-1]:
                        raise MissingInput(f"{self.label}: no line '{name} = number' in "
                                           + " or ".join(str(p) for p in logs))
        return found

    def core_netlist(self, bench):
        """'extracted' or 'schematic': how every run of a bench under this folder simulated the core;
        'none' for a block bench whose cells (the labels '* NAME' in its cells.spice) hold no core."""
        kinds = set()
        for point in self.points(bench):
            cells = point / "cells.spice"
            if not cells.is_file():
                raise MissingInput(f"{self.label}: {cells} is missing")
            with open(cells) as stream:
                labels = {line for line in stream if line.startswith("* core")}
            if "* core, extracted by Magic\n" in labels:
                kinds.add("extracted")
            elif "* core\n" in labels:
                kinds.add("schematic")
            else:
                kinds.add("none")
        if len(kinds) != 1:
            raise MissingInput(f"{self.label}: the runs of {bench} simulated the core in different ways: {sorted(kinds)}")
        return kinds.pop()

    def points(self, bench, pattern="*"):
        folder = self.path / "spec" / bench
        found = sorted(p for p in folder.glob(pattern) if p.is_dir())
        if not found:
            raise MissingInput(f"{self.label}: no run of {bench} under {folder}")
        return found


def read_values(path, names, label="run"):
    """{name: float} from 'name = value' lines (the last wins); every name must be there."""
    path = Path(path)
    if not path.is_file():
        raise MissingInput(f"{label}: {path} is missing")
    text = path.read_text(errors="replace")
    found = {}
    for name in names:
        hits = re.findall(rf"^[ \t]*{re.escape(name)}[ \t]*=[ \t]*(\S+)", text, re.M | re.I)
        if not hits:
            raise MissingInput(f"{label}: {path} has no line '{name} = number'")
        try:
            found[name] = float(hits[-1])
        except ValueError:
            raise MissingInput(f"{label}: {path}: {name} = {hits[-1]!r} is not a number")
        if not math.isfinite(found[name]):
            raise MissingInput(f"{label}: {path}: {name} = {hits[-1]} is not finite")
    return found


def read_columns(path, columns, label="run"):
    """Columns of a wrdata file (wr_singlescale, wr_vecnames): {name: [float]} for each name asked."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise MissingInput(f"{label}: {path} is missing or empty")
    lines = path.read_text().split("\n")
    head = lines[0].split()
    missing = [c for c in columns if c not in head]
    if missing:
        raise MissingInput(f"{label}: {path} has no column {', '.join(missing)} (it has {', '.join(head)})")
    data = {c: [] for c in columns}
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        words = line.split()
        try:
            numbers = [float(w) for w in words]
        except ValueError:
            raise MissingInput(f"{label}: {path} line {number} cannot be read: {line.strip()}")
        if len(numbers) != len(head) or not all(map(math.isfinite, numbers)):
            raise MissingInput(f"{label}: {path} line {number} has {len(numbers)} numbers for {len(head)} columns")
        for c in columns:
            data[c].append(numbers[head.index(c)])
    if not data[columns[0]]:
        raise MissingInput(f"{label}: {path} holds no points")
    return data


def commit_text():
    """The commit of the worktree, with a mark where tracked files differ from it."""
    head = subprocess.run(["git", "rev-parse", "--short=7", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        raise MissingInput(f"git rev-parse failed: {head.stderr.strip()}")
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                             capture_output=True, text=True).stdout.strip()
    return head.stdout.strip() + " with local changes" * bool(changed)


if __name__ == "__main__":
    print(commit_text())
