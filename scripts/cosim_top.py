#!/usr/bin/env python3
"""Verilog top that runs the routed skip-control netlist in d_cosim from a set state.

Usage: python3 scripts/cosim_top.py NETLIST.v STATE.inc OUT.v [--prefix PATH] [--top NAME]
"""

import argparse
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from verilog_to_spice import ANONYMOUS, CONSTANTS, REGISTER_CELL, NetlistError, parse_modules, spice_name  # noqa: E402

# the kit's flip-flops: state held by a UDP, reached through these pins
CLOCK, DATA, RESET = "CLK", "D", "RESET_B"
OUTPUT = "Q"
PREFIX = "xdut.xclock.xlogic"
WRAPPER = "skip_ctrl_cosim"
INSTANCE = "routed"
# ports in the order of the bench's bridges: inputs, then outputs
PORTS = "clk en pump gclk enq ready"


def read_state(path, prefix=PREFIX):
    """Register name (as the SPICE netlist names it, lower case) to 0 or 1,
    from the .ic lines on each register's slave latch (net5) and its
    complement (net2)."""
    latch = {}
    pattern = re.compile(rf"v\({re.escape(prefix)}\.(x\w+)\.(net5|net2)\)\s*=\s*(\{{vdd\}}|0)", re.I)
    with open(path) as handle:
        for line in handle:
            if not line.lower().startswith(".ic"):
                continue
            for register, node, value in pattern.findall(line):
                latch.setdefault(register.lower(), {})[node.lower()] = 0 if value == "0" else 1
    if not latch:
        raise NetlistError(f"{path}: no register .ic under {prefix}")
    state = {}
    for register, nodes in latch.items():
        if set(nodes) != {"net5", "net2"} or nodes["net5"] == nodes["net2"]:
            raise NetlistError(f"{path}: {register} needs net5 and its complement net2")
        state[register] = nodes["net5"]
    return state


def registers(module):
    """Each register cell: instance, SPICE name and its CLK, D, RESET_B and Q
    nets, named as scripts/verilog_to_spice.py names them."""
    found = []
    for cell, instance, pins in module["instances"]:
        if CLOCK not in pins or OUTPUT not in pins:
            continue
        extra = set(pins) - {CLOCK, DATA, RESET, OUTPUT, "Q_N"}
        if DATA not in pins or extra:
            raise NetlistError(f"{instance} ({cell}): pins {' '.join(sorted(pins))}, not a D flip-flop with reset")
        match = REGISTER_CELL.match(instance)
        if match:
            name = match.group(1)
        elif pins[OUTPUT] and not ANONYMOUS.match(pins[OUTPUT]):
            name = pins[OUTPUT]
        else:
            name = instance
        found.append({"instance": instance, "cell": cell, "name": ("x" + spice_name(name)).lower(),
                      "clock": pins[CLOCK], "data": pins[DATA], "reset": pins.get(RESET), "q": pins[OUTPUT]})
    if not found:
        raise NetlistError("no register in the netlist")
    names = [register["name"] for register in found]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise NetlistError(f"two registers named {' '.join(twice)}")
    return found


def escaped(name):
    """A Verilog identifier, escaped where it needs to be."""
    return name if re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$]*", name) else f"\\{name} "


def reference(net):
    """A hierarchical reference to a net of the logic instance; a bit of a bus as name[i]."""
    bus = re.fullmatch(r"(\w+)\[(\d+)\]", net)
    if bus:
        return f"{INSTANCE}.{escaped(bus.group(1))}[{bus.group(2)}]"
    return f"{INSTANCE}.{escaped(net)}"


def settle(requirements, net, value, why):
    """Add net = value to REQUIREMENTS; two different values on one net fail."""
    if requirements.get(net, value) != value:
        raise NetlistError(f"net {net} must be {requirements[net]} and {value} ({why})")
    requirements[net] = value


