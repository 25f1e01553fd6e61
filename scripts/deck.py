#!/usr/bin/env python3
"""Whole-macro ngspice decks from a case file.

A case file lists the initial table and the commands, one slot each:

    kind search | energy | standby
    preset WORD PATTERN      word set by initial condition
    write WORD PATTERN
    invalidate WORD
    search KEY
    idle

Patterns are written bit 15 first with 0, 1 and x. A word that is not
preset holds the never-match state. Slot 0 is idle and each command runs
one slot after the one before. A search or energy run starts in the last
cycle of slot 0, with the sequencer's RTL in Icarus started in P3. A
standby run keeps the sequencer's gate netlist on transistors. It starts
asleep with the logic's rail empty, wakes, and releases the reset at the
start of slot 0. `--deck` writes the ngspice deck, `--state` the initial
conditions of the standby deck's flops, which depend on the gate netlist
and so are made at build time.
"""
import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tcam_ref  # noqa: E402

SLOT_NS = 10.0
CYCLE_NS = 2.5
LEAD_NS = SLOT_NS - CYCLE_NS
SETTLE_NS = 2.0
TAIL_NS = 2.5
SLEEP_NS = 40.0
WAKE_NS = 30.0
STEP_PS = 100
MAX_STEP_PS = 40
TRTOL = 7
EDGE_PS = 100
CLOCK_EDGE_PS = 80
INPUT_OHMS = 1000
CLOCK_OHMS = 50
DUT = "xdut"


def wrap(words, first):
    """SPICE line of words from `first` on, continued with + under 100 characters a line."""
    lines, line = [], first
    for word in words:
        if len(line) + len(word) + 1 > 100:
            lines.append(line)
            line = "+"
        line += " " + word
    lines.append(line)
    return "\n".join(lines)


class Case:
    def __init__(self, path):
        self.path = Path(path)
        self.kind = None
        self.table = tcam_ref.Table()
        self.commands = [("idle",)]
        for number, line in enumerate(self.path.read_text().splitlines(), 1):
            words = line.split("#")[0].split()
            if not words:
                continue
            try:
                self._read(words)
            except (ValueError, IndexError, KeyError) as error:
                sys.exit(f"{self.path}:{number}: {line.strip()!r}: {error}")
        if self.kind is None:
            sys.exit(f"{self.path}: no kind line")

    def _read(self, words):
        verb, rest = words[0], words[1:]
        expect = {"kind": 1, "preset": 2, "write": 2, "invalidate": 1, "search": 1, "idle": 0}
        if verb not in expect:
            raise ValueError(f"unknown word {verb}")
        if len(rest) != expect[verb]:
            raise ValueError(f"{verb} takes {expect[verb]} arguments")
        if verb == "kind":
            if rest[0] not in ("search", "energy", "standby"):
                raise ValueError(f"unknown kind {rest[0]}")
            self.kind = rest[0]
        elif verb == "preset":
            if len(self.commands) > 1:
                raise ValueError("preset must come before the commands")
            self.table.write(word_number(rest[0]), rest[1])
        elif verb == "write":
            self.commands.append(("write", word_number(rest[0]), tcam_ref.parse_pattern(rest[1])))
        elif verb == "invalidate":
            self.commands.append(("invalidate", word_number(rest[0])))
        elif verb == "search":
            self.commands.append(("search", tcam_ref.parse_key(rest[0])))
        else:
            self.commands.append(("idle",))


def word_number(text):
    word = int(text)
    if not 0 <= word < tcam_ref.WORDS:
        raise ValueError(f"word {word} is out of range")
    return word


