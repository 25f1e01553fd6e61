#!/usr/bin/env python3
"""Array bench stimulus and expected results."""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tcam_ref  # noqa: E402

DUT = "xdut"
EDGE_NS = 0.1
SLOT_NS = 10.0
CYCLE_NS = 2.5

# A word is written every write_ns, a parameter of the deck (1 ns by default), well inside the
# sequencer's slot. Its codes change first, and its word line rises a quarter of it later for
# half of it. On the schematic array the writes still worked at 0.45 ns a word at tt and failed
# at 0.4 ns. WE rises half a write ahead of the first codes, since its gate drives all sixteen
# write drivers. Times of the writes are (fixed ns, ns per write_ns) pairs, and the searches
# follow the writes in full slots.
WE_AT = 0.5
FIRST_WRITE = 1.0
SETUP = 0.25
PULSE = 0.5
RELEASE_NS = 1.0
TAIL_NS = 0.5

# gate netlist's delays from the clock edge at tt
DELAY_NS = {"MLCI": 0.175, "LEI": 0.175, "MLPI": 0.2, "SEI": 0.205, "KEY": 0.22}

WORDS = tcam_ref.WORDS
BITS = tcam_ref.BITS
VALUES = "01x" + tcam_ref.NEVER


class Case:
    def __init__(self, path):
        self.path = Path(path)
        self.writes = []
        self.searches = []
        kind = None
        for number, line in enumerate(self.path.read_text().splitlines(), 1):
            words = line.split("#")[0].split()
            if not words:
                continue
            try:
                kind = self._read(words, kind)
            except (ValueError, IndexError) as error:
                sys.exit(f"{self.path}:{number}: {line.strip()!r}: {error}")
        if kind != "array":
            sys.exit(f"{self.path}: no kind array line")
        written = sorted(word for word, _ in self.writes)
        if written != list(range(WORDS)):
            sys.exit(f"{self.path}: every word must be written once, got {written}")
        if not self.searches:
            sys.exit(f"{self.path}: no search")

    def _read(self, words, kind):
        verb, rest = words[0], words[1:]
        expect = {"kind": 1, "write": 2, "invalidate": 1, "search": 1}
        if verb not in expect:
            raise ValueError(f"unknown word {verb}")
        if len(rest) != expect[verb]:
            raise ValueError(f"{verb} takes {expect[verb]} arguments")
        if verb == "kind":
            if rest[0] != "array":
                raise ValueError(f"unknown kind {rest[0]}")
            return rest[0]
        if verb == "search":
            self.searches.append(tcam_ref.parse_key(rest[0]))
            return kind
        if self.searches:
            raise ValueError("writes must come before the searches")
        word = int(rest[0])
        if not 0 <= word < WORDS:
            raise ValueError(f"word {word} is out of range")
        if word in (written for written, _ in self.writes):
            raise ValueError(f"word {word} is written twice")
        pattern = tcam_ref.INVALID if verb == "invalidate" else parse_pattern(rest[1])
        self.writes.append((word, pattern))
        return kind

    def table(self):
        table = tcam_ref.Table()
        for word, pattern in self.writes:
            table.words[word] = pattern
        return table


def parse_pattern(text):
    """A word written bit 15 first, as 0, 1, x or n (never match)."""
    text = text.strip().lower()
    if len(text) != BITS or set(text) - set(VALUES):
        raise ValueError(f"pattern {text!r} is not {BITS} characters of 0, 1, x and n")
    return text


def write_start(index):
    return (0.0, FIRST_WRITE + index)


def later(time, ns=0.0, writes=0.0):
    return (time[0] + ns, time[1] + writes)


def search_start(index):
    return later(write_start(WORDS), RELEASE_NS + index * SLOT_NS)


def end_time(case, write_ns=1.0):
    fixed, writes = later(search_start(len(case.searches)), TAIL_NS)
    return fixed + writes * write_ns


def stored_node(word, bit, node, flat=False):
    if flat:
        return f"{DUT}.xw{word}_x{bit}_{node}"
    return f"{DUT}.xw{word}.x{bit}.{node}"


def events(case):
    """Level changes of every input, {pin: [(time, level), ...]}, from a start at 0, each time a
    (fixed ns, ns per write_ns) pair."""
    changes = {pin: [] for pin in ("SEI", "WEI", "MLCI", "LEI")}
    changes["MLPI"] = [((0.0, 0.0), 1)]
    for bit in range(BITS):
        for pin in (f"KEY_{bit}", f"D1_{bit}", f"D2_{bit}"):
            changes[pin] = []
    for word in range(WORDS):
        changes[f"WLI_{word}"] = []

    # write every word
    changes["WEI"].append(((0.0, WE_AT), 1))
    for index, (word, pattern) in enumerate(case.writes):
        start = write_start(index)
        for bit in range(BITS):
            d1, d2 = tcam_ref.cell_nodes(tcam_ref.bit(pattern, bit))
            changes[f"D1_{bit}"].append((start, d1))
            changes[f"D2_{bit}"].append((start, d2))
            if pattern != tcam_ref.INVALID:
                changes[f"KEY_{bit}"].append((start, int(tcam_ref.bit(pattern, bit) == "1")))
        changes[f"WLI_{word}"] += [(later(start, writes=SETUP), 1), (later(start, writes=SETUP + PULSE), 0)]
    released = write_start(WORDS)
    changes["WEI"].append((released, 0))
    for bit in range(BITS):
        changes[f"D1_{bit}"].append((released, 0))
        changes[f"D2_{bit}"].append((released, 0))

    # search back to back in full slots
    first = search_start(0)
    changes["SEI"] += [(later(first, DELAY_NS["SEI"]), 1), (later(search_start(len(case.searches)), DELAY_NS["SEI"]), 0)]
    for index, key in enumerate(case.searches):
        start = search_start(index)
        for bit in range(BITS):
            changes[f"KEY_{bit}"].append((later(start, DELAY_NS["KEY"]), int(tcam_ref.bit(key, bit))))
        changes["MLPI"] += [(later(start, CYCLE_NS + DELAY_NS["MLPI"]), 0), (later(start, SLOT_NS + DELAY_NS["MLPI"]), 1)]
        changes["MLCI"] += [(later(start, CYCLE_NS + DELAY_NS["MLCI"]), 1), (later(start, 2 * CYCLE_NS + DELAY_NS["MLCI"]), 0)]
        changes["LEI"] += [(later(start, 2 * CYCLE_NS + DELAY_NS["LEI"]), 1), (later(start, 3 * CYCLE_NS + DELAY_NS["LEI"]), 0)]
    return changes


