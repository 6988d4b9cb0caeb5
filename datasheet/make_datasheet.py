"""Write doc/datasheet.md from the run folders of the sign-off, the schematic run, the model bench and
the datasheet's own curve and sweep runs. Any input that is missing or cannot be read stops it."""
import argparse
import json
import math
import re
import statistics
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(HERE))
from diasquare.coverage import trim_coverage  # noqa: E402
import sweep  # noqa: E402
import trim_runs  # noqa: E402
from runs import CORNERS, MissingInput, RunFolder, pending_reason, read_pending, read_rows, read_values  # noqa: E402

PLOTS = ["transfer", "nonlinearity", "ac_response", "noise_density", "trim_offset", "dac_transfer",
         "bandwidth_sweep", "model_vs_transistors", "selfcal", "core_layout"]

# The comparator's rows in the self-calibration section: row, what it gives, digits
COMPARATOR_ROWS = [
    ("cmp_offset", "residual input offset after auto-zero, mean + 3σ of 30 samples (µV)", 1),
    ("cmp_progress", "input-referred error of the decision in progress, quarter-step input (µV)", 1),
    ("cmp_speed", "dec valid after the strobe, quarter-step input (ns)", 2),
    ("cmp_decides", "wrong decisions on ± a quarter step", 0),
    ("cmp_idle", "supply current with en low (nA)", 2),
    ("cmp_input_cap", "input capacitance a side, on or off (fF)", 2),
]
SELFCAL_NAMES = ["offset_pct", "search_offset_pct", "code_diff", "cal_time_us", "offset_before_pct"]

# Model figures a row can be set against; the note says where the figure is not the row's own.
MODEL_FIGURES = {
    "model_error": ("err_pct", ""),
    "typical_multiplies": ("nonlin_pct", ""),
    "nonlinearity": ("nonlin_pct", "tt only"),
    "bandwidth": ("bw_mhz", "tt only, x driven"),
    "core_bandwidth": ("bw_mhz", "tt only, x driven"),
    "noise": ("in_nv", "tt only"),
    "feedthrough": ("feedthrough", "nominal part at tt: max of |fx|, |fy|, not mean + 3σ"),
}
NO_MODEL_FIGURE = {
    "offset_trimmed": "none: the model does not trim",
    "offset_held": "none: the model does not trim",
    "trim_step": "none: the model prints no trim step",
    "trim_monotonic": "none: the model prints no trim step",
    "trim_range": "none: the model has no mismatch",
    "untrimmed_sigma": "none: the model has no mismatch",
    "power": "none: the model has no supply current",
    "startup": "none: the model has no start-up",
    "vref_loop_stable": "none: the model has no bias loops",
    "vbsq_loop_stable": "none: the model has no bias loops",
}
MODEL_NAMES = ["err_pct", "fs_mv", "k", "k3", "fx_pct", "fy_pct", "c_mv", "nonlin_pct", "pole_in_mhz",
               "pole_ab_mhz", "pole_out_mhz", "step", "bw_mhz", "in_nv", "h_err_db", "noise_err_pct"]


def number(value, digits=None):
    if digits is not None:
        return f"{value:.{digits}f}"
    size = abs(value)
    if size >= 100:
        return f"{value:.1f}"
    if size >= 10:
        return f"{value:.2f}"
    if size >= 0.01 or size == 0:
        return f"{value:.3f}"
    return f"{value:.2e}"


def table(head, lines):
    def cell(text):
        return str(text).replace("|", "\\|")
    out = ["| " + " | ".join(map(cell, head)) + " |", "|" + "---|" * len(head)]
    out += ["| " + " | ".join(map(cell, line)) + " |" for line in lines]
    return "\n".join(out)


def short_where(where):
    where = re.sub(r", (3sigma|sigma|mean|sigma/mean) of (\d+) samples", r", \2 samples", where)
    return where.replace(" sample ", ", sample ")


