"""Gate netlist to SPICE conversion tests."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "verilog_to_spice.py"
CASES = Path(__file__).resolve().parent / "cases"
CELLS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

pytestmark = pytest.mark.skipif(not CELLS.is_file(), reason="kit cell netlist not found under $PDK_ROOT")


def run(verilog, spice):
    print(f"converting {verilog.name}")
    return subprocess.run(
        [sys.executable, str(SCRIPT), str(verilog), str(spice), "--cells", str(CELLS)],
        capture_output=True,
        text=True,
    )


def variant(tmp_path, name, old, new):
    """Write a copy of the small case with one text change."""
    text = (CASES / "small.v").read_text()
    assert old in text, old
    path = tmp_path / f"{name}.v"
    path.write_text(text.replace(old, new, 1))
    return path


def test_known_answer(tmp_path):
    spice = tmp_path / "small.spice"
    result = run(CASES / "small.v", spice)
    assert result.returncode == 0, result.stderr
    assert spice.read_text() == (CASES / "small.spice").read_text()


def test_flop_pins_follow_spice_order(tmp_path):
    spice = tmp_path / "small.spice"
    assert run(CASES / "small.v", spice).returncode == 0
    flop = [line for line in spice.read_text().splitlines() if line.endswith("sg13g2_dfrbpq_1")]
    assert flop == ["XOUT_0 OUT_0 CLK FLAG high VDD VSS sg13g2_dfrbpq_1"]


@pytest.mark.parametrize(
    "name, message",
    [
        ("unknown_cell", "sg13g2_inv_9"),
        ("garbled", "unparsed"),
    ],
)
def test_bad_input_fails(tmp_path, name, message):
    spice = tmp_path / f"{name}.spice"
    result = run(CASES / f"{name}.v", spice)
    assert result.returncode != 0
    assert message in result.stderr
    assert not spice.exists()


@pytest.mark.parametrize(
    "name, old, new, message",
    [
        ("unknown_pin", ".Y(OUT[1])", ".Z(OUT[1])", "has no pin Z"),
        ("open_pin", ", .Y(OUT[1])", "", "pin Y of instance _4_ (sg13g2_inv_1) is left unconnected"),
        ("empty_pin", ".Y(OUT[1])", ".Y()", "left unconnected"),
        ("shorted_ports", "assign FLAG = _0_;", "assign FLAG = _0_;\n  assign OUT[1] = _0_;", "shorted"),
        ("constant", ".S(RST_N)", ".S(1'h1)", "tie cell"),
        ("stray_text", "endmodule", "initial begin end\nendmodule", "unparsed line"),
        ("undeclared", ".S(RST_N)", ".S(reset)", "not declared"),
        ("floating_output", "assign FLAG = _0_;", "", "output FLAG is connected to no cell"),
    ],
)
def test_broken_netlist_fails(tmp_path, name, old, new, message):
    spice = tmp_path / f"{name}.spice"
    result = run(variant(tmp_path, name, old, new), spice)
    print(result.stderr.strip())
    assert result.returncode != 0
    assert message in result.stderr
    assert not spice.exists()
