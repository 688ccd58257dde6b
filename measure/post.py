"""Figures from the waveform files that decks write"""

import argparse
import os
import sys
from pathlib import Path

from .signal import linear_range
from .waves import MeasureError, read_wrdata

GMO_SETTINGS = ("k1", "k0p1", "k0p01", "k0p001")


def range_change(ranges):
    """Largest change between any two linear ranges, in percent of the smaller."""
    if len(ranges) < 2 or min(ranges) <= 0:
        raise MeasureError("the change needs two or more positive ranges")
    return 100 * (max(ranges) - min(ranges)) / min(ranges)


def linear_range_figures(path):
    """Linear ranges of four gmo settings and of gmp, from one DC sweep written as five column pairs."""
    inputs, currents = read_wrdata(path, len(GMO_SETTINGS) + 1)
    figures = {}
    for setting, current in zip(GMO_SETTINGS, currents):
        figures[f"range_{setting}_mv"] = 1e3 * linear_range(inputs, current)[0]
    figures["range_gmp_mv"] = 1e3 * linear_range(inputs, currents[-1])[0]
    figures["change_pct"] = range_change([figures[f"range_{setting}_mv"] for setting in GMO_SETTINGS])
    return figures


POSTS = {"linear_range": (linear_range_figures, "linear_range.txt")}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m measure.post")
    parser.add_argument("bench", choices=sorted(POSTS))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."), help="the run folder")
    args = parser.parse_args(argv)
    function, name = POSTS[args.bench]
    try:
        figures = function(Path(args.dir) / name)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
