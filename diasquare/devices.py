"""The macro's devices with their nets, from the netlist that a run simulated."""
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


class NetlistError(ValueError):
    """A device name or netlist that cannot be resolved."""


def read_subckts(*texts):
    """{subckt: (ports, [(instance, words)])}, names in lower case."""
    subckts, current = {}, None
    for text in texts:
        lines = []
        for line in text.splitlines():
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        for line in lines:
            words = line.lower().split()
            if not words or words[0].startswith("*"):
                continue
            if words[0] == ".subckt":
                current = words[1]
                subckts[current] = ([w for w in words[2:] if "=" not in w], [])
            elif words[0] == ".ends":
                current = None
            elif current and words[0][0] in "xmr":
                subckts[current][1].append((words[0], words[1:]))
    return subckts


def flatten(subckts, top="diasquare", instance="xdut"):
    """{path: (model, nets)} for every kit device under the top cell, path as xdut.xcore.xgp.xmla.

    Nets are named in the top cell's scope with levels joined by '_', so that a net inside a cell
    reads the same in a hierarchical schematic (xcore/xs1/s) and a flat extraction (xs1_s in core).
    """
    if top not in subckts:
        raise NetlistError(f"no subcircuit {top}")
    devices = {}
    stack = [(top, instance, {}, "")]
    while stack:
        cell, path, mapping, scope = stack.pop()
        for name, words in subckts[cell][1]:
            nodes = []
            for word in words:
                if "=" in word:
                    break
                nodes.append(word)
            if len(nodes) < 2:
                raise NetlistError(f"instance {name} in {cell} has no nodes")
            model, nets = nodes[-1], [mapping.get(node, scope + node) for node in nodes[:-1]]
            if model in subckts:
                ports = subckts[model][0]
                if len(ports) != len(nets):
                    raise NetlistError(f"{name} in {cell} has {len(nets)} nodes, {model} has {len(ports)} ports")
                stack.append((model, f"{path}.{name}", dict(zip(ports, nets)), scope + name + "_"))
            else:
                devices[f"{path}.{name}"] = (model, nets)
    return devices


def macro_devices(folder):
    """The devices of the cells that a run simulated (cells.spice in its folder), under the macro's top."""
    cells = Path(folder) / "cells.spice"
    top = ROOT / "spice" / "diasquare.spice"
    return flatten(read_subckts(cells.read_text(), top.read_text()))


def show_values(text):
    """{device: {quantity: value}} from the tables that ngspice's show writes; a short row raises."""
    found, names = {}, []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] == "model":
            continue
        if words[0].endswith(":"):
            names = []  # a device kind's heading
        elif words[0] == "device":
            names = words[1:]
        elif names and len(words) > 1:
            if len(words) - 1 != len(names):
                raise NetlistError(f"a short row in a show table: {line.strip()}")
            for name, value in zip(names, words[1:]):
                found.setdefault(name, {})[words[0]] = float(value)
    return found


def lookup(name, devices):
    """Path of the device that ngspice calls name; show cuts names short, so a unique prefix will do."""
    kind, _, rest = name.lower().partition(".")
    if not rest.startswith("xdut."):
        raise NetlistError(f"not a device of the macro: {name}")
    found = [path for path in devices if (path + ".").startswith(rest) or rest.startswith(path + ".")]
    if len(found) != 1:
        raise NetlistError(f"{name} names {len(found)} devices of the netlist")
    return found[0]


def block(path, model, nets):
    """The block of a device: bias, load, dac, cmp, gm1, gm2, squarer1, squarer2, squarer or dummy."""
    instance = path.split(".")[1]
    if instance != "xcore":
        if instance not in ("xbias", "xload", "xdac", "xcmp"):
            raise NetlistError(f"{path} is in no block of the macro")
        return instance[1:]
    if len(set(nets)) == 1 or set(nets) <= {"vss", "vdd"}:
        return "dummy"
    if "res" in model:
        # tap resistors; a middle segment has only unnamed nets
        for net in nets:
            if net.startswith(("xcore_xs1_", "xcore_xs2_")):
                return "squarer" + net[8]
            if net in ("xcore_a1", "xcore_b1", "xcore_a2", "xcore_b2"):
                return "squarer" + net[-1]
        return "squarer"
    for net in nets:
        for prefix, part in (("xcore_xs1_", "squarer1"), ("xcore_xs2_", "squarer2"),
                             ("xcore_xgp_", "gm1"), ("xcore_xgm_", "gm2")):
            if net.startswith(prefix):
                return part
    for net in nets:
        if net in ("xcore_a1", "xcore_b1"):
            return "gm1"
        if net in ("xcore_a2", "xcore_b2"):
            return "gm2"
    raise NetlistError(f"{path} on {nets} is in no block of the core")
