"""Write pump_core with the kit's isolbox at each isolated p-well.

Usage: python3 scripts/isolbox_core.py netlist/pump_core.sp build/pump_core_isolbox.sp

Every sg13_hv_nmos whose bulk is not VSS sits in an isolated p-well on its
bulk node, with the deep n-well on the same node. One isolbox a well node is
added, p-well and deep n-well both on that node and the substrate on a new
last port BN, so that a bench can measure the substrate current. The box is
sized from the devices in it (drawn area with 1 um of diffusion each side of
every finger, plus the isolbox's own 2.1 um ring), an estimate until the core
is drawn.
"""

import math
import sys

RING_UM = 2.1
DIFFUSION_UM = 1.0


def number(text):
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3, "p": 1e-6}
    text = text.lower()
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text) * 1e6


def main(source, target):
    with open(source) as handle:
        lines = handle.read().splitlines()
    wells = {}
    body = []
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            if fields[1] != "pump_core":
                raise SystemExit(f"error: {source}: expected subckt pump_core, found {fields[1]}")
            line = " ".join([".subckt", "pump_core_isolbox"] + fields[2:] + ["BN"])
        elif fields and fields[0].lower().startswith("x") and "sg13_hv_nmos" in fields:
            bulk = fields[4]
            if bulk.upper() != "VSS":
                size = dict(field.split("=") for field in fields if "=" in field)
                width = number(size["w"])
                length = number(size["l"])
                fingers = int(size.get("ng", "1"))
                area = (width / fingers + 2 * DIFFUSION_UM) * fingers * (length + 2 * DIFFUSION_UM)
                wells.setdefault(bulk, []).append((fields[0], area))
        elif fields and fields[0].lower() == ".ends":
            body.append("")
            body.append("* isolated p-wells, deep n-well on the p-well's node")
            for index, (node, devices) in enumerate(sorted(wells.items())):
                side = math.sqrt(sum(area for _, area in devices)) + 2 * RING_UM
                names = " ".join(name for name, _ in devices)
                body.append(f"* {names}")
                body.append(f"XISO{index} {node} {node} BN isolbox w={side:.1f}u l={side:.1f}u")
            line = ".ends pump_core_isolbox"
        body.append(line)
    if not wells:
        raise SystemExit(f"error: {source}: no sg13_hv_nmos off VSS")
    with open(target, "w") as handle:
        handle.write("* pump_core with isolbox junctions\n")
        handle.write("\n".join(body[1:]) + "\n")
    print(f"{target}: {len(wells)} isolated wells: " + ", ".join(sorted(wells)))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    main(sys.argv[1], sys.argv[2])
