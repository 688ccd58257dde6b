"""Cauvo waveform measurements."""

from .waves import MeasureError, read_wrdata
from .signal import (amplitude, envelope_at, frequency, linear_range, quadrature_error, rising_crossings, thd)

__all__ = ["MeasureError", "read_wrdata", "amplitude", "envelope_at", "frequency", "linear_range", "quadrature_error",
           "rising_crossings", "thd"]
