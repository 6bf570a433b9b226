#!/usr/bin/env python3
"""Write a gate-level Verilog netlist of sky130_fd_sc_hd cells as a SPICE subcircuit in the kit's pin order.

    netlist_spice.py build/rtl/sequencer.v -o build/rtl/sequencer.spice
    netlist_spice.py build/rtl/sequencer.v --list-cells
    netlist_spice.py build/rtl/sequencer.v --extracted build/rtl/cells --wire-load -o build/rtl/sequencer.spice
"""

import argparse
import os
import re
import sys
import tempfile
from pathlib import Path

KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
POWER_PINS = ("VPWR", "VPB")
GROUND_PINS = ("VGND", "VNB")
TIE_CELL = "sky130_fd_sc_hd__conb_1"
KIT_PREFIX = "sky130_fd_sc_hd__"
EXTRACTED_PREFIX = "extracted__"

# estimated wiring, fitted to the routed sequencer's extracted nets (flow/flow.py, 6_final.spef):
# 1.6 fF for one sink, 3.0 for three, 3.8 for four, 6 to 7 for five to seven
WIRE_BASE_FF = 0.5
WIRE_PER_SINK_FF = 1.0


class NetlistError(Exception):
    pass


def kit_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set and no --cells file was given")
    return Path(root) / KIT_CELLS


def read_cells(path):
    """{cell: (pins in .subckt order, transistor count)} from a SPICE cell library."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read the cell library {path}: {error.strerror}") from None
    return parse_cells(text, path)


def parse_cells(text, path):
    cells = {}
    current = None
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) >= 2:
            current = words[1]
            cells[current] = [words[2:], 0]
        elif keyword == ".ends":
            current = None
        elif current and keyword[0] in "xm":
            cells[current][1] += 1
    if not cells:
        raise NetlistError(f"{path} holds no .subckt")
    return {name: (pins, count) for name, (pins, count) in cells.items()}


TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<comment>//[^\n]*|/\*.*?\*/)
  | (?P<escaped>\\\S+)
  | (?P<constant>\d*'[sS]?[bBhHdDoO][0-9a-fA-FxXzZ_?]+)
  | (?P<number>\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]{},;.:=#])
""", re.VERBOSE | re.DOTALL)


def tokenize(text, source):
    tokens = []
    position, line = 0, 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            fragment = text[position:].splitlines()[0][:40]
            raise NetlistError(f"{source}:{line}: cannot read {fragment!r}")
        kind = match.lastgroup
        value = match.group()
        if kind not in ("space", "comment"):
            if kind == "escaped":
                kind, value = "name", value[1:]
            tokens.append((kind, value, line))
        line += value.count("\n") if kind in ("space", "comment") else 0
        position = match.end()
    return tokens


class Parser:
    def __init__(self, tokens, source):
        self.tokens = tokens
        self.index = 0
        self.source = source

    def where(self):
        token = self.tokens[min(self.index, len(self.tokens) - 1)] if self.tokens else None
        return f"{self.source}:{token[2] if token else 1}"

    def peek(self, offset=0):
        position = self.index + offset
        return self.tokens[position] if position < len(self.tokens) else ("end", "", None)

    def take(self, kind=None, value=None):
        token = self.peek()
        if token[0] == "end":
            raise NetlistError(f"{self.where()}: the netlist ends inside a statement")
        if (kind and token[0] != kind) or (value is not None and token[1] != value):
            wanted = repr(value) if value is not None else kind
            raise NetlistError(f"{self.source}:{token[2]}: expected {wanted}, found {token[1]!r}")
        self.index += 1
        return token

    def accept(self, value):
        if self.peek()[1] == value and self.peek()[0] == "symbol":
            self.index += 1
            return True
        return False


