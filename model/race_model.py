#!/usr/bin/env python3
"""Match-line race model"""
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import race  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches/race"
MISMATCH_LIBRARY = "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"

# the lines deck's word 1 misses in bit 7, where the key is 1, through the stack on SL
MISS_BIT = 7
TERMS = ("delvto", "factuo", "w", "l")
SWEEP_STEP = "20m"
SPICE_UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                   r"interrupted due to error|no such command|^\s*\S+.*\bfailed!", re.I | re.M)


def fail(message):
    print(f"race_model: {message}", file=sys.stderr)
    sys.exit(1)


def spice_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)", text.strip().lower())
    if not match:
        raise ValueError(f"unreadable number {text!r}")
    return float(match.group(1)) * SPICE_UNITS.get(match.group(2), 1.0)


def kit_mismatch(text):
    """The kit's mismatch parameters, by name, from its MOS mismatch library."""
    found = {name.lower(): float(value)
             for name, value in re.findall(r"^\s*\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)\s*$", text, re.M)}
    needed = [f"sg13g2_lv_{kind}_{term}_mm" for kind in ("nmos", "pmos") for term in ("delvto", "factuo", "dw", "dl")]
    missing = [name for name in needed if name not in found]
    if missing:
        raise ValueError(f"no {', '.join(missing)} in the kit's mismatch library")
    return found


class Device:
    def __init__(self, line):
        words = line.split()
        self.name = words[0].lower()
        self.drain, self.gate, self.source, self.body = words[1:5]
        self.model = words[5]
        params = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        self.w = spice_number(params["w"])
        self.l = spice_number(params["l"])
        self.kind = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}.get(self.model)

    def touches(self, *nets):
        return all(net in (self.drain, self.source) for net in nets)

    def path(self, instance):
        """ngspice's name of the kit's PSP device inside this instance of the word."""
        return f"n.{instance}.{self.name}.n{self.model}"


def extracted_word(netlist):
    """Device lines of the drawn word's extracted subcircuit."""
    match = re.search(r"^\.subckt tcam_word\s.*?^\.ends", netlist, re.M | re.S | re.I)
    if not match:
        raise ValueError("no extracted tcam_word in the netlist")
    return [Device(line) for line in match.group(0).splitlines()[1:]
            if line[:1].lower() == "x" and len(line.split()) > 6]


def race_devices(devices):
    """The charger, the inverter's two devices, and the stack that misses in MISS_BIT."""
    def one(role, test):
        found = [device for device in devices if device.kind and test(device)]
        if len(found) != 1:
            raise ValueError(f"{len(found)} devices of the drawn word fit the {role}")
        return found[0]

    charger = one("charger", lambda d: d.kind == "pmos" and d.gate == "xctrl_g" and d.touches("ml"))
    inverter_n = one("inverter NMOS", lambda d: d.kind == "nmos" and d.gate == "ml" and d.touches("xctrl_inv", "VSS"))
    inverter_p = one("inverter PMOS", lambda d: d.kind == "pmos" and d.gate == "ml" and d.touches("xctrl_inv", "VDD"))
    key = one("key device of the missing stack",
              lambda d: d.kind == "nmos" and d.gate == f"SL_{MISS_BIT}" and d.touches("ml"))
    inner = key.source if key.drain == "ml" else key.drain
    data = one("data device of the missing stack",
               lambda d: d.kind == "nmos" and d.gate == f"x{MISS_BIT}_d1" and d.touches(inner, "VSS"))
    return {"charger": charger, "inverter_n": inverter_n, "inverter_p": inverter_p,
            "stack_key": key, "stack_data": data}


def wiring(netlist, net="ml"):
    """Extracted wire capacitance on one net of the drawn word, to ground and neighbours alike."""
    body = re.search(r"^\.subckt tcam_word\s.*?^\.ends", netlist, re.M | re.S | re.I).group(0)
    values = [spice_number(words[3]) for words in map(str.split, body.splitlines())
              if len(words) >= 4 and words[0][:1].lower() == "c" and net in (words[1], words[2])]
    if not values:
        raise ValueError(f"no wire capacitor on net {net}")
    return sum(values)


def nominal_value(term, device):
    return {"delvto": 0.0, "factuo": 1.0, "w": device.w, "l": device.l}[term]


def alter(paths, term, value):
    return [f"alter @{path}[{term}]={value:.6e}" for path in paths]


