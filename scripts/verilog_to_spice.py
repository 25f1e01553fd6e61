#!/usr/bin/env python3
"""Gate netlist to SPICE subcircuit."""

import argparse
import os
import re
import sys

SUPPLIES = ("VDD", "VSS")
DEFAULT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

IDENTIFIER = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
DECLARATION = re.compile(r"^(input|output|inout|wire)\s*(?:\[\s*(\d+)\s*:\s*(\d+)\s*\])?\s*(.+)$", re.S)
MODULE = re.compile(r"^module\s+(" + IDENTIFIER + r")\s*\((.*)\)$", re.S)
INSTANCE = re.compile(r"^(" + IDENTIFIER + r")\s+(" + IDENTIFIER + r")\s*\((.*)\)$", re.S)
PIN = re.compile(r"^\.(" + IDENTIFIER + r")\s*\(([^()]*)\)$", re.S)
BIT = re.compile(r"^(" + IDENTIFIER + r")\s*(?:\[\s*(\d+)\s*(?::\s*(\d+)\s*)?\])?$", re.S)
CONSTANT = re.compile(r"^\d*'[sS]?[bBhHdDoO][0-9a-fA-FxXzZ_]+$")


class NetlistError(Exception):
    pass


def report(message):
    print(f"verilog_to_spice: {message}", flush=True)


def clean_name(name):
    """Strip the escape of an escaped identifier."""
    return name[1:] if name.startswith("\\") else name


def spice_name(name):
    """Turn a net or bit name into a SPICE node name (valid[5] becomes valid_5)."""
    text = re.sub(r"[^A-Za-z0-9_]+", "_", clean_name(name)).strip("_")
    if not text:
        raise NetlistError(f"net name {name!r} leaves nothing after sanitising")

    # Keep nodes off the numbers, since 0 is ground
    if text[0].isdigit():
        text = "n" + text
    return text


def read_cells(path):
    """Read the pin order of every .subckt in a SPICE library."""
    cells = {}
    logical = []
    with open(path) as handle:
        for raw in handle:
            line = raw.rstrip("\n")
            if line.startswith("+") and logical:
                logical[-1] += " " + line[1:]
            else:
                logical.append(line)

    for line in logical:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins = [field for field in fields[2:] if "=" not in field]
            cells[fields[1]] = pins

    if not cells:
        raise NetlistError(f"no .subckt found in {path}")
    return cells


def statements(text, path):
    """Split Verilog text into statements, with the line each one starts on."""
    text = re.sub(r"/\*.*?\*/", lambda match: "\n" * match.group(0).count("\n"), text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)

    # Cut on ';' outside escaped identifiers, which can hold one
    chunks = []
    current = []
    line_number = 1
    start = 1
    position = 0
    while position < len(text):
        char = text[position]
        if char == "\\":
            end = position
            while end < len(text) and not text[end].isspace():
                end += 1
            current.append(text[position:end])
            position = end
            continue
        if char == ";":
            chunks.append((start, "".join(current)))
            current = []
            start = line_number
        else:
            current.append(char)
            if char == "\n":
                line_number += 1
        position += 1
    chunks.append((start, "".join(current)))

    # Split off endmodule, which takes no ';'
    result = []
    for start, chunk in chunks:
        pieces = re.split(r"\bendmodule\b", chunk)
        for index, piece in enumerate(pieces):
            stripped = piece.strip()
            line = start + piece[: len(piece) - len(piece.lstrip())].count("\n")
            if stripped:
                result.append((line, stripped))
            if index < len(pieces) - 1:
                result.append((line + piece.strip("\n").count("\n"), "endmodule"))
            start += piece.count("\n")

    if result and result[-1][1] != "endmodule" and chunks[-1][1].strip():
        raise NetlistError(f"{path}:{result[-1][0]}: statement not closed: {result[-1][1][:60]!r}")
    return result


def split_top(text):
    """Split on commas that are outside braces and parentheses."""
    parts = []
    depth = 0
    current = []
    for char in text:
        if char in "({":
            depth += 1
        elif char in ")}":
            depth -= 1
        if char == "," and depth == 0:
            parts.append("".join(current).strip())
            current = []
        else:
            current.append(char)
    if "".join(current).strip():
        parts.append("".join(current).strip())
    return parts


class Module:
    def __init__(self, name, ports):
        self.name = name
        self.ports = ports
        self.ranges = {}
        self.directions = {}
        self.instances = []
        self.aliases = []

    def bits(self, expression, where):
        """Expand a Verilog net expression into a list of bit names, MSB first."""
        expression = expression.strip()
        if expression.startswith("{") and expression.endswith("}"):
            result = []
            for part in split_top(expression[1:-1]):
                result.extend(self.bits(part, where))
            return result
        if CONSTANT.match(expression):
            raise NetlistError(f"{where}: constant {expression} must come from a tie cell")

        match = BIT.match(expression)
        if not match:
            raise NetlistError(f"{where}: cannot parse net {expression!r}")
        name, high, low = clean_name(match.group(1)), match.group(2), match.group(3)
        if name not in self.ranges:
            raise NetlistError(f"{where}: net {name} is not declared")
        declared = self.ranges[name]

        if high is None:
            if declared is None:
                return [name]
            first, last = declared
        else:
            first = int(high)
            last = int(low) if low is not None else first
            if declared is None:
                raise NetlistError(f"{where}: bit select on scalar net {name}")
        step = -1 if first > last else 1
        result = [f"{name}[{index}]" for index in range(first, last + step, step)]
        for bit in result:
            if bit in self.ranges:
                raise NetlistError(f"{where}: escaped net {bit} clashes with a bit of bus {name}")
        return result


