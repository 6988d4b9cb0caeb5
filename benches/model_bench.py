"""The quarter-square model fitted from block runs, and checked against the macro's own runs."""
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from diasquare import model, ngspice  # noqa: E402
from diasquare.fit import GRID_MV, fit, read_grid  # noqa: E402

HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
FOLDER = Path(os.environ.get("SIGNOFF_DIR", "."))
VDD = float(os.environ["SIGNOFF_VDD"])
VFS = float(os.environ.get("SIGNOFF_VFS", "0.15"))
BLOCKS = ROOT / "benches" / "model"
DIAGONAL_STEP = VFS / 15
SWEEP = np.round(np.arange(-VFS, VFS + 1e-9, DIAGONAL_STEP), 9)
FREQUENCIES = "dec 20 1e4 1e10"


def deck(title, fixtures, params, control):
    """A deck of the block runs: the corner's models (header), the cells, the fixtures, a control."""
    lines = [f"* model: {title}", f".include {HEADER}", f".include {NETLIST}"]
    lines += [".param " + " ".join(f"{name}={value:.9g}" for name, value in params.items())]
    lines += [f".include {BLOCKS / name}" for name in fixtures]
    return "\n".join(lines + [".control", "set numdgt=12", control.strip(), ".endc", ".end", ""])


def macro_deck(bench):
    """One of the macro's own decks, run as it is on the cells of this run.

    The cells file holds the core (extracted), so the deck's schematic copy of it is dropped.
    """
    title, body = ngspice.project_deck(ROOT / "benches" / bench, ROOT, drop=("spice/core.spice",))
    return "\n".join([title, f".include {HEADER}", f".include {NETLIST}"] + body) + "\n"


def echo_vector(name, expression):
    """Control lines that print each point of expression as name_<k> = value."""
    return f"""let vec = {expression}
let k = 0
while k < length(vec)
  let val = vec[k]
  echo "{name}_$&k = $&val"
  let k = k + 1
end
"""


def sweep_points(spec):
    _, per, start, stop = spec.split()
    decades = math.log10(float(stop) / float(start))
    return int(round(decades * int(per))) + 1


# The load

def load_run(current):
    """Each load resistor at the output's rest current: R (static), and the output's capacitance."""
    control = f"""op
let rlp = (v(VDD) - v(outp)) / {current:.9g}
let rln = (v(VDD) - v(outn)) / {current:.9g}
print rlp rln
ac lin 1 10e6 10e6
let yp = -1 / v(outp)
let clp_all = imag(yp) / (2 * pi * 10e6)
print clp_all
"""
    params = {"iload": current, "drive_p": 1, "drive_n": -1}
    log = ngspice.run(deck("the load", ["load.spice"], params, control), FOLDER, "model_load")
    got = ngspice.values(log, ["rlp", "rln", "clp_all"])
    return got["rlp"], got["rln"], got["clp_all"]


# The core

REST = """let iop = -i(vop)
let ion = -i(von)
print iop ion
"""


def core_rest(vd):
    params = {"xv": 0, "yv": 0, "xac": 0, "yac": 0, "ydir": 0, "vd": vd, "drive_p": 0, "drive_n": 0}
    log = ngspice.run(deck("the core at rest", ["inputs.spice", "core.spice"], params, "op\n" + REST),
                      FOLDER, "model_core_rest")
    got = ngspice.values(log, ["iop", "ion"])
    return got["iop"], got["ion"]


