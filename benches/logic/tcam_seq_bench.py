"""Sequencer logic bench."""
import json
import os
import random
import re
import sys
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.types import Logic, LogicArray

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "scripts"))
import tcam_ref  # noqa: E402
from deck import Case  # noqa: E402

BITS = tcam_ref.BITS
WORDS = tcam_ref.WORDS
ALL = (1 << BITS) - 1
CYCLE_PS = 2500
OPS = {"idle": 0, "search": 1, "write": 2, "invalidate": 3}
PRINT_LIMIT = 40
NETLIST = os.environ.get("LOGIC_NETLIST", "rtl")
RESULTS = os.environ.get("LOGIC_RESULTS")
RANDOM_COMMANDS = 3000
SEED = 20261222

# Sleep and wake timing, with the rail back when the main header is fully on at ss_cold
ASLEEP_PS = 40000
RAIL_ON_PS = 21100
T_WAKE_PS = 30000
POLL_PS = 500

OUTPUTS = ["READY", "MATCH", "HIT", "ADDR", "KEY", "D1", "D2", "WL", "WE", "SE", "MLP", "MLC", "LE"]
WATCHED = ["KEY", "MATCH", "HIT", "ADDR", "D1", "D2"]
IN_RESET = {"READY": 0, "MATCH": 0, "HIT": 0, "ADDR": 0, "WL": 0, "SE": 0, "WE": 0,
            "MLP": 1, "MLC": 0, "LE": 0, "D1": 0, "D2": 0}
WIDTHS = {"MATCH": BITS, "WL": BITS, "D1": BITS, "D2": BITS, "ADDR": 4}


def key_value(key):
    return int(key, 2)


def pattern_codes(pattern):
    """D1 and D2 of a write: D1 for a stored 0, D2 for a stored 1."""
    d1 = d2 = 0
    for index in range(BITS):
        value = tcam_ref.bit(pattern, index)
        d1 |= (value == "0") << index
        d2 |= (value == "1") << index
    return d1, d2


def pattern_inputs(pattern):
    """DATA and CARE that ask for a pattern."""
    data = care = 0
    for index in range(BITS):
        value = tcam_ref.bit(pattern, index)
        data |= (value == "1") << index
        care |= (value != "x") << index
    return data, care


def level(value):
    """Integer of a sampled value, or None when a bit is unknown."""
    if not value.is_resolvable:
        return None
    return value.to_unsigned() if isinstance(value, LogicArray) else int(value)


def registers(dut):
    """Every flop of the sequencer, as the handle that makes its state unknown.

    In the RTL these are the targets of its nonblocking assignments. A kit flop keeps its
    state inside a primitive that a deposit cannot reach, so there the handle is the cell's
    timing notifier, whose change makes the flop unknown unless its reset is asserted.
    """
    if NETLIST == "rtl":
        text = (ROOT / "rtl" / "tcam_seq.sv").read_text()
        names = sorted(set(re.findall(r"^\s*(\w+)\s*<=", text, re.M)))
        return [dut[name] for name in names]
    found = []
    for cell in dut:
        try:
            found.append(cell["notifier"])
        except (AttributeError, KeyError, TypeError):
            continue
    return found


def show(value, width):
    if value is None:
        return "unknown"
    return f"{value:0{width}b}" if width > 1 else str(value)


