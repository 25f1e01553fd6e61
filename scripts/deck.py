#!/usr/bin/env python3
"""Stimulus, stored table and expected results of a whole-macro bench, from a case file.

A case file lists the initial table and the commands, one slot each:

    kind search | energy | standby
    preset WORD PATTERN      word set by initial condition
    write WORD PATTERN
    invalidate WORD
    search KEY
    idle

Patterns are written bit 15 first with 0, 1 and x. A word that is not
preset holds the never-match state. Slot 0 is idle and each command runs
one slot after the one before; an idle slot closes the run. A search or
energy run starts in the last cycle of slot 0. A standby run starts
asleep, wakes, and releases the reset at the start of slot 0.

The benches (benches/search.sp, energy.sp and standby.sp) are written by
hand. Each includes what follows from its case, which `--include` writes:
the PWL sources of OP, DATA, CARE and WORD, the initial conditions of the
stored table, and a control block that holds the expected results as
vectors (search_at, want_K, stored_W and stored_at, and counted_at for
energy), which the bench's checks loop over. `--state` writes the initial
conditions of the standby bench's flops, which depend on the gate netlist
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
EDGE_PS = 100
DUT = "xdut"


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
    out = ["* inputs, each through the bench's source resistance r_input"]
    for pin in per_slot[0]:
        values = [levels[pin] for levels in per_slot]
        out.append(f"v{pin.lower()} s_{pin.lower()} 0 pwl({pwl(values, case.kind)})")
        out.append(f"r{pin.lower()} s_{pin.lower()} {pin} {{r_input}}")
    return out


# The array is drawn and runs extracted, flat, where an inner net xw5/x3/d1 becomes xw5_x3_d1.
def word_net(word, *path):
    return f"{DUT}.xarray." + "_".join((f"xw{word}",) + path)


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
        out.append(f".ic v({word_net(word, 'ml')})=0 v({word_net(word, 'xctrl', 'inv')})={{vdd}} "
                   f"v({word_net(word, 'xctrl', 'g')})={{vdd}} v({word_net(word, 'xsa', 'latch')})={{vdd}}")
        for start in range(0, len(lines), 4):
            out.append(".ic " + " ".join(lines[start:start + 4]))
    return out


def end_time(case):
    """End of the run in ns: the closing idle slot and 2.5 ns more."""
    return slot_start(len(case.commands), case.kind) + TAIL_NS


def seconds(ns):
    return f"{ns:g}e-9"


def searches(case):
    """(slot, key, match vector, hit, address) of each search, and the table at the end."""
    table = tcam_ref.Table()
    table.words = list(case.table.words)
    found = []
    for slot, command in enumerate(case.commands):
        if command[0] == "write":
            table.write(command[1], command[2])
        if command[0] == "invalidate":
            table.invalidate(command[1])
        if command[0] == "search":
            found.append((slot, command[1], *table.search(command[1])))
    return found, table


def counted(case, found):
    """Slots of the searches that the energy bench counts: every one after the first, back to back."""
    slots = [slot for slot, *_ in found][1:]
    if not slots or slots != list(range(slots[0], slots[0] + len(slots))):
        sys.exit(f"{case.path}: energy needs back-to-back searches after the first")
    return slots


def expected(case):
    """Control block that holds the expected results as vectors, for the bench's checks."""
    found, table = searches(case)
    if not found:
        sys.exit(f"{case.path}: no search to check")
    out = [".control", "* expected results, read by the checks of the bench", "* start of each search's slot, s",
           "compose search_at values " + " ".join(seconds(slot_start(slot, case.kind)) for slot, *_ in found),
           "* outputs of each search: MATCH_0 to MATCH_15, HIT, then ADDR_0 to ADDR_3"]
    for number, (slot, key, vector, hit, address) in enumerate(found):
        words = [str(word) for word in range(tcam_ref.WORDS) if vector[word]]
        matching = f"word {words[0]} matches" if len(words) == 1 else f"words {' '.join(words)} match"
        result = f"{matching}, address {address}" if hit else "no word matches"
        out.append(f"* search {number} at {slot_start(slot, case.kind):g} ns, key {key}: {result}")
        levels = vector + [hit] + [address >> bit & 1 for bit in range(4)]
        out.append(f"compose want_{number} values " + " ".join(str(level) for level in levels))
    stored_at = end_time(case) - TAIL_NS + SETTLE_NS
    out.append(f"* stored table at {stored_at:g} ns, in the closing idle slot: d1 and d2 of bit 0, then of bit 1, ...")
    for word in range(tcam_ref.WORDS):
        pattern = table.words[word]
        levels = [level for bit in range(16) for level in tcam_ref.cell_nodes(tcam_ref.bit(pattern, bit))]
        out.append(f"* word {word}: {pattern if table.valid(word) else 'invalid'}")
        out.append(f"compose stored_{word} values " + " ".join(str(level) for level in levels))
    out.append(f"let stored_at = {seconds(stored_at)}")
    if case.kind == "energy":
        out.append("* start of each counted search's slot; the first search starts from idle and is left out")
        out.append("compose counted_at values " + " ".join(seconds(slot_start(slot)) for slot in counted(case, found)))
    return out + [".endc"]


def include(case):
    """The bench's include: stimulus, stored table and expected results."""
    out = [f"* {case.kind} bench: stimulus, stored table and expected results of {case.path.as_posix()}",
           f"* generated by scripts/deck.py from {case.path.as_posix()}; edit that, not this", ""]
    out += sources(case) + [""] + initial_cells(case) + [""] + expected(case)
    return "\n".join(out) + "\n"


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
    parser.add_argument("--include", help="the bench's include: stimulus, stored table and expected results")
    parser.add_argument("--state")
    parser.add_argument("--seq", help="gate netlist of tcam_seq, for --state")
    args = parser.parse_args()
    case = Case(args.case)
    if args.include:
        text = include(case)
        Path(args.include).parent.mkdir(parents=True, exist_ok=True)
        Path(args.include).write_text(text)
        print(f"deck: wrote {args.include}")
    if args.state:
        if not args.seq:
            sys.exit("--state needs --seq")
        Path(args.state).parent.mkdir(parents=True, exist_ok=True)
        Path(args.state).write_text(state(case, args.seq))
        print(f"deck: wrote {args.state}")


if __name__ == "__main__":
    main()
