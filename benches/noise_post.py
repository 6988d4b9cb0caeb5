"""Output noise at 10 MHz split by block (noise_parts.log in $SIGNOFF_DIR)."""
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from diasquare import devices  # noqa: E402

folder = Path(os.environ.get("SIGNOFF_DIR", "."))
log = (folder / "run.log").read_text(errors="replace")
if "Using SPARSE" not in log:
    sys.exit("noise: the run did not use the Sparse solver (KLU breaks .noise)")
netlist = devices.macro_devices(folder)
values = {}
for line in (folder / "noise_parts.log").read_text().splitlines():
    m = re.match(r"\s*(\S+)\s*=\s*(\S+)\s*$", line)
    if m:
        values[m[1].lower()] = float(m[2])
total, inoise = values["onoise_spectrum"], values["inoise_spectrum"]
gain = total / inoise

# A device's total is the vector without a generator suffix (.id, .1overf, _thermal, ...).
device = re.compile(r"onoise\.(m\.xdut\..*\.msky130_fd_pr__\w+)$|onoise_(r\.xdut\..*?)(?<!_thermal)(?<!_1overf)$")
groups = {"squarers": ("squarer", "squarer1", "squarer2"), "transconductors": ("gm1", "gm2"),
          "loads": ("load",), "bias": ("bias",), "dac": ("dac",), "comparator": ("cmp",), "dummies": ("dummy",)}
power = dict.fromkeys(groups, 0.0)
for name, value in values.items():
    m = device.match(name)
    if not m:
        continue
    path = devices.lookup(m[1] or m[2], netlist)
    part = devices.block(path, *netlist[path])
    group = next(g for g, parts in groups.items() if part in parts)
    power[group] += value ** 2
summed = sum(power.values())
if abs(summed / total ** 2 - 1) > 0.01:
    sys.exit(f"noise: the parts add to {summed ** 0.5:.4g} V/rtHz, the total is {total:.4g}")
for group, p in power.items():
    if group != "dummies":
        print(f"in_{group}_nv = {p ** 0.5 / gain * 1e9:.3f}")
        print(f"share_{group}_pct = {100 * p / total ** 2:.2f}")
