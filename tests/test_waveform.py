import os

import pytest

from purepump.waveform import MeasurementError, read_raw, read_table

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


@pytest.mark.parametrize("name, message", [
    ("empty.txt", "no data rows"),
    ("backwards.txt", "not strictly increasing"),
    ("nan.txt", "NaN"),
    ("missing.txt", "no such file"),
])
def test_bad_tables_are_refused(name, message):
    with pytest.raises(MeasurementError, match=message):
        read_table(os.path.join(CASES, name))


def test_missing_column_is_named():
    wave = read_table(os.path.join(CASES, "sawtooth.txt"))
    with pytest.raises(MeasurementError, match="missing column v\\(vout\\)"):
        wave["v(vout)"]


def test_truncated_raw_is_refused(tmp_path):
    data = open(os.path.join(CASES, "skip_binary.raw"), "rb").read()
    path = tmp_path / "cut.raw"
    path.write_bytes(data[: len(data) // 2])
    with pytest.raises(MeasurementError, match="values for"):
        read_raw(str(path))


def test_garbled_ascii_raw_is_refused(tmp_path):
    text = open(os.path.join(CASES, "skip_ascii.raw")).read()
    path = tmp_path / "garbled.raw"
    path.write_text(text.replace("3.000000000000000e+00", "three", 1).replace("2.960000000000000e+00", "x", 1))
    with pytest.raises(MeasurementError, match="unparsed"):
        read_raw(str(path))


def test_empty_raw_is_refused(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(MeasurementError, match="empty"):
        read_raw(str(path))
