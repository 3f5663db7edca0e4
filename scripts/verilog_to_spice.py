#!/usr/bin/env python3
"""Gate-level Verilog of kit cells to a SPICE subcircuit.

Usage: python3 scripts/verilog_to_spice.py NETLIST.v OUT.sp --ports "CLK EN ... VDD VSS"
           [--top NAME] [--subckt NAME] [--ic DECK --ic-prefix PATH]
"""

import argparse
import os
import re
import sys

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell")
KIT_SPICE = os.path.join(KIT, "spice", "sg13g2_stdcell.spice")
KIT_VERILOG = os.path.join(KIT, "verilog", "sg13g2_stdcell.v")

# cells with no logic function, left out of the simulation
PHYSICAL = re.compile(r"^sg13g2_(fill|decap|tap)\w*$")
SUPPLIES = {"VDD": "VDD", "VSS": "VSS"}
CONSTANTS = {"1'b0": "VSS", "1'b1": "VDD", "1'h0": "VSS", "1'h1": "VDD"}
# names that synthesis and the flow make up, which say nothing of the register
ANONYMOUS = re.compile(r"^(_\d+_|net\d+|n\d+|clknet\w*|\$.*)$")
# a register's cell as Yosys names it after the register: en_meta$_DFF_PN0_
REGISTER_CELL = re.compile(r"^(.+?)\$_[A-Z0-9_]+_$")


class NetlistError(Exception):
    pass


def unique_name(base, taken):
    """BASE, or BASE_2, BASE_3 ..., whichever is not in TAKEN (lower case,
    since SPICE names fold case); the name chosen joins TAKEN."""
    candidate = base
    count = 1
    while candidate.lower() in taken:
        count += 1
        candidate = f"{base}_{count}"
    taken.add(candidate.lower())
    return candidate


