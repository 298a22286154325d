"""chaqir size: the lowest-current sizing that meets every budget of the plan, found with a fixed seed, and the
figures of a record given again from its sizes."""

import argparse
import math
import sys
from pathlib import Path

from scipy.optimize import differential_evolution

from . import bands, ilro, model, record as records, tables
from .layout.tech import snap

SEED = 2012
GENERATIONS = 30
POPULATION = 6
# name: (low, high, whole number)
VARIABLES = {
    "tail_fingers": (4, 16, True),
    "unit_half": (1, 3, True),
    "load_ohm": (500.0, 2000.0, False),
    "pair_finger_w": (1.0, 5.0, False),
    "unit_w": (2.0, 24.0, False),
    "couple_ff": (50.0, 250.0, False),
}
# sizes the search holds at the plan's first cut
FIXED = {"pair_fingers": 4, "pair_l": 0.2, "load_w": 1.0, "tail_finger_w": 1.0, "tail_l": 0.5, "band_l": 2.0,
         "unit_l": 0.5, "couple_res_w": 0.5, "swing": 0.5, "ibias_ua": 50.0, "shift_fingers": 1,
         "shift_res_w": 0.5, "pmos_w": 10.0, "pmos_l": 1.0, "switch_w": 1.0, "switch_l": 0.13}
FIRST_BANDS = [0.6, 1.0, 1.8]
# wiring on every ring node: what Magic extracts on one cml_pair's output and the next stage's input
# (OUTP 10.7 fF and INP 4.3 fF for the committed record, 10.6 and 4.5 fF for the one before it), and
# 5 fF for the routes between cells
WIRING_FF = 20.0
# a sizing that raises one of these is refused, not judged
REFUSED = (model.ModelError, bands.BandError, tables.TableError, ValueError)
# options that made_by names, the first three always
MADE_BY = {"--seed": int, "--current-ma": float, "--wiring-ff": float, "--generations": int, "--population": int}


class SearchError(RuntimeError):
    """No sizing meets the budgets."""


def budgets(current_ma=4.0, gain=1.5, band_ghz=(2.0, 2.5), margin=0.03, edge_margin=0.015, quadrature_deg=5.0,
            saturation_v=0.05, wiring_ff=WIRING_FF, coupling_ns=2.25, balance_ua=30.0):
    return {"current_ma": current_ma, "gain": gain, "band_ghz": band_ghz, "margin": margin, "edge_margin": edge_margin,
            "quadrature_deg": quadrature_deg, "saturation_v": saturation_v, "wiring_ff": wiring_ff,
            "coupling_ns": coupling_ns, "balance_ua": balance_ua}


def sizing_for(values, band_w, limits):
    """A full sizing record (as record.load gives it) from the variables."""
    tail, unit = int(round(values["tail_fingers"])), 2 * int(round(values["unit_half"]))
    if tail - 3 * unit // 2 - 1 < 1:
        raise model.ModelError(f"{tail} tail fingers leave no S3 leg beside {unit}-finger injection units")
    finger = FIXED["pair_fingers"] * snap(values["pair_finger_w"])
    couple_ff = round(float(values["couple_ff"]), 1)
    # the unit's gate adds to cap_cmim in the coupling time constant
    gate_f = ilro.gate_capacitance({"injection": {"unit_w": snap(values["unit_w"]), "unit_l": FIXED["unit_l"]}}, ilro.table_for("tt"))
    couple_f = couple_ff * 1e-15 + gate_f
    sizing = {
        "kit": records.KIT, "made_by": "", "search": {},
        "cml_pair": {"pair_w": snap(finger), "pair_l": FIXED["pair_l"], "pair_fingers": FIXED["pair_fingers"],
                     "load_ohm": round(float(values["load_ohm"]), 1), "load_w": FIXED["load_w"],
                     "tail_w": snap(tail * FIXED["tail_finger_w"]), "tail_l": FIXED["tail_l"], "tail_fingers": tail,
                     "band_l": FIXED["band_l"], "band_w": [snap(width) for width in band_w]},
        "injection": {"unit_w": snap(values["unit_w"]), "unit_l": FIXED["unit_l"], "unit_fingers": unit,
                      "couple_ff": couple_ff, "couple_ohm": round(limits["coupling_ns"] * 1e-9 / couple_f, 1),
                      "couple_res_w": FIXED["couple_res_w"], "swing": FIXED["swing"]},
        "bias": {"ibias_ua": FIXED["ibias_ua"], "replica_ratio": unit, "shift_fingers": FIXED["shift_fingers"],
                 "shift_res_w": FIXED["shift_res_w"], "shift_true_ohm": 0.0, "shift_complement_ohm": 0.0,
                 "pmos_w": FIXED["pmos_w"], "pmos_l": FIXED["pmos_l"]},
        "trim": {"switch_w": FIXED["switch_w"], "switch_l": FIXED["switch_l"], "fixed_quarters": ilro.TRIM_CODE},
    }
    # the shifts put both sides' gates on the replica's gate when high at tt and 50% input duty, and the
    # fixed leg then takes up what the injection leaves between the S1 and S3 tails
    shifts = ilro.shift_resistances(sizing)
    sizing["bias"].update(shift_true_ohm=round(shifts["true"], 1), shift_complement_ohm=round(shifts["complement"], 1))
    sizing["trim"]["fixed_quarters"] = ilro.fixed_leg(sizing)
    return sizing