def constant_bits(text, source, line):
    """Bits of a sized Verilog constant, most significant first."""
    match = re.fullmatch(r"(\d*)'[sS]?([bBhHdDoO])([0-9a-fA-FxXzZ_?]+)", text)
    width = int(match.group(1)) if match.group(1) else 32
    base = match.group(2).lower()
    digits = match.group(3).replace("_", "")
    if re.search(r"[xXzZ?]", digits):
        raise NetlistError(f"{source}:{line}: undefined constant {text} (run setundef before writing)")
    value = int(digits, {"b": 2, "o": 8, "d": 10, "h": 16}[base])
    return [f"1'b{(value >> bit) & 1}" for bit in reversed(range(width))]


class Module:
    def __init__(self, name, source):
        self.name = name
        self.source = source
        self.ports = []
        self.widths = {}
        self.directions = {}
        self.owners = {}
        self.instances = []
        self.aliases = []


def parse(text, source):
    parser = Parser(tokenize(text, source), source)
    modules = []
    while parser.peek()[0] != "end":
        parser.take("name", "module")
        module = Module(parser.take("name")[1], source)
        if parser.accept("("):
            if not parser.accept(")"):
                while True:
                    module.ports.append(parser.take("name")[1])
                    if parser.accept(")"):
                        break
                    parser.take("symbol", ",")
        parser.take("symbol", ";")
        while parser.peek()[1] != "endmodule":
            if parser.peek()[0] == "end":
                raise NetlistError(f"{parser.where()}: module {module.name} has no endmodule")
            statement(parser, module)
        parser.take("name", "endmodule")
        modules.append(module)
    if not modules:
        raise NetlistError(f"{source}: no module found")
    return modules


def statement(parser, module):
    kind, word, line = parser.peek()
    if kind != "name":
        raise NetlistError(f"{parser.source}:{line}: unexpected {word!r}")
    if word in ("input", "output", "inout", "wire"):
        parser.take()
        width = bit_range(parser)
        while True:
            name = parser.take("name")[1]
            if word != "wire":
                module.directions[name] = word
            if name in module.widths and module.widths[name] != width:
                raise NetlistError(f"{parser.source}:{line}: {name} is declared with two widths")
            module.widths[name] = width
            # an escaped name such as count[0] must not double a bit of a vector count
            for bit in (bit_name(name, index) for index in indices(width)):
                if module.owners.setdefault(bit, name) != name:
                    raise NetlistError(f"{parser.source}:{line}: {bit} is declared both as a net and as a vector bit")
            if parser.accept(";"):
                break
            parser.take("symbol", ",")
    elif word == "assign":
        parser.take()
        left = expression(parser, module)
        parser.take("symbol", "=")
        right = expression(parser, module)
        parser.take("symbol", ";")
        if len(left) != len(right):
            raise NetlistError(f"{parser.source}:{line}: assignment of {len(right)} bits to {len(left)}")
        module.aliases.extend(zip(left, right))
    elif parser.peek(1)[0] == "name" and parser.peek(2)[1] == "(":
        cell = parser.take()[1]
        instance = parser.take()[1]
        parser.take("symbol", "(")
        pins = {}
        if not parser.accept(")"):
            while True:
                if parser.peek()[0] == "end":
                    raise NetlistError(f"{parser.where()}: the netlist ends inside instance {instance}")
                if not parser.accept("."):
                    raise NetlistError(f"{parser.source}:{line}: instance {instance} connects by position, "
                                       "which the converter does not read")
                pin = parser.take("name")[1]
                parser.take("symbol", "(")
                bits = [] if parser.peek()[1] == ")" else expression(parser, module)
                parser.take("symbol", ")")
                if pin in pins:
                    raise NetlistError(f"{parser.source}:{line}: pin {pin} of {instance} is connected twice")
                if not bits:
                    raise NetlistError(f"{parser.source}:{line}: pin {pin} of {instance} is left open")
                if len(bits) != 1:
                    raise NetlistError(f"{parser.source}:{line}: pin {pin} of {instance} has "
                                       f"{len(bits)} bits, not one")
                pins[pin] = bits[0]
                if parser.accept(")"):
                    break
                parser.take("symbol", ",")
        parser.take("symbol", ";")
        module.instances.append((cell, instance, pins, line))
    else:
        raise NetlistError(f"{parser.source}:{line}: cannot read the statement starting {word!r}")


