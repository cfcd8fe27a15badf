# ==============================================================================
# results.py   datasheet results table from a sign-off run
# ==============================================================================
"""Writes the datasheet's results table from the values.csv of a sign-off run
and the rows of the configuration: each row's limit, its worst value with the
corner or sample where it lies, and its source."""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

from miktune.waveform import MeasureError

# bench -> source of its figure
SOURCES = {
    "model": "model",
    "agree": "extracted core and model",
    "detsnr": "extracted core, estimate from .noise",
    "logic": "RTL in Icarus",
    "flow": "routed search block",
    "slicer": "schematic slicer, squarer and filter",
    "slicerhold": "schematic slicer, squarer and filter",
    "slicoff": "schematic slicer, squarer and filter",
    "detgain": "schematic RF amplifier, squarer and filter",
}
CORE = "extracted core"


def rows_of(config):
    """Every [[spec]] row of a configuration and the files it includes, in order."""
    config = Path(config)
    if not config.is_file():
        raise MeasureError(f"{config}: no such configuration")
    try:
        data = tomllib.loads(config.read_text())
    except tomllib.TOMLDecodeError as error:
        raise MeasureError(f"{config}: {error}") from None
    rows = []
    for included in ([data["include"]] if isinstance(data.get("include"), str) else data.get("include", [])):
        rows += rows_of(included)
    rows += data.get("spec", [])
    return rows


def values_of(path):
    """Values of each row as (where, value) pairs, from a values.csv."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such values file")
    values = {}
    with path.open(newline="") as handle:
        for line in csv.DictReader(handle):
            try:
                values.setdefault(line["row"], []).append((line["where"], float(line["value"])))
            except (KeyError, TypeError, ValueError):
                raise MeasureError(f"{path}: unreadable line {line}") from None
    if not values:
        raise MeasureError(f"{path}: holds no values")
    return values


def worst(row, found):
    """Worst (where, value) pairs of a row: the one nearest its bound, or both ends of a window."""
    low = min(found, key=lambda pair: pair[1])
    high = max(found, key=lambda pair: pair[1])
    if "min" in row and "max" in row:
        return [low, high]
    if "min" in row:
        return [low]
    return [high]


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return f"at most {row['max']:g}{unit}"


def holds(row, value):
    return row.get("min", -float("inf")) <= value <= row.get("max", float("inf"))


def table(config, values_csv, run, only=None):
    """The results table, of every row or of the rows named in `only`."""
    values = values_of(values_csv)
    rows = rows_of(config)
    if only is not None:
        names = {row["name"] for row in rows}
        unknown = [name for name in only if name not in names]
        if unknown:
            raise MeasureError(f"{config}: no row named {', '.join(unknown)}")
        rows = [row for row in rows if row["name"] in only]
    lines = ["| Row | Limit | Worst value | Where | Source, run |", "|---|---|---|---|---|"]
    for row in rows:
        name = row["name"]
        found = values.get(name)
        if not found:
            lines.append(f"| {name} | {limit_text(row)} | not measured | | |")
            continue
        ends = worst(row, found)
        figure = " to ".join(f"{value:.4g}" for _, value in ends)
        if not all(holds(row, value) for _, value in ends):
            figure += ", not met"
        if row.get("stretch"):
            figure += " (stretch)"
        where = " and ".join(dict.fromkeys(place for place, _ in ends))
        source = SOURCES.get(row["figure"].split(".")[0], CORE)
        lines.append(f"| {name} | {limit_text(row)} | {figure} | {where} | {source}, {run} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="spec/values.csv of a sign-off run")
    parser.add_argument("--config", default="signoff/miktune.toml")
    parser.add_argument("--run", required=True, help="name of the run in the datasheet")
    parser.add_argument("--rows", help="only these rows, with commas between them")
    args = parser.parse_args(argv)
    only = args.rows.split(",") if args.rows else None
    try:
        print(table(args.config, args.values, args.run, only))
    except MeasureError as error:
        sys.exit(f"results: {error}")


if __name__ == "__main__":
    main()
