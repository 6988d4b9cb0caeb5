"""The trim DAC's transfer: Vout against the code value at the trim point, from a trim run."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import plotting  # noqa: E402
import trim_runs  # noqa: E402
from runs import RunFolder  # noqa: E402


def run(args):
    folder = RunFolder(args.run, "sign-off run")
    found = trim_runs.results(folder)
    fig, ax = plotting.figure()
    for corner, items in found.items():
        first = items[0]
        vout = trim_runs.sweep(first, folder.label)
        codes = list(vout)
        ax.plot(codes, [100 * vout[c] * 1e3 / first["fs_mv"] for c in codes], lw=1, marker=".", ms=2,
                color=plotting.CORNER_COLOURS[corner], label=f"{corner}, sample {first['sample']}")
    ax.axhline(0, color="0.6", lw=0.6)
    ax.set_xlabel("trim code value (trim5 sign, trim4..trim0 magnitude)")
    ax.set_ylabel("Vout at rest (% FS)")
    ax.set_title("Trim DAC transfer at 27 C and 1.8 V, inputs at common mode", fontsize=9)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=6)
    return plotting.save(fig, args.out, f"datasheet/plot_dac.py, trim bench sweeps of {folder.path} at {folder.commit()}, "
                                        "extracted core, DAC schematic")


plotting.main(run)
