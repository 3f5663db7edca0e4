"""Parameter extraction of the model bench against known answers."""

import math
import os

import numpy as np
import pytest

from purepump import model_bench
from purepump.waveform import MeasurementError, Waveform

CAP = 24.6e-12


def pump_level(vin, cs, vsw, vso, iout, cap=CAP):
    """Vout = Vin + N[C/(C+Cs)·Vin − Vsw − Iout/((C+Cs)f)] − Vso."""
    c_total = cap + cs
    return vin + 3 * (cap / c_total * vin - vsw - iout / (c_total * 20e6)) - vso


def test_core_parameters_known_answer():
    print("core: Cs and Vsw back from a pump with Cs = 1 pF, Vsw = 50 mV, 12 pC a pulse")
    voc = pump_level(1.2, 1e-12, 0.05, 0.02, 0.0)
    iout = 240e-6
    vhold = pump_level(1.2, 1e-12, 0.05, 0.02, iout)
    fit = model_bench.core_parameters(1.2, voc, vhold, iout / 20e6, 0.02, CAP)
    assert fit["cs"] == pytest.approx(1e-12, rel=1e-6)
    assert fit["vsw"] == pytest.approx(0.05, rel=1e-6)
    assert fit["r_out"] == pytest.approx(3 / (25.6e-12 * 20e6), rel=1e-6)


def test_core_parameters_vso_sign():
    print("core: a larger Vso leaves a smaller Vsw")
    voc = pump_level(1.2, 1e-12, 0.05, 0.02, 0.0)
    vhold = pump_level(1.2, 1e-12, 0.05, 0.02, 12e-12 * 20e6)
    fit = model_bench.core_parameters(1.2, voc, vhold, 12e-12, 0.08, CAP)
    assert fit["vsw"] == pytest.approx(0.03, rel=1e-6)


def test_core_parameters_refuse_no_current():
    print("core: no charge or an open-circuit level below the held level fails")
    with pytest.raises(MeasurementError):
        model_bench.core_parameters(1.2, 4.5, 3.0, -1e-12, 0.02, CAP)
    with pytest.raises(MeasurementError):
        model_bench.core_parameters(1.2, 2.9, 3.0, 5e-12, 0.02, CAP)


def test_offset_sign():
    print("offset: a trip above the divider's threshold is a negative offset")
    assert model_bench.offset(2.97, 2.97, 4.95) == pytest.approx(0.0, abs=1e-12)
    assert model_bench.offset(2.99, 2.97, 4.95) == pytest.approx(0.6 - 2.98 / 4.95, rel=1e-9)
    assert model_bench.offset(2.99, 2.97, 4.95) < 0


def comparator_record(trip_down=2.965, trip_up=2.975):
    """Decisions of a comparator with hysteresis on a ramp down and back up."""
    edges = 19e-9 + 50e-9 * np.arange(200)
    vout = np.concatenate((np.linspace(3.05, 2.90, 100), np.linspace(2.90, 3.05, 100)))
    pump = np.zeros(edges.size, dtype=bool)
    state = False
    for index, level in enumerate(vout):
        if not state and level < trip_down:
            state = True
        elif state and level > trip_up:
            state = False
        pump[index] = state
    return edges, vout, pump


def test_trip_points_known_answer():
    print("trip points: midpoints of the samples either side of each turn")
    edges, vout, pump = comparator_record()
    down, up = model_bench.trip_points(edges, vout, pump, (0, 5e-6), (5e-6, 10e-6))
    step = 0.15 / 99
    assert abs(down - 2.965) <= step / 2 + 1e-12
    assert abs(up - 2.975) <= step / 2 + 1e-12
    assert up > down


def test_trip_points_refuse_no_turn():
    print("trip points: a ramp with no turn fails")
    edges, vout, pump = comparator_record(trip_down=2.80, trip_up=2.85)
    with pytest.raises(MeasurementError):
        model_bench.trip_points(edges, vout, pump, (0, 5e-6), (5e-6, 10e-6))


def pulse_record(q_out=12e-12, tau=6e-9, q_drivers=40e-12, q_core=14e-12):
    """One pulse every 250 ns from 310 ns, the gated clock rising 0.3 ns after each."""
    time = np.arange(0, 1.06e-6, 0.05e-9)
    gclk = np.zeros_like(time)
    iout = np.zeros_like(time)
    drivers = np.zeros_like(time)
    core = np.zeros_like(time)
    for pulse in range(3):
        edge = 310.3e-9 + pulse * 250e-9
        gclk[(time >= edge) & (time < edge + 25e-9)] = 1.2
        after = time >= edge
        iout[after] += q_out / tau * np.exp(-(time[after] - edge) / tau)
        window = (time >= edge) & (time < edge + 20e-9)
        drivers[window] -= q_drivers / 20e-9
        core[window] -= q_core / 20e-9
    # clock falling at 35 ns and every 50 ns, the comparator clock 9 ns later
    clk = np.where(((time - 10e-9) % 50e-9) < 25e-9, 1.2, 0.0)
    cmpclk = np.where(((time - 44e-9) % 50e-9) < 25e-9, 1.2, 0.0)
    return Waveform({
        "time": time, "i(vout)": iout, "i(vdd_drivers)": drivers, "i(vdd_core)": core,
        "i(vdd_clock)": np.full_like(time, -2e-6), "i(vdd_compare)": np.full_like(time, -5e-6),
        "v(gclk)": gclk, "v(clk)": clk, "v(cmpclk)": cmpclk,
    }, "synthetic pulse")


