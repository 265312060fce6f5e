#!/usr/bin/env python3
"""Convert a Yosys gate-level Verilog netlist on sg13g2_stdcell into a SPICE subcircuit."""

import argparse
import os
import re
import sys

CELL_LIBRARY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SUPPLY_PINS = {"VDD": "vdd", "VSS": "vss"}
RESERVED = {"vdd", "vss", "0", "gnd"}

TOKEN = re.compile(
    r"""(?P<space>\s+)
      | (?P<escaped>\\\S+)
      | (?P<constant>\d+\s*'\s*[sS]?[bBoOdDhH]\s*[0-9a-fA-FxXzZ_?]+)
      | (?P<number>\d+)
      | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
      | (?P<symbol>[()\[\]{},;.:=\#])
    """,
    re.VERBOSE,
)


class ConvertError(Exception):
    pass


class Token:
    def __init__(self, kind, text, line):
        self.kind = kind
        self.text = text
        self.line = line


def strip_comments(text):
    def blank(match):
        return re.sub(r"[^\n]", " ", match.group(0))

    return re.sub(r"/\*.*?\*/|//[^\n]*", blank, text, flags=re.DOTALL)


def tokenize(text, path):
    tokens = []
    position = 0
    line = 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise ConvertError(f"{path}:{line}: cannot parse {text[position:position + 20]!r}")
        kind = match.lastgroup
        value = match.group(0)
        if kind == "escaped":
            tokens.append(Token("name", value[1:], line))
        elif kind != "space":
            tokens.append(Token(kind, value, line))
        line += value.count("\n")
        position = match.end()
    return tokens


def read_cell_pins(path):
    pins = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) >= 2 and fields[0].lower() == ".subckt":
                pins[fields[1]] = fields[2:]
    if not pins:
        raise ConvertError(f"{path}: no .subckt found")
    return pins


def constant_bits(text, path, line):
    match = re.fullmatch(r"(\d+)\s*'\s*[sS]?([bBoOdDhH])\s*([0-9a-fA-FxXzZ_?]+)", text)
    width = int(match.group(1))
    base = match.group(2).lower()
    digits = match.group(3).replace("_", "").lower()
    if base == "d":
        if not digits.isdigit():
            raise ConvertError(f"{path}:{line}: cannot parse constant {text}")
        bits = bin(int(digits))[2:]
    else:
        size = {"b": 1, "o": 3, "h": 4}[base]
        bits = ""
        for digit in digits:
            if digit in "xz?":
                bits += digit * size
            else:
                bits += format(int(digit, 16), f"0{size}b")
    bits = bits[-width:].rjust(width, "0")
    return [("const", bit) for bit in bits]


class Parser:
    def __init__(self, tokens, path):
        self.tokens = tokens
        self.path = path
        self.index = 0

    def peek(self):
        if self.index < len(self.tokens):
            return self.tokens[self.index]
        return None

    def line(self):
        token = self.peek()
        return token.line if token else (self.tokens[-1].line if self.tokens else 0)

    def fail(self, message):
        raise ConvertError(f"{self.path}:{self.line()}: {message}")

    def take(self, text=None, kind=None):
        token = self.peek()
        if token is None:
            self.fail("unexpected end of file")
        if text is not None and token.text != text:
            self.fail(f"expected {text!r}, found {token.text!r}")
        if kind is not None and token.kind != kind:
            self.fail(f"expected a {kind}, found {token.text!r}")
        self.index += 1
        return token

    def accept(self, text):
        token = self.peek()
        if token is not None and token.kind == "symbol" and token.text == text:
            self.index += 1
            return True
        return False


def parse_range(parser):
    if not parser.accept("["):
        return None
    msb = int(parser.take(kind="number").text)
    parser.take(":")
    lsb = int(parser.take(kind="number").text)
    parser.take("]")
    return msb, lsb


def span(msb, lsb):
    step = -1 if msb >= lsb else 1
    return list(range(msb, lsb + step, step))


class Module:
    def __init__(self, name):
        self.name = name
        self.ports = []
        self.directions = {}
        self.widths = {}
        self.instances = []
        self.assigns = []

    def bits_of(self, name, parser):
        if name not in self.widths:
            parser.fail(f"undeclared net {name}")
        width = self.widths[name]
        if width is None:
            return [(name, None)]
        return [(name, index) for index in span(*width)]


