"""Tests of the deck generator."""
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import deck  # noqa: E402


def case(tmp_path, text):
    path = tmp_path / "case.txt"
    path.write_text(text)
    return deck.Case(path)


def test_levels_change_in_the_slot_before():
    # slots 1 to 4 low, high, high, low; slot 1 starts at 2.5 ns, so slot 2's level
    # is set up at 7.5 ns and slot 4's at 27.5 ns, each with a 100 ps edge
    assert deck.pwl([0, 1, 1, 0]) == "0n 0 7.5n 0 7.6n {vdd} 27.5n {vdd} 27.6n 0"


def test_slots_start_after_the_last_cycle_of_slot_0():
    assert [deck.slot_start(slot) for slot in range(3)] == [-7.5, 2.5, 12.5]


def test_standby_slots_start_after_the_wake():
    # 40 ns asleep and 30 ns for the wake, then slot 0 starts as RST_N rises
    assert [deck.slot_start(slot, "standby") for slot in range(2)] == [70.0, 80.0]


FLOPS = ["xphase_0", "xphase_1", "xready", "xwrite_window", "xwe", "xse", "xmlc", "xle"]


def sequencer(tmp_path, flops):
    netlist = tmp_path / "seq.spice"
    lines = [f"{flop} Q CLK D R VDD VSS sg13g2_dfrbpq_1" for flop in flops]
    netlist.write_text(".subckt tcam_seq VDD VSS A\n" + "\n".join(lines) + "\n.ends\n")
    return netlist


def levels(text):
    return {found[0]: found[1] for found in re.findall(r"xseq\.(\w+)\.net5\)=(\S+)", text)}


@pytest.mark.parametrize("name", ["search", "energy"])
def test_cosim_decks_take_the_rtl(name):
    text = (ROOT / "benches" / f"{name}.sp").read_text()
    assert ".include ../spice/tcam_seq_cosim.spice" in text
    assert "tcam_seq.spice" not in text and "_state.spice" not in text
    assert "xseq." not in text
    lines = text.splitlines()
    assert lines.index("set xtrtol=7") < lines.index("run")


def test_standby_deck_takes_the_gate_netlist():
    text = (ROOT / "benches" / "standby.sp").read_text()
    assert ".include ../build/netlists/tcam_seq.spice" in text
    assert ".include ../build/benches/standby_state.spice" in text
    assert "tcam_seq_cosim" not in text


def test_search_prints_no_rail_figures():
    # with the sequencer in Icarus the switched rail carries no logic current
    text = (ROOT / "benches" / "search.sp").read_text()
    assert "rail_drop" not in text and "rail_droop" not in text


def test_state_is_for_standby_only(tmp_path):
    with pytest.raises(SystemExit):
        deck.state(case(tmp_path, "kind search\npreset 3 " + "0" * 16 + "\n"), sequencer(tmp_path, FLOPS))


def test_standby_state_sets_the_worst_flops(tmp_path):
    text = deck.state(case(tmp_path, "kind standby\nsearch " + "0" * 16 + "\n"), sequencer(tmp_path, FLOPS))
    level = levels(text)
    assert all(level[flop] == "{vdd}" for flop in ("xwrite_window", "xwe", "xse", "xmlc"))
    assert level["xle"] == "0" and level["xready"] == "0" and level["xphase_1"] == "0"
    # the rail is off, so no node is set high but those of the worst flops
    assert "clkneg" not in text
    assert "net2)={vdd}" not in text


def test_search_inputs():
    levels = deck.inputs_of(("search", "1000000000000001"))
    assert (levels["OP_1"], levels["OP_0"]) == (0, 1)
    assert levels["DATA_15"] == 1 and levels["DATA_0"] == 1 and levels["DATA_1"] == 0
    assert all(levels[f"CARE_{bit}"] == 1 for bit in range(16))


def test_write_inputs():
    levels = deck.inputs_of(("write", 9, "x" * 14 + "10"))
    assert (levels["OP_1"], levels["OP_0"]) == (1, 0)
    assert [levels[f"WORD_{bit}"] for bit in range(4)] == [1, 0, 0, 1]
    assert (levels["DATA_1"], levels["CARE_1"]) == (1, 1)
    assert (levels["DATA_0"], levels["CARE_0"]) == (0, 1)
    assert (levels["DATA_5"], levels["CARE_5"]) == (0, 0)


def vectors(lines):
    """Values of every vector that an include composes, and of its one let."""
    found = {}
    for line in lines:
        words = line.split()
        if words[:1] == ["compose"]:
            found[words[1]] = [float(word) for word in words[3:]]
        if words[:1] == ["let"]:
            found[words[1]] = [float(words[3])]
    return found


