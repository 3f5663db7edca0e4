"""Skip-state snapshot: the analog .ic lines of bench/skip_state.inc.

Reads one long no-load run a corner and level (the skip_orbit bench at SEL
low and high), finds the last whole skip period, and takes every saved node
at one instant of the idle gap before the burst that ends it: in the clock
cycle in which the output falls through MARGIN above its level at that
burst's first clock edge, 2 ns before the comparator clock falls, as the
bench stands before its first clock edge. The .ic lines of the file that set
registers and latches are kept as they are; only the lines on the nodes
below are written, each picking its value by VDD (the corner) and by the
deck's parameter sel (the level).

    python3 -m purepump.snapshot bench/skip_state.inc \\
        slow.sel0=RUN.raw:0.02 tt.sel0=RUN.raw:0.02 fast.sel0=RUN.raw:0.02 \\
        slow.sel1=RUN.raw:0.02 tt.sel1=RUN.raw:0.02 fast.sel1=RUN.raw:0.02
"""

import sys

import numpy as np

from purepump import measure
from purepump.waveform import MeasurementError, read_raw

CLOCK_PERIOD = 50e-9
BEFORE_FALL = 2e-9
# the last two whole skip periods must agree this well: the snapshot is
# taken before the burst that ends the last one. A settled orbit's period
# still moves by a clock cycle (5.50 or 5.55 us at fast), and its mean by up
# to 0.3 mV with it (skip_orbit at fast, SEL low, 40 us), so 0.5 mV
SETTLED_PERIODS = 1
SETTLED_PERIOD_REL = 0.02
SETTLED_MEAN = 0.5e-3
SETTLED_RIPPLE = 0.3e-3

# node in the bench, column in the run; in the order of the file
NODES = [
    ("vref", "v(vref)"),
    ("vout", "v(vout)"),
    ("xdut.vfb", "v(xdut.vfb)"),
    ("xdut.xdivider.t1", "v(xdut.xdivider.t1)"),
    ("xdut.xdivider.t2", "v(xdut.xdivider.t2)"),
    ("xdut.xdivider.t3", "v(xdut.xdivider.t3)"),
    ("xdut.xcore.n1", "v(xdut.xcore.n1)"),
    ("xdut.xcore.n2", "v(xdut.xcore.n2)"),
    ("xdut.xcore.n3", "v(xdut.xcore.n3)"),
    ("xdut.xcore.n4", "v(xdut.xcore.n4)"),
    ("xdut.xcore.w3", "v(xdut.xcore.w3)"),
    ("xdut.xcore.wo", "v(xdut.xcore.wo)"),
    ("xdut.xcore.wr", "v(xdut.xcore.wr)"),
    ("xdut.xcore.g1", "v(xdut.xcore.g1)"),
    ("xdut.xcore.g2", "v(xdut.xcore.g2)"),
    ("xdut.xcore.g3", "v(xdut.xcore.g3)"),
    ("xdut.xcore.go", "v(xdut.xcore.go)"),
    ("xdut.xcore.m3", "v(xdut.xcore.m3)"),
]
CLOCK = "v(xdut.gclk)"
COMPARATOR_CLOCK = "v(xdut.cmpclk)"
OUTPUT = "v(vout)"
SUPPLY = "v(vdd_core)"

# corner by its supply, lowest first; the file picks a corner by VDD
CORNER_VDD = {"slow": 1.08, "tt": 1.2, "fast": 1.32}

# level by the divider's ratio, VOUT over the tap; the file picks a level by sel
LEVEL_RATIO = {0: 4.956, 1: 5.456}
LEVEL_RATIO_REL = 0.02
TAP = "v(xdut.vfb)"


def burst_starts(time, clock, level, period=CLOCK_PERIOD):
    """First clock edge of each burst: an edge after a gap of more than 1.5
    periods, or the first edge of the record."""
    edges = measure.rising_edges(time, clock, level)
    if edges.size == 0:
        raise MeasurementError("no clock edge")
    return edges[measure.burst_begins(time, edges, period)]


def falling_edges(time, values, level):
    return measure.rising_edges(time, -values, -level)


def settled_periods(wave, vdd):
    """Whole skip periods of the record, each (begin, end, mean, ripple); the
    last SETTLED_PERIODS + 1 must agree."""
    starts = burst_starts(wave.time, wave[CLOCK], vdd / 2)
    if starts.size < SETTLED_PERIODS + 2:
        raise MeasurementError(f"{starts.size} bursts: fewer than {SETTLED_PERIODS + 1} whole skip periods")
    vout = wave[OUTPUT]
    periods = []
    for begin, end in zip(starts[:-1], starts[1:]):
        periods.append((float(begin), float(end),
                        measure.mean(wave.time, vout, begin, end),
                        measure.ripple(wave.time, vout, begin, end)))
    last = periods[-(SETTLED_PERIODS + 1):]
    lengths = [end - begin for begin, end, _, _ in last]
    means = [item[2] for item in last]
    ripples = [item[3] for item in last]
    if (max(lengths) - min(lengths)) > SETTLED_PERIOD_REL * max(lengths) \
            or max(means) - min(means) > SETTLED_MEAN or max(ripples) - min(ripples) > SETTLED_RIPPLE:
        raise MeasurementError(
            f"skip periods not settled: {', '.join(f'{1e6 * x:.3f} us' for x in lengths)}, "
            f"means {', '.join(f'{x:.5f}' for x in means)} V, ripple {', '.join(f'{1e3 * x:.2f}' for x in ripples)} mV")
    return periods


