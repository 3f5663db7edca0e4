"""Model sweeps beyond what transistors can afford, with a corner's parameters.

    python3 -m purepump.model_sweeps PARAMS_SVH START_SVH CORNER VIN OUT_DIR TRACE_DIR

PARAMS_SVH is the model_params.svh that a model bench run wrote at CORNER,
START_SVH the model_start.svh of a model_start run at CORNER.
Writes load_CORNER.csv (SEL low) and load_sel1_CORNER.csv (SEL high) into
OUT_DIR, the traces step_CORNER.csv, startup_CORNER.csv, enable_CORNER.csv,
level_0ua_CORNER.csv and level_40ua_CORNER.csv into TRACE_DIR, the figures
of each trace as CORNER's row of step.csv, startup.csv, enable.csv and
level.csv (both loads in one row) in OUT_DIR, and the figures that the two
runs printed in their command.log beside the .svh files as CORNER's row of
params.csv, each row with the command and commit that made it.
"""

import csv
import os
import shutil
import subprocess
import sys
import tempfile

import numpy as np

from purepump import measure
from purepump.model_bench import KIT_VERILOG, ROOT, read_figures
from purepump.waveform import MeasurementError

LOADS_UA = [0, 5, 10, 15, 20, 25, 30, 35, 40, 45, 50]
START_LEVEL = 2.85
# between the two levels' windows, 2.85 to 3.15 V and 3.15 to 3.45 V
LEVEL_CROSSING = 3.15
# loads of the level change record, uA, and its trace's sample step, ns
LEVEL_LOADS_UA = [0, 40]
LEVEL_SAMPLE_NS = 2.5
TRACE_COLUMNS = ("time_us", "vout_v", "iload_ua", "en", "ready")
LEVEL_COLUMNS = TRACE_COLUMNS + ("sel",)
# window before an event whose mean and span stand for the settled output, us
SETTLED_US = 10.0
# slack on the settled span when judging recovery, V
RECOVERY_SLACK = 1e-3
CORNER_ORDER = ("tt", "slow", "fast")
# figures that the model bench and the model_start bench print
BENCH_FIGURES = [
    "voc_v", "q_pulse_pc", "r_out_kohm", "c_pf", "cs_pf", "vsw_v", "vso_v", "tau_ns", "q_pulse_supply_pc",
    "q_loss_pc", "i_fixed_ua", "i_clock_ua", "i_comparator_ua", "v_clamp_v", "ratio",
    "r_divider_mohm", "trip_down_v", "trip_up_v", "offset_mv", "t_cmpclk_ns", "t_decide_ns",
    "vout_mean_v", "vout_transistor_v", "vout_error_mv", "efficiency_pct", "efficiency_transistor_pct",
    "ripple_mv", "ripple_transistor_mv",
    "ratio_sel1", "r_divider_sel1_mohm", "tap_step_mv", "tap_share", "tau_div_us",
    "vout_mean_sel1_v", "vout_transistor_sel1_v", "vout_error_sel1_mv", "efficiency_sel1_pct",
    "efficiency_transistor_sel1_pct", "ripple_sel1_mv", "ripple_transistor_sel1_mv",
    "time_core_s", "time_pulse_s", "time_clamp_s", "time_loop_s", "time_model_s", "time_circuit_s",
    "time_model_sel1_s", "time_circuit_sel1_s",
]
START_FIGURES = ["i_0v3_ua", "i_0v6_ua", "i_1v0_ua", "i_1v5_ua", "i_2v0_ua", "i_2v5_ua", "i_2v85_ua", "i_3v0_ua",
                 "t_core_start_us", "time_start_s"]
# sources whose change alters the sweeps' figures
SOURCES = ("model", "rtl", "purepump")


def kit_verilog():
    folder = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "verilog")
    return [os.path.join(folder, name) for name in KIT_VERILOG]


def compile_bench(folder, top, output, defines=()):
    sources = [os.path.join(ROOT, "model", "purepump.sv"), os.path.join(ROOT, "model", top),
               os.path.join(ROOT, "rtl", "skip_ctrl.sv")] + kit_verilog()
    command = ["iverilog", "-g2012", "-DMODEL_PARAMS", "-DMODEL_START", "-I", folder, "-o", output]
    command += [f"-D{define}" for define in defines] + sources
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasurementError(f"iverilog failed: {result.stderr.strip()}")


