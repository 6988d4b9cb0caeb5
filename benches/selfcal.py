"""Closed-loop self-calibration of one corner and mismatch sample, against the production trim search."""
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from diasquare import ngspice, pwl_noise  # noqa: E402
from diasquare.trim import NgspiceMeasure, bit_params, bits_to_code, search  # noqa: E402

HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
FOLDER = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
CORNER = os.environ["SIGNOFF_CORNER"]
VDD = float(os.environ["SIGNOFF_VDD"])
TEMP = float(os.environ["SIGNOFF_TEMP"])
VFS = float(os.environ.get("SIGNOFF_VFS", "0.15"))
SEED = os.environ.get("SIGNOFF_SEED", "")

HERE = ROOT / "benches" / "selfcal"
MACRO = ROOT / "spice" / "diasquare.spice"
RTL = ROOT / "rtl" / "trim_ctrl.sv"
CELLS = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# Decision noise at Vout (nV/rtHz, flat to 50 MHz): the flat density that the comparator's 5.12 us
# window turns into the estimated decision noise (benches/decision_noise.py), sigma * sqrt(2 T). It
# stands for the macro's noise and the comparator's own, stored correction included, which the
# transient cannot make.
DECISION_NOISE_NV = {"tt": 54.9, "ss_cold": 55.9, "ss_hot": 64.6, "ff_hot": 61.1, "sf_cold": 53.5}

# signoff's rows take two samples or none, and a calibration costs about 13 CPU minutes. So CI runs
# the nominal circuit with a fixed offset forced at the outputs, about one untrimmed sigma, in every
# deck of the bench alike; with a mismatch sample (make selfcal) the offset is the sample's own.
NOMINAL_OFFSET_MV = {"tt": 1.05, "ss_cold": -1.60, "ss_hot": 0.85, "ff_hot": 0.70, "sf_cold": -1.55}
forced_current = 0.0

# clock and sequence
CLOCK = 8e-9
EDGE = 200e-12
RESET_RELEASE = 40e-9
START = 96e-9
START_CYCLES = 3
TAIL_CYCLES = 8

# The noise samples fall on the clock's edge starts (every 4 ns), which are breakpoints already, so
# the record adds no time points of its own. Its density is within 2 % of flat up to 19 MHz and 12 %
# down at 50 MHz, well past the comparator's integration band.
NOISE_STEP = 4e-9
MAX_STEP = 2e-9

# Noise streams: the loop's record follows the sample's seed, and the check record is fixed, so that
# the check gives the same figures on every sample. ngspice looks a pwl's points up from the first one
# at every step, so the check's transient costs the square of its length: 100 us take seconds.
LOOP_STREAM = 1
CHECK_STREAM = 2
CHECK_LENGTH = 100e-6
CHECK_BAND = (50e3, 5e6)
CHECK_SEGMENT = 20e-6
CHECK_WINDOW = 0.5e-6
CHECK_LIMITS = {"noise_check_psd": (0.85, 1.15), "noise_check_avg": (0.85, 1.15)}

# the output resistance's test frequencies; the second one ends the integration band
ROUT_LOW = 10e3
ROUT_HIGH = 5e6


def deck(title, body, control):
    """A deck on the sample's models and cells: the macro with its comparator and its logic pins'
    buffers in the common selfcal fixture, inputs at common mode."""
    return "\n".join([
        f"* selfcal: {title}",
        f".include {HEADER}",
        f".include {NETLIST}",
        f".include {ROOT}/spice/core.spice",
        f".include {MACRO}",
        f".include {CELLS}",
        ".param xv=0 yv=0",
        f".include {HERE}/fixture.spice",
        f"ioffset outn outp dc {forced_current:.6e}",
        body,
        ".control", control, ".endc", ".end", ""])


def static_pins(bits):
    """The buffers' inputs from DC sources: the trim code of bits, the comparator off."""
    return "\n".join([bits] + [f"vd{b} d{b} 0 {{t{b}*vdd}}" for b in range(5, -1, -1)]
                     + ["vden den 0 0", "vdaz daz 0 0", "vdst dstrobe 0 0"])