def band_terms(sizing, point):
    """(base, on, off) of a node for the band-weight search: frequency taken as 1 / (R C)."""
    stage = sizing["cml_pair"]
    table = ilro.table_for(point["corner"])
    ring = point["ring"]
    effective = 1 / (2 * math.pi * point["frequency"] * ring["resistance"])
    output = ring["bias"]["output"]
    on = table.at(stage["band_l"], output, 0.0, 0.0)["Cgg"]
    off = table.at(stage["band_l"], max(output - model.VDD, float(table.axes[1][0])), 0.0, model.VDD)["Cgg"]
    return effective - off * sum(stage["band_w"]), on, off


def worst(values, higher_is_worse=True):
    """The worst of {name: value}: (name, value), the greatest or, with higher_is_worse False, the least."""
    if not values:
        raise SearchError("nothing to pick the worst of")
    if undecided := [name for name, value in values.items() if not math.isfinite(value)]:
        raise SearchError(f"{undecided[0]} = {values[undecided[0]]}, which can't be ranked")
    pick = max if higher_is_worse else min
    name = pick(values, key=lambda key: values[key])
    return name, values[name]


def evaluate(sizing, limits, band_w=None):
    """Every figure the budgets bound, with the band weights band_w or, when None, those with the least
    largest step over the span that the corners need (bands.best_weights on a 0.2 um first grid).

    Each code's frequency is its calibration, with the injection inputs at their mean level, and
    its lock edges are taken from the injection at 50% duty. The band must be covered both without
    wiring, as the schematic is, and with the wiring allowance, as the extracted block will be.
    """
    low, high = (value * 1e9 for value in limits["band_ghz"])
    wirings = {"": limits["wiring_ff"] * 1e-15, "/schematic": 0.0}

    def top_code(sizing):
        found = {}
        for suffix, wiring in wirings.items():
            for corner in ilro.CORNERS:
                point = ilro.corner_point(sizing, corner, code=7, wiring_f=wiring, static=True)
                locked = ilro.corner_point(sizing, corner, code=7, wiring_f=wiring)
                found[corner + suffix] = point, locked, ilro.lock_edges(point, locked)
        return found

    cases = top_code(sizing)
    if band_w is None:
        corners = [band_terms(sizing, point) for point, _, _ in cases.values()]
        span = max(1.05, max(point["frequency"] * (1 + edges[0]) / low for point, _, edges in cases.values()))
        band_w = bands.best_weights(corners, span, grid=0.2)[0]
        sizing = dict(sizing, cml_pair=dict(sizing["cml_pair"], band_w=[snap(width) for width in band_w]))
        cases = top_code(sizing)
    windows = {name: edges[1] - edges[0] for name, (_, _, edges) in cases.items()}
    steps = {name: bands.steps(*band_terms(sizing, point), sizing["cml_pair"]["band_w"]) for name, (point, _, _) in cases.items()}

    wired = {corner: cases[corner] for corner in ilro.CORNERS}
    supply = ilro.corner_point(sizing, "ff_cold", duty=0.6, code=7, wiring_f=wirings[""])["supply_a"]
    # the larger step of the two wirings sets how far from a window's centre the ring may lock
    largest = {corner: max(steps[corner + suffix][1] for suffix in wirings) for corner in ilro.CORNERS}
    quadrature = {corner: ilro.quadrature_budget(sizing, locked, largest[corner])[0] for corner, (_, locked, _) in wired.items()}
    saturation = {corner: ilro.saturation_margin(sizing, wired[corner][1]) for corner in ("ss_hot", "ff_cold")}
    balance = {corner: tail_balance(sizing, corner) for corner in ilro.CORNERS}
    upper = {name: point["frequency"] * (1 + edges[1]) for name, (point, _, edges) in cases.items()}
    lower = {name: point["frequency"] / steps[name][0] * (1 + edges[0]) for name, (point, _, edges) in cases.items()}
    gain = worst({"calibration": wired["ss_hot"][0]["gain"], "locked": wired["ss_hot"][1]["gain"]}, higher_is_worse=False)
    shortfalls = _shortfalls(upper, lower, windows, steps, gain[1], supply, quadrature, saturation, balance, limits, low, high)
    return {
        "sizing": sizing, "supply_ma": supply * 1e3, "gain": gain,
        "top": {corner: point["frequency"] for corner, (point, _, _) in wired.items()},
        "bottom": {corner: point["frequency"] / steps[corner][0] for corner, (point, _, _) in wired.items()},
        "upper": upper, "lower": lower, "windows": windows,
        "centres": {name: (edges[0] + edges[1]) / 2 for name, (_, _, edges) in cases.items()},
        "steps": {name: value[1] for name, value in steps.items()},
        "spans": {name: value[0] for name, value in steps.items()},
        "quadrature": quadrature, "saturation": saturation, "balance": balance,
        "shortfalls": shortfalls,
    }


