import os

import numpy as np
import pytest

from purepump import measure, post
from purepump.waveform import MeasurementError, Waveform, read_raw, read_table

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def case(name):
    return os.path.join(CASES, name)


def test_sawtooth_mean_and_ripple():
    wave = read_table(case("sawtooth.txt"))
    begin, end = measure.skip_window(wave.time, wave["gclk"], 0.6, 50e-9, 0.0)
    assert end - begin == pytest.approx(6e-6, rel=1e-6)
    assert measure.mean(wave.time, wave["vout"], begin, end) == pytest.approx(3.00, abs=1e-6)
    assert measure.ripple(wave.time, wave["vout"], begin, end) == pytest.approx(0.08, abs=1e-6)


def test_skip_window_needs_whole_periods():
    wave = read_table(case("sawtooth.txt"))
    with pytest.raises(MeasurementError, match="bursts"):
        measure.skip_window(wave.time, wave["gclk"], 0.6, 50e-9, 5e-6, least=4)


def test_continuous_clock_gives_whole_clock_periods():
    time = np.arange(0.0, 1e-6, 1e-9)
    clock = np.where(np.mod(time, 50e-9) < 25e-9, 1.2, 0.0)
    begin, end = measure.skip_window(time, clock, 0.6, 50e-9, 0.1e-6)
    assert (end - begin) / 50e-9 == pytest.approx(round((end - begin) / 50e-9), abs=1e-6)
    assert end - begin == pytest.approx(0.8e-6, rel=1e-3)


def test_exponential_startup_time():
    wave = read_table(case("startup_exp.txt"))
    expected = 4e-6 * np.log(3.2 / (3.2 - 2.85))
    assert measure.crossing_time(wave.time, wave["vout"], 2.85) == pytest.approx(expected, rel=1e-3)


def test_startup_that_never_arrives_is_an_error():
    wave = read_table(case("startup_short.txt"))
    with pytest.raises(MeasurementError, match="never reaches 2.85"):
        measure.crossing_time(wave.time, wave["vout"], 2.85)


def test_efficiency_of_pulsed_supply():
    wave = read_table(case("pulsed_supply.txt"))
    begin, end = measure.skip_window(wave.time, wave["gclk"], 0.6, 50e-9, 0.0)
    load = wave["vout"] * wave["iload"]
    value = measure.efficiency(wave.time, load, wave["vdd"] * wave["idd"], begin, end)
    assert value == pytest.approx(40.0, rel=1e-6)


def test_efficiency_rejects_a_supply_that_gives_nothing():
    wave = read_table(case("pulsed_supply.txt"))
    with pytest.raises(MeasurementError, match="supply"):
        measure.efficiency(wave.time, wave["vout"] * wave["iload"], -wave["vdd"] * wave["idd"], 0.0, 9e-6)


def test_charge_splits_forward_and_reverse():
    time = np.linspace(0.0, 4e-9, 401)
    current = np.where(time < 2e-9, 3e-3, -1e-3)
    forward, reverse = measure.charge(time, current, 0.0, 4e-9)
    assert forward == pytest.approx(6e-12, rel=2e-2)
    assert reverse == pytest.approx(2e-12, rel=5e-2)


@pytest.mark.parametrize("name", ["skip_binary.raw", "skip_ascii.raw"])
def test_raw_files_give_the_known_figures(name, monkeypatch):
    wave = read_raw(case(name))
    figures, begin, end = post.regulated_figures(wave, 0.0)
    assert figures["vout_mean_v"] == pytest.approx(3.00, abs=1e-6)
    assert figures["ripple_mv"] == pytest.approx(80.0, abs=1e-3)
    assert figures["pin_uw"] == pytest.approx(300.0, rel=1e-6)
    assert figures["efficiency_pct"] == pytest.approx(40.0, rel=1e-6)