def inputs_of(command):
    """Levels of OP, DATA, CARE and WORD that ask for a command."""
    levels = {f"OP_{bit}": 0 for bit in range(2)}
    levels |= {f"DATA_{bit}": 0 for bit in range(16)} | {f"CARE_{bit}": 0 for bit in range(16)}
    levels |= {f"WORD_{bit}": 0 for bit in range(4)}
    op = {"idle": 0, "search": 1, "write": 2, "invalidate": 3}[command[0]]
    levels["OP_1"], levels["OP_0"] = op >> 1, op & 1
    if command[0] == "search":
        for bit in range(16):
            levels[f"DATA_{bit}"] = int(tcam_ref.bit(command[1], bit))
            levels[f"CARE_{bit}"] = 1
    if command[0] in ("write", "invalidate"):
        for bit in range(4):
            levels[f"WORD_{bit}"] = command[1] >> bit & 1
    if command[0] == "write":
        for bit in range(16):
            value = tcam_ref.bit(command[2], bit)
            levels[f"DATA_{bit}"] = int(value == "1")
            levels[f"CARE_{bit}"] = int(value != "x")
    return levels


def origin(kind):
    """Start of slot 0 in ns: before the run for a search, after the wake for standby."""
    return SLEEP_NS + WAKE_NS if kind == "standby" else -LEAD_NS


def slot_start(slot, kind="search"):
    """Start of a slot in ns."""
    return origin(kind) + slot * SLOT_NS


def pwl(values, kind="search"):
    """PWL text of a level per slot from slot 1 on; the level for slot s+1 is set up in the middle of slot s."""
    points = [(0.0, values[0])]
    for index in range(1, len(values)):
        if values[index] != values[index - 1]:
            start = slot_start(index + 1, kind) - SLOT_NS / 2
            points += [(start, values[index - 1]), (start + EDGE_PS / 1000, values[index])]
    return " ".join(f"{time:g}n {'{vdd}' if level else 0}" for time, level in points)


def sources(case):
    commands = case.commands[1:] + [("idle",)]
    per_slot = [inputs_of(command) for command in commands]
    out = ["* inputs, each through a source resistance"]
    for pin in per_slot[0]:
        values = [levels[pin] for levels in per_slot]
        out.append(f"v{pin.lower()} s_{pin.lower()} 0 pwl({pwl(values, case.kind)})")
        out.append(f"r{pin.lower()} s_{pin.lower()} {pin} {INPUT_OHMS}")
    return out


def clock(kind, end):
    """Clock with its first rising edge at the end of the first cycle of slot 0, or of the run."""
    first = max(slot_start(0, kind), 0.0) + CYCLE_NS
    high = CYCLE_NS / 2 - CLOCK_EDGE_PS / 1000
    delay = first - CLOCK_EDGE_PS / 2000
    out = ["* clock, stopped until the first cycle of slot 0 ends"]
    out.append(f"vclk s_clk 0 pulse(0 {{vdd}} {delay:g}n {CLOCK_EDGE_PS}p {CLOCK_EDGE_PS}p {high:g}n {CYCLE_NS:g}n)")
    out.append(f"rclk s_clk CLK {CLOCK_OHMS}")
    return out


def power_pins(kind):
    """SLEEP and RST_N, each driven straight from its source."""
    out = ["* sleep and reset",
           "* Both pins are driven straight from their sources. Behind a resistor, the first step of",
           "* the uic run pulls a pin to about half the supply, which would clear the flops' state."]
    if kind != "standby":
        return out + ["vsleep SLEEP 0 0", "vrst RST_N 0 {vdd}"]
    wake, release = SLEEP_NS, slot_start(0, kind)
    edge = EDGE_PS / 1000
    return out + [
        "* The macro sleeps with RST_N low, wakes when SLEEP falls, and leaves reset after t_wake.",
        f"vsleep SLEEP 0 pwl(0 {{vdd}} {wake:g}n {{vdd}} {wake + edge:g}n 0)",
        f"vrst RST_N 0 pwl(0 0 {release - edge:g}n 0 {release:g}n {{vdd}})"]


def window_pin():
    """WIN, held at its level through the whole run, asleep too."""
    return ["* test-charge window: 1 ends it at the replica's crossing, 0 keeps the whole of P1",
            ".param win=1", "vwin WIN 0 {win*vdd}"]


def macro_pins():
    pins = ["vdd_array", "vdd_logic", "vss", "CLK", "RST_N", "SLEEP", "WIN", "OP_1", "OP_0"] + [f"DATA_{bit}" for bit in reversed(range(16))]
    pins += [f"CARE_{bit}" for bit in reversed(range(16))] + [f"WORD_{bit}" for bit in reversed(range(4))]
    pins += ["READY"] + [f"MATCH_{bit}" for bit in reversed(range(16))] + ["HIT"]
    return pins + [f"ADDR_{bit}" for bit in reversed(range(4))]


