"""Contact and via arrays, and via stacks between Metal1 and TopMetal1."""

import math
from collections import namedtuple

from .shapes import rect
from .tech import GRID, RULES, snap

Stack = namedtuple("Stack", "metals vias")
Stack.__doc__ = """metals: {metal name: box}, Metal1 first; vias: {via layer: list of cut boxes}."""

# cut layer: (size, space, space in a large array, rows and columns that make an array large)
CUTS = {
    "Cont": ("Cnt.a", "Cnt.b", "Cnt.b1", 4),
    "Via1": ("V1.a", "V1.b", "V1.b1", 3),
    "Via2": ("Vn.a", "Vn.b", "Vn.b1", 3),
    "Via3": ("Vn.a", "Vn.b", "Vn.b1", 3),
    "Via4": ("Vn.a", "Vn.b", "Vn.b1", 3),
    # TopVia1 and Vmim have no wider space for large arrays
    "TopVia1": ("TV1.a", "TV1.b", "TV1.b", math.inf),
    "Vmim": ("TV1.a", "TV1.b", "TV1.b", math.inf),
}

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]
ABOVE = dict(zip(VIAS, METALS[1:]))

# cut enclosure kept inside a stack's box: the endcap rules below TopMetal1, and TV1.d, the larger of
# TopVia1's two, so that Metal5 and TopMetal1 both hold it on every side
ENCLOSURE = {"Via1": max(RULES["V1.c1"], RULES["Vn.c1"]), "Via2": max(RULES["V1.c1"], RULES["Vn.c1"]),
             "Via3": RULES["Vn.c1"], "Via4": RULES["Vn.c1"], "TopVia1": max(RULES["TV1.c"], RULES["TV1.d"])}


def _fit(span, size, space):
    return max(0, int((span + space + 1e-9) // (size + space)))


def _places(low, high, count, size, space):
    used = count * size + (count - 1) * space
    start = low + (high - low - used) / 2
    # round the margin down to the grid so that a centred row never drifts off it
    start = low + int(round((start - low) / GRID, 6)) * GRID
    return [snap(start + index * (size + space)) for index in range(count)]


def fit(layer, box, enclosure):
    """(columns, rows, space) of the largest array of layer cuts inside box shrunk by enclosure."""
    size_rule, space_rule, large_rule, large = CUTS[layer]
    size = RULES[size_rule]
    width = box[2] - box[0] - 2 * enclosure
    height = box[3] - box[1] - 2 * enclosure
    space = RULES[space_rule]
    columns, rows = _fit(width, size, space), _fit(height, size, space)
    if columns > large and rows > large:
        space = RULES[large_rule]
        columns, rows = _fit(width, size, space), _fit(height, size, space)
    return columns, rows, space


def array(cell, layer, box, enclosure):
    """Cuts of layer (Cont or a via layer) filling box, at least enclosure inside its edges.

    The array is centred in box. Arrays of more than 4 x 4 contacts or 3 x 3 vias are spaced
    at Cnt.b1 or V1.b1/Vn.b1 both ways. Returns the list of cut boxes, empty when none fits.
    """
    columns, rows, space = fit(layer, box, enclosure)
    size = RULES[CUTS[layer][0]]
    xs = _places(box[0] + enclosure, box[2] - enclosure, columns, size, space)
    ys = _places(box[1] + enclosure, box[3] - enclosure, rows, size, space)
    return [rect(cell, layer, x, y, x + size, y + size) for y in ys for x in xs]


def _down(value):
    return round(math.floor(value / GRID + 1e-6) * GRID, 3)


def _up(value):
    return round(math.ceil(value / GRID - 1e-6) * GRID, 3)


def grown(box, area, width):
    """box grown evenly outwards, on the grid, until it is width wide each way and holds area."""
    x0, y0, x1, y1 = box
    grow = max(0.0, width - (x1 - x0)) / 2
    x0, x1 = x0 - grow, x1 + grow
    grow = max(0.0, width - (y1 - y0)) / 2
    y0, y1 = y0 - grow, y1 + grow
    if (x1 - x0) * (y1 - y0) < area:
        grow = (area / (x1 - x0) - (y1 - y0)) / 2
        y0, y1 = y0 - grow, y1 + grow
    return _down(x0), _down(y0), _up(x1), _up(y1)


def _plate(metal, box):
    if metal == "Metal1":
        return grown(box, RULES["M1.d"], RULES["M1.a"])
    if metal == "TopMetal1":
        return grown(box, 0.0, RULES["TM1.a"])
    return grown(box, RULES["Mn.d"], RULES["Mn.a"])


def least(top, bottom="Metal1"):
    """Least width and height (um) of a stack's box from bottom to top."""
    cuts = VIAS[METALS.index(bottom):METALS.index(top)]
    return max(RULES[CUTS[layer][0]] + 2 * ENCLOSURE[layer] for layer in cuts)


def stack(cell, box, top="Metal2", bottom="Metal1"):
    """Via arrays over box from bottom up to top, with a plate on every metal between.

    box is the region to be joined, normally part of an existing shape on bottom. The cuts keep
    their enclosures inside box on every side (V1.c1 and Vn.c1, and TV1.d for TopVia1), and every
    via sits on the one below. The plates are box itself, or box grown to the metal's width and
    area rules (M1.d, Mn.d, TM1.a) when it is small. Raises ValueError when box is too small for
    one cut of every via.
    """
    if top not in METALS or bottom not in METALS or METALS.index(top) <= METALS.index(bottom):
        raise ValueError(f"via stack from {bottom} to {top}: top must be a metal above bottom, up to TopMetal1")
    size = least(top, bottom)
    if box[2] - box[0] < size - 1e-9 or box[3] - box[1] < size - 1e-9:
        raise ValueError(f"via stack over {box} from {bottom} to {top}: needs at least {size:g} um each way")

    cuts = VIAS[METALS.index(bottom):METALS.index(top)]
    vias = {}
    for layer in cuts:
        vias[layer] = array(cell, layer, box, ENCLOSURE[layer])

    metals = {bottom: rect(cell, bottom, *_plate(bottom, box))}
    for layer in cuts:
        metals[ABOVE[layer]] = rect(cell, ABOVE[layer], *_plate(ABOVE[layer], box))
    return Stack(metals, vias)
