"""Generates doc/blocks/bias_temp.png from the bias_probe runs of `make doc/blocks/bias_temp.png`."""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
RUNS = ROOT / "build/signoff/diasquare.sim.bias_probe/spec/bias_probe"
CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold"]  # ss_cold stands for ss_hot: one sweep covers both
PANELS = [(1, 1e3, "Vov0 = vgs - vth of M1 at IT/4 (mV)"), (3, 1e6, "IT, squarer tail at Vds 0.3 V (uA)"),
          (5, 1e6, "vbn tail W=48 L=1 at Vds 0.25 V (uA)")]

figure, axes = plt.subplots(1, 3, figsize=(10.5, 3.2))
for corner in CORNERS:
    data = RUNS / corner / "tempsweep.dat"
    if not data.exists():
        sys.exit(f"bias_temp_plot: {data} is missing; run the bias_probe bench first")
    table = np.loadtxt(data)
    for axis, (column, scale, label) in zip(axes, PANELS):
        axis.plot(table[:, 0], np.abs(table[:, column]) * scale, label=corner)
        axis.set_xlabel("temperature (C)")
        axis.set_ylabel(label, fontsize=8)
        axis.grid(alpha=0.3)
axes[0].legend(fontsize=7)
figure.suptitle("bias: squarer-tail overdrive and tail currents against temperature (bias_probe, schematic)", fontsize=9)
figure.tight_layout()
figure.savefig(ROOT / "doc/blocks/bias_temp.png", dpi=90)