def term_commands(devices, kit):
    """Control lines that move one mismatch term of one device by one sigma at a time.

    Each charger term moves the chargers of both words at once, which share no node. The
    stack terms move word 1 alone, and the inverter terms the tied inverter alone.
    """
    lines, cases = [], []
    groups = [("charger", ["xw0", "xw1"], "sweep"), ("stack_key", ["xw1"], "sweep"),
              ("stack_data", ["xw1"], "sweep"), ("inverter_n", None, "op"), ("inverter_p", None, "op")]
    for role, words, analysis in groups:
        device = devices[role]
        sigmas = race.mismatch_terms(device.kind, device.w, device.l, kit)
        if words:
            paths = [device.path(word) for word in words]
        else:
            paths = [f"n.x{'invn' if role == 'inverter_n' else 'invp'}.n{device.model}"]
        for term in TERMS:
            nominal = nominal_value(term, device)
            name = f"{role}_{term}"
            lines += alter(paths, term, nominal + sigmas[term])
            if analysis == "sweep":
                lines += [f"dc vml 0 $top {SWEEP_STEP}", f"wrdata {name}.txt v(ml_force) i(vsense0) i(vsense1)"]
            else:
                lines += ["op", f"wrdata {name}.txt v(inv)"]
            lines += alter(paths, term, nominal)
            cases.append((role, term, name, analysis))
    return lines, cases


def columns(path):
    """Columns of an ngspice wrdata file, dropping its repeated scale columns."""
    if not path.exists():
        fail(f"{path.name} was not written")
    rows = [list(map(float, line.split())) for line in path.read_text().splitlines() if line.strip()]
    if not rows or any(len(row) != len(rows[0]) or len(row) % 2 for row in rows):
        fail(f"{path.name} is empty or garbled")
    return [[row[0] for row in rows]] + [[row[k] for row in rows] for k in range(1, len(rows[0]), 2)]