# Word 0 and the replica line are drawn and run extracted, flat, where an inner net x3/d1
# becomes x3_d1.
DRAWN_WORD = 0


def word_net(word, *path):
    joiner = "_" if word == DRAWN_WORD else "."
    return f"{DUT}.xarray.xw{word}.{joiner.join(path)}"


def cell_node(word, bit, node):
    return f"v({word_net(word, f'x{bit}', node)})"


def initial_cells(case):
    out = ["* stored table"]
    for word in range(tcam_ref.WORDS):
        pattern = case.table.words[word]
        lines = []
        for bit in range(16):
            d1, d2 = tcam_ref.cell_nodes(tcam_ref.bit(pattern, bit))
            for node, level in (("d1", d1), ("d1b", 1 - d1), ("d2", d2), ("d2b", 1 - d2)):
                lines.append(f"{cell_node(word, bit, node)}={'{vdd}' if level else 0}")
        out.append(f"* word {word}: {pattern if case.table.valid(word) else 'invalid'}")
        # match line discharged, controller idle, latch holding a miss
        out.append(f".ic v({DUT}.xarray.xw{word}.ml)=0 v({word_net(word, 'xctrl', 'inv')})={{vdd}} "
                   f"v({word_net(word, 'xctrl', 'g')})={{vdd}} v({word_net(word, 'xsa', 'latch')})={{vdd}}")
        for start in range(0, len(lines), 4):
            out.append(".ic " + " ".join(lines[start:start + 4]))
    return out


def initial_window():
    """Replica line discharged with its charger off, and the window logic reset by MLP."""
    array = f"{DUT}.xarray"
    return ["* replica line discharged, window logic reset by MLP",
            f".ic v({array}.xrep.rml)=0 v({array}.xrep.xctrl_g)={{vdd}} v({array}.detb)={{vdd}}",
            f".ic v({array}.crossed)=0 v({array}.done)=0 v({array}.done_b)={{vdd}} v({array}.ended)={{vdd}}"]


def checks(case, end):
    """Control lines that count wrong bits and find the worst margin."""
    table = tcam_ref.Table()
    table.words = list(case.table.words)
    out, margins, number = [], [], 0
    out.append("let errors = 0")
    for slot, command in enumerate(case.commands):
        if command[0] == "write":
            table.write(command[1], command[2])
        if command[0] == "invalidate":
            table.invalidate(command[1])
        if command[0] != "search":
            continue
        number += 1
        vector, hit, address = table.search(command[1])
        start = slot_start(slot, case.kind)
        # margin at the MLC fall at the controllers
        out.append(f"meas tran t_mlc{number} when v({DUT}.xarray.mlc)=$&half fall=1 "
                   f"from={start + 3:g}n to={start + 8:g}n")
        for word in range(tcam_ref.WORDS):
            out.append(f"meas tran ml{number}_{word} find v({DUT}.xarray.xw{word}.ml) at=$&t_mlc{number}")
        kept = [f"$&ml{number}_{word}" for word in range(16) if tcam_ref.matches(table.words[word], command[1])]
        lost = [f"$&ml{number}_{word}" for word in range(16) if not tcam_ref.matches(table.words[word], command[1])]
        if kept and lost:
            out.append(f"compose kept{number} values {' '.join(kept)}")
            out.append(f"compose lost{number} values {' '.join(lost)}")
            out.append(f"let margin{number} = 1000*(vecmin(kept{number}) - vecmax(lost{number}))")
            margins.append(f"$&margin{number}")
        # outputs after the edge that ends the search slot
        at = slot_start(slot + 1, case.kind) + SETTLE_NS
        expected = {f"MATCH_{word}": vector[word] for word in range(16)} | {"HIT": hit}
        expected |= {f"ADDR_{bit}": address >> bit & 1 for bit in range(4)}
        for pin, level in expected.items():
            name = f"o{number}_{pin.lower()}"
            out.append(f"meas tran {name} find v({pin}) at={at:g}n")
            out.append(f"let errors = errors + ({name} {'lt' if level else 'gt'} half)")
    out.append("* stored bits at the end")
    for word in range(tcam_ref.WORDS):
        for bit in range(16):
            d1, d2 = tcam_ref.cell_nodes(tcam_ref.bit(table.words[word], bit))
            for node, level in (("d1", d1), ("d2", d2)):
                name = f"s{word}_{bit}_{node}"
                out.append(f"meas tran {name} find {cell_node(word, bit, node)} at={end - TAIL_NS + SETTLE_NS:g}n")
                out.append(f"let errors = errors + ({name} {'lt' if level else 'gt'} half)")
    out.append("print errors")
    if margins:
        out.append(f"compose margins values {' '.join(margins)}")
        out.append("let margin = vecmin(margins)")
        out.append("print margin")
    return out


