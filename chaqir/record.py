"""Sizing records: the TOML files under designs/ from which every view is built."""

import math
import tomllib
from pathlib import Path

KIT = "ihp-sg13g2"

# key: (kind, least value); lengths in um, resistance in ohm
CML_PAIR = {
    "pair_w": (float, 0.15),
    "pair_l": (float, 0.13),
    "pair_fingers": (int, 1),
    "load_ohm": (float, 50.0),
    "load_w": (float, 0.5),
    "tail_w": (float, 0.15),
    "tail_l": (float, 0.13),
    "tail_fingers": (int, 1),
    "band_l": (float, 2.0),
    "band_w": (list, 3),
}


class RecordError(ValueError):
    """A sizing record that can't be built from."""


def _number(path, key, value, kind, least):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise RecordError(f"{path}: {key} = {value!r} is not a number")
    if kind is int and (not isinstance(value, int)):
        raise RecordError(f"{path}: {key} = {value!r} must be a whole number")
    if not math.isfinite(value) or value < least:
        raise RecordError(f"{path}: {key} = {value!r} is below its least value {least}")
    return kind(value)


def load(path):
    """The record at path as a dict, with every key checked. Raises RecordError."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise RecordError(f"{path}: no such record") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise RecordError(f"{path}: not readable TOML ({error})") from None

    kit = data.get("kit")
    if kit != KIT:
        raise RecordError(f"{path}: kit = {kit!r}, but Chaqir sizes for {KIT} only")
    stage = data.get("cml_pair")
    if not isinstance(stage, dict):
        raise RecordError(f"{path}: the [cml_pair] table is missing")
    if unknown := sorted(set(stage) - set(CML_PAIR)):
        raise RecordError(f"{path}: unknown key cml_pair.{unknown[0]}")

    checked = {}
    for key, (kind, least) in CML_PAIR.items():
        if key not in stage:
            raise RecordError(f"{path}: cml_pair.{key} is missing")
        value = stage[key]
        if kind is list:
            if not isinstance(value, list) or len(value) != least:
                raise RecordError(f"{path}: cml_pair.{key} must list {least} widths")
            checked[key] = [_number(path, f"cml_pair.{key}", one, float, 0.15) for one in value]
        else:
            checked[key] = _number(path, f"cml_pair.{key}", value, kind, least)

    finger = checked["pair_w"] / checked["pair_fingers"]
    if finger < 0.15:
        raise RecordError(f"{path}: cml_pair.pair_w over pair_fingers gives {finger:g} um fingers, under Act.a")
    return {"kit": kit, "made_by": data.get("made_by", ""), "cml_pair": checked}