def tail_balance(sizing, corner):
    """The greater size of the S3 less S1 tail current (A) at the two ends of the input duty range."""
    return worst({f"{duty:.0%}": abs(ilro.tail_difference(sizing, corner, duty)) for duty in ilro.BALANCE_DUTIES})[1]


def _shortfalls(upper, lower, windows, steps, gain, supply, quadrature, saturation, balance, limits, low, high):
    """{budget: how far it is missed, as a positive fraction}; empty when every budget holds."""
    found = {"current": supply * 1e3 / limits["current_ma"] - 1, "gain": 1 - gain / limits["gain"]}
    for name in upper:
        found[f"top:{name}"] = 1 - upper[name] / (high * (1 + limits["edge_margin"]))
        found[f"bottom:{name}"] = lower[name] * (1 + limits["edge_margin"]) / low - 1
        found[f"step:{name}"] = steps[name][1] + limits["margin"] - windows[name]
    for corner, value in quadrature.items():
        found[f"quadrature:{corner}"] = value / limits["quadrature_deg"] - 1
    for corner, margin in saturation.items():
        found[f"saturation:{corner}"] = (limits["saturation_v"] - margin) / limits["saturation_v"]
    for corner, difference in balance.items():
        found[f"balance:{corner}"] = difference * 1e6 / limits["balance_ua"] - 1
    # a figure the equations could not give meets no budget
    if undecided := [name for name, value in found.items() if not math.isfinite(value)]:
        raise model.ModelError(f"the model gives no finite figure for {', '.join(undecided)}")
    return {name: value for name, value in found.items() if value > 0}


def _cost(vector, limits):
    values = dict(zip(VARIABLES, vector))
    try:
        figures = evaluate(sizing_for(values, FIRST_BANDS, limits), limits)
    except REFUSED:
        return 1e3
    return figures["supply_ma"] + 100 * sum(figures["shortfalls"].values())


