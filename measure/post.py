"""Figures from the waveform files that decks write"""

import argparse
import os
import re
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


# Each device's output noise in a .noise summary: MOSFETs by model, poly resistors by body and heads
DEVICE_NOISE = re.compile(r"^onoise_total(?:\.m\.(\S+)\.msky130_fd_pr__\w+|_r\.(\S+)\.(?:rbody|rhead)) = (\S+)$", re.M)
TOTAL_NOISE = re.compile(r"^onoise_total = (\S+)$", re.M)
NOISE_POINTS = ("top", "middle", "low")
ACCOUNTED_PCT = 2


def noise_shares(text):
    """{block: share of the output noise power in percent} from one .noise summary.

    The block is the first instance of each device's path. The shares must add up to the total
    within ACCOUNTED_PCT, so a device that the pattern misses cannot go unseen.
    """
    totals = TOTAL_NOISE.findall(text)
    try:
        total = float(totals[0]) ** 2 if len(totals) == 1 and float(totals[0]) > 0 else None
    except ValueError:
        total = None
    if total is None:
        raise MeasureError("the summary has no single positive onoise_total")
    powers = {}
    for mos, resistor, value in DEVICE_NOISE.findall(text):
        block = (mos or resistor).split(".")[0]
        try:
            powers[block] = powers.get(block, 0.0) + float(value) ** 2
        except ValueError:
            raise MeasureError(f"not a number in {value!r} for {mos or resistor}") from None
    shares = {block: 100 * power / total for block, power in powers.items()}
    if abs(sum(shares.values()) - 100) > ACCOUNTED_PCT:
        raise MeasureError(f"the devices add up to {sum(shares.values()):.1f}% of the output noise")
    return shares


def noise_figures(folder):
    """Shares of the bias block (vcm, vbp and vg1o) and of the tuning block in the output noise, at each point."""
    figures = {}
    for point in NOISE_POINTS:
        path = folder / f"noise_summary_{point}.txt"
        if not path.is_file():
            raise MeasureError(f"{path} is missing")
        shares = noise_shares(path.read_text())
        for block in ("xbias", "xtune"):
            if block not in shares:
                raise MeasureError(f"{path.name} holds no device of {block}")
        figures[f"bias_share_{point}_pct"] = shares["xbias"]
        figures[f"tune_share_{point}_pct"] = shares["xtune"]
    return figures


POSTS = {"linear_range": (linear_range_figures, "linear_range.txt"), "integrator_noise": (noise_figures, ".")}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m measure.post")
    parser.add_argument("bench", choices=sorted(POSTS))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."), help="the run folder")
    args = parser.parse_args(argv)
    function, name = POSTS[args.bench]
    try:
        figures = function((Path(args.dir) / name).resolve())
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
