import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "sizing"))
import line_loads  # noqa: E402
CASES = ROOT / "tests" / "cases" / "line_loads"


def test_known_lines():
    table = line_loads.line_capacitance((CASES / "known.spice").read_text())
    assert table["wwl"] == pytest.approx((12.0, 12.0, 12.0))
    assert table["rwl"] == pytest.approx((5.0, 5.0, 5.0))
    assert table["wbl"] == pytest.approx((8.0, 15.5, 23.0))
    assert table["wblb"] == pytest.approx((7.0, 7.0, 7.0))
    assert table["rbl"] == pytest.approx((4.5, 4.5, 4.5))


@pytest.mark.parametrize("value, femto", [("3f", 3.0), ("0.002p", 2.0), ("3000a", 3.0), ("7e-15", 7.0), ("1.5F", 1.5)])
def test_units(value, femto):
    assert line_loads.femtofarads(value) == pytest.approx(femto)


@pytest.mark.parametrize("case, message", [("garbled.spice", "unknown unit"), ("rbl_unloaded.spice", "carries no capacitance")])
def test_bad_netlists_fail(case, message):
    with pytest.raises(ValueError, match=message):
        line_loads.line_capacitance((CASES / case).read_text())


def test_no_array_fails():
    with pytest.raises(ValueError, match="no subcircuit rf_array"):
        line_loads.line_capacitance(".subckt other a b\nC0 a b 1f\n.ends\n")


def test_missing_file_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "sizing" / "line_loads.py"), str(tmp_path / "none.spice"),
                           "--output", str(tmp_path / "out.csv")], capture_output=True, text=True)
    assert done.returncode != 0 and "no netlist" in done.stderr
