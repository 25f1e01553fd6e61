"""Tests of the flow script's report reading."""
import importlib.util
import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow/run.py"
CASES = ROOT / "tests/cases/flow"
BASE = Path("ihp-sg13g2/tcam_seq/base")
PLACES = {
    "5_2_route.json": "logs",
    "6_report.json": "logs",
    "6_corner_slack.rpt": "reports",
    "6_final.sdc": "results",
}

spec = importlib.util.spec_from_file_location("flow_run", SCRIPT)
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def work_tree(tmp_path):
    # Lay the sample files out as the flow leaves them
    for name, folder in PLACES.items():
        target = tmp_path / folder / BASE / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / name, target)
    return tmp_path


def path(work, name):
    return work / PLACES[name] / BASE / name


def slack_report(values):
    text = ""
    for (corner, check), slack in values.items():
        text += f"\ncorner {corner} path_delay {check}\nGroup Slack\n-----\n"
        text += f"asynchronous 1.5000\nCLK {slack:.4f}\n\n"
    return text


def test_known_answer(tmp_path):
    result = flow.figures(work_tree(tmp_path))
    assert result["violations"] == 6
    assert result["slack_slow"] == pytest.approx(0.1488)
    assert result["slack_fast"] == pytest.approx(-0.0512)


@pytest.mark.parametrize("setup, hold", [(0.30, 0.07), (0.07, 0.30)])
def test_worst_of_setup_and_hold(tmp_path, setup, hold):
    work = work_tree(tmp_path)
    path(work, "6_corner_slack.rpt").write_text(slack_report({
        ("slow", "max"): setup, ("slow", "min"): hold,
        ("fast", "max"): hold + 0.5, ("fast", "min"): setup + 0.5,
    }))
    metrics = json.loads(path(work, "6_report.json").read_text())
    metrics["finish__timing__setup__ws"] = setup
    metrics["finish__timing__hold__ws"] = hold
    path(work, "6_report.json").write_text(json.dumps(metrics))
    result = flow.figures(work)
    assert result["slack_slow"] == pytest.approx(min(setup, hold))
    assert result["slack_fast"] == pytest.approx(min(setup, hold) + 0.5)


def test_command_prints_figures(tmp_path):
    work = work_tree(tmp_path)
    result = subprocess.run([sys.executable, str(SCRIPT), "--read", str(work)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout
    lines = result.stdout.splitlines()
    assert "violations = 6" in lines
    assert "slack_slow = 0.1488" in lines
    assert "slack_fast = -0.0512" in lines


@pytest.mark.parametrize("name", sorted(PLACES))
def test_missing_file_fails(tmp_path, name):
    work = work_tree(tmp_path)
    path(work, name).unlink()
    result = subprocess.run([sys.executable, str(SCRIPT), "--read", str(work)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert " = " not in result.stdout


@pytest.mark.parametrize("name, old, new", [
    ("6_corner_slack.rpt", "0.1488", "0.14x8"),
    ("6_corner_slack.rpt", "CLK                                    -0.0512", "CLK"),
    ("6_corner_slack.rpt", "corner fast path_delay min", "corner fast path_delay"),
    ("6_corner_slack.rpt", "corner slow path_delay max", "corner typ path_delay max"),
    ("6_corner_slack.rpt", "1.0917", "INF"),
    ("6_report.json", '"finish__timing__drv__max_fanout": 2', '"finish__timing__drv__max_fanout": "2"'),
    ("6_report.json", '"finish__timing__drv__max_cap": 0,', ""),
    ("6_report.json", '"finish__timing__hold__ws": -0.051183', '"finish__timing__hold__ws": -0.0312'),
    ("5_2_route.json", '"detailedroute__route__drc_errors": 3,', ""),
    ("5_2_route.json", '"detailedroute__antenna__violating__nets": 1', '"detailedroute__antenna__violating__nets": 1.5'),
    ("5_2_route.json", "{", "{{"),
    ("6_final.sdc", "-late 1.0500", "-late 1.0000"),
])
def test_garbled_input_fails(tmp_path, name, old, new):
    work = work_tree(tmp_path)
    text = path(work, name).read_text()
    assert old in text
    path(work, name).write_text(text.replace(old, new, 1))
    with pytest.raises(flow.FlowError):
        flow.figures(work)
