"""Mismatch seeds of a regulation run as a small CSV table.

Reads each sample's regulation.raw under a signoff sim folder, takes its
mean, ripple and efficiency with the regulation bench's own measurement, and
writes one row a seed, then the least and the largest of each figure, under
comment lines that give the command, the commit and the date.

    python3 -m purepump.mismatch_table RUN_FOLDER OUT.csv --samples 16 --stop 4e-6 --command "..."
"""

import argparse
import datetime
import glob
import os
import re
import subprocess
import sys

from purepump import post
from purepump.waveform import MeasurementError, read_raw

FIGURES = ["vout_mean_v", "ripple_mv", "efficiency_pct", "window_us"]
SEED = re.compile(r"^\.option.*\bseed=(\d+)", re.IGNORECASE | re.MULTILINE)


def sample_runs(folder, bench="regulation"):
    """Each sample's run folder by its number, and the nominal one if any."""
    samples = {}
    nominal = None
    for path in glob.glob(os.path.join(folder, "spec", bench, "*")):
        name = os.path.basename(path)
        found = re.search(r"_sample_(\d+)$", name)
        if found:
            samples[int(found.group(1))] = path
        elif os.path.isdir(path):
            if nominal is not None:
                raise MeasurementError(f"two runs without a sample in {folder}: {nominal}, {path}")
            nominal = path
    return samples, nominal


def seed(run):
    """The seed that the run's deck sets."""
    path = os.path.join(run, "run.sp")
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such file")
    with open(path) as handle:
        found = SEED.search(handle.read())
    if not found:
        raise MeasurementError(f"{path}: no seed")
    return int(found.group(1))


class StoppedEarly(MeasurementError):
    """A run that ngspice stopped before the deck's stop time."""


def simulator_reason(run):
    """The line of the run's ngspice log that says why it stopped, if any."""
    path = os.path.join(run, "run.log")
    if not os.path.exists(path):
        return "no run.log"
    with open(path, errors="replace") as handle:
        for line in handle:
            if "too small" in line or "aborted" in line:
                return line.strip()
    return "no reason in run.log"


def figures(run, stop, bench="regulation"):
    """The run's figures; its record must reach the deck's stop time, since
    a run that ngspice stopped early can still leave a record."""
    wave = read_raw(os.path.join(run, f"{bench}.raw"))
    if wave.time[-1] < stop * (1 - 1e-6):
        raise StoppedEarly(f"{run}: the record ends at {wave.time[-1]:g} s, before {stop:g} s"
                           f" ({simulator_reason(run)})")
    values = post.regulation(wave, run)
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise MeasurementError(f"{run}: no {', '.join(missing)}")
    return [values[name] for name in FIGURES]


def revision():
    """Short commit of the worktree, noting uncommitted changes."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if commit.returncode != 0:
        raise MeasurementError("not in a git worktree")
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True)
    return commit.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def table(folder, count, stop, command, commit, title):
    samples, nominal = sample_runs(folder)
    if sorted(samples) != list(range(1, count + 1)):
        raise MeasurementError(f"{folder}: samples {sorted(samples)}, not 1 to {count}")
    lines = [
        f"# {title}",
        f"# command: {command}",
        f"# commit: {commit or revision()}",
        f"# date: {datetime.date.today().isoformat()}",
        "sample,seed," + ",".join(FIGURES),
    ]
    rows = []
    misses = []
    for number in sorted(samples):
        try:
            values = figures(samples[number], stop)
        except StoppedEarly as error:
            # a listed miss: the seed's row stays, empty, and the table fails
            misses.append(f"sample {number}: no value: {error}")
            print(misses[-1])
            lines.append(f"{number},{seed(samples[number])}," + ",".join("" for _ in FIGURES))
            continue
        rows.append(values)
        print(f"sample {number}: " + ", ".join(f"{name} {value:.6g}" for name, value in zip(FIGURES, values)))
        lines.append(f"{number},{seed(samples[number])}," + ",".join(f"{value:.6g}" for value in values))
    if not rows:
        raise MeasurementError(f"{folder}: no seed gave a value")
    for name, pick in (("min", min), ("max", max)):
        lines.append(f"{name},," + ",".join(f"{pick(column):.6g}" for column in zip(*rows)))
    if nominal is not None:
        values = figures(nominal, stop)
        lines.append("nominal,," + ",".join(f"{value:.6g}" for value in values))
    for miss in misses:
        lines.append(f"# miss, {miss}; min and max are over the other seeds")
    return "\n".join(lines) + "\n", misses


def main(argv):
    parser = argparse.ArgumentParser(description="mismatch seeds of a regulation run as a CSV table")
    parser.add_argument("folder")
    parser.add_argument("out")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--stop", type=float, required=True, help="the deck's stop time, s")
    parser.add_argument("--command", required=True)
    parser.add_argument("--commit", help="the commit of the runs (default: the worktree's now)")
    parser.add_argument("--title", default="regulation at tt, one row a mismatch seed")
    args = parser.parse_args(argv[1:])
    try:
        text, misses = table(args.folder, args.samples, args.stop, args.command, args.commit, args.title)
    except (MeasurementError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    with open(args.out, "w") as handle:
        handle.write(text)
    print(f"wrote {args.out}")
    for miss in misses:
        print(f"error: {miss}", file=sys.stderr)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
