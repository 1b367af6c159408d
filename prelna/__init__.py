"""Measurements and the trim routine of the prelna LNA."""

from prelna.table import MeasurementError

__all__ = ["MeasurementError"]
