#!/usr/bin/env python3
"""The figures of a signoff run's spec/values.csv as a table of rows by corner, for the benches document."""

import argparse
import csv
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

TABLE = ROOT / "doc" / "tables" / "bench_table.csv"
VALUES = ROOT / "build" / "signoff" / "ilro" / "spec" / "values.csv"
CORNERS = ("tt", "ss_hot", "ff_cold")
COLUMNS = ["row", "where", "value", "unit", "netlist"]
HEADING = ["row", "points", "unit", *CORNERS]


class TableError(ValueError):
    """A values file that can't be read as signoff writes it."""


def read(path):
    """[(row, corner, where, value, unit)] of the schematic's figures, in the file's order."""
    try:
        with open(path, newline="") as stream:
            lines = list(csv.reader(stream))
    except OSError as error:
        raise TableError(f"{path} can't be read: {error.strerror}") from None
    if not lines or lines[0] != COLUMNS:
        raise TableError(f"{path} does not begin with the heading {','.join(COLUMNS)}")
    found = []
    for number, line in enumerate(lines[1:], 2):
        if len(line) != len(COLUMNS):
            raise TableError(f"{path} line {number} holds {len(line)} fields, not {len(COLUMNS)}")
        row, where, value, unit, netlist = line
        corner = where.split()[0] if where else ""
        if corner not in CORNERS:
            raise TableError(f"{path} line {number} is at {where!r}, at none of the corners {', '.join(CORNERS)}")
        try:
            number_value = float(value)
        except ValueError:
            raise TableError(f"{path} line {number} holds the value {value!r}") from None
        if not math.isfinite(number_value):
            raise TableError(f"{path} line {number} holds the value {value!r}")
        if netlist == "schematic":
            found.append((row, corner, where, number_value, unit))
    if not found:
        raise TableError(f"{path} holds no figure of the schematic")
    return found


def conditions(where):
    """The point of a 'where' field without its corner, with frequencies in GHz."""
    words = []
    for word in where.split(",")[0].split()[1:]:
        name, _, value = word.partition("=")
        words.append(f"{name}={float(value) / 1e9:g}G" if name.startswith("finj") else word)
    return " ".join(words) or "one run"


def table(figures):
    """Rows of the table, a line for each row and a column for each corner, every value in the file's order."""
    rows, points = {}, {}
    for row, corner, where, value, unit in figures:
        rows.setdefault((row, unit), {}).setdefault(corner, []).append(f"{value:.5g}")
        if corner == figures[0][1]:
            points.setdefault(row, []).append(conditions(where))
    return [[row, " / ".join(points.get(row, [])), unit, *(" / ".join(by_corner.get(corner, ["not run"])) for corner in CORNERS)]
            for (row, unit), by_corner in rows.items()]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("values", nargs="?", default=str(VALUES))
    parser.add_argument("--out", default=str(TABLE), help="the CSV file to write")
    parser.add_argument("--no-table", action="store_true", help="print the table only")
    options = parser.parse_args(argv)
    try:
        rows = table(read(options.values))
    except TableError as error:
        print(f"bench_table.py: {error}", file=sys.stderr)
        return 1
    for row in [HEADING] + rows:
        print(" | ".join(row))
    if not options.no_table:
        with open(options.out, "w", newline="") as stream:
            csv.writer(stream, lineterminator="\n").writerows([HEADING] + rows)
        print(f"wrote {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
