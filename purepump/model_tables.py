"""The model sweeps' tables in the documents.

    python3 -m purepump.model_tables TABLE_DIR DOC...

Reads load_CORNER.csv, step.csv, startup.csv and enable.csv from TABLE_DIR
(as model_sweeps writes them) and rewrites each block of each DOC that
lies between the lines <!-- model_sweeps NAME --> and
<!-- /model_sweeps NAME -->, NAME one of records, load and datasheet.
"""

import csv
import os
import re
import sys

from purepump.waveform import MeasurementError

CORNERS = ("tt", "slow", "fast")
RECORDS = ("step", "startup", "enable")
BLOCK = re.compile(r"(<!-- model_sweeps (\w+) -->\n)(.*?)(<!-- /model_sweeps \2 -->)", re.DOTALL)

# figure, label and format of each record's rows in the documents
STEP_ROWS = [
    ("vout_before_step_v", "mean at no load before the step (V)", "{:.4f}"),
    ("vout_min_after_step_v", "lowest within 10 us of 0 to 40 uA (V)", "{:.4f}"),
    ("undershoot_mv", "undershoot below the mean before the step (mV)", "{:.1f}"),
    ("recovery_step_us", "recovery into the settled span at 40 uA (us)", "{:.2f}"),
    ("vout_at_load_v", "mean at 40 uA (V)", "{:.4f}"),
    ("vout_max_after_release_v", "highest within 10 us of 40 to 0 uA (V)", "{:.4f}"),
    ("overshoot_mv", "overshoot above the mean at 40 uA (mV)", "{:.1f}"),
    ("recovery_release_us", "recovery into the settled span at no load (us)", "{:.2f}"),
    ("vout_after_release_v", "mean at no load, last 10 us (V)", "{:.4f}"),
]
STARTUP_ROWS = [
    ("t_start_us", "cold start to 2.85 V (us)", "{:.3f}"),
    ("vout_max_after_start_v", "highest after 2.85 V (V)", "{:.4f}"),
    ("vout_settled_v", "settled mean from 3 us after 2.85 V (V)", "{:.4f}"),
]
ENABLE_ROWS = [
    ("vout_min{n}_v", "lowest output, EN low {low} us (V)", "{:.3f}"),
    ("restart{n}_t_2v85_us", "EN high to 2.85 V after {low} us low (us)", "{:.3f}"),
    ("restart{n}_t_ready_us", "EN high to READY after {low} us low (us)", "{:.3f}"),
]


