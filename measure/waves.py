"""Waveform files"""

from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A waveform that can't be measured: missing, garbled, truncated, or without the expected signal."""


def checked(scale, *vectors, ordered=True):
    """The scale and vectors as float arrays of one length, all finite, the scale strictly increasing if ordered."""
    scale = np.asarray(scale, float)
    vectors = [np.asarray(values, float) for values in vectors]
    if scale.ndim != 1 or any(values.shape != scale.shape for values in vectors):
        raise MeasureError(f"the vectors do not match the scale of {scale.size} points")
    for values in (scale, *vectors):
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"a value is not finite at sample {np.flatnonzero(~np.isfinite(values))[0] + 1}")
    if ordered and np.any(np.diff(scale) <= 0):
        raise MeasureError(f"the scale is not strictly increasing at sample {np.flatnonzero(np.diff(scale) <= 0)[0] + 2}")
    return (scale, *vectors)


def read_wrdata(path, vectors=None, start=None, stop=None):
    """Read an ngspice wrdata file of `vectors` signals on one scale, or as many as its first line holds.

    wrdata writes one (scale, value) column pair a vector. The result is (scale, [values, ...]).
    start and stop, where given, must lie inside the file's scale, so a run that was cut short
    fails here instead of being measured on what is left.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    text = path.read_text(errors="replace")

    # Refuse a cut last line, whose last number may have lost its exponent
    if text and not text.endswith("\n"):
        raise MeasureError(f"{path}: the last line is cut short")
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if vectors is None:
            vectors = max(len(words) // 2, 1)
        if len(words) != 2 * vectors:
            raise MeasureError(f"{path}:{number}: {len(words)} columns, expected {2 * vectors}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()[:60]!r}") from None
    if len(rows) < 8:
        raise MeasureError(f"{path}: {len(rows)} rows, too few to measure")
    table = np.array(rows)
    scale = table[:, 0]
    for column in range(2, 2 * vectors, 2):
        if not np.array_equal(table[:, column], scale):
            raise MeasureError(f"{path}: the vectors do not share one scale")
    try:
        scale, *values = checked(scale, *(table[:, column] for column in range(1, 2 * vectors, 2)))
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None

    # Check the span, allowing for the rounding of the last time point
    slack = 1e-6 * (scale[-1] - scale[0])
    for name, bound in (("start", start), ("stop", stop)):
        if bound is not None and not scale[0] - slack <= bound <= scale[-1] + slack:
            raise MeasureError(f"{path}: {name} {bound:g} lies outside the file's {scale[0]:g} to {scale[-1]:g}; the run is incomplete")
    return scale, values


def window(scale, values, start=None, stop=None):
    """The samples between start and stop, after checking both vectors."""
    scale, values = checked(scale, values)
    keep = np.ones(len(scale), bool)
    if start is not None:
        keep &= scale >= start
    if stop is not None:
        keep &= scale <= stop
    return scale[keep], values[keep]
