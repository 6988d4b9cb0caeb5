"""Least Vds - Vdsat over the macro's MOS devices, and the load steering."""
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from diasquare import devices  # noqa: E402

folder = Path(os.environ.get("SIGNOFF_DIR", "."))
netlist = devices.macro_devices(folder)
worst, worst_name, tail, count, source = None, "", None, 0, None
steer = 0.0  # |Ia - Ib| / (Ia + Ib) of the diode loads, worst over both cells and the five points
for point in range(5):
    table = devices.show_values((folder / f"headroom_{point}.log").read_text())
    loads = {}
    for name, row in table.items():
        vds, vdsat, ident = row["vds"], row["vdsat"], row["id"]
        path = devices.lookup(name, netlist)
        model, nets = netlist[path]
        part = devices.block(path, model, nets)
        count += 1
        # an extracted device may have its drain and source named the other way round
        margin = abs(vds) - abs(vdsat)

        # diode loads: drain on gate, in a transconductor
        if part in ("gm1", "gm2") and "pfet" in model and nets[0] == nets[1]:
            side = loads.setdefault(part, {})
            side[nets[0]] = side.get(nets[0], 0.0) + abs(ident)

        # Squarer and replica tails may leave saturation (dp - dn does not depend on IT), as may
        # the source-side devices of the DAC's series stacks; their margin is printed apart.
        # Off devices (under 1 nA) and on switches (under 20 mV) are not held to saturation.
        squarer_tail = part.startswith("squarer") and nets[1] == "vbsq"
        if squarer_tail or re.search(r"\.xdac\.(xmu(r?)b\w*|xmt[xy]r[1-9]|xmtr|xm[bl][ab])$", path):
            tail = margin if tail is None else min(tail, margin)
            if squarer_tail and point == 0:
                source = abs(vds)
        elif abs(ident) >= 1e-9 and abs(vds) >= 0.02 and (worst is None or margin < worst):
            worst, worst_name = margin, f"{path} at point {point}"
    if sorted(loads) != ["gm1", "gm2"] or any(len(side) != 2 for side in loads.values()):
        sys.exit(f"headroom: the loads of both transconductors were not read at point {point}")
    for side in loads.values():
        ia, ib = side.values()
        steer = max(steer, abs(ia - ib) / (ia + ib))
if worst is None or tail is None or source is None:
    sys.exit("headroom: no device was read")
print(f"vds_margin_mv = {worst * 1e3:.1f}")
print(f"triode_ok_margin_mv = {tail * 1e3:.1f}")
print(f"squarer_source_mv = {source * 1e3:.1f}")
print(f"devices_read = {count}")
print(f"load_steer_pct = {steer * 100:.1f}")
print(f"# least margin: {worst_name}")
