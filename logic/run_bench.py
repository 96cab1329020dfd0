import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "logic" / "rf_ctrl_tb.sv"
# The bench runs on the RTL and on the netlist that Yosys maps onto kit cells.
VIEWS = {"rtl": [ROOT / "rtl" / "rf_ctrl.sv", ROOT / "rtl" / "rf_pwrseq.sv"],
         "netlist": [ROOT / "build" / "rf_ctrl" / "rf_ctrl.v"]}
# The netlist names the sequencer's nets with escaped identifiers, so the bench is told which view it runs.
DEFINES = {"rtl": [], "netlist": ["-DNETLIST"]}
FIGURES = ("checks", "failures", "reset_unknowns")


def kit_models():
    folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    models = [folder / "sg13g2_stdcell.v", folder / "sg13g2_udp.v"]
    for model in models:
        if not model.is_file():
            raise SystemExit(f"logic bench: missing kit model {model}")
    return models


def run(view, sources, folder):
    for source in sources:
        if not source.is_file():
            raise SystemExit(f"logic bench: missing {source}; run make rf_ctrl")
    program = folder / f"{view}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", *DEFINES[view], "-s", "rf_ctrl_tb", "-o", str(program), str(BENCH),
                               *map(str, sources), *map(str, kit_models())], capture_output=True, text=True)
    (folder / f"{view}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        # the kit's models draw one warning for each edge-sensitive ifnone path; those are left out
        errors = [line for line in compiled.stderr.splitlines() if "ifnone with an edge-sensitive path" not in line]
        raise SystemExit(f"logic bench: iverilog failed on the {view}:\n" + "\n".join(errors))
    simulated = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, timeout=300)
    log = simulated.stdout + simulated.stderr
    (folder / f"{view}.log").write_text(log)
    if simulated.returncode != 0:
        raise SystemExit(f"logic bench: vvp failed on the {view}:\n{log}")
    return read_figures(log, view)


def read_figures(log, view):
    """checks, failures and reset_unknowns, each printed exactly once; a run that checked nothing fails."""
    figures = {}
    for name in FIGURES:
        found = re.findall(rf"(?m)^{name} = (\d+)$", log)
        if len(found) != 1:
            raise SystemExit(f"logic bench: the {view} run printed {name} {len(found)} times, not once")
        figures[name] = int(found[0])
    if figures["checks"] == 0:
        raise SystemExit(f"logic bench: the {view} run checked nothing")
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    results = {view: run(view, sources, folder) for view, sources in VIEWS.items()}
    for view, figures in results.items():
        for name, value in figures.items():
            print(f"{view}_{name} = {value}")
    print(f"failures = {sum(figures['failures'] for figures in results.values())}")
    print(f"reset_unknowns = {sum(figures['reset_unknowns'] for figures in results.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
