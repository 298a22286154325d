"""The specification's bench decks under benches/, run on a netlist outside signoff."""

import functools
import math
import re
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import spice

BENCHES = Path(__file__).resolve().parent.parent / "benches"
LIMITS = BENCHES.parent / "signoff" / "ilro.limits.toml"
SAMPLE_ROW = "quadrature_mc"
# signoff runs the benches with KLU, so the runs here do too
SOLVER = "option klu"

# measures that find nothing once a loop has read every crossing, as in the bench's may_fail
MAY_FAIL = ("crossing_time",)
# ngspice names a vector by its plot when one print shows vectors of several plots
VALUE = re.compile(r"^\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S+)", re.M)


class BenchError(RuntimeError):
    """A bench run that can't be read."""


def expand(text, folder=BENCHES, given=None):
    """text with its .include files written in, as signoff does; given {name: text} stands in for built files."""
    given = given or {}
    for line in text.splitlines():
        found = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if not found:
            yield line
            continue
        name = Path(found[1]).name
        if name in given:
            yield from given[name].splitlines()
        elif (folder / found[1]).is_file():
            yield from expand((folder / found[1]).read_text(), (folder / found[1]).parent, given)
        else:
            raise BenchError(f"{found[1]} is neither under {folder.name}/ nor given")


def deck(name, corner, parameters=None, given=None, temperature=None, seed=None, terms=None):
    """A plain ngspice deck of bench name at corner, with parameters {name: value} set after the deck's own,
    and with the kit's mismatch under seed when one is given; terms (mos, res, cap, temperature, vdd) stand
    for a corner that the limits file does not name. Without the built monte_carlo.inc in given, no sample has a code."""
    if terms is None:
        terms = corners().get(corner)
        if terms is None:
            raise BenchError(f"no corner {corner}")
    mos, res, cap, corner_temperature, vdd = terms
    if seed is not None:
        mos, res, cap = (f"{section}_mismatch" for section in (mos, res, cap))
    path = BENCHES / f"{name}.sp"
    given = {"monte_carlo.inc": NO_SAMPLE} | (given or {})
    title, *body = list(expand(path.read_text(), path.parent, given))
    control = next((index for index, line in enumerate(body) if line.strip().lower() == ".control"), None)
    if control is None:
        raise BenchError(f"{name}.sp has no control section")
    header = [f".lib cornerMOSlv.lib {mos}", f".lib cornerRES.lib {res}", f".lib cornerCAP.lib {cap}",
              f".temp {corner_temperature if temperature is None else temperature:g}", f".param vdd={vdd:g}"]
    if seed is not None:
        header.append(f".option seed={int(seed)}")
    # the last .param of a name wins, as in signoff's runs
    overrides = [f".param {key}={value}" for key, value in (parameters or {}).items()]
    return "\n".join([title, *header, *body[:control], *overrides, *body[control:]]) + "\n"


def values(output):
    """{name: [every value printed as 'name = number']}; a value that is no number is nan."""
    found = {}
    for name, text in VALUE.findall(output):
        try:
            number = float(text)
        except ValueError:
            number = math.nan
        found.setdefault(name.lower(), []).append(number)
    return found


def run(folder, name, corner, cells, parameters=None, given=None, seed=None, solver=SOLVER, terms=None):
    """Values printed by bench name at corner, with cells the text of the netlists that it instantiates."""
    text = deck(name, corner, parameters, given, seed=seed, terms=terms)
    output = spice.run(folder, text.replace("\n.control", f"\n.include cells.spice\n.control", 1), {"cells.spice": cells}, MAY_FAIL,
                       init=(solver,))
    return values(output)


def corners(limits=LIMITS):
    """{name: (mos, res, cap, temperature, vdd)} of every corner of the limits file, as the kit's sections name them."""
    return dict(_corners(str(limits)))


# every deck reads the same file
@functools.lru_cache(maxsize=4)
def _corners(limits):
    try:
        found = {}
        for corner in tomllib.loads(Path(limits).read_text())["corner"]:
            found[corner["name"]] = (f"mos_{corner['process']}", f"res_{corner.get('res', 'typ')}",
                                     f"cap_{corner.get('cap', 'typ')}", float(corner["temp"]), float(corner["vdd"]))
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise BenchError(f"{limits} gives no corners that a deck can run ({error!r})") from None
    if not found:
        raise BenchError(f"{limits} gives no corners")
    return tuple(found.items())


def sample_point(limits=LIMITS):
    """(injection frequency, input duty) of the Monte Carlo row, each one value."""
    try:
        rows = tomllib.loads(Path(limits).read_text())["spec"]
        at = next(row for row in rows if row.get("name") == SAMPLE_ROW)["at"]
        return float(at["finj"]), float(at["duty"])
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError, StopIteration) as error:
        raise BenchError(f"{limits} gives no single point for the {SAMPLE_ROW} row ({error!r})") from None


# what band_code.sp prints of its corner, under the names that the sample include gives it
IDENTITY = {"temp": "corner_temp", "vdd": "corner_vdd", "nmos": "corner_nmos", "pmos": "corner_pmos",
            "rppd": "corner_rppd", "cmim": "corner_cmim"}


def sample_include(codes, finj, duty, source):
    """The tran bench's control include with the Monte Carlo samples' point and, for each corner, its band code
    and the values by which a run knows that corner; codes is [(corner, code, {name: value})]."""
    lines = [f"* written by chaqir build from {source}: the band code that the tran bench's calibration chooses at",
             f"* the point of the {SAMPLE_ROW} row at each corner of the limits file, which that corner's samples run on",
             f"let sample_finj = {finj:.6g}", f"let sample_duty = {duty:.6g}", f"let sample_count = {len(codes)}"]
    # one scalar a value, since a vector of one value can't be indexed
    for index, (corner, code, identity) in enumerate(codes):
        lines += [f"* {corner}", f"let sample_code_{index} = {code:d}"]
        lines += [f"let sample_{name}_{index} = {identity[name]:.9g}" for name in IDENTITY]
    return "\n".join(lines) + "\n"


# an include under which no Monte Carlo sample has a code, for runs outside signoff
NO_SAMPLE = sample_include([], 0, 0, "no netlist")


def calibration(folder, cells, given, finj, corner="tt", terms=None):
    """(band code, {name: value}) that the tran bench's calibration chooses for cells at finj and corner, with the
    values by which a run knows the corner."""
    found = run(folder, "band_code", corner, cells, {"finj": finj}, given, terms=terms)
    code = last(found, "band_code")
    if code < 0 or code != int(code):
        raise BenchError(f"the calibration at {corner} and {finj / 1e9:g} GHz gives band code {code:g}; the ring gives no code")
    return int(code), {key: last(found, name) for key, name in IDENTITY.items()}


def sample_codes(folder, cells, given, limits=LIMITS, workers=2):
    """[(corner, code, identity)] of every corner of the limits file at the Monte Carlo row's point."""
    finj, _ = sample_point(limits)
    terms = corners(limits)

    def one(name):
        return (name, *calibration(Path(folder) / name, cells, given, finj, name, terms[name]))

    with ThreadPoolExecutor(workers) as pool:
        return list(pool.map(one, terms))


def last(found, name):
    """The last value printed under name, or BenchError."""
    if name not in found:
        raise BenchError(f"the bench printed no {name}")
    value = found[name][-1]
    if not math.isfinite(value):
        raise BenchError(f"the bench printed {name} = {value}")
    return value

