"""Sizing records: the TOML files under designs/ from which every view is built."""

import math
import tomllib
from pathlib import Path

from .layout.mos import LEAST_WIDTH
from .layout.tech import snap_up

KIT = "ihp-sg13g2"

# The least contactable finger is rounded up onto the drawing grid, because Cnt.a + 2 Cnt.c sums
# to a hair over 0.3 in floating point and would refuse 0.3 um itself.
LEAST_FINGER = snap_up(LEAST_WIDTH)

# section: {key: (kind, least value)}; lengths in um, resistance in ohm, capacitance in fF, current in uA
SCHEMA = {
    "cml_pair": {
        "pair_w": (float, 0.15),
        "pair_l": (float, 0.13),
        "pair_fingers": (int, 2),
        "load_ohm": (float, 50.0),
        "load_w": (float, 0.5),
        "tail_w": (float, 0.15),
        "tail_l": (float, 0.13),
        "tail_fingers": (int, 1),
        "band_l": (float, 2.0),
        "band_w": (list, 3),
    },
    "injection": {
        "unit_w": (float, 0.15),
        "unit_l": (float, 0.13),
        "unit_fingers": (int, 2),
        "couple_ff": (float, 10.0),
        "couple_ohm": (float, 500.0),
        "couple_res_w": (float, 0.5),
        "swing": (float, 0.1),
    },
    "bias": {
        "ibias_ua": (float, 1.0),
        "replica_ratio": (int, 1),
        "shift_fingers": (int, 1),
        "shift_res_w": (float, 0.5),
        "shift_true_ohm": (float, 50.0),
        "shift_complement_ohm": (float, 50.0),
        "pmos_w": (float, 0.15),
        "pmos_l": (float, 0.13),
    },
    "trim": {
        "switch_w": (float, 0.15),
        "switch_l": (float, 0.13),
        "fixed_quarters": (int, 1),
    },
}

# keys that chaqir size writes under [search]
SEARCH = ("seed", "supply_ma", "gain_ss_hot",
          *(f"{name}_{corner}" for name in ("top_ghz", "bottom_ghz", "upper_ghz", "lower_ghz", "windows", "centres",
                                            "steps", "quadrature", "balance", "windows_schematic", "steps_schematic")
            for corner in ("tt", "ss_hot", "ff_cold")),
          "saturation_ss_hot", "saturation_ff_cold")


# the trim legs on CS1 at code 7, in quarter tail fingers
TRIM_QUARTERS = 7


class RecordError(ValueError):
    """A sizing record that can't be built from."""


def _number(path, key, value, kind, least=-math.inf):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise RecordError(f"{path}: {key} = {value!r} is not a number")
    if not math.isfinite(value):
        raise RecordError(f"{path}: {key} = {value!r} is not finite")
    if kind is int and not isinstance(value, int):
        raise RecordError(f"{path}: {key} = {value!r} must be a whole number")
    if value < least:
        raise RecordError(f"{path}: {key} = {value!r} is below its least value {least}")
    return kind(value)


def _section(path, data, name):
    table = data.get(name)
    if not isinstance(table, dict):
        raise RecordError(f"{path}: the [{name}] table is missing")
    schema = SCHEMA[name]
    if unknown := sorted(set(table) - set(schema)):
        raise RecordError(f"{path}: unknown key {name}.{unknown[0]}")
    checked = {}
    for key, (kind, least) in schema.items():
        if key not in table:
            raise RecordError(f"{path}: {name}.{key} is missing")
        value = table[key]
        if kind is list:
            if not isinstance(value, list) or len(value) != least:
                raise RecordError(f"{path}: {name}.{key} must list {least} widths")
            checked[key] = [_number(path, f"{name}.{key}", one, float, LEAST_FINGER) for one in value]
        else:
            checked[key] = _number(path, f"{name}.{key}", value, kind, least)
    return checked