def run(binary, arguments):
    result = subprocess.run(["vvp", "-n", binary] + arguments, capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasurementError(f"{os.path.basename(binary)} failed: {result.stdout.strip()} {result.stderr.strip()}")
    return result.stdout


# Traces

def read_trace(path, columns=TRACE_COLUMNS):
    """COLUMNS of a model trace, lines that begin with # aside; every value a
    finite number, time rising."""
    with open(path) as handle:
        reader = csv.DictReader(line for line in handle if not line.startswith("#"))
        missing = [name for name in columns if name not in (reader.fieldnames or [])]
        if missing:
            raise MeasurementError(f"{path}: no column {', '.join(missing)}")
        rows = list(reader)
    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two rows")
    trace = {}
    for name in columns:
        try:
            trace[name] = np.array([float(row[name]) for row in rows])
        except (TypeError, ValueError) as error:
            raise MeasurementError(f"{path}: column {name}: {error}") from None
        if not np.all(np.isfinite(trace[name])):
            raise MeasurementError(f"{path}: column {name} holds a value that is not finite")
    if np.any(np.diff(trace["time_us"]) <= 0):
        raise MeasurementError(f"{path}: time does not rise from row to row")
    return trace


def edges(time, values, level, rising):
    """Times of the first sample past LEVEL after each crossing."""
    above = values > level
    step = above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1]
    return time[1:][step]


def recovery_time(time, vout, event, stop, low, high):
    """Time from EVENT to the first sample after which VOUT stays within LOW
    to HIGH (widened by RECOVERY_SLACK) up to STOP."""
    inside = (vout >= low - RECOVERY_SLACK) & (vout <= high + RECOVERY_SLACK)
    span = np.nonzero((time >= event) & (time <= stop))[0]
    if span.size == 0:
        raise MeasurementError(f"no sample from {event:g} to {stop:g} us")
    outside = span[~inside[span]]
    if outside.size == 0:
        return float(time[span[0]] - event)
    if outside[-1] == span[-1]:
        raise MeasurementError(f"output outside {low:g} to {high:g} V until {stop:g} us")
    return float(time[outside[-1] + 1] - event)


def settled(time, vout, stop):
    """Start, mean, lowest and highest output of the SETTLED_US up to the
    last sample before STOP, or up to the end; the span from the samples
    after the start."""
    end = time[-1] if stop >= time[-1] else time[time < stop][-1]
    start = end - SETTLED_US
    keep = (time > start) & (time <= end)
    return start, measure.mean(time, vout, start, end), float(vout[keep].min()), float(vout[keep].max())


def step_figures(trace):
    """Undershoot and recovery after the load steps up, overshoot and
    recovery after it steps back down, each against the settled output
    before the step; each step is the first sample at the new load."""
    time, vout, load = trace["time_us"], trace["vout_v"], trace["iload_ua"]
    half = 0.5 * (load.min() + load.max())
    ups, downs = edges(time, load, half, True), edges(time, load, half, False)
    if load.max() - load.min() <= 0 or ups.size != 1 or downs.size != 1 or not downs[0] > ups[0]:
        raise MeasurementError("a load step needs one step up, then one step down")
    up, down = ups[0], downs[0]
    for begin, end, what in ((time[0], up, "step up"), (up, down, "steps"), (down, time[-1], "step down and end")):
        if end - begin < 2 * SETTLED_US:
            raise MeasurementError(f"less than {2 * SETTLED_US:g} us between {what}")
    _, before_up, _, _ = settled(time, vout, up)
    load_start, at_load, load_low, load_high = settled(time, vout, down)
    after_start, after, after_low, after_high = settled(time, vout, time[-1])
    lowest = float(vout[(time >= up) & (time < up + SETTLED_US)].min())
    highest = float(vout[(time >= down) & (time < down + SETTLED_US)].max())
    return {
        "iload_step_ua": float(load.max() - load.min()),
        "vout_before_step_v": before_up,
        "vout_min_after_step_v": lowest,
        "undershoot_mv": 1e3 * (before_up - lowest),
        "recovery_step_us": recovery_time(time, vout, up, load_start, load_low, load_high),
        "vout_at_load_v": at_load,
        "vout_max_after_release_v": highest,
        "overshoot_mv": 1e3 * (highest - at_load),
        "recovery_release_us": recovery_time(time, vout, down, after_start, after_low, after_high),
        "vout_after_release_v": after,
    }


def startup_figures(trace):
    """Time from EN rising (from 0 if EN is high at the first sample) to
    2.85 V, the highest output after it and the settled mean from 3 us
    after it to the end."""
    time, vout, en = trace["time_us"], trace["vout_v"], trace["en"]
    if en[0] > 0.5:
        rise = 0.0
    elif edges(time, en, 0.5, True).size:
        rise = float(edges(time, en, 0.5, True)[0])
    else:
        raise MeasurementError("EN never rises")
    t_start = measure.crossing_time(time, vout, START_LEVEL, start=rise)
    if time[-1] - t_start < 3.0 + SETTLED_US:
        raise MeasurementError(f"less than {3.0 + SETTLED_US:g} us after {START_LEVEL:g} V")
    return {
        "t_start_us": t_start - rise,
        "vout_max_after_start_v": float(vout[time >= t_start].max()),
        "vout_settled_v": measure.mean(time, vout, t_start + 3.0, time[-1]),
    }