def level(wave, begin, end):
    """The run's level (sel), from its divider ratio over a window."""
    for name in (OUTPUT, TAP):
        if name not in wave:
            raise MeasurementError(f"{wave.source}: {name} not saved")
    tap = measure.mean(wave.time, wave[TAP], begin, end)
    if tap <= 0:
        raise MeasurementError(f"tap at {tap:g} V: no divider ratio")
    ratio = measure.mean(wave.time, wave[OUTPUT], begin, end) / tap
    for sel, nominal in LEVEL_RATIO.items():
        if abs(ratio / nominal - 1) < LEVEL_RATIO_REL:
            return sel, ratio
    raise MeasurementError(f"divider ratio {ratio:.4f} is that of no level ({', '.join(map(str, LEVEL_RATIO.values()))})")


def snapshot(wave, margin):
    """State of every node at the snapshot instant before the last burst.

    Returns the node values by bench name, and the instant, the burst and the
    burst level."""
    for name in [CLOCK, COMPARATOR_CLOCK, OUTPUT, SUPPLY] + [column for _, column in NODES]:
        if name not in wave:
            raise MeasurementError(f"{wave.source}: {name} not saved")
    if not 0 < margin < 0.1:
        raise MeasurementError(f"margin {margin:g} V out of range")
    time = wave.time
    vdd = float(np.median(wave[SUPPLY]))
    periods = settled_periods(wave, vdd)
    previous, burst = periods[-1][0], periods[-1][1]
    vout = wave[OUTPUT]
    level = float(np.interp(burst, time, vout))
    # the output's last fall through level + margin before the burst
    gap = (time > previous) & (time < burst)
    above = gap & (vout >= level + margin)
    if not np.any(above):
        raise MeasurementError(f"the output never stands {1e3 * margin:g} mV above its burst level in the gap")
    index = np.nonzero(above)[0][-1]
    target = level + margin
    fraction = (vout[index] - target) / (vout[index] - vout[index + 1])
    crossing = float(time[index] + fraction * (time[index + 1] - time[index]))
    falls = falling_edges(time, wave[COMPARATOR_CLOCK], vdd / 2)
    falls = falls[(falls > crossing) & (falls < burst)]
    if falls.size == 0:
        raise MeasurementError("no comparator clock edge between the crossing and the burst")
    instant = float(falls[0] - BEFORE_FALL)
    state = {node: float(np.interp(instant, time, wave[column])) for node, column in NODES}
    return state, {"instant": instant, "burst": burst, "level": level, "vdd": vdd, "periods": periods}


def vdd_expression(values):
    """Values of slow, tt and fast, picked by VDD."""
    corners = list(CORNER_VDD)
    lows = [(CORNER_VDD[a] + CORNER_VDD[b]) / 2 for a, b in zip(corners, corners[1:])]
    text = [f"{values[corner]:.5f}" for corner in corners]
    return f"vdd < {lows[0]:g} ? {text[0]} : (vdd < {lows[1]:g} ? {text[1]} : {text[2]})"


def ic_lines(states):
    """One .ic line a node, each picking its value by sel, then by VDD.

    states: node values by (corner, sel), every corner at every level."""
    wanted = {(corner, sel) for corner in CORNER_VDD for sel in LEVEL_RATIO}
    if set(states) != wanted:
        missing = sorted(f"{corner}.sel{sel}" for corner, sel in wanted - set(states))
        extra = sorted(f"{corner}.sel{sel}" for corner, sel in set(states) - wanted)
        raise MeasurementError(f"snapshot needs every corner at both levels: missing {missing}, unknown {extra}")
    lines = []
    for node, _ in NODES:
        low, high = (vdd_expression({corner: states[corner, sel][node] for corner in CORNER_VDD})
                     for sel in sorted(LEVEL_RATIO))
        lines.append(f".ic v({node})={{sel < 0.5 ? ({low}) : ({high})}}")
    return lines


def analog_line(line):
    """An .ic line that sets only nodes this generator writes."""
    if not line.lower().startswith(".ic"):
        return False
    nodes = [part.split(")")[0] for part in line.split("v(")[1:]]
    names = {node for node, _ in NODES}
    return bool(nodes) and all(node in names for node in nodes)