def run_deck(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    print(f"race_model: running {name}", flush=True)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    problems = [line.strip() for line in log.splitlines() if ERROR.search(line)]
    if result.returncode != 0 or problems:
        fail(f"{name} failed: {problems[:3] or 'exit ' + str(result.returncode)}")
    return log


def printed(log, name):
    match = re.search(rf"^{name}\s*=\s*(\S+)", log, re.M)
    if not match:
        fail(f"the window run printed no {name}")
    return float(match.group(1))


def line_currents(table):
    """Net current into each line, I(V) = I_ch(V) - I_stack(V), from the forcing source's current."""
    v = table[1]
    return race.Curve(v, [-i for i in table[2]]), race.Curve(v, [-i for i in table[3]])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    header, netlist = os.environ.get("SIGNOFF_HEADER", ""), os.environ.get("SIGNOFF_NETLIST", "")
    if not (folder.is_dir() and Path(header).is_file() and Path(netlist).is_file()):
        fail("run it through signoff, which sets SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST")
    for source, target in ((header, "header.spice"), (netlist, "cells.spice")):
        if Path(source).resolve() != (folder / target).resolve():
            shutil.copy(source, folder / target)
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    print(f"race_model: corner {corner}, {os.environ.get('SIGNOFF_VDD')} V, {os.environ.get('SIGNOFF_TEMP')} C", flush=True)

    # Read the drawn word and the kit
    cells = Path(netlist).read_text()
    try:
        devices = race_devices(extracted_word(cells))
        kit = kit_mismatch((Path(os.environ["PDK_ROOT"]) / MISMATCH_LIBRARY).read_text())
        wire = wiring(cells)
    except (ValueError, KeyError, OSError) as problem:
        fail(str(problem))
    n, p = devices["inverter_n"], devices["inverter_p"]
    (folder / "devices.spice").write_text(
        f".param inverter_wn={n.w:.4e} inverter_ln={n.l:.4e} inverter_wp={p.w:.4e} inverter_lp={p.l:.4e}\n")
    (folder / "wiring.spice").write_text(f".param ml_wire={wire:.4e}\n")

    # Run the block benches and the window transient
    lines, cases = term_commands(devices, kit)
    deck = (DECKS / "lines.sp").read_text()
    deck = deck.replace(".endc", "\n".join(lines) + "\n.endc", 1)
    run_deck(folder, "lines", deck)
    run_deck(folder, "noise", (DECKS / "noise.sp").read_text())
    window_log = run_deck(folder, "window", (DECKS / "window.sp").read_text())

    # Currents, charge and threshold at nominal
    currents = columns(folder / "currents.txt")
    current_match, current_miss = line_currents(currents)
    ramp = columns(folder / "ramp.txt")
    time, v_ramp = ramp[0], ramp[1]
    top = currents[0][-1]
    inside = [k for k, v in enumerate(v_ramp) if 0.02 * top < v < 0.98 * top]
    if len(inside) < 10:
        fail("the ramp gave too few samples")
    rate = (v_ramp[inside[-1]] - v_ramp[inside[0]]) / (time[inside[-1]] - time[inside[0]])
    pick = lambda values: [values[k] for k in inside]  # noqa: E731
    static0 = race.Curve(currents[1], currents[2])
    static1 = race.Curve(currents[1], currents[3])
    capacitance_match = race.charge_per_volt(pick(v_ramp), pick(ramp[2]), static0, rate)
    capacitance_miss = race.charge_per_volt(pick(v_ramp), pick(ramp[3]), static1, rate)
    v_m = columns(folder / "threshold.txt")[1][0]

    # Window at the controllers, from the transient
    t_mlc, t_mlp = printed(window_log, "t_mlc"), printed(window_log, "t_mlp")
    window_match = t_mlc - max(printed(window_log, "t_gate_match"), t_mlp)
    window_miss = t_mlc - max(printed(window_log, "t_gate_miss"), t_mlp)
    margin_transistor = printed(window_log, "margin") * 1e-3

    # Race at nominal
    v_match = race.line_voltage(window_match, current_match, capacitance_match)
    v_miss = race.line_voltage(window_miss, current_miss, capacitance_miss)
    margin = v_match - v_miss

    # Each mismatch term's move of the lines at the MLC fall and of the threshold
    moves_match, moves_miss, moves_threshold = [], [], []
    for role, term, name, analysis in cases:
        table = columns(folder / f"{name}.txt")
        if analysis == "op":
            moves_threshold.append(table[1][0] - v_m)
            continue
        grid_match, grid_miss = line_currents(table)
        if role == "charger":
            shifted = current_match.plus(grid_match.minus(current_match))
            moves_match.append(race.line_voltage(window_match, shifted, capacitance_match) - v_match)
        shifted = current_miss.plus(grid_miss.minus(current_miss))
        moves_miss.append(race.line_voltage(window_miss, shifted, capacitance_miss) - v_miss)

    # Noise on the line, an estimate from .noise at the settled miss level
    noise = columns(folder / "noise.txt")[1][0]
    sigma_match = race.sigma_from_terms(moves_match + moves_threshold + [noise])
    sigma_miss = race.sigma_from_terms(moves_miss + moves_threshold + [noise])
    match_above = v_match - v_m
    miss_below = v_m - v_miss
    fail_match = race.failure_probability(match_above, sigma_match)
    fail_miss = race.failure_probability(miss_below, sigma_miss)

    # Report
    settled = race.settled_miss_level(current_miss)
    figures = {
        "window": window_match * 1e9,
        "threshold": v_m * 1e3,
        "c_eff": race.effective_capacitance(capacitance_match, v_m) * 1e15,
        "cross_time": race.crossing_time(v_m, current_match, capacitance_match) * 1e9,
        "settled_miss": settled * 1e3,
        "settled_miss_transistor": columns(folder / "settled.txt")[1][0] * 1e3,
        "v_match": v_match * 1e3,
        "v_miss": v_miss * 1e3,
        "margin": margin * 1e3,
        "margin_transistor": margin_transistor * 1e3,
        "margin_error": abs(margin - margin_transistor) * 1e3,
        "match_above": match_above * 1e3,
        "miss_below": miss_below * 1e3,
        "sigma_threshold": race.sigma_from_terms(moves_threshold) * 1e3,
        "sigma_v_match": race.sigma_from_terms(moves_match) * 1e3,
        "sigma_v_miss": race.sigma_from_terms(moves_miss) * 1e3,
        "sigma_match": sigma_match * 1e3,
        "sigma_miss": sigma_miss * 1e3,
        "noise_estimate": noise * 1e3,
        "fail_match": fail_match,
        "fail_miss": fail_miss,
        "fail_rate": race.sense_failure_rate(match_above, sigma_match, miss_below, sigma_miss),
    }
    for name, value in figures.items():
        if not math.isfinite(value):
            fail(f"{name} is not a number")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
