#!/usr/bin/env python3
"""Nodes that ngspice would read as parameters.

ngspice 45 braces every word of an instance line that matches a parameter name, and protects
only the first 99 nodes of an x line. A later node named like a parameter becomes a floating
node of its own inside the subcircuit.
"""
import argparse
import re
import sys
from pathlib import Path

SAFE_NODES = 99


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$ ")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def parameters(text):
    """Lower-case names of every .param in the text."""
    names = set()
    for line in logical_lines(text):
        if re.match(r"(?i)^\s*\.param\b", line):
            names |= {name.lower() for name in re.findall(r"([A-Za-z_]\w*)\s*=", line)}
    return names


def late_parameter_nodes(text, names):
    """(instance, node number from 1, node) of every node past the 99th named like a parameter."""
    found = []
    for line in logical_lines(text):
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        fields = [word for word in words[1:] if "=" not in word]
        if len(fields) < 2:
            raise ValueError(f"instance {words[0]} has no nodes and subcircuit: {line[:60]!r}")
        nodes = fields[:-1]
        for number, node in enumerate(nodes[SAFE_NODES:], SAFE_NODES + 1):
            if node.lower() in names:
                found.append((words[0], number, node))
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("files", nargs="+")
    parser.add_argument("--parameter", action="append", default=["vdd"], help="a parameter defined outside the files")
    args = parser.parse_args()
    texts = {path: Path(path).read_text() for path in args.files}
    names = {name.lower() for name in args.parameter}
    for text in texts.values():
        names |= parameters(text)
    bad = 0
    for path, text in texts.items():
        for instance, number, node in late_parameter_nodes(text, names):
            print(f"{path}: {instance} node {number} ({node}) is named like a parameter")
            bad += 1
    print(f"netlist_nodes: {len(texts)} files, {bad} nodes named like parameters past node {SAFE_NODES}")
    sys.exit(1 if bad else 0)


if __name__ == "__main__":
    main()
