"""Fit of the dc grid (grid.log in $SIGNOFF_DIR)."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from diasquare.fit import fit, read_grid  # noqa: E402

xs, ys, vout = read_grid(Path(os.environ.get("SIGNOFF_DIR", ".")) / "grid.log")
r = fit(xs, ys, vout)
print(f"nonlin_pct = {r.nonlin_pct:.4f}")
print(f"offdiag_pct = {r.offdiag_pct:.4f}")
print(f"fs_mv = {r.fs * 1e3:.4f}")
print(f"gain = {r.k:.5f}")
print(f"offset_mv = {vout[4][4] * 1e3:.4f}")
