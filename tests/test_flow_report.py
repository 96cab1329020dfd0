import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "logic" / "flow"))
import report  # noqa: E402

ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 10.
[INFO DRT-0199]   Number of violations = 2.
[INFO ANT-0002] Found 1 net violations.
[INFO ANT-0002] Found 3 net violations.
"""


def test_route_violations_are_the_last_counts(tmp_path):
    log = tmp_path / "5_2_route.log"
    log.write_text(ROUTE_LOG)
    assert report.route_violations(log) == 2 + 3


@pytest.mark.parametrize("text", ["", ROUTE_LOG.replace("DRT-0199", "DRT-0000"), ROUTE_LOG.replace("ANT-0002", "ANT-9999")])
def test_a_route_log_without_final_counts_fails(tmp_path, text):
    log = tmp_path / "5_2_route.log"
    log.write_text(text)
    with pytest.raises(report.ReportError):
        report.route_violations(log)


def test_a_missing_route_log_fails(tmp_path):
    with pytest.raises(report.ReportError):
        report.route_violations(tmp_path / "5_2_route.log")


@pytest.mark.parametrize("text, value", [("setup_slack_ns = -0.1250\n", -0.125), ("setup_slack_ns = 0.4476\n", 0.4476)])
def test_slack_of_a_timing_log(text, value):
    assert report.one_figure("x\n" + text, "setup_slack_ns", "test") == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "setup_slack_ns = 1.0\nsetup_slack_ns = 2.0\n", "setup_slack_ns = INF\n"])
def test_a_timing_log_without_one_slack_fails(text):
    with pytest.raises(report.ReportError):
        report.one_figure(text, "setup_slack_ns", "test")


def test_an_unconstrained_design_fails(tmp_path, monkeypatch):
    def fake_run(*args, **kwargs):
        class Done:
            returncode = 0
            stdout = "setup_slack_ns = 1000000000000000019884624838656.0000\nhold_slack_ns = 0.1\n"
            stderr = ""
        return Done()
    monkeypatch.setattr(report.subprocess, "run", fake_run)
    monkeypatch.setattr(report, "RESULTS", tmp_path)
    (tmp_path / "6_final.odb").write_text("")
    (tmp_path / "6_final.spef").write_text("")
    with pytest.raises(report.ReportError, match="nothing was constrained"):
        report.corner_timing("slow", "sg13g2_stdcell_slow_1p08V_125C.lib", tmp_path)