class Array:
    """Cells, match lines and sense latches, driven by the sequencer's outputs."""

    def __init__(self, dut):
        self.dut = dut
        self.words = [None] * WORDS
        self.charged = None
        self.latches = None
        dut.MLSO.value = LogicArray("X" * BITS)

    def step(self, out):
        # Write the cells under a raised word line
        word_lines = out["WL"]
        for word in range(WORDS):
            if word_lines is None:
                self.words[word] = None
            elif word_lines >> word & 1:
                self.words[word] = self.stored(out) if out["WE"] == 1 else None

        # Pre-discharge, then test-charge with the key on the search lines
        if out["MLP"] != 0:
            self.charged = None
        elif out["MLC"] == 1:
            self.charged = out["KEY"] if out["SE"] == 1 else "undriven"

        # Decide while the latches are transparent
        if out["LE"] is None:
            self.latches = "X" * BITS
            self.dut.MLSO.value = LogicArray(self.latches)
        elif out["LE"] == 1:
            if out["MLP"] != 0 or self.charged is None:
                self.latches = "0" * BITS
            elif self.charged != out["KEY"] or out["SE"] != 1 or out["KEY"] is None:
                self.latches = "X" * BITS
            else:
                key = f"{out['KEY']:0{BITS}b}"
                decisions = []
                for word in reversed(range(WORDS)):
                    stored = self.words[word]
                    if stored is None:
                        decisions.append("X")
                    else:
                        decisions.append("1" if tcam_ref.matches(stored, key) else "0")
                self.latches = "".join(decisions)
            self.dut.MLSO.value = LogicArray(self.latches)

    def stored(self, out):
        if out["D1"] is None or out["D2"] is None:
            return None
        text = ""
        for index in reversed(range(BITS)):
            code = (out["D1"] >> index & 1, out["D2"] >> index & 1)
            text += {(1, 0): "0", (0, 1): "1", (0, 0): "x", (1, 1): tcam_ref.NEVER}[code]
        return text

    def interrupt(self, word_lines, latching):
        """A reset leaves undefined a word whose line it drops, and latches it closes."""
        for word in range(WORDS):
            if word_lines is None or word_lines >> word & 1:
                self.words[word] = None
        if latching:
            self.latches = "X" * BITS
            self.dut.MLSO.value = LogicArray(self.latches)


