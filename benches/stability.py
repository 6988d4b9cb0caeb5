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


def split_gate(text, cell, device, net, probe_net):
    """text with the gate of device in cell moved from net to probe_net (exactly one such line)."""
    lines = []
    inside = False
    moved = 0
    for line in text.splitlines():
        words = line.split()
        low = [w.lower() for w in words]
        if low[:1] == [".subckt"]:
            inside = len(low) > 1 and low[1] == cell
        elif low[:1] == [".ends"]:
            inside = False
        elif inside and low[:1] == [device]:
            if len(words) < 5 or low[2] != net:
                raise ngspice.SimulationError(f"{device} in {cell} has its gate on {words[2:3]}, not {net}")
            words[2] = probe_net
            line = " ".join(words)
            moved += 1
        lines.append(line)
    if moved != 1:
        raise ngspice.SimulationError(f"found {moved} lines of {device} in {cell}, not one")
    return "\n".join(lines) + "\n"


# Each loop: the cell, its instance, the device whose gate is opened, the gate's net, the net the
# gate moves to, and the figures' suffix. The deck is written for the DAC's vref loop; the bias
# loop reuses it on its own nodes.
LOOPS = [
    ("trimdac", "xdac", "xmf", "og", "og_mf", ""),
    ("bias", "xbias", "xmw", "w", "w_mw", "_vbsq"),
]


def main():
    title, body = ngspice.project_deck(DECK, ROOT)
    deck = "\n".join(body)

    for cell, instance, device, net, probe_net, suffix in LOOPS:
        cells = FOLDER / f"loop_cells{suffix}.spice"
        cells.write_text(split_gate(Path(NETLIST).read_text(), cell, device, net, probe_net))
        loop = deck.replace("xdut.xdac.og_mf", f"xdut.{instance}.{probe_net}")
        loop = loop.replace("xdut.xdac.og", f"xdut.{instance}.{net}")
        text = "\n".join([title, f".include {HEADER}", f".include {cells}", loop]) + "\n"

        got = ngspice.values(ngspice.run(text, FOLDER, f"stability{suffix}"), FIGURES)
        if got["t_dc_db"] <= 0 or abs(got["t_dc_deg"]) > 10:
            raise ngspice.SimulationError(f"{cell} loop: T at 1 kHz is {got['t_dc_db']:.2f} dB at "
                                          f"{got['t_dc_deg']:.1f} deg: not a negative loop with gain")
        for name in FIGURES:
            head, unit = name.rsplit("_", 1)
            print(f"{head}{suffix}_{unit} = {got[name]:.4f}")
    return 0


if __name__ == "__main__":
    ngspice.command_bench(main, "stability")