def bit_range(parser):
    if not parser.accept("["):
        return None
    high = int(parser.take("number")[1])
    parser.take("symbol", ":")
    low = int(parser.take("number")[1])
    parser.take("symbol", "]")
    return (high, low)


def indices(width):
    if width is None:
        return [None]
    high, low = width
    step = -1 if high >= low else 1
    return list(range(high, low + step, step))


def bit_name(name, index):
    return name if index is None else f"{name}[{index}]"


def expression(parser, module):
    """Bits of a net, a bit or part select, a constant or a concatenation, most significant first."""
    kind, word, line = parser.peek()
    if kind == "symbol" and word == "{":
        parser.take()
        bits = []
        while True:
            bits += expression(parser, module)
            if parser.accept("}"):
                return bits
            parser.take("symbol", ",")
    if kind == "constant":
        parser.take()
        return constant_bits(word, parser.source, line)
    if kind != "name":
        raise NetlistError(f"{parser.source}:{line}: expected a net, found {word!r}")
    parser.take()
    if word not in module.widths:
        raise NetlistError(f"{parser.source}:{line}: net {word} is not declared")
    width = module.widths[word]
    if parser.accept("["):
        high = int(parser.take("number")[1])
        low = high
        if parser.accept(":"):
            low = int(parser.take("number")[1])
        parser.take("symbol", "]")
        chosen = indices((high, low))
        if width is None or any(index not in indices(width) for index in chosen):
            raise NetlistError(f"{parser.source}:{line}: {word}[{high}] is outside its declaration")
        return [bit_name(word, index) for index in chosen]
    return [bit_name(word, index) for index in indices(width)]


class Nets:
    """Union of the bits that assignments join, each named once for SPICE."""

    def __init__(self):
        self.parent = {}

    def find(self, bit):
        self.parent.setdefault(bit, bit)
        while self.parent[bit] != bit:
            self.parent[bit] = self.parent[self.parent[bit]]
            bit = self.parent[bit]
        return bit

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def spice_name(bit):
    return re.sub(r"[^A-Za-z0-9_]", "_", bit.replace("[", "_").replace("]", ""))


def used_cells(module):
    """The library cells that the conversion instantiates, the tie cell included where constants are used."""
    used = {cell for cell, _, _, _ in module.instances}
    if any(bit in ("1'b0", "1'b1") for _, _, pins, _ in module.instances for bit in pins.values()) \
            or any(bit in ("1'b0", "1'b1") for pair in module.aliases for bit in pair):
        used.add(TIE_CELL)
    return sorted(used)


def extracted_cells(folder, wanted, kit):
    """{kit cell: (name, pins, transistor count, subcircuit text)} from Magic's extraction of each wanted cell.

    Each subcircuit is renamed, so that it never stands in for the kit's own netlist of the cell."""
    found = {}
    for cell in wanted:
        path = Path(folder) / f"{cell}.spice"
        try:
            text = path.read_text()
        except OSError as error:
            raise NetlistError(f"cannot read the extracted cell {path}: {error.strerror}") from None
        parsed = parse_cells(text, path)
        if list(parsed) != [cell]:
            raise NetlistError(f"{path} holds {', '.join(parsed) or 'no subcircuit'}, not {cell} alone")
        pins, count = parsed[cell]
        if cell in kit and pins != kit[cell][0]:
            raise NetlistError(f"{path}: pins {' '.join(pins)} differ from the kit's {' '.join(kit[cell][0])}")
        if count == 0:
            raise NetlistError(f"{path}: {cell} has no transistor")
        name = EXTRACTED_PREFIX + cell.removeprefix(KIT_PREFIX)
        body = []
        for line in text.splitlines():
            words = line.split()
            if words and words[0].lower() == ".subckt":
                line = " ".join([words[0], name] + words[2:])
            elif words and words[0].lower() == ".ends":
                line = f".ends {name}"
            elif words and words[0].lower() == ".end":
                continue
            body.append(line)
        found[cell] = (name, pins, count, "\n".join(body).strip() + "\n")
    return found


