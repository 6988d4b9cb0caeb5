"""Output noise at 10 MHz split by block (noise_parts.log in $SIGNOFF_DIR)."""
import os
import re
import sys
from pathlib import Path

folder = Path(os.environ.get("SIGNOFF_DIR", "."))
log = (folder / "run.log").read_text(errors="replace")
if "Using SPARSE" not in log:
    sys.exit("noise: the run did not use the Sparse solver (KLU breaks .noise)")
values = {}
for line in (folder / "noise_parts.log").read_text().splitlines():
    m = re.match(r"\s*(\S+)\s*=\s*(\S+)\s*$", line)
    if m:
        values[m[1].lower()] = float(m[2])
total, inoise = values["onoise_spectrum"], values["inoise_spectrum"]
gain = total / inoise
# A device's total is the vector without a generator suffix (.id, .1overf, _thermal, ...).
device = re.compile(r"onoise\.m\.(xdut\..*)\.msky130_fd_pr__\w+$|onoise_r\.(xdut\..*?)(?<!_thermal)(?<!_1overf)$")
blocks = {"squarers": r"xdut\.xcore\.xs", "transconductors": r"xdut\.xcore\.xg", "loads": r"xdut\.xload",
          "bias": r"xdut\.xbias", "dac": r"xdut\.xdac"}
power = dict.fromkeys(blocks, 0.0)
for name, value in values.items():
    m = device.match(name)
    if not m:
        continue
    for block, pattern in blocks.items():
        if re.match(pattern, m[1] or m[2]):
            power[block] += value ** 2
summed = sum(power.values())
if abs(summed / total ** 2 - 1) > 0.01:
    sys.exit(f"noise: the parts add to {summed ** 0.5:.4g} V/rtHz, the total is {total:.4g}")
for block, p in power.items():
    print(f"in_{block}_nv = {p ** 0.5 / gain * 1e9:.3f}")
    print(f"share_{block}_pct = {100 * p / total ** 2:.2f}")