class Runs:
    """The run folders, each with its commit, and the rows read from them."""

    def __init__(self, args):
        self.macro = RunFolder(args.signoff, "sign-off run of signoff/diasquare.toml")
        self.core = RunFolder(args.core, "sign-off run of signoff/core.toml")
        self.schematic = RunFolder(args.schematic, "--schematic run")
        self.model = RunFolder(args.model, "model bench run")
        self.curves = RunFolder(args.curves, "curves run")
        self.sweep = RunFolder(args.sweep, "bandwidth sweep run")
        self.selfcal = RunFolder(args.selfcal, "self-calibration run (make selfcal)")
        self.selfcal_samples = int(args.selfcal_samples)
        self.bias_file = Path(args.model_bias)
        self.schematic_benches = args.schematic_benches.split()
        self.commits = {folder.label: folder.commit() for folder in self.all()}
        self.pending = read_pending(ROOT / "signoff/pending")
        self.values = {"macro": self.macro.values(), "core": self.core.values(), "schematic": self.schematic.values()}
        for folder in (self.macro, self.core):
            verdict = folder.report().get("verdict")
            if verdict is None:
                raise MissingInput(f"{folder.label}: {folder.path / 'report.json'} has no verdict")
        self.model_figures = self.read_model()
        for folder, benches in ((self.model, ["model"]), (self.curves, ["ac_curves", "noise_curves"])):
            for bench in benches:
                if folder.core_netlist(bench) != "extracted":
                    raise MissingInput(f"{folder.label}: the {bench} bench simulated the core schematic, not extracted")

    def all(self):
        return [self.macro, self.core, self.schematic, self.model, self.curves, self.sweep, self.selfcal]

    def read_model(self):
        logs = sorted(self.model.path.glob("spec/model/tt*/command.log"))
        if len(logs) != 1:
            raise MissingInput(f"{self.model.label}: wants one spec/model/tt/command.log under {self.model.path}, found {len(logs)}")
        got = read_values(logs[0], MODEL_NAMES, self.model.label)
        got["feedthrough"] = max(abs(got["fx_pct"]), abs(got["fy_pct"]))
        return got


def points_wanted(row):
    """The 'where' labels that values.csv must hold for a row."""
    if row.samples and row.statistic != "worst":
        return [f"{corner}, {row.statistic} of {row.samples} samples" for corner in row.corners]
    if row.samples:
        return [f"{corner} sample {k}" for corner in row.corners for k in range(1, row.samples + 1)]
    return list(row.corners)


def measured(values, row, label):
    """The worst (value, where) of a row in one run, after checking that every point is there."""
    found = values.get(row.name)
    if not found:
        return None
    have = {v.where for v in found}
    missing = [where for where in points_wanted(row) if where not in have]
    if missing:
        raise MissingInput(f"{label}: row {row.name} has no value at {', '.join(missing[:6])}"
                           + (f" and {len(missing) - 6} more" if len(missing) > 6 else ""))
    worst = min(found, key=lambda v: row.margin(v.value))
    return worst.value, worst.where


