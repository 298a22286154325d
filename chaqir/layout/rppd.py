"""Straight rppd poly resistor: unsalicided p+ GatPoly between two contacted heads."""

from collections import namedtuple

from .shapes import rect
from .tech import RULES
from .vias import array, grown

Resistor = namedtuple("Resistor", "a b body outline")
Resistor.__doc__ = """a, b: Metal1 box of the lower and the upper head; body: the PolyRes box,
width by length; outline: the pSD and EXTBlock box, the extent of every layer drawn."""

# GatPoly from its end to the SalBlock edge
HEAD = RULES["Cnt.d"] + RULES["Cnt.a"] + RULES["Rppd.c"]


def rppd(cell, x, y, width, length):
    """An rppd of body width by length (um) running upwards from (x, y), the GatPoly's lower left.

    The body length is the SalBlock's, which is what Magic and the kit's LVS measure. Each head
    carries one row of contacts exactly Rppd.c from the SalBlock. Two resistors of equal length
    drawn side by side may sit with their GatPoly Gat.b (0.18 um) apart, where their pSD,
    EXTBlock and SalBlock merge. Note that gaps from 0.37 to 0.81 um fail pSD.b, EXTB.b or
    Sal.b, and the next legal gap is 0.82 um (Sal.b). The body terminal is the substrate (or
    NWell) under the resistor, which the caller ties.
    """
    if width < RULES["Rppd.a"] - 1e-9:
        raise ValueError(f"rppd width {width} um is under Rppd.a = {RULES['Rppd.a']} um")
    if length < RULES["Rppd.e"] - 1e-9:
        raise ValueError(f"rppd length {length} um is under Rppd.e = {RULES['Rppd.e']} um")

    x1 = x + width
    top = y + 2 * HEAD + length
    rect(cell, "GatPoly", x, y, x1, top)
    body = rect(cell, "PolyRes", x, y + HEAD, x1, top - HEAD)
    rect(cell, "SalBlock", x - RULES["Sal.c"], body[1], x1 + RULES["Sal.c"], body[3])

    # implant and halo block
    implant = max(RULES["Rppd.b"], RULES["pSD.n"])
    outline = rect(cell, "pSD", x - implant, y - implant, x1 + implant, top + implant)
    block = RULES["Rppd.d"]
    rect(cell, "EXTBlock", x - block, y - block, x1 + block, top + block)

    # heads
    ends = []
    row = 2 * RULES["Cnt.d"] + RULES["Cnt.a"]
    for y0 in (y, top - row):
        cuts = array(cell, "Cont", (x, y0, x1, y0 + row), RULES["Cnt.d"])
        if not cuts:
            raise ValueError(f"no contact fits an rppd head {width} um wide")
        cap = RULES["M1.c1"]
        metal = (cuts[0][0] - cap, cuts[0][1] - cap, cuts[-1][2] + cap, cuts[-1][3] + cap)
        ends.append(rect(cell, "Metal1", *grown(metal, RULES["M1.d"], RULES["M1.a"])))

    return Resistor(ends[0], ends[1], body, outline)
