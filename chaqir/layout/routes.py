"""Routing pieces shared by the cell generators: landings, straight routes, gate bars and strip tracks."""

import gdstk

from . import vias
from .shapes import rect
from .tech import RULES, snap, snap_up

RING_WIDTH = 1.0
# box to box clearance between blocks, and from the blocks to the ring's opening
CLEARANCE = 0.3
RING_CLEARANCE = 0.4
# Routes are LANDING wide. A via landing is LANDING tall and long enough that its own Metal2
# plate meets Mn.d, because vias.stack grows a smaller plate both ways into the next track.
LANDING = snap(RULES["V1.a"] + 2 * max(RULES["V1.c1"], RULES["Vn.c1"]))
LANDING_LONG = snap_up(RULES["Mn.d"] / LANDING)
HALF = LANDING / 2
# pitch of parallel routes and landings, LANDING plus Mn.e with some room
TRACK = 0.55


def bounds(boxes):
    boxes = list(boxes)
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def centre(box):
    return snap((box[0] + box[2]) / 2), snap((box[1] + box[3]) / 2)


def landing(x, y):
    return (snap(x - LANDING_LONG / 2), snap(y - HALF), snap(x + LANDING_LONG / 2), snap(y + HALF))


def point(x, y):
    return (snap(x - HALF), snap(y - HALF), snap(x + HALF), snap(y + HALF))


def via2(cell, x, y):
    """Via2 with its Metal2 and Metal3 plates, centred on (x, y)."""
    box = point(x, y)
    vias.array(cell, "Via2", box, RULES["Vn.c1"])
    rect(cell, "Metal2", *box)
    rect(cell, "Metal3", *box)
    return box


def line(cell, metal, x0, y0, x1, y1):
    """A route of LANDING width between two centre points on one axis."""
    if abs(y1 - y0) < 1e-9:
        return rect(cell, metal, min(x0, x1) - HALF, y0 - HALF, max(x0, x1) + HALF, y0 + HALF)
    return rect(cell, metal, x0 - HALF, min(y0, y1) - HALF, x0 + HALF, max(y0, y1) + HALF)


def landings(cell, xs, y):
    """Metal1 to Metal2 stacks at every x of one net at height y, joined where they crowd."""
    xs = sorted(xs)
    for x in xs:
        vias.stack(cell, landing(x, y), "Metal2")
    # landings closer than M1.b would leave a Metal1 notch between them
    for low, high in zip(xs, xs[1:]):
        if high - low < LANDING_LONG + RULES["M1.b"]:
            rect(cell, "Metal1", low, y - HALF, high, y + HALF)


def bars(cell, row, heads):
    """Metal1 bars over neighbouring gate heads of one net; returns [net, box] left to right.

    The bars are at least LANDING tall, grown away from the Activ, so a via stack fits.
    """
    bars = []
    for head, net in zip(row.heads, row.gates):
        if bars and bars[-1][0] == net:
            bars[-1] = [net, bounds([bars[-1][1], head])]
        else:
            bars.append([net, head])
    for bar in bars:
        box = bar[1]
        if heads == "bottom":
            box = (box[0], min(box[1], snap(box[3] - LANDING)), box[2], box[3])
        else:
            box = (box[0], box[1], box[2], max(box[3], snap(box[1] + LANDING)))
        bar[1] = rect(cell, "Metal1", *box)
    return bars


def tracks(cell, row, nets, first, reach=()):
    """Metal2 tracks over a row, one per net, the first centred at y = first and the others
    TRACK above. Every strip of a net gets a stack at its track, grown in Metal1 to reach it,
    and every track runs on to each x in reach. Returns (net, y, left, right) for every track.
    """
    found = []
    for index, net in enumerate(nets):
        y = snap(first + index * TRACK)
        xs = []
        for strip, name in zip(row.strips, row.diffusions):
            if name != net:
                continue
            x = centre(strip)[0]
            if y + HALF > strip[3] or y - HALF < strip[1]:
                rect(cell, "Metal1", strip[0], min(strip[1], y - HALF), strip[2], max(strip[3], y + HALF))
            xs.append(x)
        landings(cell, xs, y)
        ends = xs + list(reach)
        line(cell, "Metal2", min(ends), y, max(ends), y)
        found.append((net, y, min(ends), max(ends)))
    return found


def extent(drawing, *args):
    """Bounding box of what drawing(cell, y, *args) puts down at y = 0, as (below, above)."""
    scratch = gdstk.Cell("extent")
    drawing(scratch, 0.0, *args)
    (x0, y0), (x1, y1) = scratch.bounding_box()
    return -y0, y1
