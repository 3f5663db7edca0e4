import math
import os

import numpy as np
import pytest

from purepump import level, measure, post
from purepump.waveform import MeasurementError, Waveform, read_raw

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def case(name):
    return os.path.join(CASES, name)


def figures_of(wave):
    return level.level_change(wave.time, wave["v(vout)"], wave["v(sel)"], wave["v(ready)"], 1.2)


def changed(name, change):
    """A level-change case's columns, changed, as a waveform."""
    wave = read_raw(case(name))
    columns = {key: wave[key].copy() for key in wave.names()}
    change(columns)
    return Waveform(columns)


def test_level_change_figures():
    print("level change: rise, fall, overshoot and READY's gap of the synthetic case")
    figures = figures_of(read_raw(case("level_change.raw")))
    assert figures["t_rise_us"] == pytest.approx(0.375, abs=1e-4)
    assert figures["t_fall_us"] == pytest.approx(4.0 * math.log(2.0), abs=1e-3)
    # the 3.40 V spike before SEL rises is not the overshoot
    assert figures["vout_max_v"] == pytest.approx(3.36, abs=1e-9)
    assert figures["ready_low_us"] == pytest.approx(0.75, abs=1e-4)


def test_ready_that_never_clears_gives_zero():
    figures = figures_of(read_raw(case("level_ready_high.raw")))
    assert figures["ready_low_us"] == 0.0
    assert figures["t_rise_us"] == pytest.approx(0.375, abs=1e-4)


def test_ready_not_set_again_is_an_error():
    print("level change: READY still low when SEL falls must fail")
    with pytest.raises(MeasurementError, match="not set again"):
        figures_of(read_raw(case("level_ready_stuck.raw")))


def test_ready_set_only_after_sel_falls_is_an_error():
    def late(columns):
        low = (columns["time"] > 1.215e-6) & (columns["time"] < 5.5e-6)
        columns["v(ready)"][low] = 0.0
    with pytest.raises(MeasurementError, match="not set again"):
        figures_of(changed("level_change.raw", late))


def test_output_short_of_the_window_is_an_error():
    print("level change: VOUT that never reaches 3.15 V must fail, not give a rise time")
    with pytest.raises(MeasurementError, match="never reaches 3.15"):
        figures_of(read_raw(case("level_short.raw")))


def test_output_that_does_not_come_back_is_an_error():
    def held(columns):
        columns["v(vout)"][columns["time"] > 5e-6] = 3.3
    with pytest.raises(MeasurementError, match="never falls to 3.15"):
        figures_of(changed("level_change.raw", held))


@pytest.mark.parametrize("first, second", [(3.36, 3.34), (3.34, 3.36)])
def test_overshoot_is_the_larger_peak_in_either_order(first, second):
    def peaks(columns):
        time = columns["time"]
        columns["v(vout)"] = np.where(np.abs(time - 1.905e-6) < 5e-9, first, np.minimum(columns["v(vout)"], 3.3))
        columns["v(vout)"][np.abs(time - 3.5e-6) < 5e-9] = second
    figures = figures_of(changed("level_change.raw", peaks))
    assert figures["vout_max_v"] == pytest.approx(3.36, abs=1e-9)


def test_every_low_stretch_of_ready_counts():
    def twice(columns):
        time = columns["time"]
        columns["v(ready)"][(time > 3.0e-6) & (time < 3.2e-6)] = 0.0
    figures = figures_of(changed("level_change.raw", twice))
    assert figures["ready_low_us"] == pytest.approx(0.75 + 0.2, abs=0.02)


def test_ready_low_when_sel_rises_is_an_error():
    def low(columns):
        columns["v(ready)"][columns["time"] < 1.21e-6] = 0.0
    with pytest.raises(MeasurementError, match="READY is low when SEL rises"):
        figures_of(changed("level_change.raw", low))


@pytest.mark.parametrize("change, message", [
    (lambda columns: columns.update({"v(sel)": 1.2 - columns["v(sel)"]}), "before it rises"),
    (lambda columns: columns.update({"v(sel)": np.zeros_like(columns["time"])}), "rises 0"),
])
def test_select_edges_must_be_one_pulse(change, message):
    with pytest.raises(MeasurementError, match=message):
        figures_of(changed("level_change.raw", change))


def test_falling_edges_mirror_rising_ones():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert measure.rising_edges(time, values, 0.25) == pytest.approx([0.25, 2.25])
    assert measure.falling_edges(time, values, 0.25) == pytest.approx([1.75, 3.75])


def test_post_prints_the_figures_and_fails_on_a_missing_column(tmp_path, monkeypatch, capsys):
    os.symlink(case("level_change.raw"), tmp_path / "level_change.raw")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "level_change"]) == 0
    printed = capsys.readouterr().out
    assert "t_rise_us = 0.375" in printed
    assert "ready_low_us = 0.75" in printed

    wave = read_raw(case("level_change.raw"))
    columns = {key: wave[key] for key in wave.names() if key != "v(ready)"}
    with pytest.raises(MeasurementError, match="missing column"):
        post.level_change(Waveform(columns), str(tmp_path))


def test_post_fails_when_ready_is_not_set_again(tmp_path, monkeypatch, capsys):
    os.symlink(case("level_ready_stuck.raw"), tmp_path / "level_change.raw")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "level_change"]) == 1
    assert "not set again" in capsys.readouterr().err
