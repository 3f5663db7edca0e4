"""Measurement code for the purepump charge pump benches."""

from purepump.waveform import MeasurementError, Waveform, read_raw, read_table

__all__ = ["MeasurementError", "Waveform", "read_raw", "read_table"]