def deck(case):
    title = {"search": "Whole-macro search", "energy": "Search energy", "standby": "Standby current"}[case.kind]
    end = slot_start(len(case.commands), case.kind) + TAIL_NS
    out = [title, "", f"* generated by scripts/deck.py from {case.path.as_posix()}; edit those", ""]
    out += [".include ../spice/tcam_word.spice", ".include ../build/netlists/tcam_word_schematic.spice",
            ".include ../spice/tcam_replica.spice",
            ".include ../spice/tcam_array.spice",
            ".include ../spice/tcam16x16.spice", ""]
    out += sequencer(case.kind) + [""]
    out += [".param vdd=1.2", "", "* supplies; no net is named after a parameter, or ngspice may read it as one"]
    out += ["vvdd vdd_array 0 {vdd}", "vvddl vdd_logic 0 {vdd}", "vvss vss 0 0", ""]
    out += ["* macro", wrap(macro_pins(), DUT) + " tcam16x16", ""]
    out += ["* outputs into the next stage's pins, 10 fF each"]
    for pin in ["READY"] + [f"MATCH_{bit}" for bit in range(16)] + ["HIT"] + [f"ADDR_{bit}" for bit in range(4)]:
        out.append(f"cl_{pin.lower()} {pin} vss 10f")
    out += ["", *clock(case.kind, end), "", *power_pins(case.kind), "", *window_pin(), ""]
    out += sources(case) + [""]
    out += initial_cells(case) + [""]
    out += initial_window() + [""]
    if case.kind == "standby":
        out += ["* logic rail empty, as after a long sleep, and the array isolated", f".ic v({DUT}.vdds)=0",
                f".ic v({DUT}.xarray.iso)={{vdd}} v({DUT}.isob)=0 v({DUT}.xarray.mlp)={{vdd}}", ""]
    else:
        out += ["* logic rail up, and the array idle", f".ic v({DUT}.vdds)={{vdd}}",
                f".ic v({DUT}.xarray.iso)=0 v({DUT}.isob)={{vdd}} v({DUT}.xarray.mlp)={{vdd}}", ""]
    # The whole state is set above, so the run starts from it without an operating point,
    # which takes longer than the run itself on this many latches.
    # Cap the internal step at 40 ps. With 100 ps steps the solver can settle a word-line
    # edge on the other stable state of idle cells, which flipped 45 cells at ff_hot.
    out += [f".tran {STEP_PS}p {end:g}n 0 {MAX_STEP_PS}p uic", "", ".control", *saves(case)]
    if case.kind != "standby":
        out += ["* ngspice cuts trtol from 7 to 1 in a deck with XSPICE devices. Keep 7, so that the",
                "* array is integrated as in the decks with the gate netlist.",
                f"set xtrtol={TRTOL}"]
    out += ["run", "meas tran vdd_level find v(vdd_array) at=1n", "let half = vdd_level/2"]
    # every deck checks the stored table and the search results; a figure of a run
    # that got them wrong is not printed, so its row fails
    out += checks(case, end)
    if case.kind == "energy":
        out += energy(case)
    if case.kind == "standby":
        out += standby()
    out += [".endc", "", ".end", ""]
    return "\n".join(out)


