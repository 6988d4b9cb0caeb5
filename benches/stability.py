"""Loop gain of the macro's two loops by double injection, each opened at one gate."""
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from diasquare import ngspice  # noqa: E402

HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
FOLDER = Path(os.environ.get("SIGNOFF_DIR", "."))
DECK = ROOT / "benches" / "stability.sp"
FIGURES = ["pm_deg", "ugf_mhz", "t_dc_db", "t_dc_deg"]


def split_gate(text, cell, devices, net, probe_net):
    """text with the gates of devices in cell moved from net to probe_net (exactly one line each)."""
    lines = []
    inside = False
    moved = dict.fromkeys(devices, 0)
    for line in text.splitlines():
        words = line.split()
        low = [w.lower() for w in words]
        if low[:1] == [".subckt"]:
            inside = len(low) > 1 and low[1] == cell
        elif low[:1] == [".ends"]:
            inside = False
        elif inside and low[:1] and low[0] in moved:
            if len(words) < 5 or low[2] != net:
                raise ngspice.SimulationError(f"{low[0]} in {cell} has its gate on {words[2:3]}, not {net}")
            words[2] = probe_net
            line = " ".join(words)
            moved[low[0]] += 1
        lines.append(line)
    for device, count in moved.items():
        if count != 1:
            raise ngspice.SimulationError(f"found {count} lines of {device} in {cell}, not one")
    return "\n".join(lines) + "\n"


# Each loop: the cell, its instance, the devices whose gates are opened, the gates' net, the net
# the gates move to, and the figures' suffix. The DAC's bandgap loop is opened at every gate on pg
# (both branch sources, their cascodes and the start-up copy), since each closes a path. The deck is
# written for that loop; the bias loop reuses it on its own nodes.
LOOPS = [
    ("trimdac", "xdac", ("xmba", "xmbac", "xmbb", "xmbbc", "xmstk"), "pg", "pg_mb", ""),
    ("bias", "xbias", ("xmw",), "w", "w_mw", "_vbsq"),
]


def main():
    title, body = ngspice.project_deck(DECK, ROOT)
    deck = "\n".join(body)

    for cell, instance, devices, net, probe_net, suffix in LOOPS:
        cells = FOLDER / f"loop_cells{suffix}.spice"
        cells.write_text(split_gate(Path(NETLIST).read_text(), cell, devices, net, probe_net))
        loop = deck.replace("xdut.xdac.pg_mb", f"xdut.{instance}.{probe_net}")
        loop = loop.replace("xdut.xdac.pg", f"xdut.{instance}.{net}")
        text = "\n".join([title, f".include {HEADER}", f".include {cells}", loop]) + "\n"

        got = ngspice.values(ngspice.run(text, FOLDER, f"stability{suffix}"), FIGURES)
        if got["t_dc_db"] <= 0 or abs(got["t_dc_deg"]) > 10:
            raise ngspice.SimulationError(f"{cell} loop: T at 1 Hz is {got['t_dc_db']:.2f} dB at "
                                          f"{got['t_dc_deg']:.1f} deg: not a negative loop with gain")
        for name in FIGURES:
            head, unit = name.rsplit("_", 1)
            print(f"{head}{suffix}_{unit} = {got[name]:.4f}")
    return 0


if __name__ == "__main__":
    ngspice.command_bench(main, "stability")