def enable_figures(trace):
    """For each time EN is low: how long, the lowest output meanwhile, and
    the time from EN rising to 2.85 V and to READY."""
    time, vout, en, ready = trace["time_us"], trace["vout_v"], trace["en"], trace["ready"]
    falls, rises = edges(time, en, 0.5, False), edges(time, en, 0.5, True)
    if en[0] < 0.5:
        rises = rises[1:]
    if falls.size == 0 or falls.size != rises.size or np.any(rises <= falls):
        raise MeasurementError("EN must fall and rise again, each time it is low")
    figures = {}
    for number, (fall, rise) in enumerate(zip(falls, rises), start=1):
        low = (time >= fall) & (time < rise)
        if np.any(ready[low] > 0.5):
            raise MeasurementError(f"READY high while EN is low at {fall:g} us")
        figures[f"en_low{number}_us"] = float(rise - fall)
        figures[f"vout_min{number}_v"] = float(vout[low].min())
        figures[f"restart{number}_t_2v85_us"] = measure.crossing_time(time, vout, START_LEVEL, start=rise) - rise
        figures[f"restart{number}_t_ready_us"] = measure.crossing_time(time, ready, 0.5, start=rise) - rise
    return figures


def level_figures(trace, crossing=LEVEL_CROSSING):
    """For SEL rising once and falling once: the time from SEL rising to the
    output above CROSSING and from SEL falling to the output below it, the
    highest output after SEL rises, and how long READY is low between the
    two, from its first fall to its last rise (0 if it never falls). READY
    low as SEL rises, or still low as it falls, fails."""
    time, vout, ready, sel = trace["time_us"], trace["vout_v"], trace["ready"], trace["sel"]
    rises, falls = edges(time, sel, 0.5, True), edges(time, sel, 0.5, False)
    if rises.size != 1 or falls.size != 1 or not falls[0] > rises[0]:
        raise MeasurementError("a level change needs SEL to rise once, then fall once")
    rise, fall = float(rises[0]), float(falls[0])
    up = measure.crossing_time(time, vout, crossing, start=rise)
    if up >= fall:
        raise MeasurementError(f"output below {crossing:g} V until SEL falls at {fall:g} us")
    down = measure.crossing_time(time, -vout, -crossing, start=fall)

    high = (time >= rise) & (time < fall)
    if ready[np.nonzero(time >= rise)[0][0]] < 0.5:
        raise MeasurementError(f"READY low as SEL rises at {rise:g} us")
    if ready[np.nonzero(time >= fall)[0][0]] < 0.5:
        raise MeasurementError(f"READY does not set again before SEL falls at {fall:g} us")
    clears = edges(time[high], ready[high], 0.5, False)
    sets = edges(time[high], ready[high], 0.5, True)
    ready_low = float(sets[-1] - clears[0]) if clears.size else 0.0
    return {
        "t_up_us": up - rise,
        "t_down_us": down - fall,
        "vout_max_v": float(vout[time >= rise].max()),
        "ready_low_us": ready_low,
    }


def at_load(figures, load):
    """FIGURES renamed for a load in uA, the load before the unit."""
    named = {}
    for name, value in figures.items():
        head, unit = name.rsplit("_", 1)
        named[f"{head}_{load:g}ua_{unit}"] = value
    return named


# Tables

def source_commit(root=ROOT):
    """Commit of the worktree, marked when the model, RTL or measurement
    code differ from it."""
    def git(*arguments):
        return subprocess.run(["git", "-C", root] + list(arguments), capture_output=True, text=True)
    head = git("rev-parse", "--short=7", "HEAD")
    if head.returncode != 0:
        raise MeasurementError(f"no commit for the figures: {head.stderr.strip()}")
    changed = git("status", "--porcelain", "--", *SOURCES)
    return head.stdout.strip() + ("+changes" if changed.stdout.strip() else "")


def write_row(path, corner, figures, run_fields):
    """Put CORNER's row into the table at PATH, keeping the other corners'."""
    rows = {}
    if os.path.isfile(path):
        with open(path) as handle:
            rows = {row["corner"]: row for row in csv.DictReader(handle)}
    rows[corner] = dict({"corner": corner}, **{name: f"{value:.5g}" for name, value in figures.items()}, **run_fields)
    names = ["corner"] + list(figures) + list(run_fields)
    order = [name for name in CORNER_ORDER if name in rows] + sorted(set(rows) - set(CORNER_ORDER))
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, names, restval="", extrasaction="ignore")
        writer.writeheader()
        for name in order:
            writer.writerow(rows[name])


