#!/usr/bin/env python3
"""Sequencer logic bench and reset test."""
import json
import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "logic"
RTL = ROOT / "rtl" / "tcam_seq.sv"
GATES = ROOT / "build" / "syn" / "tcam_seq.v"
RESET_TEST = BENCH / "tcam_seq_reset.sv"
RESET_LINE = re.compile(r"reset: (\d+) checks, unknown_outputs (\d+)$")


class BenchError(Exception):
    pass


# Check the simulator
# Under Icarus 12 every output of the gate netlist stayed unknown, in reset too, so an
# older simulator is refused rather than counted against the design.
def check_icarus():
    try:
        answer = subprocess.run(["iverilog", "-V"], capture_output=True, text=True).stdout
    except OSError as problem:
        raise BenchError(f"iverilog cannot be run: {problem}") from problem
    found = re.search(r"Icarus Verilog version (\d+)\.", answer)
    if not found:
        raise BenchError("iverilog -V gives no version")
    if int(found.group(1)) < 13:
        raise BenchError(f"Icarus {found.group(1)} was found, and the bench needs Icarus 13 or later")


def kit_models():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set")
    folder = Path(pdk) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    return [folder / "sg13g2_udp.v", folder / "sg13g2_stdcell.v"]


def sources(netlist):
    files = [RTL] if netlist == "rtl" else [GATES, *kit_models()]
    for path in files:
        if not path.is_file():
            raise BenchError(f"{path} is missing" + (" (make all builds it)" if path == GATES else ""))
    return files


def read_bench(results_xml, counts_json):
    """Checks and failed checks of a cocotb run, from its results file and the bench's counts.

    Every test in the results file must have left its counts, so a test that crashed or
    stopped early cannot pass as zero failures.
    """
    try:
        root = ElementTree.parse(results_xml).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise BenchError(f"no readable cocotb results in {results_xml}: {error}") from error
    names = [case.get("name") for case in root.iter("testcase")]
    if not names:
        raise BenchError(f"{results_xml} lists no test")
    try:
        counts = json.loads(Path(counts_json).read_text())
    except (OSError, ValueError) as error:
        raise BenchError(f"no readable bench counts in {counts_json}: {error}") from error
    checks = failures = 0
    for name in names:
        entry = counts.get(name)
        if not isinstance(entry, dict) or not all(isinstance(entry.get(key), int)
                                                  for key in ("checks", "failures")):
            raise BenchError(f"test {name} left no counts, so it did not finish")
        if entry["checks"] <= 0 or entry["failures"] < 0:
            raise BenchError(f"test {name} has impossible counts {entry}")
        checks += entry["checks"]
        failures += entry["failures"]
    return checks, failures


def read_reset(text):
    """Checks and unknown output bits from the reset test's log, which must have finished."""
    found = [RESET_LINE.match(line.strip()) for line in text.splitlines()]
    found = [match for match in found if match]
    if len(found) != 1 or "reset: done" not in text.splitlines():
        raise BenchError("the reset test did not finish with one count line")
    checks, unknown = int(found[0].group(1)), int(found[0].group(2))
    if checks <= 0:
        raise BenchError("the reset test made no check")
    return checks, unknown


def relay(log, prefix):
    for line in log.read_text(errors="replace").splitlines():
        if line.startswith(prefix):
            print(f"  {line}", flush=True)


# Run the cocotb bench on one netlist
def run_bench(netlist, work):
    from cocotb_tools.runner import get_runner

    folder = work / f"bench_{netlist}"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    counts = folder / "counts.json"
    log = folder / "sim.log"
    runner = get_runner("icarus")
    runner.build(sources=sources(netlist), hdl_toplevel="tcam_seq", build_args=["-g2012"],
                 build_dir=folder, timescale=("1ns", "1ps"), log_file=folder / "build.log", always=True)
    sys.path.insert(0, str(BENCH))
    environment = {"LOGIC_NETLIST": netlist, "LOGIC_RESULTS": str(counts),
                   "PYTHONPATH": os.pathsep.join([str(BENCH), os.environ.get("PYTHONPATH", "")])}
    try:
        results = runner.test(test_module="tcam_seq_bench", hdl_toplevel="tcam_seq", build_dir=folder,
                              test_dir=folder, extra_env=environment, seed=1, log_file=log)
    except SystemExit as stop:
        raise BenchError(f"the {netlist} simulation stopped with code {stop.code}") from stop
    finally:
        if log.exists():
            relay(log, "bench:")
    return read_bench(results, counts)


# Run the reset test on one netlist
def run_reset(netlist, work):
    folder = work / f"reset_{netlist}"
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "reset.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources(netlist)),
                               str(RESET_TEST)], capture_output=True, text=True)
    (folder / "build.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog could not build the {netlist} reset test, see {folder / 'build.log'}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    (folder / "sim.log").write_text(run.stdout + run.stderr)
    relay(folder / "sim.log", "reset:")
    if run.returncode != 0:
        raise BenchError(f"the {netlist} reset test stopped with code {run.returncode}")
    return read_reset(run.stdout)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    work.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()
    failures = unknown = 0
    try:
        check_icarus()
        for netlist in ("rtl", "gate"):
            print(f"logic: cocotb bench on the {netlist} netlist", flush=True)
            checks, failed = run_bench(netlist, work)
            print(f"logic: {netlist} bench, {checks} checks, {failed} failed", flush=True)
            failures += failed
        for netlist in ("rtl", "gate"):
            print(f"logic: reset test on the {netlist} netlist", flush=True)
            checks, found = run_reset(netlist, work)
            print(f"logic: {netlist} reset test, {checks} checks, {found} unknown output bits", flush=True)
            unknown += found
    except BenchError as problem:
        print(f"logic: cannot form the figures: {problem}", flush=True)
        return 1
    print(f"logic: {time.monotonic() - started:.1f} s in {work}", flush=True)
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
