"""SPICE netlists of the cells, rendered from the sizing record through jinja2 templates."""

from pathlib import Path

import jinja2

from . import kit
from .layout.tech import snap

TEMPLATES = Path(__file__).resolve().parent.parent / "templates"


def _environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True)


def cml_pair_sizes(record):
    """The stage's sizes as drawn: the record's values and those derived from them."""
    stage = record["cml_pair"]
    return {"s": stage,
            "finger_w": snap(stage["pair_w"] / stage["pair_fingers"]),
            "load_l": kit.rppd_length(stage["load_ohm"], stage["load_w"])}


def cml_pair(record, source="designs/ilro.toml"):
    return _environment().get_template("cml_pair.spice.j2").render(record=source, **cml_pair_sizes(record))


def write(record, folder, source="designs/ilro.toml"):
    """Write every netlist under folder; returns the paths."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "cml_pair.spice"
    path.write_text(cml_pair(record, source))
    return [path]
