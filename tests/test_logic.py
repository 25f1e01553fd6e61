"""Tests of the logic bench's result readers."""
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import logic  # noqa: E402

RESULTS = CASES / "logic_results.xml"
COUNTS = CASES / "logic_counts.json"
RESET_LOG = CASES / "logic_reset.log"


def test_bench_counts_add_up():
    assert logic.read_bench(RESULTS, COUNTS) == (1813 + 5737, 7)


def test_test_without_counts_fails(tmp_path):
    counts = json.loads(COUNTS.read_text())
    del counts["priority"]
    path = tmp_path / "counts.json"
    path.write_text(json.dumps(counts))
    with pytest.raises(logic.BenchError, match="priority"):
        logic.read_bench(RESULTS, path)


def test_counts_without_checks_fail(tmp_path):
    counts = json.loads(COUNTS.read_text())
    counts["whole_macro"]["checks"] = 0
    path = tmp_path / "counts.json"
    path.write_text(json.dumps(counts))
    with pytest.raises(logic.BenchError):
        logic.read_bench(RESULTS, path)


@pytest.mark.parametrize("text", ["", "<testsuites><testsuite>", "<testsuites></testsuites>"])
def test_garbled_results_fail(tmp_path, text):
    path = tmp_path / "results.xml"
    path.write_text(text)
    with pytest.raises(logic.BenchError):
        logic.read_bench(path, COUNTS)


def test_missing_files_fail(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.read_bench(tmp_path / "results.xml", COUNTS)
    with pytest.raises(logic.BenchError):
        logic.read_bench(RESULTS, tmp_path / "counts.json")
    (tmp_path / "counts.json").write_text("{not json")
    with pytest.raises(logic.BenchError):
        logic.read_bench(RESULTS, tmp_path / "counts.json")


def test_reset_count():
    assert logic.read_reset(RESET_LOG.read_text()) == (42, 34)


def test_unfinished_reset_test_fails():
    lines = RESET_LOG.read_text().splitlines()
    with pytest.raises(logic.BenchError):
        logic.read_reset("\n".join(line for line in lines if line != "reset: done"))
    with pytest.raises(logic.BenchError):
        logic.read_reset("\n".join(line for line in lines if "checks," not in line))
    with pytest.raises(logic.BenchError):
        logic.read_reset("")


def test_garbled_reset_count_fails():
    text = RESET_LOG.read_text()
    with pytest.raises(logic.BenchError):
        logic.read_reset(text.replace("unknown_outputs 34", "unknown_outputs x"))
    with pytest.raises(logic.BenchError):
        logic.read_reset(text + "reset: 42 checks, unknown_outputs 0\n")
    with pytest.raises(logic.BenchError):
        logic.read_reset(text.replace("42 checks", "0 checks"))
