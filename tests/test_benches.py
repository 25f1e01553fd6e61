"""The whole-macro benches against their generated includes and the macro's netlists.

Each of benches/search.sp, energy.sp and standby.sp is a hand-written frame that includes
build/benches/KIND_case.spice, written by scripts/deck.py from tests/cases/KIND.txt, and the
shared checks of benches/macro_checks.spice. These tests check that the frame and its include
agree: that the run lasts as long as the case, that every expected entry of the include is of
the length that the checks read and is read, and that every node which the frame, the checks or
the include name exists in the netlists that the run takes.
"""
import os
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import deck  # noqa: E402
from netlist_nodes import logical_lines  # noqa: E402

BENCHES = ["search", "energy", "standby"]


def read(path):
    if not path.exists():
        pytest.fail(f"{path} is missing; run make all first")
    return path.read_text()


def frame(name):
    return read(ROOT / "benches" / f"{name}.sp")


def include(name):
    return read(ROOT / "build" / "benches" / f"{name}_case.spice")


def case(name):
    return deck.Case(ROOT / "tests" / "cases" / f"{name}.txt")


def composed(text):
    """Vectors that a control block composes or lets, with their values."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["compose"] and words[2:3] == ["values"]:
            found[words[1]] = [float(word) for word in words[3:]]
        if words[:1] == ["let"] and len(words) == 4:
            found[words[1]] = [float(words[3])]
    return found


# ---------------------------------------------------------------- the frame and its include

@pytest.mark.parametrize("name", BENCHES)
def test_frame_takes_its_own_include_and_the_checks(name):
    lines = [line.strip() for line in frame(name).splitlines()]
    assert f".include ../build/benches/{name}_case.spice" in lines
    assert ".include macro_checks.spice" in lines
    # the checks read the run, so they come after the control block that runs it
    assert lines.index("run") < lines.index(".include macro_checks.spice")
    assert lines.index("print errors") > lines.index(".include macro_checks.spice")


@pytest.mark.parametrize("name", BENCHES)
def test_run_lasts_as_long_as_the_case(name):
    stop = re.search(r"(?m)^\.tran \S+ (\S+)n ", frame(name))
    assert stop, "no .tran line with a stop time in ns"
    assert float(stop.group(1)) == deck.end_time(case(name))


@pytest.mark.parametrize("name", BENCHES)
def test_clock_starts_as_the_first_cycle_of_slot_0_ends(name):
    # 80 ps edges, centred on the end of the cycle
    first = max(deck.slot_start(0, case(name).kind), 0.0) + deck.CYCLE_NS
    assert f"vclk s_clk 0 pulse(0 {{vdd}} {first - 0.04:g}n 80p 80p 1.17n 2.5n)" in frame(name)


def test_standby_wakes_and_leaves_reset_as_the_case_starts():
    text = frame("standby")
    assert f"vsleep SLEEP 0 pwl(0 {{vdd}} {deck.SLEEP_NS:g}n {{vdd}} {deck.SLEEP_NS + 0.1:g}n 0)" in text
    release = deck.slot_start(0, "standby")
    assert f"vrst RST_N 0 pwl(0 0 {release - 0.1:g}n 0 {release:g}n {{vdd}})" in text


@pytest.mark.parametrize("name", BENCHES)
def test_include_is_current(name, monkeypatch):
    # make writes it from the project's root, and the include names its case from there
    monkeypatch.chdir(ROOT)
    made = deck.include(deck.Case(Path("tests") / "cases" / f"{name}.txt"))
    assert include(name) == made, "build/benches is stale; run make all"


@pytest.mark.parametrize("name", BENCHES)
def test_every_expected_entry_is_read(name):
    found = composed(include(name))
    searches = len(found["search_at"])
    wants = sorted(key for key in found if key.startswith("want_"))
    stored = sorted(key for key in found if key.startswith("stored_") and key != "stored_at")
    expected = {"search_at", "stored_at"} | ({"counted_at"} if name == "energy" else set())
    assert set(found) == expected | set(wants) | set(stored)
    # one entry of 21 outputs a search, and 32 stored levels a word: as many as the checks read
    assert wants == sorted(f"want_{number}" for number in range(searches))
    assert all(len(found[key]) == 21 for key in wants)
    assert stored == sorted(f"stored_{word}" for word in range(16))
    assert all(len(found[key]) == 32 for key in stored)
    assert all(level in (0, 1) for key in wants + stored for level in found[key])
    checks = read(ROOT / "benches" / "macro_checks.spice")
    for reader in ("search_at", "want_{$&k}", "stored_{$w}", "stored_at"):
        assert reader in checks
    assert "foreach slot_start $&search_at" in checks
    if name == "energy":
        assert "foreach slot_start $&counted_at" in frame(name)
    # the checks' word and bit loops run over all sixteen
    assert "let words = vector(16)" in frame(name) and "let bits = vector(16)" in frame(name)


def test_counted_searches_are_the_energy_bench_s():
    found = composed(include("energy"))
    # four searches back to back; the first starts from idle and is left out
    assert found["counted_at"] == found["search_at"][1:]


@pytest.mark.parametrize("name, figure", [("energy", "print per_search per_search_p0 per_search_p1 per_search_p23 window"),
                                          ("standby", "print idd_vdd idd_vddl idd t_wake wake_peak")])
def test_figures_follow_the_checks(name, figure):
    lines = [line.strip() for line in frame(name).splitlines()]
    at = lines.index(figure)
    assert lines[at - 1] == "if errors eq 0"
    assert lines.index(".include macro_checks.spice") < lines.index("print errors") < at


def test_standby_checks_the_clamp_and_the_wake():
    lines = [line.strip() for line in frame("standby").splitlines()]
    assert "meas tran top_wl_{$w} max v(xdut.xarray.wl_{$w}) from=1n to=70n" in lines
    assert "foreach line we se mlc le" in lines
    assert "let errors = errors - (top_{$line} le 0.1*vdd_level)" in lines
    assert "let errors = errors - (bottom_mlp ge 0.9*vdd_level)" in lines
    assert f"let errors = errors - (t_wake le {deck.WAKE_NS:g})" in lines


# ---------------------------------------------------------------- every node in the netlists

def subcircuits(paths):
    """Nets and instances of each subcircuit of the files: {name: (nets, {instance: cell})}."""
    found = {}
    for path in paths:
        current = None
        for line in logical_lines(read(path).lower()):
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0] == ".subckt":
                current = found[words[1]] = ({word for word in words[2:] if "=" not in word}, {})
            elif words[0] == ".ends":
                current = None
            elif current is not None and not words[0].startswith("."):
                element(words, current)
    return found


def element(words, scope):
    """Add an element line's nets, and its cell if it is an instance, to a scope."""
    nets, instances = scope
    terms = [word for word in words[1:] if "=" not in word and not word.startswith("[") and not word.endswith("]")]
    if words[0].startswith("x"):
        instances[words[0]] = terms[-1]
        terms = terms[:-1]
    nets.update(terms)


