"""Report of make model: the model bench's figures at tt, its plot against the transistors, and the
correlator's bias over a long MLT-3 record for each sample of a trim run."""
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from diasquare import model, ngspice  # noqa: E402
from diasquare.fit import GRID_MV, fit, read_grid  # noqa: E402

RUNS = ROOT / "build/signoff/diasquare.sim.model/spec/model"
OUT = ROOT / "build/model/correlator_bias.json"
PLOT = ROOT / "doc/plots/model_vs_transistors.png"
SYMBOLS = 1 << 16
DATA_SEED = 20
FIGURES = ["err_pct", "fs_mv", "k", "k3", "fx_pct", "fy_pct", "c_mv", "nonlin_pct", "pole_in_mhz",
           "pole_ab_mhz", "pole_out_mhz", "step", "step_mhz", "bw_mhz", "in_nv", "h_err_db",
           "noise_err_pct"]


def fail(message):
    sys.exit(f"make model: {message}")


def fitted_model(corner):
    path = RUNS / corner / "model.json"
    if not path.is_file():
        fail(f"no model at {corner}: {path.relative_to(ROOT)} is missing "
             f"(signoff sim signoff/diasquare.toml model --corner {corner})")
    return model.Model.from_json(path.read_text())


def samples(trim):
    """(corner, sample, offset after trim V, FS V, e1 V, e2 V) for each sample of the trim run."""
    results = sorted(trim.glob("**/trim_result.json"))
    if not results:
        fail(f"{trim} holds no trim_result.json (a trim run: signoff sim signoff/diasquare.toml trim)")
    found = []
    for path in results:
        log = path.parent / "command.log"
        if not log.is_file():
            fail(f"{log} is missing beside {path.name}")
        try:
            result = json.loads(path.read_text())
            offset, fs = result["offset_after_mv"] * 1e-3, result["fs_mv"] * 1e-3
            corner, sample = str(result["corner"]), int(result["seed"])
        except (ValueError, KeyError, TypeError) as exc:
            fail(f"{path} cannot be read: {exc!r}")
        try:
            gm = ngspice.read_log(log, ["gm_offset1_mv", "gm_offset2_mv"])
        except ngspice.SimulationError as exc:
            fail(str(exc))
        found.append((corner, sample, offset, fs, gm["gm_offset1_mv"] * 1e-3, gm["gm_offset2_mv"] * 1e-3))
    return found


def plot(fitted, folder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    xs, ys, vout = read_grid(folder / "grid.log")
    transistors = np.array(vout)
    fs = fit(xs, ys, vout).fs
    fine = np.linspace(xs[0], xs[-1], 121)
    shown = [0, 2, 4, 6, 8]
    fig, (left, right) = plt.subplots(1, 2, figsize=(7.2, 3.0), dpi=100)
    for n, j in enumerate(shown):
        color = f"C{n}"
        left.plot(np.array(xs) * 1e3, transistors[:, j] * 1e3, "o", ms=3, color=color, label=f"{GRID_MV[j]:+.0f}")
        left.plot(fine * 1e3, fitted.vout(fine, ys[j]) * 1e3, "-", lw=1, color=color)
        error = (fitted.vout(np.array(xs), ys[j]) - transistors[:, j]) / fs * 100
        right.plot(np.array(xs) * 1e3, error, "o-", ms=3, lw=1, color=color)
    left.set_xlabel("x (mV)")
    left.set_ylabel("Vout (mV)")
    left.legend(title="y (mV)", fontsize=6, title_fontsize=6)
    left.set_title("transistors (dots) and model (lines)", fontsize=8)
    right.set_xlabel("x (mV)")
    right.set_ylabel("model - transistors (% FS)")
    right.axhline(1, color="grey", lw=0.8, ls="--")
    right.axhline(-1, color="grey", lw=0.8, ls="--")
    right.set_title("error on the 9 x 9 grid (limit 1 % FS)", fontsize=8)
    for ax in (left, right):
        ax.grid(alpha=0.3)
        ax.tick_params(labelsize=7)
    fig.text(0.01, 0.01, "tt, extracted core; made by make model (benches/model_report.py) "
             "from signoff sim model --corner tt", fontsize=6)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    PLOT.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(PLOT)
    print(f"wrote {PLOT.relative_to(ROOT)}")


def main():
    if len(sys.argv) != 2 or not sys.argv[1]:
        fail("name a trim run folder: make model TRIM=build/signoff/diasquare.sim.trim")
    trim = Path(sys.argv[1])
    if not trim.is_dir():
        fail(f"the trim run folder {trim} does not exist")
    found = samples(trim)

    folder = RUNS / "tt"
    try:
        figures = ngspice.read_log(folder / "command.log", FIGURES)
    except ngspice.SimulationError as exc:
        fail(str(exc))
    print("Model at tt, from block runs of the extracted core (signoff sim signoff/diasquare.toml model --corner tt)")
    for name in FIGURES:
        print(f"  model.{name} = {figures[name]:g}")
    fitted = fitted_model("tt")
    plot(fitted, folder)

    x, w, rate = model.record(SYMBOLS, DATA_SEED)
    rows = []
    for corner, sample, offset, fs, e1, e2 in found:
        biased = model.trimmed(fitted_model(corner), offset, e1, e2)
        bias = model.correlator_bias(biased, x, w, rate)
        rows.append({"corner": corner, "sample": sample, "bias_pct": round(bias / fs * 100, 5)})
    report = {"trim_run": str(trim), "symbols": SYMBOLS, "seeds": rows}
    OUT.parent.mkdir(parents=True, exist_ok=True)
    OUT.write_text(json.dumps(report, indent=1) + "\n")
    print(f"Correlator bias over {SYMBOLS} MLT-3 symbols at 125 Mbaud (model; {OUT.relative_to(ROOT)}):")
    print(json.dumps(report, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