def test_expected_outputs(tmp_path):
    text = "kind search\npreset 4 " + "x" * 16 + "\npreset 9 " + "x" * 16 + "\nsearch " + "0" * 16 + "\n"
    want = vectors(deck.expected(case(tmp_path, text)))["want_0"]
    # valid words 4 and 9 match; HIT, and address 4 = 0100, bit 0 first; the other words hold
    # the never-match state
    assert [word for word in range(16) if want[word]] == [4, 9]
    assert want[16:] == [1, 0, 0, 1, 0]


def test_search_slots(tmp_path):
    text = "kind search\npreset 0 " + "1" * 16 + "\nidle\nsearch " + "1" * 16 + "\nsearch " + "0" * 16 + "\n"
    found = vectors(deck.expected(case(tmp_path, text)))
    # searches in slots 2 and 3, which start at 12.5 and 22.5 ns; the run ends 2.5 ns into slot 4,
    # and the stored bits are read 2 ns into it
    assert found["search_at"] == pytest.approx([12.5e-9, 22.5e-9])
    assert found["want_1"][0] == 0 and found["want_1"][16] == 0
    assert deck.end_time(case(tmp_path, text)) == 35.0
    assert found["stored_at"] == pytest.approx([34.5e-9])


def test_written_word_is_checked_as_written(tmp_path):
    text = "kind search\npreset 2 " + "1" * 16 + "\nwrite 2 " + "0" * 15 + "x\nsearch " + "0" * 16 + "\n"
    stored = vectors(deck.expected(case(tmp_path, text)))["stored_2"]
    # d1 and d2 of bit 0 (x) first, then of bit 1 (0)
    assert stored[:4] == [0, 0, 1, 0]
    assert len(stored) == 32


def test_invalidated_word_holds_both_codes(tmp_path):
    text = "kind search\npreset 2 " + "1" * 16 + "\ninvalidate 2\nsearch " + "1" * 16 + "\n"
    found = vectors(deck.expected(case(tmp_path, text)))
    assert found["stored_2"] == [1] * 32
    assert found["want_0"] == [0] * 21


def test_a_case_without_a_search_fails(tmp_path):
    with pytest.raises(SystemExit):
        deck.expected(case(tmp_path, "kind search\nwrite 2 " + "1" * 16 + "\n"))


@pytest.mark.parametrize("text", [
    "preset 0 " + "0" * 16 + "\n",
    "kind search\npreset 0 " + "0" * 15 + "\n",
    "kind search\nsearch " + "x" * 16 + "\n",
    "kind search\nwrite 16 " + "0" * 16 + "\n",
    "kind search\nfetch 3\n",
    "kind search\nsearch " + "0" * 16 + "\npreset 0 " + "0" * 16 + "\n",
])
def test_garbled_case_fails(tmp_path, text):
    path = tmp_path / "case.txt"
    path.write_text(text)
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "deck.py"), str(path), "--include", str(tmp_path / "x.sp")],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert not (tmp_path / "x.sp").exists()


@pytest.mark.parametrize("name, flops, missing", [
    ("search", FLOPS, "only a standby deck"),
    ("standby", ["xwrite_window", "xwe", "xse"], "xmlc"),
    ("standby", [], "no sg13g2_dfrbpq_1"),
])
def test_state_needs_its_flops(tmp_path, name, flops, missing):
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "deck.py"), str(ROOT / f"tests/cases/{name}.txt"),
                           "--state", str(tmp_path / "s.spice"), "--seq", str(sequencer(tmp_path, flops))],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert missing in done.stderr


@pytest.mark.parametrize("name, figure", [("energy", "print per_search per_search_p0 per_search_p1 per_search_p23 window"),
                                          ("standby", "print idd_vdd idd_vddl idd t_wake wake_peak")])
def test_figure_only_after_a_clean_run(name, figure):
    lines = [line.strip() for line in (ROOT / "benches" / f"{name}.sp").read_text().splitlines()]
    at = lines.index(figure)
    assert lines[at - 1] == "if errors eq 0"
    assert lines.index("print errors") < at


def test_energy_counts_every_search_after_the_first(tmp_path):
    text = "kind energy\npreset 0 " + "x" * 16 + "\n" + ("search " + "0" * 16 + "\n") * 3
    found = vectors(deck.expected(case(tmp_path, text)))
    # searches in slots 1 to 3; those in slots 2 and 3, from 12.5 and 22.5 ns, are counted
    assert found["counted_at"] == pytest.approx([12.5e-9, 22.5e-9])


def test_energy_needs_back_to_back_searches(tmp_path):
    text = "kind energy\npreset 0 " + "x" * 16 + "\n" + ("search " + "0" * 16 + "\n") * 2 + "idle\nsearch " + "1" * 16 + "\n"
    with pytest.raises(SystemExit):
        deck.expected(case(tmp_path, text))
