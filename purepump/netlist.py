"""Flatten a SPICE netlist far enough to find every kit MOS device and its nets."""

import os

from purepump.waveform import MeasurementError


def _logical_lines(path):
    """Lines with continuations joined and comments dropped."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such netlist")
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = raw.split(";")[0].split(" $ ")[0].rstrip()
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            if line.startswith("+"):
                if not lines:
                    raise MeasurementError(f"{path}: continuation with no line before it")
                lines[-1] += " " + line[1:]
            else:
                lines.append(line.strip())
    return lines


def _instance(fields):
    """Nets and cell name of an X line (parameters dropped)."""
    words = [field for field in fields[1:] if "=" not in field]
    if not words:
        raise MeasurementError(f"instance {fields[0]} has no cell name")
    return words[:-1], words[-1].lower()


def read_netlist(paths):
    """Subcircuits by name, and the top-level instance lines, of all paths."""
    subcircuits = {}
    top = []
    for path in paths:
        current = None
        for line in _logical_lines(path):
            fields = line.split()
            keyword = fields[0].lower()
            if keyword == ".subckt":
                ports = [field for field in fields[2:] if "=" not in field]
                current = {"ports": [port.lower() for port in ports], "lines": []}
                subcircuits[fields[1].lower()] = current
            elif keyword == ".ends":
                current = None
            elif keyword.startswith("x"):
                (current["lines"] if current is not None else top).append(fields)
    return subcircuits, top


def devices(paths, prefix="sg13_", opaque=("sg13g2_",)):
    """Every instance of a cell whose name starts with prefix and that no file defines.

    Instances of cells named with an opaque prefix (the kit's standard cells)
    are not entered, wherever their subcircuits come from.

    Returns (path, cell, nets) with hierarchical net names as ngspice prints
    them: an inner net of instance xdut.xcore is xdut.xcore.n1.
    """
    subcircuits, top = read_netlist(paths)
    found = []

    def walk(lines, scope, mapping):
        for fields in lines:
            nets, cell = _instance(fields)
            name = fields[0].lower()
            path = f"{scope}.{name}" if scope else name
            nets = [mapping.get(net.lower(), _inner(scope, net)) for net in nets]
            if cell.startswith(opaque):
                continue
            if cell in subcircuits:
                inner = subcircuits[cell]
                if len(inner["ports"]) != len(nets):
                    raise MeasurementError(f"{path}: {len(nets)} nets for {cell} with {len(inner['ports'])} ports")
                walk(inner["lines"], path, dict(zip(inner["ports"], nets)))
            elif cell.startswith(prefix):
                found.append((path, cell, nets))

    walk(top, "", {})
    return found


def _inner(scope, net):
    net = net.lower()
    if net in ("0", "gnd"):
        return "0"
    return f"{scope}.{net}" if scope else net
