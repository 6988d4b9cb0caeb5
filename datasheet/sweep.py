"""The bandwidth at ss_hot against the output load and the source resistance, from a sweep run of
the ac bench (its bandwidth row) and the ac_curves bench (the load and source that ran)."""
import re

from runs import MissingInput

CORNER = "ss_hot"
CLOAD_FF = [200.0, 250.0, 300.0]
RSRC_OHM = [250.0, 500.0, 750.0, 1000.0]
AT = f"--at cload={','.join(f'{c:g}e-15' for c in CLOAD_FF)} --at rsrc={','.join(f'{r:g}' for r in RSRC_OHM)}"


def conditions(where):
    """(cload in fF, rsrc in Ohm) of a point label such as 'ss_hot cload=2.5e-13 rsrc=750.0'."""
    found = dict(re.findall(r"(\w+)=(\S+)", where))
    if not where.startswith(CORNER + " ") or set(found) != {"cload", "rsrc"}:
        raise MissingInput(f"bandwidth sweep run: point {where!r} is not {CORNER} with cload and rsrc set")
    return round(float(found["cload"]) * 1e15, 3), round(float(found["rsrc"]), 3)


def read(folder):
    """{(cload_ff, rsrc_ohm): bandwidth in MHz}, every point of the grid present, each checked against
    the load and source that its ac_curves run read from the instances."""
    grid = {}
    for bench in ("ac", "ac_curves"):
        if folder.core_netlist(bench) != "extracted":
            raise MissingInput(f"{folder.label}: the {bench} bench simulated the core schematic, not extracted")
    for value in folder.values().get("bandwidth", []):
        grid[conditions(value.where)] = value.value
    missing = [(c, r) for c in CLOAD_FF for r in RSRC_OHM if (c, r) not in grid]
    if missing:
        raise MissingInput(f"{folder.label}: no bandwidth in {folder.path / 'spec/values.csv'} at "
                           + ", ".join(f"{c:g} fF and {r:g} Ohm" for c, r in missing))
    checked = set()
    for point in folder.points("ac_curves"):
        ran = folder.log("ac_curves", point.name, ["cload_ff", "rsrc_ohm"])
        key = (round(ran["cload_ff"], 3), round(ran["rsrc_ohm"], 3))
        if key not in grid:
            raise MissingInput(f"{folder.label}: {point} ran {key[0]:g} fF and {key[1]:g} Ohm, a point outside the sweep")
        checked.add(key)
    if unchecked := [key for key in grid if key not in checked]:
        raise MissingInput(f"{folder.label}: no ac_curves run shows the load and source of "
                           + ", ".join(f"{c:g} fF and {r:g} Ohm" for c, r in unchecked))
    return grid
