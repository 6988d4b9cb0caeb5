"""The self-calibration's decision noise at each corner, from the rest_noise and cmp_noise runs of one
run folder (make decision-noise), against a tenth of a trim step at that corner's own conditions.

Usage: python3 benches/decision_noise.py RUN [NI]
"""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from diasquare import decision, ngspice  # noqa: E402

CLOCK = 8e-9
NI = 640                  # trim_ctrl's integration window, cycles
CALIBRATION = 4593 * CLOCK  # one calibration; slower noise cancels between correction and decision
C_STORAGE = 2.6e-12       # cap_mim_m3_1 W = L = 36 um, one side of the offset storage
TAU_STORAGE = 1.23e-6     # its slow reset: RQP (474 kOhm at tt) on 2.6 pF
STEP_PCT_FS = 0.43        # mean trim step (every corner, CI's trim runs)
TEMPS = {"tt": 27.0, "ss_cold": -20.0, "ss_hot": 100.0, "ff_hot": 100.0, "sf_cold": -20.0}


def corner_figures(run, corner, window):
    folder = Path(run) / "spec"
    rest = folder / "rest_noise" / corner
    cmp = folder / "cmp_noise" / corner
    rest_values = ngspice.values((rest / "run.log").read_text(errors="replace"), ["fs_mv"])
    cmp_values = ngspice.values((cmp / "run.log").read_text(errors="replace"), ["gain_to_q", "copier_uv"])
    parts = decision.decision_sigma(decision.read_density(rest / "rest_noise.txt"),
                                    decision.read_density(cmp / "cmp_noise.txt"),
                                    window, TAU_STORAGE, C_STORAGE, cmp_values["gain_to_q"],
                                    TEMPS[corner], cmp_values["copier_uv"] * 1e-6, 1 / CALIBRATION)
    step = rest_values["fs_mv"] * 1e-3 * STEP_PCT_FS / 100
    return parts, step


def main(argv):
    if len(argv) < 2:
        sys.exit(__doc__)
    ni = int(argv[2]) if len(argv) > 2 else NI
    print(f"| corner | macro (uV) | comparator (uV) | storage kT/C (uV) | copiers (uV) | total (uV) | "
          f"step (uV) | total / step |")
    print("|---|---|---|---|---|---|---|---|")
    for corner in TEMPS:
        parts, step = corner_figures(argv[1], corner, ni * CLOCK)
        print(f"| {corner} | {parts['macro'] * 1e6:.2f} | {parts['comparator'] * 1e6:.2f} | "
              f"{parts['storage'] * 1e6:.2f} | {parts['copier'] * 1e6:.2f} | {parts['total'] * 1e6:.2f} | "
              f"{step * 1e6:.1f} | {parts['total'] / step:.3f} |")
        print(f"sigma_{corner}_uv = {parts['total'] * 1e6:.3f}")
        print(f"sigma_{corner}_step = {parts['total'] / step:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (OSError, ValueError, ngspice.SimulationError) as exc:
        sys.exit(f"decision_noise: {exc}")
