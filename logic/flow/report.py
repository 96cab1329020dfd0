import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
WORK = ROOT / "build" / "flow"
RESULTS = WORK / "results" / "ihp-sg13g2" / "rf_ctrl" / "base"
LOGS = WORK / "logs" / "ihp-sg13g2" / "rf_ctrl" / "base"
UNCONSTRAINED_NS = 1e6
CORNERS = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}


class ReportError(Exception):
    pass


def one_figure(text, name, where):
    found = re.findall(rf"(?m)^{name} = ([-+]?\d+\.?\d*)$", text)
    if len(found) != 1:
        raise ReportError(f"{where}: {name} printed {len(found)} times, not once")
    return float(found[0])


def route_violations(route_log):
    """Violations left by the detailed router and the antenna check after it."""
    text = route_log.read_text() if route_log.is_file() else ""
    router = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", text)
    antenna = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", text)
    if not router or not antenna:
        raise ReportError(f"{route_log}: no final count of router or antenna violations")
    return int(router[-1]) + int(antenna[-1])


def corner_timing(corner, library, folder):
    liberty = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "ihp-sg13g2" / "lib" / library
    if not liberty.is_file():
        raise ReportError(f"missing library {liberty}")
    for name in ("6_final.odb", "6_final.spef"):
        if not (RESULTS / name).is_file():
            raise ReportError(f"missing {RESULTS / name}; run make flow")
    environment = dict(os.environ, LIBERTY=str(liberty), RESULTS=str(RESULTS), SDC=str(ROOT / "logic" / "flow" / "rf_ctrl.sdc"))
    done = subprocess.run(["openroad", "-no_init", "-exit", str(ROOT / "logic" / "flow" / "timing.tcl")],
                          capture_output=True, text=True, env=environment, timeout=600)
    log = done.stdout + done.stderr
    (folder / f"timing_{corner}.log").write_text(log)
    if done.returncode != 0 or "Error" in log:
        raise ReportError(f"timing at the {corner} corner failed; see {folder / f'timing_{corner}.log'}")
    figures = {name: one_figure(log, name, f"timing at {corner}") for name in ("setup_slack_ns", "hold_slack_ns")}
    for name, value in figures.items():
        # OpenSTA gives an infinite slack where nothing is constrained
        if abs(value) > UNCONSTRAINED_NS:
            raise ReportError(f"timing at {corner}: {name} of {value:g} ns, so nothing was constrained")
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or WORK)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        timing = {corner: corner_timing(corner, library, folder) for corner, library in CORNERS.items()}
        violations = route_violations(LOGS / "5_2_route.log")
    except ReportError as error:
        print(f"logic flow: {error}", file=sys.stderr)
        return 1
    for corner, figures in timing.items():
        for name, value in figures.items():
            print(f"{corner}_{name} = {value:.4f}")
    print(f"setup_slack_ns = {min(figures['setup_slack_ns'] for figures in timing.values()):.4f}")
    print(f"hold_slack_ns = {min(figures['hold_slack_ns'] for figures in timing.values()):.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
