"""Production trim of one corner and mismatch sample, and the figures judged on it."""
import json
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from diasquare import ngspice  # noqa: E402
from diasquare.trim import NgspiceMeasure, code_to_bits, search  # noqa: E402

HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
FOLDER = Path(os.environ.get("SIGNOFF_DIR", "."))
VFS = float(os.environ.get("SIGNOFF_VFS", "0.15"))
TRIM_POINT = (1.8, 27.0)
HELD = [(v, t) for v in (1.62, 1.98) for t in (-20.0, 100.0)]
GRID = [VFS * k / 4 for k in range(-4, 5)]


def deck(vdd, temp, body, bits="{bits}"):
    """A deck at vdd and temp: the corner's models and mismatch (header), the cells, the levels
    above them, the common fixture, inputs at common mode."""
    return "\n".join([
        f"* trim bench at {vdd} V, {temp} C",
        f".include {HEADER}",
        f".include {NETLIST}",
        f".include {ROOT}/spice/core.spice",
        f".include {ROOT}/spice/diasquare.spice",
        f".temp {temp}",
        f".param vdd={vdd}",
        ".param xv=0 yv=0 xac=0 yac=0",
        bits,
        f".include {ROOT}/benches/force.spice",
        ".control", body, ".endc", ".end", ""])


def checked(log, temp, vdd):
    """The run's log must show the temperature and supply that it was meant to run at."""
    if not re.search(rf"TEMP = {temp:.6f}", log):
        raise ngspice.SimulationError(f"the run did not report TEMP = {temp}")
    supply = ngspice.values(log, ["vsupply"])["vsupply"]
    if abs(supply - vdd) > 1e-6:
        raise ngspice.SimulationError(f"the run's supply was {supply} V, not {vdd} V")
    return log


def alter_bits(code, vdd):
    """Control lines that set the trim sources vt5..vt0 to code at supply vdd."""
    return [f"alter vt{5 - i} dc={b * vdd}" for i, b in enumerate(code_to_bits(code))]


def code_name(code):
    """The name of code's output in the sweep log: vcode_m31 .. vcode_p31."""
    return f"vcode_{'m' if code < 0 else 'p'}{abs(code)}"


def run_at(vdd, temp, code, body, name):
    text = deck(vdd, temp, "\n".join(alter_bits(code, vdd) + [body]),
                bits=".param t5=0 t4=0 t3=0 t2=0 t1=0 t0=0")
    return checked(ngspice.run(text, FOLDER, name), temp, vdd)


FS_BODY = """op
let vsupply = v(VDD)
print vsupply
let vout = v(outp) - v(outn)
print vout
alter vx dc={vfs}
alter vy dc={vfs}
op
let vfull = v(outp) - v(outn)
print vfull"""

AB_LINES = """let ab1 = v(xdut.xcore.a1) - v(xdut.xcore.b1)
let ab2 = v(xdut.xcore.a2) - v(xdut.xcore.b2)
echo "ab1_{tag} = $&ab1"
echo "ab2_{tag} = $&ab2"
"""


def slope(points):
    """Least-squares linear term of (u, value) pairs on a grid symmetric about 0."""
    return sum(u * v for u, v in points) / sum(u * u for u, _ in points)


def transconductor_offsets(got, fs):
    """Each transconductor's offset e1, e2 referred to its a/b nodes, squarer pair included.

    With Vout = c*((a1 - b1)^2 - (a2 - b2)^2), a1 - b1 = G*(x + y) + e1 and a2 - b2 = G*(x - y) + e2,
    the x sweep (y = 0) has the linear term 2*c*G*(e1 - e2) and the y sweep 2*c*G*(e1 + e2).
    c comes from FS = c*(a1 - b1)^2 at full scale, G from a1 - b1 across the x sweep."""
    gain = slope([(u, got[f"ab1_x{k}"] - got["ab1_rest"]) for k, u in enumerate(GRID)])
    swing = got["ab1_full"] - got["ab1_rest"]
    c = fs / swing ** 2
    difference, total = (slope([(u, got[f"ft_{src}_{k}"] - got["vout"]) for k, u in enumerate(GRID)]) / (2 * c * gain)
                         for src in ("vx", "vy"))
    return (total + difference) / 2, (total - difference) / 2


