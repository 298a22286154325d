"""Substrate and NWell ties: straight strips and the closed substrate ring."""

from collections import namedtuple

from .shapes import rect
from .tech import RULES
from .vias import array, grown

Tap = namedtuple("Tap", "active metal outline")
Tap.__doc__ = """active: the Activ box; metal: its Metal1 box (the same); outline: the pSD or NWell box."""

Ring = namedtuple("Ring", "outer inner metal outline clear")
Ring.__doc__ = """outer, inner: the Activ ring's edges; metal: the four Metal1 sides (bottom, top,
left, right), which lie on the Activ; outline: the pSD's outer box; clear: the box inside which
N+ Activ may be placed (pSD.d from the pSD hole)."""

# narrowest tie that holds a contact
WIDTH = 2 * RULES["Cnt.c"] + RULES["Cnt.a"]


def _check(box):
    width, height = box[2] - box[0], box[3] - box[1]
    if min(width, height) < WIDTH - 1e-9:
        raise ValueError(f"tie {box} is narrower than {WIDTH:g} um, which one contact needs")
    if width * height < RULES["Act.d"] - 1e-9:
        raise ValueError(f"tie {box} is under the Activ area Act.d = {RULES['Act.d']} um2")


def _contacted(cell, box):
    rect(cell, "Activ", *box)
    array(cell, "Cont", box, RULES["Cnt.c"])
    return rect(cell, "Metal1", *box)


def ptap(cell, box):
    """A substrate tie whose Activ is box: pSD around it, contacts along its whole length, Metal1 on it.

    box must be at least 0.30 um wide. No Substrate (40/0) is drawn, so Magic takes the tie as
    p+ diffusion on the substrate net and the kit's LVS as a plain ptap.
    """
    _check(box)
    metal = _contacted(cell, box)
    edge = RULES["pSD.c1"]
    implant = (box[0] - edge, box[1] - edge, box[2] + edge, box[3] + edge)
    outline = rect(cell, "pSD", *grown(implant, RULES["pSD.k"], RULES["pSD.a"]))
    return Tap(metal, metal, outline)


def ntap(cell, box):
    """An NWell tie whose N+ Activ is box, with NWell enclosing it by NW.e, contacts and Metal1.

    Any NWell that the caller draws over it merges with its own.
    """
    _check(box)
    metal = _contacted(cell, box)
    edge = RULES["NW.e"]
    well = (box[0] - edge, box[1] - edge, box[2] + edge, box[3] + edge)
    outline = rect(cell, "NWell", *grown(well, 0.0, RULES["NW.a"]))
    return Tap(metal, metal, outline)


def ptap_ring(cell, inner, width=1.0):
    """A closed substrate ring whose Activ has the opening inner and is width wide (at least 1 um).

    The sides are contacted from end to end (LU.d1) and covered by Metal1, which the caller labels
    VSSA. N+ Activ inside must stay within the returned clear box, and NFET gates a further
    pSD.j - pSD.d from its edge.
    """
    if width < 1.0 - 1e-9:
        raise ValueError(f"substrate ring width {width} um is under 1 um")
    edge = RULES["pSD.c1"]
    least = RULES["pSD.b"] + 2 * edge
    ix0, iy0, ix1, iy1 = inner
    if min(ix1 - ix0, iy1 - iy0) < least - 1e-9:
        raise ValueError(f"substrate ring opening {inner} is under {least:g} um")

    ox0, oy0, ox1, oy1 = ix0 - width, iy0 - width, ix1 + width, iy1 + width
    sides = [
        (ox0, oy0, ox1, iy0),
        (ox0, iy1, ox1, oy1),
        (ox0, iy0, ix0, iy1),
        (ix1, iy0, ox1, iy1),
    ]
    metal = []
    for index, side in enumerate(sides):
        rect(cell, "Activ", *side)
        metal.append(rect(cell, "Metal1", *side))
        # keep the side arrays a contact space clear of the corner arrays
        if index < 2:
            array(cell, "Cont", side, RULES["Cnt.c"])
        else:
            inset = RULES["Cnt.b"] - RULES["Cnt.c"]
            array(cell, "Cont", (side[0], side[1] + inset, side[2], side[3] - inset), RULES["Cnt.c"])

    # pSD ring
    px0, py0, px1, py1 = ox0 - edge, oy0 - edge, ox1 + edge, oy1 + edge
    hx0, hy0, hx1, hy1 = ix0 + edge, iy0 + edge, ix1 - edge, iy1 - edge
    for side in [(px0, py0, px1, hy0), (px0, hy1, px1, py1), (px0, hy0, hx0, hy1), (hx1, hy0, px1, hy1)]:
        rect(cell, "pSD", *side)

    space = RULES["pSD.d"]
    clear = (hx0 + space, hy0 + space, hx1 - space, hy1 - space)
    return Ring((ox0, oy0, ox1, oy1), tuple(inner), metal, (px0, py0, px1, py1), clear)