def read_table(path):
    """Rows of a CSV by corner; every corner there."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such file (run make model-sweeps)")
    with open(path) as handle:
        rows = {row.get("corner", ""): row for row in csv.DictReader(handle)}
    missing = [corner for corner in CORNERS if corner not in rows]
    if missing:
        raise MeasurementError(f"{path}: no row for {', '.join(missing)}")
    return rows


def read_load(folder):
    """Load sweep columns at each corner."""
    tables = {}
    for corner in CORNERS:
        path = os.path.join(folder, f"load_{corner}.csv")
        if not os.path.isfile(path):
            raise MeasurementError(f"{path}: no such file (run make model-sweeps)")
        with open(path) as handle:
            rows = list(csv.DictReader(handle))
        if not rows:
            raise MeasurementError(f"{path}: no rows")
        tables[corner] = rows
    loads = [[row["iload_ua"] for row in tables[corner]] for corner in CORNERS]
    if any(column != loads[0] for column in loads):
        raise MeasurementError(f"{folder}: the corners' load sweeps have different loads")
    return tables


def figure(rows, name, fmt, corner):
    value = rows[corner].get(name, "")
    try:
        return fmt.format(float(value))
    except ValueError:
        raise MeasurementError(f"{name} at {corner}: no figure ({value!r})") from None


def run_line(records):
    """The command and commit of the records, one clause a commit."""
    commits = {}
    for rows in records.values():
        for corner in CORNERS:
            commits.setdefault(rows[corner]["commit"], set()).add(corner)
    clauses = [f"commit {commit}" + ("" if len(corners) == 3 else f" ({', '.join(c for c in CORNERS if c in corners)})")
               for commit, corners in sorted(commits.items())]
    return (f"From `make model-sweeps` (`python3 -m purepump.model_sweeps` at each corner, with the parameters "
            f"of `make model-params`) at {' and '.join(clauses)}; the command of each corner is in its row of "
            f"the CSV.")


def record_rows(records):
    lines = []
    for kind, table in (("step", STEP_ROWS), ("startup", STARTUP_ROWS)):
        for name, label, fmt in table:
            lines.append([kind, label] + [figure(records[kind], name, fmt, corner) for corner in CORNERS])
    enable = records["enable"]
    number = 1
    while f"en_low{number}_us" in enable["tt"]:
        low = f"{float(enable['tt'][f'en_low{number}_us']):g}"
        for name, label, fmt in ENABLE_ROWS:
            lines.append(["enable", label.format(low=low)]
                         + [figure(enable, name.format(n=number), fmt, corner) for corner in CORNERS])
        number += 1
    if number == 1:
        raise MeasurementError("enable: no time with EN low")
    return lines


def table(header, lines):
    text = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    text += ["| " + " | ".join(line) + " |" for line in lines]
    return "\n".join(text) + "\n"


def block_records(folder, records, load):
    return table(["record", "figure", "tt", "slow", "fast"], record_rows(records)) + "\n" + run_line(records) + "\n"


def block_load(folder, records, load):
    header = ["load (uA)"]
    for corner in CORNERS:
        header += [f"{corner} mean (V)", f"{corner} efficiency (%)"]
    lines = []
    for index, row in enumerate(load["tt"]):
        line = [row["iload_ua"]]
        for corner in CORNERS:
            point = load[corner][index]
            efficiency = float(point["efficiency_pct"])
            line += [f"{float(point['vout_mean_v']):.4f}", f"{efficiency:.1f}" if float(row["iload_ua"]) > 0 else ""]
        lines.append(line)
    idle = " / ".join(f"{float(load[corner][0]['pin_uw']):.1f}" for corner in CORNERS
                      if float(load[corner][0]["iload_ua"]) == 0)
    text = table(header, lines)
    if idle:
        text += f"\nAt no load the model takes {idle} uW from the supply (tt / slow / fast).\n"
    return text + "\n" + run_line(records) + "\n"


def block_datasheet(folder, records, load):
    step, startup, enable = records["step"], records["startup"], records["enable"]
    low = f"{float(enable['tt']['en_low1_us']):g}"
    lines = [
        ["cold start to 2.85 V", "from 0 V, 40 uA, 200 pF", "us"]
        + [figure(startup, "t_start_us", "{:.2f}", corner) for corner in CORNERS],
        ["undershoot", "load 0 to 40 uA", "mV"] + [figure(step, "undershoot_mv", "{:.1f}", corner) for corner in CORNERS],
        ["overshoot", "load 40 to 0 uA", "mV"] + [figure(step, "overshoot_mv", "{:.1f}", corner) for corner in CORNERS],
        ["recovery into the settled span", "load 0 to 40 uA", "us"]
        + [figure(step, "recovery_step_us", "{:.2f}", corner) for corner in CORNERS],
        ["EN high to 2.85 V", f"after {low} us low, 40 uA", "us"]
        + [figure(enable, "restart1_t_2v85_us", "{:.2f}", corner) for corner in CORNERS],
        ["EN high to READY", f"after {low} us low, 40 uA", "us"]
        + [figure(enable, "restart1_t_ready_us", "{:.2f}", corner) for corner in CORNERS],
    ]
    return table(["figure", "condition", "unit", "tt", "slow", "fast"], lines) + "\n" + run_line(records) + "\n"


BLOCKS = {"records": block_records, "load": block_load, "datasheet": block_datasheet}


def rewrite(path, folder, records, load):
    """Rewrite the blocks of the document at PATH; it must hold one."""
    with open(path) as handle:
        text = handle.read()
    found = []

    def fill(match):
        name = match.group(2)
        if name not in BLOCKS:
            raise MeasurementError(f"{path}: no block {name}")
        found.append(name)
        return match.group(1) + BLOCKS[name](folder, records, load) + match.group(4)

    text = BLOCK.sub(fill, text)
    if not found:
        raise MeasurementError(f"{path}: no model_sweeps block")
    with open(path, "w") as handle:
        handle.write(text)
    return found


def main(argv):
    if len(argv) < 3:
        print(__doc__.strip().splitlines()[2].strip(), file=sys.stderr)
        return 2
    folder = argv[1]
    records = {kind: read_table(os.path.join(folder, f"{kind}.csv")) for kind in RECORDS}
    load = read_load(folder)
    for path in argv[2:]:
        print(f"{path}: {', '.join(rewrite(path, folder, records, load))}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except MeasurementError as error:
        print(f"error: model tables: {error}", file=sys.stderr)
        sys.exit(1)
