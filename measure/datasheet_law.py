"""Datasheet tables of the control law and of the measured settings"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from .datasheet_table import rewrite
from .model import Parameters, gain_at
from .model_cards import card_values
from .waves import MeasureError

CORNERS = ("tt", "ss_cold", "ff_hot")
SETTINGS = (("thd_1k", 1e3), ("thd_10k", 1e4), ("thd_100k", 1e5), ("thd_1m", 1e6))
SUPPLY = {"tt": 1.8, "ss_cold": 1.62, "ff_hot": 1.98}
LAW_MARKERS = ("<!-- law begin -->", "<!-- law end -->")
SETTING_MARKERS = ("<!-- settings begin -->", "<!-- settings end -->")
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)


def card(folder, corner):
    values = card_values((folder / f"cauvo_vco_model.{corner}.card").read_text())
    return Parameters(**{name: float(value) for name, value in values.items()})


def law_figures(parameters, vdd, step=1e-4):
    """(1/K at 0 V, the steepest local slope of ln K in percent per mV, and the mV for a decade at it)."""
    controls = np.arange(0.0, vdd + step / 2, step)
    logs = np.log(gain_at(parameters, controls))
    slope = float(np.max(np.gradient(logs, controls)))
    return 1 / float(np.exp(logs[0])), 0.1 * slope, 1e3 * np.log(10) / slope


def printed(log):
    """{name: value} of the figures that a command bench printed."""
    if not log.is_file():
        raise MeasureError(f"{log} is missing")
    figures = {name: float(value) for name, value in FIGURE.findall(log.read_text())}
    for name in ("vctrl_v", "f_hz"):
        if name not in figures:
            raise MeasureError(f"{log} printed no {name}")
    return figures


def law_table(cards):
    lines = ["| Corner | K at vctrl = 0 | Steepest slope, % per mV | vctrl for a decade there, mV |", "|---|---|---|---|"]
    for corner in CORNERS:
        inverse, percent, decade = law_figures(cards[corner], SUPPLY[corner])
        lines.append(f"| {corner} | 1/{inverse:.0f} | {percent:.2f} | {decade:.0f} |")
    return "\n".join(lines)


def setting_table(spec):
    lines = ["| Setting | tt | ss_cold | ff_hot | Spread over the corners, mV |", "|---|---|---|---|---|"]
    for bench, target in SETTINGS:
        cells, controls = [], []
        for corner in CORNERS:
            figures = printed(spec / bench / corner / "command.log")
            controls.append(figures["vctrl_v"])
            cells.append(f"{figures['vctrl_v']:.3f} V ({100 * (figures['f_hz'] / target - 1):+.1f}%)")
        label = f"{target / 1e3:g} kHz" if target < 1e6 else "1 MHz"
        lines.append(f"| {label} | {' | '.join(cells)} | {1e3 * (max(controls) - min(controls)):.0f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m measure.datasheet_law")
    parser.add_argument("run", type=Path, help="the output folder of a whole signoff run, for example build/signoff/cauvo")
    parser.add_argument("document", help="the datasheet, whose tables are rewritten between their markers")
    parser.add_argument("--cards", type=Path, default=Path("model"))
    args = parser.parse_args(argv)
    try:
        cards = {corner: card(args.cards, corner) for corner in CORNERS}
        rewrite(args.document, law_table(cards), LAW_MARKERS)
        rewrite(args.document, setting_table(args.run / "spec"), SETTING_MARKERS)
    except (MeasureError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"wrote the control law and the settings of {args.document}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
