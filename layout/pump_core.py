# pump_core layout
import os
import sys
import tempfile

import gdstk

# Devices: type, w, l, ng, drain, gate, source, bulk (um; as in the netlist)
DEVICES = {
    "MS1": ("n", 8, 0.45, 2, "VDD", "g1", "n1", "VDD"),
    "MP1": ("p", 4, 0.45, 1, "g1", "n1", "n2", "n2"),
    "MN1": ("n", 6, 0.45, 1, "g1", "P1", "VSS", "VSS"),
    "MS2": ("n", 8, 0.45, 2, "n1", "g2", "n2", "n1"),
    "MP2": ("p", 4, 0.45, 1, "g2", "n2", "n3", "n3"),
    "MN2": ("n", 8, 0.45, 2, "g2", "n2", "n1", "n1"),
    "MS3": ("p", 8, 0.45, 2, "n3", "g3", "n2", "w3"),
    "MP3": ("p", 16, 0.45, 4, "g3", "n2", "n3", "n3"),
    "MN3C": ("n", 8, 0.45, 2, "g3", "VDD", "m3", "P1"),
    "MN3": ("n", 8, 0.45, 2, "m3", "P2", "P1", "P1"),
    "MW3A": ("p", 4, 0.45, 1, "w3", "n3", "n2", "w3"),
    "MW3B": ("p", 4, 0.45, 1, "w3", "n2", "n3", "w3"),
    "MO": ("p", 40, 0.45, 4, "VOUT", "go", "n3", "wo"),
    "MPO": ("p", 48, 0.45, 8, "go", "n3", "n4", "n4"),
    "MNO": ("n", 12, 0.45, 2, "go", "n3", "n2", "n2"),
    "MWOA": ("p", 4, 0.45, 1, "wo", "VOUT", "n3", "wo"),
    "MWOB": ("p", 4, 0.45, 1, "wo", "n3", "VOUT", "wo"),
    "MR": ("p", 4, 0.45, 1, "n4", "go", "VOUT", "wr"),
    "MWRA": ("p", 1, 0.45, 1, "wr", "VOUT", "n4", "wr"),
    "MWRB": ("p", 1, 0.45, 1, "wr", "n4", "VOUT", "wr"),
    "MD1": ("n", 5, 0.45, 1, "VDD", "VDD", "n1", "VSS"),
    "MD2": ("n", 5, 0.45, 1, "n1", "n1", "n2", "VSS"),
    "MD3": ("n", 5, 0.45, 1, "n3", "n3", "VOUT", "VSS"),
    "MC2": ("n", 10, 0.45, 2, "VDD", "VDD", "n2", "VSS"),
    "MC3": ("n", 10, 0.45, 2, "VDD", "VDD", "n3", "VSS"),
    "MCO": ("n", 10, 0.45, 2, "VDD", "VDD", "VOUT", "VSS"),
}

# NMOS drawn in an isolated p-well (isolbox), well and ring on the bulk net;
# MS2 and MN2 share the n1 well, MN3C and MN3 the P1 well
ISOLATED = ["MS1", "MS2", "MN2", "MN3C", "MN3", "MNO"]

# Flying capacitors: pump node (top plate), plate node, units, unit side (um)
CAPACITORS = [
    ("n1", "P1", 3, 74),
    ("n2", "P2", 3, 74),
    ("n3", "P3", 3, 74),
    ("n4", "P4", 1, 52),
]

# Device groups under each capacitor column, left to right
COLUMNS = [
    [["MS1"], ["MN1", "MD1"], ["MP1"]],
    [["MS2", "MN2"], ["MD2", "MC2"], ["MP2"]],
    [["MS3", "MW3A", "MW3B"], ["MP3"], ["MN3C", "MN3"], ["MC3"]],
    [["MO", "MWOA", "MWOB"], ["MPO"], ["MNO"], ["MD3", "MCO"], ["MR", "MWRA", "MWRB"]],
]

# Channel tracks on Metal4, bottom to top: net, width (um)
TRACKS = [
    ("VSS", 2.0), ("g1", 0.6), ("g2", 0.6), ("g3", 0.6), ("go", 0.6),
    ("w3", 0.6), ("wo", 0.6), ("wr", 0.6), ("m3", 0.6), ("VDD", 2.0), ("VOUT", 2.0),
    ("n1", 2.0), ("n2", 2.0), ("n3", 2.0), ("n4", 2.0), ("P1", 2.0), ("P2", 2.0),
]

PORTS = ["VDD", "VSS", "P1", "P2", "P3", "P4", "VOUT"]

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
    "pSD": (14, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0),
}