def convert(module, cells, power, ground, order=None, names_of=None, wire_load=False):
    """SPICE text of the module, its cell count and its transistor count.

    names_of maps a kit cell to the subcircuit that stands for it; wire_load adds an estimated wire
    capacitance to ground on every net."""
    names_of = names_of or {}
    port_bits = []
    for port in module.ports:
        if port not in module.directions:
            raise NetlistError(f"port {port} of {module.name} has no direction")
        port_bits += [bit_name(port, index) for index in indices(module.widths[port])]
    if order is not None:
        if sorted(order) != sorted(port_bits):
            raise NetlistError(f"--ports lists {' '.join(order)}, but {module.name} has {' '.join(port_bits)}")
        port_bits = list(order)
    taken = {power.casefold(), ground.casefold()}
    if len(taken) != 2 or any(spice_name(bit).casefold() in taken for bit in port_bits):
        raise NetlistError(f"the supply names {power} and {ground} must differ from each other and every port")

    nets = Nets()
    for left, right in module.aliases:
        nets.join(left, right)
    connected = [bit for _, _, pins, _ in module.instances for bit in pins.values()]
    groups = {}
    for bit in set(nets.parent) | set(port_bits) | set(connected):
        groups.setdefault(nets.find(bit), []).append(bit)
    if "1'b0" in nets.parent and "1'b1" in nets.parent and nets.find("1'b0") == nets.find("1'b1"):
        raise NetlistError(f"{module.name} joins constant 0 and constant 1")

    def unique(base):
        name, suffix = base, 1
        while name.casefold() in taken:
            name, suffix = f"{base}_{suffix}", suffix + 1
        taken.add(name.casefold())
        return name

    # ports name their nets first, so that no inner net takes a port's name
    names = {}
    for root, bits in sorted(groups.items()):
        ports = [bit for bit in port_bits if bit in bits]
        if len(ports) > 1:
            raise NetlistError(f"ports {' and '.join(ports)} of {module.name} are joined, "
                               "which a subcircuit cannot express without a device")
        if ports:
            names[root] = unique(spice_name(ports[0]))
    for root, bits in sorted(groups.items()):
        if root not in names:
            base = "tie_high" if "1'b1" in bits else "tie_low" if "1'b0" in bits else spice_name(min(bits))
            names[root] = unique(base)

    lines = [f".subckt {module.name} {power} {ground} " + " ".join(names[nets.find(bit)] for bit in port_bits)]
    labels = set()
    transistors = 0
    pins_on = {}

    def place(cell, instance, nodes):
        nonlocal transistors
        label = "X" + spice_name(instance)
        if label.casefold() in labels:
            raise NetlistError(f"instance name {instance} repeats after conversion to {label}")
        labels.add(label.casefold())
        lines.append(f"{label} {' '.join(nodes)} {names_of.get(cell, cell)}")
        transistors += cells[cell][1]
        for node in nodes:
            if node not in (power, ground):
                pins_on[node] = pins_on.get(node, 0) + 1

    for cell, instance, pins, line in module.instances:
        if cell not in cells:
            raise NetlistError(f"{module.source}:{line}: cell {cell} of instance {instance} is not in the kit's library")
        for pin in pins:
            if pin not in cells[cell][0]:
                raise NetlistError(f"{module.source}:{line}: {cell} has no pin {pin} (instance {instance})")
            if pin in POWER_PINS + GROUND_PINS:
                raise NetlistError(f"{module.source}:{line}: supply pin {pin} of {instance} is connected in the netlist")
        nodes = []
        for pin in cells[cell][0]:
            if pin in POWER_PINS:
                nodes.append(power)
            elif pin in GROUND_PINS:
                nodes.append(ground)
            elif pin in pins:
                nodes.append(names[nets.find(pins[pin])])
            else:
                raise NetlistError(f"{module.source}:{line}: pin {pin} of {cell} is missing from instance {instance}")
        place(cell, instance, nodes)

    # one tie cell serves every constant
    ties = {"HI": "1'b1", "LO": "1'b0"}
    if any(constant in nets.parent for constant in ties.values()):
        if TIE_CELL not in cells:
            raise NetlistError(f"the netlist uses constants and the library has no {TIE_CELL}")
        nodes = []
        for pin in cells[TIE_CELL][0]:
            if pin in POWER_PINS:
                nodes.append(power)
            elif pin in GROUND_PINS:
                nodes.append(ground)
            elif pin in ties and ties[pin] in nets.parent:
                nodes.append(names[nets.find(ties[pin])])
            else:
                nodes.append(unique(f"tie_{pin.lower()}_spare"))
        place(TIE_CELL, "tie", nodes)

    if wire_load:
        for node in sorted(pins_on):
            load = WIRE_BASE_FF + WIRE_PER_SINK_FF * (pins_on[node] - 1)
            lines.append(f"Cwire_{node} {node} {ground} {load:g}f")
    lines.append(f".ends {module.name}")
    return "\n".join(lines) + "\n", len(labels), transistors


