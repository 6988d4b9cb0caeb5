"""AC response of both inputs at every corner, from a run of the ac_curves bench."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import plotting  # noqa: E402
from runs import CORNERS, RunFolder, read_columns  # noqa: E402


def run(args):
    folder = RunFolder(args.run, "curves run")
    fig, axes = plotting.figure(7.5, 3.2, ncols=2, sharey=True)
    for ax, (path, other) in zip(axes, (("x", "y"), ("y", "x"))):
        for corner in CORNERS:
            data = read_columns(folder.file(f"spec/ac_curves/{corner}/ac_{path}.txt"), ["frequency", "gain_db"], folder.label)
            low = data["gain_db"][0]
            ax.semilogx([f / 1e6 for f in data["frequency"]], [g - low for g in data["gain_db"]],
                        color=plotting.CORNER_COLOURS[corner], lw=1, label=corner)
        ax.set_title(f"AC on {path}, {other} at +150 mV DC", fontsize=9)
        ax.set_xlabel("frequency (MHz)")
        ax.set_xlim(0.01, 10e3)
        ax.set_ylim(-30, 10)
        ax.axhline(-3, color="0.6", lw=0.6, ls="--")
        ax.grid(alpha=0.3, which="both")
    axes[0].set_ylabel("Vout gain over its 10 kHz value (dB)")
    axes[1].legend(fontsize=7, loc="lower left")
    return plotting.save(fig, args.out, f"datasheet/plot_ac.py, ac_curves bench of {folder.path} at {folder.commit()}, extracted core")


plotting.main(run)
