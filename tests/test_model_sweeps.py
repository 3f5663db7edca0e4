"""Figures of the model's load step, cold start and EN traces against known answers."""

import csv
import os

import numpy as np
import pytest

from purepump import model_sweeps, model_tables
from purepump.waveform import MeasurementError

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def trace(name):
    return model_sweeps.read_trace(os.path.join(CASES, name))


def test_step_known_answer():
    print("step: undershoot and overshoot against the mean before each step, recovery into the settled span")
    figures = model_sweeps.step_figures(trace("model_step.csv"))
    assert figures["iload_step_ua"] == pytest.approx(40.0)
    assert figures["vout_before_step_v"] == pytest.approx(3.02, abs=1e-9)
    assert figures["undershoot_mv"] == pytest.approx(70.0, abs=1e-6)
    assert figures["recovery_step_us"] == pytest.approx(1.0)
    assert figures["vout_at_load_v"] == pytest.approx(3.00, abs=1e-9)
    assert figures["overshoot_mv"] == pytest.approx(60.0, abs=1e-6)
    assert figures["recovery_release_us"] == pytest.approx(1.5)
    assert figures["vout_after_release_v"] == pytest.approx(3.02, abs=1e-9)


def test_step_refuses_a_trace_without_its_release():
    print("step: a load that never steps back down fails")
    record = trace("model_step.csv")
    record["iload_ua"] = np.where(record["time_us"] >= 20.0, 40.0, 0.0)
    with pytest.raises(MeasurementError):
        model_sweeps.step_figures(record)


def test_step_refuses_an_output_that_never_settles():
    print("step: an output outside the settled span until the settled window fails")
    record = trace("model_step.csv")
    record["vout_v"] = np.where((record["time_us"] >= 20.0) & (record["time_us"] < 50.0), 2.5, record["vout_v"])
    with pytest.raises(MeasurementError):
        model_sweeps.step_figures(record)


def test_startup_known_answer():
    print("startup: crossing of 2.85 V, the highest output after it, the mean from 3 us after it")
    figures = model_sweeps.startup_figures(trace("model_startup.csv"))
    assert figures["t_start_us"] == pytest.approx(3.0625, abs=1e-9)
    assert figures["vout_max_after_start_v"] == pytest.approx(3.04, abs=1e-9)
    assert figures["vout_settled_v"] == pytest.approx(3.00, abs=1e-9)


def test_startup_that_never_arrives_fails():
    print("startup: an output that stays below 2.85 V fails")
    record = trace("model_startup.csv")
    record["vout_v"] = np.minimum(record["vout_v"], 2.8)
    with pytest.raises(MeasurementError):
        model_sweeps.startup_figures(record)


def test_enable_known_answer():
    print("enable: each time EN is low, its length, the lowest output, the times to 2.85 V and READY")
    figures = model_sweeps.enable_figures(trace("model_enable.csv"))
    expected = {"en_low1_us": 5.0, "vout_min1_v": 2.02, "restart1_t_2v85_us": 0.85, "restart1_t_ready_us": 1.15,
                "en_low2_us": 1.0, "vout_min2_v": 2.82, "restart2_t_2v85_us": 0.05, "restart2_t_ready_us": 0.25}
    assert list(figures) == list(expected)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=1e-9), name


def test_enable_refuses_ready_while_en_is_low():
    print("enable: READY high while EN is low fails")
    record = trace("model_enable.csv")
    record["ready"] = np.ones_like(record["ready"])
    with pytest.raises(MeasurementError):
        model_sweeps.enable_figures(record)


def test_enable_refuses_en_that_stays_low():
    print("enable: EN low to the end of the trace fails")
    record = trace("model_enable.csv")
    record["en"] = np.where(record["time_us"] >= 25.0, 0.0, record["en"])
    with pytest.raises(MeasurementError):
        model_sweeps.enable_figures(record)


def level_trace():
    return model_sweeps.read_trace(os.path.join(CASES, "model_level.csv"), model_sweeps.LEVEL_COLUMNS)


def test_level_known_answer():
    print("level: SEL rising to 3.15 V, the peak, READY's low time, SEL falling to below 3.15 V")
    figures = model_sweeps.level_figures(level_trace())
    assert figures["t_up_us"] == pytest.approx(0.15, abs=1e-6)
    assert figures["vout_max_v"] == pytest.approx(3.32, abs=1e-9)
    assert figures["ready_low_us"] == pytest.approx(0.3, abs=1e-9)
    assert figures["t_down_us"] == pytest.approx(15.0, abs=1e-6)