def parse_expression(parser, module):
    token = parser.peek()
    if token is None:
        parser.fail("unexpected end of file")
    if token.kind == "symbol" and token.text == "{":
        parser.take("{")
        bits = []
        while True:
            bits += parse_expression(parser, module)
            if parser.accept("}"):
                return bits
            parser.take(",")
    if token.kind == "constant":
        parser.take()
        return constant_bits(token.text, parser.path, token.line)
    if token.kind == "name":
        parser.take()
        name = token.text
        if name not in module.widths:
            parser.fail(f"undeclared net {name}")
        width = module.widths[name]
        if not parser.accept("["):
            return module.bits_of(name, parser)
        if width is None:
            parser.fail(f"select on scalar {name}")
        first = int(parser.take(kind="number").text)
        last = int(parser.take(kind="number").text) if parser.accept(":") else first
        parser.take("]")
        selected = span(first, last)
        if not set(selected) <= set(span(*width)):
            parser.fail(f"select outside net {name}")
        return [(name, index) for index in selected]
    parser.fail(f"cannot parse expression at {token.text!r}")


def parse_module(parser):
    parser.take("module")
    module = Module(parser.take(kind="name").text)
    parser.take("(")
    if not parser.accept(")"):
        while True:
            module.ports.append(parser.take(kind="name").text)
            if parser.accept(")"):
                break
            parser.take(",")
    parser.take(";")

    while True:
        token = parser.peek()
        if token is None:
            parser.fail("missing endmodule")
        keyword = token.text
        if keyword == "endmodule":
            parser.take()
            return module
        if keyword in ("input", "output", "wire"):
            parser.take()
            if parser.peek() is not None and parser.peek().text == "wire":
                parser.take()
            width = parse_range(parser)
            names = [parser.take(kind="name").text]
            while parser.accept(","):
                names.append(parser.take(kind="name").text)
            parser.take(";")
            for name in names:
                if name in module.widths and module.widths[name] != width:
                    parser.fail(f"net {name} declared with two widths")
                module.widths[name] = width
                if keyword != "wire":
                    module.directions[name] = keyword
        elif keyword == "assign":
            parser.take()
            line = token.line
            target = parse_expression(parser, module)
            parser.take("=")
            source = parse_expression(parser, module)
            parser.take(";")
            if len(target) != len(source):
                raise ConvertError(f"{parser.path}:{line}: assign of {len(source)} bits to {len(target)} bits")
            module.assigns.append((target, source, line))
        elif token.kind == "name" and keyword not in ("reg", "inout", "always", "initial", "parameter", "localparam"):
            cell = parser.take().text
            if parser.peek() is not None and parser.peek().text == "#":
                parser.fail(f"parameters on instance of {cell}")
            instance = parser.take(kind="name").text
            line = token.line
            parser.take("(")
            connections = {}
            if not parser.accept(")"):
                while True:
                    parser.take(".")
                    pin = parser.take(kind="name").text
                    parser.take("(")
                    if parser.accept(")"):
                        parser.fail(f"pin {pin} of {instance} left unconnected")
                    bits = parse_expression(parser, module)
                    parser.take(")")
                    if pin in connections:
                        parser.fail(f"pin {pin} of {instance} connected twice")
                    if len(bits) != 1:
                        parser.fail(f"pin {pin} of {instance} connected to {len(bits)} bits")
                    connections[pin] = bits[0]
                    if parser.accept(")"):
                        break
                    parser.take(",")
            parser.take(";")
            module.instances.append((cell, instance, connections, line))
        else:
            parser.fail(f"cannot parse statement starting with {keyword!r}")


def legal_name(text):
    text = text.replace("[", "").replace("]", "")
    text = re.sub(r"[^A-Za-z0-9_]", "_", text)
    if not text or text[0].isdigit():
        text = "n" + text
    return text


def bit_label(bit):
    name, index = bit
    return name if index is None else f"{name}{index}"