# Cut size, space and the metal enclosure used here (um)
CUTS = {
    "Cont": (0.16, 0.2), "Via1": (0.19, 0.29), "Via2": (0.19, 0.29),
    "Via3": (0.19, 0.29), "Via4": (0.19, 0.29), "TopVia1": (0.42, 0.42),
    "TopVia2": (0.9, 1.06),
}

GRID = 0.005
PAD = 0.38          # via landing pad, below the wide-line width of Metal2 to 5
DROP = 0.38         # vertical Metal3 drop to a track
RING = 0.5          # tap ring Activ width
WELL = 0.7          # n-well enclosure of its tie ring in thick oxide (NW.e1)
COLUMN_PITCH = 84.0
UNIT_GAP = 4.0


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Drawing:
    def __init__(self, name):
        self.library = gdstk.Library(unit=1e-6, precision=1e-9)
        self.top = self.library.new_cell(name)
        self.kit_cells = {}
        self.drops = []

    def rect(self, layer, x0, y0, x1, y1):
        number, datatype = LAYERS[layer] if isinstance(layer, str) else layer
        box = gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                              (snap(max(x0, x1)), snap(max(y0, y1))),
                              layer=number, datatype=datatype)
        self.top.add(box)

    def cuts(self, layer, x0, y0, x1, y1):
        """Fill a box with as many cuts as fit, centred."""
        size, space = CUTS[layer]
        columns = max(1, int((x1 - x0 + space + 1e-6) // (size + space)))
        rows = max(1, int((y1 - y0 + space + 1e-6) // (size + space)))
        left = (x0 + x1) / 2 - (columns * size + (columns - 1) * space) / 2
        bottom = (y0 + y1) / 2 - (rows * size + (rows - 1) * space) / 2
        for column in range(columns):
            for row in range(rows):
                x = left + column * (size + space)
                y = bottom + row * (size + space)
                self.rect(layer, x, y, x + size, y + size)

    def place(self, cell, x, y):
        self.top.add(gdstk.Reference(cell, (snap(x), snap(y))))


# Kit PCells, one at a time through KLayout
def load_kit():
    base = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
    sys.path[:0] = [base, os.path.join(base, "pycell4klayout-api", "source", "python")]
    import pya
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    return pya


def kit_cell(drawing, pya, name, params, drop_layers=()):
    key = name + "_" + "_".join(f"{k}{v}" for k, v in sorted(params.items()))
    key = key.replace(".", "p").replace("-", "m")
    if key in drawing.kit_cells:
        return drawing.kit_cells[key]
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "pcell.gds")
        layout.write(path)
        source = gdstk.read_gds(path)
    cells = [cell for cell in source.top_level() if cell.polygons or cell.references]
    if len(cells) != 1:
        raise RuntimeError(f"PCell {name} {params} gave {len(cells)} cells")
    cell = cells[0].flatten()
    # Keep drawn shapes only: pins, labels and recognition layers stay out
    kept = [p for p in cell.polygons if p.datatype == 0 and (p.layer, p.datatype) not in drop_layers]
    clean = gdstk.Cell(key)
    clean.add(*kept)
    drawing.library.add(clean)
    drawing.kit_cells[key] = clean
    return clean


def shapes(cell, layer):
    number, datatype = LAYERS[layer]
    boxes = [p.bounding_box() for p in cell.polygons if p.layer == number and p.datatype == datatype]
    return sorted(boxes, key=lambda b: (b[0][0], b[0][1]))


# Via stack from Metal1 or Metal2 up to Metal3, then a drop to the net's track
def drop(drawing, net, x, y, start):
    half = PAD / 2
    layers = ["Metal1", "Via1", "Metal2", "Via2", "Metal3"]
    for layer in layers[layers.index(start):]:
        if layer.startswith("Via"):
            drawing.cuts(layer, x - half, y - half, x + half, y + half)
        else:
            drawing.rect(layer, x - half, y - half, x + half, y + half)
    drawing.drops.append((net, x, y))


def draw_mos(drawing, pya, name, x0, y0):
    kind, width, length, fingers, drain, gate, source, _ = DEVICES[name]
    pcell = "nmosHV" if kind == "n" else "pmosHV"
    cell = kit_cell(drawing, pya, pcell, {"w": f"{width}u", "l": f"{length}u", "ng": fingers})
    drawing.place(cell, x0, y0)
    active = shapes(cell, "Activ")
    top = max(b[1][1] for b in active)
    right = max(b[1][0] for b in active)
    strips = shapes(cell, "Metal1")
    polys = shapes(cell, "GatPoly")
    centres = [(b[0][0] + b[1][0]) / 2 for b in strips]
    even = centres[0::2]
    odd = centres[1::2]

    # Gate: poly bar under the fingers, contacts, Metal1 bar to the left drop
    gx0 = min(b[0][0] for b in polys)
    gx1 = max(b[1][0] for b in polys)
    drawing.rect("GatPoly", x0 + gx0, y0 - 0.72, x0 + gx1, y0 - 0.16)
    drawing.cuts("Cont", x0 + gx0 + 0.09, y0 - 0.52, x0 + gx1 - 0.09, y0 - 0.36)
    xg = x0 - 1.0
    drawing.rect("Metal1", xg - PAD / 2, y0 - 0.63, x0 + gx1, y0 - 0.25)
    drop(drawing, gate, xg, y0 - 0.44, "Metal1")

    # Source: even strips up to a Metal1 bar above the device
    ys = y0 + top + 0.59
    for xc in even:
        drawing.rect("Metal1", x0 + xc - 0.08, y0 + top - 0.1, x0 + xc + 0.08, ys)
    xs = sum(even) / len(even)
    drawing.rect("Metal1", x0 + min(even[0], xs) - PAD / 2, ys - PAD / 2,
                 x0 + max(even[-1], xs) + PAD / 2, ys + PAD / 2)
    drop(drawing, source, x0 + xs, ys, "Metal1")

    # Drain: odd strips down to a Metal2 bar across the middle, drop at the right
    ym = y0 + top / 2
    xd = x0 + right + 1.0
    for xc in odd:
        drawing.rect("Metal1", x0 + xc - PAD / 2, ym - PAD / 2, x0 + xc + PAD / 2, ym + PAD / 2)
        drawing.cuts("Via1", x0 + xc - PAD / 2, ym - PAD / 2, x0 + xc + PAD / 2, ym + PAD / 2)
    drawing.rect("Metal2", x0 + odd[0] - PAD / 2, ym - PAD / 2, xd + PAD / 2, ym + PAD / 2)
    drop(drawing, drain, xd, ym, "Metal2")
    return right + 3.0, top


def tap_ring(drawing, net, x0, y0, x1, y1, kind):
    """Tap ring whose Activ lies just outside the box; drop at its top-left corner."""
    w = RING
    sides = [(x0 - w, y0 - w, x1 + w, y0), (x0 - w, y1, x1 + w, y1 + w),
             (x0 - w, y0, x0, y1), (x1, y0, x1 + w, y1)]
    for side in sides:
        drawing.rect("Activ", *side)
        if kind == "p":
            drawing.rect("pSD", side[0] - 0.1, side[1] - 0.1, side[2] + 0.1, side[3] + 0.1)
    m = (w - 0.28) / 2
    drawing.rect("Metal1", x0 - w + m, y0 - w + m, x1 + w - m, y0 - m)
    drawing.rect("Metal1", x0 - w + m, y1 + m, x1 + w - m, y1 + w - m)
    drawing.rect("Metal1", x0 - w + m, y0 - w + m, x0 - m, y1 + w - m)
    drawing.rect("Metal1", x1 + m, y0 - w + m, x1 + w - m, y1 + w - m)
    c = (w - 0.16) / 2
    drawing.cuts("Cont", x0 - w + c, y0 - w + c, x1 + w - c, y0 - c)
    drawing.cuts("Cont", x0 - w + c, y1 + c, x1 + w - c, y1 + w - c)
    drawing.cuts("Cont", x0 - w + c, y0 + 0.2, x0 - c, y1 - 0.2)
    drawing.cuts("Cont", x1 + c, y0 + 0.2, x1 + w - c, y1 - 0.2)
    drop(drawing, net, x0 - w / 2, y1 + w / 2, "Metal1")


def draw_group(drawing, pya, names, x0, y0):
    """Devices side by side in their rings; returns the group's right edge and top."""
    kinds = {DEVICES[n][0] for n in names}
    bulks = {DEVICES[n][7] for n in names}
    if len(kinds) != 1 or len(bulks) != 1:
        raise ValueError(f"group {names} mixes device types or bulk nets")
    kind, bulk = kinds.pop(), bulks.pop()
    isolated = [n in ISOLATED for n in names]
    if any(isolated) and not all(isolated):
        raise ValueError(f"group {names} mixes isolated and substrate NMOS")
    if kind == "n" and not isolated[0] and bulk != "VSS":
        raise ValueError(f"{names}: an NMOS on the substrate has its bulk on VSS")

    # Rings from the inside out: tie ring, isolbox or n-well, substrate guard ring
    margin = 1.8
    tie = 0.0 if kind == "n" and not isolated[0] else 1.5
    outer = RING
    if kind == "p":
        outer = tie + RING + WELL + 1.0 + RING
    elif isolated[0]:
        outer = tie + RING + 1.0 + 1.05 + 1.0 + RING
    inner_x = x0 + outer + margin + PAD / 2 + 1.0
    ybase = y0 + outer + margin + 0.63

    x = inner_x
    tops = []
    for name in names:
        step, top = draw_mos(drawing, pya, name, x, ybase)
        x += step
        tops.append(top)
    bx0, by0 = inner_x - 1.0 - PAD / 2 - margin, ybase - 0.63 - margin
    bx1, by1 = x - 2.0 + PAD / 2 + margin, ybase + max(tops) + 0.78 + margin

    if kind == "n" and not isolated[0]:
        tap_ring(drawing, "VSS", bx0, by0, bx1, by1, "p")
        drawing.rect("ThickGateOx", bx0 - RING - 0.5, by0 - RING - 0.5, bx1 + RING + 0.5, by1 + RING + 0.5)
        return bx1 + RING, by1 + RING

    # Tie ring: ptap in the isolated p-well, ntap in the n-well
    bx0, by0, bx1, by1 = bx0 - tie, by0 - tie, bx1 + tie, by1 + tie
    tap_ring(drawing, bulk, bx0, by0, bx1, by1, "p" if kind == "n" else "n")
    bx0, by0, bx1, by1 = bx0 - RING, by0 - RING, bx1 + RING, by1 + RING
    if kind == "p":
        bx0, by0, bx1, by1 = bx0 - WELL, by0 - WELL, bx1 + WELL, by1 + WELL
        drawing.rect("NWell", bx0, by0, bx1, by1)
    else:
        # Kit isolbox: deep n-well under the p-well, closed by an n-well ring.
        # Its diode recognition layer is left out: the well junction is no
        # schematic device here.
        bx0, by0, bx1, by1 = bx0 - 1.0, by0 - 1.0, bx1 + 1.0, by1 + 1.0
        length, width = snap(bx1 - bx0 + 2.1), snap(by1 - by0 + 2.1)
        box = kit_cell(drawing, pya, "isolbox", {"l": f"{length}u", "w": f"{width}u", "cont_ring": "O"},
                       drop_layers=[(99, 31)])
        drawing.place(box, bx0, by0)
        # Thick oxide stops inside the isolbox ring, whose tie has only the
        # thin-oxide n-well enclosure
        drawing.rect("ThickGateOx", bx0 + 0.1, by0 + 0.1, bx1 - 0.1, by1 - 0.1)
        drop(drawing, bulk, bx0 - 0.54, by1 + 0.54, "Metal1")
        bx0, by0, bx1, by1 = bx0 - 1.05, by0 - 1.05, bx1 + 1.05, by1 + 1.05
    bx0, by0, bx1, by1 = bx0 - 1.0, by0 - 1.0, bx1 + 1.0, by1 + 1.0
    tap_ring(drawing, "VSS", bx0, by0, bx1, by1, "p")
    if kind == "p":
        drawing.rect("ThickGateOx", bx0 - RING - 0.5, by0 - RING - 0.5, bx1 + RING + 0.5, by1 + RING + 0.5)
    return bx1 + RING, by1 + RING


def main(out_path):
    pya = load_kit()
    drawing = Drawing("pump_core")

    # Devices in groups under their capacitor column
    device_top = 0.0
    for column, groups in enumerate(COLUMNS):
        x = column * COLUMN_PITCH
        for names in groups:
            right, top = draw_group(drawing, pya, names, x, 0.0)
            x = right + 2.0
            device_top = max(device_top, top)
        if column < len(COLUMNS) - 1 and x > (column + 1) * COLUMN_PITCH:
            raise ValueError(f"column {column} runs to {x:.2f}, past the next column")

    # Channel: one Metal4 track a net
    track_y = {}
    y = device_top + 3.0
    for net, width in TRACKS:
        track_y[net] = (y, y + width)
        y += width + 0.8
    channel_top = y

    # Capacitor columns: units one above the other, same orientation
    cap_bottom = channel_top + 6.0
    cap_drops = []
    for column, (node, plate, units, side) in enumerate(CAPACITORS):
        x0 = column * COLUMN_PITCH + 4.0
        unit = kit_cell(drawing, pya, "cmim", {"w": f"{side}u", "l": f"{side}u"})
        strap = 10.0
        sx0, sx1 = x0 + side / 2 - strap / 2, x0 + side / 2 + strap / 2
        for index in range(units):
            y0 = cap_bottom + index * (side + UNIT_GAP)
            drawing.place(unit, x0, y0)
            # Plate: the unit's Metal5 joined to the next by a wide strap
            if index < units - 1:
                drawing.rect("Metal5", x0 + 10, y0 + side, x0 + side - 10, y0 + side + UNIT_GAP)
            # Top plate up to TopMetal2
            drawing.cuts("TopVia2", sx0 + 0.5, y0 + 1.0, sx1 - 0.5, y0 + side - 1.0)
        top = cap_bottom + units * side + (units - 1) * UNIT_GAP
        drawing.rect("TopMetal2", sx0, track_y[node][0] - 1.0, sx1, top - 0.5)

        # Port tab on the plate
        drawing.rect("Metal5", x0 + side / 2 - 10, top, x0 + side / 2 + 10, top + 6.0)
        label(drawing, plate, "Metal5", x0 + side / 2 - 10, top + 1.0, x0 + side / 2 + 10, top + 6.0)

        # Pump node down to its track
        ty0, ty1 = track_y[node]
        px0, px1 = sx0 + 1.0, sx1 - 1.0
        drawing.rect("TopMetal1", px0, ty0 - 1.0, px1, ty1 + 1.0)
        drawing.cuts("TopVia2", px0 + 0.5, ty0 - 0.5, px1 - 0.5, ty1 + 0.5)
        drawing.rect("Metal5", px0, ty0 - 1.0, px1, ty1 + 1.0)
        drawing.cuts("TopVia1", px0 + 0.42, ty0 - 0.58, px1 - 0.42, ty1 + 0.58)
        drawing.cuts("Via4", px0 + 0.1, ty0 + 0.1, px1 - 0.1, ty1 - 0.1)
        cap_drops.append((node, px0, px1))

        # Plate node down to its track where a device needs it
        if plate in track_y:
            ty0, ty1 = track_y[plate]
            qx0, qx1 = x0 + 4.0, x0 + 8.0
            drawing.rect("Metal5", qx0, ty0, qx1, cap_bottom)
            drawing.cuts("Via4", qx0 + 0.1, ty0 + 0.1, qx1 - 0.1, ty1 - 0.1)
            cap_drops.append((plate, qx0, qx1))

    # Drops up to the tracks
    spans = {}
    for net, x, y0 in drawing.drops:
        ty0, ty1 = track_y[net]
        drawing.rect("Metal3", x - DROP / 2, y0 - PAD / 2, x + DROP / 2, ty1 - 0.05)
        drawing.cuts("Via3", x - PAD / 2, ty0 + 0.05, x + PAD / 2, ty1 - 0.05)
        spans.setdefault(net, []).extend([x - PAD / 2, x + PAD / 2])
    for net, xa, xb in cap_drops:
        spans.setdefault(net, []).extend([xa, xb])
    check_drops(drawing.drops)

    # Tracks; ports on them reach the left edge
    left = -6.0
    for net, _ in TRACKS:
        xs = spans.get(net)
        if not xs:
            raise ValueError(f"track {net} has no connection")
        ty0, ty1 = track_y[net]
        x0 = left if net in PORTS else min(xs)
        drawing.rect("Metal4", x0, ty0, max(xs), ty1)
        if net in PORTS:
            label(drawing, net, "Metal4", left, ty0, left + 2.0, ty1)
        else:
            text(drawing, net, "Metal4", min(xs), ty0, ty1)

    os.makedirs(os.path.dirname(out_path) or ".", exist_ok=True)
    drawing.library.write_gds(out_path)
    print(f"pump_core: {len(DEVICES)} devices, {len(drawing.drops)} drops, written {out_path}")


def check_drops(drops):
    """Drops of different nets must not touch."""
    ordered = sorted(drops, key=lambda d: d[1])
    for (net_a, xa, _), (net_b, xb, _) in zip(ordered, ordered[1:]):
        if xb - xa < DROP + 0.3 and net_a != net_b:
            raise ValueError(f"drops {net_a} at {xa:.3f} and {net_b} at {xb:.3f} overlap")


def label(drawing, net, layer, x0, y0, x1, y1):
    number, _ = LAYERS[layer]
    drawing.rect((number, 2), x0, y0, x1, y1)
    text(drawing, net, layer, x0, y0, y1)


def text(drawing, net, layer, x, y0, y1):
    number, _ = LAYERS[layer]
    drawing.top.add(gdstk.Label(net, (snap(x + 0.5), snap((y0 + y1) / 2)), layer=number, texttype=25))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/pump_core.gds")