def test_level_ready_never_cleared_is_zero():
    print("level: READY that never clears gives a low time of 0")
    record = level_trace()
    record["ready"] = np.ones_like(record["ready"])
    assert model_sweeps.level_figures(record)["ready_low_us"] == 0.0


def test_level_ready_never_set_again_fails():
    print("level: READY still low as SEL falls fails")
    record = level_trace()
    record["ready"] = np.where(record["time_us"] >= 10.2, 0.0, 1.0)
    with pytest.raises(MeasurementError, match="does not set again"):
        model_sweeps.level_figures(record)


def test_level_output_that_never_arrives_fails():
    print("level: an output that stays below 3.15 V at SEL high, or above it after SEL falls, fails")
    record = level_trace()
    record["vout_v"] = np.minimum(record["vout_v"], 3.1)
    with pytest.raises(MeasurementError):
        model_sweeps.level_figures(record)
    record = level_trace()
    record["vout_v"] = np.maximum(record["vout_v"], np.where(record["time_us"] >= 10.0, 3.2, 0.0))
    with pytest.raises(MeasurementError):
        model_sweeps.level_figures(record)


def test_level_needs_one_rise_then_one_fall():
    print("level: SEL that never falls, or falls first, fails")
    record = level_trace()
    record["sel"] = np.where(record["time_us"] >= 10.0, 1.0, 0.0)
    with pytest.raises(MeasurementError):
        model_sweeps.level_figures(record)
    record["sel"] = 1.0 - level_trace()["sel"]
    with pytest.raises(MeasurementError):
        model_sweeps.level_figures(record)


def test_level_trace_needs_sel():
    print("level: a trace without its SEL column is refused")
    with pytest.raises(MeasurementError, match="sel"):
        model_sweeps.read_trace(os.path.join(CASES, "model_step.csv"), model_sweeps.LEVEL_COLUMNS)


def test_figures_at_a_load():
    print("level: the load goes before the unit")
    assert model_sweeps.at_load({"t_up_us": 1.0, "vout_max_v": 2.0}, 40) == {"t_up_40ua_us": 1.0,
                                                                            "vout_max_40ua_v": 2.0}


@pytest.mark.parametrize("name", ["model_step_garbled.csv", "empty.txt", "backwards.txt"])
def test_garbled_trace_fails(name):
    print(f"trace: {name} is refused")
    with pytest.raises(MeasurementError):
        trace(name)


def test_backwards_time_fails(tmp_path):
    print("trace: time that falls back is refused")
    path = tmp_path / "back.csv"
    path.write_text("time_us,vout_v,iload_ua,en,ready\n0,3,0,1,1\n2,3,0,1,1\n1,3,0,1,1\n")
    with pytest.raises(MeasurementError):
        model_sweeps.read_trace(str(path))


def test_row_a_corner(tmp_path):
    print("table: each corner's row is replaced in place, rows in corner order, with the run")
    path = str(tmp_path / "step.csv")
    run = {"command": "sweep", "commit": "abc1234"}
    model_sweeps.write_row(path, "fast", {"a": 3.0}, run)
    model_sweeps.write_row(path, "tt", {"a": 1.0}, run)
    model_sweeps.write_row(path, "fast", {"a": 2.0}, dict(run, commit="def5678"))
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    assert [row["corner"] for row in rows] == ["tt", "fast"]
    assert [float(row["a"]) for row in rows] == [1.0, 2.0]
    assert [row["commit"] for row in rows] == ["abc1234", "def5678"]


