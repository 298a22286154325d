"""cap_cmim: a square MIM on a Metal5 bottom plate, with Vmim cuts up to a TopMetal1 top plate."""

import math
from collections import namedtuple

from .shapes import rect
from .tech import RULES, snap, snap_up
from .vias import array

Capacitor = namedtuple("Capacitor", "mim bottom top cuts")
Capacitor.__doc__ = """mim: the MIM box, side by side; bottom: the Metal5 plate; top: the TopMetal1 plate;
cuts: the Vmim boxes."""

# the top plate overhangs the MIM by what TV1.d asks beyond MIM.d, so that both hold for every Vmim
OVERHANG = snap(max(0.0, RULES["TV1.d"] - RULES["MIM.d"]))

# MIM.a alone would allow 1.14 um, whose square is under MIM.f
LEAST_SIDE = max(RULES["MIM.a"], snap_up(math.sqrt(RULES["MIM.f"])), RULES["TV1.a"] + 2 * RULES["MIM.d"])
MOST_SIDE = snap(math.sqrt(RULES["MIM.g"]))


def outline(side):
    """Side of the Metal5 plate of a capacitor of this side."""
    return snap(side + 2 * RULES["MIM.c"])


def cmim(cell, x, y, side):
    """A cap_cmim of side by side um whose Metal5 plate has its lower left corner at (x, y).

    The MIM is the device (Magic reads MIM over Metal5 as cap_cmim with w and l its sides) and is
    enclosed by the bottom plate by MIM.c. The Vmim array keeps MIM.d inside the MIM, and the top
    plate covers the MIM with OVERHANG to spare, at least TM1.a wide. The caller connects the top
    plate on TopMetal1 and the bottom plate on Metal5.
    """
    side = snap(side)
    if side < LEAST_SIDE - 1e-9:
        raise ValueError(f"cap_cmim side {side:g} um is under {LEAST_SIDE:g} um, the least that meets "
                         f"MIM.a ({RULES['MIM.a']:g} um) and MIM.f ({RULES['MIM.f']:g} um2)")
    if side > MOST_SIDE + 1e-9:
        raise ValueError(f"cap_cmim side {side:g} um is over {MOST_SIDE:g} um, the most that MIM.g "
                         f"({RULES['MIM.g']:g} um2) allows")

    margin = RULES["MIM.c"]
    bottom = rect(cell, "Metal5", x, y, x + outline(side), y + outline(side))
    mim = rect(cell, "MIM", x + margin, y + margin, x + margin + side, y + margin + side)
    cuts = array(cell, "Vmim", mim, RULES["MIM.d"])
    overhang = max(OVERHANG, snap_up((RULES["TM1.a"] - side) / 2))
    top = rect(cell, "TopMetal1", mim[0] - overhang, mim[1] - overhang, mim[2] + overhang, mim[3] + overhang)
    return Capacitor(mim, bottom, top, cuts)
