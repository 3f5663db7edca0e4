"""Model bench: block runs for the model's parameters, the model and the transistors at 40 uA at both levels.

Run by signoff once for each corner, in the project's root, with
SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD and SIGNOFF_CAP set.
"""

import math
import os
import re
import resource
import subprocess
import sys

import numpy as np

from purepump import measure, post
from purepump.waveform import MeasurementError, read_raw

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = os.path.join(ROOT, "bench", "model")
MODEL_SOURCES = ["model/purepump.sv", "model/purepump_tb.sv", "rtl/skip_ctrl.sv"]
KIT_VERILOG = ["sg13g2_udp.v", "sg13g2_stdcell.v"]

STAGES = 3
CLOCK_HZ = 20e6
CLOCK_PERIOD = 1.0 / CLOCK_HZ
# flying capacitor a stage at tt; cap_cmim's corners scale it
FLYING_CAP = 24.6e-12
CAP_CORNER = {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}
VREF = 0.6
ILOAD = 40e-6
# level held at the output in the pulse deck
PULSE_VOUT = 3.0
# largest rise of the open-circuit level over its last 0.1 us
VOC_DRIFT_MV = 5.0
# whole idle cycles of the pulse deck before its first pulse
IDLE_WINDOW = (55e-9, 305e-9)
# output held in the loop deck's level changes
LEVEL_VOUT = 3.0
# the tap read this long before a level change and after SEL rises, s
TAP_BEFORE = 1e-9
TAP_AFTER = 100e-9

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?:\s|$)")
INCLUDE = re.compile(r"^(\.include|\.lib)\s+(\S+)(.*)$", re.IGNORECASE)
ROOT_VARIABLE = re.compile(r"\$ROOT\b|\$\{ROOT\}")
# the image's path in a d_cosim model line
COSIM_IMAGE = re.compile(r'(?im)^(\.model(?=.*ivlng).*sim_args\s*=\s*\[\s*")([^"]+)')


# Decks

def absolute_includes(lines, base):
    """LINES with their relative .include and .lib paths made absolute from BASE."""
    body = []
    for line in lines:
        match = INCLUDE.match(line)
        if match and not os.path.isabs(match.group(2)):
            line = f"{match.group(1)} {os.path.normpath(os.path.join(base, match.group(2)))}{match.group(3)}"
        body.append(line)
    return body


