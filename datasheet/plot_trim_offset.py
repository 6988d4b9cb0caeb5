"""Offset before and after the production trim, per mismatch sample and corner, from a trim run."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import plotting  # noqa: E402
import trim_runs  # noqa: E402
from runs import RunFolder  # noqa: E402


def run(args):
    folder = RunFolder(args.run, "sign-off run")
    found = trim_runs.results(folder)
    fig, axes = plotting.figure(7.5, 3.2, ncols=2)
    for corner, items in found.items():
        colour = plotting.CORNER_COLOURS[corner]
        samples = [r["sample"] for r in items]
        before = [100 * r["offset_before_mv"] / r["fs_mv"] for r in items]
        after = [100 * r["offset_after_mv"] / r["fs_mv"] for r in items]
        axes[0].plot(samples, before, "o", ms=3, color=colour, label=corner)
        axes[1].plot(samples, after, "o", ms=3, color=colour, label=corner)
    axes[0].set_title("Untrimmed offset (code 0)", fontsize=9)
    axes[1].set_title("Offset after trim, at 27 C and 1.8 V", fontsize=9)
    for ax in axes:
        ax.set_xlabel("mismatch sample")
        ax.grid(alpha=0.3)
    axes[0].set_ylabel("offset (% FS)")
    for bound in (-0.75, 0.75):
        axes[1].axhline(bound, color="0.5", lw=0.8, ls="--")
    axes[1].set_ylim(-1, 1)
    axes[0].legend(fontsize=6, ncol=2)
    count = len(next(iter(found.values())))
    return plotting.save(fig, args.out, f"datasheet/plot_trim_offset.py, trim bench of {folder.path} at {folder.commit()}, "
                                        f"{count} samples a corner, extracted core")


plotting.main(run)