class Sheet:
    def __init__(self, runs):
        self.runs = runs
        self.spec_rows = [(row, "macro") for row in read_rows(ROOT / "signoff/diasquare.limits.toml")]
        self.spec_rows += [(row, "core") for row in read_rows(ROOT / "signoff/core.limits.toml")]
        self.own_rows = [(row, "macro") for row in read_rows(ROOT / "signoff/diasquare.toml")]
        self.pending_notes = []
        self.netlists = {}

    # ---- rows
    def core_is(self, folder, bench, wanted):
        key = (folder.label, bench)
        if key not in self.netlists:
            self.netlists[key] = folder.core_netlist(bench)
        if self.netlists[key] not in (wanted, "none"):
            raise MissingInput(f"{folder.label}: the {bench} bench simulated the core {self.netlists[key]}, not {wanted}")

    def extracted(self, row, config, simulates_core=True):
        folder = self.runs.macro if config == "macro" else self.runs.core
        got = measured(self.runs.values[config], row, folder.label)
        if got is not None and simulates_core:
            self.core_is(folder, row.bench, "extracted")
        if got is None:
            reason = pending_reason(self.runs.pending, "diasquare" if config == "macro" else "core", row.name)
            if reason is None:
                raise MissingInput(f"{folder.label}: row {row.name} has no value in {folder.path / 'spec/values.csv'}, "
                                   "and signoff/pending does not list it")
            return None, reason
        return got, None

    def schematic(self, row):
        if row.bench not in self.runs.schematic_benches:
            return None
        name = "bandwidth" if row.name == "core_bandwidth" else row.name
        rows = {r.name: r for r, _ in self.spec_rows + self.own_rows}
        got = measured(self.runs.values["schematic"], rows[name], self.runs.schematic.label)
        if got is None:
            raise MissingInput(f"{self.runs.schematic.label}: row {name} has no value in "
                               f"{self.runs.schematic.path / 'spec/values.csv'}")
        self.core_is(self.runs.schematic, row.bench, "schematic")
        return got

    def model_cell(self, row):
        if row.name in MODEL_FIGURES:
            name, note = MODEL_FIGURES[row.name]
            value = self.runs.model_figures[name]
            return number(value) + (f" ({note})" if note else "")
        return NO_MODEL_FIGURE.get(row.name, "none")

    def row_line(self, row, config, with_model=True):
        got, reason = self.extracted(row, config)
        schematic = self.schematic(row)
        runs = [config == "macro" and "macro" or "core"]
        cells = [f"`{row.name}`" + " (stretch)" * row.stretch, row.limit_text()]
        if with_model:
            cells.append(self.model_cell(row))
            if row.name in MODEL_FIGURES:
                runs.append("model")
        if schematic is None:
            cells.append("not run on the schematic")
        else:
            cells.append(number(schematic[0]))
            runs.append("schematic")
        if got is None:
            self.pending_notes.append((row.name, reason))
            cells += ["pending", "not met", "", "not met (pending)"]
        else:
            value, where = got
            met = row.margin(value) >= 0
            cells += [number(value), number(row.margin(value)), short_where(where),
                      ("met" if met else "missed") + " (stretch, gates nothing)" * row.stretch]
        cells.append(", ".join(runs))
        return cells

    def spec_table(self):
        head = ["Row", "Limit", "Model", "Schematic", "Extracted", "Margin", "Worst at", "Status", "Runs"]
        lines = [self.row_line(row, config) for row, config in self.spec_rows
                 if not row.name.startswith(("logic_", "flow_"))]
        return table(head, lines)

    def logic_table(self):
        head = ["Row", "Limit", "Figure", "Status", "Run"]
        lines = []
        for row, config in self.spec_rows:
            if not row.name.startswith(("logic_", "flow_")):
                continue
            # the logic and flow benches simulate no circuit, so no core netlist is asked of them
            got, reason = self.extracted(row, config, simulates_core=False)
            if got is None:
                self.pending_notes.append((row.name, reason))
                lines.append([f"`{row.name}`", row.limit_text(), "pending", "not met (pending)", "macro"])
            else:
                met = row.margin(got[0]) >= 0
                lines.append([f"`{row.name}`", row.limit_text(), number(got[0]), "met" if met else "missed", "macro"])
        return table(head, lines)

    def own_table(self):
        head = ["Row", "What it bounds", "Limit", "Schematic", "Extracted", "Margin", "Worst at", "Status", "Runs"]
        lines = []
        for row, config in self.own_rows:
            cells = self.row_line(row, config, with_model=False)
            lines.append(cells[:1] + [row.about.split(" [")[0]] + cells[1:])
        return table(head, lines)

    def pending_list(self):
        rows = {}
        for name, reason in dict(self.pending_notes).items():
            rows.setdefault(reason, []).append(f"`{name}`")
        return "\n".join(f"- {', '.join(names)}: {reason}" for reason, names in rows.items())

    # ---- figures per corner
    def corner_figures(self):
        macro, curves = self.runs.macro, self.runs.curves
        quantities = [
            ("full scale FS (mV)", macro, "dc", "fs_mv", 2),
            ("gain k of the k·x·y + c fit (1/V)", macro, "dc", "gain", 3),
            ("output offset at rest, code 0, no mismatch (mV)", macro, "dc", "offset_mv", 3),
            ("a/b node −3 dB from the source (MHz)", macro, "ac", "ab_pole_mhz", 1),
            ("step above the tap's pole (dB)", macro, "ac", "peak_db", 2),
            ("bandwidth 3 dB below the 10 kHz gain (MHz)", macro, "ac", "bw_dc_mhz", 1),
            ("output common mode at rest (mV)", curves, "ac_curves", "out_cm_rest_mv", 0),
            ("output common mode at (+150, +150) mV (mV)", curves, "ac_curves", "out_cm_full_mv", 0),
            ("VDD less the output common mode at rest (mV)", curves, "ac_curves", "out_cm_below_vdd_mv", 0),
            ("noise at 10 MHz (nV/√Hz)", macro, "noise", "in_nv", 1),
        ]
        lines = [[name] + [number(folder.log(bench, corner, [key])[key], digits) for corner in CORNERS]
                 for name, folder, bench, key, digits in quantities]
        return table(["figure (extracted core)"] + CORNERS, lines)

    def input_capacitance(self):
        lines = []
        for label, folder in (("schematic", self.runs.schematic), ("extracted", self.runs.macro)):
            got = [folder.log("ac", corner, ["cin_x_ff", "cin_y_ff"]) for corner in CORNERS]
            lines.append([label] + [f"{g['cin_x_ff']:.0f} / {g['cin_y_ff']:.0f}" for g in got])
        return table(["xp / yp (fF)"] + CORNERS, lines)

    def power_split(self):
        parts = [("bias", "bias, with the 20 µA reference"), ("gm1", "transconductor x + y"), ("gm2", "transconductor x − y"),
                 ("squarer1", "squarer 1"), ("squarer2", "squarer 2"), ("dac", "trim DAC")]
        names = [f"idd_{part}_ua" for part, _ in parts] + ["idd_ua", "power_mw"]
        got = {label: folder.log("power", "tt", names) for label, folder in
               (("schematic", self.runs.schematic), ("extracted", self.runs.macro))}
        lines = [[words] + [number(got[k][f"idd_{part}_ua"]) for k in got] +
                 [f"{100 * got['extracted'][f'idd_{part}_ua'] / got['extracted']['idd_ua']:.1f}"] for part, words in parts]
        lines.append(["supply current, idd"] + [number(got[k]["idd_ua"]) for k in got] + ["100"])
        lines.append(["power (mW)"] + [number(got[k]["power_mw"]) for k in got] + [""])
        return table(["block (tt)", "schematic (µA)", "extracted (µA)", "share, extracted (%)"], lines)

    def coverage(self):
        lines = []
        runs = [("extracted", self.runs.macro)]
        if "trim" in self.runs.schematic_benches:
            runs.insert(0, ("schematic", self.runs.schematic))
        for label, folder in runs:
            found = trim_runs.results(folder)
            for corner, items in found.items():
                got = [read_values(Path(r["folder"]) / "command.log", ["offset_before_pct", "range_pct"], folder.label)
                       for r in items]
                cover = trim_coverage([g["offset_before_pct"] for g in got], [g["range_pct"] for g in got])
                lines.append([corner, label, len(got), number(cover["sigma"]), f"{cover['mean']:+.2f}", number(cover["range"]),
                              f"{cover['ratio']:.2f}", f"{100 * cover['outside']:.3f}"])
        lines.sort(key=lambda line: (CORNERS.index(line[0]), line[1]))
        return table(["corner", "netlist", "samples", "untrimmed σ (% FS)", "mean (% FS)", "range (% FS)",
                      "range / σ", "outside the range (%, normal estimate)"], lines)

    def bandwidth_sweep(self):
        grid = sweep.read(self.runs.sweep)
        bandwidth = next(row for row, _ in self.spec_rows if row.name == "bandwidth")
        lines = []
        for cload in sweep.CLOAD_FF:
            cells = []
            for rsrc in sweep.RSRC_OHM:
                value = grid[(cload, rsrc)]
                cells.append(f"{value:.1f}" + ("" if bandwidth.margin(value) >= 0 else " (below)"))
            lines.append([f"{cload:.0f} fF"] + cells)
        return table(["cload \\ rsrc"] + [f"{r:.0f} Ω" for r in sweep.RSRC_OHM], lines), grid

    def correlator_bias(self):
        path = self.runs.bias_file
        if not path.is_file():
            raise MissingInput(f"correlator bias: {path} is missing (make model writes it)")
        try:
            data = json.loads(path.read_text())
            seeds = data["seeds"]
            symbols, trim_run = int(data["symbols"]), str(data["trim_run"])
            by_corner = {}
            for seed in seeds:
                value = float(seed["bias_pct"])
                if not math.isfinite(value):
                    raise ValueError(f"bias_pct {value} of {seed}")
                by_corner.setdefault(str(seed["corner"]), []).append((int(seed["sample"]), value))
        except (json.JSONDecodeError, KeyError, TypeError, ValueError) as exc:
            raise MissingInput(f"correlator bias: {path} cannot be read: {exc}")
        if not by_corner:
            raise MissingInput(f"correlator bias: {path} holds no seed")
        lines = []
        for corner, items in by_corner.items():
            values = [v for _, v in items]
            worst = max(items, key=lambda item: abs(item[1]))
            spread = number(statistics.stdev(values)) if len(values) > 1 else "one sample"
            lines.append([corner, len(items), f"{statistics.fmean(values):+.3f}", spread, f"{worst[1]:+.3f} (sample {worst[0]})"])
        return table(["corner", "samples", "mean (% FS)", "σ (% FS)", "worst (% FS)"], lines), symbols, trim_run

    # ---- self-calibration
    def comparator(self):
        """The comparator's rows at each corner, from the macro's sign-off run."""
        rows = {r.name: r for r, _ in self.own_rows}
        lines = []
        for name, words, digits in COMPARATOR_ROWS:
            row = rows[name]
            cells = [words, f"`{name}`", row.limit_text()]
            for corner in CORNERS:
                found = [v for v in self.runs.values["macro"].get(name, []) if v.corner == corner]
                if corner not in row.corners:
                    cells.append("not run")
                    continue
                if not found:
                    raise MissingInput(f"{self.runs.macro.label}: row {name} has no value at {corner}")
                worst = min(found, key=lambda v: row.margin(v.value))
                cells.append(number(worst.value, digits) + ("" if row.margin(worst.value) >= 0 else " (missed)"))
            lines.append(cells)
        return table(["comparator, schematic", "row", "limit"] + CORNERS, lines)

    def selfcal_population(self):
        """The closed loop over the mismatch samples of make selfcal, against the production trim's
        search on the same samples (both printed by the selfcal bench)."""
        folder = self.runs.selfcal
        self.core_is(folder, "selfcal", "extracted")
        found = {}
        for path in folder.points("selfcal", "*_sample_*"):
            corner, _, sample = path.name.rpartition("_sample_")
            if corner not in CORNERS or not sample.isdigit():
                raise MissingInput(f"{folder.label}: {path} is no sample folder of a known corner")
            found.setdefault(corner, []).append(read_values(path / "command.log", SELFCAL_NAMES, folder.label))
        lines = []
        for corner in [c for c in CORNERS if c in found]:
            items = found[corner]
            if len(items) != self.runs.selfcal_samples:
                raise MissingInput(f"{folder.label}: {len(items)} samples at {corner}, not {self.runs.selfcal_samples}")

            def spread(key):
                values = [abs(g[key]) for g in items]
                return f"{statistics.fmean(values):.3f} / {statistics.stdev(values):.3f} / {max(values):.3f}"
            diffs = [round(g["code_diff"]) for g in items]
            times = [g["cal_time_us"] for g in items]
            lines.append([corner, len(items), spread("offset_before_pct"), spread("offset_pct"), spread("search_offset_pct"),
                          f"{diffs.count(0)} / {diffs.count(1)} / {sum(d > 1 for d in diffs)}",
                          f"{min(times):.2f}" + (f" to {max(times):.2f}" if max(times) - min(times) >= 0.005 else "")])
        if not lines:
            raise MissingInput(f"{folder.label}: no sample of selfcal")
        return table(["corner", "samples", "untrimmed |Vout| (% FS)", "after self-calibration (% FS)",
                      "after the production search (% FS)", "code equal / one apart / further",
                      "calibration time (µs)"], lines)

    def runs_table(self):
        r = self.runs
        lines = [
            ["macro", f"`{r.macro.path}`", r.commits[r.macro.label], "`signoff run signoff/diasquare.toml`",
             f"core extracted, other blocks schematic; verdict {r.macro.report()['verdict']}"],
            ["core", f"`{r.core.path}`", r.commits[r.core.label], "`signoff run signoff/core.toml`",
             f"core extracted; verdict {r.core.report()['verdict']}"],
            ["schematic", f"`{r.schematic.path}`", r.commits[r.schematic.label],
             f"`signoff sim signoff/diasquare.toml {' '.join(r.schematic_benches)} --schematic`", "every block schematic"],
            ["model", f"`{r.model.path}`", r.commits[r.model.label], "`make model` (the model bench at every corner, figures at tt)",
             "model, its parameters from block runs on the extracted core"],
            ["curves", f"`{r.curves.path}`", r.commits[r.curves.label], "`signoff sim signoff/diasquare.toml ac_curves noise_curves`",
             "core extracted"],
            ["sweep", f"`{r.sweep.path}`", r.commits[r.sweep.label],
             "`signoff sim signoff/diasquare.toml ac ac_curves --corner ss_hot --at cload=… --at rsrc=…`", "core extracted"],
            ["selfcal", f"`{r.selfcal.path}`", r.commits[r.selfcal.label],
             f"`make selfcal` (`signoff sim signoff/diasquare.toml selfcal --samples {r.selfcal_samples}`)",
             "core extracted, other blocks schematic"],
        ]
        return table(["Run", "Folder", "Commit", "Command", "Netlists"], lines)


