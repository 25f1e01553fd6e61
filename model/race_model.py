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
SWEEP_STEP = "40m"
# the specification's sense failure rate per line per search
FAIL_RATE_LIMIT = 1e-6

# Spread of each line's distance from its threshold in the 100-sample critical runs at ss_cold,
# 1.08 V, -20 and 85 C, against the model's at the same points, in the .ci/run of 02ff6c6 (mV).
# The matched line spreads more on transistors, because its window also moves with devices
# that the model does not perturb, so its sigma is scaled by the larger ratio at every corner.
# The missing line's measured spread is the model's or less, so it is taken as the model gives it.
MEASURED_SPREAD = {"match": ((26.46, 18.66), (26.26, 18.77)), "miss": ((17.13, 17.48), (15.63, 15.95))}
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


def subcircuit(netlist, name):
    match = re.search(rf"^\.subckt {name}\s.*?^\.ends", netlist, re.M | re.S | re.I)
    if not match:
        raise ValueError(f"no extracted {name} in the netlist")
    return match.group(0)


def extracted_word(netlist, name="tcam_word"):
    """Device lines of a drawn and extracted subcircuit, the word by default."""
    return [Device(line) for line in subcircuit(netlist, name).splitlines()[1:]
            if line[:1].lower() == "x" and len(line.split()) > 6]


def only(devices, role, test):
    found = [device for device in devices if device.kind and test(device)]
    if len(found) != 1:
        raise ValueError(f"{len(found)} drawn devices fit the {role}")
    return found[0]


def race_devices(devices):
    """The charger, the inverter's two devices, and the stack that misses in MISS_BIT."""
    def one(role, test):
        return only(devices, role, test)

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


def replica_devices(devices):
    """The replica's charger and the two devices of its detector."""
    return {
        "replica_charger": only(devices, "replica charger",
                                lambda d: d.kind == "pmos" and d.gate == "xctrl_g" and d.touches("rml")),
        "detector_n": only(devices, "detector NMOS",
                           lambda d: d.kind == "nmos" and d.gate == "rml" and d.touches("DETB", "VSS")),
        "detector_p": only(devices, "detector PMOS",
                           lambda d: d.kind == "pmos" and d.gate == "rml" and d.touches("DETB", "VDD")),
    }