def tables(folder):
    """A sweep's tables at every corner, the step's undershoot 10 mV a corner."""
    run = {"command": "sweep", "commit": "abc1234"}
    for index, corner in enumerate(("tt", "slow", "fast")):
        step = model_sweeps.step_figures(trace("model_step.csv"))
        step["undershoot_mv"] = 10.0 * (index + 1)
        model_sweeps.write_row(str(folder / "step.csv"), corner, step, run)
        model_sweeps.write_row(str(folder / "startup.csv"), corner,
                               model_sweeps.startup_figures(trace("model_startup.csv")), run)
        model_sweeps.write_row(str(folder / "enable.csv"), corner,
                               model_sweeps.enable_figures(trace("model_enable.csv")), run)
        params = {name: 1.0 for name in model_sweeps.BENCH_FIGURES + model_sweeps.START_FIGURES}
        params.update(i_fixed_ua=9.9, i_clock_ua=5.1, i_comparator_ua=4.8, vout_error_mv=1.25, time_loop_s=20.0,
                      vout_error_sel1_mv=2.5, tau_div_us=5.9, time_circuit_sel1_s=99.0)
        model_sweeps.write_row(str(folder / "params.csv"), corner, params, run)
        level = {}
        for load in (0, 40):
            figures = model_sweeps.level_figures(level_trace())
            figures["t_down_us"] += load / 10 + index
            level.update(model_sweeps.at_load(figures, load))
        model_sweeps.write_row(str(folder / "level.csv"), corner, level, run)
        (folder / f"load_{corner}.csv").write_text(
            "iload_ua,vout_mean_v,ripple_mv,pin_uw,efficiency_pct\n0,3.01,60,19.5,0\n40,3.0,70,230,52.25\n")
        (folder / f"load_sel1_{corner}.csv").write_text(
            "iload_ua,vout_mean_v,ripple_mv,pin_uw,efficiency_pct\n0,3.31,70,21.5,0\n40,3.3,80,240,55.75\n")


def test_tables_in_the_documents(tmp_path):
    print("documents: each block between its marks is rewritten from the tables, the rest kept")
    tables(tmp_path)
    doc = tmp_path / "doc.md"
    doc.write_text("before\n<!-- model_sweeps records -->\nstale text\n<!-- /model_sweeps records -->\nmiddle\n"
                   "<!-- model_sweeps load -->\n<!-- /model_sweeps load -->\nafter\n")
    assert model_tables.main(["model_tables", str(tmp_path), str(doc)]) == 0
    text = doc.read_text()
    assert "stale text" not in text
    assert text.startswith("before\n") and "\nmiddle\n" in text and text.endswith("after\n")
    assert "| step | undershoot below the mean before the step (mV) | 10.0 | 20.0 | 30.0 |" in text
    assert "| startup | cold start to 2.85 V (us) | 3.062 | 3.062 | 3.062 |" in text
    assert "| enable | EN high to READY after 1 us low (us) | 0.250 | 0.250 | 0.250 |" in text
    assert "| 40 | 3.0000 | 52.2 | 3.0000 | 52.2 | 3.0000 | 52.2 |" in text
    assert "19.5 / 19.5 / 19.5 uW" in text
    assert "at commit abc1234;" in text


def test_level_tables_in_the_documents(tmp_path):
    print("documents: the SEL-high load sweep, the level change at both loads, the datasheet's rows")
    tables(tmp_path)
    doc = tmp_path / "doc.md"
    doc.write_text("<!-- model_sweeps load_sel1 -->\n<!-- /model_sweeps load_sel1 -->\n"
                   "<!-- model_sweeps level -->\n<!-- /model_sweeps level -->\n"
                   "<!-- model_sweeps datasheet -->\n<!-- /model_sweeps datasheet -->\n")
    assert model_tables.main(["model_tables", str(tmp_path), str(doc)]) == 0
    text = doc.read_text()
    assert "| 40 | 3.3000 | 55.8 | 3.3000 | 55.8 | 3.3000 | 55.8 |" in text
    assert "21.5 / 21.5 / 21.5 uW" in text
    assert "| 0 uA | SEL rising to 3.15 V (us) | 0.150 | 0.150 | 0.150 |" in text
    assert "| 40 uA | READY low after SEL rises (us) | 0.300 | 0.300 | 0.300 |" in text
    assert "| 0 uA | SEL falling to below 3.15 V (us) | 15.00 | 16.00 | 17.00 |" in text
    assert "| 40 uA | SEL falling to below 3.15 V (us) | 19.00 | 20.00 | 21.00 |" in text
    assert "| SEL falling to below 3.15 V | from 3.3 V, no load | us | 15.0 | 16.0 | 17.0 |" in text


def test_level_tables_refuse_a_missing_sweep(tmp_path):
    print("documents: a level block without level.csv, or a SEL-high sweep without a corner, fails")
    tables(tmp_path)
    doc = tmp_path / "doc.md"
    doc.write_text("<!-- model_sweeps load_sel1 -->\n<!-- /model_sweeps load_sel1 -->\n")
    (tmp_path / "load_sel1_slow.csv").unlink()
    with pytest.raises(MeasurementError, match="load_sel1_slow"):
        model_tables.main(["model_tables", str(tmp_path), str(doc)])
    (tmp_path / "level.csv").unlink()
    with pytest.raises(MeasurementError, match="level.csv"):
        model_tables.main(["model_tables", str(tmp_path), str(doc)])


