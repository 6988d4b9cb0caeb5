"""Input-referred noise density at every corner, from a run of the noise_curves bench."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import plotting  # noqa: E402
from runs import CORNERS, MissingInput, RunFolder, read_columns  # noqa: E402


def run(args):
    folder = RunFolder(args.run, "curves run")
    fig, ax = plotting.figure()
    for corner in CORNERS:
        # KLU gives wrong .noise results here, so a run that did not use the Sparse solver is refused
        if "Using SPARSE" not in folder.file(f"spec/noise_curves/{corner}/run.log").read_text(errors="replace"):
            raise MissingInput(f"{folder.label}: spec/noise_curves/{corner}/run.log shows no Sparse solver")
        data = read_columns(folder.file(f"spec/noise_curves/{corner}/noise_density.txt"),
                            ["frequency", "inoise_spectrum"], folder.label)
        ax.loglog([f / 1e6 for f in data["frequency"]], [v * 1e9 for v in data["inoise_spectrum"]],
                  color=plotting.CORNER_COLOURS[corner], lw=1, label=corner)
    ax.axhline(40, color="0.5", lw=0.8, ls="--")
    ax.text(0.12, 42, "stretch row 40 nV/√Hz at 10 MHz", fontsize=6, color="0.4")
    ax.axvline(10, color="0.7", lw=0.6, ls=":")
    ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel("input-referred noise on x (nV/√Hz)")
    ax.set_title("Noise density, y at +150 mV DC, extracted core", fontsize=9)
    ax.grid(alpha=0.3, which="both")
    ax.legend(fontsize=7)
    return plotting.save(fig, args.out, f"datasheet/plot_noise.py, noise_curves bench of {folder.path} at {folder.commit()}")


plotting.main(run)
