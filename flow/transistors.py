"""Transistors of a gate-level netlist, counted from the kit's cell SPICE."""
import os
import re
import sys
from collections import Counter
from pathlib import Path

KIT_SPICE = (Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
             / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")


def cell_transistors(text):
    counts = {}
    cell = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        key = words[0].lower()
        if key == ".subckt":
            cell = words[1]
            counts[cell] = 0
        elif key == ".ends":
            cell = None
        elif cell and key[0] in "mx":
            counts[cell] += 1
    return counts


def netlist_cells(text):
    return Counter(re.findall(r"^\s*(sg13g2_\w+)\s", text, re.M))


def main():
    netlist = Path(sys.argv[1] if len(sys.argv) > 1 else "build/flow/skip_ctrl.v")
    devices = cell_transistors(KIT_SPICE.read_text())
    cells = netlist_cells(netlist.read_text())
    total = 0
    for cell, count in sorted(cells.items()):
        if cell not in devices:
            sys.exit(f"transistors: {cell} is not in {KIT_SPICE}")
        total += count * devices[cell]
        print(f"{count:4d} {cell:24s} {devices[cell]:3d} transistors each")
    print(f"{sum(cells.values())} cells, {total} transistors")


if __name__ == "__main__":
    main()