def test_post_prints_figures_and_fails_on_a_missing_file(tmp_path, monkeypatch, capsys):
    source = read_raw(case("skip_binary.raw"))
    assert source.names()
    monkeypatch.setenv("SIGNOFF_DIR", CASES)
    (tmp_path / "unused").write_text("")
    os.symlink(case("skip_binary.raw"), tmp_path / "regulation.raw")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "regulation"]) == 0
    printed = capsys.readouterr().out
    assert "vout_mean_v = 3" in printed
    assert "efficiency_pct = 40" in printed
    assert post.main(["post", "startup"]) == 1
    assert "no such file" in capsys.readouterr().err


def test_skip_window_begins_at_the_first_burst_after_start():
    # bursts begin every 2 us from 10 ns; a start between two bursts must
    # keep the next burst as the window's first edge, not drop it
    wave = read_table(case("sawtooth.txt"))
    begin, end = measure.skip_window(wave.time, wave["gclk"], 0.6, 50e-9, 1.0e-6)
    assert begin == pytest.approx(2.01e-6, abs=3e-9)
    assert end == pytest.approx(8.01e-6, abs=3e-9)


def bursts(first, period, count, pulses=3, stop=None):
    """A gated clock: bursts of 50 ns pulses every period from first."""
    time = np.arange(0.0, stop or first + count * period, 1e-9)
    clock = np.zeros_like(time)
    for index in range(count):
        for pulse in range(pulses):
            edge = first + index * period + pulse * 50e-9
            clock[(time >= edge) & (time < edge + 25e-9)] = 1.2
    return time, clock


def test_first_edge_after_an_idle_start_begins_a_burst():
    # the record starts idle for 110 ns: its first burst counts, and one
    # whole period of 9 us lies from it to the second
    time, clock = bursts(110e-9, 9e-6, 2, stop=12e-6)
    begin, end = measure.skip_window(time, clock, 0.6, 50e-9, 0.0, least=1)
    assert begin == pytest.approx(110e-9, abs=2e-9)
    assert end == pytest.approx(9.11e-6, abs=2e-9)


def test_first_edge_soon_after_the_start_begins_nothing():
    # 40 ns from the record's start is no idle gap: the first burst is not
    # judged, so the same record holds no whole skip period
    time, clock = bursts(40e-9, 9e-6, 2, stop=12e-6)
    with pytest.raises(MeasurementError, match="bursts"):
        measure.skip_window(time, clock, 0.6, 50e-9, 0.0, least=1)


def test_skip_window_without_a_clock_edge_is_an_error():
    time = np.arange(0.0, 1e-6, 1e-9)
    with pytest.raises(MeasurementError, match="no clock edge"):
        measure.skip_window(time, np.zeros_like(time), 0.6, 50e-9, 0.0)


def test_window_starts_at_the_record_at_no_load_only():
    time, clock = bursts(110e-9, 9e-6, 2, stop=12e-6)
    idle = Waveform({"time": time, "i(vsense)": np.zeros_like(time)})
    loaded = Waveform({"time": time, "i(vsense)": np.full_like(time, 40e-6)})
    assert post.regulation_start(idle) == 0.0
    assert post.regulation_start(loaded) == pytest.approx(0.5e-6)


def test_power_split_by_part():
    time = np.linspace(0.0, 1e-6, 1001)
    parts = {"drivers": np.where(time < 0.25e-6, 4e-3, 0.0), "clock": np.full_like(time, 3e-6)}
    split = measure.power_split(time, parts, 0.0, 1e-6)
    assert split["drivers"] == pytest.approx(1e-3, rel=1e-2)
    assert split["clock"] == pytest.approx(3e-6, rel=1e-9)
    assert split["total"] == pytest.approx(split["drivers"] + 3e-6, rel=1e-12)
    with pytest.raises(MeasurementError, match="no supply"):
        measure.power_split(time, {}, 0.0, 1e-6)