def parse_verilog(path, top):
    """Read a flat structural Verilog netlist as Yosys writes it."""
    with open(path) as handle:
        text = handle.read()

    modules = {}
    module = None
    for line, statement in statements(text, path):
        where = f"{path}:{line}"
        if not statement:
            continue
        if statement == "endmodule":
            if module is None:
                raise NetlistError(f"{where}: endmodule outside a module")
            modules[module.name] = module
            module = None
            continue

        match = MODULE.match(statement)
        if match:
            if module is not None:
                raise NetlistError(f"{where}: module inside module {module.name}")
            ports = [clean_name(port.strip()) for port in split_top(match.group(2))]
            module = Module(clean_name(match.group(1)), ports)
            continue

        if module is None:
            raise NetlistError(f"{where}: unparsed line outside a module: {statement[:60]!r}")

        match = DECLARATION.match(statement)
        if match:
            kind, high, low, names = match.groups()
            declared = (int(high), int(low)) if high is not None else None
            for name in split_top(names):
                if not re.fullmatch(IDENTIFIER, name):
                    raise NetlistError(f"{where}: unparsed declaration: {statement[:60]!r}")
                name = clean_name(name)
                if name in module.ranges and module.ranges[name] != declared:
                    raise NetlistError(f"{where}: net {name} declared with two widths")
                module.ranges[name] = declared
                if kind != "wire":
                    module.directions[name] = kind
            continue

        if statement.startswith("assign "):
            left, equals, right = statement[len("assign "):].partition("=")
            if not equals:
                raise NetlistError(f"{where}: unparsed assign: {statement[:60]!r}")
            module.aliases.append((where, left, right))
            continue

        match = INSTANCE.match(statement)
        if match:
            cell, name, body = match.groups()
            pins = {}
            for connection in split_top(body):
                pin_match = PIN.match(connection)
                if not pin_match:
                    raise NetlistError(f"{where}: unparsed pin connection {connection!r} on {clean_name(name)}")
                pin = clean_name(pin_match.group(1))
                if pin in pins:
                    raise NetlistError(f"{where}: pin {pin} of {clean_name(name)} connected twice")
                pins[pin] = pin_match.group(2).strip()
            module.instances.append((where, clean_name(cell), clean_name(name), pins))
            continue

        raise NetlistError(f"{where}: unparsed line: {statement[:60]!r}")

    if module is not None:
        raise NetlistError(f"{path}: module {module.name} has no endmodule")
    if top is None:
        if len(modules) != 1:
            raise NetlistError(f"{path}: {len(modules)} modules found, name the top one with --top")
        top = next(iter(modules))
    if top not in modules:
        raise NetlistError(f"{path}: module {top} not found")
    return modules[top]


def resolve_nets(module):
    """Merge the nets that assign statements connect and name each group."""
    parent = {}

    def find(bit):
        parent.setdefault(bit, bit)
        while parent[bit] != bit:
            parent[bit] = parent[parent[bit]]
            bit = parent[bit]
        return bit

    for where, left, right in module.aliases:
        left_bits = module.bits(left, where)
        right_bits = module.bits(right, where)
        if len(left_bits) != len(right_bits):
            raise NetlistError(f"{where}: assign of {len(right_bits)} bits to {len(left_bits)} bits")
        for left_bit, right_bit in zip(left_bits, right_bits):
            parent[find(left_bit)] = find(right_bit)

    # Name a merged group after its port, and refuse two ports in one group
    port_bits = set()
    for port in module.ports:
        port_bits.update(module.bits(port, f"port {port}"))
    groups = {}
    for bit in list(parent):
        groups.setdefault(find(bit), []).append(bit)
    names = {}
    for members in groups.values():
        ports = sorted(bit for bit in members if bit in port_bits)
        if len(ports) > 1:
            raise NetlistError(f"ports {', '.join(ports)} are shorted by assign statements; buffer them in synthesis")
        name = ports[0] if ports else sorted(members)[0]
        for bit in members:
            names[bit] = name
    return names


