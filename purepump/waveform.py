"""Waveforms read from ngspice raw files and plain tables."""

import os

import numpy as np


class MeasurementError(Exception):
    """Raised for input that cannot give a figure."""


class Waveform:
    """Named columns over one strictly increasing time axis."""

    def __init__(self, columns, source="waveform"):
        self.source = source
        if "time" not in columns:
            raise MeasurementError(f"{source}: no time column")
        time = np.asarray(columns["time"], dtype=float)
        if time.ndim != 1 or time.size < 2:
            raise MeasurementError(f"{source}: fewer than two time points")
        self.columns = {}
        for name, values in columns.items():
            array = np.asarray(values, dtype=float)
            if array.shape != time.shape:
                raise MeasurementError(f"{source}: column {name} has {array.size} points, time has {time.size}")
            if not np.all(np.isfinite(array)):
                raise MeasurementError(f"{source}: column {name} holds NaN or infinity")
            self.columns[name.lower()] = array
        if np.any(np.diff(time) <= 0):
            raise MeasurementError(f"{source}: time is not strictly increasing")
        self.time = time

    def __contains__(self, name):
        return name.lower() in self.columns

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.columns:
            raise MeasurementError(f"{self.source}: missing column {name}")
        return self.columns[key]

    def names(self):
        return list(self.columns)


def read_raw(path):
    """Read an ngspice transient raw file, binary or ASCII."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such file")
    with open(path, "rb") as handle:
        data = handle.read()
    if not data:
        raise MeasurementError(f"{path}: empty file")

    # Parse the header
    names = []
    points = None
    count = None
    offset = 0
    body = None
    while offset < len(data):
        end = data.find(b"\n", offset)
        if end < 0:
            raise MeasurementError(f"{path}: header ends early")
        line = data[offset:end].decode("ascii", errors="replace").strip()
        offset = end + 1
        if line.startswith("Flags:") and "complex" in line:
            raise MeasurementError(f"{path}: complex data is not a transient")
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            if count is None:
                raise MeasurementError(f"{path}: variables before their count")
            for _ in range(count):
                end = data.find(b"\n", offset)
                fields = data[offset:end].decode("ascii").split()
                offset = end + 1
                if len(fields) < 3:
                    raise MeasurementError(f"{path}: bad variable line {fields}")
                names.append(fields[1])
        elif line.startswith("Binary:"):
            body = "binary"
            break
        elif line.startswith("Values:"):
            body = "ascii"
            break
    if body is None or not names or points is None:
        raise MeasurementError(f"{path}: no variables or values")

    # Read the values
    width = len(names)
    if body == "binary":
        values = np.frombuffer(data, dtype="<f8", offset=offset)
        if values.size < points * width:
            raise MeasurementError(f"{path}: {values.size} values for {points} points of {width}")
        values = values[: points * width].reshape(points, width)
    else:
        tokens = data[offset:].decode("ascii").split()
        try:
            numbers = [float(token) for index, token in enumerate(tokens) if index % (width + 1) != 0]
        except ValueError as error:
            raise MeasurementError(f"{path}: unparsed value ({error})") from None
        if len(numbers) < points * width:
            raise MeasurementError(f"{path}: {len(numbers)} values for {points} points of {width}")
        values = np.array(numbers[: points * width]).reshape(points, width)
    columns = {name: values[:, index] for index, name in enumerate(names)}
    return Waveform(columns, source=path)


def read_table(path):
    """Read a whitespace or comma separated table whose first line names the columns."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.strip() for line in handle if line.strip() and not line.startswith("#")]
    if len(lines) < 3:
        raise MeasurementError(f"{path}: no data rows")
    names = lines[0].replace(",", " ").split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.replace(",", " ").split()
        if len(fields) != len(names):
            raise MeasurementError(f"{path}: row {number} has {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path}: row {number} is not numeric") from None
    values = np.array(rows)
    return Waveform({name: values[:, index] for index, name in enumerate(names)}, source=path)
