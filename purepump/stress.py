"""Terminal voltages of the high-voltage devices over a run."""

import numpy as np

from purepump.waveform import MeasurementError


def node_voltage(wave, net):
    if net == "0":
        return np.zeros_like(wave.time)
    return wave[f"v({net})"]


def terminal_stress(wave, found, start=None, stop=None):
    """Largest |Vgs|, |Vgd| and |Vds| of each device: (voltage, device, pair), worst first."""
    if not found:
        raise MeasurementError("no high-voltage device in the netlist")
    mask = _mask(wave, start, stop)
    results = []
    for path, cell, nets in found:
        if len(nets) != 4:
            raise MeasurementError(f"{path}: {cell} has {len(nets)} nets, not d g s b")
        drain, gate, source, _ = (node_voltage(wave, net)[mask] for net in nets)
        for pair, difference in (("gs", gate - source), ("gd", gate - drain), ("ds", drain - source)):
            results.append((float(np.abs(difference).max()), path, pair))
    results.sort(key=lambda item: -item[0])
    return results


def junction_bias(wave, found, start=None, stop=None):
    """Most negative n+ node against the substrate, and largest p+ forward bias against its well.

    An NMOS whose body is not ground sits in an isolated p-well, whose n+
    junctions inject into that well, not into the substrate: it is left out.
    """
    mask = _mask(wave, start, stop)
    nplus = []
    pplus = []
    for path, cell, nets in found:
        if "nmos" in cell and nets[3] != "0":
            continue
        drain, _, source, body = (node_voltage(wave, net)[mask] for net in nets)
        lowest = float(min((drain - body).min(), (source - body).min()))
        highest = float(max((drain - body).max(), (source - body).max()))
        if "nmos" in cell:
            nplus.append((lowest, path))
        elif "pmos" in cell:
            pplus.append((highest, path))
    if not nplus or not pplus:
        raise MeasurementError("the netlist lacks NMOS or PMOS high-voltage devices")
    return min(nplus), max(pplus)


def _mask(wave, start, stop):
    begin = wave.time[0] if start is None else start
    end = wave.time[-1] if stop is None else stop
    mask = (wave.time >= begin) & (wave.time <= end)
    if mask.sum() < 2:
        raise MeasurementError(f"fewer than two points from {begin:g} to {end:g}")
    return mask
