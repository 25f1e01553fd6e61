"""Tests of the schematic word's match-line wiring."""
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts/word_schematic.py"

WORD = """* word
.subckt tcam_word VDD VSS SL_0 WL MLSO
x0 ml SL_0 WL VDD VSS tcam_cell
.ends tcam_word
"""

EXTRACTED = """* tcam_word, extracted
.subckt tcam_word VDD VSS SL_0 WL MLSO
X0 ml SL_0 x0_n1 VSS sg13_lv_nmos w=0.4u l=0.13u
Cw1 ml VSS 1.5e-15
Cw2 SL_0 ml 0.25f
Cw3 x0_n1 VSS 2e-15
Cw4 MLSO VSS 1e-15
.ends
"""


def run(tmp_path, extracted):
    (tmp_path / "word.spice").write_text(WORD)
    (tmp_path / "extracted.spice").write_text(extracted)
    output = tmp_path / "out.spice"
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "word.spice"),
                             str(tmp_path / "extracted.spice"), str(output)], capture_output=True, text=True)
    return result, output


def test_wiring_sums_ground_and_coupling_capacitors_of_the_match_line(tmp_path):
    result, output = run(tmp_path, EXTRACTED)
    print(result.stdout)
    assert result.returncode == 0
    text = output.read_text()
    assert ".param ml_wire=1.750f" in text
    assert ".subckt tcam_word_schematic " in text
    assert "cwire ml VSS {ml_wire}\n.ends tcam_word_schematic" in text


def test_a_match_line_with_no_wiring_stops_the_build(tmp_path):
    result, output = run(tmp_path, EXTRACTED.replace(" ml ", " mlx ").replace(" ml\n", " mlx\n"))
    assert result.returncode != 0
    assert not output.exists()
