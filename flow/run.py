#!/usr/bin/env python3
"""Sequencer through the stock OpenROAD flow"""
import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow/config.mk"
PLATFORM = "ihp-sg13g2"
DESIGN = "tcam_seq"
CORES = 2
CORNERS = ("slow", "fast")
DERATE = {"early": 0.95, "late": 1.05}

# Counted as violations: the detailed router's DRC errors and antenna violators after its
# last pass, and the max slew, capacitance and fanout violators of the final timing report.
ROUTE_COUNTS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
FINISH_COUNTS = ("finish__timing__drv__max_slew", "finish__timing__drv__max_cap",
                 "finish__timing__drv__max_fanout")


class FlowError(Exception):
    pass


def say(text):
    print(f"flow: {text}", flush=True)


def read_metrics(path):
    try:
        metrics = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"cannot read metrics {path}: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{path}: not a table of metrics")
    return metrics


def count(metrics, key, path):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{path}: no number for {key}")
    if value < 0 or value != int(value):
        raise FlowError(f"{path}: {key} = {value} is not a count")
    return int(value)


def violations(route, route_path, finish, finish_path):
    return (sum(count(route, key, route_path) for key in ROUTE_COUNTS)
            + sum(count(finish, key, finish_path) for key in FINISH_COUNTS))


def corner_slack(path):
    # Keep the worst path group of each corner and check
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read slack report {path}: {error}") from None
    slack, section = {}, None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or set(line.strip()) == {"-"} or words == ["Group", "Slack"]:
            continue
        if words[0] == "corner":
            if len(words) != 4 or words[2] != "path_delay" or words[3] not in ("max", "min"):
                raise FlowError(f"{path}:{number}: unreadable section line")
            section = (words[1], words[3])
            if section in slack:
                raise FlowError(f"{path}:{number}: corner {section[0]} {section[1]} twice")
            slack[section] = math.inf
            continue
        if section is None or len(words) != 2:
            raise FlowError(f"{path}:{number}: unreadable line")
        try:
            value = float(words[1])
        except ValueError:
            raise FlowError(f"{path}:{number}: unreadable slack {words[1]}") from None
        if not math.isfinite(value):
            raise FlowError(f"{path}:{number}: slack {words[1]}")
        slack[section] = min(slack[section], value)

    # Require a path at every corner for setup and hold
    for corner in CORNERS:
        for check in ("max", "min"):
            if not math.isfinite(slack.get((corner, check), math.inf)):
                raise FlowError(f"{path}: no {check} path at corner {corner}")
    return slack


def check_derate(path):
    # Find the derate in the constraints that the final report timed
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read constraints {path}: {error}") from None
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*set_timing_derate\s+-(early|late)\s+([0-9.]+)\s*", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    for side, value in DERATE.items():
        if side not in found or abs(found[side] - value) > 1e-6:
            raise FlowError(f"{path}: no set_timing_derate -{side} {value}")


def figures(work):
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    results = work / "results" / PLATFORM / DESIGN / "base"
    route_path, finish_path = logs / "5_2_route.json", logs / "6_report.json"
    route, finish = read_metrics(route_path), read_metrics(finish_path)
    check_derate(results / "6_final.sdc")
    slack = corner_slack(reports / "6_corner_slack.rpt")

    # Hold the corners' worst to the flow's own worst setup and hold slack
    # The report has four decimals, so they can differ by half of the last one.
    for check, key in (("max", "finish__timing__setup__ws"), ("min", "finish__timing__hold__ws")):
        flow_worst = finish.get(key)
        if isinstance(flow_worst, bool) or not isinstance(flow_worst, (int, float)):
            raise FlowError(f"{finish_path}: no number for {key}")
        worst = min(slack[(corner, check)] for corner in CORNERS)
        if abs(worst - flow_worst) > 6e-5:
            raise FlowError(f"worst {check} slack of the corners {worst} is not the flow's {key} {flow_worst}")

    return {
        "violations": violations(route, route_path, finish, finish_path),
        "slack_slow": min(slack[("slow", "max")], slack[("slow", "min")]),
        "slack_fast": min(slack[("fast", "max")], slack[("fast", "min")]),
    }


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME", "")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME must point at the OpenROAD flow")

    # Start from an empty run folder
    for folder in ("logs", "reports", "results", "objects"):
        shutil.rmtree(work / folder, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    log_path = work / "flow.log"

    # Run to the final report, naming each stage as it starts
    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"NUM_CORES={CORES}", "finish"]
    say(f"running the {PLATFORM} flow on {CORES} threads in {work}")
    started = time.monotonic()
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, cwd=work, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            log.write(line)
            stage = re.match(r"Running \S+, stage (\S+)", line)
            if stage:
                say(f"stage {stage.group(1)} at {time.monotonic() - started:.0f} s")
        status = process.wait()

    # Quote the end of the log on failure, marked so that no line reads as the run's own
    if status != 0:
        for line in log_path.read_text().splitlines()[-20:]:
            print(f"flow: | {line}")
        raise FlowError(f"make exited with {status}, see {log_path}")
    say(f"flow finished in {time.monotonic() - started:.0f} s")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--read", type=Path, metavar="WORK",
                        help="read the figures of a finished run in WORK, without running the flow")
    arguments = parser.parse_args()

    try:
        if arguments.read:
            work = arguments.read.resolve()
        else:
            work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/flow").resolve()
            run_flow(work)
        say("reading the final reports")
        result = figures(work)
    except FlowError as error:
        say(f"failed: {error}")
        return 1

    print(f"violations = {result['violations']}")
    print(f"slack_slow = {result['slack_slow']:.4f}")
    print(f"slack_fast = {result['slack_fast']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
