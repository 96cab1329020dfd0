import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "logic"))
import run_bench  # noqa: E402

GOOD = "checks = 118\nfailures = 2\nreset_unknowns = 5\n"


def test_figures_of_a_finished_run():
    assert run_bench.read_figures(GOOD, "rtl") == {"checks": 118, "failures": 2, "reset_unknowns": 5}


@pytest.mark.parametrize("log", [
    GOOD.replace("failures = 2\n", ""),                      # missing
    GOOD + "failures = 0\n",                                 # printed twice
    GOOD.replace("reset_unknowns = 5", "reset_unknowns = x"),  # garbled
    GOOD.replace("checks = 118", "checks = 0"),              # checked nothing
    "",
])
def test_an_incomplete_run_fails(log):
    with pytest.raises(SystemExit):
        run_bench.read_figures(log, "rtl")


def test_a_missing_view_fails(tmp_path):
    with pytest.raises(SystemExit, match="missing"):
        run_bench.run("netlist", [tmp_path / "rf_ctrl.v"], tmp_path)