def at_corner(log):
    """The run must have run at the corner's own temperature, from a true operating point."""
    if not re.search(rf"TEMP = {TEMP:.6f}", log):
        raise ngspice.SimulationError(f"the run did not report TEMP = {TEMP}")
    if re.search(r"transient op", log, re.I):
        raise ngspice.SimulationError("the operating point failed and fell back to a transient one")
    return log


def checked(log):
    """at_corner, and the supply that the run printed as vsupply is the corner's."""
    return ngspice.at_conditions(at_corner(log), TEMP, VDD)


OP = """op
let vsupply = v(VDD)
print vsupply
let vout = v(outp) - v(outn)
print vout"""


def build_logic():
    """trim_ctrl in its d_cosim wrapper, and the calibration's length in cycles from Icarus alone."""
    wrapper = HERE / "selfcal_top.sv"
    for name, sources in (("trim_ctrl.vvp", [wrapper, RTL]),
                          ("selfcal_length.vvp", [wrapper, RTL, HERE / "selfcal_length.sv"])):
        subprocess.run(["iverilog", "-g2012", "-o", name] + [str(s) for s in sources], cwd=FOLDER,
                       check=True, stdin=subprocess.DEVNULL)
    run = subprocess.run(["vvp", "-n", "selfcal_length.vvp"], cwd=FOLDER, check=True, capture_output=True,
                         text=True, stdin=subprocess.DEVNULL)
    (FOLDER / "selfcal_length.log").write_text(run.stdout + run.stderr)
    found = re.findall(r"^cal_cycles = (\d+)$", run.stdout, re.M)
    if len(found) != 1:
        raise ngspice.SimulationError(f"selfcal_length gave no cycle count: {run.stdout.strip()!r}")
    return int(found[0])


def output_resistance():
    """Vout at code 0 and |Vout| per ampere of differential test current, at ROUT_LOW and ROUT_HIGH."""
    control = "\n".join([OP, f"ac lin 1 {ROUT_LOW} {ROUT_LOW}", "let z_low = abs(v(outp) - v(outn))",
                         "print z_low", f"ac lin 1 {ROUT_HIGH} {ROUT_HIGH}",
                         "let z_high = abs(v(outp) - v(outn))", "print z_high"])
    body = static_pins(bit_params(0)) + "\nitest outn outp dc 0 ac 1"
    log = checked(ngspice.run(deck("output resistance at code 0", body, control), FOLDER, "rout"))
    got = ngspice.values(log, ["vout", "z_low", "z_high"])
    if got["z_low"] <= 0:
        raise ngspice.SimulationError(f"output resistance {got['z_low']} Ohm is not positive")
    return got["vout"], got["z_low"], got["z_high"] / got["z_low"]


def noise_check(density, rout):
    """The fixed-seed check record through ngspice alone: its density over the band and the rms of its
    means over CHECK_WINDOW, each over its expected value."""
    times, values = pwl_noise.white_record(density / rout, NOISE_STEP, CHECK_LENGTH, [CHECK_STREAM])
    text = "\n".join([
        "* selfcal: the injected noise alone, into the measured output resistance",
        "inoise 0 n pwl(", pwl_noise.pwl_text(times, values), "+ )",
        f"rout n 0 {rout:.6e}",
        ".control", f"tran {NOISE_STEP} {CHECK_LENGTH} 0 {NOISE_STEP}", "wrdata noise_check.txt v(n)", ".endc",
        ".end", ""])
    ngspice.run(text, FOLDER, "noise_check")
    table = _read_table(FOLDER / "noise_check.txt")
    replayed = np.interp(times, table[0], table[1])
    if np.max(np.abs(replayed - values * rout)) > 1e-3 * np.std(values * rout):
        raise ngspice.SimulationError("the transient does not reproduce the noise record at its points")
    grid, level = pwl_noise.uniform(table[0], table[1], NOISE_STEP / 4)
    psd = pwl_noise.band_density(grid, level, *CHECK_BAND, CHECK_SEGMENT)
    average = pwl_noise.window_rms(table[0], table[1], CHECK_WINDOW)
    return {"noise_check_psd": psd / density, "noise_check_avg": average / (density / math.sqrt(2 * CHECK_WINDOW))}


