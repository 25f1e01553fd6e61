"""Array bench generator."""
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import array_deck  # noqa: E402
import tcam_ref  # noqa: E402

CASE = ROOT / "tests" / "cases" / "array.txt"
KEY = "1010010111000011"


def case(tmp_path, text):
    path = tmp_path / "case.txt"
    path.write_text(text)
    return array_deck.Case(path)


def writes(patterns):
    return "".join(f"write {word} {pattern}\n" for word, pattern in enumerate(patterns))


def composed(text):
    return {words[1]: words[3:] for words in map(str.split, text.splitlines())
            if words[:1] == ["compose"] and words[2:3] == ["values"]}


def test_known_answer():
    text = array_deck.include(array_deck.Case(CASE))
    vectors = composed(text)
    matching = [[word for word, level in enumerate(vectors[f"want_{index}"]) if level == "1"] for index in range(4)]
    assert matching == [[0], [9], [], [15]]

    # word 0 bit 5 stores 1, word 6 bit 15 never matches, word 1 bit 13 is x
    stored = vectors["stored_want"]
    assert stored[2 * 5:2 * 5 + 2] == ["0", "1"]
    assert stored[32 * 6 + 2 * 15:32 * 6 + 2 * 15 + 2] == ["1", "1"]
    assert stored[32 + 2 * 13:32 + 2 * 13 + 2] == ["0", "0"]
    assert ".ic v(xdut.xw6.x15.d1)=0 v(xdut.xw6.x15.d1b)={vdd} v(xdut.xw6.x15.d2)=0 v(xdut.xw6.x15.d2b)={vdd}" in text

    # word 3 is the fourth write: codes at 4 ns, word line from 4.25 to 4.75 ns at 1 ns a word
    assert ("vwli_3 s_wli_3 0 pwl(0n 0 {0e-9+4.25e-9*write_ns} 0 {0.1e-9+4.25e-9*write_ns} {vdd} "
            "{0e-9+4.75e-9*write_ns} {vdd} {0.1e-9+4.75e-9*write_ns} 0)") in text
    assert "let search_at = search_at + 17e-9*write_ns" in text
    assert array_deck.end_time(array_deck.Case(CASE), write_ns=2.0) == 41.5 + 34.0


def test_case_misses_every_word_by_one_bit():
    table = array_deck.Case(CASE).table()
    assert [tcam_ref.misses(pattern, KEY) for pattern in table.words] == [1] * 16


def test_flat_names():
    text = array_deck.include(array_deck.Case(CASE), flat=True)
    assert "xdut.xw3_x5_d1 xdut.xw3_x5_d2" in text
    assert "xdut.xw3.x5" not in text


WORD = "1010010111100011"
SEARCH = f"search {KEY}\n"


@pytest.mark.parametrize("text", [
    writes([WORD] * 15) + SEARCH,
    writes([WORD] * 15) + f"write 3 {WORD}\n" + SEARCH,
    writes([WORD] * 15 + ["101001011110001z"]) + SEARCH,
    writes([WORD] * 15 + [WORD + "0"]) + SEARCH,
    writes([WORD] * 16).replace("write 15", "write 16") + SEARCH,
    SEARCH + writes([WORD] * 16),
    writes([WORD] * 16) + "search 101001011110001x\n",
    writes([WORD] * 16),
])
def test_garbled_case_fails(tmp_path, text):
    with pytest.raises(SystemExit):
        case(tmp_path, "kind array\n" + text)


def test_case_needs_its_kind(tmp_path):
    with pytest.raises(SystemExit):
        case(tmp_path, "kind search\n" + writes([WORD] * 16) + SEARCH)


def test_bench_takes_the_current_include(monkeypatch):
    monkeypatch.chdir(ROOT)
    made = array_deck.include(array_deck.Case(Path("tests") / "cases" / "array.txt"), flat=True)
    built = ROOT / "build" / "benches" / "array_case.spice"
    assert built.exists() and built.read_text() == made, "build/benches is stale; run make all"
    bench = (ROOT / "benches" / "array.sp").read_text()
    assert ".include ../build/benches/array_case.spice" in bench
    stop = re.search(r"(?m)^\.tran \S+ (\S+)n ", bench)
    assert float(stop.group(1)) == array_deck.end_time(array_deck.Case(CASE))


def test_match_outputs_carry_the_sequencer_s_gates():
    netlist = ROOT / "build" / "netlists" / "tcam_seq.spice"
    if not netlist.exists():
        pytest.fail(f"{netlist} is missing; run make all first")
    gates = dict(re.findall(r"(?im)^x\S+ .*\b(MLSO_\d+)\b.* (sg13g2_\w+)$", netlist.read_text()))
    loads = dict(re.findall(r"(?m)^xload_\d+ \S+ (MLSO_\d+) .* (sg13g2_\w+)$", (ROOT / "benches" / "array.sp").read_text()))
    assert len(gates) == 16 and loads == gates