def main():
    vdd0, temp0 = TRIM_POINT
    # 1. the production trim
    op = "op\nlet vsupply = v(VDD)\nprint vsupply\nlet vout = v(outp) - v(outn)\nprint vout"
    measure = NgspiceMeasure(deck(vdd0, temp0, op), FOLDER, "search",
                             check=lambda log: checked(log, temp0, vdd0))
    result = search(measure)
    code = result.code

    # 2. at the trim point: FS, the 63 codes, feedthrough
    body = [FS_BODY.format(vfs=VFS), AB_LINES.format(tag="full"), "alter vx dc=0", "alter vy dc=0",
            "op", AB_LINES.format(tag="rest")]
    for c in range(-31, 32):
        body += alter_bits(c, vdd0) + ["op", "let vc = v(outp) - v(outn)", f"echo \"{code_name(c)} = $&vc\""]
    body += alter_bits(code, vdd0)
    for src in ("vx", "vy"):
        for k, v in enumerate(GRID):
            body += [f"alter {src} dc={v}", "op", "let vf = v(outp) - v(outn)", f"echo \"ft_{src}_{k} = $&vf\""]
            if src == "vx":
                body += [AB_LINES.format(tag=f"x{k}")]
        body += [f"alter {src} dc=0"]
    log = run_at(vdd0, temp0, code, "\n".join(body), "sweep")
    names = ["vout", "vfull"] + [code_name(c) for c in range(-31, 32)]
    names += [f"ft_{s}_{k}" for s in ("vx", "vy") for k in range(len(GRID))]
    names += [f"ab{cell}_{tag}" for cell in (1, 2) for tag in ["full", "rest"] + [f"x{k}" for k in range(len(GRID))]]
    got = ngspice.values(log, names)
    vcode = {c: got[code_name(c)] for c in range(-31, 32)}
    if abs(vcode[0] - result.offset_before) > 2e-6:
        raise ngspice.SimulationError(f"code 0 gave {vcode[0]:.6e} V in the sweep and {result.offset_before:.6e} V "
                                      "in the search: the runs did not share one mismatch draw")
    fs = got["vfull"] - got["vout"]
    if fs <= 0:
        raise ngspice.SimulationError(f"full scale {fs:.4g} V is not positive")
    steps = [vcode[c + 1] - vcode[c] for c in range(-31, 31)]
    before = vcode[0]
    reach = vcode[0] - vcode[-31] if before > 0 else vcode[31] - vcode[0]
    ft = max(abs(got[f"ft_{s}_{k}"] - got["vout"]) for s in ("vx", "vy") for k in range(len(GRID)))
    gm_offset = transconductor_offsets(got, fs)

    # 3. the code held over supply and temperature
    held = []
    for vdd, temp in HELD:
        name = f"held_{vdd:.2f}V_{temp:+.0f}C".replace("+", "p").replace("-", "m")
        got_h = ngspice.values(run_at(vdd, temp, code, FS_BODY.format(vfs=VFS), name), ["vout", "vfull"])
        fs_h = got_h["vfull"] - got_h["vout"]
        if fs_h <= 0:
            raise ngspice.SimulationError(f"full scale {fs_h:.4g} V at {vdd} V, {temp} C is not positive")
        held.append(100 * abs(got_h["vout"]) / fs_h)

    pct = 100 / fs
    (FOLDER / "trim_result.json").write_text(json.dumps({
        "corner": os.environ.get("SIGNOFF_CORNER"), "seed": os.environ.get("SIGNOFF_SEED"),
        "code": code, "bits_t5_to_t0": code_to_bits(code),
        "offset_before_mv": before * 1e3, "offset_after_mv": got["vout"] * 1e3, "fs_mv": fs * 1e3,
        "search_steps_mv": [[c, v * 1e3] for c, v in result.steps]}, indent=1) + "\n")
    print(f"code = {code}")
    print(f"fs_mv = {fs * 1e3:.4f}")
    print(f"offset_before_pct = {before * pct:.4f}")
    print(f"offset_after_pct = {abs(got['vout']) * pct:.4f}")
    print(f"offset_held_pct = {max(held):.4f}")
    print(f"step_max_pct = {max(steps) * pct:.4f}")
    print(f"step_min_pct = {min(steps) * pct:.4f}")
    print(f"lsb_pct = {(vcode[31] - vcode[-31]) / 62 * pct:.4f}")
    print(f"range_pct = {reach * pct:.4f}")
    print(f"range_use = {abs(before) / reach:.4f}" if reach > 0 else "range_use = inf")
    # signed, so that its sigma over the samples is the coverage: 0.25 is a range of four sigma
    print(f"offset_over_range = {before / reach:.4f}" if reach > 0 else "offset_over_range = inf")
    print(f"feedthrough_pct = {ft * pct:.4f}")
    for cell in (1, 2):
        print(f"ab_offset{cell}_mv = {got[f'ab{cell}_rest'] * 1e3:.4f}")
        print(f"gm_offset{cell}_mv = {gm_offset[cell - 1] * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    ngspice.command_bench(main, "trim")