def header(sources):
    text = [
        "* skip-mode idle state at no load, SEL low and high",
        "* Generated by python3 -m purepump.snapshot (make skip-state) from the",
        "* skip_orbit runs; the .ic lines on registers and latches are not.",
        "* Every node that holds charge, read from a no-load run of each corner",
        "* (slow, tt, fast, picked by VDD) at each level (sel 0 for 3.0 V, 1 for",
        "* 3.3 V, picked by the deck's sel) in its last whole skip period: in",
        "* the clock cycle in which the output falls through a margin above its",
        "* level at the next burst, 2 ns before the comparator clock falls, as it",
        "* stands before the first clock edge here. Margins, runs and the last",
        "* period of each run:",
    ]
    for (corner, sel), (path, margin, info) in sorted(sources.items(), key=lambda item: (item[0][1], CORNER_VDD[item[0][0]])):
        begin, end, mean, ripple = info["periods"][-1]
        text.append(f"* {corner}, sel {sel}: {1e3 * margin:g} mV, {1e6 * (info['burst'] - info['instant']):.2f} us before the"
                    f" burst at {1e6 * info['burst']:.2f} us of {path}")
        text.append(f"*   period {1e6 * (end - begin):.2f} us, mean {mean:.5f} V, ripple {1e3 * ripple:.2f} mV,"
                    f" divider ratio {info['ratio']:.4f}")
    text += [
        "* Runs at load use the same state and skip their first 0.5 us. The",
        "* comparator's kickback moves VREF and the divider's tap by a few",
        "* millivolts within a cycle, and the tap settles over microseconds, so",
        "* the divider's string nodes and VREF are set at that phase too. P2 and P4",
        "* idle high, with ENQ set. The comparator's latch is set to a decision",
        "* against pumping: the operating point otherwise leaves it balanced, and",
        "* it resolves either way.",
    ]
    return text


def rewrite(template, sources):
    """The skip-state file with a new header and analog .ic lines; every
    other line of the template after its header (the leading comment
    lines up to the first blank line) is kept. The analog lines go where the
    template's last analog line stood."""
    lines = template.splitlines()
    first_ic = next((index for index, line in enumerate(lines) if line.lower().startswith(".ic")), None)
    if first_ic is None:
        raise MeasurementError("the template has no .ic line")
    # keep what follows the header: from its first blank line, or the first .ic
    first_blank = next((index for index, line in enumerate(lines[:first_ic]) if not line.strip()), first_ic)
    body = lines[first_blank:]
    places = [index for index, line in enumerate(body) if analog_line(line)]
    if not places:
        raise MeasurementError("the template has no analog .ic line to replace")
    new_lines = ic_lines({key: info["state"] for key, (_, _, info) in sources.items()})
    out = []
    for index, line in enumerate(body):
        if index == places[-1]:
            out.extend(new_lines)
        elif index not in places:
            out.append(line)
    head = header(sources)
    return "\n".join(head + out) + "\n"


def parse_source(item):
    """CORNER.selN=RUN.raw:MARGIN as corner, level, path and margin."""
    key, _, rest = item.partition("=")
    corner, _, level_name = key.partition(".")
    path, _, margin = rest.rpartition(":")
    levels = {f"sel{sel}": sel for sel in LEVEL_RATIO}
    if corner not in CORNER_VDD or level_name not in levels or not path:
        raise MeasurementError(f"bad source {item}: CORNER.selN=RUN.raw:MARGIN")
    return corner, levels[level_name], path, float(margin)


def main(argv):
    if len(argv) < 3:
        print(__doc__, file=sys.stderr)
        return 2
    target = argv[1]
    sources = {}
    try:
        for item in argv[2:]:
            corner, sel, path, margin = parse_source(item)
            if (corner, sel) in sources:
                raise MeasurementError(f"{corner}.sel{sel} given twice")
            wave = read_raw(path)
            state, info = snapshot(wave, margin)
            if abs(info["vdd"] - CORNER_VDD[corner]) > 0.01:
                raise MeasurementError(f"{path}: VDD {info['vdd']:g} V is not that of {corner}")
            begin, end, _, _ = info["periods"][-1]
            found, info["ratio"] = level(wave, begin, end)
            if found != sel:
                raise MeasurementError(f"{path}: divider ratio {info['ratio']:.4f} is that of sel {found}, not {sel}")
            info["state"] = state
            sources[corner, sel] = (path, margin, info)
            name = f"{corner}, sel {sel}"
            for begin, end, mean, ripple in info["periods"]:
                print(f"{name}: period {1e6 * begin:.3f} to {1e6 * end:.3f} us, mean {mean:.5f} V, ripple {1e3 * ripple:.2f} mV")
            print(f"{name}: snapshot at {1e6 * info['instant']:.4f} us, {1e9 * (info['burst'] - info['instant']):.0f} ns"
                  f" before the burst, burst level {info['level']:.5f} V, divider ratio {info['ratio']:.4f}")
        with open(target) as handle:
            text = rewrite(handle.read(), sources)
    except (MeasurementError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    with open(target, "w") as handle:
        handle.write(text)
    print(f"wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