def _read_table(path):
    """Columns of a wrdata file (time, value), or SimulationError when it cannot be read."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as exc:
        raise ngspice.SimulationError(f"cannot read {path}: {exc}")
    if table.shape[1] < 2 or table.shape[0] < 10:
        raise ngspice.SimulationError(f"{path} holds no waveform")
    return table[:, 0], table[:, 1]


LOOP_SAVES = ["v(outp)", "v(outn)"] + [f"v(trim{b})" for b in range(5, -1, -1)] + \
             ["v(cmp_az)", "v(cmp_strobe)", "v(cmp)", "v(cal_start)", "v(park)", "v(done)"]
# traces of the calibration plot
RAW_TRACES = LOOP_SAVES[:11]


def closed_loop(cycles, density, rout):
    """The calibration in one transient: the logic in d_cosim, the macro in transistors, noise on Vout."""
    half = VDD / 2
    stop = START + (cycles + TAIL_CYCLES) * CLOCK
    times, values = pwl_noise.white_record(density / rout, NOISE_STEP, stop, [LOOP_STREAM, int(SEED or 0)])
    body = "\n".join([
        "* logic: the bridges switch at half the supply, the logic's outputs follow the clock by 100 ps",
        f".model bridge_in adc_bridge in_low={half} in_high={half} rise_delay=1p fall_delay=1p",
        f".model bridge_out dac_bridge out_low=0 out_high={VDD} out_undef=0 t_rise={EDGE} t_fall={EDGE}",
        '.model trim_logic d_cosim simulation="ivlng" sim_args=["trim_ctrl.vvp"] delay=100p',
        f"vclk clk 0 pulse(0 {VDD} {CLOCK / 2} {EDGE} {EDGE} {CLOCK / 2 - EDGE} {CLOCK})",
        f"vrst rst_n 0 pwl(0 0 {RESET_RELEASE} 0 {RESET_RELEASE + EDGE} {VDD})",
        f"vstart cal_start 0 pwl(0 0 {START} 0 {START + EDGE} {VDD} {START + START_CYCLES * CLOCK} {VDD} "
        f"{START + START_CYCLES * CLOCK + EDGE} 0)",
        "ain [clk rst_n cal_start dec] [dclk drst dstart dcmp] bridge_in",
        "alogic [dclk drst dstart dcmp] [q5 q4 q3 q2 q1 q0 qbusy qaz qstrobe qpark qdone] trim_logic",
        "aout [q5 q4 q3 q2 q1 q0 qbusy qaz qstrobe qpark qdone] [d5 d4 d3 d2 d1 d0 den daz dstrobe park done] bridge_out",
        "",
        "* decision noise, as current into the output's load",
        "inoise outn outp pwl(", pwl_noise.pwl_text(times, values), "+ )",
        ".save " + " ".join(LOOP_SAVES)])
    end = stop - CLOCK / 2
    control = "\n".join([
        f"tran {NOISE_STEP} {stop} 0 {MAX_STEP}",
        "rusage traniter accept",
        "let vo = v(outp) - v(outn)",
        "meas tran vout_rest find vo at=0",
        f"meas tran t_start when v(cal_start)={half} rise=1",
        f"meas tran t_done when v(done)={half} rise=1",
        "let from = t_start + 5*8n",
        "let to = t_done - 1n",
        'set sfrom = "$&from"',
        'set sto = "$&to"',
        "meas tran park_min min v(park) from=$sfrom to=$sto",
        f"meas tran done_end find v(done) at={end}",
    ] + [f"meas tran pin{b} find v(trim{b}) at={end}" for b in range(5, -1, -1)] + [
        "write selfcal.raw " + " ".join(RAW_TRACES)])
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = at_corner(ngspice.run(deck("closed-loop calibration", body, control), FOLDER, "loop"))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    got = ngspice.values(log, ["vout_rest", "t_start", "t_done", "park_min", "done_end", "Accepted timepoints"]
                         + [f"pin{b}" for b in range(5, -1, -1)])
    bits = []
    for b in range(5, -1, -1):
        level = got[f"pin{b}"] / VDD
        if 0.1 < level < 0.9:
            raise ngspice.SimulationError(f"trim{b} ended at {got[f'pin{b}']:.3f} V, neither 0 nor 1")
        bits.append(int(level > 0.5))
    if got["done_end"] < 0.9 * VDD:
        raise ngspice.SimulationError("cal_done fell again before the end of the transient")
    if got["park_min"] < 0.9 * VDD:
        raise ngspice.SimulationError(f"park fell to {got['park_min']:.3f} V during the calibration")
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return {"code": bits_to_code(bits), "vout_rest": got["vout_rest"],
            "cal_time_us": (got["t_done"] - got["t_start"]) * 1e6, "park_min_v": got["park_min"],
            "tran_cpu_s": cpu, "sim_us": stop * 1e6, "timepoints": got["Accepted timepoints"]}


def residual(code):
    """Vout at code and FS at code, without noise, at the corner's own supply and temperature."""
    control = "\n".join([OP, f"alter vx dc={VFS}", f"alter vy dc={VFS}", "op",
                         "let vfull = v(outp) - v(outn)", "print vfull"])
    log = checked(ngspice.run(deck(f"residual at code {code}", static_pins(bit_params(code)), control),
                              FOLDER, "residual"))
    got = ngspice.values(log, ["vout", "vfull"])
    fs = got["vfull"] - got["vout"]
    if fs <= 0:
        raise ngspice.SimulationError(f"full scale {fs:.4g} V is not positive")
    return got["vout"], fs


