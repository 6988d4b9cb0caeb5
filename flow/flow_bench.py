"""trim_ctrl through the stock ORFS flow, and the figures of its own reports after routing."""
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from diasquare import ngspice  # noqa: E402

FOLDER = Path(os.environ.get("SIGNOFF_DIR", "build/flow")).resolve()
WORK = FOLDER / "orfs"
STAGE = Path("sky130hd") / "trim_ctrl" / "base"


def last(pattern, text, where):
    found = re.findall(pattern, text, re.M)
    if not found:
        raise ValueError(f"{where} has no line matching {pattern!r}")
    return found[-1]


def metric(report, name, where):
    if name not in report:
        raise ValueError(f"{where} has no {name}")
    return float(report[name])


def derate_pct(sdc, where):
    """The smaller of the early and late derates, in %, over every corner that the SDC names."""
    factors = {}
    for line in sdc.splitlines():
        words = line.split()
        if words[:1] != ["set_timing_derate"]:
            continue
        corner = words[words.index("-corner") + 1] if "-corner" in words else "all"
        for edge in ("early", "late"):
            if f"-{edge}" in words:
                factors.setdefault(corner, {})[edge] = float(words[-1])
    if not factors:
        raise ValueError(f"{where} sets no timing derate")
    pct = []
    for corner, edges in factors.items():
        if set(edges) != {"early", "late"}:
            raise ValueError(f"{where}: corner {corner} lacks an early or a late derate")
        pct += [100 * (1 - edges["early"]), 100 * (edges["late"] - 1)]
    if "all" not in factors and set(factors) != {"slow", "fast"}:
        raise ValueError(f"{where} derates {sorted(factors)}, not both corners")
    return min(pct)


def main():
    run = subprocess.run([str(ROOT / "flow" / "run.sh"), str(WORK)], capture_output=True, text=True)
    (FOLDER / "flow.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise ValueError(f"the flow failed (exit {run.returncode}):\n{(run.stdout + run.stderr)[-3000:]}")

    logs = WORK / "logs" / STAGE
    reports = WORK / "reports" / STAGE
    results = WORK / "results" / STAGE

    route = json.loads((logs / "5_2_route.json").read_text())
    drc = int(metric(route, "detailedroute__route__drc_errors", "5_2_route.json"))
    listed = len(re.findall(r"^\s*violation type:", (reports / "5_route_drc.rpt").read_text(), re.M))
    if listed != drc:
        raise ValueError(f"5_route_drc.rpt lists {listed} violations, 5_2_route.json {drc}")
    route_log = (logs / "5_2_route.log").read_text()
    antenna = int(last(r"^\[INFO ANT-0002\] Found (\d+) net violations\.", route_log, "5_2_route.log"))
    unrouted = int(last(r"^unrouted nets = (\d+)$", route_log, "5_2_route.log"))

    final = json.loads((logs / "6_report.json").read_text())
    setup = metric(final, "finish__timing__setup__ws", "6_report.json")
    hold = metric(final, "finish__timing__hold__ws", "6_report.json")
    cells = metric(final, "finish__design__instance__count__stdcell", "6_report.json")
    area = metric(final, "finish__design__instance__area__stdcell", "6_report.json")

    finish = (reports / "6_finish.rpt").read_text()
    worst = float(last(r"^worst slack max (-?[\d.]+)$", finish, "6_finish.rpt"))
    if abs(worst - setup) > 0.01:
        raise ValueError(f"6_finish.rpt gives a worst setup slack of {worst} ns, 6_report.json {setup} ns")

    sdc = (results / "6_final.sdc").read_text()
    clock = float(last(r"^create_clock -name clk -period ([\d.]+)", sdc, "6_final.sdc"))

    print(f"violations = {drc + antenna + unrouted}")
    print(f"drc = {drc}")
    print(f"antenna_nets = {antenna}")
    print(f"unrouted_nets = {unrouted}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"clock_ns = {clock:.4f}")
    print(f"derate_pct = {derate_pct(sdc, '6_final.sdc'):.2f}")
    print(f"cells = {int(cells)}")
    print(f"area_um2 = {area:.1f}")
    return 0


if __name__ == "__main__":
    ngspice.command_bench(main, "flow")