def test_pulse_figures_known_answer():
    print("pulse: charge out, supply charge, delivery time constant, idle currents")
    wave = pulse_record()
    figures = model_bench.pulse_figures(wave, 1.2, 310e-9, 250e-9, 3, model_bench.IDLE_WINDOW)
    assert figures["q_out"] == pytest.approx(12e-12, rel=2e-3)
    assert figures["q_supply"] == pytest.approx(54e-12, rel=2e-3)
    assert figures["tau"] == pytest.approx(6e-9, rel=0.02)
    assert figures["i_clock"] == pytest.approx(2e-6, rel=1e-6)
    assert figures["i_compare"] == pytest.approx(5e-6, rel=1e-6)
    assert figures["t_cmpclk"] == pytest.approx(9e-9, abs=0.1e-9)


def test_pulse_figures_refuse_bad_input():
    print("pulse: a reversed output current or a missing column fails")
    wave = pulse_record(q_out=-12e-12)
    with pytest.raises(MeasurementError):
        model_bench.pulse_figures(wave, 1.2, 310e-9, 250e-9, 3, model_bench.IDLE_WINDOW)
    columns = dict(pulse_record().columns)
    columns.pop("i(vdd_core)")
    columns["time"] = pulse_record().time
    with pytest.raises(MeasurementError):
        model_bench.pulse_figures(Waveform(columns), 1.2, 310e-9, 250e-9, 3, model_bench.IDLE_WINDOW)


def test_read_figures():
    print("figures: echo and meas lines, the last value counts; a missing or garbled one fails")
    text = "note\nratio = 4.9\nq_held              =  4.84e-11 from=  3.1e-07 to=  5.1e-07\nratio = 4.95\n"
    figures = model_bench.read_figures(text, ["ratio", "q_held"], "log")
    assert figures == {"ratio": 4.95, "q_held": 4.84e-11}
    with pytest.raises(MeasurementError):
        model_bench.read_figures(text, ["voc_v"], "log")
    with pytest.raises(MeasurementError):
        model_bench.read_figures("voc_v = nan\n", ["voc_v"], "log")


def test_fill_deck(tmp_path):
    print("decks: title first, then the corner's header and cells, includes made absolute")
    template = tmp_path / "bench" / "deck.sp"
    template.parent.mkdir()
    template.write_text("my deck\n.include ../stimulus.inc\nr1 a 0 1k\n.end\n")
    path = model_bench.fill_deck(str(template), "/h/header.spice", "/n/cells.spice", str(tmp_path))
    lines = open(path).read().splitlines()
    assert lines[0] == "my deck"
    assert lines[1] == ".include /h/header.spice"
    assert lines[2] == ".include /n/cells.spice"
    assert lines[3] == f".include {tmp_path / 'stimulus.inc'}"
    template.write_text(".include x\n")
    with pytest.raises(MeasurementError):
        model_bench.fill_deck(str(template), "h", "n", str(tmp_path))


def test_params_header():
    print("parameters: every one is written, a missing or infinite one fails")
    parameters = {key: 1.0 for _, key, _ in model_bench.MODEL_PARAMETERS}
    parameters["tau"] = 6e-9
    header = model_bench.params_header(parameters)
    assert header.startswith("`define PUREPUMP_PARAMS ")
    assert ".TAU(6)" in header
    assert header.count("(") == len(model_bench.MODEL_PARAMETERS)
    del parameters["ratio"]
    with pytest.raises(MeasurementError):
        model_bench.params_header(parameters)
    parameters["ratio"] = math.inf
    with pytest.raises(MeasurementError):
        model_bench.params_header(parameters)


def test_environment_refuses_missing(monkeypatch):
    print("environment: a missing signoff variable fails")
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CAP"):
        monkeypatch.setenv(key, "typ" if key == "SIGNOFF_CAP" else "x")
    assert model_bench.environment()["SIGNOFF_CAP"] == "typ"
    monkeypatch.delenv("SIGNOFF_HEADER")
    with pytest.raises(MeasurementError):
        model_bench.environment()


