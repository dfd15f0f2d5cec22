"""Measurements on ngspice results for the 2.4 GHz LNA."""

from measure.errors import MeasureError, RawError

__all__ = ["MeasureError", "RawError"]
