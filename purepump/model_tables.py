"""The model sweeps' tables in the documents.

    python3 -m purepump.model_tables TABLE_DIR DOC...

Reads load_CORNER.csv, load_sel1_CORNER.csv, params.csv, step.csv,
startup.csv, enable.csv and level.csv from TABLE_DIR (as model_sweeps
writes them) and rewrites each block of each DOC that lies between the
lines <!-- model_sweeps NAME --> and <!-- /model_sweeps NAME -->, NAME one
of params, agreement, time, load, load_sel1, records, level and datasheet.
"""

import csv
import os
import re
import sys

from purepump.waveform import MeasurementError

CORNERS = ("tt", "slow", "fast")
RECORDS = ("params", "step", "startup", "enable", "level")
BLOCK = re.compile(r"(<!-- model_sweeps (\w+) -->\n)(.*?)(<!-- /model_sweeps \2 -->)", re.DOTALL)

# figure, label and format of each record's rows in the documents
PARAM_ROWS = [
    ("voc_v", "voc_v", "{:.3f}"),
    ("q_pulse_pc", "q_pulse_pc, into 3.0 V", "{:.2f}"),
    ("r_out_kohm", "r_out_kohm", "{:.2f}"),
    ("c_pf", "c_pf", "{:.2f}"),
    ("cs_pf", "cs_pf", "{:.3f}"),
    ("vsw_v", "vsw_v", "{:.4f}"),
    ("vso_v", "vso_v", "{:.4f}"),
    ("tau_ns", "tau_ns", "{:.2f}"),
    ("q_pulse_supply_pc", "q_pulse_supply_pc", "{:.2f}"),
    ("q_loss_pc", "q_loss_pc", "{:.2f}"),
    ("v_clamp_v", "v_clamp_v", "{:.3f}"),
    ("ratio", "ratio", "{:.4f}"),
    ("r_divider_mohm", "r_divider_mohm", "{:.3f}"),
    ("offset_mv", "offset_mv", "{:.2f}"),
    ("t_cmpclk_ns", "t_cmpclk_ns", "{:.2f}"),
    ("t_decide_ns", "t_decide_ns", "{:.2f}"),
    ("ratio_sel1", "ratio_sel1", "{:.4f}"),
    ("r_divider_sel1_mohm", "r_divider_sel1_mohm", "{:.3f}"),
    ("tau_div_us", "tau_div_us", "{:.2f}"),
    ("tap_step_mv", "tap_step_mv, from 3.0 V / ratio", "{:.1f}"),
    ("tap_share", "tap_share", "{:.4f}"),
    ("t_core_start_us", "t_core_start_us (core alone to 2.85 V), model_start", "{:.3f}"),
]
LEVELS = ("0v3", "0v6", "1v0", "1v5", "2v0", "2v5", "2v85", "3v0")
AGREEMENT_ROWS = [
    ("vout_mean_v", "vout_mean_v, model", "{:.4f}"),
    ("vout_transistor_v", "vout_transistor_v", "{:.4f}"),
    ("vout_error_mv", "vout_error_mv (model_agreement, at most 40)", "{:.2f}"),
    ("efficiency_pct", "efficiency_pct, model", "{:.1f}"),
    ("efficiency_transistor_pct", "efficiency_transistor_pct", "{:.1f}"),
    ("ripple_mv", "ripple_mv, model", "{:.1f}"),
    ("ripple_transistor_mv", "ripple_transistor_mv", "{:.1f}"),
    ("vout_mean_sel1_v", "vout_mean_sel1_v, model", "{:.4f}"),
    ("vout_transistor_sel1_v", "vout_transistor_sel1_v", "{:.4f}"),
    ("vout_error_sel1_mv", "vout_error_sel1_mv (model_agreement_sel1, at most 40)", "{:.2f}"),
    ("efficiency_sel1_pct", "efficiency_sel1_pct, model", "{:.1f}"),
    ("efficiency_transistor_sel1_pct", "efficiency_transistor_sel1_pct", "{:.1f}"),
    ("ripple_sel1_mv", "ripple_sel1_mv, model", "{:.1f}"),
    ("ripple_transistor_sel1_mv", "ripple_transistor_sel1_mv", "{:.1f}"),
]
TIME_ROWS = [
    ("time_core_s", "core, open (1.51 us)"),
    ("time_pulse_s", "pulse (1.06 us)"),
    ("time_clamp_s", "clamp (op)"),
    ("time_loop_s", "loop (9.4 us of divider and comparator, 16.5 us of divider)"),
    ("time_model_s", "model in Icarus, SEL low"),
    ("time_model_sel1_s", "model in Icarus, SEL high"),
    ("time_circuit_s", "whole circuit at 40 uA (4 us), SEL low"),
    ("time_circuit_sel1_s", "whole circuit at 40 uA (4 us), SEL high"),
    ("time_start_s", "model_start, outside CI"),
]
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
LEVEL_ROWS = [
    ("t_up_{load}ua_us", "SEL rising to 3.15 V (us)", "{:.3f}"),
    ("vout_max_{load}ua_v", "highest output after SEL rises (V)", "{:.4f}"),
    ("ready_low_{load}ua_us", "READY low after SEL rises (us)", "{:.3f}"),
    ("t_down_{load}ua_us", "SEL falling to below 3.15 V (us)", "{:.2f}"),
]
LEVEL_LOADS_UA = (0, 40)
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


def read_load(folder, prefix="load"):
    """Load sweep columns at each corner, from PREFIX_CORNER.csv."""
    tables = {}
    for corner in CORNERS:
        path = os.path.join(folder, f"{prefix}_{corner}.csv")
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


