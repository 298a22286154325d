"""The specification's bench decks under benches/, run on a netlist outside signoff."""

import math
import re
from pathlib import Path

from . import spice

BENCHES = Path(__file__).resolve().parent.parent / "benches"

# cornerMOSlv, cornerRES and cornerCAP sections and temperature of each corner of the specification
CORNERS = {
    "tt": ("mos_tt", "res_typ", "cap_typ", 27),
    "ss_hot": ("mos_ss", "res_wcs", "cap_wcs", 125),
    "ff_cold": ("mos_ff", "res_bcs", "cap_bcs", -40),
}
VDD = 1.2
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


def deck(name, corner, parameters=None, given=None, temperature=None):
    """A plain ngspice deck of bench name at corner, with parameters {name: value} set after the deck's own."""
    if corner not in CORNERS:
        raise BenchError(f"no corner {corner}")
    mos, res, cap, corner_temperature = CORNERS[corner]
    path = BENCHES / f"{name}.sp"
    title, *body = list(expand(path.read_text(), path.parent, given))
    control = next((index for index, line in enumerate(body) if line.strip().lower() == ".control"), None)
    if control is None:
        raise BenchError(f"{name}.sp has no control section")
    header = [f".lib cornerMOSlv.lib {mos}", f".lib cornerRES.lib {res}", f".lib cornerCAP.lib {cap}",
              f".temp {corner_temperature if temperature is None else temperature}", f".param vdd={VDD}"]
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


def run(folder, name, corner, cells, parameters=None, given=None):
    """Values printed by bench name at corner, with cells the text of the netlists that it instantiates."""
    text = deck(name, corner, parameters, given)
    output = spice.run(folder, text.replace("\n.control", f"\n.include cells.spice\n.control", 1), {"cells.spice": cells}, MAY_FAIL)
    return values(output)


def last(found, name):
    """The last value printed under name, or BenchError."""
    if name not in found:
        raise BenchError(f"the bench printed no {name}")
    value = found[name][-1]
    if not math.isfinite(value):
        raise BenchError(f"the bench printed {name} = {value}")
    return value


def replace_block(document, text, start_mark, end_mark):
    """document with the text between two comment lines replaced; fails when either is missing."""
    before, start, rest = document.partition(start_mark)
    _, end, after = rest.partition(end_mark)
    if not start or not end:
        raise BenchError(f"the document has no '{start_mark}' ... '{end_mark}' block")
    return f"{before}{start_mark}\n\n{text}\n\n{end_mark}{after}"