def sequencer(kind):
    """The sequencer: its gate netlist for standby, its RTL in Icarus for the other decks."""
    if kind == "standby":
        return ["* sequencer on transistors, for the logic's leakage and wake current",
                ".include ../build/netlists/tcam_seq.spice", f".include ../build/benches/{kind}_state.spice"]
    return ["* sequencer RTL in Icarus, so the switched rail carries no logic current",
            ".include ../spice/tcam_seq_cosim.spice"]


def only_if_clean(figures, message):
    """Print figures only from a run whose checks found no wrong bit."""
    return ["if errors eq 0", f"  print {figures}", "else", f"  echo {message}", "end"]


def energy(case):
    """Energy from VDD per counted search, whole and by phase."""
    slots = [slot for slot, command in enumerate(case.commands) if command[0] == "search"][1:]
    if not slots or slots != list(range(slots[0], slots[0] + len(slots))):
        sys.exit(f"{case.path}: energy needs back-to-back searches after the first")
    out = ["* search energy from VDD; the first search starts from idle and is left out"]
    # phase parts: P0 holds the search-line swing, P1 the test charge of every line
    parts = {"p0": (0, 1), "p1": (1, 2), "p23": (2, 4)}
    for name, (first, last) in parts.items():
        terms = []
        for slot in slots:
            begin = slot_start(slot) + first * CYCLE_NS
            out.append(f"meas tran q_{name}_{slot} integ i(vvdd) from={begin:g}n to={begin + (last - first) * CYCLE_NS:g}n")
            terms.append(f"q_{name}_{slot}")
        out.append(f"let per_search_{name} = -1e12*({' + '.join(terms)})*vdd_level/{len(slots)}")
    out.append("let per_search = per_search_p0 + per_search_p1 + per_search_p23")
    # test-charge window at the controllers, for the fit of energy against window
    terms = []
    for slot in slots:
        begin = slot_start(slot) + CYCLE_NS
        out.append(f"meas tran mlc_rise_{slot} when v({DUT}.xarray.mlc)=$&half rise=1 from={begin:g}n to={begin + CYCLE_NS:g}n")
        out.append(f"meas tran mlc_fall_{slot} when v({DUT}.xarray.mlc)=$&half fall=1 from={begin:g}n to={begin + 2 * CYCLE_NS:g}n")
        terms.append(f"mlc_fall_{slot} - mlc_rise_{slot}")
    out.append(f"let window = 1e9*({' + '.join(terms)})/{len(slots)}")
    return out + only_if_clean("per_search per_search_p0 per_search_p1 per_search_p23 window",
                               "energy: wrong bits in the run, so per_search is not given")


def standby():
    """Sleep current, the wake and the clamp that holds the array through it."""
    wake, release = SLEEP_NS, slot_start(0, "standby")
    out = ["* sleep current, settled over the last 20 ns of the sleep",
           "* The logic's rail starts empty, so the header holds off the whole supply and the VDDL",
           "* figure is an upper bound of the settled one.",
           f"meas tran i_vdd avg i(vvdd) from={wake - 20:g}n to={wake:g}n",
           f"meas tran i_vddl avg i(vvddl) from={wake - 20:g}n to={wake:g}n",
           "let idd_vdd = -1e6*i_vdd", "let idd_vddl = -1e6*i_vddl", "let idd = idd_vdd + idd_vddl",
           "* wake: peak current from VDDL, and the rail within 2% of VDDL before RST_N rises",
           f"meas tran i_wake min i(vvddl) from={wake:g}n to={release:g}n",
           "let wake_peak = -1e3*i_wake",
           "let rail_good = 0.98*vdd_level",
           f"meas tran t_rail when v({DUT}.vdds)=$&rail_good cross=1 from={wake:g}n",
           f"let t_wake = 1e9*t_rail - {wake:g}",
           f"let errors = errors + (t_wake gt {WAKE_NS:g})",
           "* clamp: no array line may leave its idle level before the reset is released"]
    lines = [f"wl_{word}" for word in range(tcam_ref.WORDS)] + ["we", "se", "mlc", "le"]
    for line in lines:
        out.append(f"meas tran top_{line} max v({DUT}.xarray.{line}) from=1n to={release:g}n")
        out.append(f"let errors = errors + (top_{line} gt 0.1*vdd_level)")
    out.append(f"meas tran bottom_mlp min v({DUT}.xarray.mlp) from=1n to={release:g}n")
    out.append("let errors = errors + (bottom_mlp lt 0.9*vdd_level)")
    return out + only_if_clean("idd_vdd idd_vddl idd t_wake wake_peak",
                               "standby: wrong bits or a released clamp in the run, so idd is not given")