def _search(path, table):
    if not isinstance(table, dict):
        raise RecordError(f"{path}: search = {table!r} is not a table")
    if unknown := sorted(set(table) - set(SEARCH)):
        raise RecordError(f"{path}: unknown key search.{unknown[0]}")
    checked = {}
    for key in SEARCH:
        if key not in table:
            raise RecordError(f"{path}: search.{key} is missing")
        checked[key] = _number(path, f"search.{key}", table[key], int if key == "seed" else float)
    return checked


def load(path):
    """The record at path as a dict, with every key checked. Raises RecordError."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise RecordError(f"{path}: no such record") from None
    except UnicodeDecodeError as error:
        raise RecordError(f"{path}: not readable TOML ({error})") from None
    except OSError as error:
        raise RecordError(f"{path}: can't be read ({error.strerror})") from None
    return parse(text, path)


def parse(text, path):
    """The record in text as a dict, checked as load checks it; path names it in errors."""
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise RecordError(f"{path}: not readable TOML ({error})") from None

    kit = data.get("kit")
    if kit != KIT:
        raise RecordError(f"{path}: kit = {kit!r}, but Chaqir sizes for {KIT} only")
    if unknown := sorted(set(data) - set(SCHEMA) - {"kit", "made_by", "search"}):
        raise RecordError(f"{path}: unknown table or key {unknown[0]}")
    made_by = data.get("made_by", "")
    if "made_by" in data and (not isinstance(made_by, str) or not made_by.strip()):
        raise RecordError(f"{path}: made_by = {made_by!r} must name the command that wrote the record")
    sizing = {"kit": kit, "made_by": made_by, "search": _search(path, data["search"]) if "search" in data else {}}
    for name in SCHEMA:
        sizing[name] = _section(path, data, name)

    stage, injection, bias = sizing["cml_pair"], sizing["injection"], sizing["bias"]
    for device in ("pair", "tail"):
        finger = stage[f"{device}_w"] / stage[f"{device}_fingers"]
        if finger < LEAST_FINGER - 1e-9:
            raise RecordError(f"{path}: cml_pair.{device}_w over {device}_fingers gives {finger:g} um fingers, under the least"
                              f" contactable width {LEAST_FINGER:g} um (Cnt.a + 2 Cnt.c)")
    if stage["pair_fingers"] % 2:
        raise RecordError(f"{path}: cml_pair.pair_fingers must be even, since neighbouring pair fingers share a drain"
                          f" and the row ends on CS")
    if sizing["trim"]["fixed_quarters"] > TRIM_QUARTERS:
        raise RecordError(f"{path}: trim.fixed_quarters = {sizing['trim']['fixed_quarters']} is above {TRIM_QUARTERS}, the most"
                          f" that the three trim bits can answer")
    if injection["unit_fingers"] % 2:
        raise RecordError(f"{path}: injection.unit_fingers must be even, since S1 carries half a unit on average")
    if injection["unit_fingers"] % bias["replica_ratio"]:
        raise RecordError(f"{path}: injection.unit_fingers must be a multiple of bias.replica_ratio")
    if min(legs(sizing)) < 1:
        raise RecordError(f"{path}: the S3 tail leg has {legs(sizing)[1]} fingers; the tail needs more fingers than"
                          f" 3/2 injection units and the trim's finger")
    return sizing


def legs(sizing):
    """Finger counts of the S1 and S3 tail legs.

    At 50% input duty S1 carries half an injection unit on average and S3 one and a half, and the
    trim adds one tail finger's current to S1 at code 4, so both legs give up that much
    to keep every stage at the S2 and S4 tail current. The fixed leg on S3 carries trim.fixed_quarters
    quarters of a finger, which sets the balance that the injection leaves between S1 and S3.
    """
    tail, unit = sizing["cml_pair"]["tail_fingers"], sizing["injection"]["unit_fingers"]
    return tail - unit // 2 - 1, tail - 3 * unit // 2 - 1
