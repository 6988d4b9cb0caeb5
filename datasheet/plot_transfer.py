"""Transfer plot: Vout against x for five values of y, at tt, from a run's dc grid."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from diasquare import ngspice  # noqa: E402
from diasquare.fit import GRID_MV, fit, read_grid  # noqa: E402
import plotting  # noqa: E402
from runs import MissingInput, RunFolder  # noqa: E402

SHOWN_Y_MV = [-150.0, -75.0, 0.0, 75.0, 150.0]


def run(args):
    folder = RunFolder(args.run, "sign-off run")
    try:
        xs, ys, vout = read_grid(folder.file("spec/dc/tt/grid.log"))
    except ngspice.SimulationError as exc:
        raise MissingInput(f"sign-off run: {exc}")
    result = fit(xs, ys, vout)
    fig, ax = plotting.figure()
    for y in SHOWN_Y_MV:
        j = GRID_MV.index(y)
        ax.plot(GRID_MV, [vout[i][j] * 1e3 for i in range(len(GRID_MV))], marker="o", ms=3, lw=1, label=f"{y:+.0f}")
    ax.set_xlabel("x = xp − xn (mV)")
    ax.set_ylabel("Vout = outp − outn (mV)")
    ax.set_title(f"Transfer at tt, extracted core (FS {result.fs * 1e3:.1f} mV, k {result.k:.2f} /V)", fontsize=9)
    ax.grid(alpha=0.3)
    ax.legend(title="y (mV)", fontsize=7, title_fontsize=7, loc="upper left")
    return plotting.save(fig, args.out, f"datasheet/plot_transfer.py, dc bench of {folder.path} at {folder.commit()}")


plotting.main(run)
