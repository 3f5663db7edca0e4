import os

import numpy as np
import pytest

from purepump import netlist, post, savelist, stress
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
    other = max(value for value, path, _, _ in results if path == second[0])
    assert other == pytest.approx(second[1])


JUNCTIONS = os.path.join(CASES, "junction_netlist.sp")
QUIET = {
    "na": [0, -0.4, 1.0, 0],
    "nb": [0, 0.2, 0, 0],
    "nc": [0, 0, 0, 0],
    "nwell": [1.0, 1.0, 0.5, 1.0],
    "xdut.inner": [0, 0, 1.2, 0],
    "niso": [0.5, 0.6, 0.5, 0.5],
    "nd": [1.5, 0.1, 1.5, 1.5],
}


@pytest.mark.parametrize("order", [1, -1])
def test_junction_bias_signs(order):
    found = netlist.devices([JUNCTIONS], prefix="sg13_")[::order]
    nplus, pplus, isolated = stress.junction_bias(wave_of(QUIET), found)
    assert nplus == (pytest.approx(-0.4), "xdut.xm1")
    assert pplus == (pytest.approx(0.7), "xdut.xm2")
    assert isolated == (pytest.approx(0.5), "xdut.xm3")


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("net, low, device", [
    ("nwell", -0.6, "xdut.xm2"),
    ("niso", -0.7, "xdut.xm3"),
])
def test_wells_are_n_regions_in_the_substrate(order, net, low, device):
    found = netlist.devices([JUNCTIONS], prefix="sg13_")[::order]
    levels = dict(QUIET)
    levels[net] = [levels[net][0], low, levels[net][2], levels[net][3]]
    nplus, _, _ = stress.junction_bias(wave_of(levels), found)
    assert nplus == (pytest.approx(low), device)


def test_kit_cells_are_not_entered(tmp_path):
    library = tmp_path / "cells.spice"
    library.write_text(".subckt sg13g2_inv_1 Y A VDD VSS\nxn Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    found = netlist.devices([NETLIST, str(library)], prefix="sg13_")
    assert [path for path, _, _ in found] == ["xdut.xm1", "xdut.xm2", "xdut.xm3"]


def test_no_isolated_well_gives_none():
    found = netlist.devices([NETLIST], prefix="sg13_hv_")
    wave = wave_of({key: QUIET[key] for key in ("na", "nb", "nc", "nwell", "xdut.inner")})
    _, _, isolated = stress.junction_bias(wave, found)
    assert isolated is None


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


def test_worst_inside_a_window_with_its_instant():
    found = netlist.devices([NETLIST], prefix="sg13_hv_")
    wave = wave_of({"na": [0, 2.0, 0, 0], "nb": [0, 0, 0, 1.5], "nc": [0, 0, 0, 0],
                    "nwell": [3, 3, 3, 3], "xdut.inner": [0, 0, 0, 0]})
    whole = stress.terminal_stress(wave, found)[0]
    late = stress.terminal_stress(wave, found, start=2e-6)[0]
    assert whole[0] == pytest.approx(2.0) and whole[3] == pytest.approx(1e-6)
    assert late[0] == pytest.approx(1.5) and late[3] == pytest.approx(3e-6)


def level_run(first, second):
    """Stress at SEL low (1 us) and high (3 us); SEL crosses 0.66 V at 1.5 us."""
    return wave_of({
        "na": [0, first, 0, second], "nb": [0, 0, 0, 0], "nc": [0, 0, 0, 0],
        "nwell": [3.6, 3.6, 3.6, 3.6], "xdut.inner": [0, 0, 0, 0],
        "vdd": [1.32] * 4, "sel": [0, 0, 1.32, 1.32],
    })


@pytest.mark.parametrize("first, second", [(3.2, 3.5), (3.5, 3.2)])
def test_stress_at_each_level_in_either_order(tmp_path, first, second):
    print("stress: the largest hv voltage before and after SEL rises, unequal in both orders")
    (tmp_path / "run.sp").write_text(open(NETLIST).read())
    figures = post.stress_figures(level_run(first, second), str(tmp_path))
    assert figures["hv_max_sel0_v"] == pytest.approx(first)
    assert figures["hv_max_sel1_v"] == pytest.approx(second)
    assert figures["hv_max_v"] == pytest.approx(max(first, second))


@pytest.mark.parametrize("sel, message", [
    ([0, 0, 0, 0], "rises 0"),
    ([0, 1.32, 0, 1.32], "falls 1"),
])
def test_level_split_needs_one_rise_of_sel(tmp_path, sel, message):
    (tmp_path / "run.sp").write_text(open(NETLIST).read())
    wave = level_run(3.2, 3.5)
    columns = {name: wave[name] for name in wave.names()}
    columns["v(sel)"] = np.asarray(sel, dtype=float)
    with pytest.raises(MeasurementError, match=message):
        post.stress_figures(Waveform(columns), str(tmp_path))


def test_stress_save_list_is_current(monkeypatch):
    print("stress: bench/stress_save.inc saves every net of every kit MOS device of the deck")
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    monkeypatch.chdir(root)
    # the generated logic holds kit cells alone, and may not be built yet
    listed = savelist.included_files
    monkeypatch.setattr(savelist, "included_files",
                        lambda deck: [path for path in listed(deck) if not path.startswith("build")])
    with open(os.path.join("bench", "stress_save.inc")) as handle:
        assert handle.read() == savelist.save_lines("bench/stress.sp")