def at_one(time):
    """A time's value in ns at the default cadence of 1 ns a write."""
    return time[0] + time[1]


def spice_time(time):
    fixed, writes = round(time[0], 4), round(time[1], 4)
    if not writes:
        return f"{fixed:g}n"
    return f"{{{fixed:g}e-9+{writes:g}e-9*write_ns}}"


def pwl(changes):
    """PWL text of a pin from its level changes, each a ramp of EDGE_NS."""
    level = changes[0][1] if changes and at_one(changes[0][0]) == 0 else 0
    points = [((0.0, 0.0), level)]
    for time, new in changes:
        if new == level:
            continue
        if at_one(time) < at_one(points[-1][0]):
            raise ValueError(f"a change at {at_one(time):g} ns starts before the edge at {at_one(points[-1][0]):g} ns has ended")
        if at_one(time) > at_one(points[-1][0]):
            points.append((time, level))
        points.append((later(time, EDGE_NS), new))
        level = new
    return " ".join(f"{spice_time(time)} {'{vdd}' if value else 0}" for time, value in points)


def sources(case):
    out = ["* sequencer's lines, each behind r_input"]
    for pin, changes in events(case).items():
        name = pin.lower()
        out.append(f"v{name} s_{name} 0 pwl({pwl(changes)})")
        out.append(f"r{name} s_{name} {pin} {{r_input}}")
    return out


def initial_cells(case, flat):
    """Every latch node at the opposite level of what its write stores."""
    table = case.table()
    out = ["* every latch starts at the opposite level of what its write stores"]
    for word in range(WORDS):
        levels = []
        for bit in range(BITS):
            d1, d2 = tcam_ref.cell_nodes(tcam_ref.bit(table.words[word], bit))
            for node, level in (("d1", 1 - d1), ("d1b", d1), ("d2", 1 - d2), ("d2b", d2)):
                levels.append(f"v({stored_node(word, bit, node, flat)})={'{vdd}' if level else 0}")
        for start in range(0, len(levels), 4):
            out.append(".ic " + " ".join(levels[start:start + 4]))
    return out


def expected(case, flat):
    table = case.table()
    writes = search_start(0)[1]
    out = [".control", "* start of each search slot, s, after the writes at write_ns a word",
           "compose search_at values " + " ".join(f"{search_start(index)[0]:g}e-9" for index in range(len(case.searches))),
           f"let search_at = search_at + {writes:g}e-9*write_ns"]
    for index, key in enumerate(case.searches):
        vector = table.search(key)[0]
        found = [str(word) for word in range(WORDS) if vector[word]]
        note = f"word {' '.join(found)} matches" if found else "no word matches"
        out.append(f"* search {index}, key {key}: {note}; MLSO_0 to MLSO_15")
        out.append(f"compose want_{index} values " + " ".join(str(level) for level in vector))
    out.append("* stored nodes, d1 and d2 of bit 0 of word 0, then of bit 1, and so on")
    names, levels = [], []
    for word in range(WORDS):
        for bit in range(BITS):
            d1, d2 = tcam_ref.cell_nodes(tcam_ref.bit(table.words[word], bit))
            names += [stored_node(word, bit, "d1", flat), stored_node(word, bit, "d2", flat)]
            levels += [d1, d2]
    out.append("set stored_nodes = ( " + " ".join(names) + " )")
    out.append("compose stored_want values " + " ".join(str(level) for level in levels))
    fixed, writes = search_start(len(case.searches))
    out.append(f"let stored_at = {fixed:g}e-9 + {writes:g}e-9*write_ns")
    fixed, writes = later(search_start(len(case.searches)), TAIL_NS)
    out.append(f"let end_at = {fixed:g}e-9 + {writes:g}e-9*write_ns")
    return out + [".endc"]


def include(case, flat=False):
    out = [f"* array bench: stimulus, initial table and expected results of {case.path.as_posix()}",
           "* written by scripts/array_deck.py; edit the case, not this file", ""]
    out += sources(case) + [""] + initial_cells(case, flat) + [""] + expected(case, flat)
    return "\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("case")
    parser.add_argument("output")
    parser.add_argument("--flat", action="store_true",
                        help="name the latch nodes as in an extracted array (xdut.xw3_x5_d1)")
    args = parser.parse_args()
    text = include(Case(args.case), args.flat)
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(text)
    print(f"array_deck: wrote {args.output}")


if __name__ == "__main__":
    main()