def test_parameter_tables_in_the_documents(tmp_path):
    print("documents: the bench's figures, the agreement and the CPU time from params.csv")
    tables(tmp_path)
    doc = tmp_path / "doc.md"
    doc.write_text("<!-- model_sweeps params -->\n<!-- /model_sweeps params -->\n"
                   "<!-- model_sweeps agreement -->\n<!-- /model_sweeps agreement -->\n"
                   "<!-- model_sweeps time -->\n<!-- /model_sweeps time -->\n")
    model_tables.main(["model_tables", str(tmp_path), str(doc)])
    text = doc.read_text()
    assert "| i_fixed_ua (clock gate + comparator) | 9.90 (5.10 + 4.80) | 9.90 (5.10 + 4.80) |" in text
    assert "| trip_down_v / trip_up_v | 1.0000 / 1.0000 |" in text
    assert "| vout_error_mv (model_agreement, at most 40) | 1.25 | 1.25 | 1.25 |" in text
    assert "| vout_error_sel1_mv (model_agreement_sel1, at most 40) | 2.50 | 2.50 | 2.50 |" in text
    assert "| tau_div_us | 5.90 | 5.90 | 5.90 |" in text
    assert "| loop (9.4 us of divider and comparator, 16.5 us of divider) | 20.0 s | 20.0 s | 20.0 s |" in text
    assert "| whole circuit at 40 uA (4 us), SEL high | 99.0 s | 99.0 s | 99.0 s |" in text
    assert "by `make model-sweeps` at commit abc1234 " in text


def test_tables_refuse_a_missing_corner_or_block(tmp_path):
    print("documents: a table without a corner, or a document without a block, fails")
    tables(tmp_path)
    doc = tmp_path / "doc.md"
    doc.write_text("no block here\n")
    with pytest.raises(MeasurementError):
        model_tables.main(["model_tables", str(tmp_path), str(doc)])
    doc.write_text("<!-- model_sweeps records -->\n<!-- /model_sweeps records -->\n")
    lines = (tmp_path / "startup.csv").read_text().splitlines()
    (tmp_path / "startup.csv").write_text("\n".join(lines[:2]) + "\n")
    with pytest.raises(MeasurementError):
        model_tables.main(["model_tables", str(tmp_path), str(doc)])



def bench_logs(folder, skip=None):
    """command.log beside each .svh, each figure printed as 0, then as its place in the list."""
    names = {"model": model_sweeps.BENCH_FIGURES, "start": model_sweeps.START_FIGURES}
    paths = []
    for run, figures in names.items():
        (folder / run).mkdir(parents=True)
        (folder / run / "params.svh").write_text("`define PUREPUMP_PARAMS .C(1)\n")
        kept = [name for name in figures if name != skip]
        lines = [f"{name} = 0" for name in kept] + [f"{name} = {figures.index(name) + 1}" for name in kept]
        (folder / run / "command.log").write_text("running core\n" + "\n".join(lines) + "\n")
        paths.append(str(folder / run / "params.svh"))
    return paths


def test_bench_figures_known_answer(tmp_path):
    print("params: the last value printed under each name in the runs' command.log")
    figures = model_sweeps.bench_figures(*bench_logs(tmp_path))
    assert figures["voc_v"] == 1.0
    assert figures["time_circuit_s"] == float(model_sweeps.BENCH_FIGURES.index("time_circuit_s") + 1)
    assert figures["vout_error_sel1_mv"] == float(model_sweeps.BENCH_FIGURES.index("vout_error_sel1_mv") + 1)
    assert figures["t_core_start_us"] == float(model_sweeps.START_FIGURES.index("t_core_start_us") + 1)


def test_bench_figures_refuse_a_missing_figure_or_log(tmp_path):
    print("params: a figure never printed, one that is not a number, or no command.log, fails")
    with pytest.raises(MeasurementError):
        model_sweeps.bench_figures(*bench_logs(tmp_path / "a", skip="offset_mv"))
    params, start = bench_logs(tmp_path / "b")
    (tmp_path / "b" / "start" / "command.log").write_text("t_core_start_us = nan\n")
    with pytest.raises(MeasurementError):
        model_sweeps.bench_figures(params, start)
    (tmp_path / "b" / "start" / "command.log").unlink()
    with pytest.raises(MeasurementError):
        model_sweeps.bench_figures(params, start)
