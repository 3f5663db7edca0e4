"""Figures of the whole-circuit benches, printed as name = number.

Run by signoff after each deck, in the project's root, with SIGNOFF_DIR set
to the run folder where the deck wrote BENCH.raw.
"""

import glob
import os
import sys

import numpy as np

from purepump import level, measure, netlist, stress
from purepump.waveform import MeasurementError, read_raw

CLOCK_PERIOD = 50e-9
START_LEVEL = 2.85
# lowest mean of each output level, by sel: 3.0 V and 3.3 V less 150 mV
LEVEL_LOW = {0: 2.85, 1: 3.15}
SETTLE_AFTER_START = 3e-6
REGULATION_SETTLE = 0.5e-6
NO_LOAD = 1e-7


# supply sources of the whole-circuit benches: one for the top cell, or one a
# block in the regulation bench (bench/supply_split.inc)
SUPPLY = {"supply": "vdd"}
BLOCK_SUPPLIES = {
    "drivers": "vdd_drivers",
    "core": "vdd_core",
    "clock": "vdd_clock",
    "comparator": "vdd_compare",
}
DIVIDER_AMMETER = "vdivider"


def supply_sources(wave):
    """The bench's supply sources by part: the top cell's one, or one a block."""
    return SUPPLY if f"i({SUPPLY['supply']})" in wave else BLOCK_SUPPLIES


def supplies(wave):
    """Power that each supply source delivers, by part."""
    return {part: wave[f"v({source})"] * -wave[f"i({source})"] for part, source in supply_sources(wave).items()}


def clock_window(wave, start):
    """Every whole skip period after start, at least one."""
    source = next(iter(supply_sources(wave).values()))
    vdd = float(np.median(wave[f"v({source})"]))
    return measure.skip_window(wave.time, wave["v(xdut.gclk)"], vdd / 2, CLOCK_PERIOD, start, least=1)


def regulated_figures(wave, start):
    begin, end = clock_window(wave, start)
    vout = wave["v(vout)"]
    parts = supplies(wave)
    split = measure.power_split(wave.time, parts, begin, end)
    supply_power = sum(parts.values())
    figures = {
        "vout_mean_v": measure.mean(wave.time, vout, begin, end),
        "ripple_mv": 1e3 * measure.ripple(wave.time, vout, begin, end),
        "pin_uw": 1e6 * split["total"],
        "window_us": 1e6 * (end - begin),
    }
    iload = wave["i(vsense)"]
    load_power = vout * iload
    load = measure.mean(wave.time, load_power, begin, end)
    if len(parts) > 1:
        for part in parts:
            figures[f"p_{part}_uw"] = 1e6 * split[part]
        divider = measure.mean(wave.time, vout * wave[f"i({DIVIDER_AMMETER})"], begin, end)
        if divider <= 0:
            raise MeasurementError(f"the divider takes no power from VOUT ({divider:g} W)")
        figures["p_divider_uw"] = 1e6 * divider
        figures["p_load_uw"] = 1e6 * load
        # what the plates and the core's input take beyond what reaches VOUT
        figures["p_pump_loss_uw"] = 1e6 * (split["drivers"] + split["core"] - divider - load)
    if measure.mean(wave.time, iload, begin, end) > NO_LOAD:
        figures["efficiency_pct"] = measure.efficiency(wave.time, load_power, supply_power, begin, end)
    return figures, begin, end


def selected_level():
    """The run's output level, sel, as signoff gives it; 0 when unset."""
    text = os.environ.get("SIGNOFF_SEL", "0")
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"SIGNOFF_SEL is {text!r}, not a number") from None
    if value not in LEVEL_LOW:
        raise MeasurementError(f"SIGNOFF_SEL is {text}: no such level ({', '.join(map(str, LEVEL_LOW))})")
    return int(value)