def _verdict(vector, limits):
    """The best member's supply and whether it meets every budget, as a progress line gives them."""
    try:
        figures = evaluate(sizing_for(dict(zip(VARIABLES, vector)), FIRST_BANDS, limits), limits)
    except REFUSED as error:
        return f"the best found can't be judged ({error})"
    if not figures["shortfalls"]:
        return f"best {figures['supply_ma']:.3f} mA, meets every budget"
    name, value = worst(figures["shortfalls"])
    return f"best {figures['supply_ma']:.3f} mA, misses {name} by {value:.1%}"


def search(limits, seed=SEED, generations=GENERATIONS, population=POPULATION, workers=1, progress=None):
    """The lowest-current sizing that meets limits, judged as its record writes it; SearchError when none does.

    With a text stream as progress, a line for every generation is printed there.
    """
    bounds = [(low, high) for low, high, _ in VARIABLES.values()]
    whole = [flag for _, _, flag in VARIABLES.values()]
    verdicts = {}

    def report(intermediate_result):
        if progress is None:
            return
        best = tuple(intermediate_result.x)
        if best not in verdicts:
            verdicts[best] = _verdict(intermediate_result.x, limits)
        print(f"generation {intermediate_result.nit}: {intermediate_result.nfev} evaluations, {verdicts[best]}",
              file=progress, flush=True)

    found = differential_evolution(_cost, bounds, args=(limits,), seed=seed, maxiter=generations, popsize=population,
                                   integrality=whole, polish=False, tol=0, workers=workers, updating="deferred", init="sobol",
                                   callback=report)

    # the figures are those of the sizes as the record writes them, so that --evaluate gives the record back
    try:
        chosen = evaluate(sizing_for(dict(zip(VARIABLES, found.x)), FIRST_BANDS, limits), limits)["sizing"]
        sizing = records.parse(f'kit = "{records.KIT}"\n\n' + "\n".join(_sections(chosen)), "the best found")
        figures = evaluate(sizing, limits, band_w=sizing["cml_pair"]["band_w"])
    except REFUSED as error:
        raise SearchError(f"no sizing meets the budgets: the best found can't be judged ({error})") from None
    if figures["shortfalls"]:
        name, value = worst(figures["shortfalls"])
        raise SearchError(f"no sizing meets the budgets: the best found misses {name} by {value:.1%} "
                          f"(supply {figures['supply_ma']:.2f} mA)")
    return figures


def _toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(_toml_value(item) for item in value) + "]"
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, int):
        return str(value)
    return repr(float(round(value, 6)))


def _sections(sizing):
    """The lines of the record's size tables."""
    lines = []
    for section in records.SCHEMA:
        lines.append(f"[{section}]")
        lines += [f"{key} = {_toml_value(sizing[section][key])}" for key in records.SCHEMA[section]]
        lines.append("")
    return lines


def render(figures, command, seed):
    """The record as TOML text, with the command that made it and the figures that the model gives for it."""
    lines = ["# Written by chaqir size; the search's own figures are under [search].",
             f"made_by = {_toml_value(command)}", f'kit = "{records.KIT}"', ""]
    lines += _sections(figures["sizing"])
    lines.append("[search]")
    lines.append(f"seed = {seed}")
    lines.append(f"supply_ma = {_toml_value(figures['supply_ma'])}")
    lines.append(f"gain_ss_hot = {_toml_value(figures['gain'][1])}")
    for key in ("top", "bottom", "upper", "lower"):
        lines += [f"{key}_ghz_{corner} = {_toml_value(figures[key][corner] / 1e9)}" for corner in ilro.CORNERS]
    for key, scale in (("windows", 100), ("centres", 100), ("steps", 100), ("quadrature", 1), ("balance", 1e6)):
        lines += [f"{key}_{corner} = {_toml_value(figures[key][corner] * scale)}" for corner in ilro.CORNERS]
    for key in ("windows", "steps"):
        lines += [f"{key}_schematic_{corner} = {_toml_value(figures[key][corner + '/schematic'] * 100)}" for corner in ilro.CORNERS]
    lines += [f"saturation_{corner} = {_toml_value(value)}" for corner, value in figures["saturation"].items()]
    return "\n".join(lines) + "\n"


