"""Bandwidth at ss_hot against the source resistance for three output loads, from the sweep run."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import plotting  # noqa: E402
import sweep  # noqa: E402
from runs import RunFolder  # noqa: E402


def run(args):
    folder = RunFolder(args.run, "bandwidth sweep run")
    grid = sweep.read(folder)
    fig, ax = plotting.figure(5.2, 3.2)
    for cload, colour in zip(sweep.CLOAD_FF, ("black", "tab:blue", "tab:red")):
        ax.plot(sweep.RSRC_OHM, [grid[(cload, r)] for r in sweep.RSRC_OHM], marker="o", ms=3, color=colour,
                label=f"{cload:.0f} fF")
    ax.axhline(100, color="0.5", lw=0.8, ls="--")
    ax.plot([500], [grid[(200.0, 500.0)]], "s", mfc="none", mec="black", ms=8)
    ax.annotate("locked interface", (500, grid[(200.0, 500.0)]), xytext=(540, grid[(200.0, 500.0)] + 1.2), fontsize=6)
    ax.set_xlabel("source resistance a pin, rsrc (Ω)")
    ax.set_ylabel("bandwidth, lower input (MHz)")
    ax.set_title("Bandwidth at ss_hot against the interface, extracted core", fontsize=9)
    ax.grid(alpha=0.3)
    ax.legend(title="cload", fontsize=7, title_fontsize=7)
    return plotting.save(fig, args.out, f"datasheet/plot_bandwidth_sweep.py, ac and ac_curves benches of {folder.path} "
                                        f"at {folder.commit()}")


plotting.main(run)
