#!/usr/bin/env python3
"""Array and macro netlists of the Davlo TCAM.

Writes tcam_array.spice and tcam16x16.spice into the output folder. The
sequencer's ports are read from its gate netlist and joined by name, so a
change of its port order cannot swap two lines.
"""
import argparse
import re
import sys
from pathlib import Path

WORDS = 16
BITS = 16

# estimated wire loads, 0.2 fF/um; cell pitch 5 um across, 3.5 um down
WIRE = {
    "column": "11f",   # SL, SLB and bitlines: 16 rows of 3.5 um, 56 um
    "row": "16f",      # WL: 16 cells of 5 um, 80 um
    "phase": "11f",    # MLP, MLC, LE down the controller column, 56 um
    "enable": "16f",   # SE and WE along the driver row, 80 um
    "logic": "10f",    # KEY, KCARE and MLSO between the logic and the array, 50 um
}


def wrap(words, first):
    lines, line = [], first
    for word in words:
        if len(line) + len(word) + 1 > 100:
            lines.append(line)
            line = "+"
        line += " " + word
    lines.append(line)
    return "\n".join(lines)


def word_ports(word):
    nets = ["VDD", "VSS"]
    for bit in range(BITS):
        nets += [f"sl_{bit}", f"slb_{bit}"]
    for bit in range(BITS):
        nets += [f"bl1_{bit}", f"bl1b_{bit}", f"bl2_{bit}", f"bl2b_{bit}"]
    return nets + [f"wl_{word}", "mlp", "mlc", "le", f"MLSO_{word}"]


def array():
    ports = ["VDD", "VSS"] + [f"KEY_{bit}" for bit in range(BITS)] + [f"KCARE_{bit}" for bit in range(BITS)]
    ports += [f"WLI_{word}" for word in range(WORDS)] + ["SEI", "WEI", "MLPI", "MLCI", "LEI"]
    ports += [f"MLSO_{word}" for word in range(WORDS)]
    out = ["* TCAM array", "", wrap(ports, ".subckt tcam_array"), ""]

    out.append("* edge buffers on VDD")
    out.append("xbmlp mlp MLPI VDD VSS sg13g2_buf_8")
    out.append("xbmlc mlc MLCI VDD VSS sg13g2_buf_8")
    out.append("xble le LEI VDD VSS sg13g2_buf_4")
    out.append("xbse se SEI VDD VSS sg13g2_buf_4")
    out.append("xbwe we WEI VDD VSS sg13g2_buf_4")
    for word in range(WORDS):
        out.append(f"xbwl{word} wl_{word} WLI_{word} VDD VSS sg13g2_buf_2")
    out.append("")

    out.append("* search-line and write drivers, one column each")
    for bit in range(BITS):
        out.append(f"xsl{bit} KEY_{bit} se sl_{bit} slb_{bit} VDD VSS tcam_sldrv")
    for bit in range(BITS):
        out.append(f"xwr{bit} KEY_{bit} KCARE_{bit} we bl1_{bit} bl1b_{bit} bl2_{bit} bl2b_{bit} VDD VSS tcam_wrdrv")
    out.append("")

    out.append("* words")
    for word in range(WORDS):
        out.append(wrap(word_ports(word) + ["tcam_word"], f"xw{word}"))
    out.append("")

    out.append("* wire loads")
    for bit in range(BITS):
        for net in ("sl", "slb", "bl1", "bl1b", "bl2", "bl2b"):
            out.append(f"c{net}_{bit} {net}_{bit} VSS {WIRE['column']}")
    for word in range(WORDS):
        out.append(f"cwl_{word} wl_{word} VSS {WIRE['row']}")
    for net in ("mlp", "mlc", "le"):
        out.append(f"c{net} {net} VSS {WIRE['phase']}")
    for net in ("se", "we"):
        out.append(f"c{net} {net} VSS {WIRE['enable']}")
    out.append(".ends tcam_array")
    return "\n".join(out) + "\n"


def sequencer_ports(path):
    text = Path(path).read_text().replace("\n+", " ")
    found = re.search(r"(?im)^\.subckt\s+tcam_seq\s+(.*)$", text)
    if not found:
        sys.exit(f"{path}: no .subckt tcam_seq")
    return found[1].split()


def macro(seq_ports):
    buses = {"OP": 2, "DATA": BITS, "CARE": BITS, "WORD": 4, "MATCH": WORDS, "ADDR": 4}
    pins = ["VDD", "VDDL", "VSS", "CLK", "RST_N"]
    for name in ("OP", "DATA", "CARE", "WORD"):
        pins += [f"{name}_{bit}" for bit in reversed(range(buses[name]))]
    pins += ["READY"] + [f"MATCH_{bit}" for bit in reversed(range(WORDS))] + ["HIT"]
    pins += [f"ADDR_{bit}" for bit in reversed(range(4))]

    inner = {"WE": "wei", "SE": "sei", "MLP": "mlpi", "MLC": "mlci", "LE": "lei", "VDD": "VDDL", "VSS": "VSS"}
    for bit in range(BITS):
        inner[f"KEY_{bit}"] = f"key_{bit}"
        inner[f"KCARE_{bit}"] = f"kcare_{bit}"
        inner[f"MLSO_{bit}"] = f"mlso_{bit}"
        inner[f"WL_{bit}"] = f"wli_{bit}"
    pin_set = {pin.upper() for pin in pins}
    nets = []
    for port in seq_ports:
        if port.upper() in inner:
            nets.append(inner[port.upper()])
        elif port.upper() in pin_set:
            nets.append(port)
        else:
            sys.exit(f"tcam_seq port {port} has no net in the macro")
    missing = {pin.upper() for pin in pins} - {"VDD", "VDDL", "VSS"} - {port.upper() for port in seq_ports}
    if missing:
        sys.exit(f"tcam_seq lacks the macro pins {sorted(missing)}")

    array_nets = ["VDD", "VSS"] + [f"key_{bit}" for bit in range(BITS)] + [f"kcare_{bit}" for bit in range(BITS)]
    array_nets += [f"wli_{word}" for word in range(WORDS)] + ["sei", "wei", "mlpi", "mlci", "lei"]
    array_nets += [f"mlso_{word}" for word in range(WORDS)]

    out = ["* TCAM macro", "", wrap(pins, ".subckt tcam16x16"), ""]
    out += ["* sequencer on VDDL", wrap(nets + ["tcam_seq"], "xseq"), ""]
    out += ["* array on VDD", wrap(array_nets + ["tcam_array"], "xarray"), ""]
    out.append("* wires between the logic and the array")
    for bit in range(BITS):
        for net in ("key", "kcare", "mlso"):
            out.append(f"c{net}_{bit} {net}_{bit} VSS {WIRE['logic']}")
    out.append(".ends tcam16x16")
    return "\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--seq", required=True, help="gate netlist of tcam_seq")
    parser.add_argument("--out", required=True, help="output folder")
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "tcam_array.spice").write_text(array())
    (out / "tcam16x16.spice").write_text(macro(sequencer_ports(args.seq)))
    print(f"netlist_macro: wrote {out}/tcam_array.spice and {out}/tcam16x16.spice")


if __name__ == "__main__":
    main()
