import os

import numpy as np
import pytest

from purepump import netlist, stress
from purepump.waveform import MeasurementError, Waveform

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
NETLIST = os.path.join(CASES, "stress_netlist.sp")


def wave_of(levels):
    time = np.array([0.0, 1e-6, 2e-6, 3e-6])
    columns = {"time": time}
    for net, values in levels.items():
        columns[f"v({net})"] = np.asarray(values, dtype=float)
    return Waveform(columns)


def test_devices_are_flattened_with_their_nets():
    found = netlist.devices([NETLIST], prefix="sg13_hv_")
    assert found == [
        ("xdut.xm1", "sg13_hv_nmos", ["na", "nc", "nb", "0"]),
        ("xdut.xm2", "sg13_hv_pmos", ["xdut.inner", "nc", "na", "nwell"]),
    ]


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("levels, worst, second", [
    ({"na": [0, 1, 0, 0], "nb": [0, 0, 0, 0], "xdut.inner": [0, 0, 2.5, 0]}, ("xdut.xm2", 2.5), ("xdut.xm1", 1.0)),
    ({"na": [0, 1.5, 0, 0], "nb": [0, -1.5, 0, 0], "xdut.inner": [0, 0, 0, 0]}, ("xdut.xm1", 3.0), ("xdut.xm2", 1.5)),
])
def test_worst_device_in_either_order(order, levels, worst, second):
    found = netlist.devices([NETLIST], prefix="sg13_hv_")[::order]
    wave = wave_of(dict(levels, nc=[0, 0, 0, 0], nwell=[3, 3, 3, 3]))
    results = stress.terminal_stress(wave, found)
    assert (results[0][1], results[0][0]) == (worst[0], pytest.approx(worst[1]))
    other = max(value for value, path, _ in results if path == second[0])
    assert other == pytest.approx(second[1])


def test_junction_bias_signs():
    found = netlist.devices([NETLIST], prefix="sg13_hv_")
    wave = wave_of({
        "na": [0, -0.4, 1.0, 0],
        "nb": [0, 0.2, 0, 0],
        "nc": [0, 0, 0, 0],
        "nwell": [1.0, 1.0, 0.5, 1.0],
        "xdut.inner": [0, 0, 1.2, 0],
    })
    nplus, pplus = stress.junction_bias(wave, found)
    assert nplus == (pytest.approx(-0.4), "xdut.xm1")
    assert pplus == (pytest.approx(0.7), "xdut.xm2")


def test_missing_net_is_an_error():
    found = netlist.devices([NETLIST], prefix="sg13_hv_")
    wave = wave_of({"na": [0, 1, 2, 3], "nb": [0, 0, 0, 0], "nc": [0, 0, 0, 0]})
    with pytest.raises(MeasurementError, match="missing column"):
        stress.terminal_stress(wave, found)


def test_no_devices_is_an_error(tmp_path):
    path = tmp_path / "empty.sp"
    path.write_text("* nothing\nr1 a 0 1k\n.end\n")
    with pytest.raises(MeasurementError, match="no high-voltage device"):
        stress.terminal_stress(wave_of({"a": [0, 0, 0, 0]}), netlist.devices([str(path)], prefix="sg13_hv_"))


def test_isolated_well_is_left_out_of_the_substrate_junction():
    found = netlist.devices([os.path.join(CASES, "isolated_netlist.sp")], prefix="sg13_hv_")
    assert [nets[3] for _, _, nets in found] == ["0", "na", "nwell"]
    wave = wave_of({
        "na": [1.0, 1.0, 1.0, 1.0],
        "nb": [0.3, 0.3, 0.3, 0.3],
        "nc": [0, 0, 0, 0],
        "nd": [0.5, 0.2, 0.5, 0.5],
        "nwell": [1.0, 1.0, 1.0, 1.0],
    })
    nplus, _ = stress.junction_bias(wave, found)
    # xm2's n+ (nd) is 0.8 V below its well, but the well is isolated
    assert nplus == (pytest.approx(0.3), "xm1")
