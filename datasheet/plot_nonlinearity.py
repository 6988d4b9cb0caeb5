"""Nonlinearity map: the residual of the k·x·y + c fit over the 9 x 9 grid at every corner."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from diasquare import ngspice  # noqa: E402
from diasquare.fit import GRID_MV, fit, read_grid  # noqa: E402
import plotting  # noqa: E402
from runs import CORNERS, MissingInput, RunFolder  # noqa: E402


def run(args):
    folder = RunFolder(args.run, "sign-off run")
    maps = {}
    for corner in CORNERS:
        try:
            xs, ys, vout = read_grid(folder.file(f"spec/dc/{corner}/grid.log"))
        except ngspice.SimulationError as exc:
            raise MissingInput(f"sign-off run: {exc}")
        result = fit(xs, ys, vout)
        x, y = np.meshgrid(xs, ys, indexing="ij")
        maps[corner] = (100 * (np.asarray(vout) - result.k * x * y - result.c) / result.fs, result.nonlin_pct)
    bound = max(np.abs(m).max() for m, _ in maps.values())
    fig, axes = plotting.figure(9, 2.6, ncols=len(CORNERS), sharey=True)
    fig.subplots_adjust(left=0.06, right=0.9, bottom=0.2, top=0.85, wspace=0.08)
    ticks = [0, 2, 4, 6, 8]
    for ax, (corner, (residual, worst)) in zip(axes, maps.items()):
        image = ax.imshow(residual.T, origin="lower", cmap="RdBu_r", vmin=-bound, vmax=bound)
        ax.set_title(f"{corner}\nworst {worst:.2f} % FS", fontsize=8)
        ax.set_xticks(ticks, [f"{GRID_MV[t]:.0f}" for t in ticks], fontsize=6)
        ax.set_yticks(ticks, [f"{GRID_MV[t]:.0f}" for t in ticks], fontsize=6)
        ax.set_xlabel("x (mV)", fontsize=7)
    axes[0].set_ylabel("y (mV)", fontsize=7)
    bar = fig.colorbar(image, cax=fig.add_axes([0.92, 0.2, 0.012, 0.65]))
    bar.set_label("residual (% FS)", fontsize=7)
    bar.ax.tick_params(labelsize=6)
    fig.text(0.01, 0.005, f"datasheet/plot_nonlinearity.py, dc bench of {folder.path} at {folder.commit()}, extracted core",
             fontsize=5.5, color="0.35", va="bottom")
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out)
    return out


plotting.main(run)
