"""Measurements of the counter clock from ngspice raw files."""

from countclock.rawfile import RawFileError, read_raw
from countclock.measure import (
    MeasureError,
    crossings,
    duty_cycle,
    edge_count,
    frequency,
    swing,
)

__all__ = [
    "MeasureError",
    "RawFileError",
    "crossings",
    "duty_cycle",
    "edge_count",
    "frequency",
    "read_raw",
    "swing",
]
