#!/usr/bin/env python3
"""Datasheet curves"""

import argparse
import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from purepump.model_sweeps import LEVEL_COLUMNS, LEVEL_CROSSING, LEVEL_LOADS_UA, read_trace  # noqa: E402
from purepump.waveform import MeasurementError, read_raw  # noqa: E402

CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "tab:blue", "slow": "tab:green", "fast": "tab:red"}
LOADS_UA = {"0": 0.0, "20u": 20.0, "40u": 40.0, "50u": 50.0}


def transistor_points(values_csv):
    """Mean output and efficiency against load from a sign-off run's values."""
    points = {corner: {"vout": [], "efficiency": []} for corner in CORNERS}
    with open(values_csv) as handle:
        for row in csv.DictReader(handle):
            fields = row["where"].split()
            if len(fields) != 2 or fields[0] not in CORNERS or not fields[1].startswith("iload="):
                continue
            load = LOADS_UA[fields[1].split("=")[1]]
            value = float(row["value"])
            if row["row"] in ("vout_mean", "load_50u_stretch"):
                points[fields[0]]["vout"].append((load, value))
            elif row["row"] == "efficiency":
                points[fields[0]]["efficiency"].append((load, value))
    if not any(points[corner]["vout"] for corner in CORNERS):
        raise MeasurementError(f"{values_csv}: no vout_mean rows")
    return points


def model_traces(folder, kind, columns=None):
    """The model's traces of one kind at each corner, which make model-sweeps
    writes under build/."""
    traces = {}
    for corner in CORNERS:
        path = os.path.join(folder, f"{kind}_{corner}.csv")
        if not os.path.isfile(path):
            raise MeasurementError(f"{path}: no such file; make model-sweeps writes the model's traces")
        traces[corner] = read_trace(path, columns) if columns else read_trace(path)
    return traces


def model_tables(folder, kind):
    """The model's tables of one kind at each corner, by column."""
    tables = {}
    for corner in CORNERS:
        path = os.path.join(folder, f"{kind}_{corner}.csv")
        if not os.path.isfile(path):
            raise MeasurementError(f"{path}: no such file; make model-sweeps writes the model's tables")
        with open(path) as handle:
            rows = list(csv.DictReader(handle))
        if not rows:
            raise MeasurementError(f"{path}: no rows")
        tables[corner] = {name: np.array([float(row[name]) for row in rows]) for name in rows[0]}
    return tables


def plot_load(points, model, out):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 5.5), sharex=True)
    for corner in CORNERS:
        colour = COLOURS[corner]
        if model:
            curve = model[corner]
            top.plot(curve["iload_ua"], curve["vout_mean_v"], color=colour, label=f"{corner} model")
            bottom.plot(curve["iload_ua"], curve["efficiency_pct"], color=colour)
        if points[corner]["vout"]:
            load, vout = zip(*sorted(points[corner]["vout"]))
            top.plot(load, vout, "o", color=colour, label=f"{corner} transistors")
        if points[corner]["efficiency"]:
            load, efficiency = zip(*sorted(points[corner]["efficiency"]))
            bottom.plot(load, efficiency, "o", color=colour)
    finish_load(figure, top, bottom, out, columns=2)


# the output windows: 3.0 V and 3.3 V +/- 150 mV, and their shades
WINDOW_3V0 = (2.85, 3.15, "0.92")
WINDOW_3V3 = (3.15, 3.45, "0.96")


def finish_load(figure, top, bottom, out, columns, windows=(WINDOW_3V0,)):
    """The output windows, the 40 % efficiency limit and the labels of a
    load figure (mean above, efficiency below), written to out."""
    for low, high, shade in windows:
        top.axhspan(low, high, color=shade, zorder=0)
    top.set_ylabel("mean VOUT (V)")
    top.legend(fontsize=7, ncol=columns)
    bottom.axhline(40, color="0.5", linestyle="--", linewidth=0.8)
    bottom.set_ylabel("efficiency (%)")
    bottom.set_xlabel("load current (uA)")
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    plt.close(figure)


def plot_load_levels(low, high, out):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 5.5), sharex=True)
    for corner in CORNERS:
        colour = COLOURS[corner]
        for curves, style, name in ((low, "-", "SEL low"), (high, "--", "SEL high")):
            curve = curves[corner]
            top.plot(curve["iload_ua"], curve["vout_mean_v"], style, color=colour, label=f"{corner}, {name}")
            loaded = curve["iload_ua"] > 0
            bottom.plot(curve["iload_ua"][loaded], curve["efficiency_pct"][loaded], style, color=colour)
    top.set_title("model, mean and efficiency at both levels", fontsize=9)
    finish_load(figure, top, bottom, out, columns=3, windows=(WINDOW_3V0, WINDOW_3V3))


