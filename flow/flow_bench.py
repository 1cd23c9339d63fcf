import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RESULTS = ROOT / "build/flow/results/ihp-sg13g2/sar_logic/base"
ROUTE_LOG = ROOT / "build/flow/logs/ihp-sg13g2/sar_logic/base/5_2_route.log"
ROUTE_REPORT = ROOT / "build/flow/reports/ihp-sg13g2/sar_logic/base/5_route_drc.rpt"
SDC = ROOT / "flow/constraint.sdc"
LIBERTY = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
CORNERS = {"max": "sg13g2_stdcell_slow_1p08V_125C.lib", "min": "sg13g2_stdcell_fast_1p32V_m40C.lib"}


class BenchError(Exception):
    pass


def run_timing(check):
    """Worst slack of one check (max: setup, min: hold) and the cell figures, at its own corner."""
    liberty = LIBERTY / CORNERS[check]
    if not liberty.is_file():
        raise BenchError(f"{liberty} is missing")
    env = dict(os.environ, FLOW_RESULTS=str(RESULTS), FLOW_LIBERTY=str(liberty),
               FLOW_SDC=str(SDC), FLOW_CHECK=check)
    result = subprocess.run(["openroad", "-no_init", "-threads", "1", "-exit",
                             str(ROOT / "flow/timing.tcl")],
                            capture_output=True, text=True, env=env, cwd=ROOT)
    log = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^\[ERROR|^Error", log, re.M):
        raise BenchError(f"openroad failed at {liberty.name}:\n{log[-2000:]}")
    return log


def parse_timing(log, check):
    figures = {}
    match = re.search(rf"^worst slack {check} (\S+)$", log, re.M)
    if not match:
        raise BenchError(f"no 'worst slack {check}' line")
    slack = float(match.group(1))
    # no constrained path at all leaves the slack infinite
    if not abs(slack) < 1e3:
        raise BenchError(f"worst {check} slack is {slack}: nothing is timed")
    figures["slack_ns"] = slack
    for name in ("unannotated_loaded_drivers", "cell_count", "area_um2"):
        match = re.search(rf"^{name} = (\S+)$", log, re.M)
        if not match:
            raise BenchError(f"no {name} line")
        figures[name] = float(match.group(1))
    return figures


def route_violations(log_path, report_path):
    """Violations after the last detailed-route iteration, which the DRC report must list alike."""
    for path in (log_path, report_path):
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)", log_path.read_text())
    if not counts:
        raise BenchError(f"{log_path}: no 'Number of violations' line")
    listed = len(re.findall(r"^\s*violation type:", report_path.read_text(), re.M))
    if listed != int(counts[-1]):
        raise BenchError(f"{report_path} lists {listed} violations, the router's log {counts[-1]}")
    return int(counts[-1])


def main():
    try:
        setup = parse_timing(run_timing("max"), "max")
        hold = parse_timing(run_timing("min"), "min")
        violations = route_violations(ROUTE_LOG, ROUTE_REPORT)
    except BenchError as err:
        print(f"flow bench: {err}", file=sys.stderr)
        return 1
    unannotated = setup["unannotated_loaded_drivers"] + hold["unannotated_loaded_drivers"]
    if unannotated:
        print(f"flow bench: {unannotated} drivers have no parasitics", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {setup['slack_ns']:.4f}")
    print(f"hold_slack_ns = {hold['slack_ns']:.4f}")
    print(f"route_violations = {violations}")
    print(f"cell_count = {int(setup['cell_count'])}")
    print(f"area_um2 = {setup['area_um2']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
