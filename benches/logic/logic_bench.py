"""Self-checking bench of trim_ctrl in Icarus, against the production trim search on the model."""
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

# comparator's timing
# A decision is defined only after SETTLE_NS of steady code and park before az is released, at
# least AZ_MIN_CYCLES of az, and at least NI_BENCH cycles of integration (the window that the
# decision noise below assumes).
SETTLE_NS = 35.0
AZ_MIN_CYCLES = 8
NI_BENCH = 640

# decision noise after NI_BENCH cycles of integration, sigma in steps (benches/decision_noise.py)
DECISION_NOISE_LSB = {"tt": 0.098, "ss_cold": 0.070, "ss_hot": 0.156, "ff_hot": 0.190, "sf_cold": 0.069}
NOISE_SIGMAS = 4
COMPARATOR_OFFSET_LSB = 0.3

# model's spread over the corners
FS_MV = (22.0, 48.0)
LSB_PCT_FS = (0.32, 0.40)
STEP_PCT_FS = (0.0, 0.5)
BIT_ERROR_LSB = 0.4

PLAIN, RESTART, RESET = 0, 1, 2
KINDS = [PLAIN] * 4 + [RESTART] * 3 + [RESET] * 3

FIGURES = ["failures", "cases", "noise_moves", "reset_unknown", "reset_cycles", "calibration_cycles"]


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
    comparator = rng.uniform(-COMPARATOR_OFFSET_LSB, COMPARATOR_OFFSET_LSB) * lsb
    corner = rng.choice(sorted(DECISION_NOISE_LSB))
    sigma = DECISION_NOISE_LSB[corner] * lsb

    # Vout at the comparator and its noise, in nV, so that bench and search use the same integers
    table = [round((offset + comparator + dac(c, weights)) * 1e9) for c in range(-31, 32)]
    noise = [round(rng.gauss(0, sigma) * 1e9) for _ in range(6)]
    limit = round(NOISE_SIGMAS * sigma * 1e9)
    expected = search(lambda c: table[c + 31]).code

    # restarts and resets at thousandths of a calibration, some after its end
    kind = KINDS[index % len(KINDS)]
    at = rng.randrange(1050) if kind != PLAIN else 0
    width = rng.randrange(2, 5)
    return [kind, at, width, pin_word(rng), pin_word(rng), expected, limit] + table + noise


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

    sim = subprocess.run(["vvp", "-n", str(binary), f"+cases={case_file}", f"+count={CASES}",
                          f"+az_min_cycles={AZ_MIN_CYCLES}", f"+integration_cycles={NI_BENCH}",
                          f"+settle_ps={round(SETTLE_NS * 1000)}", f"+seed={SEED}"],
                         capture_output=True, text=True, timeout=1200)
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
    for name in FIGURES:
        print(f"{name} = {got[name]}")
    return 0


if __name__ == "__main__":
    ngspice.command_bench(main, "logic")
