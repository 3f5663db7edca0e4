import os

from purepump.netlist import read_netlist

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOP = os.path.join(ROOT, "netlist", "purepump.sp")
SPLIT = os.path.join(ROOT, "bench", "supply_split.inc")

# the split top's own pins and the top cell's nets they stand for
JOINED = {
    "vdd_drivers": "vdd",
    "vdd_core": "vdd",
    "vdd_clock": "vdd",
    "vdd_compare": "vdd",
    "divider_top": "vout",
}


def instances(subcircuit, rename):
    """Instance name, nets and cell of each line, nets renamed."""
    found = set()
    for fields in subcircuit["lines"]:
        words = [word.lower() for word in fields if "=" not in word]
        nets = tuple(rename.get(net, net) for net in words[1:-1])
        found.add((words[0], nets, words[-1]))
    return found


def test_split_top_holds_the_top_cells_instances():
    top, _ = read_netlist([TOP])
    split, _ = read_netlist([SPLIT])
    print(f"comparing {TOP} with {SPLIT}")
    expected = instances(top["purepump"], {})
    assert len(expected) == 6
    assert instances(split["purepump_split"], JOINED) == expected


def test_split_pins_are_tied_to_the_supply_and_vout():
    with open(SPLIT) as handle:
        lines = [line.split() for line in handle if line.strip() and not line.startswith(("*", "+", "."))]
    sources = {fields[1].lower(): fields[2:] for fields in lines if fields[0].lower().startswith("v")}
    for pin, net in JOINED.items():
        if net == "vdd":
            assert sources[pin] == ["0", "{vdd}"], pin
    assert sources["vout"] == ["divider_top", "0"]
