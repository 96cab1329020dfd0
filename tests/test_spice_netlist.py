import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "logic"))
import json2spice  # noqa: E402
SCRIPT = ROOT / "logic" / "json2spice.py"
CASES = ROOT / "tests" / "cases" / "logic"
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")


def run(netlist, output, *extra):
    return subprocess.run([sys.executable, str(SCRIPT), str(netlist), "--top", "tiny", "--output", str(output),
                           "--kit", str(KIT), *extra], capture_output=True, text=True)


def test_kit_present():
    assert KIT.is_file(), f"kit SPICE not found at {KIT} (set PDK_ROOT)"


# KNOWN ANSWER

def test_known_answer(tmp_path):
    done = run(CASES / "known.json", tmp_path / "tiny.spice")
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "tiny.spice").read_text() == (CASES / "known.spice").read_text()


def test_fixed_port_order(tmp_path):
    done = run(CASES / "known.json", tmp_path / "tiny.spice", "--ports", "y1 y0 a1 a0 rst_n clk")
    assert done.returncode == 0, done.stderr
    assert ".subckt tiny y1 y0 a1 a0 rst_n clk vdd vss\n" in (tmp_path / "tiny.spice").read_text()


def test_swapped_nets_move(tmp_path):
    data = json.loads((CASES / "known.json").read_text())
    nand = data["modules"]["tiny"]["cells"]["u_nand"]["connections"]
    nand["A"], nand["B"] = nand["B"], nand["A"]
    (tmp_path / "swapped.json").write_text(json.dumps(data))
    done = run(tmp_path / "swapped.json", tmp_path / "tiny.spice")
    assert done.returncode == 0, done.stderr
    assert "Xu_nand nand_out a1 a0 vdd vss sg13g2_nand2_1\n" in (tmp_path / "tiny.spice").read_text()


# FAILURES

@pytest.mark.parametrize("case, message", [
    ("unknown_pin.json", "pins ['X']"),
    ("open_pin.json", "leaves pin RESET_B unconnected"),
    ("unknown_cell.json", "nokit_nand2_1 is not in the kit"),
    ("constant_pin.json", "constant"),
    ("garbled.json", "not valid JSON"),
    ("missing.json", "cannot read netlist"),
])
def test_bad_netlist_fails(tmp_path, case, message):
    done = run(CASES / case, tmp_path / "tiny.spice")
    assert done.returncode != 0
    assert message in done.stderr
    assert not (tmp_path / "tiny.spice").exists()


def test_port_list_mismatch_fails(tmp_path):
    done = run(CASES / "known.json", tmp_path / "tiny.spice", "--ports", "clk rst_n a0 a1 y0")
    assert done.returncode != 0
    assert "y1" in done.stderr


def test_missing_kit_fails(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), str(CASES / "known.json"), "--top", "tiny",
                           "--output", str(tmp_path / "tiny.spice"), "--kit", str(tmp_path / "nokit.spice")],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "cannot read kit SPICE" in done.stderr


# WIRE LOADS FROM ROUTED PARASITICS

SPEF = """*SPEF "ieee 1481-1999"
*C_UNIT 1 PF
*NAME_MAP
*1 n_mid
*2 y
*D_NET *1 0.0021
*CONN
*END
*D_NET *2 0.0005
*END
"""


def routed_case(tmp_path, spef_text):
    spef = tmp_path / "case.spef"
    spef.write_text(spef_text)
    return spef


def test_wire_loads_land_on_their_nets(tmp_path):
    spef = routed_case(tmp_path, SPEF.replace("*1 n_mid", "*1 nand_out").replace("*2 y", "*2 y[1]"))
    done = run(CASES / "known.json", tmp_path / "tiny.spice", "--spef", str(spef))
    assert done.returncode == 0, done.stderr
    text = (tmp_path / "tiny.spice").read_text()
    assert "Cwire0 nand_out vss 2.1000e-15\n" in text
    assert "Cwire1 y1 vss 5.0000e-16\n" in text


def test_wire_load_on_an_unknown_net_fails(tmp_path):
    done = run(CASES / "known.json", tmp_path / "tiny.spice", "--spef", str(routed_case(tmp_path, SPEF)))
    assert done.returncode != 0
    assert "n_mid" in done.stderr


def test_spef_capacitance_in_farads(tmp_path):
    loads = json2spice.read_spef(routed_case(tmp_path, SPEF))
    assert loads == {"n_mid": pytest.approx(2.1e-15), "y": pytest.approx(0.5e-15)}
    femto = json2spice.read_spef(routed_case(tmp_path, SPEF.replace("*C_UNIT 1 PF", "*C_UNIT 1 FF")))
    assert femto["n_mid"] == pytest.approx(2.1e-18)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("*C_UNIT 1 PF\n", ""), "no \\*C_UNIT"),
    (lambda text: text.replace("0.0021", "0.00x1"), "not a number"),
    (lambda text: text.replace("*D_NET *1 0.0021", "*D_NET *1"), "unreadable"),
    (lambda text: text.split("*D_NET")[0], "no \\*D_NET"),
])
def test_bad_spef_fails(tmp_path, change, message):
    with pytest.raises(json2spice.NetlistError, match=message):
        json2spice.read_spef(routed_case(tmp_path, change(SPEF)))
