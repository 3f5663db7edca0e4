"""The continuous-pumping table of the model start bench against known answers."""

import numpy as np
import pytest

from purepump import model_start
from purepump.waveform import MeasurementError


def ramp(rate=1e6, start=0.0, stop=4e-6):
    """VOUT rising at RATE V/s from START, and an output current that is
    the level in uA times 100 plus a ripple that whole cycles cancel."""
    time = np.linspace(0.0, stop, 40001)
    vout = start + rate * time
    current = 100e-6 * vout + 20e-6 * np.sin(2 * np.pi * 20e6 * (time - 10e-9))
    return time, vout, current


def test_level_currents_known_answer():
    print("table: mean over four whole cycles about each level's crossing")
    time, vout, current = ramp()
    table = model_start.level_currents(time, vout, current)
    for name, level in model_start.LEVELS:
        # the window's centre lies within half a cycle of the crossing
        assert table[name] == pytest.approx(100e-6 * level, abs=100e-6 * 0.5 * 50e-9 * 1e6 + 1e-9)


def test_level_currents_from_above_the_lowest_level():
    print("table: a level below the first cycles' output takes the first cycles")
    time, vout, current = ramp(start=0.5)
    table = model_start.level_currents(time, vout, current)
    assert table["I_0V3"] == pytest.approx(100e-6 * (0.5 + 1e6 * 110e-9), rel=1e-3)


def test_level_currents_refuse():
    print("table: a level reached too late, or no current, fails")
    time, vout, current = ramp(stop=2.9e-6)
    with pytest.raises(MeasurementError):
        model_start.level_currents(time, vout, current)
    time, vout, current = ramp()
    with pytest.raises(MeasurementError):
        model_start.level_currents(time, vout, -current)


def test_start_header():
    print("table: the macro names every level and sets CONT_TABLE")
    table = {name: 1e-4 * (k + 1) for k, (name, _) in enumerate(model_start.LEVELS)}
    text = model_start.start_header(table)
    assert text.startswith("`define PUREPUMP_START .CONT_TABLE(1'b1), ")
    for name, _ in model_start.LEVELS:
        assert f".{name}(" in text
    table["I_1V0"] = float("nan")
    with pytest.raises(MeasurementError):
        model_start.start_header(table)