def run_line(records, folder):
    """The command and commit of the records, one clause a commit."""
    commits = {}
    for rows in records.values():
        for corner in CORNERS:
            commits.setdefault(rows[corner]["commit"], set()).add(corner)
    clauses = [f"commit {commit}" + ("" if len(corners) == 3 else f" ({', '.join(c for c in CORNERS if c in corners)})")
               for commit, corners in sorted(commits.items())]
    return (f"From `make model-sweeps` (`python3 -m purepump.model_sweeps` at each corner, with the parameters "
            f"of `make model-params`) at {' and '.join(clauses)}; each corner's row in {folder}/ holds its "
            f"command.")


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


def params_line(records, folder):
    commits = sorted({records["params"][corner]["commit"] for corner in CORNERS})
    return (f"Read from the runs of `make model-params` under build/ by `make model-sweeps` at commit "
            f"{' and '.join(commits)} (`make model-params model-sweeps` runs both at one commit); the runs' "
            f"folders are in the command of each corner's row of {folder}/params.csv.\n")


def block_params(folder, records, load):
    params = records["params"]
    lines = [[label] + [figure(params, name, fmt, corner) for corner in CORNERS] for name, label, fmt in PARAM_ROWS]
    lines.insert(10, ["i_fixed_ua (clock gate + comparator)"] + [
        f"{figure(params, 'i_fixed_ua', '{:.2f}', corner)} ({figure(params, 'i_clock_ua', '{:.2f}', corner)} + "
        f"{figure(params, 'i_comparator_ua', '{:.2f}', corner)})" for corner in CORNERS])
    lines.insert([line[0] for line in lines].index("offset_mv"), ["trip_down_v / trip_up_v"] + [
        f"{figure(params, 'trip_down_v', '{:.4f}', corner)} / {figure(params, 'trip_up_v', '{:.4f}', corner)}"
        for corner in CORNERS])
    lines.insert(-1, ["i_0v3 … i_3v0 (uA), model_start"] + [
        ", ".join(figure(params, f"i_{level}_ua", "{:.1f}", corner) for level in LEVELS) for corner in CORNERS])
    return table(["figure", "tt", "slow", "fast"], lines) + "\n" + params_line(records, folder)


def block_agreement(folder, records, load):
    params = records["params"]
    lines = [[label] + [figure(params, name, fmt, corner) for corner in CORNERS] for name, label, fmt in AGREEMENT_ROWS]
    return table(["figure", "tt", "slow", "fast"], lines) + "\n" + params_line(records, folder)


def block_time(folder, records, load):
    params = records["params"]
    lines = [[label] + [figure(params, name, "{:.1f} s", corner) for corner in CORNERS] for name, label in TIME_ROWS]
    return table(["part", "tt", "slow", "fast"], lines) + "\n" + params_line(records, folder)


def block_records(folder, records, load):
    text = table(["record", "figure", "tt", "slow", "fast"], record_rows(records))
    return text + "\n" + run_line(records, folder) + "\n"


def block_level(folder, records, load):
    level = records["level"]
    lines = []
    for amount in LEVEL_LOADS_UA:
        for name, label, fmt in LEVEL_ROWS:
            lines.append([f"{amount} uA", label] + [figure(level, name.format(load=amount), fmt, corner)
                                                    for corner in CORNERS])
    text = table(["load", "figure", "tt", "slow", "fast"], lines)
    return text + "\n" + run_line(records, folder) + "\n"


def block_load_sel1(folder, records, load):
    return block_load(folder, records, load, "load_sel1")


def block_load(folder, records, load, prefix="load"):
    if prefix != "load":
        load = read_load(folder, prefix)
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
    return text + "\n" + run_line(records, folder) + "\n"


def block_datasheet(folder, records, load):
    step, startup, enable = records["step"], records["startup"], records["enable"]
    low = f"{float(enable['tt']['en_low1_us']):g}"
    lines = [
        ["cold start to 2.85 V", "from 0 V, 40 uA, 200 pF", "us"]
        + [figure(startup, "t_start_us", "{:.2f}", corner) for corner in CORNERS],
        ["undershoot", "load 0 to 40 uA", "mV"]
        + [figure(step, "undershoot_mv", "{:.1f}", corner) for corner in CORNERS],
        ["overshoot", "load 40 to 0 uA", "mV"] + [figure(step, "overshoot_mv", "{:.1f}", corner) for corner in CORNERS],
        ["recovery into the settled span", "load 0 to 40 uA", "us"]
        + [figure(step, "recovery_step_us", "{:.2f}", corner) for corner in CORNERS],
        ["EN high to 2.85 V", f"after {low} us low, 40 uA", "us"]
        + [figure(enable, "restart1_t_2v85_us", "{:.2f}", corner) for corner in CORNERS],
        ["EN high to READY", f"after {low} us low, 40 uA", "us"]
        + [figure(enable, "restart1_t_ready_us", "{:.2f}", corner) for corner in CORNERS],
        ["SEL rising to 3.15 V", "from 3.0 V, 40 uA", "us"]
        + [figure(records["level"], "t_up_40ua_us", "{:.2f}", corner) for corner in CORNERS],
        ["SEL falling to below 3.15 V", "from 3.3 V, 40 uA", "us"]
        + [figure(records["level"], "t_down_40ua_us", "{:.2f}", corner) for corner in CORNERS],
        ["SEL falling to below 3.15 V", "from 3.3 V, no load", "us"]
        + [figure(records["level"], "t_down_0ua_us", "{:.1f}", corner) for corner in CORNERS],
    ]
    return table(["figure", "condition", "unit", "tt", "slow", "fast"], lines) + "\n" + run_line(records, folder) + "\n"


BLOCKS = {"params": block_params, "agreement": block_agreement, "time": block_time, "records": block_records,
          "load": block_load, "load_sel1": block_load_sel1, "level": block_level, "datasheet": block_datasheet}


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