def saves(case):
    nodes = {"energy": ["vvdd#branch"], "standby": ["vvdd#branch", "vvddl#branch"]}.get(case.kind, [])
    if case.kind == "standby":
        nodes.append(f"{DUT}.vdds")
        nodes += [f"{DUT}.xarray.{line}" for line in ["we", "se", "mlc", "le", "mlp"]]
        nodes += [f"{DUT}.xarray.wl_{word}" for word in range(tcam_ref.WORDS)]
    nodes += ["vdd_array", f"{DUT}.xarray.mlc"] + [f"{DUT}.xarray.xw{word}.ml" for word in range(16)]
    nodes += [f"MATCH_{bit}" for bit in range(16)] + ["HIT"] + [f"ADDR_{bit}" for bit in range(4)]
    cells = [word_net(word, f"x{bit}", node) for word in range(16) for bit in range(16) for node in ("d1", "d2")]
    lines = []
    for start in range(0, len(nodes + cells), 8):
        lines.append("save " + " ".join((nodes + cells)[start:start + 8]))
    return lines


def state(case, netlist):
    """Initial conditions of the standby deck's flops.

    A standby run starts asleep, with the flops that reach the array set to
    their worst level. The other decks start their sequencer in Icarus.
    """
    if case.kind != "standby":
        sys.exit(f"{case.path}: only a standby deck runs the gate netlist, so only it takes a state")
    text = Path(netlist).read_text().replace("\n+", " ")
    flops = re.findall(r"(?im)^(x\S+)\s.*\ssg13g2_dfrbpq_1\s*$", text)
    if not flops:
        sys.exit(f"{netlist}: no sg13g2_dfrbpq_1 flops found")
    missing = [flop for flop in WORST_FLOPS if flop not in {name.lower() for name in flops}]
    if missing:
        sys.exit(f"{netlist}: no flops {missing}")
    out = [f"* sequencer state for {case.path.as_posix()} (generated by scripts/deck.py)",
           "* Set the flops that reach the array, so that any state they keep through the sleep is",
           "* the worst one. The clamp must hold the array idle however they come up."]
    for flop in flops:
        high = "{vdd}" if flop.lower() in WORST_FLOPS else 0
        # set the master as well, so that every latch node starts consistent
        nodes = f"v({DUT}.xseq.{flop}.{STATE_NODE})={high} v({DUT}.xseq.{flop}.{STATE_NODE_B})=0 "
        nodes += f"v({DUT}.xseq.{flop}.{MASTER_NODE})={high} v({DUT}.xseq.{flop}.{MASTER_NODE_B})=0"
        out.append(".ic " + nodes)
    return "\n".join(out) + "\n"


# flops whose level reaches the array: the write window opens a word line
WORST_FLOPS = ("xwrite_window", "xwe", "xse", "xmlc")

# slave latch of sg13g2_dfrbpq_1: net5 holds the level of Q, net2 its complement
STATE_NODE = "net5"
STATE_NODE_B = "net2"
# master latch: net4 drives the slave, net6 is its complement
MASTER_NODE = "net4"
MASTER_NODE_B = "net6"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("case")
    parser.add_argument("--deck")
    parser.add_argument("--state")
    parser.add_argument("--seq", help="gate netlist of tcam_seq, for --state")
    args = parser.parse_args()
    case = Case(args.case)
    if args.deck:
        Path(args.deck).write_text(deck(case))
        print(f"deck: wrote {args.deck}")
    if args.state:
        if not args.seq:
            sys.exit("--state needs --seq")
        Path(args.state).parent.mkdir(parents=True, exist_ok=True)
        Path(args.state).write_text(state(case, args.seq))
        print(f"deck: wrote {args.state}")


if __name__ == "__main__":
    main()
