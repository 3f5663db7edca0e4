"""Model sweeps beyond what transistors can afford, with a corner's parameters.

    python3 -m purepump.model_sweeps PARAMS_SVH START_SVH CORNER VIN OUT_DIR

PARAMS_SVH is the model_params.svh that a model bench run wrote at CORNER,
START_SVH the model_start.svh of a model_start run at CORNER.
Writes load_CORNER.csv, step_CORNER.csv, startup_CORNER.csv and
enable_CORNER.csv into OUT_DIR and prints the figures of each.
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


def read_trace(path):
    """Columns of a model trace."""
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two rows")
    return {name: np.array([float(row[name]) for row in rows]) for name in rows[0]}


def step_figures(trace):
    """Undershoot after the load step up at 20 us and overshoot after the step
    down at 60 us, against the mean before each."""
    time, vout = trace["time_us"], trace["vout_v"]
    before_up = measure.mean(time, vout, 10.0, 20.0)
    before_down = measure.mean(time, vout, 50.0, 60.0)
    return {
        "vout_before_step_v": before_up,
        "vout_min_after_step_v": float(vout[(time > 20.0) & (time < 30.0)].min()),
        "vout_at_40ua_v": before_down,
        "vout_max_after_release_v": float(vout[(time > 60.0) & (time < 70.0)].max()),
        "vout_after_release_v": measure.mean(time, vout, 90.0, time[-1]),
    }


def startup_figures(trace):
    time, vout = trace["time_us"], trace["vout_v"]
    t_start = measure.crossing_time(time, vout, START_LEVEL)
    return {"t_start_us": t_start, "vout_settled_v": measure.mean(time, vout, t_start + 3.0, time[-1])}


def enable_figures(trace):
    """Lowest output while EN is low, and the time from each EN rise to 2.85 V
    and to READY."""
    time, vout, en, ready = trace["time_us"], trace["vout_v"], trace["en"], trace["ready"]
    figures = {"vout_min_en_low_v": float(vout[en < 0.5].min()) if np.any(en < 0.5) else float("nan")}
    rises = time[1:][(en[1:] > 0.5) & (en[:-1] < 0.5)]
    for number, rise in enumerate(rises, start=1):
        figures[f"restart{number}_t_2v85_us"] = measure.crossing_time(time, vout, START_LEVEL, start=rise) - rise
        figures[f"restart{number}_t_ready_us"] = measure.crossing_time(time, ready, 0.5, start=rise) - rise
    return figures


def main(argv):
    if len(argv) != 6:
        print(__doc__.strip().splitlines()[2].strip(), file=sys.stderr)
        return 2
    params, start, corner, vin, out_dir = argv[1], argv[2], argv[3], float(argv[4]), argv[5]
    for path in (params, start):
        if not os.path.isfile(path):
            raise MeasurementError(f"{path}: no such file")
    os.makedirs(out_dir, exist_ok=True)
    work = tempfile.mkdtemp(prefix=f"model_{corner}_")
    try:
        shutil.copy(params, os.path.join(work, "model_params.svh"))
        shutil.copy(start, os.path.join(work, "model_start.svh"))

        # efficiency and mean output against load
        steady = os.path.join(work, "steady.vvp")
        compile_bench(work, "purepump_tb.sv", steady)
        rows = []
        for load in LOADS_UA:
            text = run(steady, [f"+vin={vin}", f"+iload={load * 1e-6}", "+tstop=60", "+tsettle=10"])
            names = ["vout_mean_v", "ripple_mv", "pin_uw", "efficiency_pct"]
            figures = read_figures(text, names, f"model at {load} uA")
            rows.append([load] + [figures[name] for name in names])
            print(f"{corner} {load} uA: " + ", ".join(f"{name} = {figures[name]:.4g}" for name in names), flush=True)
        with open(os.path.join(out_dir, f"load_{corner}.csv"), "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["iload_ua", "vout_mean_v", "ripple_mv", "pin_uw", "efficiency_pct"])
            for row in rows:
                writer.writerow([row[0]] + [f"{value:.5g}" for value in row[1:]])

        # load steps, cold start and EN toggles
        warm = os.path.join(work, "trace.vvp")
        cold = os.path.join(work, "trace_cold.vvp")
        compile_bench(work, "purepump_trace_tb.sv", warm)
        compile_bench(work, "purepump_trace_tb.sv", cold, ["COLD_START"])
        cases = [("step", warm, 100, step_figures), ("startup", cold, 30, startup_figures),
                 ("enable", warm, 70, enable_figures)]
        for profile, binary, stop, reader in cases:
            path = os.path.join(out_dir, f"{profile}_{corner}.csv")
            run(binary, [f"+vin={vin}", f"+profile={profile}", f"+trace={path}", f"+tstop={stop}"])
            figures = reader(read_trace(path))
            print(f"{corner} {profile}: " + ", ".join(f"{name} = {value:.4g}" for name, value in figures.items()), flush=True)
    finally:
        shutil.rmtree(work, ignore_errors=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except MeasurementError as error:
        print(f"error: model sweeps: {error}", file=sys.stderr)
        sys.exit(1)
