"""headroom post: least Vds - Vdsat over the macro's MOS devices [R1, R2].

Reads the tables that `show m : vds vdsat id` wrote for the five input points (headroom_0..4.log in
$SIGNOFF_DIR). ngspice reports both polarities with the type's sign, so Vds - Vdsat > 0 is saturation.
Devices carrying under 1 nA (logic at rest, switches that are off) or with under 20 mV across them
(switches that are on, meant to be in triode) are not held to saturation. Two kinds may leave it by
design, and their least margin is printed apart as triode_ok_margin_mv: the squarer tails and the
DAC's replica tail (xmt, xmtr: dp - dn does not depend on IT), and the lower devices of the DAC's
series stacks (unit stacks xmurb, xmub and the vbn copy xmnr1-3: a stack works as one longer device,
its lower parts in triode).
Also load_steer_pct: how far the grid's corners steer the transconductors' diode loads,
|Ia - Ib| / (Ia + Ib) (100 % would cut one load off; the second review's case 1).
Prints vds_margin_mv (the least over the devices held to saturation), the device it belongs to,
triode_ok_margin_mv, and the count of devices read; a missing table or an unreadable line fails the run.
"""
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
