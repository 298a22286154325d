#!/usr/bin/env python3
"""Each row's worst figure at each corner on the schematic and after extraction, beside its bounds, for the results document.

The heading line of the table names the commit of the run that gave each column of figures."""

import argparse
import csv
import dataclasses
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

TABLE = ROOT / "doc" / "tables" / "results.csv"
CONFIG = ROOT / "signoff" / "ilro.toml"
COLUMNS = ["row", "where", "value", "unit", "netlist"]
SIZES = ("area_um2", "width_um", "height_um")
ALL_CORNERS = "all"
SIDES = {"schematic": "schematic", "extracted": "layout"}
OTHER_SIDE = {"schematic": "layout only", "extracted": "schematic only"}
THREE_SIGMA = re.compile(r"3sigma of (\d+) samples")


class ResultsError(ValueError):
    """A limits or values file that can't be read as signoff writes it."""


@dataclasses.dataclass(frozen=True)
class Row:
    name: str
    unit: str
    low: float = None
    high: float = None
    stretch: bool = False
    corners: tuple = ()
    size: bool = False

    def margin(self, value):
        """Distance inside the nearer bound, negative past it."""
        margins = []
        if self.low is not None:
            margins.append(value - self.low)
        if self.high is not None:
            margins.append(self.high - value)
        return min(margins)

    @property
    def bounded(self):
        return self.low is not None or self.high is not None


def limits(config=CONFIG):
    """({name: Row} of every [[spec]] row of the configuration and its includes, [corner names]).
    An include is taken from the project's root, as signoff takes it, and its rows come first."""
    own = _toml(Path(config))
    included = own.get("include", [])
    specs, corners = [], []
    for path in [ROOT / name for name in ([included] if isinstance(included, str) else included)] + [Path(config)]:
        text = own if path == Path(config) else _toml(path)
        specs += [(path, entry) for entry in text.get("spec", [])]
        corners += [(path, entry) for entry in text.get("corner", [])]

    names = []
    for path, entry in corners:
        if not isinstance(entry.get("name"), str):
            raise ResultsError(f"{path} has a [[corner]] without a name")
        if entry["name"] not in names:
            names.append(entry["name"])
    if not names:
        raise ResultsError(f"{config} and its includes give no [[corner]]")
    typical = next((entry["name"] for _, entry in corners if entry.get("process") == "tt"), names[0])

    rows = {}
    for path, entry in specs:
        name = entry.get("name")
        if not isinstance(name, str) or name in rows:
            raise ResultsError(f"{path} has a [[spec]] row without a name of its own ({name!r})")
        try:
            low, high = (None if entry.get(word) is None else float(entry[word]) for word in ("min", "max"))
        except (TypeError, ValueError):
            raise ResultsError(f"{path} row {name} has a bound that is not a number") from None
        size = entry.get("figure", "").rpartition(".")[2] in SIZES
        # signoff runs a row with samples at the typical corner only, unless the row names its corners
        chosen = tuple(entry.get("corners") or ([typical] if entry.get("samples") else names))
        if unknown := [corner for corner in chosen if corner not in names]:
            raise ResultsError(f"{path} row {name} names the corners {unknown}, which no [[corner]] gives")
        rows[name] = Row(name, entry.get("unit", ""), low, high, bool(entry.get("stretch", False)), (ALL_CORNERS,) if size else chosen, size)
    if not rows:
        raise ResultsError(f"{config} and its includes give no [[spec]] row")
    return rows, names