def _made_by(command, path):
    """{option: value} of the search command that a record names as its maker."""
    words = command.split()
    named = dict(zip(words[2::2], words[3::2]))
    if (words[:2] != ["chaqir", "size"] or len(words) % 2 or len(named) < len(words) // 2 - 1
            or set(named) - set(MADE_BY) or {"--seed", "--current-ma", "--wiring-ff"} - set(named)):
        raise records.RecordError(f"{path}: made_by = {command!r} names no search of chaqir size, so the budgets of the"
                                  f" record are unknown")
    try:
        return {flag: MADE_BY[flag](value) for flag, value in named.items()}
    except ValueError:
        raise records.RecordError(f"{path}: made_by = {command!r} gives an option that is not a number") from None


def reevaluate(path):
    """(figures, made_by, seed) of the record at path, its figures given again by the model from its own sizes
    at the budgets that its made_by names. Raises RecordError, or SearchError when the sizes miss a budget."""
    sizing = records.load(path)
    options = _made_by(sizing["made_by"], path)
    limits = budgets(current_ma=options["--current-ma"], wiring_ff=options["--wiring-ff"])
    try:
        figures = evaluate(sizing, limits, band_w=sizing["cml_pair"]["band_w"])
    except REFUSED as error:
        raise SearchError(f"{path}: the model can't judge its sizes ({error})") from None
    if figures["shortfalls"]:
        missed = ", ".join(f"{name} by {value:.3%}" for name, value in figures["shortfalls"].items())
        raise SearchError(f"{path}: its sizes miss {missed} (supply {figures['supply_ma']:.3f} mA)")
    return figures, sizing["made_by"], options["--seed"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="chaqir size")
    parser.add_argument("--out", default="designs/ilro.toml")
    parser.add_argument("--evaluate", metavar="RECORD",
                        help="write RECORD again with the figures that the model gives for its sizes, and search nothing")
    parser.add_argument("--seed", type=int)
    parser.add_argument("--workers", type=int, default=1)
    parser.add_argument("--current-ma", type=float, help="the supply budget (default: the specification's 4 mA)")
    parser.add_argument("--wiring-ff", type=float, help=f"wiring allowance on every ring node (default: {WIRING_FF:g} fF)")
    parser.add_argument("--generations", type=int)
    parser.add_argument("--population", type=int, help=f"members a variable (default: {POPULATION})")
    arguments = parser.parse_args(argv)
    given = {flag: getattr(arguments, flag[2:].replace("-", "_")) for flag in MADE_BY}
    given = {flag: value for flag, value in given.items() if value is not None}
    out = Path(arguments.out)

    if arguments.evaluate:
        if given:
            parser.error(f"--evaluate takes {next(iter(given))} from the record's made_by")
        try:
            figures, command, seed = reevaluate(arguments.evaluate)
        except (records.RecordError, SearchError) as error:
            print(f"chaqir size: {error}", file=sys.stderr)
            return 2
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(render(figures, command, seed))
        print(f"wrote {out}: the figures of {arguments.evaluate} from its sizes, {figures['supply_ma']:.3f} mA")
        return 0

    options = {"--seed": SEED, "--current-ma": 4.0, "--wiring-ff": WIRING_FF, "--generations": GENERATIONS,
               "--population": POPULATION} | given
    limits = budgets(current_ma=options["--current-ma"], wiring_ff=options["--wiring-ff"])
    command = (f"chaqir size --seed {options['--seed']} --current-ma {options['--current-ma']:g}"
               f" --wiring-ff {options['--wiring-ff']:g}")
    # a shortened search names its own length, so that its record is not taken for the full one
    for flag, default in (("--generations", GENERATIONS), ("--population", POPULATION)):
        if options[flag] != default:
            command += f" {flag} {options[flag]}"
    try:
        figures = search(limits, options["--seed"], generations=options["--generations"], population=options["--population"],
                         workers=arguments.workers, progress=sys.stdout)
    except SearchError as error:
        print(f"chaqir size: {error}", file=sys.stderr)
        return 2
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(render(figures, command, options["--seed"]))
    print(f"wrote {out}: {figures['supply_ma']:.3f} mA at ff_cold and 60% duty")
    return 0