def main():
    global forced_current
    density = DECISION_NOISE_NV[CORNER] * 1e-9
    cycles = build_logic()
    vout_zero, rout, flatness = output_resistance()
    if not SEED:
        forced_current = NOMINAL_OFFSET_MV[CORNER] * 1e-3 / rout
        vout_zero, rout, flatness = output_resistance()
    check = noise_check(density, rout)
    for name, (low, high) in CHECK_LIMITS.items():
        if not low <= check[name] <= high:
            raise ngspice.SimulationError(f"{name} = {check[name]:.3f}, outside {low} to {high}: "
                                          "the injected noise misses its density in the integration band")
    loop = closed_loop(cycles, density, rout)
    if abs(loop["vout_rest"] - vout_zero) > 2e-6:
        raise ngspice.SimulationError(f"code 0 gave {loop['vout_rest']:.6e} V in the loop and {vout_zero:.6e} V "
                                      "at its operating point: the runs did not share one mismatch draw")
    vout, fs = residual(loop["code"])

    measure = NgspiceMeasure(deck("production trim search", static_pins("{bits}"), OP), FOLDER, "search",
                             check=checked)
    result = search(measure)
    if abs(result.offset_before - vout_zero) > 2e-6:
        raise ngspice.SimulationError(f"code 0 gave {result.offset_before:.6e} V in the search and "
                                      f"{vout_zero:.6e} V in the loop's deck: the runs did not share one mismatch draw")

    pct = 100 / fs
    print(f"noise_nv = {density * 1e9:.2f}")
    print(f"forced_offset_mv = {forced_current * rout * 1e3:.4f}")
    print(f"rout_ohm = {rout:.2f}")
    print(f"rout_flatness = {flatness:.4f}")
    for name, value in check.items():
        print(f"{name} = {value:.4f}")
    print(f"cal_cycles = {cycles}")
    print("park_high = 1")
    print(f"park_min_v = {loop['park_min_v']:.4f}")
    print(f"code = {loop['code']}")
    print(f"search_code = {result.code}")
    print(f"code_diff = {abs(loop['code'] - result.code)}")
    print(f"fs_mv = {fs * 1e3:.4f}")
    print(f"offset_before_pct = {vout_zero * pct:.4f}")
    print(f"residual_pct = {vout * pct:.4f}")
    print(f"offset_pct = {abs(vout) * pct:.4f}")
    print(f"search_offset_pct = {abs(result.offset_after) * pct:.4f}")
    print(f"cal_time_us = {loop['cal_time_us']:.4f}")
    print(f"sim_us = {loop['sim_us']:.4f}")
    print(f"timepoints = {loop['timepoints']:.0f}")
    print(f"tran_cpu_s = {loop['tran_cpu_s']:.2f}")
    print(f"cpu_s_per_us = {loop['tran_cpu_s'] / loop['sim_us']:.3f}")
    return 0


if __name__ == "__main__":
    ngspice.command_bench(main, "selfcal")
