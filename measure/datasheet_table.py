"""Datasheet table of every row, from the values that signoff run writes"""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

from .waves import MeasureError

CORNERS = ("tt", "ss_cold", "ff_hot")
BEGIN, END = "<!-- rows begin -->", "<!-- rows end -->"

# View of each bench: which netlist its figure comes from
VIEWS = {
    "tune_low": "extracted core", "tune_high": "extracted core", "thd_1k": "extracted core", "thd_10k": "extracted core",
    "thd_100k": "extracted core", "thd_1m": "extracted core", "oscillation": "extracted core", "supply_1m": "extracted core",
    "wakeup": "extracted core", "power_down": "extracted core", "linear_range": "extracted core",
    "model": "model against the extracted core", "mirror_loop": "schematic", "tune_clamp": "schematic",
    "bias_startup": "schematic", "sequencer_tb": "RTL", "sequencer_flow": "routed gates",
}


def load_rows(configuration):
    """The [[spec]] rows of a configuration and of the files it includes, in order.

    Included paths are relative to the project's root, which is the working folder.
    """
    path = Path(configuration)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"{path}: {error}") from None
    rows = []
    for included in ([data["include"]] if isinstance(data.get("include"), str) else data.get("include", [])):
        rows += load_rows(included)
    return rows + data.get("spec", [])


def load_values(path):
    """{row: [(where, value, unit)]} from spec/values.csv."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    values = {}
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise MeasureError(f"{path}: the header is not row,where,value,unit")
        for number, record in enumerate(reader, 2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise MeasureError(f"{path}:{number}: not a number in {record['value']!r}") from None
            values.setdefault(record["row"], []).append((record["where"], value, record["unit"]))
    if not values:
        raise MeasureError(f"{path}: no values")
    return values


def worst(row, entries):
    """The entry that lies nearest its limit, or beyond it."""
    if "max" in row:
        return max(entries, key=lambda entry: entry[1])
    return min(entries, key=lambda entry: entry[1])


def number(value):
    return f"{value:.4g}".replace("e+0", "e").replace("e+", "e").replace("e-0", "e-")


def table(rows, values):
    lines = ["| Row | Limit | tt | ss_cold | ff_hot | Mismatch, worst | Margin | View |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        unit = row.get("unit", "")
        limit = (f"at most {number(row['max'])}" if "max" in row else f"at least {number(row['min'])}") + (f" {unit}" if unit else "")
        if row.get("stretch"):
            limit += " (stretch)"
        view = VIEWS.get(row["figure"].split(".")[0], "")
        entries = values.get(row["name"])
        if not entries:
            lines.append(f"| {row['about']} | {limit} | not measured | | | | | {view} |")
            continue
        nominal = {where: value for where, value, _ in entries if where in CORNERS}
        others = [entry for entry in entries if entry[0] not in CORNERS]
        cells = [number(nominal[corner]) if corner in nominal else "" for corner in CORNERS]
        spread = ""
        if others:
            where, value, _ = worst(row, others)
            spread = f"{number(value)} ({where})"
        _, value, _ = worst(row, entries)
        margin = row["max"] - value if "max" in row else value - row["min"]
        lines.append(f"| {row['about']} | {limit} | {' | '.join(cells)} | {spread} | {number(margin)} | {view} |")
    return "\n".join(lines)


def rewrite(document, text, markers=(BEGIN, END)):
    """Put text between a pair of markers of the document, the table's by default."""
    path = Path(document)
    content = path.read_text()
    begin, end = markers
    if content.count(begin) != 1 or content.count(end) != 1 or content.index(begin) > content.index(end):
        raise MeasureError(f"{path}: the markers {begin} and {end} are not there once each, in order")
    head, rest = content.split(begin)
    _, tail = rest.split(end)
    path.write_text(f"{head}{begin}\n{text}\n{end}{tail}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m measure.datasheet_table")
    parser.add_argument("values", help="spec/values.csv of a whole signoff run")
    parser.add_argument("document", help="the datasheet, whose table is rewritten between its markers")
    parser.add_argument("--configuration", default="signoff/cauvo.toml")
    args = parser.parse_args(argv)
    try:
        rewrite(args.document, table(load_rows(args.configuration), load_values(args.values)))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"wrote the table of {args.document}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
