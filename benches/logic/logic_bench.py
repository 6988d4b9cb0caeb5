"""Self-checking bench of trim_ctrl in Icarus, against the production trim search on the model."""
import math
import os
import random
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from diasquare import ngspice  # noqa: E402
from diasquare.model import dac  # noqa: E402
from diasquare.trim import search  # noqa: E402

FOLDER = Path(os.environ.get("SIGNOFF_DIR", "."))
SOURCES = [ROOT / "rtl" / "trim_ctrl.sv", ROOT / "benches" / "logic" / "trim_ctrl_tb.sv"]
SEED = 9
CASES = 600
CLOCK_NS = 8.0

# slowest settling of a code step to a quarter LSB (31 to 0 at ss_hot, extracted core, dac_settle)
SETTLE_NS = 35.0

# model's spread over the corners
FS_MV = (22.0, 48.0)
LSB_PCT_FS = (0.32, 0.40)
STEP_PCT_FS = (0.0, 0.5)
BIT_ERROR_LSB = 0.4
NOISE_LSB = 0.1

PLAIN, RESTART, RESET = 0, 1, 2
KINDS = [PLAIN] * 4 + [RESTART] * 3 + [RESET] * 3

# a calibration is over in about 150 cycles
CALIBRATION_CYCLES = 160

FIGURES = ["failures", "cases", "reset_unknown", "reset_cycles"]


def bit_weights(rng, fs):
    """Per-bit steps (V) whose 63-code transfer has every adjacent step inside the trim rows."""
    while True:
        lsb = fs * rng.uniform(*LSB_PCT_FS) / 100
        weights = [lsb * ((1 << b) + rng.uniform(-BIT_ERROR_LSB, BIT_ERROR_LSB)) for b in range(5)]
        steps = [dac(c + 1, weights) - dac(c, weights) for c in range(-31, 31)]
        if all(STEP_PCT_FS[0] * fs / 100 <= s <= STEP_PCT_FS[1] * fs / 100 for s in steps):
            return lsb, weights


def pin_word(rng):
    """A raw 6-bit pin code; both zeros (000000 and 100000) occur."""
    return rng.randrange(64)


def make_case(rng, index):
    fs = rng.uniform(*FS_MV) * 1e-3
    lsb, weights = bit_weights(rng, fs)
    reach = dac(31, weights)
    if index % 10 == 0:
        offset = rng.uniform(-1.5, 1.5) * lsb
    else:
        offset = rng.uniform(-1.3, 1.3) * reach
    comparator = rng.uniform(-0.5, 0.5) * lsb

    # Vout at the comparator and its noise, in nV, so that bench and search add the same integers
    table = [round((offset + comparator + dac(c, weights)) * 1e9) for c in range(-31, 32)]
    noise = [round(rng.gauss(0, NOISE_LSB * lsb) * 1e9) for _ in range(6)]

    decisions = iter(noise)
    expected = search(lambda c: table[c + 31] + next(decisions, 0)).code

    kind = KINDS[index % len(KINDS)]
    at = rng.randrange(CALIBRATION_CYCLES + 10) if kind != PLAIN else 0
    width = rng.randrange(2, 5)
    return [kind, at, width, pin_word(rng), pin_word(rng), expected] + table + noise


def read_figures(text):
    got = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\d+)$", text, re.M)
        if not found:
            raise ValueError(f"the bench printed no {name}")
        got[name] = int(found[-1])
    return got


def main():
    rng = random.Random(SEED)
    cases = [make_case(rng, k) for k in range(CASES)]
    case_file = FOLDER / "logic_cases.txt"
    case_file.write_text("".join(" ".join(str(v) for v in case) + "\n" for case in cases))

    binary = FOLDER / "trim_ctrl_tb.vvp"
    compile_run = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(binary)] + [str(s) for s in SOURCES],
                                 capture_output=True, text=True)
    (FOLDER / "iverilog.log").write_text(compile_run.stdout + compile_run.stderr)
    if compile_run.returncode != 0:
        raise ValueError(f"iverilog failed:\n{compile_run.stdout}{compile_run.stderr}")

    settle_cycles = math.ceil(SETTLE_NS / CLOCK_NS)
    sim = subprocess.run(["vvp", "-n", str(binary), f"+cases={case_file}", f"+count={CASES}",
                          f"+settle_cycles={settle_cycles}", f"+seed={SEED}"],
                         capture_output=True, text=True, timeout=600)
    log = sim.stdout + sim.stderr
    (FOLDER / "vvp.log").write_text(log)
    if sim.returncode != 0 or "FATAL" in log.upper():
        raise ValueError(f"vvp failed (exit {sim.returncode}):\n{log[-2000:]}")

    got = read_figures(log)
    if got["cases"] != CASES:
        raise ValueError(f"the bench compared {got['cases']} cases of {CASES}")
    for line in log.splitlines():
        if line.startswith("fail:"):
            print(line)
    print(f"settle_cycles = {settle_cycles}")
    for name in FIGURES:
        print(f"{name} = {got[name]}")
    return 0


if __name__ == "__main__":
    ngspice.command_bench(main, "logic")