def bench_figures(params, start):
    """The figures that the model and model_start runs printed, from the
    command.log beside each .svh."""
    figures = {}
    for svh, names in ((params, BENCH_FIGURES), (start, START_FIGURES)):
        log = os.path.join(os.path.dirname(svh), "command.log")
        if not os.path.isfile(log):
            raise MeasurementError(f"{log}: no such file beside {svh}")
        with open(log) as handle:
            figures.update(read_figures(handle.read(), names, log))
    return figures


def main(argv):
    if len(argv) != 7:
        print(__doc__.strip().splitlines()[2].strip(), file=sys.stderr)
        return 2
    params, start, corner, vin, out_dir, trace_dir = argv[1], argv[2], argv[3], float(argv[4]), argv[5], argv[6]
    for path in (params, start):
        if not os.path.isfile(path):
            raise MeasurementError(f"{path}: no such file")
    run_fields = {"command": " ".join(["python3 -m purepump.model_sweeps"] + argv[1:]), "commit": source_commit()}
    os.makedirs(out_dir, exist_ok=True)
    write_row(os.path.join(out_dir, "params.csv"), corner, dict({"vin_v": vin}, **bench_figures(params, start)),
              run_fields)
    os.makedirs(trace_dir, exist_ok=True)
    work = tempfile.mkdtemp(prefix=f"model_{corner}_")
    try:
        shutil.copy(params, os.path.join(work, "model_params.svh"))
        shutil.copy(start, os.path.join(work, "model_start.svh"))

        # efficiency and mean output against load, at each level
        steady = os.path.join(work, "steady.vvp")
        compile_bench(work, "purepump_tb.sv", steady)
        for level, table in ((0, f"load_{corner}.csv"), (1, f"load_sel1_{corner}.csv")):
            rows = []
            for load in LOADS_UA:
                text = run(steady, [f"+vin={vin}", f"+iload={load * 1e-6}", f"+sel={level}", "+tstop=60",
                                    "+tsettle=10"])
                names = ["vout_mean_v", "ripple_mv", "pin_uw", "efficiency_pct"]
                figures = read_figures(text, names, f"model at {load} uA, SEL {level}")
                rows.append([load] + [figures[name] for name in names])
                print(f"{corner} SEL {level} {load} uA: " + ", ".join(f"{name} = {figures[name]:.4g}" for name in names),
                      flush=True)
            with open(os.path.join(out_dir, table), "w", newline="") as handle:
                writer = csv.writer(handle)
                writer.writerow(["iload_ua", "vout_mean_v", "ripple_mv", "pin_uw", "efficiency_pct"])
                for row in rows:
                    writer.writerow([row[0]] + [f"{value:.5g}" for value in row[1:]])

        # load steps, cold start and EN toggles: traces, then their figures
        warm = os.path.join(work, "trace.vvp")
        cold = os.path.join(work, "trace_cold.vvp")
        compile_bench(work, "purepump_trace_tb.sv", warm)
        compile_bench(work, "purepump_trace_tb.sv", cold, ["COLD_START"])
        cases = [("step", warm, 100, step_figures), ("startup", cold, 30, startup_figures),
                 ("enable", warm, 70, enable_figures)]
        for profile, binary, stop, reader in cases:
            path = os.path.join(trace_dir, f"{profile}_{corner}.csv")
            run(binary, [f"+vin={vin}", f"+profile={profile}", f"+trace={path}", f"+tstop={stop}"])
            figures = reader(read_trace(path))
            write_row(os.path.join(out_dir, f"{profile}.csv"), corner, dict({"vin_v": vin}, **figures), run_fields)
            text = ", ".join(f"{name} = {value:.4g}" for name, value in figures.items())
            print(f"{corner} {profile}: {text}", flush=True)

        # level change both ways from 3.0 V, at no load and at 40 uA
        figures = {}
        for load in LEVEL_LOADS_UA:
            path = os.path.join(trace_dir, f"level_{load}ua_{corner}.csv")
            run(warm, [f"+vin={vin}", "+profile=level", f"+iload={load * 1e-6}", f"+trace={path}", "+tstop=100",
                       f"+sample={LEVEL_SAMPLE_NS}"])
            figures.update(at_load(level_figures(read_trace(path, LEVEL_COLUMNS)), load))
        write_row(os.path.join(out_dir, "level.csv"), corner, dict({"vin_v": vin}, **figures), run_fields)
        text = ", ".join(f"{name} = {value:.4g}" for name, value in figures.items())
        print(f"{corner} level: {text}", flush=True)
    finally:
        shutil.rmtree(work, ignore_errors=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except MeasurementError as error:
        print(f"error: model sweeps: {error}", file=sys.stderr)
        sys.exit(1)
