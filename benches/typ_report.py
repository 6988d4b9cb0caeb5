"""Report of make typ: the dc grid and power at tt, and the Vout-against-x plot (generated)."""
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from diasquare import ngspice  # noqa: E402
from diasquare.fit import GRID_MV, fit, read_grid  # noqa: E402

runs = ROOT / "build/signoff/diasquare.sim.dc/spec/dc/tt"
xs, ys, vout = read_grid(runs / "grid.log")
r = fit(xs, ys, vout)
power = ngspice.read_log(ROOT / "build/signoff/diasquare.sim.power/spec/power/tt/run.log", ["power_mw"])["power_mw"]

print("Vout (mV) at tt, core extracted, other blocks schematic (run: make typ -> signoff sim dc/power --corner tt)")
print("  y \\ x  " + "".join(f"{x:8.1f}" for x in GRID_MV))
for j, y in enumerate(GRID_MV):
    print(f"{y:8.1f} " + "".join(f"{vout[i][j] * 1e3:8.2f}" for i in range(9)))
print(f"FS = {r.fs * 1e3:.2f} mV   k = {r.k:.4f} 1/V   c = {r.c * 1e3:.3f} mV")
print(f"nonlinearity = {r.nonlin_pct:.2f} % FS (off-diagonal {r.offdiag_pct:.2f} % FS)   power = {power:.3f} mW")

import matplotlib  # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

fig, ax = plt.subplots(figsize=(5.2, 3.6), dpi=110)
for j, y in enumerate(GRID_MV):
    ax.plot(GRID_MV, [vout[i][j] * 1e3 for i in range(9)], marker="o", ms=3, lw=1, label=f"{y:+.1f}")
ax.set_xlabel("x = xp - xn (mV)")
ax.set_ylabel("Vout = outp - outn (mV)")
ax.set_title(f"diasquare at tt, extracted core: FS {r.fs * 1e3:.1f} mV, nonlinearity {r.nonlin_pct:.2f} % FS", fontsize=8)
ax.grid(alpha=0.3)
ax.legend(title="y (mV)", fontsize=6, title_fontsize=7, ncol=1, loc="center left", bbox_to_anchor=(1.0, 0.5))
fig.text(0.01, 0.01, "made by make typ (benches/typ_report.py) from signoff sim dc --corner tt", fontsize=6)
fig.tight_layout()
out = ROOT / "doc/plots/typ_vout_vs_x.png"
out.parent.mkdir(parents=True, exist_ok=True)
fig.savefig(out)
print(f"wrote {out.relative_to(ROOT)}")