def plot_level(traces, out, before=2.0, after=(4.0, 30.0)):
    """VOUT about SEL rising and SEL falling, at each load of the level
    record, times from each edge."""
    figure, axes = plt.subplots(len(traces), 2, figsize=(6.5, 5.0), sharey=True, squeeze=False)
    for row, (load, by_corner) in enumerate(traces.items()):
        for column, rising in enumerate((True, False)):
            axis = axes[row][column]
            for corner in CORNERS:
                trace = by_corner[corner]
                sel = trace["sel"] > 0.5
                change = sel[1:] != sel[:-1]
                edges = trace["time_us"][1:][change & (sel[1:] == rising)]
                if edges.size != 1:
                    raise MeasurementError(f"level trace at {load} uA, {corner}: {edges.size} SEL edges of a kind")
                time = trace["time_us"] - edges[0]
                span = after[0] if rising else after[1]
                keep = (time >= -before) & (time <= span)
                axis.plot(time[keep], trace["vout_v"][keep], color=COLOURS[corner], linewidth=0.8, label=corner)
            axis.axhline(LEVEL_CROSSING, color="0.5", linestyle="--", linewidth=0.8)
            axis.set_title(f"SEL {'rising' if rising else 'falling'}, {load} uA", fontsize=8)
            if row == len(traces) - 1:
                axis.set_xlabel(f"time from SEL {'rising' if rising else 'falling'} (us)")
        axes[row][0].set_ylabel("VOUT (V)")
    axes[0][0].legend(fontsize=7)
    figure.suptitle("model, level change 3.0 V to 3.3 V and back", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    plt.close(figure)


def plot_startup(run, model, out, span=8.0):
    figure, axis = plt.subplots(figsize=(5.5, 3.2))
    for corner in CORNERS:
        wave = read_raw(os.path.join(run, "spec", "startup", corner, "startup.raw"))
        keep = wave.time <= span * 1e-6
        axis.plot(wave.time[keep] * 1e6, wave["v(vout)"][keep], color=COLOURS[corner], label=f"{corner} transistors")
        if model:
            curve = model[corner]
            keep = curve["time_us"] <= span
            axis.plot(curve["time_us"][keep], curve["vout_v"][keep], color=COLOURS[corner], linestyle=":",
                      label=f"{corner} model")
    axis.axhline(2.85, color="0.5", linestyle="--", linewidth=0.8)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("VOUT (V)")
    axis.set_title("cold start-up at 40 uA, 200 pF", fontsize=9)
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    plt.close(figure)


def plot_ripple(run, out, span=1.5e-6):
    figure, axis = plt.subplots(figsize=(5.5, 3.2))
    for corner in CORNERS:
        wave = read_raw(os.path.join(run, "spec", "regulation", f"{corner}_iload_40u", "regulation.raw"))
        keep = wave.time >= wave.time[-1] - span
        time = wave.time[keep] - wave.time[keep][0]
        axis.plot(time * 1e9, wave["v(vout)"][keep], color=COLOURS[corner], label=corner)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("VOUT (V)")
    axis.set_title("skip-mode output at 40 uA, 200 pF", fontsize=9)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    plt.close(figure)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?",
                        help="a sign-off run's folder, build/signoff/purepump; without it, the model's curves alone")
    parser.add_argument("--model", help="the folder of the model's load tables, doc/model")
    parser.add_argument("--traces", help="the folder of the model's traces, build/model_sweeps")
    parser.add_argument("--out", default="doc/datasheet")
    args = parser.parse_args(argv)
    if bool(args.model) != bool(args.traces):
        parser.error("give --model and --traces together")
    if not args.run and not args.model:
        parser.error("give a sign-off run, or --model and --traces")
    os.makedirs(args.out, exist_ok=True)

    # Draw the model's own curves: both levels' load sweeps, the level change
    if args.model:
        low, high = model_tables(args.model, "load"), model_tables(args.model, "load_sel1")
        level = {load: model_traces(args.traces, f"level_{load}ua", LEVEL_COLUMNS) for load in LEVEL_LOADS_UA}
        for name, draw in (
            ("load_levels.png", lambda out: plot_load_levels(low, high, out)),
            ("level.png", lambda out: plot_level(level, out)),
        ):
            out = os.path.join(args.out, name)
            draw(out)
            print(f"wrote {out}")
    if not args.run:
        return

    # Read the transistor figures
    print(f"reading {args.run}")
    values = os.path.join(args.run, "spec", "values.csv")
    if not os.path.isfile(values):
        raise MeasurementError(f"{values}: no such file; RUN must be a sign-off run's folder")
    points = transistor_points(values)
    load_model = model_tables(args.model, "load") if args.model else None
    startup_model = model_traces(args.traces, "startup") if args.traces else None

    # Draw each curve
    for name, draw in (
        ("load.png", lambda out: plot_load(points, load_model, out)),
        ("startup.png", lambda out: plot_startup(args.run, startup_model, out)),
        ("ripple.png", lambda out: plot_ripple(args.run, out)),
    ):
        out = os.path.join(args.out, name)
        draw(out)
        print(f"wrote {out}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasurementError as error:
        print(f"error: datasheet plots: {error}", file=sys.stderr)
        sys.exit(1)