def write_atomically(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, scratch = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.replace(scratch, path)
    except BaseException:
        os.unlink(scratch)
        raise


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("netlist", help="gate-level Verilog, as yosys writes it")
    parser.add_argument("-o", "--output", help="SPICE file to write; standard output if left out")
    parser.add_argument("--top", help="module to convert; needed when the netlist holds several")
    parser.add_argument("--cells", help=f"SPICE cell library; default $PDK_ROOT/{KIT_CELLS}")
    parser.add_argument("--ports", help="subcircuit port order after the supplies, if not the module's own")
    parser.add_argument("--power", default="VDD", help="power port name (default VDD)")
    parser.add_argument("--ground", default="VSS", help="ground port name (default VSS)")
    parser.add_argument("--list-cells", action="store_true", help="print the cells that the conversion uses, and stop")
    parser.add_argument("--extracted", metavar="DIR",
                        help="folder of the cells extracted from the kit's layouts, one CELL.spice each, "
                             "which the subcircuit then instantiates and carries")
    parser.add_argument("--wire-load", action="store_true", help="add an estimated wire capacitance on every net")
    args = parser.parse_args(argv)
    try:
        try:
            text = Path(args.netlist).read_text()
        except OSError as error:
            raise NetlistError(f"cannot read {args.netlist}: {error.strerror}") from None
        modules = parse(text, args.netlist)
        if args.top:
            chosen = [module for module in modules if module.name == args.top]
            if not chosen:
                raise NetlistError(f"{args.netlist} has no module {args.top}")
        elif len(modules) > 1:
            raise NetlistError(f"{args.netlist} holds {len(modules)} modules: name one with --top")
        else:
            chosen = modules
        if args.list_cells:
            sys.stdout.write("".join(f"{cell}\n" for cell in used_cells(chosen[0])))
            return 0
        cells = read_cells(args.cells or kit_path())
        order = args.ports.replace(",", " ").split() if args.ports else None
        names_of, carried, view = {}, "", "the kit's netlists"
        if args.extracted:
            wanted = used_cells(chosen[0])
            unknown = [cell for cell in wanted if cell not in cells]
            if unknown:
                raise NetlistError(f"cell {unknown[0]} is not in the kit's library")
            extracted = extracted_cells(args.extracted, wanted, cells)
            for cell, (name, pins, transistors, text) in extracted.items():
                cells[cell] = (pins, transistors)
                names_of[cell] = name
                carried += "\n" + text
            view = "the cells extracted from the kit's layouts"
        spice, count, transistors = convert(chosen[0], cells, args.power, args.ground, order, names_of, args.wire_load)
        wiring = ", estimated wire loads" if args.wire_load else ""
        source = (f"* {chosen[0].name} from {args.netlist}: {count} cells, {transistors} transistors\n"
                  f"* generated by tools/netlist_spice.py, {view}{wiring}\n")
        if args.output:
            write_atomically(args.output, source + spice + carried)
        else:
            sys.stdout.write(source + spice + carried)
    except NetlistError as error:
        print(f"netlist_spice: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