def check_plots(plots):
    for name in PLOTS:
        path = plots / f"{name}.png"
        if not path.is_file() or path.stat().st_size == 0:
            raise MissingInput(f"plot {path} is missing")


def write(args):
    runs = Runs(args)
    sheet = Sheet(runs)
    check_plots(ROOT / "doc/plots")
    spec = sheet.spec_table()
    logic = sheet.logic_table()
    own = sheet.own_table()
    pending = sheet.pending_list()
    figures = sheet.corner_figures()
    capacitance = sheet.input_capacitance()
    power = sheet.power_split()
    coverage = sheet.coverage()
    sweep_table, grid = sheet.bandwidth_sweep()
    bias_table, symbols, trim_run = sheet.correlator_bias()
    comparator = sheet.comparator()
    selfcal = sheet.selfcal_population()
    model = runs.model_figures
    dc_tt = runs.macro.log("dc", "tt", ["fs_mv", "gain"])
    ac_tt = runs.macro.log("ac", "tt", ["ab_pole_mhz", "peak_db", "bw_mhz"])
    noise_tt = runs.macro.log("noise", "tt", ["in_nv"])
    locked = grid[(200.0, 500.0)]

    text = TEMPLATE.format(
        runs=sheet.runs_table(), comparator=comparator, selfcal=selfcal,
        selfcal_samples=runs.selfcal_samples, spec=spec, pending=pending or "None.", logic=logic, own=own,
        figures=figures, capacitance=capacitance, power=power, coverage=coverage, sweep=sweep_table,
        locked=f"{locked:.1f}", heavy_load=f"{grid[(300.0, 500.0)]:.1f}", heavy_source=f"{grid[(200.0, 1000.0)]:.1f}",
        light=f"{grid[(200.0, 250.0)]:.1f}", bias=bias_table, symbols=f"{symbols:,}".replace(",", " "), trim_run=f"`{trim_run}`",
        model=table(["figure at tt", "model", "transistors (extracted core)"], [
            ["full scale FS (mV)", number(model["fs_mv"]), number(dc_tt["fs_mv"])],
            ["k (1/V)", number(model["k"]), f"{number(dc_tt['gain'])} from the k·x·y + c fit"],
            ["k3 (1/V³)", number(model["k3"]), "not measured"],
            ["feedthrough terms fx, fy (% FS)", f"{model['fx_pct']:+.3f}, {model['fy_pct']:+.3f}", "not measured without mismatch"],
            ["systematic offset c (mV)", number(model["c_mv"]), number(runs.macro.log("dc", "tt", ["offset_mv"])["offset_mv"])],
            ["grid residual against k·x·y + c (% FS)", number(model["nonlin_pct"]), number(runs.macro.log("dc", "tt", ["nonlin_pct"])["nonlin_pct"])],
            ["input pole (MHz)", number(model["pole_in_mhz"]), "not measured"],
            ["a/b pole (MHz)", number(model["pole_ab_mhz"]), f"{number(ac_tt['ab_pole_mhz'])} with the input pole"],
            ["output pole (MHz)", number(model["pole_out_mhz"]), "not measured"],
            ["step of the common-mode tap (dB)", number(model["step"]), number(ac_tt["peak_db"])],
            ["bandwidth, x driven (MHz)", number(model["bw_mhz"]), f"{number(ac_tt['bw_mhz'])}, the lower input"],
            ["noise at 10 MHz (nV/√Hz)", number(model["in_nv"]), number(noise_tt["in_nv"])],
            ["H against the ac response, worst (dB)", number(model["h_err_db"]), ""],
            ["density against .noise at 10 MHz (%)", number(model["noise_err_pct"]), ""],
            ["model against transistors on the grid (% FS)", number(model["err_pct"]), ""]]),
    )
    out = Path(args.out)
    out.write_text(text)
    print(f"wrote {out}")


