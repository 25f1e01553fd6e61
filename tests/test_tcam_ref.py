"""Tests of the functional reference."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import tcam_ref  # noqa: E402


def test_bit_order_is_msb_first():
    assert tcam_ref.bit("1000000000000001", 15) == "1"
    assert tcam_ref.bit("1000000000000000", 0) == "0"
    assert tcam_ref.bit("0000000000000010", 1) == "1"


def test_cell_encoding():
    assert tcam_ref.cell_nodes("0") == (1, 0)
    assert tcam_ref.cell_nodes("1") == (0, 1)
    assert tcam_ref.cell_nodes("x") == (0, 0)
    assert tcam_ref.cell_nodes("n") == (1, 1)


def test_match_and_miss_count():
    pattern = "x" * 12 + "1010"
    assert tcam_ref.matches(pattern, "1111000011111010")
    assert tcam_ref.misses(pattern, "0000000000001011") == 1
    assert tcam_ref.misses(pattern, "0000000000000101") == 4
    assert not tcam_ref.matches(pattern, "0000000000000000")


def test_one_never_match_bit_misses_every_key():
    pattern = "x" * 7 + "n" + "x" * 8
    assert not tcam_ref.matches(pattern, "0" * 16)
    assert not tcam_ref.matches(pattern, "1" * 16)
    assert tcam_ref.misses(pattern, "0" * 16) == 1


def test_lowest_word_wins_in_both_orders():
    assert tcam_ref.encode([0, 0, 1, 0, 1] + [0] * 11) == (1, 2)
    assert tcam_ref.encode([0, 0, 0, 0, 1] + [0] * 10 + [1]) == (1, 4)
    assert tcam_ref.encode([0] * 15 + [1]) == (1, 15)
    assert tcam_ref.encode([0] * 16) == (0, 0)


def test_invalid_words_never_match():
    table = tcam_ref.Table()
    assert table.search("0" * 16) == ([0] * 16, 0, 0)
    table.write(3, "x" * 16)
    table.write(7, "x" * 16)
    table.invalidate(3)
    vector, hit, address = table.search("0" * 16)
    assert vector[3] == 0 and vector[7] == 1
    assert (hit, address) == (1, 7)
    assert not table.valid(3) and table.valid(7)
    table.write(3, "x" * 15 + "1")
    assert table.search("0" * 15 + "1")[1:] == (1, 3)
    assert table.search("0" * 16)[1:] == (1, 7)


@pytest.mark.parametrize("text", ["", "01x", "0" * 15 + "2", "0" * 17])
def test_garbled_pattern_fails(text):
    with pytest.raises(ValueError):
        tcam_ref.parse_pattern(text)


def test_key_takes_no_x():
    with pytest.raises(ValueError):
        tcam_ref.parse_key("x" + "0" * 15)
