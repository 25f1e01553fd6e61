#!/usr/bin/env python3
"""Block benches at the corner crossings."""
import argparse
import datetime
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/crossings/tcam.toml"
OUT = ROOT / "build" / "crossings"

# figures worth a place on the progress line
SHOWN = ("errors", "flip_ns", "disturb_mv", "margin", "wrong", "drop_avg_pct", "droop_peak_pct",
         "t_wake_ns", "t_on_ns", "i_peak_ma", "i_sleep_ua")

RUNS = [
    ("critical", "ss_cold"),
    ("critical", "ff_hot_1v08"),
    ("critical", "ff_cold_1v32"),
    ("critical", "ff_hot"),
    ("write", "ss_cold"),
    ("write", "ff_hot_1v08"),
    ("write", "ff_cold_1v32"),
    ("write", "sf_cold"),
    ("write", "fs_hot"),
    ("sleep_rail", "ss_cold"),
    ("sleep_rail", "ff_hot"),
    ("sleep_rail", "ff_hot_1v08"),
    ("sleep_rail", "ff_cold_1v32"),
    ("sleep_rail", "ss_cold_cap_bcs"),
    ("sleep_rail", "ff_hot_cap_wcs"),
    ("sleep_wake", "ss_cold"),
    ("sleep_wake", "ff_hot"),
    ("sleep_wake", "ff_hot_1v08"),
    ("sleep_wake", "ff_cold_1v32"),
    ("sleep_wake", "ss_cold_cap_bcs"),
    ("sleep_wake", "ff_hot_cap_wcs"),
]


def load(path, seen=None):
    """Corners and benches of a configuration and everything it includes."""
    seen = seen or set()
    if path in seen:
        return {}, {}
    seen.add(path)
    data = tomllib.loads((ROOT / path).read_text())
    corners, benches = {}, {}
    if "include" in data:
        included = data["include"]
        for name in [included] if isinstance(included, str) else included:
            more_corners, more_benches = load(name, seen)
            corners.update(more_corners)
            benches.update(more_benches)
    corners.update({c["name"]: c for c in data.get("corner", [])})
    benches.update({b["name"]: b for b in data.get("bench", [])})
    return corners, benches


def simulate(bench, corner, deck):
    """Run one bench at one corner, pinned to the corner's own supply and temperature."""
    if deck and not (ROOT / deck).exists():
        return {"status": "not run", "note": f"{deck} does not exist", "figures": [], "rows": [], "seconds": 0}

    folder = OUT / "runs" / f"{bench}.{corner['name']}"
    command = [
        "signoff", "sim", CONFIG, bench,
        "--corner", corner["name"], "--samples", "0", "-j", "1",
        "--at", f"vdd={corner['vdd']}", "--at", f"temp={corner['temp']}",
        "--out", str(folder.relative_to(ROOT)),
    ]
    start = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    seconds = time.monotonic() - start
    output = result.stdout + result.stderr
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "signoff.out").write_text(" ".join(command) + "\n\n" + output)

    # Pick the figure line and the row verdicts out of the summary
    figures, rows, problems = [], [], []
    head = f"{bench} {corner['name']}"
    for line in output.splitlines():
        if line.startswith(head) and ": " in line:
            body = line.split(": ", 1)[1]
            if not re.match(r"\w+=", body) or re.search(r"\b(Error|ERROR|Fatal)\b|error:", body):
                problems.append(body)
                continue
            figures += re.findall(r"(\w+)=([^,\s]+)", body)
            problems += [f"{name} printed no number" for name, value in figures if value == "none"]
        elif line.startswith("row "):
            rows.append(line[4:])
        elif line.startswith("SIGNOFF ERROR") or re.search(r"\b(Error|Fatal)\b", line):
            problems.append(line)

    missed = [row for row in rows if row.split(": ", 1)[0].endswith(("missed", "missed on the schematic"))]
    if problems:
        status, note = "failed", "; ".join(problems)
    elif not figures:
        status, note = "failed", "the run printed no figures"
    elif missed:
        status, note = "row missed", "; ".join(missed)
    elif result.returncode != 0:
        status, note = "failed", f"signoff exited with {result.returncode}"
    else:
        status, note = "ran", "; ".join(rows)
    return {"status": status, "note": note, "figures": figures, "rows": rows, "seconds": seconds}


def corner_text(corner):
    passives = corner.get("cap", "typ")
    return (f"{corner['name']} ({corner['process']}, {corner['vdd']} V, "
            f"{corner['temp']} C, cap {passives})")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", "--jobs", type=int, default=2, choices=[1, 2],
                        help="runs at once (the machine is shared, so at most two)")
    parser.add_argument("--only", nargs="*", default=None, help="benches to run")
    args = parser.parse_args()

    corners, benches = load(CONFIG)
    runs = [run for run in RUNS if args.only is None or run[0] in args.only]
    OUT.mkdir(parents=True, exist_ok=True)
    started = datetime.datetime.now()
    print(f"crossings: {len(runs)} runs of {CONFIG}, {args.jobs} at a time", flush=True)

    # Run the pairs and report each as it ends
    def job(index, bench, corner_name):
        print(f"[{index + 1}/{len(runs)}] {bench} at {corner_name}: started", flush=True)
        if corner_name not in corners:
            outcome = {"status": "failed", "note": f"no corner {corner_name} in the configuration",
                       "figures": [], "rows": [], "seconds": 0}
        elif bench not in benches:
            outcome = {"status": "not run", "note": f"no bench {bench} in the configuration",
                       "figures": [], "rows": [], "seconds": 0}
        else:
            outcome = simulate(bench, corners[corner_name], benches[bench].get("deck"))
        shown = ", ".join(f"{name}={value}" for name, value in outcome["figures"] if name in SHOWN)
        print(f"[{index + 1}/{len(runs)}] {bench} at {corner_name}: {outcome['status']} "
              f"in {outcome['seconds']:.0f} s {shown} {outcome['note'] if outcome['status'] != 'ran' else ''}",
              flush=True)
        return outcome

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        outcomes = list(pool.map(lambda item: job(item[0], *item[1]), enumerate(runs)))

    # Write the table
    lines = [
        "# Crossings",
        "",
        f"Made by `python3 scripts/crossings.py` on {started:%Y-%m-%d %H:%M}, "
        f"from `signoff sim {CONFIG} BENCH --corner CORNER --samples 0 --at vdd=V --at temp=T`.",
        "",
        "| Bench | Corner | Status | Time (s) | Figures | Note |",
        "|---|---|---|---|---|---|",
    ]
    for (bench, corner_name), outcome in zip(runs, outcomes):
        corner = corners.get(corner_name)
        where = corner_text(corner) if corner else corner_name
        figures = ", ".join(f"{name} = {value}" for name, value in outcome["figures"])
        note = outcome["note"].replace("|", "/")
        lines.append(f"| {bench} | {where} | {outcome['status']} | {outcome['seconds']:.0f} "
                     f"| {figures} | {note} |")
    (OUT / "table.md").write_text("\n".join(lines) + "\n")

    failed = [run for run, outcome in zip(runs, outcomes) if outcome["status"] != "ran"]
    print(f"crossings: wrote {(OUT / 'table.md').relative_to(ROOT)}; "
          f"{len(runs) - len(failed)} ran, {len(failed)} failed, missed a row or could not run", flush=True)
    for bench, corner_name in failed:
        print(f"  {bench} at {corner_name}", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
