"""Model start bench: the core's output current under continuous pumping from a cold start.

Run by signoff once for each corner, in the project's root, with
SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD and SIGNOFF_CAP set.
Writes model_start.svh, the model's continuous-pumping table, into SIGNOFF_DIR.
"""

import math
import os
import sys
import time

from purepump import measure
from purepump.model_bench import CLOCK_PERIOD, DECKS, environment, fill_deck, run_spice
from purepump.waveform import MeasurementError, read_raw

# output levels of the model's table, as its parameters name them
LEVELS = [("I_0V3", 0.3), ("I_0V6", 0.6), ("I_1V0", 1.0), ("I_1V5", 1.5), ("I_2V0", 2.0),
          ("I_2V5", 2.5), ("I_2V85", 2.85), ("I_3V0", 3.0)]
# whole clock cycles averaged about each level's crossing
CYCLES = 4
# first rising clock edge of the deck
FIRST_EDGE = 10e-9
START_LEVEL = 2.85


def level_currents(time_s, vout, current, levels=LEVELS, cycles=CYCLES, first=FIRST_EDGE, period=CLOCK_PERIOD):
    """Mean output current over CYCLES whole clock cycles about the time at
    which VOUT first rises through each level; a level below the first
    cycles' output takes the first cycles."""
    table = {}
    for name, level in levels:
        if vout[0] >= level:
            start = first
        else:
            crossing = measure.crossing_time(time_s, vout, level)
            start = max(first, first + round((crossing - first) / period - cycles / 2) * period)
        stop = start + cycles * period
        if stop > time_s[-1]:
            raise MeasurementError(f"the output reaches {level:g} V too late to average {cycles} cycles")
        table[name] = measure.mean(time_s, current, start, stop)
        if not table[name] > 0:
            raise MeasurementError(f"no output current at {level:g} V ({table[name]:g} A)")
    return table


def start_header(table):
    """The table as a Verilog macro for the model's testbenches."""
    items = []
    for name, _ in LEVELS:
        value = table[name]
        if not math.isfinite(value):
            raise MeasurementError(f"model parameter {name} is {value}")
        items.append(f".{name}({value:.6g})")
    return "`define PUREPUMP_START .CONT_TABLE(1'b1), " + ", ".join(items) + "\n"


def main():
    env = environment()
    folder = env["SIGNOFF_DIR"]
    started = time.time()
    deck = fill_deck(os.path.join(DECKS, "start.sp"), env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], folder)
    run_spice(deck, folder)
    wave = read_raw(os.path.join(folder, "start.raw"))
    vout = wave["v(vout)"]
    table = level_currents(wave.time, vout, wave["i(vsense)"])
    header = start_header(table)
    with open(os.path.join(folder, "model_start.svh"), "w") as handle:
        handle.write(header)
    print(header, end="")
    for name, level in LEVELS:
        print(f"i_{name[2:].lower()}_ua = {table[name] * 1e6:.6g}")
    print(f"t_core_start_us = {measure.crossing_time(wave.time, vout, START_LEVEL) * 1e6:.6g}")
    print(f"time_start_s = {time.time() - started:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as error:
        print(f"error: model start: {error}", file=sys.stderr)
        sys.exit(1)