def test_fill_deck_root(tmp_path):
    print("decks: an included file that names $ROOT is copied with it filled in and its image linked")
    root = tmp_path / "root"
    (root / "build").mkdir(parents=True)
    (root / "build" / "Image").write_text("image")
    (root / "netlist").mkdir()
    (root / "netlist" / "logic.sp").write_text(
        '.model img d_cosim simulation="ivlng" sim_args=["$ROOT/build/Image" "+skip"] delay=1p\n'
        ".include ../bench/other.inc\n")
    template = root / "bench" / "deck.sp"
    template.parent.mkdir()
    template.write_text("my deck\n.include ../netlist/logic.sp\n.end\n")
    folder = tmp_path / "run"
    folder.mkdir()
    copy = model_bench.fill_root(str(root / "netlist" / "logic.sp"), str(folder), str(root))
    text = open(copy).read()
    assert 'sim_args=["./cosim_image" "+skip"]' in text
    assert f".include {root / 'bench' / 'other.inc'}" in text
    assert os.path.realpath(folder / "cosim_image") == str(root / "build" / "Image")
    (root / "build" / "Image").unlink()
    with pytest.raises(MeasurementError, match="no co-simulation image"):
        model_bench.fill_root(str(root / "netlist" / "logic.sp"), str(folder), str(root))


def level_record(rise=0.2e-6, fall=None, start=0.6, step=0.05, tau=5e-6, ratio=4.956, vout=3.0, stop=16e-6):
    """The loop deck's level runs: SEL rising at RISE shares the tap down by
    STEP at once, or SEL falling at FALL lets it rise from START to
    VOUT/RATIO with TAU."""
    time = np.arange(0, stop, 1e-9)
    sel = np.zeros_like(time)
    tap = np.full_like(time, start)
    if fall is None:
        sel[time >= rise] = 1.2
        tap[time >= rise] = start - step
    else:
        sel[time < fall] = 1.2
        after = time >= fall
        tap[after] = vout / ratio + (start - vout / ratio) * np.exp(-(time[after] - fall) / tau)
    return Waveform({"time": time, "v(sel)": sel, "v(vfb)": tap, "v(vout)": np.full_like(time, vout)}, "level")


def test_tap_step_known_answer():
    print("level: SEL rising shares the tap down by 50 mV of 0.6 V")
    figures = model_bench.tap_step(level_record(), 1.2)
    assert figures["tap_step"] == pytest.approx(0.05, rel=1e-9)
    assert figures["tap_share"] == pytest.approx(0.05 / 0.6, rel=1e-9)


def test_tap_step_refuses_bad_input():
    print("level: a tap that rises as SEL rises, or no SEL edge, fails")
    with pytest.raises(MeasurementError):
        model_bench.tap_step(level_record(step=-0.01), 1.2)
    with pytest.raises(MeasurementError):
        model_bench.tap_step(level_record(rise=20e-6), 1.2)
    with pytest.raises(MeasurementError):
        model_bench.tap_step(level_record(fall=0.2e-6, start=0.55), 1.2)


def test_tap_time_constant_known_answer():
    print("level: SEL falling, the tap rises to VOUT/RATIO with 5 us and with 3 us")
    for tau in (5e-6, 3e-6):
        record = level_record(fall=0.2e-6, start=0.55, tau=tau)
        assert model_bench.tap_time_constant(record, 1.2, 4.956) == pytest.approx(tau, rel=1e-3)


def test_tap_time_constant_refuses_bad_input():
    print("level: a tap already above its level, a run too short for 1 - 1/e, or SEL rising, fails")
    with pytest.raises(MeasurementError):
        model_bench.tap_time_constant(level_record(fall=0.2e-6, start=0.62), 1.2, 4.956)
    with pytest.raises(MeasurementError):
        model_bench.tap_time_constant(level_record(fall=0.2e-6, start=0.55, tau=50e-6), 1.2, 4.956)
    with pytest.raises(MeasurementError):
        model_bench.tap_time_constant(level_record(), 1.2, 4.956)


def test_set_parameters():
    print("decks: a parameter is set on its own .param line; none, or two, fails")
    lines = ["* sel", ".param iload=40u", ".param sel=0", "vsel s 0 {sel*vdd}"]
    assert model_bench.set_parameters(lines, {"sel": 1}, "deck")[2] == ".param sel=1"
    assert model_bench.set_parameters(lines, {"sel": 1}, "deck")[1] == ".param iload=40u"
    with pytest.raises(MeasurementError):
        model_bench.set_parameters(lines, {"level": 1}, "deck")
    with pytest.raises(MeasurementError):
        model_bench.set_parameters(lines + [".param sel=1"], {"sel": 1}, "deck")


def test_fill_deck_parameters(tmp_path):
    print("decks: the SEL-high copy of a deck differs in its .param line alone")
    template = tmp_path / "bench" / "circuit.sp"
    template.parent.mkdir()
    template.write_text("my deck\n.param sel=0\nvsel s 0 {sel}\n.end\n")
    folder = tmp_path / "sel1"
    folder.mkdir()
    low = open(model_bench.fill_deck(str(template), "h", "n", str(tmp_path))).read().splitlines()
    high = open(model_bench.fill_deck(str(template), "h", "n", str(folder), {"sel": 1})).read().splitlines()
    assert [line for line in low if line != ".param sel=0"] == [line for line in high if line != ".param sel=1"]
    assert ".param sel=1" in high and ".param sel=0" not in high
