# ============================================================================
# run.py                       stock OpenROAD flow and its figures
# ============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
LIBS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
SLOW_LIB = LIBS / "sky130_fd_sc_hd__ss_100C_1v60.lib"
FAST_LIB = LIBS / "sky130_fd_sc_hd__ff_n40C_1v95.lib"
FIGURE = re.compile(r"^(\w+) = (-?[0-9.eE+-]+)$", re.MULTILINE)


class FlowError(RuntimeError):
    pass


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not Path(home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow")
    return Path(home)


def run_flow(home):
    WORK.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, TMPDIR="/tmp", NUM_CORES=str(os.cpu_count() or 1))
    command = ["make", "-C", str(home), f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
               f"WORK_HOME={WORK}", "finish"]
    with open(WORK / "flow.log", "w") as log:
        done = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=env, timeout=1800)
    if done.returncode != 0:
        raise FlowError(f"the flow stopped (exit {done.returncode}); see {WORK / 'flow.log'}")


def route_violations():
    """The detailed router's last count, checked against its DRC report."""
    logs = list(WORK.glob("logs/sky130hd/rs_cal/base/5_2_route.log"))
    reports = list(WORK.glob("reports/sky130hd/rs_cal/base/5_route_drc.rpt"))
    if len(logs) != 1 or len(reports) != 1:
        raise FlowError("no detailed-route log or DRC report")
    counts = re.findall(r"Number of violations = (\d+)", logs[0].read_text())
    if not counts:
        raise FlowError("the detailed-route log gives no violation count")
    listed = len(re.findall(r"violation type", reports[0].read_text(), re.IGNORECASE))
    return max(int(counts[-1]), listed)


def slacks(home):
    results = WORK / "results" / "sky130hd" / "rs_cal" / "base"
    env = dict(os.environ, RESULTS=str(results), SLOW_LIB=str(SLOW_LIB), FAST_LIB=str(FAST_LIB),
               FLOW_HOME=str(home))
    done = subprocess.run(["openroad", "-no_init", "-exit", str(ROOT / "flow" / "report.tcl")],
                          capture_output=True, text=True, env=env, timeout=600)
    figures = {name: float(value) for name, value in FIGURE.findall(done.stdout)}
    wanted = ["setup_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_slow_ns", "hold_slack_fast_ns"]
    if done.returncode != 0 or any(name not in figures for name in wanted):
        raise FlowError(f"the timing report failed: {done.stdout[-400:]} {done.stderr[-400:]}")
    return figures


def main():
    home = flow_home()
    run_flow(home)
    figures = slacks(home)
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    print(f"setup_slack_ns = {min(figures['setup_slack_slow_ns'], figures['setup_slack_fast_ns']):.3f}")
    print(f"hold_slack_ns = {min(figures['hold_slack_slow_ns'], figures['hold_slack_fast_ns']):.3f}")
    print(f"violations = {route_violations()}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, subprocess.TimeoutExpired) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