def fill_root(path, folder, root=ROOT):
    """PATH's copy in FOLDER with $ROOT filled in and its includes made
    absolute. A co-simulation's image named in sim_args is linked into
    FOLDER, since ngspice lowers the case of the path."""
    with open(path) as handle:
        text = ROOT_VARIABLE.sub(root, handle.read())

    def link(match):
        target = match.group(2)
        if not os.path.exists(target):
            raise MeasurementError(f"{path}: no co-simulation image {target}")
        place = os.path.join(folder, "cosim_" + os.path.basename(target).lower())
        if os.path.lexists(place):
            os.remove(place)
        os.symlink(target, place)
        return f"{match.group(1)}./{os.path.basename(place)}"

    text = COSIM_IMAGE.sub(link, text)
    lines = absolute_includes(text.splitlines(), os.path.dirname(os.path.abspath(path)))
    copy = os.path.join(folder, os.path.basename(path))
    with open(copy, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return copy


def set_parameters(lines, parameters, source):
    """LINES with each of PARAMETERS set on the deck's own .param line
    that defines it alone; a parameter without such a line fails."""
    lines = list(lines)
    for name, value in parameters.items():
        pattern = re.compile(rf"^\.param\s+{re.escape(name)}\s*=\s*\S+\s*$", re.IGNORECASE)
        found = [index for index, line in enumerate(lines) if pattern.match(line)]
        if len(found) != 1:
            raise MeasurementError(f"{source}: {len(found)} lines '.param {name}=...', not one")
        lines[found[0]] = f".param {name}={value}"
    return lines


def fill_deck(template, header, netlist, folder, parameters=None):
    """Write TEMPLATE into FOLDER with the corner's header and cells after its
    title line, its relative includes made absolute and PARAMETERS set; an
    included file that names $ROOT is included as its copy from fill_root."""
    with open(template) as handle:
        lines = handle.read().splitlines()
    if not lines or not lines[0].strip() or lines[0].startswith("."):
        raise MeasurementError(f"{template}: no title line")
    if parameters:
        lines = lines[:1] + set_parameters(lines[1:], parameters, template)
    body = []
    for line in absolute_includes(lines[1:], os.path.dirname(os.path.abspath(template))):
        match = INCLUDE.match(line)
        if match and match.group(1).lower() == ".include" and os.path.isfile(match.group(2)):
            with open(match.group(2)) as handle:
                if ROOT_VARIABLE.search(handle.read()):
                    line = f"{match.group(1)} {fill_root(match.group(2), folder)}{match.group(3)}"
        body.append(line)
    name = os.path.splitext(os.path.basename(template))[0]
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write("\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n")
    return path


def read_figures(text, names, source):
    """The last value printed under each of NAMES as "name = number"."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    figures = {}
    for name in names:
        if name.lower() not in found:
            raise MeasurementError(f"{source}: no figure {name}")
        value = found[name.lower()]
        if not math.isfinite(value):
            raise MeasurementError(f"{source}: {name} is {value}")
        figures[name] = value
    return figures


def run_spice(deck, folder):
    """Run one deck in FOLDER; its log must show a finished simulation."""
    name = os.path.splitext(os.path.basename(deck))[0]
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    if result.returncode != 0:
        raise MeasurementError(f"{name}: ngspice exited with {result.returncode} (see {log})")
    for marker in ("Error", "simulation(s) aborted", "no simulations run", "Timestep too small"):
        if marker.lower() in text.lower():
            raise MeasurementError(f"{name}: '{marker}' in {log}")
    return text


# Parameter extraction

def core_parameters(vin, voc, vout, q_pulse, vso, cap, stages=STAGES, clock_hz=CLOCK_HZ):
    """Cs and Vsw of Vout = Vin + N[C/(C+Cs)·Vin − Vsw − Iout/((C+Cs)f)] − Vso
    from the open-circuit level, the charge of a pulse into VOUT and Vso."""
    if q_pulse <= 0:
        raise MeasurementError(f"no charge out at {vout:g} V ({q_pulse:g} C)")
    if voc <= vout:
        raise MeasurementError(f"open-circuit level {voc:g} V not above {vout:g} V")
    r_out = (voc - vout) / (q_pulse * clock_hz)
    c_total = stages / (r_out * clock_hz)
    cs = c_total - cap
    vsw = (vin + stages * cap / c_total * vin - vso - voc) / stages
    return {"r_out": r_out, "cs": cs, "vsw": vsw}


def pulse_figures(wave, vdd, first, period, pulses, idle_window):
    """Charge out, supply charge and delivery time constant of the last of
    PULSES gated pulses, the first at FIRST, one every PERIOD; the idle
    current of the clock gate and comparator and the comparator clock's delay
    in the idle cycles of IDLE_WINDOW before the first."""
    start = first + (pulses - 1) * period - 5e-9
    stop = start + period
    q_out = measure.integral(wave.time, wave["i(vout)"], start, stop)
    if q_out <= 0:
        raise MeasurementError(f"the pulse delivers no charge ({q_out:g} C)")
    q_drivers = -measure.integral(wave.time, wave["i(vdd_drivers)"], start, stop)
    q_core = -measure.integral(wave.time, wave["i(vdd_core)"], start, stop)
    clock = -wave["i(vdd_clock)"]
    i_clock = measure.mean(wave.time, clock, *idle_window)
    i_compare = measure.mean(wave.time, -wave["i(vdd_compare)"], *idle_window)
    if i_clock <= 0 or i_compare <= 0:
        raise MeasurementError(f"idle currents of the clock gate {i_clock:g} A and comparator {i_compare:g} A")
    q_clock = measure.integral(wave.time, clock, start, stop) - i_clock * period
    q_supply = q_drivers + q_core + q_clock
    if q_supply <= q_out:
        raise MeasurementError(f"supply charge {q_supply:g} C not above the charge out {q_out:g} C")

    # delivery: time from the gated clock's edge to 1 - 1/e of the charge
    edges = measure.rising_edges(wave.time, wave["v(gclk)"], vdd / 2)
    edges = edges[(edges > start) & (edges < stop)]
    if edges.size != 1:
        raise MeasurementError(f"{edges.size} gated clock edges in the measured pulse, not one")
    inside = (wave.time >= start) & (wave.time <= stop)
    time_in = wave.time[inside]
    current = wave["i(vout)"][inside]
    cumulative = np.concatenate(([0.0], np.cumsum(np.diff(time_in) * (current[1:] + current[:-1]) / 2)))
    t_63 = measure.crossing_time(time_in, cumulative, (1 - math.exp(-1)) * q_out)
    tau = t_63 - edges[0]
    if tau <= 0:
        raise MeasurementError(f"charge delivered before the gated clock edge ({tau:g} s)")
    return {"q_out": q_out, "q_supply": q_supply, "q_drivers": q_drivers, "q_core": q_core,
            "q_clock": q_clock, "tau": tau, "i_clock": i_clock, "i_compare": i_compare,
            "t_cmpclk": clock_delay(wave, vdd, idle_window[0])}


def clock_edges(time, values, level, rising=True):
    values = np.asarray(values)
    if not rising:
        values = -values
        level = -level
    return measure.rising_edges(time, values, level)


def decisions(wave, vdd, settle):
    """Comparator clock edges after SETTLE, VOUT at each, and the decision
    (1 = pump) read 20 ns after each edge."""
    edges = clock_edges(wave.time, wave["v(cmpclk)"], vdd / 2)
    edges = edges[(edges > settle) & (edges + 20e-9 < wave.time[-1])]
    if edges.size < 4:
        raise MeasurementError(f"{edges.size} comparator clock edges after {settle:g} s")
    vout = np.interp(edges, wave.time, wave["v(vout)"])
    pump = np.interp(edges + 20e-9, wave.time, wave["v(pump)"]) > vdd / 2
    return edges, vout, pump


def trip_points(edges, vout, pump, down, up):
    """VOUT where the decisions turn to pumping on the ramp from DOWN[0] to
    DOWN[1] and back on the ramp UP, each the midpoint between the samples
    either side of the turn."""
    levels = []
    for (begin, end), target in ((down, True), (up, False)):
        inside = np.nonzero((edges > begin) & (edges < end))[0]
        turns = [index for index in inside[1:] if pump[index] == target and pump[index - 1] != target]
        if not turns or pump[inside[0]] == target:
            raise MeasurementError(f"no turn of the decision between {begin:g} and {end:g} s")
        index = turns[0]
        levels.append((vout[index] + vout[index - 1]) / 2)
    return levels[0], levels[1]


def decision_delay(wave, vdd, begin, end):
    """Comparator clock rising to the decision of the first turn to pumping
    between BEGIN and END."""
    edges, _, pump = decisions(wave, vdd, begin)
    turns = [index for index in range(1, edges.size) if edges[index] < end and pump[index] and not pump[index - 1]]
    if not turns:
        raise MeasurementError(f"no decision to pump between {begin:g} and {end:g} s")
    edge = edges[turns[0]]
    out = measure.crossing_time(wave.time, wave["v(pump)"], vdd / 2, start=edge)
    return out - edge


def clock_delay(wave, vdd, start):
    """CLK falling at the pin to the comparator clock rising, the first after START."""
    falls = clock_edges(wave.time, wave["v(clk)"], vdd / 2, rising=False)
    falls = falls[falls > start]
    if falls.size == 0:
        raise MeasurementError(f"no falling clock edge after {start:g} s")
    rises = clock_edges(wave.time, wave["v(cmpclk)"], vdd / 2)
    rises = rises[rises > falls[0]]
    if rises.size == 0:
        raise MeasurementError("no comparator clock edge after the falling clock")
    delay = rises[0] - falls[0]
    if delay > CLOCK_PERIOD / 2:
        raise MeasurementError(f"comparator clock {delay:g} s after the falling clock, past the next rise")
    return delay


def offset(trip_down, trip_up, ratio, vref=VREF):
    """Input-referred offset added to the tap: the comparator with its sources
    and kickback trips where VOUT/ratio + offset = VREF."""
    return vref - (trip_down + trip_up) / 2 / ratio


def loop_figures(wave, vdd, tsettle, tslow, tfast, ratio):
    edges, vout, pump = decisions(wave, vdd, tsettle - 0.5e-6)
    if np.any(pump[edges < tsettle]):
        raise MeasurementError("the comparator asked for a pulse while VOUT was held above its threshold")
    trip_down, trip_up = trip_points(edges, vout, pump, (tsettle, tsettle + tslow), (tsettle + tslow, tsettle + 2 * tslow))
    fast = tsettle + 2 * tslow + 0.6e-6
    return {
        "trip_down": trip_down,
        "trip_up": trip_up,
        "offset": offset(trip_down, trip_up, ratio),
        "t_decide": decision_delay(wave, vdd, fast, fast + tfast + 0.3e-6),
    }


def level_edge(wave, vdd, rising):
    """The one time at which SEL crosses VDD/2, rising or falling."""
    edges = clock_edges(wave.time, wave["v(sel)"], vdd / 2, rising)
    if edges.size != 1:
        raise MeasurementError(f"{edges.size} {'rising' if rising else 'falling'} SEL edges, not one")
    return float(edges[0])


def tap_step(wave, vdd):
    """The tap's fall as SEL rises, TAP_AFTER after the edge against
    TAP_BEFORE before it, and that fall over the tap before it: the
    switched capacitor's charge share."""
    edge = level_edge(wave, vdd, rising=True)
    if edge - TAP_BEFORE < wave.time[0] or edge + TAP_AFTER > wave.time[-1]:
        raise MeasurementError(f"SEL rises at {edge:g} s, too near an end of the run")
    before = float(np.interp(edge - TAP_BEFORE, wave.time, wave["v(vfb)"]))
    after = float(np.interp(edge + TAP_AFTER, wave.time, wave["v(vfb)"]))
    step = before - after
    if before <= 0 or step <= 0:
        raise MeasurementError(f"the tap does not fall as SEL rises ({before:g} V to {after:g} V)")
    return {"tap_step": step, "tap_share": step / before}


def tap_time_constant(wave, vdd, ratio):
    """Time from SEL falling to the tap's rise through 1 - 1/e of the way
    from its level before the edge to VOUT/RATIO."""
    edge = level_edge(wave, vdd, rising=False)
    if edge - TAP_BEFORE < wave.time[0]:
        raise MeasurementError(f"SEL falls at {edge:g} s, before the run has a tap level")
    start = float(np.interp(edge - TAP_BEFORE, wave.time, wave["v(vfb)"]))
    after = wave.time >= edge
    target = float(np.mean(wave["v(vout)"][after])) / ratio
    if target <= start:
        raise MeasurementError(f"the tap at {start:g} V is not below its level {target:g} V at SEL low")
    level = start + (1 - math.exp(-1)) * (target - start)
    return measure.crossing_time(wave.time, wave["v(vfb)"], level, start=edge) - edge


# Model

MODEL_PARAMETERS = [
    # model parameter, key, scale into the model's unit
    ("C", "c", 1.0),
    ("CS", "cs", 1.0),
    ("VSW", "vsw", 1.0),
    ("VSO", "vso", 1.0),
    ("TAU", "tau", 1e9),
    ("R_DIV", "r_div", 1.0),
    ("V_CLAMP", "v_clamp", 1.0),
    ("RATIO", "ratio", 1.0),
    ("RATIO_SEL1", "ratio_sel1", 1.0),
    ("R_DIV_SEL1", "r_div_sel1", 1.0),
    ("TAU_DIV", "tau_div", 1e9),
    ("TAP_SHARE", "tap_share", 1.0),
    ("OFFSET", "offset", 1.0),
    ("T_CMPCLK", "t_cmpclk", 1e9),
    ("T_DECIDE", "t_decide", 1e9),
    ("Q_LOSS", "q_loss", 1.0),
    ("I_FIXED", "i_fixed", 1.0),
]


def params_header(parameters):
    """The model's parameters as a Verilog macro for the testbench."""
    missing = [key for _, key, _ in MODEL_PARAMETERS if key not in parameters]
    if missing:
        raise MeasurementError(f"model parameters missing: {', '.join(missing)}")
    items = []
    for name, key, scale in MODEL_PARAMETERS:
        value = parameters[key] * scale
        if not math.isfinite(value):
            raise MeasurementError(f"model parameter {name} is {value}")
        items.append(f".{name}({value:.9g})")
    return "`define PUREPUMP_PARAMS " + ", ".join(items) + "\n"


def children_cpu():
    """CPU seconds of the finished child processes so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_model(folder, vin, iload, extra=()):
    """Compile and run the model's steady-load testbench with FOLDER's parameters."""
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "verilog")
    binary = os.path.join(folder, "model_tb.vvp")
    sources = [os.path.join(ROOT, source) for source in MODEL_SOURCES] + [os.path.join(kit, name) for name in KIT_VERILOG]
    compile_log = subprocess.run(
        ["iverilog", "-g2012", "-DMODEL_PARAMS", "-I", folder, "-o", binary] + sources,
        capture_output=True, text=True)
    if compile_log.returncode != 0:
        raise MeasurementError(f"iverilog failed: {compile_log.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", binary, f"+vin={vin}", f"+iload={iload}"] + list(extra),
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasurementError(f"model run failed: {result.stdout.strip()} {result.stderr.strip()}")
    return result.stdout


# Bench

def environment():
    values = {}
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CAP"):
        value = os.environ.get(key)
        if not value:
            raise MeasurementError(f"{key} is not set")
        values[key] = value
    if values["SIGNOFF_CAP"] not in CAP_CORNER:
        raise MeasurementError(f"unknown cap corner {values['SIGNOFF_CAP']}")
    return values


def main():
    env = environment()
    folder = env["SIGNOFF_DIR"]
    vdd = float(env["SIGNOFF_VDD"])
    cap = FLYING_CAP * CAP_CORNER[env["SIGNOFF_CAP"]]
    seconds = {}
    printed = {}

    # each part's CPU seconds, ngspice's or Icarus's
    def simulate(name, part=None, parameters=None):
        part = part or name
        print(f"running {part}", flush=True)
        started = children_cpu()
        place = folder if part == name else os.path.join(folder, part)
        os.makedirs(place, exist_ok=True)
        deck = fill_deck(os.path.join(DECKS, f"{name}.sp"), env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], place,
                         parameters)
        text = run_spice(deck, place)
        seconds[part] = children_cpu() - started
        return text

    # core: open-circuit level
    core = read_figures(simulate("core"), ["voc_v", "voc_drift_mv"], "core")
    if abs(core["voc_drift_mv"]) > VOC_DRIFT_MV:
        raise MeasurementError(f"open-circuit level not settled: {core['voc_drift_mv']:g} mV in 0.1 us")

    # one pulse from idle
    simulate("pulse")
    pulse = pulse_figures(read_raw(os.path.join(folder, "pulse.raw")), vdd, 310e-9, 250e-9, 3, IDLE_WINDOW)
    vso = read_figures(open(os.path.join(folder, "pulse.log")).read(), ["vso_v"], "pulse")["vso_v"]

    # clamp level under the load, pump idle
    v_clamp = read_figures(simulate("clamp"), ["v_clamp_v"], "clamp")["v_clamp_v"]

    # divider and comparator, then the divider's level changes
    text = simulate("loop")
    loop_dc = read_figures(text, ["ratio", "r_divider_mohm", "ratio_sel1", "r_divider_sel1_mohm"], "loop")
    loop = loop_figures(read_raw(os.path.join(folder, "loop.raw")), vdd, 2e-6, 2.8e-6, 0.7e-6, loop_dc["ratio"])
    share = tap_step(read_raw(os.path.join(folder, "loop_sel_rise.raw")), vdd)
    tau_div = tap_time_constant(read_raw(os.path.join(folder, "loop_sel_fall.raw")), vdd, loop_dc["ratio"])

    core_fit = core_parameters(vdd, core["voc_v"], PULSE_VOUT, pulse["q_out"], vso, cap)
    parameters = {
        "c": cap,
        "cs": core_fit["cs"],
        "vsw": core_fit["vsw"],
        "vso": vso,
        "tau": pulse["tau"],
        "r_div": loop_dc["r_divider_mohm"] * 1e6,
        "v_clamp": v_clamp,
        "ratio": loop_dc["ratio"],
        "ratio_sel1": loop_dc["ratio_sel1"],
        "r_div_sel1": loop_dc["r_divider_sel1_mohm"] * 1e6,
        "tau_div": tau_div,
        "tap_share": share["tap_share"],
        "offset": loop["offset"],
        "t_cmpclk": pulse["t_cmpclk"],
        "t_decide": loop["t_decide"],
        "q_loss": pulse["q_supply"] - (STAGES + 1) * pulse["q_out"],
        "i_fixed": pulse["i_clock"] + pulse["i_compare"],
    }
    printed.update({
        "voc_v": core["voc_v"],
        "voc_drift_mv": core["voc_drift_mv"],
        "r_out_kohm": core_fit["r_out"] / 1e3,
        "c_pf": cap * 1e12,
        "cs_pf": core_fit["cs"] * 1e12,
        "vsw_v": core_fit["vsw"],
        "vso_v": vso,
        "v_clamp_v": parameters["v_clamp"],
        "q_pulse_pc": pulse["q_out"] * 1e12,
        "q_pulse_supply_pc": pulse["q_supply"] * 1e12,
        "q_loss_pc": parameters["q_loss"] * 1e12,
        "tau_ns": pulse["tau"] * 1e9,
        "ratio": loop_dc["ratio"],
        "r_divider_mohm": loop_dc["r_divider_mohm"],
        "ratio_sel1": loop_dc["ratio_sel1"],
        "r_divider_sel1_mohm": loop_dc["r_divider_sel1_mohm"],
        "tap_step_mv": share["tap_step"] * 1e3,
        "tap_share": share["tap_share"],
        "tau_div_us": tau_div * 1e6,
        "trip_down_v": loop["trip_down"],
        "trip_up_v": loop["trip_up"],
        "offset_mv": loop["offset"] * 1e3,
        "t_cmpclk_ns": pulse["t_cmpclk"] * 1e9,
        "t_decide_ns": loop["t_decide"] * 1e9,
        "i_clock_ua": pulse["i_clock"] * 1e6,
        "i_comparator_ua": pulse["i_compare"] * 1e6,
        "i_fixed_ua": parameters["i_fixed"] * 1e6,
    })

    # parameters for the model
    with open(os.path.join(folder, "model_params.svh"), "w") as handle:
        handle.write(params_header(parameters))
    with open(os.path.join(folder, "model_params.txt"), "w") as handle:
        for name, key, scale in MODEL_PARAMETERS:
            handle.write(f"{name} = {parameters[key] * scale:.9g}\n")
    print(open(os.path.join(folder, "model_params.svh")).read(), end="")

    # the model and the whole circuit on transistors at 40 uA, at each
    # level; the circuit's SEL-high run in its own folder
    for level, suffix in ((0, ""), (1, "_sel1")):
        started = children_cpu()
        model = read_figures(run_model(folder, vdd, ILOAD, [f"+sel={level}"]),
                             ["vout_mean_v", "ripple_mv", "efficiency_pct"], f"model{suffix}")
        seconds[f"model{suffix}"] = children_cpu() - started
        simulate("circuit", f"circuit{suffix}", {"sel": level})
        raw = os.path.join(folder, "circuit.raw" if level == 0 else os.path.join(f"circuit{suffix}", "circuit.raw"))
        figures, _, _ = post.regulated_figures(read_raw(raw), post.REGULATION_SETTLE)
        printed.update({
            f"vout_mean{suffix}_v": model["vout_mean_v"],
            f"vout_transistor{suffix}_v": figures["vout_mean_v"],
            f"vout_error{suffix}_mv": 1e3 * abs(model["vout_mean_v"] - figures["vout_mean_v"]),
            f"efficiency{suffix}_pct": model["efficiency_pct"],
            f"efficiency_transistor{suffix}_pct": figures["efficiency_pct"],
            f"ripple{suffix}_mv": model["ripple_mv"],
            f"ripple_transistor{suffix}_mv": figures["ripple_mv"],
        })
    for name, value in seconds.items():
        printed[f"time_{name}_s"] = value
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as error:
        print(f"error: model: {error}", file=sys.stderr)
        sys.exit(1)
