"""Copy the fitted model cards into model/ and set the Verilog-A defaults to the tt card"""

import argparse
import re
import sys
from pathlib import Path

from .waves import MeasureError

CORNERS = ("tt", "ss_cold", "ff_hot")
DEFAULT_CORNER = "tt"
VERILOG_A = "cauvo_vco_model.va"
PARAMETER = re.compile(r"^\+ (\w+)=(\S+)$")
DEFAULT = re.compile(r"^(\s*parameter real (\w+) = )([^ ;]+)(.*)$")
DEFAULTS_NOTE = "// Parameter defaults: the tt card, written by make model-cards"


def card_values(text):
    """The name=value pairs of a card file, in their order."""
    values = {}
    for line in text.splitlines():
        found = PARAMETER.match(line)
        if found:
            float(found.group(2))
            values[found.group(1)] = found.group(2)
    if not values:
        raise MeasureError("the card holds no parameter")
    return values


def with_defaults(source, values):
    """The Verilog-A source with each fitted parameter's default replaced by its value."""
    lines, missing = [], set(values)
    for line in source.splitlines():
        found = DEFAULT.match(line)
        if found and found.group(2) in values:
            line = f"{found.group(1)}{values[found.group(2)]}{found.group(4)}"
            missing.discard(found.group(2))
        lines.append(line)
    if missing:
        raise MeasureError(f"the Verilog-A source has no parameter {', '.join(sorted(missing))}")
    if DEFAULTS_NOTE not in lines:
        place = next(index for index, line in enumerate(lines) if line.startswith("module "))
        lines[place:place] = [DEFAULTS_NOTE, ""]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m measure.model_cards")
    parser.add_argument("runs", type=Path, help="the folder of the model runs, one subfolder a corner")
    parser.add_argument("model", type=Path, help="the model folder")
    args = parser.parse_args(argv)
    try:
        for corner in CORNERS:
            name = f"cauvo_vco_model.{corner}.card"
            found = list(args.runs.glob(f"**/{corner}/{name}"))
            if len(found) != 1:
                raise MeasureError(f"{len(found)} files {name} under {args.runs}, one is needed")
            text = found[0].read_text()
            values = card_values(text)
            (args.model / name).write_text(text)
            print(f"copied {name}: {len(values)} parameters")
            if corner == DEFAULT_CORNER:
                source = args.model / VERILOG_A
                source.write_text(with_defaults(source.read_text(), values))
                print(f"wrote the defaults of {VERILOG_A} from {name}")
    except (MeasureError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