def top_scope(name):
    """Nets and instances of a bench's top level, its frame and its include."""
    scope = (set(), {})
    for text in (frame(name), include(name)):
        in_control = False
        for line in logical_lines(text.lower()):
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0] in (".control", ".endc"):
                in_control = words[0] == ".control"
            elif not in_control and not words[0].startswith("."):
                element(words, scope)
    return scope


def netlists(name):
    """The netlists of a run: hand-written, schematic and, for the drawn cells, extracted."""
    paths = [ROOT / "spice" / "tcam16x16.spice", ROOT / "build" / "extracted" / "tcam_array.spice",
             ROOT / "build" / "netlists" / "tcam_word_schematic.spice",
             ROOT / "build" / "extracted" / "tcam_word.spice", ROOT / "build" / "extracted" / "tcam_replica.spice"]
    paths += [ROOT / "build" / "netlists" / f"{cell}.spice"
              for cell in ("tcam_cell", "tcam_mlctrl", "tcam_mlsa", "tcam_sldrv", "tcam_wrdrv", "tcam_sleep")]
    if name == "standby":
        kit = os.environ.get("PDK_ROOT")
        if not kit:
            pytest.fail("PDK_ROOT is not set, so the kit's cells of the gate netlist can't be read")
        paths += [ROOT / "build" / "netlists" / "tcam_seq.spice",
                  Path(kit) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"]
    else:
        paths.append(ROOT / "spice" / "tcam_seq_cosim.spice")
    return subcircuits(paths)


def resolves(path, top, cells):
    """Whether a hierarchical net name a.b.net names a net of the netlists."""
    *instances, net = path.split(".")
    nets, children = top
    for instance in instances:
        if instance not in children or children[instance] not in cells:
            return False
        nets, children = cells[children[instance]]
    return net in nets


def loop_values(text):
    """Values of each vector that a frame makes with vector(N)."""
    return {name: [str(value) for value in range(int(count))]
            for name, count in re.findall(r"(?m)^\s*let (\w+) = vector\((\d+)\)", text)}


def blocks(lines):
    """Control lines as a tree of (foreach, var, values, body), (if, test, -, body), (while, test, -, body),
    (set, var, value, -) and (line, text, -, -)."""
    tree, stack = [], []
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == "end":
            stack.pop()
            continue
        if words[0] in ("foreach", "if", "while"):
            head = words[1] if words[0] == "foreach" else " ".join(words[1:])
            item = (words[0], head, words[2:], [])
        elif words[0] == "set" and len(words) == 4 and words[2] == "=":
            item = ("set", words[1], words[3].strip('"'), None)
        else:
            item = ("line", line.strip(), None, None)
        (stack[-1][3] if stack else tree).append(item)
        if item[3] is not None:
            stack.append(item)
    return tree


def probed(text, vectors):
    """Nets that control lines save, read or set, with their foreach loops run.

    An if of the form `if $var eq N` is decided; any other if, and a while, runs its body once,
    as the nets that it names are named whichever way it goes.
    """
    found = set()

    def run(tree, env):
        for kind, head, rest, body in tree:
            if kind == "foreach":
                # a loop over a vector of the expected table names no net by its value
                values = vectors.get(rest[0][2:], ["?"]) if rest and rest[0].startswith("$&") else rest
                for value in values:
                    run(body, env | {head: value})
            elif kind == "if":
                test = re.fullmatch(r"\$(\w+) eq (\S+)", head)
                if not test or env.get(test.group(1)) == test.group(2):
                    run(body, env)
            elif kind == "while":
                run(body, env)
            elif kind == "set":
                env[head] = rest
            else:
                words = head.split()
                names = words[1:] if words[0] == "save" else re.findall(r"\bv\(([^)]+)\)", head)
                for name in names:
                    for var, value in env.items():
                        name = name.replace(f"{{${var}}}", value)
                    found.add(name)

    run(blocks(text.splitlines()), {})
    return found


@pytest.mark.parametrize("name", BENCHES)
def test_every_node_exists(name):
    text = frame(name)
    body = "\n".join([text, read(ROOT / "benches" / "macro_checks.spice"), include(name)])
    if name == "standby":
        body += "\n" + read(ROOT / "build" / "benches" / "standby_state.spice")
    nodes = probed(body, loop_values(text))
    nodes = {node.lower() for node in nodes if "#branch" not in node}
    assert not [node for node in nodes if "{" in node or "$" in node], "a loop variable was not expanded"
    top, cells = top_scope(name), netlists(name)
    missing = sorted(node for node in nodes if not resolves(node, top, cells))
    print(f"{name}: {len(nodes)} nodes checked")
    assert not missing, f"{len(missing)} nodes not in the netlists, first {missing[:5]}"
    # the saved supply branches are the bench's own sources
    for source in re.findall(r"\b(\w+)#branch", text):
        assert source.lower() in {line.split()[0].lower() for line in text.splitlines() if line[:1].lower() == "v"}
    # the checks read every word's line and every stored node
    assert len([node for node in nodes if re.fullmatch(r"xdut\.xarray\.xw\d+_x\d+_d[12]", node)]) == 512
    assert len([node for node in nodes if re.fullmatch(r"xdut\.xarray\.xw\d+_ml", node)]) == 16


def test_node_check_known_answers():
    cells = {"word": ({"ml", "vdd"}, {"x3": "cell"}), "cell": ({"d1", "d2"}, {})}
    top = ({"vdd"}, {"xw1": "word"})
    assert resolves("xw1.x3.d1", top, cells)
    assert not resolves("xw1.x3.d3", top, cells)
    assert not resolves("xw2.ml", top, cells)
    text = """foreach w $&words
  save a{$w}.ml
  set join = "."
  if $w eq 0
    set join = "_"
  end
  foreach b 2
    meas tran x find v(b{$w}.x{$b}{$join}d1) at=1n
  end
end
"""
    assert probed(text, {"words": ["0", "1"]}) == {"a0.ml", "a1.ml", "b0.x2_d1", "b1.x2.d1"}
