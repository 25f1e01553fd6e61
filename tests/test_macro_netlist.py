"""Hand-written array and macro netlists against the ports of their subcircuits."""
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# sequencer ports that meet a net of another name in the macro
SEQUENCER_NETS = {"vdd": "vdds", "ready": "ready_i", "hit": "hit_i", "we": "wei", "se": "sei",
                  "mlp": "mlpi", "mlc": "mlci", "le": "lei"} | {f"wl_{word}": f"wli_{word}" for word in range(16)}


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def subckt_ports(text, name):
    for line in logical_lines(text):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == name:
            return [word.lower() for word in words[2:]]
    pytest.fail(f"no .subckt {name}")


def instances(text, cell):
    """(name, nets) of every x line of a cell."""
    found = []
    for line in logical_lines(text):
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1].lower() == cell:
            found.append((words[0].lower(), [word.lower() for word in words[1:-1]]))
    return found


def mismatches(ports, nets, renamed):
    if len(ports) != len(nets):
        return [f"{len(nets)} nets for {len(ports)} ports"]
    return [f"{port} meets {net}" for port, net in zip(ports, nets) if net != renamed.get(port, port)]


def read(path):
    if not path.exists():
        pytest.fail(f"{path} is missing; run make all first")
    return path.read_text()


def test_known_answer():
    assert mismatches(["vdd", "a", "b"], ["vdds", "a", "b"], {"vdd": "vdds"}) == []
    assert mismatches(["vdd", "a", "b"], ["vdds", "b", "a"], {"vdd": "vdds"}) == ["a meets b", "b meets a"]
    assert mismatches(["a", "b"], ["a"], {}) == ["1 nets for 2 ports"]


def test_sequencer_pins_meet_their_nets():
    ports = subckt_ports(read(ROOT / "build/netlists/tcam_seq.spice"), "tcam_seq")
    found = instances(read(ROOT / "spice/tcam16x16.spice"), "tcam_seq")
    print(f"checking {len(ports)} sequencer ports")
    assert len(found) == 1
    assert mismatches(ports, found[0][1], SEQUENCER_NETS) == []


def test_array_pins_meet_their_nets():
    ports = subckt_ports(read(ROOT / "spice/tcam_array.spice"), "tcam_array")
    found = instances(read(ROOT / "spice/tcam16x16.spice"), "tcam_array")
    assert len(found) == 1
    assert mismatches(ports, found[0][1], {"vddc": "vdd", "vsl": "vdd"}) == []


def test_each_word_has_its_own_word_line_and_output():
    ports = subckt_ports(read(ROOT / "spice/tcam_word.spice"), "tcam_word")
    array = read(ROOT / "spice/tcam_array.spice")
    words = instances(array, "tcam_word") + instances(array, "tcam_word_schematic")
    assert [name for name, _ in words] == [f"xw{word}" for word in range(16)]
    for word, (name, nets) in enumerate(words):
        renamed = {"wl": f"wl_{word}", "mlso": f"mlso_{word}"}
        assert mismatches(ports, nets, renamed) == [], name


def test_each_word_line_gate_drives_its_own_line():
    gates = {}
    for line in logical_lines(read(ROOT / "spice/tcam_array.spice")):
        words = line.lower().split()
        if words and words[-1] == "sg13g2_and2_1" and words[0].startswith("xgwl"):
            gates[words[0]] = words[1:3]
    print(f"checking {len(gates)} word-line gates")
    assert gates == {f"xgwl{word}": [f"wl_{word}", f"wli_{word}"] for word in range(16)}


def bridged(text, name):
    """Analog nets of a bridge instance, in its vector's order."""
    for line in logical_lines(text):
        words = line.split()
        if words and words[0].lower() == name:
            return [word.lower() for word in line.split("[")[1].split("]")[0].split()], \
                [word.lower() for word in line.split("[")[2].split("]")[0].split()]
    pytest.fail(f"no instance {name}")


def test_cosim_sequencer_takes_the_gate_netlist_pins():
    gates = subckt_ports(read(ROOT / "build/netlists/tcam_seq.spice"), "tcam_seq")
    text = read(ROOT / "spice/tcam_seq_cosim.spice")
    assert subckt_ports(text, "tcam_seq") == gates
    inputs, _ = bridged(text, "ain")
    _, outputs = bridged(text, "aout")
    print(f"checking {len(inputs)} bridged inputs and {len(outputs)} outputs")
    assert inputs + outputs == gates[2:]
    assert inputs[-1] == "mlso_0" and outputs[0] == "ready"


def ports_of(path, module):
    """Port bits of a SystemVerilog module, most significant first, as the gate netlist names them."""
    text = path.read_text()
    header = re.search(rf"module {module} \((.*?)\);", text, re.S).group(1)
    bits = []
    for width, name in re.findall(r"(?:input|output)\s+logic\s+(?:\[(\d+):0\]\s+)?(\w+)", header):
        bits += [f"{name}_{bit}".lower() for bit in reversed(range(int(width) + 1))] if width else [name.lower()]
    return bits


def test_cosim_wrapper_keeps_the_rtl_port_order():
    # d_cosim maps its vectors onto the top module's ports by position
    wrapper = ports_of(ROOT / "spice/tcam_seq_cosim.sv", "tcam_seq_cosim")
    assert wrapper == ports_of(ROOT / "rtl/tcam_seq.sv", "tcam_seq")
    assert wrapper == subckt_ports(read(ROOT / "build/netlists/tcam_seq.spice"), "tcam_seq")[2:]
