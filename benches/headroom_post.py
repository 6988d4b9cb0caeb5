"""Least Vds - Vdsat over the macro's MOS devices, and the load steering."""
import os
import re
import sys
from pathlib import Path

folder = Path(os.environ.get("SIGNOFF_DIR", "."))
worst, worst_name, tail, count = None, "", None, 0
steer = 0.0  # the diode loads' steering |Ia - Ib| / (Ia + Ib), worst over both cells and the five points
for point in range(5):
    text = (folder / f"headroom_{point}.log").read_text()
    names, rows, loads = [], {}, {}
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "device":
            names, rows = words[1:], {}
        elif words[0] in ("vds", "vdsat", "id"):
            rows[words[0]] = [float(w) for w in words[1:]]
            if len(rows[words[0]]) != len(names):
                sys.exit(f"headroom: a short row in headroom_{point}.log: {line.strip()}")
            if len(rows) == 3:
                for name, vds, vdsat, ident in zip(names, rows["vds"], rows["vdsat"], rows["id"]):
                    count += 1
                    load = re.search(r"\.(xg[pm])\.xml([ab])", name)
                    if load:
                        loads.setdefault(load[1], {})[load[2]] = abs(ident)
                    margin = vds - vdsat
                    # Squarer and replica tails may leave saturation (dp - dn does not depend on IT),
                    # as may the lower devices of the DAC's series stacks; their margin is printed apart.
                    # Off devices (under 1 nA) and on switches (under 20 mV) are not held to saturation.
                    if re.search(r"\.xs\d\.xmt|\.xdac\.(xmu(r?)b|xmnr[123]|xmtr)", name):
                        tail = margin if tail is None else min(tail, margin)
                    elif abs(ident) >= 1e-9 and abs(vds) >= 0.02 and (worst is None or margin < worst):
                        worst, worst_name = margin, f"{name} at point {point}"
    for cell, pair in loads.items():
        if set(pair) != {"a", "b"}:
            sys.exit(f"headroom: the loads of {cell} were not both read at point {point}")
        steer = max(steer, abs(pair["a"] - pair["b"]) / (pair["a"] + pair["b"]))
    if len(loads) != 2:
        sys.exit(f"headroom: {len(loads)} of the two transconductors' loads were read at point {point}")
if worst is None or tail is None:
    sys.exit("headroom: no device was read")
print(f"vds_margin_mv = {worst * 1e3:.1f}")
print(f"triode_ok_margin_mv = {tail * 1e3:.1f}")
print(f"devices_read = {count}")
print(f"load_steer_pct = {steer * 100:.1f}")
print(f"# least margin: {worst_name}")