def core_run(vd, delta=5e-3):
    """Diagonal sweeps, the drains' output conductance, the x path's ac and the drains' capacitance."""
    n = len(SWEEP)
    diagonal = f"dc vx {-VFS:.9g} {VFS + 1e-9:.9g} {DIAGONAL_STEP:.9g}"
    lines = ["op", REST]
    for tag, gain in (("d1", 1), ("d2", -1)):
        lines += [f"alter ey gain={gain}", diagonal,
                  echo_vector(f"{tag}_ab1", "v(xcore.a1) - v(xcore.b1)"),
                  echo_vector(f"{tag}_ab2", "v(xcore.a2) - v(xcore.b2)"),
                  echo_vector(f"{tag}_sq1", "i(vdp1) - i(vdn1)"),
                  echo_vector(f"{tag}_sq2", "i(vdp2) - i(vdn2)")]
    lines += ["alter ey gain=0",
              "op", "let id_rest = i(vop) - i(von)", "print id_rest",
              f"alter vop dc={vd + delta:.9g}", f"alter von dc={vd - delta:.9g}",
              "op", "let id_swung = i(vop) - i(von)", "print id_swung",
              f"alter vop dc={vd:.9g}", f"alter von dc={vd:.9g}",
              f"alter vy dc={VFS:.9g}", f"ac {FREQUENCIES}",
              echo_vector("pin_db", "db(v(xp) - v(xn))"),
              echo_vector("ab_db", "db((v(xcore.a1) - v(xcore.b1)) / (v(xp) - v(xn)))"),
              echo_vector("sq_db", "db((i(vop) - i(von)) / (v(xcore.a1) - v(xcore.b1)))"),
              "alter vx acmag=0", "alter von acmag=1", "alter vop acmag=1", "alter vop acphase=180",
              "ac lin 1 10e6 10e6",
              "let cdrain = -imag(i(von)) / (2 * pi * 10e6)", "print cdrain"]
    params = {"xv": 0, "yv": 0, "xac": 1, "yac": 0, "ydir": 1, "vd": vd, "drive_p": 0, "drive_n": 0}
    log = ngspice.run(deck("the core's block curves", ["inputs.spice", "core.spice"], params, "\n".join(lines)),
                      FOLDER, "model_core")
    curves = {f"{tag}_{name}": model.read_curve(log, f"{tag}_{name}", n)
              for tag in ("d1", "d2") for name in ("ab1", "ab2", "sq1", "sq2")}
    points = sweep_points(FREQUENCIES)
    curves.update({name: model.read_curve(log, name, points) for name in ("pin_db", "ab_db", "sq_db")})
    curves.update(ngspice.values(log, ["id_rest", "id_swung", "cdrain"]))
    curves["gout"] = (curves["id_rest"] - curves["id_swung"]) / (2 * delta)
    return curves


# The trim DAC

def dac_run(vd, delta=5e-3):
    """Output currents at code 0 and at each magnitude bit alone, output conductance and capacitance.

    Each current is sink_n - sink_p, the difference that raises Vout; a new op starts a new plot,
    so the differences between runs are taken here.
    """
    sinks = "let dac_{0} = i(vop) - i(von)\nprint dac_{0}"
    lines = ["op", "let dacp0 = -i(vop)", "let dacn0 = -i(von)", "print dacp0 dacn0", sinks.format("rest")]
    for b in range(model.MAGNITUDE_BITS):
        lines += [f"alter vt{b} dc={VDD:.9g}", "op", sinks.format(f"bit{b}"), f"alter vt{b} dc=0"]
    lines += [f"alter vop dc={vd + delta:.9g}", f"alter von dc={vd - delta:.9g}", "op", sinks.format("swung"),
              f"alter vop dc={vd:.9g}", f"alter von dc={vd:.9g}",
              "ac lin 1 10e6 10e6", "let cdac = -imag(i(von)) / (2 * pi * 10e6)", "print cdac"]
    params = {"vd": vd, "drive_p": -1, "drive_n": 1}
    log = ngspice.run(deck("the trim DAC", ["dac.spice"], params, "\n".join(lines)), FOLDER, "model_dac")
    names = ["dacp0", "dacn0", "cdac", "dac_rest", "dac_swung"] + [f"dac_bit{b}" for b in range(model.MAGNITUDE_BITS)]
    got = ngspice.values(log, names)
    return {"rest": got["dac_rest"], "sink_p": got["dacp0"], "sink_n": got["dacn0"], "c": got["cdac"],
            "gout": (got["dac_rest"] - got["dac_swung"]) / (2 * delta),
            "bits": [got[f"dac_bit{b}"] - got["dac_rest"] for b in range(model.MAGNITUDE_BITS)]}


# Noise of each block at 10 MHz

def block_noise(name, fixtures, params, source, output="op, on"):
    control = f"""noise v({output}) {source} lin 1 {model.NOISE_HZ:.9g} {model.NOISE_HZ:.9g} 1
setplot noise1
let out_nv = onoise_spectrum * 1e9
print out_nv
"""
    text = deck(f"{name} noise", fixtures, params, control).replace(".control", ".options klu=0\n.control", 1)
    log = ngspice.run(text, FOLDER, f"model_noise_{name}")
    if "Using SPARSE" not in log:
        raise ngspice.SimulationError(f"{name} noise: the run did not use the Sparse solver")
    # ngspice gives a density of exactly zero for an output node that is not in the deck
    density = ngspice.values(log, ["out_nv"])["out_nv"] * 1e-9
    if not density > 0:
        raise ngspice.SimulationError(f"{name} noise: the output density is {density:g} V/rtHz")
    return density


