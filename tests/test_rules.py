import os
import re
import subprocess
import sys

import gdstk
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "rules.py")
PYTHON = os.environ.get("PYTHON_EXE", sys.executable)

# Layers that the script reads; a small shape each, far from everything else
ALL_LAYERS = {"Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0), "Metal1": (8, 0),
              "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
              "TopMetal2": (134, 0)}


def write(path, boxes, skip=()):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("TOP")
    for index, (name, (layer, datatype)) in enumerate(ALL_LAYERS.items()):
        if name in skip:
            continue
        if name not in ("Activ", "pSD"):
            cell.add(gdstk.rectangle((-500 - 20 * index, -500), (-499.8 - 20 * index, -499.8),
                                     layer=layer, datatype=datatype))
    for name, x0, y0, x1, y1 in boxes:
        layer, datatype = ALL_LAYERS[name]
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    library.write_gds(str(path))
    return str(path)


def run(path):
    result = subprocess.run([PYTHON, SCRIPT, path], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"(\w+) = (\S+)", line)
        if match:
            figures[match.group(1)] = match.group(2)
    return result, figures


# A p+ tie at x 0..1 and two N+ areas, 2 um tall, beside it
TIE = [("Activ", 0, 0, 1, 2), ("pSD", -0.1, -0.1, 1.1, 2.1)]
NEAR = [("Activ", 10, 0, 12, 2)]
FAR = [("Activ", 14, 0, 16, 2)]


@pytest.mark.parametrize("boxes, expected", [
    (TIE + NEAR, 11.0),
    (TIE + NEAR + FAR, 15.0),
    (TIE + FAR + NEAR, 15.0),
    (TIE + NEAR + FAR + [("NWell", 13, -1, 17, 3)], 11.0),
])
def test_lu_b_is_the_farthest_n_plus_from_a_tie(tmp_path, boxes, expected):
    print(f"LU.b case, expecting {expected} um")
    result, figures = run(write(tmp_path / "lu.gds", boxes))
    assert result.returncode == 0, result.stderr
    assert float(figures["lu_b_farthest_um"]) == pytest.approx(expected, abs=0.03)


# Metal2: a 1 um wide line with thin neighbours at 0.5 and 0.3 um, over 5 um runs
WIDE = [("Metal2", 0, 0, 1, 5)]
AT_05 = [("Metal2", 1.5, 0, 1.7, 5)]
AT_03 = [("Metal2", -0.5, 0, -0.3, 5)]
SHORT_RUN = [("Metal2", 0, 5.2, 0.6, 5.4)]


@pytest.mark.parametrize("boxes, expected", [
    (WIDE + AT_05, 0.5),
    (WIDE + AT_05 + AT_03, 0.3),
    (WIDE + AT_03 + AT_05, 0.3),
    (WIDE + AT_05 + SHORT_RUN, 0.5),
])
def test_metal2_space_beside_a_wide_line(tmp_path, boxes, expected):
    print(f"Metal2 case, expecting {expected} um")
    result, figures = run(write(tmp_path / "m2.gds", TIE + NEAR + boxes))
    assert result.returncode == 0, result.stderr
    assert float(figures["m2_wide_space_um"]) == pytest.approx(expected, abs=0.001)


def test_thin_lines_alone_give_no_wide_figure(tmp_path):
    boxes = [("Metal3", 0, 0, 0.3, 5), ("Metal3", 0.5, 0, 0.8, 5)]
    result, figures = run(write(tmp_path / "m3.gds", TIE + NEAR + boxes))
    assert result.returncode == 0, result.stderr
    assert figures["m3_wide_space_um"] == "none"


def test_topmetal2_needs_width_and_run(tmp_path):
    wide = [("TopMetal2", 0, 0, 6, 60), ("TopMetal2", 13, 0, 15, 60), ("TopMetal2", -3.5, 0, -2, 40)]
    result, figures = run(write(tmp_path / "tm2.gds", TIE + NEAR + wide))
    assert result.returncode == 0, result.stderr
    assert float(figures["tm2_wide_space_um"]) == pytest.approx(7.0, abs=0.001)


def test_missing_gds_fails(tmp_path):
    result, figures = run(str(tmp_path / "absent.gds"))
    assert result.returncode != 0
    assert "no GDS" in result.stderr
    assert not figures


def test_missing_layer_fails(tmp_path):
    result, figures = run(write(tmp_path / "no_tm2.gds", TIE + NEAR, skip=("TopMetal2",)))
    assert result.returncode != 0
    assert "TopMetal2" in result.stderr
    assert not figures
