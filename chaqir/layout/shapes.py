"""Drawing helpers shared by the generators: rectangles on named layers, labels and pins."""

import gdstk

from .tech import LAYERS, snap


def rect(cell, layer, x0, y0, x1, y1):
    """A rectangle on a named layer, its corners snapped to the grid. Returns (x0, y0, x1, y1)."""
    number, datatype = LAYERS[layer]
    box = tuple(map(snap, (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))))
    cell.add(gdstk.rectangle(box[:2], box[2:], layer=number, datatype=datatype))
    return box


def pin(cell, net, metal, box):
    """A port: the pin shape over box on metal's pin layer and the net's text at its centre."""
    rect(cell, f"{metal}.pin", *box)
    number, texttype = LAYERS[f"{metal}.text"]
    centre = (snap((box[0] + box[2]) / 2), snap((box[1] + box[3]) / 2))
    cell.add(gdstk.Label(net, centre, layer=number, texttype=texttype))
