"""Shared look of the datasheet's plots: small PNGs with the run that made them in the corner."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CORNER_COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:red", "ff_hot": "tab:orange", "sf_cold": "tab:green"}


def figure(width=5.2, height=3.4, **grid):
    return plt.subplots(figsize=(width, height), dpi=100, **grid)


def save(fig, out, made_by):
    """Write the PNG with a footer naming its script and run; return the path relative to the root."""
    fig.text(0.01, 0.005, made_by, fontsize=5.5, color="0.35", va="bottom")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out)
    plt.close(fig)
    return out


def main(run):
    """Run a plot script's body on --run and --out, turning a missing input into an exit with its reason."""
    from runs import MissingInput
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    try:
        out = run(args)
    except MissingInput as exc:
        sys.exit(f"{Path(sys.argv[0]).name}: {exc}")
    print(f"wrote {out}")
