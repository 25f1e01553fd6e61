"""Instance lines whose late nodes ngspice would read as parameters."""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import netlist_nodes  # noqa: E402

# signoff defines vdd in every run, besides the deck's own parameters
RUN_PARAMETERS = {"vdd"}


def project_files():
    files = sorted((ROOT / "spice").glob("*.spice")) + sorted((ROOT / "benches").glob("*.sp"))
    built = sorted((ROOT / "build" / "netlists").glob("*.spice"))
    if not built:
        pytest.fail("build/netlists is empty; run make all first")
    return files + built


def test_known_answer():
    text = ".param vdd=1.2 wide=2\n" + "x1 " + " ".join(f"n{i}" for i in range(99)) + "\n+ VDD Wide cell\n"
    assert netlist_nodes.parameters(text) == {"vdd", "wide"}
    found = netlist_nodes.late_parameter_nodes(text, {"vdd", "wide"})
    assert found == [("x1", 100, "VDD"), ("x1", 101, "Wide")]


def test_early_nodes_and_assignments_pass():
    # a parameter name in the first 99 nodes, or as an instance parameter, is safe
    text = "x1 VDD " + " ".join(f"n{i}" for i in range(120)) + " cell w=vdd\n"
    assert netlist_nodes.late_parameter_nodes(text, {"vdd", "w"}) == []


def test_ninety_ninth_node_is_the_last_safe_one():
    nodes = [f"n{i}" for i in range(98)]
    assert netlist_nodes.late_parameter_nodes("x1 " + " ".join(nodes + ["vdd", "cell"]) + "\n", {"vdd"}) == []
    found = netlist_nodes.late_parameter_nodes("x1 " + " ".join(nodes + ["a", "vdd", "cell"]) + "\n", {"vdd"})
    assert found == [("x1", 100, "vdd")]


def test_unclosed_instance_fails():
    with pytest.raises(ValueError):
        netlist_nodes.late_parameter_nodes("x1\n", set())


def test_project_netlists_have_no_late_parameter_nodes():
    texts = {path: path.read_text() for path in project_files()}
    names = set(RUN_PARAMETERS)
    for text in texts.values():
        names |= netlist_nodes.parameters(text)
    for path, text in texts.items():
        print(f"checking {path.relative_to(ROOT)}")
        found = netlist_nodes.late_parameter_nodes(text, names)
        assert not found, f"{path}: nodes named like parameters past the 99th: {found}"
    assert re.search(r"\bvdd\b", " ".join(names))