class Bench:
    def __init__(self, dut, case):
        self.dut = dut
        self.case = case
        self.random = random.Random(f"{SEED}-{case}")
        self.array = Array(dut)
        self.reference = tcam_ref.Table()
        self.checks = 0
        self.failures = 0
        self.slot = 0
        self.phase = 0
        self.executing = ("idle",)
        self.presented = ("idle",)
        self.result = (0, 0, 0)
        self.pending = None
        self.changes = []
        self.last_rise = None
        self.clock = None
        self.asleep = False
        self.powered = True
        self.flops = None

    # Start the clock and reset with every input unknown
    async def start(self):
        dut = self.dut
        dut.RST_N.value = 1
        for name, width in (("OP", 2), ("DATA", BITS), ("CARE", BITS), ("WORD", 4)):
            getattr(dut, name).value = LogicArray("X" * width)
        self.clock = Clock(dut.CLK, CYCLE_PS, unit="ps")
        self.clock.start(start_high=False)
        cocotb.start_soon(self.watch_clock())
        cocotb.start_soon(self.watch_word_lines())
        for name in WATCHED:
            cocotb.start_soon(self.watch(name))
        await Timer(CYCLE_PS // 5, unit="ps")
        await self.reset("start")

    async def watch_clock(self):
        while True:
            await RisingEdge(self.dut.CLK)
            self.last_rise = get_sim_time("ps")

    async def watch(self, name):
        signal = getattr(self.dut, name)
        while True:
            await signal.value_change
            self.changes.append((get_sim_time("ps"), name))

    async def watch_word_lines(self):
        while True:
            await self.dut.WL.value_change
            if self.asleep and self.powered:
                self.checks += 1
                lines = level(self.dut.WL.value)
                if lines != 0:
                    self.fail(f"WL is {show(lines, BITS)} while RST_N is low")

    def sample(self):
        out = {}
        for name in OUTPUTS:
            out[name] = level(getattr(self.dut, name).value)
        return out

    def fail(self, message):
        self.failures += 1
        if self.failures <= PRINT_LIMIT:
            time = get_sim_time("ps") / 1000
            print(f"bench: {NETLIST} {self.case}: {time:.2f} ns, slot {self.slot} P{self.phase}: {message}",
                  flush=True)
        elif self.failures == PRINT_LIMIT + 1:
            print(f"bench: {NETLIST} {self.case}: further failed checks are counted, not printed", flush=True)

    def expect(self, out, name, want, width=1):
        self.checks += 1
        if out[name] != want:
            self.fail(f"{name} is {show(out[name], width)}, expected {show(want, width)}"
                      f" in a {self.executing[0]} slot")

    def expected(self):
        kind, phase = self.executing[0], self.phase
        search = kind == "search"
        write = kind in ("write", "invalidate")
        want = {
            "READY": int(phase == 3),
            "SE": int(search),
            "WE": int(write),
            "MLP": int(not (search and phase > 0)),
            "MLC": int(search and phase == 1),
            "LE": int(search and phase == 2),
            "WL": (1 << self.executing[1]) if write and phase in (1, 2) else 0,
            "D1": 0,
            "D2": 0,
        }
        if kind == "write":
            want["D1"], want["D2"] = pattern_codes(self.executing[2])
        if kind == "invalidate":
            want["D1"] = want["D2"] = ALL
        want["MATCH"], want["HIT"], want["ADDR"] = self.result
        return want

    # Check one cycle's outputs
    def check(self, out):
        want = self.expected()
        for name in ("READY", "SE", "WE", "MLP", "MLC", "LE", "HIT"):
            self.expect(out, name, want[name])
        for name in ("MATCH", "WL", "D1", "D2"):
            self.expect(out, name, want[name], BITS)
        self.expect(out, "ADDR", want["ADDR"], 4)

        # Order of the phase lines
        self.checks += 3
        if out["MLC"] == 1 and out["MLP"] != 0:
            self.fail("MLC is high while MLP is not low")
        if out["LE"] == 1 and (out["MLC"] != 0 or out["MLP"] != 0):
            self.fail("LE is high while MLC or MLP is not low")
        lines = out["WL"]
        if lines is not None and lines & (lines - 1):
            self.fail(f"more than one word line is high ({lines:016b})")

        # Key on the search lines
        if self.executing[0] == "search":
            self.expect(out, "KEY", key_value(self.executing[1]), BITS)

        # Outputs that may change only at the edge that ends a slot
        for time, name in self.changes:
            self.checks += 1
            if not (self.phase == 0 and time == self.last_rise):
                self.fail(f"{name} changed at {time / 1000:.2f} ns, not at the edge that ends a slot")
        self.changes.clear()

    def inputs(self, command):
        """OP, DATA, CARE and WORD of a command, with the inputs it does not use random."""
        pick = self.random.getrandbits
        data, care, word = pick(BITS), pick(BITS), pick(4)
        if command[0] == "search":
            data, care = key_value(command[1]), ALL
        elif command[0] in ("write", "invalidate"):
            word = command[1]
            if command[0] == "write":
                data, care = pattern_inputs(command[2])
        return OPS[command[0]], data, care, word

    def drive(self, values):
        for name, value in zip(("OP", "DATA", "CARE", "WORD"), values):
            getattr(self.dut, name).value = value

    def junk(self):
        """Random inputs, or unknown ones, that must not be registered."""
        if self.random.random() < 0.5:
            for name, width in (("OP", 2), ("DATA", BITS), ("CARE", BITS), ("WORD", 4)):
                getattr(self.dut, name).value = LogicArray("X" * width)
        else:
            self.drive((self.random.getrandbits(2), *self.inputs(("idle",))[1:]))

    # Sample, check and drive at the falling edge, then wait for the next one
    async def tick(self, stop_after_rise=False):
        out = self.sample()
        self.check(out)
        self.array.step(out)
        if self.phase == 3:
            self.drive(self.inputs(self.presented))
        else:
            self.junk()
        if stop_after_rise:
            await RisingEdge(self.dut.CLK)
            return
        await FallingEdge(self.dut.CLK)
        self.advance()

    def advance(self):
        self.phase += 1
        if self.phase < 4:
            return
        self.phase = 0
        self.slot += 1
        if self.executing[0] == "search":
            self.result = self.pending
        self.executing, self.presented = self.presented, ("idle",)
        command = self.executing
        if command[0] == "search":
            vector, hit, address = self.reference.search(command[1])
            match = sum(value << word for word, value in enumerate(vector))
            self.pending = (match, hit, address)
        elif command[0] == "write":
            self.reference.write(command[1], command[2])
        elif command[0] == "invalidate":
            self.reference.invalidate(command[1])

    # Present a command in the slot that is starting; it runs in the next one
    async def command(self, command):
        self.presented = command
        for _ in range(4):
            await self.tick()

    async def run(self, commands):
        for command in commands:
            await self.command(command)

    async def search(self, key):
        await self.command(("search", key))

    async def write(self, word, pattern):
        await self.command(("write", word, tcam_ref.parse_pattern(pattern)))

    async def invalidate(self, word):
        await self.command(("invalidate", word))

    # Write or invalidate all sixteen words, as after power-up
    async def load(self, patterns):
        for word, pattern in enumerate(patterns):
            if pattern is None:
                await self.invalidate(word)
            else:
                await self.write(word, pattern)

    async def finish_slots(self, count=2):
        for _ in range(count):
            await self.command(("idle",))

    # Reset at once, hold it two cycles and release it at a falling edge
    async def reset(self, label):
        dut = self.dut
        word_lines = level(dut.WL.value)
        latching = level(dut.LE.value) != 0
        dut.RST_N.value = 0
        self.array.interrupt(word_lines, latching)
        await Timer(100, unit="ps")
        self.check_reset(label)
        await FallingEdge(dut.CLK)
        await FallingEdge(dut.CLK)
        dut.RST_N.value = 1
        self.released()

    def check_reset(self, label):
        out = self.sample()
        for name, wanted in IN_RESET.items():
            self.checks += 1
            if out[name] != wanted:
                width = WIDTHS.get(name, 1)
                self.fail(f"{name} is {show(out[name], width)} in reset ({label}), expected {show(wanted, width)}")

    def released(self):
        self.slot, self.phase = 0, 0
        self.executing = self.presented = ("idle",)
        self.result = (0, 0, 0)
        self.changes.clear()

    async def hold_reset(self, until, label):
        """Check the reset levels every POLL_PS until an absolute time."""
        while get_sim_time("ps") + POLL_PS <= until:
            await Timer(POLL_PS, unit="ps")
            self.check_reset(label)
        if get_sim_time("ps") < until:
            await Timer(until - get_sim_time("ps"), unit="ps")

    # Switch the logic's rail off or back on under a low RST_N
    # An unpowered gate reads no level, so the logic's RST_N is made unknown while the rail is
    # off and returns to 0 with it. Icarus clears a flop only at a falling edge of its reset,
    # so that return stands for the reset level that holds the flops as the rail comes up.
    async def switch_rail(self, on):
        dut = self.dut
        self.powered = on
        if on:
            dut.RST_N.value = 0
            return
        dut.RST_N.value = Logic("X")
        await Timer(1, unit="ps")
        if self.flops is None:
            self.flops = registers(dut)
            self.checks += 1
            if not self.flops:
                self.fail("no flop was found to switch off")
            kind = "registers" if NETLIST == "rtl" else "flop cells"
            print(f"bench: {NETLIST} {self.case}: the rail goes off under {len(self.flops)} {kind}", flush=True)
        for handle in self.flops:
            if NETLIST == "rtl":
                handle.value = LogicArray("X" * len(handle))
            else:
                handle.value = 0 if handle.value == 1 else 1

    def check_lost(self):
        """The flops' outputs must be unknown once the rail is off, or the model did not act."""
        out = self.sample()
        for name in ("READY", "SE", "WE", "MLP", "MLC", "LE", "KEY", "MATCH"):
            self.checks += 1
            if out[name] is not None:
                self.fail(f"{name} is {show(out[name], WIDTHS.get(name, 1))} with the rail off, expected unknown")

    # Sleep and wake as the host must, with the clock stopped and RST_N low throughout
    # The array stays on VDD behind its edge gates, so its model is not stepped and keeps its table.
    async def sleep_and_wake(self):
        dut = self.dut

        # Check P0 of the slot after the idle one, then stop the clock low
        out = self.sample()
        self.check(out)
        self.array.step(out)
        self.clock.stop()
        for name, width in (("OP", 2), ("DATA", BITS), ("CARE", BITS), ("WORD", 4)):
            getattr(dut, name).value = LogicArray("X" * width)
        await Timer(CYCLE_PS // 5, unit="ps")

        # Lower RST_N, then raise SLEEP
        dut.RST_N.value = 0
        self.asleep = True
        await Timer(100, unit="ps")
        self.check_reset("before SLEEP rises")
        await self.hold_reset(get_sim_time("ps") + 2 * CYCLE_PS, "before SLEEP rises")
        await self.switch_rail(False)
        await Timer(100, unit="ps")
        self.check_lost()
        await Timer(ASLEEP_PS, unit="ps")

        # Lower SLEEP, let the rail return and hold RST_N low for t_wake
        woken = get_sim_time("ps")
        await Timer(RAIL_ON_PS, unit="ps")
        await self.switch_rail(True)
        await Timer(100, unit="ps")
        self.check_reset("with the rail back")
        await self.hold_reset(woken + T_WAKE_PS, "with the rail back")

        # Raise RST_N and start the clock
        dut.RST_N.value = 1
        self.asleep = False
        self.clock.start(start_high=False)
        self.released()

    def record(self):
        print(f"bench: {NETLIST} {self.case}: {self.checks} checks, {self.failures} failed", flush=True)
        if RESULTS:
            path = Path(RESULTS)
            results = json.loads(path.read_text()) if path.exists() else {}
            results[self.case] = {"checks": self.checks, "failures": self.failures}
            path.write_text(json.dumps(results, indent=1) + "\n")
        assert self.failures == 0, f"{self.failures} of {self.checks} checks failed"


async def begin(dut, case):
    bench = Bench(dut, case)
    print(f"bench: {NETLIST} {case}", flush=True)
    await bench.start()
    return bench


def random_pattern(rng, x_share=0.3):
    return "".join("x" if rng.random() < x_share else rng.choice("01") for _ in range(BITS))


def fill(pattern, rng):
    """A key that the pattern matches."""
    return "".join(rng.choice("01") if value == "x" else value for value in pattern)


def flip(key, index):
    position = BITS - 1 - index
    return key[:position] + ("1" if key[position] == "0" else "0") + key[position + 1:]


@cocotb.test()
async def whole_macro(dut):
    """The whole-macro search case, its presets written first."""
    bench = await begin(dut, "whole_macro")
    case = Case(ROOT / "tests" / "cases" / "search.txt")
    await bench.load([None if word == tcam_ref.INVALID else word for word in case.table.words])
    await bench.run(case.commands)
    await bench.finish_slots()
    bench.record()


@cocotb.test()
async def priority(dut):
    """Every position wins over the matches above it, walked up and down."""
    bench = await begin(dut, "priority")
    rng = bench.random
    key = "".join(rng.choice("01") for _ in range(BITS))
    patterns = []
    for _ in range(WORDS):
        pattern = random_pattern(rng)
        patterns.append("".join("x" if value == "x" else wanted for value, wanted in zip(pattern, key)))

    # Walk up: invalidate from word 0, so each word in turn is the lowest of several matches
    await bench.load(patterns)
    for word in range(WORDS):
        await bench.search(key)
        await bench.invalidate(word)
    await bench.search(key)

    # Walk down: write from word 15, so each new word takes over from the one above
    for word in reversed(range(WORDS)):
        await bench.write(word, patterns[word])
        await bench.search(key)
    await bench.finish_slots()
    bench.record()


@cocotb.test()
async def none_and_all(dut):
    """A key that every word matches, then one that no word matches."""
    bench = await begin(dut, "none_and_all")
    rng = bench.random
    key = "".join(rng.choice("01") for _ in range(BITS))
    patterns = []
    for word in range(WORDS):
        pattern = list(random_pattern(rng, 0.5))
        position = BITS - 1 - word
        pattern = ["x" if value == "x" else wanted for value, wanted in zip(pattern, key)]
        pattern[position] = key[position]
        patterns.append("".join(pattern))
    await bench.load(patterns)
    await bench.search(key)
    await bench.search("".join("1" if value == "0" else "0" for value in key))
    await bench.search(key)
    await bench.finish_slots()
    bench.record()


@cocotb.test()
async def one_bit_misses(dut):
    """Every word but one misses by exactly one bit, in each bit position in turn."""
    bench = await begin(dut, "one_bit_misses")
    rng = bench.random
    key = "".join(rng.choice("01") for _ in range(BITS))
    patterns = [key[:BITS - 1 - word] + "x" + key[BITS - word:] for word in range(WORDS)]
    await bench.load(patterns)
    for index in range(BITS):
        await bench.search(flip(key, index))
    await bench.search(key)
    await bench.finish_slots()
    bench.record()


@cocotb.test()
async def invalidate_and_rewrite(dut):
    """Each word is the only match, is invalidated, searched and written back."""
    bench = await begin(dut, "invalidate_and_rewrite")
    rng = bench.random
    patterns = [random_pattern(rng, 0.2) for _ in range(WORDS)]
    await bench.load(patterns)
    for word in range(WORDS):
        key = fill(patterns[word], rng)
        await bench.search(key)
        await bench.invalidate(word)
        await bench.search(key)
        await bench.write(word, patterns[word])
        await bench.search(key)
    await bench.finish_slots()
    bench.record()


@cocotb.test()
async def back_to_back(dut):
    """A search followed at once by a write or an invalidate of the word it matched."""
    bench = await begin(dut, "back_to_back")
    rng = bench.random
    key = "".join(rng.choice("01") for _ in range(BITS))
    miss = flip(key, 0)
    for word in range(WORDS):
        lower = [flip(key, rng.randrange(1, BITS)) for _ in range(word)]
        above = "x" * BITS
        await bench.load(lower + [key] + [above] * (WORDS - 1 - word))

        # Search, then overwrite the match with a word that misses
        await bench.search(key)
        await bench.write(word, miss)
        await bench.command(("idle",))
        await bench.search(key)

        # Search, then write a match into a word that missed
        await bench.write(word, key)
        await bench.search(miss)
        await bench.write(word, miss)
        await bench.search(miss)

        # Search, then invalidate the match
        await bench.write(word, key)
        await bench.search(key)
        await bench.invalidate(word)
        await bench.write((word + 1) % WORDS, miss)
        await bench.search(key)
    await bench.finish_slots()
    bench.record()


@cocotb.test()
async def reset_in_write(dut):
    """A reset in P0, P1 or P2 of a write, or in a search, then the host's rewrite."""
    bench = await begin(dut, "reset_in_write")
    rng = bench.random
    patterns = [random_pattern(rng, 0.2) for _ in range(WORDS)]
    await bench.load(patterns)
    for phase, word in ((1, 3), (2, 12), (0, 7), (1, 0), (2, 15)):
        key = fill(patterns[word], rng)
        await bench.search(key)
        new = random_pattern(rng, 0.2)
        await bench.write(word, new)

        # Stop inside the write slot, a fifth of a cycle after the edge or in the middle of P0
        if phase:
            for _ in range(phase - 1):
                await bench.tick()
            await bench.tick(stop_after_rise=True)
            await Timer(CYCLE_PS // 5, unit="ps")
            bench.checks += 1
            if level(dut.WL.value) != 1 << word:
                bench.fail(f"WL is {dut.WL.value} before the reset, expected word {word} alone")
        else:
            await Timer(CYCLE_PS // 5, unit="ps")
        await bench.reset(f"P{phase} of a write")

        # Rewrite the word and search it
        await bench.write(word, new)
        await bench.search(fill(new, rng))
        await bench.search(key)
    await bench.search(fill(patterns[5], rng))
    await bench.tick()
    await bench.tick(stop_after_rise=True)
    await Timer(CYCLE_PS // 5, unit="ps")
    await bench.reset("P2 of a search")
    await bench.search(fill(patterns[5], rng))
    await bench.finish_slots()
    bench.record()


@cocotb.test()
async def random_sequence(dut):
    """A long sequence of random commands from a fixed seed."""
    bench = await begin(dut, "random_sequence")
    rng = bench.random
    patterns = [random_pattern(rng) for _ in range(WORDS)]
    await bench.load(patterns)
    for _ in range(RANDOM_COMMANDS):
        choice = rng.random()
        if choice < 0.45:
            word = rng.randrange(WORDS)
            stored = bench.reference.words[word]
            if stored == tcam_ref.INVALID or rng.random() < 0.2:
                key = "".join(rng.choice("01") for _ in range(BITS))
            else:
                key = fill(stored, rng)
                if rng.random() < 0.3:
                    key = flip(key, rng.randrange(BITS))
            await bench.search(key)
        elif choice < 0.75:
            await bench.write(rng.randrange(WORDS), random_pattern(rng))
        elif choice < 0.85:
            await bench.invalidate(rng.randrange(WORDS))
        else:
            await bench.command(("idle",))
    await bench.finish_slots()
    bench.record()


# Keep this case last. After its deposits into the RTL's registers, Icarus ordered the events
# of D1 and D2 differently in a later case, which changed its count of checks but no result.
@cocotb.test()
async def sleep_and_wake(dut):
    """Writes and a search, a sleep with the logic's rail off, and searches of the kept table."""
    bench = await begin(dut, "sleep_and_wake")
    rng = bench.random
    patterns = [random_pattern(rng, 0.2) for _ in range(WORDS)]
    keys = [fill(pattern, rng) for pattern in patterns]
    await bench.load([None if word in (4, 11) else pattern for word, pattern in enumerate(patterns)])
    await bench.search(keys[9])

    # Sleep after an idle slot
    await bench.command(("idle",))
    await bench.command(("idle",))
    await bench.sleep_and_wake()

    # Search the kept table first, with no rewrite
    for key in keys:
        await bench.search(key)
    await bench.search("".join(rng.choice("01") for _ in range(BITS)))
    await bench.finish_slots()
    bench.record()
