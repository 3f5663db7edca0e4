"""Terminal voltages of the high-voltage devices over a run."""

import numpy as np

from purepump.waveform import MeasurementError


def node_voltage(wave, net):
    if net == "0":
        return np.zeros_like(wave.time)
    return wave[f"v({net})"]


def terminal_stress(wave, found, start=None, stop=None):
    """Largest |Vgs|, |Vgd| and |Vds| of each device over the window:
    (voltage, device, pair, time), worst first."""
    if not found:
        raise MeasurementError("no high-voltage device in the netlist")
    mask = _mask(wave, start, stop)
    time = wave.time[mask]
    results = []
    for path, cell, nets in found:
        if len(nets) != 4:
            raise MeasurementError(f"{path}: {cell} has {len(nets)} nets, not d g s b")
        drain, gate, source, _ = (node_voltage(wave, net)[mask] for net in nets)
        for pair, difference in (("gs", gate - source), ("gd", gate - drain), ("ds", drain - source)):
            magnitude = np.abs(difference)
            peak = int(magnitude.argmax())
            results.append((float(magnitude[peak]), path, pair, float(time[peak])))
    results.sort(key=lambda item: -item[0])
    return results


def junction_bias(wave, found, start=None, stop=None):
    """Worst junction of each kind over the window, as (volts, device) pairs.

    nplus: the lowest n region in the common substrate (VSS, net 0): the drain
    and source of an NMOS on the substrate, the n-well of a PMOS, and the deep
    n-well of an NMOS in an isolated p-well, which is tied to its p-well.
    pplus: the largest forward bias of a PMOS drain or source above its n-well.
    isolated: the largest forward bias of an isolated p-well above its NMOS's
    drain or source, a junction that conducts in the pump's direction by design
    and injects into nothing but its own well; None with no isolated device.
    """
    mask = _mask(wave, start, stop)
    nplus = []
    pplus = []
    isolated = []
    for path, cell, nets in found:
        if len(nets) != 4:
            raise MeasurementError(f"{path}: {cell} has {len(nets)} nets, not d g s b")
        drain, _, source, body = (node_voltage(wave, net)[mask] for net in nets)
        if "nmos" in cell and nets[3] == "0":
            nplus.append((float(min(drain.min(), source.min())), path))
        elif "nmos" in cell:
            nplus.append((float(body.min()), path))
            isolated.append((float(max((body - drain).max(), (body - source).max())), path))
        elif "pmos" in cell:
            nplus.append((float(body.min()), path))
            pplus.append((float(max((drain - body).max(), (source - body).max())), path))
        else:
            raise MeasurementError(f"{path}: {cell} is neither NMOS nor PMOS")
    if not nplus or not pplus:
        raise MeasurementError("the netlist lacks NMOS or PMOS devices")
    return min(nplus), max(pplus), max(isolated) if isolated else None


def _mask(wave, start, stop):
    begin = wave.time[0] if start is None else start
    end = wave.time[-1] if stop is None else stop
    mask = (wave.time >= begin) & (wave.time <= end)
    if mask.sum() < 2:
        raise MeasurementError(f"fewer than two points from {begin:g} to {end:g}")
    return mask