def _toml(path):
    try:
        return tomllib.loads(path.read_text())
    except OSError as error:
        raise ResultsError(f"{path} can't be read: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise ResultsError(f"{path} is no TOML file: {error}") from None


def conditions(words):
    """A point's conditions, with frequencies in GHz."""
    shown = []
    for word in words:
        name, _, value = word.partition("=")
        try:
            shown.append(f"{name}={float(value) / 1e9:g}G" if name.startswith("finj") else word)
        except ValueError:
            raise ResultsError(f"the condition {word!r} is not a number") from None
    return " ".join(shown) or "one run"


def place(where, row, corners):
    """(corner, point) of a 'where' field."""
    if row.size and where.startswith("the bounding box of "):
        return ALL_CORNERS, where.removeprefix("the ")
    head, _, statistic = where.partition(",")
    words = head.split()
    if not words or words[0] not in corners:
        raise ResultsError(f"is at {where!r}, at none of the corners {', '.join(corners)}")
    point = conditions(words[1:])
    return words[0], f"{point}, {statistic.strip()}" if statistic.strip() else point


def read(path, side, rows, corners):
    """({(row, corner): [(value, point)]} of the side's netlist in the file's order, {(row, corner)} found only on the other)."""
    try:
        with open(path, newline="") as stream:
            lines = list(csv.reader(stream))
    except OSError as error:
        raise ResultsError(f"{path} can't be read: {error.strerror}") from None
    if not lines or lines[0] != COLUMNS:
        raise ResultsError(f"{path} does not begin with the heading {','.join(COLUMNS)}")

    grouped, elsewhere = {}, set()
    for number, line in enumerate(lines[1:], 2):
        if len(line) != len(COLUMNS):
            raise ResultsError(f"{path} line {number} holds {len(line)} fields, not {len(COLUMNS)}")
        name, where, value, unit, netlist = line
        if name not in rows:
            raise ResultsError(f"{path} line {number} is of the row {name!r}, which no limits file holds")
        row = rows[name]
        if unit != row.unit:
            raise ResultsError(f"{path} line {number} gives {name} in {unit!r}, where its row is in {row.unit!r}")
        if netlist not in SIDES.values():
            raise ResultsError(f"{path} line {number} is on the netlist {netlist!r}, neither {' nor '.join(SIDES.values())}")
        try:
            figure = float(value)
        except ValueError:
            figure = math.nan
        if not math.isfinite(figure):
            raise ResultsError(f"{path} line {number} holds the value {value!r}, which is not a finite number")
        try:
            corner, point = place(where, row, corners)
        except ResultsError as error:
            raise ResultsError(f"{path} line {number} {error}") from None
        if netlist == SIDES[side]:
            grouped.setdefault((name, corner, point), []).append(figure)
        else:
            elsewhere.add((name, corner))
    if not grouped:
        raise ResultsError(f"{path} holds no figure of the {side} netlist ({SIDES[side]})")

    figures = {}
    for (name, corner, point), values in grouped.items():
        figures.setdefault((name, corner), []).extend(_labelled(path, name, point, values))
    return figures, elsewhere - set(figures)


def _labelled(path, name, point, values):
    """[(value, point)], the two figures of a 3-sigma row named as signoff writes them, mean - 3 sigma first."""
    found = THREE_SIGMA.search(point)
    if not found:
        return [(value, point) for value in values]
    if len(values) != 2 or values[0] > values[1]:
        raise ResultsError(f"{path} gives {name} at {point!r} as {values}, not as mean - 3 sigma and mean + 3 sigma")
    head = point[:found.start()]
    return [(values[0], f"{head}mean - 3 sigma of {found[1]} samples"), (values[1], f"{head}mean + 3 sigma of {found[1]} samples")]


def worst(row, figures):
    """The (value, point) with the least margin to the row's bounds, the first of equals; the greatest where it has none."""
    if not row.bounded:
        return max(figures, key=lambda figure: figure[0])
    return min(figures, key=lambda figure: row.margin(figure[0]))


def bound(value):
    return "" if value is None else f"{value:g}"


def table(rows, corners, schematic, extracted):
    """A line for each row and corner: bounds, the worst of each side and its point, and the extracted one against the bounds."""
    sides = {"schematic": schematic, "extracted": extracted}
    found = {key[:2] for figures, elsewhere in sides.values() for key in [*figures, *elsewhere]}
    order = [ALL_CORNERS, *corners]
    lines = []
    for row in rows.values():
        places = sorted({*row.corners, *(corner for name, corner in found if name == row.name)}, key=order.index)
        for corner in places:
            line = [row.name, corner, bound(row.low), bound(row.high), row.unit, "yes" if row.stretch else "no"]
            chosen = {}
            for side, (figures, elsewhere) in sides.items():
                if (row.name, corner) in figures:
                    chosen[side] = worst(row, figures[row.name, corner])
                    line += [f"{chosen[side][0]:.6g}", chosen[side][1]]
                else:
                    line += [OTHER_SIDE[side] if (row.name, corner) in elsewhere else "not run", ""]
            if "extracted" not in chosen:
                line.append("not run")
            elif not row.bounded:
                line.append("no limit")
            else:
                line.append("met" if row.margin(chosen["extracted"][0]) >= 0 else "missed")
            lines.append(line)
    return lines


def heading(schematic_commit, extracted_commit):
    return ["row", "corner", "min", "max", "unit", "stretch", f"schematic (run of {schematic_commit})", "schematic point",
            f"extracted (run of {extracted_commit})", "extracted point", "extracted status"]


def run_file(text):
    """(path, commit) of FILE@COMMIT."""
    path, _, commit = text.rpartition("@")
    if not path or not re.fullmatch(r"[0-9a-f]{7,40}", commit):
        raise argparse.ArgumentTypeError(f"{text!r} is not FILE@COMMIT, with the commit in 7 to 40 hex digits")
    return path, commit


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--schematic", type=run_file, required=True, metavar="FILE@COMMIT",
                        help="spec/values.csv of the run on the schematic, and the commit that it ran on")
    parser.add_argument("--extracted", type=run_file, required=True, metavar="FILE@COMMIT",
                        help="spec/values.csv of the run on the extracted netlists, and the commit that it ran on")
    parser.add_argument("--config", default=str(CONFIG), help="the signoff configuration whose [[spec]] rows give the bounds")
    parser.add_argument("--out", default=str(TABLE), help="the CSV file to write")
    options = parser.parse_args(argv)
    try:
        rows, corners = limits(options.config)
        schematic = read(options.schematic[0], "schematic", rows, corners)
        extracted = read(options.extracted[0], "extracted", rows, corners)
    except ResultsError as error:
        print(f"results_table.py: {error}", file=sys.stderr)
        return 1

    lines = [heading(options.schematic[1], options.extracted[1])] + table(rows, corners, schematic, extracted)
    for line in lines:
        print(" | ".join(line))
    with open(options.out, "w", newline="") as stream:
        csv.writer(stream, lineterminator="\n").writerows(lines)
    print(f"wrote {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
