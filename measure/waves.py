"""Waveform files"""

import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A waveform that can't be measured: missing, garbled, truncated, or without the expected signal."""


def read_wrdata(path, vectors, start=None, stop=None):
    """Read an ngspice wrdata file of `vectors` signals on one scale.

    wrdata writes one (scale, value) column pair a vector. The result is (scale, [values, ...]).
    start and stop, where given, must lie inside the file's scale, so a run that was cut short
    fails here instead of being measured on what is left.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    rows = []
    with open(path, errors="replace") as stream:
        for number, line in enumerate(stream, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != 2 * vectors:
                raise MeasureError(f"{path}:{number}: {len(words)} columns, expected {2 * vectors}")
            try:
                values = [float(word) for word in words]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number in {line.strip()[:60]!r}") from None
            if not all(map(math.isfinite, values)):
                raise MeasureError(f"{path}:{number}: a value is not finite")
            rows.append(values)
    if len(rows) < 8:
        raise MeasureError(f"{path}: {len(rows)} rows, too few to measure")
    table = np.array(rows)
    scale = table[:, 0]
    for column in range(2, 2 * vectors, 2):
        if not np.array_equal(table[:, column], scale):
            raise MeasureError(f"{path}: the vectors do not share one scale")
    if np.any(np.diff(scale) <= 0):
        raise MeasureError(f"{path}: the scale is not strictly increasing")

    # Check the span, allowing for the rounding of the last time point
    slack = 1e-6 * (scale[-1] - scale[0])
    for name, bound in (("start", start), ("stop", stop)):
        if bound is not None and not scale[0] - slack <= bound <= scale[-1] + slack:
            raise MeasureError(f"{path}: {name} {bound:g} lies outside the file's {scale[0]:g} to {scale[-1]:g}; the run is incomplete")
    return scale, [table[:, column] for column in range(1, 2 * vectors, 2)]


def window(scale, values, start=None, stop=None):
    """The samples between start and stop."""
    keep = np.ones(len(scale), bool)
    if start is not None:
        keep &= scale >= start
    if stop is not None:
        keep &= scale <= stop
    return scale[keep], values[keep]
