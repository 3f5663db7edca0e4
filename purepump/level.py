"""Figures of a level change: rise, fall, overshoot and READY's gap."""

import numpy as np

from purepump import measure
from purepump.waveform import MeasurementError

# lower edge of the 3.3 V +/- 150 mV window, met going up and left going down
WINDOW_EDGE = 3.15


def select_edges(time, sel, level):
    """The one rising and the one later falling edge of SEL, at level."""
    rises = measure.rising_edges(time, sel, level)
    falls = measure.falling_edges(time, sel, level)
    if rises.size != 1 or falls.size != 1:
        raise MeasurementError(f"SEL rises {rises.size} and falls {falls.size} times, not once each")
    if not falls[0] > rises[0]:
        raise MeasurementError(f"SEL falls at {falls[0]:g} before it rises at {rises[0]:g}")
    return float(rises[0]), float(falls[0])


def ready_low_time(time, ready, level, up, down):
    """How long READY is low between SEL rising (up) and falling (down).

    READY must be high at both edges: it was set in regulation at the old
    level and must be set again at the new one before SEL falls. No clear
    gives 0; every low stretch in between counts.
    """
    if np.interp(up, time, ready) < level:
        raise MeasurementError(f"READY is low when SEL rises at {up:g}")
    falls = measure.falling_edges(time, ready, level)
    falls = falls[(falls > up) & (falls < down)]
    if falls.size == 0:
        return 0.0
    rises = measure.rising_edges(time, ready, level)
    total = 0.0
    for fall in falls:
        after = rises[(rises > fall) & (rises < down)]
        if after.size == 0:
            raise MeasurementError(f"READY clears at {fall:g} and is not set again before SEL falls at {down:g}")
        total += float(after[0]) - fall
    return total


def level_change(time, vout, sel, ready, vdd, edge=WINDOW_EDGE):
    """t_rise_us, t_fall_us, vout_max_v and ready_low_us of one SEL pulse.

    SEL and READY are taken at half of vdd. The rise ends where VOUT first
    reaches edge after SEL rises, before SEL falls; the fall where VOUT first
    drops to edge after SEL falls. The overshoot is the largest VOUT from SEL
    rising to the end of the record.
    """
    half = vdd / 2.0
    up, down = select_edges(time, sel, half)
    if np.interp(up, time, vout) >= edge:
        raise MeasurementError(f"VOUT is at or above {edge:g} V already when SEL rises")
    try:
        above = measure.crossing_time(time, vout, edge, start=up)
    except MeasurementError:
        raise MeasurementError(f"VOUT never reaches {edge:g} V after SEL rises") from None
    if above >= down:
        raise MeasurementError(f"VOUT reaches {edge:g} V only at {above:g}, after SEL falls at {down:g}")
    if np.interp(down, time, vout) <= edge:
        raise MeasurementError(f"VOUT is at or below {edge:g} V already when SEL falls")
    try:
        below = measure.crossing_time(time, -vout, -edge, start=down)
    except MeasurementError:
        raise MeasurementError(f"VOUT never falls to {edge:g} V after SEL falls "
                               f"(lowest {vout[time >= down].min():g} V)") from None
    after = time >= up
    return {
        "t_rise_us": 1e6 * (above - up),
        "t_fall_us": 1e6 * (below - down),
        "vout_max_v": float(max(vout[after].max(), np.interp(up, time, vout))),
        "ready_low_us": 1e6 * ready_low_time(time, ready, half, up, down),
    }
