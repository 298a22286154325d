"""SPICE netlists of the cells, rendered from the sizing record through jinja2 templates."""

import math
from pathlib import Path

import jinja2

from . import kit, record as records
from .layout.tech import snap

TEMPLATES = Path(__file__).resolve().parent.parent / "templates"
# cap_cmim area capacitance at the typical corner, fF per um2 (cornerCAP.lib, cap_typ)
MIM_AREA = 1.5


def _environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True)


def _order(fingers):
    from .layout.cml_pair import order
    return " ".join(order(fingers)) if fingers % 2 == 0 else "one A, one B"


def cml_pair_sizes(record, tail_fingers=None):
    """The stage's sizes as drawn: the record's values and those derived from them."""
    stage = record["cml_pair"]
    tail_fingers = tail_fingers or stage["tail_fingers"]
    finger = stage["tail_w"] / stage["tail_fingers"]
    return {"s": stage,
            "finger_w": snap(stage["pair_w"] / stage["pair_fingers"]),
            "load_l": kit.rppd_length(stage["load_ohm"], stage["load_w"]),
            "tail_fingers": tail_fingers,
            "tail_w": snap(finger * tail_fingers),
            "order": _order(stage["pair_fingers"])}


def cml_pair(record, source="designs/ilro.toml", name="cml_pair", tail_fingers=None):
    return _environment().get_template("cml_pair.spice.j2").render(record=source, name=name, **cml_pair_sizes(record, tail_fingers))


def injection_sizes(record):
    """Derived sizes of inj_or and bias: the coupling network, the replicas and the shift resistors."""
    stage, injection, bias = record["cml_pair"], record["injection"], record["bias"]
    finger = snap(stage["tail_w"] / stage["tail_fingers"])
    # the search solves the two shift resistances so that, at 50% input duty, a true gate high for a
    # quarter of the output period and a complement gate high for three quarters both reach the
    # replica's gate when high (chaqir.ilro.shift_resistances)
    shifts = {"true": bias["shift_true_ohm"], "complement": bias["shift_complement_ohm"]}
    return {
        "finger_w": finger,
        "trim_w": finger,
        "tail_l": stage["tail_l"],
        "cap_side": snap(math.sqrt(injection["couple_ff"] / MIM_AREA)),
        "couple_l": kit.rppd_length(injection["couple_ohm"], injection["couple_res_w"]),
        "replica_fingers": injection["unit_fingers"] // bias["replica_ratio"],
        # the unit is replica_ratio fingers, each a copy of the replica
        "unit_ng": bias["replica_ratio"],
        "replica_w": snap(injection["unit_w"] / bias["replica_ratio"]),
        "shift_ohm": shifts,
        "shift_l": {side: kit.rppd_length(ohm, bias["shift_res_w"]) for side, ohm in shifts.items()},
    }


def coupling_f(record):
    """One coupling capacitor as drawn (F), at cap_cmim's typical area capacitance."""
    return MIM_AREA * 1e-15 * snap(math.sqrt(record["injection"]["couple_ff"] / MIM_AREA)) ** 2


def inj_or(record, source="designs/ilro.toml"):
    sizes = injection_sizes(record)
    couplings = [("GA", "INJ_A", "VBINJ"), ("GB", "INJ_B", "VBINJ"), ("GAB", "INJ_AB", "VBINJC"), ("GBB", "INJ_BB", "VBINJC")]
    return _environment().get_template("inj_or.spice.j2").render(
        record=source, j=record["injection"], t=record["trim"], couplings=couplings, **sizes)


def bias(record, source="designs/ilro.toml"):
    sizes = injection_sizes(record)
    replicas = [("XT", "VBINJ", sizes["shift_l"]["true"]), ("XC", "VBINJC", sizes["shift_l"]["complement"])]
    return _environment().get_template("bias.spice.j2").render(
        record=source, j=record["injection"], b=record["bias"], replicas=replicas, **sizes)


def ilro(record, source="designs/ilro.toml"):
    first, third = records.legs(record)
    cells = "\n".join([cml_pair(record, source), cml_pair(record, source, "cml_pair_i", first),
                       cml_pair(record, source, "cml_pair_q", third), inj_or(record, source), bias(record, source)])
    return _environment().get_template("ilro.spice.j2").render(record=source, cells=cells)


def load_reference(record, source="designs/ilro.toml"):
    """One stage load on its own, through which the benches read the rppd resistance at their corner."""
    sizes = cml_pair_sizes(record)
    return (f"* load_ref: one cml_pair load for the benches, rendered by chaqir build from {source}\n"
            f".subckt load_ref TOP BOTTOM\n"
            f"XR TOP BOTTOM 0 rppd w={sizes['s']['load_w']}u l={sizes['load_l']}u\n"
            f".ends load_ref\n")


def all_cells(record, source="designs/ilro.toml"):
    """{file name: text} of every netlist that chaqir build writes."""
    return {"cml_pair.spice": cml_pair(record, source), "inj_or.spice": inj_or(record, source),
            "bias.spice": bias(record, source), "ilro.spice": ilro(record, source),
            "load_ref.spice": load_reference(record, source)}


def write(record, folder, source="designs/ilro.toml"):
    """Write every netlist under folder; returns the paths."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for name, text in all_cells(record, source).items():
        (folder / name).write_text(text)
        paths.append(folder / name)
    return paths
