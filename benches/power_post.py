"""Each block's share of the idle supply current, summed where it leaves the block for VSS."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from diasquare import devices, ngspice  # noqa: E402

folder = Path(os.environ.get("SIGNOFF_DIR", "."))
netlist = devices.macro_devices(folder)
idd = ngspice.values((folder / "run.log").read_text(errors="replace"), ["idd_ua"])["idd_ua"] * 1e-6

shares = dict.fromkeys(["bias", "gm1", "gm2", "squarer1", "squarer2", "dac", "cmp"], 0.0)
counted = set()  # a kit resistor is a string of parts that carry one current; a kit PNP has its collector on VSS
for log, quantity, ends in (("power_mos.log", "id", (0, 2)), ("power_res.log", "i", (0, 1)),
                            ("power_bjt.log", "ie", (0, 2))):
    for name, row in devices.show_values((folder / log).read_text()).items():
        if ".xdut." not in name:
            continue  # the bench's own sources
        path = devices.lookup(name, netlist)
        model, nets = netlist[path]
        # a device with one channel end on VSS passes its current to ground
        if [nets[k] for k in ends].count("vss") != 1 or path in counted:
            continue
        counted.add(path)
        part = devices.block(path, model, nets)
        if part not in shares:
            sys.exit(f"power: {path} ({part}) passes {row[quantity]} A to VSS")
        shares[part] += abs(row[quantity])

total = sum(shares.values())
for part, current in shares.items():
    print(f"idd_{part}_ua = {current * 1e6:.3f}")
print(f"idd_sum_ua = {total * 1e6:.3f}")
print(f"idd_sum_err_pct = {100 * (total - idd) / idd:.4f}")
if abs(total - idd) > 0.005 * idd:
    sys.exit("power: the block shares miss idd_ua by more than 0.5 %, so a branch is uncounted")
