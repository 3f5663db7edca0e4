#!/usr/bin/env python3
"""Delay and edge tables of sg13_lv inverters and kit cells from ngspice transients."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/models"
SPICEINIT = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
STDCELLS = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
TABLES = Path(__file__).resolve().parent / "tables"
WORK = Path(os.environ.get("DRIVER_DELAY_WORK", "/tmp/driver_delay"))

# corner: MOS section, temperature, supply
CORNERS = {"tt": ("mos_tt", 27.0, 1.2), "slow": ("mos_ss", -40.0, 1.08),
           "fast": ("mos_ff", 125.0, 1.32)}

PERIOD_NS = 100.0
TAPER = 4.0
MIN_WIDTH_UM = 0.15
FINGER_UM = 5.0
CMIM_F_PER_UM2 = 1.5e-15
CMIM_UNIT_UM2 = 75.0 * 75.0

# inverter widths (Wn, Wp) in um, loads as fan-out "foN" or capacitance "cNp"
INVERTERS = [(0.5, 1.6), (1.5, 5.0), (6.0, 20.0), (24.0, 80.0)]
INVERTER_LOADS = ["fo1", "fo4", "c0.1p", "c1.5p", "c6p", "c25p"]
MAX_LOAD_PF_PER_UM = 1.2

# kit cells with one input A and one output, loaded by inv_1 fan-out
KIT_CELLS = ["sg13g2_inv_1", "sg13g2_inv_2", "sg13g2_buf_1", "sg13g2_buf_2",
             "sg13g2_dlygate4sd1_1", "sg13g2_dlygate4sd2_1", "sg13g2_dlygate4sd3_1"]
KIT_LOADS = ["fo1", "fo4"]

MEASURES = ("tphl", "tplh", "tfall", "trise")


def cmim_units(capacitance_pf):
    area = capacitance_pf * 1e-12 / CMIM_F_PER_UM2
    count = max(1, math.ceil(area / CMIM_UNIT_UM2))
    side = math.sqrt(area / count)
    return count, side


def fingers(width):
    return max(1, math.ceil(width / FINGER_UM - 1e-9))


# Split wide devices into fingers of at most 5 um: one 80 um sg13_lv_pmos
# finger carries a third of the current of the same width in 5 um fingers.
def inverter(name, inp, out, wn, wp):
    return (f"{name}p {out} {inp} vdd vdd sg13_lv_pmos w={wp:.3g}u l=0.13u ng={fingers(wp)}\n"
            f"{name}n {out} {inp} 0 0 sg13_lv_nmos w={wn:.3g}u l=0.13u ng={fingers(wn)}\n")


def load_lines(tag, node, load, gate):
    if load.startswith("fo"):
        return "".join(gate(f"xl{tag}_{k}", node, f"dl{tag}_{k}") for k in range(int(load[2:])))
    count, side = cmim_units(float(load[1:-1]))
    return "".join(f"xc{tag}_{k} {node} 0 cap_cmim w={side:.4g}u l={side:.4g}u\n"
                   for k in range(count))


def measure_lines(tag, inp, out, vdd, inverting):
    half, low, high = vdd / 2, 0.1 * vdd, 0.9 * vdd
    fall_in, rise_in = ("rise", "fall") if inverting else ("fall", "rise")
    return (f".meas tran tphl_{tag} trig v({inp}) val={half} {fall_in}=2 "
            f"targ v({out}) val={half} fall=2\n"
            f".meas tran tplh_{tag} trig v({inp}) val={half} {rise_in}=2 "
            f"targ v({out}) val={half} rise=2\n"
            f".meas tran tfall_{tag} trig v({out}) val={high} fall=2 targ v({out}) val={low} fall=2\n"
            f".meas tran trise_{tag} trig v({out}) val={low} rise=2 targ v({out}) val={high} rise=2\n")


def inverter_rows():
    rows = []
    for wn, wp in INVERTERS:
        for load in INVERTER_LOADS:
            if load.startswith("c") and float(load[1:-1]) / wn > MAX_LOAD_PF_PER_UM:
                continue
            rows.append((f"inv_{wn:g}_{wp:g}", wn, wp, load))
    return rows


def deck(corner):
    section, temp, vdd = CORNERS[corner]
    lines = [f"driver delay {corner}\n",
             f".lib {MODELS}/cornerMOSlv.lib {section}\n",
             f".lib {MODELS}/cornerCAP.lib cap_typ\n",
             f".include {STDCELLS}\n",
             f".temp {temp}\n",
             f"vdd vdd 0 {vdd}\n",
             f"vin src 0 pulse(0 {vdd} 10n 1n 1n {PERIOD_NS / 2 - 1}n {PERIOD_NS}n)\n"]

    # lv inverters, each behind its own taper-4 pre-drivers
    for index, (name, wn, wp, load) in enumerate(inverter_rows()):
        tag = f"i{index}"
        pre2 = max(wn / TAPER, MIN_WIDTH_UM)
        pre1 = max(pre2 / TAPER, MIN_WIDTH_UM)
        ratio = wp / wn
        lines.append(inverter(f"xa{tag}", "src", f"a{tag}", pre1, pre1 * ratio))
        lines.append(inverter(f"xb{tag}", f"a{tag}", f"in{tag}", pre2, pre2 * ratio))
        lines.append(inverter(f"xd{tag}", f"in{tag}", f"out{tag}", wn, wp))
        lines.append(load_lines(tag, f"out{tag}", load,
                                lambda n, i, o: inverter(n, i, o, wn, wp)))
        lines.append(measure_lines(tag, f"in{tag}", f"out{tag}", vdd, True))

    # kit cells behind two inv_1
    for index, cell in enumerate(KIT_CELLS):
        for load in KIT_LOADS:
            tag = f"k{index}{load}"
            lines.append(f"xa{tag} a{tag} src vdd 0 sg13g2_inv_1\n"
                         f"xb{tag} in{tag} a{tag} vdd 0 sg13g2_inv_1\n"
                         f"xd{tag} out{tag} in{tag} vdd 0 {cell}\n")
            lines.append(load_lines(tag, f"out{tag}", load,
                                    lambda n, i, o: f"{n} {o} {i} vdd 0 sg13g2_inv_1\n"))
            lines.append(measure_lines(tag, f"in{tag}", f"out{tag}", vdd, "_inv_" in cell))

    lines.append(f".control\nset num_threads=1\ntran 50p {2.2 * PERIOD_NS:g}n\nquit\n.endc\n.end\n")
    return "".join(lines)


def run(corner):
    folder = WORK / corner
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    (folder / "delay.sp").write_text(deck(corner))
    env = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", "delay.sp"], cwd=folder, env=env,
                            capture_output=True, text=True, timeout=1800)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0 or re.search(r"\berror\b", log, re.IGNORECASE):
        sys.exit(f"driver_delay: ngspice failed at {corner}, see {folder}/run.log")

    values = {}
    for match in re.finditer(r"^(\w+)\s+=\s+([-+0-9.eE]+)", log, re.MULTILINE):
        values[match.group(1).lower()] = float(match.group(2))
    return values


def collect(values, corner, tag, name, load, rows):
    figures = [values.get(f"{m}_{tag}") for m in MEASURES]
    if any(f is None or f <= 0 for f in figures):
        print(f"driver_delay: {corner} {name} {load}: measurement failed, row left out", flush=True)
        return
    rows.append((corner, name, load) + tuple(f * 1e12 for f in figures))


def write(path, title, rows):
    if not rows:
        sys.exit(f"driver_delay: no rows for {path.name}")
    with path.open("w") as f:
        f.write(f"# generated by scripts/driver_delay.py: {title}\n")
        f.write("corner,cell,load,tphl_ps,tplh_ps,tfall_ps,trise_ps\n")
        for corner, name, load, *figures in rows:
            f.write(f"{corner},{name},{load}," + ",".join(f"{x:.4g}" for x in figures) + "\n")
    print(f"driver_delay: wrote {path} ({len(rows)} rows)", flush=True)


def main():
    TABLES.mkdir(parents=True, exist_ok=True)
    inverters, cells = [], []
    for corner in CORNERS:
        print(f"driver_delay: simulating {corner}", flush=True)
        values = run(corner)
        for index, (name, _, _, load) in enumerate(inverter_rows()):
            collect(values, corner, f"i{index}", name, load, inverters)
        for index, cell in enumerate(KIT_CELLS):
            for load in KIT_LOADS:
                collect(values, corner, f"k{index}{load}", cell, load, cells)

    write(TABLES / "lv_inverter_delay.csv",
          "sg13_lv inverter inv_Wn_Wp (um, L = 0.13 um) behind taper-4 pre-drivers; "
          "load foN = N equal inverters or cNp = cap_cmim (typical); 50 % delays, 10-90 % edges",
          inverters)
    write(TABLES / "kit_cell_delay.csv",
          "kit cells behind two sg13g2_inv_1; load foN = N sg13g2_inv_1; "
          "tphl/tplh name the output edge; 50 % delays, 10-90 % edges", cells)


if __name__ == "__main__":
    main()