def startup(wave, run_dir):
    """Time to 2.85 V, time to the selected level's lowest mean (2.85 V or
    3.15 V), and the mean from 3 us after the later one."""
    level = LEVEL_LOW[selected_level()]
    t_start = measure.crossing_time(wave.time, wave["v(vout)"], START_LEVEL)
    t_level = measure.crossing_time(wave.time, wave["v(vout)"], level)
    figures, _, _ = regulated_figures(wave, t_level + SETTLE_AFTER_START)
    return {
        "t_start_us": 1e6 * t_start,
        "t_level_us": 1e6 * t_level,
        "vout_settled_v": figures["vout_mean_v"],
        "ripple_settled_mv": figures["ripple_mv"],
    }


def regulation_start(wave):
    """Start of the window: at load, after the skip-state .ic settles; at no
    load, the record's start, whose .ic is a state of the settled skip orbit
    taken in the idle gap before a burst."""
    if measure.mean(wave.time, wave["i(vsense)"], wave.time[0], wave.time[-1]) > NO_LOAD:
        return REGULATION_SETTLE
    return float(wave.time[0])


def regulation(wave, run_dir):
    figures, _, _ = regulated_figures(wave, regulation_start(wave))
    return figures


def idle_power(wave, run_dir):
    figures, _, _ = regulated_figures(wave, regulation_start(wave))
    return {"pin_uw": figures["pin_uw"], "vout_mean_v": figures["vout_mean_v"]}


def level_select_rise(wave):
    """The one rising edge of SEL at VDD/2 in a run where it never falls."""
    vdd = float(np.median(wave[f"v({SUPPLY['supply']})"]))
    rises = measure.rising_edges(wave.time, wave["v(sel)"], vdd / 2)
    falls = measure.falling_edges(wave.time, wave["v(sel)"], vdd / 2)
    if rises.size != 1 or falls.size != 0:
        raise MeasurementError(f"SEL rises {rises.size} and falls {falls.size} times, not once and never")
    return float(rises[0])


def stress_figures(wave, run_dir):
    files = sorted(glob.glob(os.path.join(run_dir, "*.sp")) + glob.glob(os.path.join(run_dir, "*.spice")))
    found = netlist.devices(files, prefix="sg13_hv_")
    # largest terminal voltage at each level: SEL low up to its edge, high
    # from it; the two windows cover the run, so the worst of both is the run's
    rise = level_select_rise(wave)
    tops = {name: stress.terminal_stress(wave, found, **window)[0]
            for name, window in (("sel0", {"stop": rise}), ("sel1", {"start": rise}))}
    worst = max(tops.values(), key=lambda top: top[0])
    print(f"worst device: {worst[1]} v{worst[2]} at {1e6 * worst[3]:.3f} us of {len(found)} high-voltage devices")
    levels = {}
    for name, top in tops.items():
        print(f"worst device at {name}: {top[1]} v{top[2]} {top[0]:.4f} V at {1e6 * top[3]:.3f} us")
        levels[f"hv_max_{name}_v"] = top[0]

    every = netlist.devices(files, prefix="sg13_")
    nplus, pplus, isolated = stress.junction_bias(wave, every)
    print(f"lowest n region in the substrate: {nplus[1]}, largest p+ forward bias: {pplus[1]}")
    figures = {
        "hv_max_v": worst[0],
        **levels,
        "hv_devices": len(found),
        "mos_devices": len(every),
        "nplus_min_v": nplus[0],
        "pplus_forward_max_v": pplus[0],
    }
    if isolated is not None:
        print(f"largest isolated p-well forward bias: {isolated[1]}")
        figures["isolated_forward_max_v"] = isolated[0]
    return figures


def level_change(wave, run_dir):
    vdd = float(np.median(wave["v(vdd)"]))
    return level.level_change(wave.time, wave["v(vout)"], wave["v(sel)"], wave["v(ready)"], vdd)


BENCHES = {
    "startup": startup,
    "regulation": regulation,
    "idle_power": idle_power,
    "stress": stress_figures,
    "level_change": level_change,
}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m purepump.post {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    bench = argv[1]
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        print("error: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        wave = read_raw(os.path.join(run_dir, f"{bench}.raw"))
        figures = BENCHES[bench](wave, run_dir)
    except MeasurementError as error:
        print(f"error: {bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