def read_kit_cells(spice_path, verilog_path):
    """Pin order of each kit subcircuit, its internal nets, and its pins' directions."""
    cells = {}
    current = None
    with open(spice_path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            keyword = fields[0].lower()
            if keyword == ".subckt":
                current = fields[1]
                cells[current] = {"pins": fields[2:], "nets": set(fields[2:]), "outputs": set()}
            elif keyword == ".ends":
                current = None
            elif current and keyword.startswith("x"):
                cells[current]["nets"].update(word for word in fields[1:] if "=" not in word)
    if not cells:
        raise NetlistError(f"{spice_path}: no subcircuit")

    # outputs from the kit's Verilog, so that an input left open is caught
    module = None
    with open(verilog_path) as handle:
        for line in handle:
            found = re.match(r"\s*module\s+(\w+)", line)
            if found:
                module = found.group(1)
                continue
            found = re.match(r"\s*output\s+([^;]+);", line)
            if found and module in cells:
                names = re.sub(r"\[[^\]]*\]", "", found.group(1))
                cells[module]["outputs"].update(name.strip() for name in names.split(","))
            if re.match(r"\s*endmodule", line):
                module = None
    return cells


def tokens(text):
    """Verilog tokens, comments and attributes dropped."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)
    pattern = re.compile(r"\\\S+|\d+'[bhdoBHDO][0-9a-fA-FxXzZ_]+|[A-Za-z_][\w$]*|\d+|\S")
    return pattern.findall(text)


class Parser:
    def __init__(self, text):
        self.words = tokens(text)
        self.position = 0

    def peek(self):
        return self.words[self.position] if self.position < len(self.words) else None

    def take(self, expected=None):
        word = self.peek()
        if word is None:
            raise NetlistError("unexpected end of the netlist")
        if expected is not None and word != expected:
            raise NetlistError(f"expected {expected!r}, found {word!r}")
        self.position += 1
        return word

    def name(self):
        word = self.take()
        if word.startswith("\\"):
            return word[1:]
        if not re.match(r"^[A-Za-z_][\w$]*$", word):
            raise NetlistError(f"expected a name, found {word!r}")
        return word

    def bit(self):
        """A net, a bit of a bus, or a constant; None for an empty connection."""
        if self.peek() == ")":
            return None
        word = self.take()
        if word in CONSTANTS:
            return word
        if word in ("{", "'"):
            raise NetlistError("concatenations are not supported")
        name = word[1:] if word.startswith("\\") else word
        if self.peek() == "[":
            self.take("[")
            index = self.take()
            if self.peek() == ":":
                raise NetlistError(f"part select of {name} is not supported")
            self.take("]")
            name = f"{name}[{index}]"
        return name

    def range(self):
        if self.peek() != "[":
            return None
        self.take("[")
        high = int(self.take())
        self.take(":")
        low = int(self.take())
        self.take("]")
        return high, low


def expand(name, span):
    if span is None:
        return [name]
    high, low = span
    step = 1 if high >= low else -1
    return [f"{name}[{index}]" for index in range(high, low - step, -step)]


def parse_modules(text):
    """Modules by name: ports, directions, instances and aliases."""
    parser = Parser(text)
    modules = {}
    while parser.peek() is not None:
        word = parser.take()
        if word != "module":
            raise NetlistError(f"expected module, found {word!r}")
        name = parser.name()
        module = {"order": [], "directions": {}, "instances": [], "aliases": [], "supplies": {}}
        parser.take("(")
        while parser.peek() != ")":
            if parser.peek() in ("input", "output", "inout"):
                raise NetlistError(f"{name}: ANSI port declarations are not supported")
            module["order"].append(parser.name())
            if parser.peek() == ",":
                parser.take(",")
        parser.take(")")
        parser.take(";")
        while parser.peek() != "endmodule":
            keyword = parser.peek()
            if keyword in ("input", "output", "inout", "wire", "supply0", "supply1"):
                parser.take()
                span = parser.range()
                while True:
                    declared = parser.name()
                    for bit in expand(declared, span):
                        if keyword in ("input", "output", "inout"):
                            module["directions"][bit] = keyword
                        elif keyword != "wire":
                            module["supplies"][bit] = "VSS" if keyword == "supply0" else "VDD"
                    if parser.take() == ";":
                        break
            elif keyword == "assign":
                parser.take()
                left = parser.bit()
                parser.take("=")
                right = parser.bit()
                parser.take(";")
                module["aliases"].append((left, right))
            else:
                cell = parser.name()
                if parser.peek() == "#":
                    raise NetlistError(f"{cell}: parameters on a kit cell are not supported")
                instance = parser.name()
                pins = {}
                parser.take("(")
                while parser.peek() != ")":
                    parser.take(".")
                    pin = parser.name()
                    parser.take("(")
                    net = parser.bit()
                    parser.take(")")
                    if pin in pins:
                        raise NetlistError(f"{instance}: pin {pin} connected twice")
                    pins[pin] = net
                    if parser.peek() == ",":
                        parser.take(",")
                parser.take(")")
                parser.take(";")
                module["instances"].append((cell, instance, pins))
        parser.take("endmodule")
        modules[name] = module
    if not modules:
        raise NetlistError("no module")
    return modules


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


class Nets:
    """Verilog nets joined by assign, each given one SPICE name."""

    def __init__(self):
        self.parent = {}

    def find(self, net):
        self.parent.setdefault(net, net)
        while self.parent[net] != net:
            self.parent[net] = self.parent[self.parent[net]]
            net = self.parent[net]
        return net

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def convert(text, cells, ports, top=None, subckt=None, source="netlist"):
    """SPICE text of the module, and the instance name of each register."""
    modules = parse_modules(text)
    if top is None:
        if len(modules) != 1:
            raise NetlistError(f"{len(modules)} modules; name the top one")
        top = next(iter(modules))
    if top not in modules:
        raise NetlistError(f"no module {top}")
    module = modules[top]
    subckt = subckt or top

    # ports, matched by name whatever the case
    wanted = {port.upper(): port for port in ports}
    port_of = {}
    for bit in module["order"]:
        if bit not in module["directions"]:
            raise NetlistError(f"port {bit} has no direction")
        if bit.upper() not in wanted:
            raise NetlistError(f"port {bit} is not one of {' '.join(ports)}")
        port_of[bit] = wanted[bit.upper()]
    missing = [port for port in ports if port.upper() not in SUPPLIES
               and port.upper() not in {bit.upper() for bit in port_of}]
    if missing:
        raise NetlistError(f"ports missing from the netlist: {' '.join(missing)}")
    for supply in SUPPLIES:
        if supply not in wanted:
            raise NetlistError(f"the port list has no {supply}")

    # nets joined by assign
    nets = Nets()
    for left, right in module["aliases"]:
        if left is None or right is None:
            raise NetlistError("assign with an empty side")
        nets.join(left, right)

    # one SPICE name for each group of joined nets
    fixed = {}
    for bit, port in port_of.items():
        fixed.setdefault(nets.find(bit), set()).add(port)
    for bit, supply in module["supplies"].items():
        fixed.setdefault(nets.find(bit), set()).add(wanted[supply])
    for constant, supply in CONSTANTS.items():
        if constant in nets.parent:
            fixed.setdefault(nets.find(constant), set()).add(wanted[supply])
    for root, names in fixed.items():
        if len(names) > 1:
            raise NetlistError(f"ports {' '.join(sorted(names))} are joined")
    taken = {port.lower() for port in ports}
    named = {}

    def net_name(bit):
        if bit in CONSTANTS and nets.find(bit) not in fixed:
            return wanted[CONSTANTS[bit]]
        root = nets.find(bit)
        if root in fixed:
            return next(iter(fixed[root]))
        if root not in named:
            named[root] = unique_name(spice_name(root), taken)
        return named[root]

    # instances
    lines = []
    registers = {}
    used = set()
    dropped = 0
    for cell, instance, pins in module["instances"]:
        if PHYSICAL.match(cell):
            dropped += 1
            continue
        if cell not in cells:
            raise NetlistError(f"{instance}: unknown cell {cell}")
        kit = cells[cell]
        for pin in pins:
            if pin not in kit["pins"]:
                raise NetlistError(f"{instance}: {cell} has no pin {pin}")

        # name registers after what they hold, so that a bench can set them
        name = instance
        register = REGISTER_CELL.match(instance)
        if register:
            name = register.group(1)
        elif "CLK" in kit["pins"] and "Q" in pins and pins["Q"] and not ANONYMOUS.match(pins["Q"]):
            name = pins["Q"]
        candidate = unique_name("x" + spice_name(name), used)
        if "CLK" in kit["pins"] and ("Q" in kit["pins"] or "Q_N" in kit["pins"]):
            registers[candidate] = cell

        connections = []
        for pin in kit["pins"]:
            net = pins.get(pin)
            if net is None and pin in SUPPLIES and pin not in pins:
                connections.append(wanted[SUPPLIES[pin]])
            elif net is None:
                if pin not in kit["outputs"]:
                    raise NetlistError(f"{instance}: input {pin} of {cell} is not connected")
                connections.append(f"{candidate}_{spice_name(pin)}_open")
            else:
                connections.append(net_name(net))
        lines.append(f"{candidate} {' '.join(connections)} {cell}")

    if not lines:
        raise NetlistError(f"{top}: no cell")
    text = [f"* {subckt} from {source}, generated by scripts/verilog_to_spice.py; do not edit",
            f"* {len(lines)} kit cells, {dropped} physical-only cells left out",
            f".subckt {subckt} {' '.join(ports)}", *lines, f".ends {subckt}", ""]
    return "\n".join(text), registers


def check_initial_conditions(deck, prefix, spice, cells):
    """Every .ic node under prefix must be a net of the subcircuit or of one of its cells."""
    instances = {}
    subckt_nets = set()
    for line in spice.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            subckt_nets.update(net.lower() for net in fields[2:])
        elif fields and fields[0].lower().startswith("x"):
            instances[fields[0].lower()] = fields[-1]
            subckt_nets.update(net.lower() for net in fields[1:-1])
    found = 0
    with open(deck) as handle:
        for line in handle:
            if not line.lower().startswith(".ic"):
                continue
            for node in re.findall(r"v\(([^)]+)\)", line, flags=re.I):
                node = node.strip().lower()
                if not node.startswith(prefix.lower() + "."):
                    continue
                found += 1
                path = node[len(prefix) + 1:].split(".")
                if len(path) == 1 and path[0] in subckt_nets:
                    continue
                if len(path) == 2 and path[0] in instances:
                    cell = cells[instances[path[0]]]
                    if path[1] in {net.lower() for net in cell["nets"]}:
                        continue
                raise NetlistError(f"{deck}: .ic node {node} is not in the generated netlist")
    if not found:
        raise NetlistError(f"{deck}: no .ic node under {prefix}")
    return found


def main(argv):
    arguments = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    arguments.add_argument("verilog")
    arguments.add_argument("spice")
    arguments.add_argument("--ports", required=True, help="subcircuit ports in order, supplies included")
    arguments.add_argument("--top")
    arguments.add_argument("--subckt")
    arguments.add_argument("--ic", help="deck whose .ic nodes under --ic-prefix must exist")
    arguments.add_argument("--ic-prefix")
    arguments.add_argument("--kit-spice", default=KIT_SPICE)
    arguments.add_argument("--kit-verilog", default=KIT_VERILOG)
    options = arguments.parse_args(argv[1:])
    try:
        cells = read_kit_cells(options.kit_spice, options.kit_verilog)
        with open(options.verilog) as handle:
            text = handle.read()
        print(f"reading {options.verilog}")
        spice, registers = convert(text, cells, options.ports.split(), options.top, options.subckt,
                                   source=options.verilog)
        for instance, cell in sorted(registers.items()):
            print(f"register {instance}: {cell}")
        if options.ic:
            count = check_initial_conditions(options.ic, options.ic_prefix, spice, cells)
            print(f"{options.ic}: {count} .ic nodes found in the netlist")
        os.makedirs(os.path.dirname(os.path.abspath(options.spice)), exist_ok=True)
        with open(options.spice, "w") as handle:
            handle.write(spice)
        print(f"wrote {options.spice}")
    except (NetlistError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