# Helpers on the curves

def wire_capacitance(node):
    """Capacitors from node to VSS in the macro's top level (spice/diasquare.spice)."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9}
    total = 0.0
    for line in (ROOT / "spice" / "diasquare.spice").read_text().splitlines():
        words = line.lower().split()
        if len(words) == 4 and words[0].startswith("c") and words[1] == node and words[2] == "vss":
            m = re.fullmatch(r"([0-9.eE+-]+)([fpn]?)", words[3])
            if not m:
                raise ValueError(f"cannot read the capacitor {line!r}")
            total += float(m[1]) * scale.get(m[2], 1.0)
    return total


def macro_response():
    """|Vout/x| of the macro in dB, x driven through rsrc, y at DC full scale (as benches/ac.sp)."""
    text = "\n".join([
        "* model: the macro's x path", f".include {HEADER}", f".include {NETLIST}",
        f".include {ROOT / 'spice' / 'diasquare.spice'}",
        f".param xv=0 yv={VFS:.9g} xac=1 yac=0 t5=0 t4=0 t3=0 t2=0 t1=0 t0=0",
        f".include {ROOT / 'benches' / 'force.spice'}", ".save v(outp) v(outn)",
        ".control", f"ac {FREQUENCIES}", echo_vector("macro_db", "db(v(outp) - v(outn))"), ".endc", ".end", ""])
    return model.read_curve(ngspice.run(text, FOLDER, "macro_ac"), "macro_db", sweep_points(FREQUENCIES))


def main():
    frequencies = np.logspace(4, 10, sweep_points(FREQUENCIES))

    # rest level of the outputs: the core's and DAC's rest currents through the load
    guess = VDD - 0.2
    iop, ion = core_rest(guess)
    dac_guess = dac_run(guess)
    current = (iop + ion) / 2 + (dac_guess["sink_p"] + dac_guess["sink_n"]) / 2
    rlp, rln, c_load_node = load_run(current)
    vd = VDD - (rlp + rln) / 2 * current

    core = core_run(vd)
    dac = dac_run(vd)

    # load, with the core's and the DAC's output conductance across it
    r_static = (rlp + rln) / 2
    gout = core["gout"] + dac["gout"]
    rl = r_static / (1 + r_static * gout)

    # transconductors on the diagonals, squarers against v
    u = 2 * SWEEP
    cell1 = model.fit_transconductor(u, core["d1_ab1"])
    cell2 = model.fit_transconductor(u, core["d2_ab2"])
    v1 = np.concatenate([core["d1_ab1"], core["d2_ab1"]]) / 2
    v2 = np.concatenate([core["d1_ab2"], core["d2_ab2"]]) / 2
    squarer1, rest1 = model.fit_squarer(v1, np.concatenate([core["d1_sq1"], core["d2_sq1"]]))
    squarer2, rest2 = model.fit_squarer(v2, np.concatenate([core["d1_sq2"], core["d2_sq2"]]))

    # what is left at rest: squarers, DAC and the load's imbalance
    sinks = iop + ion + dac["sink_p"] + dac["sink_n"]
    imbalance = (rln - rlp) / 2 * sinks
    c = rl * (rest1 - rest2 + dac["rest"]) + imbalance * rl / r_static
    weights = tuple(rl * step for step in dac["bits"])

    # dynamics
    pole_in = model.crossing_hz(frequencies, core["pin_db"], core["pin_db"][0] - 3)
    pole_ab = model.crossing_hz(frequencies, core["ab_db"], core["ab_db"][0] - 3)
    tap, step = model.fit_shelf(frequencies, core["sq_db"] - core["sq_db"][0], pole_ab)
    step_db = 20 * math.log10(step)
    c_node = c_load_node + wire_capacitance("outp") + core["cdrain"] + dac["c"]
    pole_out = 1 / (2 * math.pi * rl * c_node)
    dynamics = model.Dynamics(pole_in_hz=pole_in, pole_ab_hz=pole_ab, tap_hz=tap, step=step,
                              pole_out_hz=pole_out)

    # noise of each block at 10 MHz, y at full scale
    noise = {
        "core": block_noise("core", ["inputs.spice", "core_noise.spice"],
                            {"xv": 0, "yv": VFS, "xac": 1, "yac": 0, "ydir": 0, "rl_p": rlp, "rl_n": rln}, "vx"),
        "load": block_noise("load", ["load.spice"], {"iload": current, "drive_p": 0, "drive_n": 0}, "ip", "outp, outn"),
        "dac": block_noise("dac", ["dac_noise.spice"], {"rl_p": rlp, "rl_n": rln}, "vt0"),
    }

    fitted = model.Model(cell1=cell1, cell2=cell2, squarer1=squarer1, squarer2=squarer2, RL=rl, c=c,
                         weights=weights, dynamics=dynamics, noise_out=noise)
    (FOLDER / "model.json").write_text(fitted.to_json())

    # the macro's own grid
    (FOLDER / "grid.log").unlink(missing_ok=True)
    ngspice.run(macro_deck("dc.sp"), FOLDER, "macro_dc")
    xs, ys, vout = read_grid(FOLDER / "grid.log")
    transistors = np.array(vout)
    predicted = fitted.grid(xs, ys)
    grid_fs = fit(xs, ys, vout).fs
    error = predicted - transistors
    worst = np.unravel_index(np.argmax(np.abs(error)), error.shape)
    own = fit(xs, ys, predicted)

    # the macro's ac response and its noise against the model's
    macro_db = macro_response()
    model_db = 20 * np.log10(np.abs(fitted.response_x(frequencies)))
    peak = int(np.argmax(macro_db))
    macro_bw = model.crossing_hz(frequencies, macro_db, macro_db[peak] - 3, start=peak)
    band = frequencies <= macro_bw
    h_error = np.abs(model_db - macro_db)
    h_worst = int(np.argmax(np.where(band, h_error, 0.0)))
    log = ngspice.run(macro_deck("noise.sp"), FOLDER, "macro_noise")
    if "Using SPARSE" not in log:
        raise ngspice.SimulationError("macro noise: the run did not use the Sparse solver")
    macro_nv = ngspice.values(log, ["in_nv"])["in_nv"]
    model_nv = fitted.input_noise() * 1e9

    print(f"err_pct = {np.max(np.abs(error)) / grid_fs * 100:.4f}")
    print(f"err_x_mv = {GRID_MV[worst[0]]:.1f}")
    print(f"err_y_mv = {GRID_MV[worst[1]]:.1f}")
    print(f"grid_fs_mv = {grid_fs * 1e3:.4f}")
    print(f"fs_mv = {fitted.fs * 1e3:.4f}")
    print(f"k = {fitted.k:.5f}")
    print(f"k3 = {fitted.k3:.5f}")
    print(f"fx_pct = {fitted.fx * VFS / fitted.fs * 100:.4f}")
    print(f"fy_pct = {fitted.fy * VFS / fitted.fs * 100:.4f}")
    print(f"c_mv = {float(fitted.vout(0, 0)) * 1e3:.4f}")
    print(f"nonlin_pct = {own.nonlin_pct:.4f}")
    print(f"rl_ohm = {rl:.2f}")
    print(f"g_cell1 = {cell1.G:.6f}")
    print(f"g_cell2 = {cell2.G:.6f}")
    print(f"g3 = {(cell1.g3 + cell2.g3) / 2:.6f}")
    print(f"k_squarer_ma = {(squarer1.K + squarer2.K) / 2 * 1e3:.6f}")
    print(f"k4_squarer_ma = {(squarer1.K4 + squarer2.K4) / 2 * 1e3:.6f}")
    print(f"pole_in_mhz = {pole_in / 1e6:.3f}")
    print(f"pole_ab_mhz = {pole_ab / 1e6:.3f}")
    print(f"pole_out_mhz = {pole_out / 1e6:.3f}")
    # step in dB: the product's plateau above the tap's corner over its gain at 10 kHz
    print(f"step = {step_db:.3f}")
    print(f"step_mhz = {tap / 1e6:.3f}")
    print(f"bw_mhz = {fitted.bandwidth_hz() / 1e6:.3f}")
    print(f"in_nv = {model_nv:.3f}")
    print(f"h_err_db = {h_error[h_worst]:.4f}")
    print(f"h_err_mhz = {frequencies[h_worst] / 1e6:.3f}")
    print(f"macro_bw_mhz = {macro_bw / 1e6:.3f}")
    print(f"macro_in_nv = {macro_nv:.3f}")
    print(f"noise_err_pct = {(model_nv / macro_nv - 1) * 100:.3f}")
    return 0


if __name__ == "__main__":
    ngspice.command_bench(main, "model")
