"""The sequencer's RTL through d_cosim, behind its bridges."""
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
IMAGE = ROOT / "build" / "cosim" / "tcam_seq.vvp"
KEY = 0xA5C3
MATCHED = (3, 6)


def deck():
    inputs = ["CLK", "RST_N", "OP_1", "OP_0"] + [f"{bus}_{bit}" for bus in ("DATA", "CARE") for bit in range(15, -1, -1)]
    inputs += [f"WORD_{bit}" for bit in range(3, -1, -1)] + [f"MLSO_{bit}" for bit in range(15, -1, -1)]
    outputs = ["READY"] + [f"MATCH_{bit}" for bit in range(15, -1, -1)] + ["HIT"] + [f"ADDR_{bit}" for bit in range(3, -1, -1)]
    outputs += [f"{bus}_{bit}" for bus in ("KEY", "D1", "D2", "WL") for bit in range(15, -1, -1)]
    outputs += ["WE", "SE", "MLP", "MLC", "LE"]
    lines = ["Sequencer in d_cosim", ".include tcam_seq_cosim.spice", ".param vdd=1.2", "vlogic rail 0 {vdd}",
             "vclk s_clk 0 pulse(0 {vdd} 2.46n 80p 80p 1.17n 2.5n)", "rclk s_clk CLK 50", "vrst RST_N 0 {vdd}",
             "vop_1 OP_1 0 0", "vop_0 OP_0 0 {vdd}"]
    # one search of KEY; words 3 and 6 match, so their latches rise in P2
    for bit in range(16):
        lines.append(f"vdata_{bit} DATA_{bit} 0 {'{vdd}' if KEY >> bit & 1 else 0}")
        lines.append(f"vcare_{bit} CARE_{bit} 0 {{vdd}}")
        lines.append(f"vmlso_{bit} MLSO_{bit} 0 {'pwl(0 0 8n 0 8.1n {vdd})' if bit in MATCHED else 0}")
    lines += [f"vword_{bit} WORD_{bit} 0 0" for bit in range(4)]
    lines.append("xseq rail 0 " + " ".join(inputs + outputs) + " tcam_seq")
    lines += [f"c_{pin.lower()} {pin} 0 10f" for pin in outputs]
    lines += [".tran 100p 16n 0 40p uic", ".control", "run"]
    checks = {"ready_start": "v(READY) at=1n", "mlp_start": "v(MLP) at=1n", "se_start": "v(SE) at=1n",
              "key_0": "v(KEY_0) at=4n", "key_2": "v(KEY_2) at=4n", "mlp_p1": "v(MLP) at=6n",
              "le_p2": "v(LE) at=9n", "match_3": "v(MATCH_3) at=15n", "match_5": "v(MATCH_5) at=15n",
              "addr_0": "v(ADDR_0) at=15n", "addr_1": "v(ADDR_1) at=15n", "hit": "v(HIT) at=15n"}
    lines += [f"meas tran {name} find {what}" for name, what in checks.items()]
    # P1 starts at the edge at 5 ns
    lines += ["meas tran t_clock when v(CLK)=0.6 rise=2", "meas tran t_mlc when v(MLC)=0.6 rise=1",
              "meas tran t_mlp when v(MLP)=0.6 fall=1", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    if not IMAGE.exists():
        pytest.fail(f"{IMAGE} is missing; run make all first")
    folder = tmp_path_factory.mktemp("cosim")
    model = (ROOT / "spice" / "tcam_seq_cosim.spice").read_text().replace("$ROOT", str(ROOT))
    (folder / "tcam_seq_cosim.spice").write_text(model)
    (folder / "run.sp").write_text(deck())
    print("running the sequencer in d_cosim")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log
    assert not re.search(r"(?im)^\s*(error|warning)", log), log
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+)\s+=\s+(\S+)", log)}


def test_starts_in_phase_three(figures):
    assert figures["ready_start"] > 1.1 and figures["mlp_start"] > 1.1
    assert figures["se_start"] < 0.1


def test_search_slot(figures):
    assert figures["key_0"] > 1.1 and figures["key_2"] < 0.1
    assert figures["mlp_p1"] < 0.1 and figures["le_p2"] > 1.1
    assert figures["match_3"] > 1.1 and figures["match_5"] < 0.1 and figures["hit"] > 1.1
    # lowest match is word 3
    assert figures["addr_0"] > 1.1 and figures["addr_1"] > 1.1


def test_phase_lines_lag_the_clock(figures):
    # 175 and 200 ps from the gate netlist, less the 20 ps allowed for the input bridge, which
    # sees the clock up to one 40 ps step late
    mlc = (figures["t_mlc"] - figures["t_clock"]) * 1e12
    mlp = (figures["t_mlp"] - figures["t_clock"]) * 1e12
    print(f"MLC rises {mlc:.0f} ps and MLP falls {mlp:.0f} ps after the clock")
    assert 150 <= mlc <= 200 and 175 <= mlp <= 225
    assert mlc < mlp