def generate(text, state, ports=PORTS, source="netlist", state_source="state"):
    modules = parse_modules(text)
    if len(modules) != 1:
        raise NetlistError(f"{len(modules)} modules; the routed netlist has one")
    name, module = next(iter(modules.items()))
    order = ports.split()
    if sorted(order) != sorted(module["order"]):
        raise NetlistError(f"ports {' '.join(module['order'])}, not {ports}")
    inputs = [bit for bit in order if module["directions"][bit] == "input"]
    outputs = [bit for bit in order if module["directions"][bit] == "output"]
    if order != inputs + outputs:
        raise NetlistError(f"ports {ports}: inputs must come before outputs")
    found = registers(module)

    # every register has a state, and every state a register
    names = {register["name"] for register in found}
    missing = sorted(names - set(state))
    extra = sorted(set(state) - names)
    if missing:
        raise NetlistError(f"{state_source}: no state for the register(s) {' '.join(missing)}")
    if extra:
        raise NetlistError(f"{state_source}: state for {' '.join(extra)}, which the netlist does not hold")

    # what the skip state needs: each D at its register's value, each reset released
    needs = {}
    for register in found:
        target = state[register["name"]]
        settle(needs, register["data"], target, f"D of {register['instance']}")
        if register["reset"] is not None:
            settle(needs, register["reset"], 1, f"RESET_B of {register['instance']}")
    clocks = sorted({register["clock"] for register in found})
    for clock in clocks:
        if clock in needs:
            raise NetlistError(f"clock {clock} is also a D or RESET_B")
    for net, value in needs.items():
        if net in CONSTANTS and int(net[-1]) != value:
            raise NetlistError(f"{net} is tied where the skip state needs {value}")
    port_needs = {net: value for net, value in needs.items() if net in inputs}
    forced = {net: value for net, value in needs.items() if net not in inputs and net not in CONSTANTS}
    for net in forced:
        if net in outputs:
            raise NetlistError(f"{net} is an output port and a register's D or reset")
    forced_clocks = [clock for clock in clocks if clock not in inputs]
    # an output driven by a register's Q starts at that register's value
    q_of = {register["q"]: state[register["name"]] for register in found}
    out_value = {port: q_of.get(port) for port in outputs}

    lines = [
        f"// {WRAPPER}: {name} from {source} with its registers' state set at t = 0",
        f"// generated by scripts/cosim_top.py from {source} and {state_source}; do not edit",
        "//",
        "// +skip sets the skip-mode state that skip_registers.inc gives the kit cells;",
        "// without it, the reset state, as with EN low. An output that a register",
        "// holds high in the skip state leaves inverted with +skip, since the",
        "// bridges hold every output low in the operating point; the bench's bridge",
        "// inverts it back.",
        "`timescale 1ns/1ps",
        f"module {WRAPPER} ({', '.join(inputs + outputs)});",
        f"    input {', '.join(inputs)};",
        f"    output {', '.join(outputs)};",
        "",
        "    reg skip = 1'b0;",
        "    reg hold = 1'b1;",
    ]
    for port in inputs:
        lines.append(f"    reg {port}_set = 1'b0;")
        lines.append(f"    reg {port}_level;")
    lines.append("    // Inputs keep their last level while the bridge reads one between its")
    lines.append("    // thresholds as unknown: a clock passing through x leaves a kit")
    lines.append("    // flip-flop unknown where D differs from Q, on its falling edge too")
    for port in inputs:
        lines.append(f"    always @({port}) if ({port} === 1'b0 || {port} === 1'b1) {port}_level = {port};")
    for port in inputs:
        lines.append(f"    wire {port}_in = hold ? {port}_set : {port}_level;")
    for port in outputs:
        lines.append(f"    wire {port}_q;")
    connections = ", ".join(f".{port}({port}_in)" for port in inputs) + ", " + \
        ", ".join(f".{port}({port}_q)" for port in outputs)
    lines += ["", f"    {name} {INSTANCE} ({connections});", ""]
    lines.append("    // Outputs: held at the set state until the state is set")
    for port in outputs:
        value = out_value[port]
        if value is None:
            lines.append(f"    assign {port} = hold ? 1'b0 : {port}_q;")
        else:
            flip = "skip" if value else "1'b0"
            lines.append(f"    assign {port} = (hold ? (skip & 1'b{value}) : {port}_q) ^ {flip};")

    lines += ["", "    initial begin", '        skip = $test$plusargs("skip");', "        if (skip) begin"]
    lines.append("            // D of each register at its state, its reset released, clocks low")
    for port, value in sorted(port_needs.items()):
        lines.append(f"            {port}_set = 1'b{value};")
    for net, value in sorted(forced.items()):
        lines.append(f"            force {reference(net)} = 1'b{value};")
    for clock in forced_clocks:
        lines.append(f"            force {reference(clock)} = 1'b0;")
    lines.append("            // one rising clock edge on every register")
    lines.append("            #0.001;")
    for clock in clocks:
        if clock in inputs:
            lines.append(f"            {clock}_set = 1'b1;")
        else:
            lines.append(f"            force {reference(clock)} = 1'b1;")
    lines.append("            #0.001;")
    for clock in clocks:
        if clock in inputs:
            lines.append(f"            {clock}_set = 1'b0;")
        else:
            lines.append(f"            release {reference(clock)};")
    lines.append("            #0.001;")
    for net in sorted(forced):
        lines.append(f"            release {reference(net)};")
    lines.append("        end else begin")
    lines.append("            // reset: every input low, as with EN low before the first clock edge")
    for port in inputs:
        lines.append(f"            {port}_set = 1'b0;")
    lines.append("            #0.003;")
    lines.append("        end")
    lines.append("        #0.001;")
    lines.append("        // the inputs as they stand, since a level held from t = 0 raises no event")
    for port in inputs:
        lines.append(f"        {port}_level = {port};")
    lines.append("        hold = 1'b0;")
    lines.append("        // each register must hold its state, or the run stops")
    for register in found:
        value = f"(skip ? 1'b{state[register['name']]} : 1'b0)"
        path = f"{INSTANCE}.{escaped(register['instance'])}.{OUTPUT}"
        lines.append(f"        if ({path} !== {value})")
        lines.append(f'            $fatal(1, "{WRAPPER}: {register["name"]} holds %b, not %b", {path}, {value});')
    lines += ["    end", "endmodule", ""]
    return "\n".join(lines), found


def main(argv):
    arguments = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    arguments.add_argument("verilog")
    arguments.add_argument("state")
    arguments.add_argument("out")
    arguments.add_argument("--prefix", default=PREFIX, help="instance path of the logic in the .ic lines")
    arguments.add_argument("--ports", default=PORTS, help="the top's ports in order, inputs first")
    options = arguments.parse_args(argv[1:])
    try:
        with open(options.verilog) as handle:
            text = handle.read()
        state = read_state(options.state, options.prefix)
        top, found = generate(text, state, options.ports, source=options.verilog, state_source=options.state)
        for register in found:
            print(f"register {register['name']} ({register['instance']}): {state[register['name']]} in the skip state")
        os.makedirs(os.path.dirname(os.path.abspath(options.out)), exist_ok=True)
        with open(options.out, "w") as handle:
            handle.write(top)
        print(f"wrote {options.out}")
    except (NetlistError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