def convert(netlist_path, cell_pins):
    with open(netlist_path) as handle:
        tokens = tokenize(strip_comments(handle.read()), netlist_path)
    parser = Parser(tokens, netlist_path)
    module = parse_module(parser)
    if parser.peek() is not None:
        parser.fail("a second module or text after endmodule")

    for port in module.ports:
        if port not in module.directions:
            raise ConvertError(f"{netlist_path}: port {port} has no direction")
    port_bits = [bit for port in module.ports for bit in module.bits_of(port, parser)]

    # assigns join nets
    parent = {}

    def find(bit):
        parent.setdefault(bit, bit)
        while parent[bit] != bit:
            parent[bit] = parent[parent[bit]]
            bit = parent[bit]
        return bit

    for target, source, line in module.assigns:
        for left, right in zip(target, source):
            for bit in (left, right):
                if bit[0] == "const":
                    raise ConvertError(f"{netlist_path}:{line}: constant {bit[1]} assigned; tie cells expected")
            parent[find(left)] = find(right)

    # node names, ports first, then named nets, then the rest
    names = {}
    used = set(RESERVED)
    for bit in port_bits:
        root = find(bit)
        if root in names:
            raise ConvertError(f"{netlist_path}: ports {names[root]} and {bit_label(bit)} are the same net")
        name = legal_name(bit_label(bit))
        if name.lower() in used:
            raise ConvertError(f"{netlist_path}: port {bit_label(bit)} clashes with another node name")
        used.add(name.lower())
        names[root] = name

    def node(bit, line):
        if bit[0] == "const":
            raise ConvertError(f"{netlist_path}:{line}: constant {bit[1]} on a cell pin; tie cells expected")
        root = find(bit)
        if root not in names:
            members = sorted((b for b in parent if find(b) == root), key=bit_label) or [root]
            public = [b for b in members if not b[0].startswith("_")]
            base = legal_name(bit_label((public or members)[0]))
            name = base
            count = 1
            while name.lower() in used:
                name = f"{base}_{count}"
                count += 1
            used.add(name.lower())
            names[root] = name
        return names[root]

    lines = []
    cells_used = {}
    instance_names = set()
    for cell, instance, connections, line in module.instances:
        if cell not in cell_pins:
            raise ConvertError(f"{netlist_path}:{line}: unknown cell {cell}")
        pins = cell_pins[cell]
        extra = set(connections) - set(pins)
        if extra:
            raise ConvertError(f"{netlist_path}:{line}: {instance} has pins {', '.join(sorted(extra))} that {cell} lacks")
        nodes = []
        for pin in pins:
            if pin in SUPPLY_PINS:
                if pin in connections:
                    raise ConvertError(f"{netlist_path}:{line}: supply pin {pin} of {instance} connected in the netlist")
                nodes.append(SUPPLY_PINS[pin])
            elif pin not in connections:
                raise ConvertError(f"{netlist_path}:{line}: pin {pin} of {instance} ({cell}) missing")
            else:
                nodes.append(node(connections[pin], line))
        label = "X" + legal_name(instance)
        if label.lower() in instance_names:
            raise ConvertError(f"{netlist_path}:{line}: instance name {label} not unique")
        instance_names.add(label.lower())
        lines.append(" ".join([label] + nodes + [cell]))
        cells_used[cell] = cells_used.get(cell, 0) + 1

    if not lines:
        raise ConvertError(f"{netlist_path}: no cell instances")

    ports = ["vdd", "vss"] + [names[find(bit)] for bit in port_bits]
    return module.name, ports, lines, cells_used


def main():
    arguments = argparse.ArgumentParser(description=__doc__)
    arguments.add_argument("netlist", help="gate-level Verilog from Yosys")
    arguments.add_argument("output", help="SPICE file to write")
    arguments.add_argument("--cells", help="standard-cell SPICE library (default: from $PDK_ROOT)")
    options = arguments.parse_args()

    try:
        cells_path = options.cells
        if cells_path is None:
            pdk_root = os.environ.get("PDK_ROOT")
            if not pdk_root:
                raise ConvertError("PDK_ROOT is not set and --cells not given")
            cells_path = os.path.join(pdk_root, CELL_LIBRARY)
        cell_pins = read_cell_pins(cells_path)
        name, ports, lines, cells_used = convert(options.netlist, cell_pins)
    except (ConvertError, OSError) as error:
        if os.path.exists(options.output):
            os.remove(options.output)
        sys.exit(f"netlist_spice: error: {error}")

    here = os.path.dirname(os.path.abspath(__file__))
    script = os.path.relpath(os.path.abspath(__file__), os.path.dirname(here))
    text = [f"* generated by {script} from {options.netlist}, do not edit"]
    text.append(f".subckt {name} {' '.join(ports)}")
    text += lines
    text.append(f".ends {name}")
    temporary = options.output + ".tmp"
    with open(temporary, "w") as handle:
        handle.write("\n".join(text) + "\n")
    os.replace(temporary, options.output)
    summary = ", ".join(f"{count} {cell}" for cell, count in sorted(cells_used.items()))
    print(f"netlist_spice: {options.output}: {len(lines)} cells ({summary})")


if __name__ == "__main__":
    main()