def wiring(netlist, net="ml"):
    """Extracted wire capacitance on one net of the drawn word, to ground and neighbours alike."""
    body = subcircuit(netlist, "tcam_word")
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

    Each charger term moves the chargers of both words and of the replica at once, which share
    no node. The stack terms move word 1 alone, and the inverter and detector terms their tied
    copies alone.
    """
    groups = [
        ("charger", [("charger", "xw0"), ("charger", "xw1"), ("replica_charger", "xrep")], "sweep"),
        ("stack_key", [("stack_key", "xw1")], "sweep"),
        ("stack_data", [("stack_data", "xw1")], "sweep"),
        ("inverter_n", [("inverter_n", "xinvn")], "op"),
        ("inverter_p", [("inverter_p", "xinvp")], "op"),
        ("detector_n", [("detector_n", "xdetn")], "op"),
        ("detector_p", [("detector_p", "xdetp")], "op"),
    ]
    lines, cases = [], []
    for group, members, analysis in groups:
        for term in TERMS:
            name = f"{group}_{term}"
            moves, restores = [], []
            for role, instance in members:
                device = devices[role]
                # The tied copies stand at the deck's top level, the drawn devices inside their rows.
                path = f"n.{instance}.n{device.model}" if analysis == "op" else device.path(instance)
                nominal = nominal_value(term, device)
                sigma = race.mismatch_terms(device.kind, device.w, device.l, kit)[term]
                moves += alter([path], term, nominal + sigma)
                restores += alter([path], term, nominal)
            if analysis == "sweep":
                lines += moves + [f"dc vml 0 $top {SWEEP_STEP}",
                                  f"wrdata {name}.txt v(ml_force) i(vsense0) i(vsense1) i(vsense2)"]
            else:
                lines += moves + ["op", f"wrdata {name}.txt v(inv) v(det)"]
            lines += restores
            cases.append((group, term, name, analysis))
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
    """Net current into each line, I(V) = I_ch(V) - I_stack(V), from the forcing source's current:
    the matched line, the missing line and the replica."""
    v = table[1]
    return tuple(race.Curve(v, [-i for i in table[k]]) for k in (2, 3, 4))


class Lines:
    """The block benches at nominal: each line's current and capacitance, and the thresholds."""

    def __init__(self, folder):
        currents = columns(folder / "currents.txt")
        self.match, self.miss, self.replica = line_currents(currents)
        ramp = columns(folder / "ramp.txt")
        time, v_ramp = ramp[0], ramp[1]
        top = currents[1][-1]
        inside = [k for k, v in enumerate(v_ramp) if 0.02 * top < v < 0.98 * top]
        if len(inside) < 10:
            fail("the ramp gave too few samples")
        rate = (v_ramp[inside[-1]] - v_ramp[inside[0]]) / (time[inside[-1]] - time[inside[0]])
        ramp_v = [v_ramp[k] for k in inside]
        self.capacitance = [
            race.charge_per_volt(ramp_v, [ramp[column][k] for k in inside],
                                 race.Curve(currents[1], currents[column]), rate)
            for column in (2, 3, 4)]
        thresholds = columns(folder / "threshold.txt")
        self.v_m, self.v_detector = thresholds[1][0], thresholds[2][0]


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

    # Read the drawn rows and the kit
    cells = Path(netlist).read_text()
    try:
        devices = race_devices(extracted_word(cells))
        devices |= replica_devices(extracted_word(cells, "tcam_replica"))
        kit = kit_mismatch((Path(os.environ["PDK_ROOT"]) / MISMATCH_LIBRARY).read_text())
        wire = wiring(cells)
    except (ValueError, KeyError, OSError) as problem:
        fail(str(problem))
    sizes = {"inverter": (devices["inverter_n"], devices["inverter_p"]),
             "detector": (devices["detector_n"], devices["detector_p"])}
    (folder / "devices.spice").write_text("".join(
        f".param {name}_wn={n.w:.4e} {name}_ln={n.l:.4e} {name}_wp={p.w:.4e} {name}_lp={p.l:.4e}\n"
        for name, (n, p) in sizes.items()))
    (folder / "wiring.spice").write_text(f".param ml_wire={wire:.4e}\n")

    # Run the block benches and the window transient
    lines, cases = term_commands(devices, kit)
    deck = (DECKS / "lines.sp").read_text()
    deck = deck.replace(".endc", "\n".join(lines) + "\n.endc", 1)
    run_deck(folder, "lines", deck)
    run_deck(folder, "noise", (DECKS / "noise.sp").read_text())
    window_log = run_deck(folder, "window", (DECKS / "window.sp").read_text())
    nominal = Lines(folder)
    c_match, c_miss, c_replica = nominal.capacitance

    # Window at the controllers, from the transient
    t_mlc = printed(window_log, "t_mlc")
    window_match = t_mlc - printed(window_log, "t_on_match")
    window_miss = t_mlc - printed(window_log, "t_on_miss")
    start_match, start_miss = printed(window_log, "v_start_match"), printed(window_log, "v_start_miss")
    margin_transistor = printed(window_log, "margin") * 1e-3
    replica_ended = printed(window_log, "replica_ended") > 0.5

    # Crossing times of a matched line and of the replica at nominal
    cross_line = race.crossing_time(nominal.v_m, nominal.match, c_match)
    cross_replica = race.crossing_time(nominal.v_detector, nominal.replica, c_replica)

    # Each mismatch term's move of the crossing times and of the thresholds
    shifted = {}
    moves = {"line_time": [], "replica_time": [], "threshold": []}
    for group, term, name, analysis in cases:
        table = columns(folder / f"{name}.txt")
        if analysis == "op":
            inverter, detector = table[1][0] - nominal.v_m, table[2][0] - nominal.v_detector
            if group.startswith("inverter"):
                moves["threshold"].append(inverter)
                moves["line_time"].append(
                    race.crossing_time(nominal.v_m + inverter, nominal.match, c_match) - cross_line)
            else:
                moves["replica_time"].append(
                    race.crossing_time(nominal.v_detector + detector, nominal.replica, c_replica) - cross_replica)
            continue
        match, miss, replica = line_currents(table)
        shifted[name] = (nominal.match.plus(match.minus(nominal.match)) if group == "charger" else None,
                         nominal.miss.plus(miss.minus(nominal.miss)))
        if group == "charger":
            moves["line_time"].append(race.crossing_time(nominal.v_m, shifted[name][0], c_match) - cross_line)
            replica_shifted = nominal.replica.plus(replica.minus(nominal.replica))
            moves["replica_time"].append(
                race.crossing_time(nominal.v_detector, replica_shifted, c_replica) - cross_replica)
    sigma_line_time = race.sigma_from_terms(moves["line_time"])
    sigma_replica_time = race.sigma_from_terms(moves["replica_time"]) if replica_ended else 0.0
    noise = columns(folder / "noise.txt")[1][0]

    def lines_at(early):
        """Both lines at the MLC fall of a window that ends `early` before the transient's."""
        return (race.line_voltage(window_match - early, nominal.match, c_match, start_match),
                race.line_voltage(window_miss - early, nominal.miss, c_miss, start_miss))

    def judge(early):
        """The lines and the spread of their distances from the threshold, `early` as above."""
        at_match, at_miss = window_match - early, window_miss - early
        v_match, v_miss = lines_at(early)
        moves_match, moves_miss = [], []
        for match, miss in shifted.values():
            if match is not None:
                moves_match.append(race.line_voltage(at_match, match, c_match, start_match) - v_match)
            moves_miss.append(race.line_voltage(at_miss, miss, c_miss, start_miss) - v_miss)
        sigma_match = race.sigma_from_terms(moves_match + moves["threshold"] + [noise])
        sigma_miss = race.sigma_from_terms(moves_miss + moves["threshold"] + [noise])
        return v_match, v_miss, sigma_match, sigma_miss, moves_match, moves_miss

    # Race at nominal, against the transistors
    v_match, v_miss, *_ = judge(0.0)
    margin = v_match - v_miss

    # Race with the replica early by 3 sigma, where the replica ends the window
    early = 3 * sigma_replica_time
    v_match_early, v_miss_early, model_match, model_miss, moves_match, moves_miss = judge(early)
    scale_match, scale_miss = (race.spread_scale(MEASURED_SPREAD[line]) for line in ("match", "miss"))
    sigma_match, sigma_miss = model_match * scale_match, model_miss * scale_miss
    print(f"race_model: the matched line's sigma is the model's times {scale_match:.3f} and the missing line's "
          f"times {scale_miss:.3f}, the larger of the measured and modelled spreads at ss_cold", flush=True)
    match_above = v_match_early - nominal.v_m
    miss_below = nominal.v_m - v_miss_early
    fail_match = race.failure_probability(match_above, sigma_match)
    fail_miss = race.failure_probability(miss_below, sigma_miss)
    fail_rate = race.sense_failure_rate(match_above, sigma_match, miss_below, sigma_miss)

    # Share of dice whose replica is early enough to put a line over the limit
    def rate_at(z):
        v_match_z, v_miss_z = lines_at(z * sigma_replica_time)
        return race.sense_failure_rate(v_match_z - nominal.v_m, sigma_match, nominal.v_m - v_miss_z, sigma_miss)
    dice_over_limit = race.replica_share_over(rate_at, FAIL_RATE_LIMIT) if replica_ended else 0.0

    # Report
    figures = {
        "window": window_match * 1e9,
        "replica_ended": float(replica_ended),
        "threshold": nominal.v_m * 1e3,
        "detector_threshold": nominal.v_detector * 1e3,
        "c_eff": race.effective_capacitance(c_match, nominal.v_m) * 1e15,
        "cross_time": cross_line * 1e9,
        "replica_cross_time": cross_replica * 1e9,
        "slack": (window_match - cross_line) * 1e9,
        "slack_needed": (4.75 * sigma_line_time + 3 * sigma_replica_time) * 1e9,
        "sigma_cross_time": sigma_line_time * 1e12,
        "sigma_replica_time": race.sigma_from_terms(moves["replica_time"]) * 1e12,
        "settled_miss": race.settled_miss_level(nominal.miss) * 1e3,
        "settled_miss_transistor": columns(folder / "settled.txt")[1][0] * 1e3,
        "v_match": v_match * 1e3,
        "v_miss": v_miss * 1e3,
        "margin": margin * 1e3,
        "margin_transistor": margin_transistor * 1e3,
        "margin_error": abs(margin - margin_transistor) * 1e3,
        "match_above": match_above * 1e3,
        "miss_below": miss_below * 1e3,
        "sigma_threshold": race.sigma_from_terms(moves["threshold"]) * 1e3,
        "sigma_v_match": race.sigma_from_terms(moves_match) * 1e3,
        "sigma_v_miss": race.sigma_from_terms(moves_miss) * 1e3,
        "sigma_match_model": model_match * 1e3,
        "sigma_miss_model": model_miss * 1e3,
        "sigma_match": sigma_match * 1e3,
        "sigma_miss": sigma_miss * 1e3,
        "sigma": max(sigma_match, sigma_miss) * 1e3,
        "noise_estimate": noise * 1e3,
        "fail_match": fail_match,
        "fail_miss": fail_miss,
        "fail_rate": fail_rate,
        "dice_over_limit": dice_over_limit,
    }
    for name, value in figures.items():
        if not math.isfinite(value):
            fail(f"{name} is not a number")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
