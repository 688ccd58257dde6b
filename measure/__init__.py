"""Cauvo waveform measurements."""

from .waves import MeasureError, checked, read_wrdata
from .signal import (amplitude, cycle_mean, envelope_at, envelope_trend, frequency, fundamental_amplitude, linear_range,
                     quadrature_error, rising_crossings, thd)

__all__ = ["MeasureError", "checked", "read_wrdata", "amplitude", "cycle_mean", "envelope_at", "envelope_trend", "frequency",
           "fundamental_amplitude", "linear_range", "quadrature_error", "rising_crossings", "thd"]