def convert(verilog_path, cells_path, top=None):
    """Build the SPICE subcircuit text of the top module."""
    cells = read_cells(cells_path)
    report(f"read {len(cells)} cells from {cells_path}")
    module = parse_verilog(verilog_path, top)
    report(f"read module {module.name}: {len(module.ports)} ports, {len(module.instances)} instances")
    merged = resolve_nets(module)

    # Give every bit one SPICE node, and refuse two nets on one node
    nodes = {}

    def node(bit):
        net = merged.get(bit, bit)
        name = spice_name(net.replace("[", "_").replace("]", ""))
        owner = nodes.setdefault(name.lower(), net)
        if owner != net:
            raise NetlistError(f"nets {owner} and {net} both become SPICE node {name}")
        if name.upper() in SUPPLIES or name == "0":
            raise NetlistError(f"net {net} clashes with a supply node")
        return name

    # Ports in declared order, buses MSB first
    for port in module.ports:
        if port not in module.directions:
            raise NetlistError(f"port {port} has no direction")
    port_nodes = [node(bit) for port in module.ports for bit in module.bits(port, f"port {port}")]

    lines = []
    instance_names = set()
    used_nodes = set()
    flops = 0
    usage = {}
    for where, cell, name, pins in module.instances:
        if cell not in cells:
            raise NetlistError(f"{where}: cell {cell} of instance {name} is not in {cells_path}")
        order = cells[cell]
        for pin in pins:
            if pin not in order:
                raise NetlistError(f"{where}: cell {cell} has no pin {pin} (instance {name})")

        connected = []
        for pin in order:
            if pin.upper() in SUPPLIES and pin not in pins:
                connected.append(pin.upper())
                continue
            if pin not in pins or not pins[pin]:
                raise NetlistError(f"{where}: pin {pin} of instance {name} ({cell}) is left unconnected")
            bits = module.bits(pins[pin], f"{where}: pin {pin} of {name}")
            if len(bits) != 1:
                raise NetlistError(f"{where}: pin {pin} of {name} gets {len(bits)} bits")
            connected.append(node(bits[0]))
            used_nodes.add(connected[-1])

        # Name a flop after its Q net, so that a bench can preset it
        if re.search(r"_s?df", cell) and "Q" in pins:
            instance = "X" + node(module.bits(pins["Q"], where)[0])
            flops += 1
        else:
            instance = "X" + re.sub(r"[^A-Za-z0-9_]+", "_", name).strip("_")
        if instance.lower() in instance_names:
            raise NetlistError(f"{where}: instance name {instance} used twice")
        instance_names.add(instance.lower())
        usage[cell] = usage.get(cell, 0) + 1
        lines.append(" ".join([instance] + connected + [cell]))

    # Refuse outputs that no cell reaches
    for port in module.ports:
        if module.directions[port] == "output":
            for bit in module.bits(port, f"port {port}"):
                if node(bit) not in used_nodes:
                    raise NetlistError(f"output {bit} is connected to no cell")

    # Wrap the port list, supplies first
    # ngspice reads a node past the 99th of an instance line as a parameter when the names
    # match, so the supplies must never sit at the end of a long port list.
    header = [f".subckt {module.name} " + " ".join(SUPPLIES)]
    for start in range(0, len(port_nodes), 12):
        header.append("+ " + " ".join(port_nodes[start:start + 12]))

    text = "\n".join(
        [f"* {module.name} gate netlist on sg13g2_stdcell", ""]
        + header
        + lines
        + [f".ends {module.name}", ""]
    )
    return text, len(lines), flops, usage


def count_transistors(cells_path, usage):
    """Count the MOS devices of every used cell in the kit's netlist."""
    counts = {}
    current = None
    with open(cells_path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            if fields[0].lower() == ".subckt":
                current = fields[1]
                counts[current] = 0
            elif fields[0].lower().startswith(".ends"):
                current = None
            elif current and fields[0][0] in "XxMm" and any("mos" in field for field in fields):
                counts[current] += 1
    return sum(counts[cell] * number for cell, number in usage.items())


def main():
    parser = argparse.ArgumentParser(description="Write a Yosys gate netlist as a SPICE subcircuit of kit cells.")
    parser.add_argument("verilog", help="gate netlist written by Yosys")
    parser.add_argument("spice", help="SPICE file to write")
    parser.add_argument("--cells", help="SPICE library of the standard cells (default: the kit's, under $PDK_ROOT)")
    parser.add_argument("--top", help="top module when the file holds several")
    arguments = parser.parse_args()

    cells_path = arguments.cells
    if cells_path is None:
        if "PDK_ROOT" not in os.environ:
            print("verilog_to_spice: error: PDK_ROOT is not set and --cells is not given", file=sys.stderr)
            return 2
        cells_path = os.path.join(os.environ["PDK_ROOT"], DEFAULT_CELLS)

    try:
        text, instances, flops, usage = convert(arguments.verilog, cells_path, arguments.top)
        transistors = count_transistors(cells_path, usage)
    except (NetlistError, OSError) as error:
        print(f"verilog_to_spice: error: {error}", file=sys.stderr)
        return 1

    # Write only a complete netlist
    directory = os.path.dirname(arguments.spice)
    if directory:
        os.makedirs(directory, exist_ok=True)
    with open(arguments.spice, "w") as handle:
        handle.write(text)
    report(f"wrote {arguments.spice}: {instances} instances, {flops} flops, {transistors} transistors")
    return 0


if __name__ == "__main__":
    sys.exit(main())