TEMPLATE = """\
# diasquare-correlator datasheet

Generated by `make datasheet` (datasheet/make_datasheet.py) from the runs listed below. Edit the
generator, not this file.

diasquare is a hard-macro four-quadrant analog multiplier on SKY130 at 1.8 V (1.62 to 1.98 V,
−20 to 100 C). It is the error-times-data correlator of the LMS equalizer loop in a 100BASE-TX PHY,
and forms Vout = outp − outn = k·x·y from x = xp − xn and y = yp − yn, each up to ±150 mV about a
0.9 V common mode. Two transconductors make G·(x + y) and G·(x − y), two saturation-MOS squarers
square them, and a resistive load takes the difference of the squares. A 6-bit sign-magnitude
current DAC, whose unit comes from a replica squarer, trims the output offset. The matched core
(both transconductors and both squarers) is drawn, and in every extracted figure here the core is
its extraction while the bias block, the load and the DAC are schematics.

Every bench drives each input pin through 500 Ω (rsrc) and loads each output with 200 fF (cload),
with a 20 µA reference into iref. Full scale (FS) is Vout(+150, +150 mV) − Vout(0, 0) at the same
corner, sample, supply and temperature as the figure it divides. Trimmed figures are trimmed at
27 C and 1.8 V on each corner's process and mismatch sample.

| Corner | Process | VDD (V) | Temperature (C) | Passives |
|---|---|---|---|---|
| tt | tt | 1.8 | 27 | typical |
| ss_cold | ss | 1.62 | −20 | high |
| ss_hot | ss | 1.62 | 100 | high |
| ff_hot | ff | 1.98 | 100 | low |
| sf_cold | sf (fast N, slow P) | 1.62 | −20 | high |

## Specification rows

Model figures come from the model bench at tt, schematic figures from the schematic run, and
extracted figures from the sign-off runs (listed under Runs at the end). The margin is the
extracted figure's distance from its limit, in the row's unit, and "worst at" is where the
extracted figure is closest to its limit. Rows with samples run 30 fixed mismatch seeds at each of
their corners.

{spec}

Note that the schematic figure of `core_bandwidth` is the schematic run's `bandwidth`, which is the
same bench on the same netlist. The rows still pending in the sign-off run, with their reasons:

{pending}

### Trim logic and its flow

These rows stand as the macro's sign-off run prints them.

{logic}

### The project's own rows

{own}

## DC transfer

![transfer](plots/transfer.png)

![nonlinearity map](plots/nonlinearity.png)

The map is the residual of the least-squares fit of k·x·y + c over the 9 × 9 grid, in % FS. The
pattern is the cubic term k3·x·y·(x² + y²) of the model, which comes mostly from the squarers'
quartic term and lowers the product towards the corners of the grid.

## Figures at every corner

{figures}

The output common mode is the mean of outp and outn, from the curves run, and the other figures
are from the macro's sign-off run. The step is the common-mode tap's high-pass term on the product.
It leaves the correlator's mean alone, so the bandwidth row is taken 3 dB below the plateau above
it. The a/b figure is the response of a1 − b1 to the source, so it includes the input pole.

### Input capacitance

Each pin's capacitance is read from its current through rsrc at 10 MHz, with the pins driven
differentially.

{capacitance}

## Frequency response

![AC response](plots/ac_response.png)

### Bandwidth against the interface

The bandwidth row is judged with 200 fF on each output and 500 Ω in series with each input pin.
A user's stage may differ from that interface, so the table gives the bandwidth (the lower of the
two inputs, in MHz) on the extracted core at ss_hot, the corner where it is least, for other loads
and source resistances. The specification's limit is 100 MHz, and "below" marks a figure under it.

{sweep}

At the locked interface it is {locked} MHz. With 300 fF on each output it falls to {heavy_load} MHz,
and with 1 kΩ a pin to {heavy_source} MHz, while a 250 Ω source gives {light} MHz. No size was
changed for this table. More margin would come from the a/b node, whose area also sets the
feedthrough.

![bandwidth against load and source](plots/bandwidth_sweep.png)

## Noise

![noise density](plots/noise_density.png)

The density is referred to x with y at +150 mV DC, from .noise with noiseless source resistors, so
it is the macro's own noise.

## Power

{power}

## Trim

![offset before and after trim](plots/trim_offset.png)

![DAC transfer](plots/dac_transfer.png)

The DAC plot shows Vout at rest against the code value for the first mismatch sample of each
corner. Trim coverage is the trim range on the correcting side over the untrimmed offset's σ, per
corner, with a normal estimate of the share of parts that fall outside the range
(diasquare/coverage.py on the trim runs). Note that ss_cold and ss_hot share their process and
passives, and every sample is trimmed at 27 C and 1.8 V, so their trim figures are the same.

{coverage}

## Self-calibration

The macro's second mode sets the trim on chip at start-up. With cal_en high, trim_ctrl raises
park, which asks the PHY to hold x and y at common mode, and runs the production trim's search (the
sign read, then five bits) against the macro's own comparator, which reads the sign of Vout. Before
each of its six decisions the comparator auto-zeroes (640 clock cycles before the first, 19 before
each of the others, while the DAC settles) and then integrates Vout for 640 cycles, because the
macro's own output noise at rest is comparable to a trim step: 4593 cycles of 125 MHz in all. In
operation cal_en, cmp_az and cmp_strobe are low: the comparator is off, and every row above is
judged in that state.

{comparator}

The closed loop is one transient: the macro and the comparator in transistors in ngspice, trim_ctrl
compiled by Icarus and run inside it (d_cosim) through the kit's standard cells, a 125 MHz clock, and
seeded noise on Vout sized from the decision-noise estimate. The same bench then runs the production
search on the same sample. The table gives mean / σ / worst over {selfcal_samples} mismatch samples a
corner from `make selfcal`; the rows `selfcal_offset` and `selfcal_code` above are the sign-off run's
nominal circuit with an offset of about one untrimmed σ forced at the outputs.

{selfcal}

![one self-calibration at tt](plots/selfcal.png)

The plot is the tt sample of the run whose code moved furthest: Vout, the trim code, az, strobe and
dec through one calibration.

## Model

The model is the macro in the equations of its quarter-square form. It expands to
Vout = k·x·y + k3·x·y·(x² + y²) + fx·x + fy·y + c, with the dynamics H and the noise density
beside it, and its parameters come from block runs at the same corner on the same netlists, never
from the grid that `model_error` judges. Its k therefore differs from the grid fit's, which takes
up part of k3.

{model}

![model against transistors](plots/model_vs_transistors.png)

### Correlator bias

`make model` runs {symbols} symbols of MLT-3 data at 125 Mbaud as x, with an error of known
correlation as y, through the model with each sample's trimmed offset and feedthrough, from the trim
run {trim_run}. The bias is the shift of the settled correlation, in % FS.

{bias}

## Layout

![core layout](plots/core_layout.png)

The drawn core is described in the layout note.

## Runs

Each figure comes from one of these runs, and a row's Runs cell names the runs of its figures.
Every run folder holds the commit it ran at in commit.txt, because signoff records none.

{runs}
"""


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--signoff", required=True)
    parser.add_argument("--core", required=True)
    parser.add_argument("--schematic", required=True)
    parser.add_argument("--schematic-benches", required=True)
    parser.add_argument("--model", required=True)
    parser.add_argument("--model-bias", required=True)
    parser.add_argument("--curves", required=True)
    parser.add_argument("--sweep", required=True)
    parser.add_argument("--selfcal", required=True)
    parser.add_argument("--selfcal-samples", required=True)
    parser.add_argument("--out", default=str(ROOT / "doc/datasheet.md"))
    args = parser.parse_args()
    try:
        write(args)
    except MissingInput as exc:
        sys.exit(f"datasheet: {exc}")


if __name__ == "__main__":
    main()
