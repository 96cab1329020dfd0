import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import supply_split  # noqa: E402
CASES = ROOT / "tests" / "cases" / "supply_split"


def test_every_block_on_its_own_source():
    split = supply_split.split_top((CASES / "top.sp").read_text())
    assert "xctrl clk a vdd_xctrl vss rf_ctrl" in split
    assert "xpwrsw hdr ret vdd_xpwrsw vret vdda vss rf_pwrsw" in split
    assert "xwdrv1 d slp wbl1 wblb1 vdd_xwdrv vss rf_wdrv" in split
    assert "xrcol0 rbl pre le slp dout vdd_xrcol vss rf_rdcol" in split
    for prefix, _ in supply_split.BLOCKS:
        assert f"vsplit_{prefix} vdd_{prefix} vss {{vdd}}" in split
    # the bench's own supply stays as it was
    assert "vvdd vdd 0 1.2" in split and "cclk clk vss 1f" in split


def test_missing_block_fails():
    with pytest.raises(ValueError, match="no instance xrcol"):
        supply_split.split_top((CASES / "no_read_column.sp").read_text())


def test_no_macro_fails():
    with pytest.raises(ValueError, match="no subcircuit rf16x16"):
        supply_split.split_top("title\nvvdd vdd 0 1\n.end\n")


def test_window_of_a_measure():
    deck = "meas tran i_vdd avg from_vdd from=208n to=257.5n\nmeas tran i_vret avg from_vret from=300n to=340n\n"
    assert supply_split.window(deck, "i_vdd") == (208.0, 257.5)
    assert supply_split.window(deck, "i_vret") == (300.0, 340.0)
    with pytest.raises(ValueError, match="no averaging measure i_array"):
        supply_split.window(deck, "i_array")


def test_missing_run_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "supply_split.py"), str(tmp_path), "--window", "i_vdd"],
                          capture_output=True, text=True)
    assert done.returncode != 0 and "no deck" in done.stderr
