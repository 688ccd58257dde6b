"""Plots of VCO waveforms"""

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from .signal import frequency  # noqa: E402
from .waves import MeasureError, read_wrdata  # noqa: E402


def outputs(source, target, cycles=4, title="Cauvo outputs"):
    """Plot the last cycles of out_i and out_q, the first two vectors of a wrdata file."""
    scale, values = read_wrdata(source)
    if len(values) < 2:
        raise MeasureError(f"{source}: out_i and out_q are not both in the file")
    first, second = values[:2]
    period = 1 / frequency(scale, first, start=scale[len(scale) // 2])
    keep = scale >= scale[-1] - cycles * period
    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    origin = scale[keep][0]
    axes.plot(1e6 * (scale[keep] - origin), first[keep], label="out_i")
    axes.plot(1e6 * (scale[keep] - origin), second[keep], label="out_q")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("voltage (V)")
    axes.set_title(f"{title}, {1 / period / 1e3:.1f} kHz")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="upper right")
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m measure.plot")
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("--title", default="Cauvo outputs, extracted core, tt, make vco")
    args = parser.parse_args(argv)
    try:
        outputs(args.source, args.target, title=args.title)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