def test_split_supplies_give_each_block_its_power():
    wave = read_raw(case("skip_split.raw"))
    figures, _, _ = post.regulated_figures(wave, 0.0)
    assert figures["p_drivers_uw"] == pytest.approx(180.0, rel=1e-6)
    assert figures["p_core_uw"] == pytest.approx(120.0, rel=1e-6)
    assert figures["p_clock_uw"] == pytest.approx(2.4, rel=1e-6)
    assert figures["p_comparator_uw"] == pytest.approx(1.2, rel=1e-6)
    assert figures["pin_uw"] == pytest.approx(303.6, rel=1e-6)
    assert figures["p_divider_uw"] == pytest.approx(6.0, rel=1e-6)
    assert figures["p_load_uw"] == pytest.approx(120.0, rel=1e-6)
    assert figures["p_pump_loss_uw"] == pytest.approx(174.0, rel=1e-6)
    assert figures["efficiency_pct"] == pytest.approx(100.0 * 120.0 / 303.6, rel=1e-6)


def split_case(change):
    """The split case's columns, changed, as a waveform."""
    wave = read_raw(case("skip_split.raw"))
    columns = {name: wave[name] for name in wave.names()}
    columns["time"] = wave.time
    change(columns)
    return Waveform(columns)


def test_split_rejects_a_divider_ammeter_of_the_wrong_sign():
    wave = split_case(lambda columns: columns.update({"i(vdivider)": -columns["i(vdivider)"]}))
    with pytest.raises(MeasurementError, match="divider"):
        post.regulated_figures(wave, 0.0)


@pytest.mark.parametrize("missing", ["i(vdd_core)", "v(vdd_compare)", "i(vdivider)"])
def test_split_with_a_missing_source_fails(missing):
    wave = split_case(lambda columns: columns.pop(missing))
    with pytest.raises(MeasurementError, match="missing column"):
        post.regulated_figures(wave, 0.0)


def startup_case():
    """A start-up at 0.5 V/us to 3.3 V, single-pulse bursts every 1 us from
    7 us, and the output stepped from 3.3 to 3.4 V at 9.5 us."""
    time, clock = bursts(7e-6, 1e-6, 9, pulses=1, stop=16e-6)
    vout = np.minimum(0.5e6 * time, 3.3)
    vout[time >= 9.5e-6] = 3.4
    return Waveform({"time": time, "v(xdut.gclk)": clock, "v(vout)": vout, "v(vdd)": np.full_like(time, 1.2),
                     "i(vdd)": np.full_like(time, -1e-3), "i(vsense)": np.full_like(time, 40e-6)})


@pytest.mark.parametrize("text, level, settled", [
    (None, 5.7, (0.5 * 3.3 + 5.5 * 3.4) / 6),
    ("0", 5.7, (0.5 * 3.3 + 5.5 * 3.4) / 6),
    ("1", 6.3, 3.4),
    ("1.0", 6.3, 3.4),
])
def test_startup_times_to_the_selected_level(monkeypatch, text, level, settled):
    # 2.85 V at 5.7 us either way; at SEL high 3.15 V at 6.3 us, and the
    # settled window from the first burst 3 us after it (10 us, not 9 us)
    if text is None:
        monkeypatch.delenv("SIGNOFF_SEL", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_SEL", text)
    figures = post.startup(startup_case(), "")
    print(f"SIGNOFF_SEL {text}: {figures}")
    assert figures["t_start_us"] == pytest.approx(5.7, abs=2e-3)
    assert figures["t_level_us"] == pytest.approx(level, abs=2e-3)
    assert figures["vout_settled_v"] == pytest.approx(settled, abs=1e-4)


@pytest.mark.parametrize("text", ["high", "2", "0.5", ""])
def test_startup_refuses_an_unknown_level(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_SEL", text)
    with pytest.raises(MeasurementError, match="SIGNOFF_SEL"):
        post.startup(startup_case(), "")


def test_startup_below_the_high_level_fails(monkeypatch):
    wave = startup_case()
    columns = {name: wave[name] for name in wave.names()}
    columns["time"] = wave.time
    columns["v(vout)"] = np.minimum(wave["v(vout)"], 3.1)
    monkeypatch.setenv("SIGNOFF_SEL", "0")
    assert post.startup(Waveform(columns), "")["t_level_us"] == pytest.approx(5.7, abs=2e-3)
    monkeypatch.setenv("SIGNOFF_SEL", "1")
    with pytest.raises(MeasurementError, match="never reaches 3.15"):
        post.startup(Waveform(columns), "")
