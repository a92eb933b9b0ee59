"""PAUFLO bench post-processing."""

from pauflo.waveform import MeasurementError, Table, Window, read_table

__all__ = ["MeasurementError", "Table", "Window", "read_table"]
