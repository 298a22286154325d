"""sg13_lv_nmos and sg13_lv_pmos finger rows and the MOS band capacitor, drawn from the layout rules."""

from dataclasses import dataclass

from . import taps, vias
from .shapes import rect
from .tech import RULES, snap, snap_up

# source/drain strip between two gates, and from the Activ end to the first gate
STRIP = RULES["Cnt.f"] + RULES["Cnt.a"] + RULES["Cnt.f"]
END = RULES["Cnt.c"] + RULES["Cnt.a"] + RULES["Cnt.f"]

# The head contacts sit further out than Cnt.e asks, so that the head's Metal1 clears the
# strips' endcaps (M1.c1) by M1.b even where a short gate puts them side by side.
HEAD_GAP = snap_up(max(RULES["Cnt.e"], RULES["M1.b"] + 2 * RULES["M1.c1"] - RULES["Cnt.c"]))

LEAST_WIDTH = RULES["Cnt.a"] + 2 * RULES["Cnt.c"]
LEAST_CAP_LENGTH = 2.0

# pSD around a PFET row, wide enough for both the gates (pSD.i) and the P+Activ (pSD.c)
PSD_ENCLOSURE = max(RULES["pSD.i"], RULES["pSD.c"])

# Activ gap from a PFET row to its NWell tie: the row's pSD must stay pSD.d1 off the N+ tie, and
# the gate end caps Gat.d off its Activ
TIE_GAP = snap_up(max(PSD_ENCLOSURE + RULES["pSD.d1"], RULES["Gat.c"] + RULES["Gat.d"], RULES["Act.b"]))


@dataclass
class Row:
    """What a row drew: boxes are (x0, y0, x1, y1) in um, lists run left to right.

    A PFET row also has its NWell box as well and, from pmos_row, its NWell tie as tie.
    """

    activ: tuple
    diffusions: list
    gates: list
    strips: list
    heads: list
    poly: list
    box: tuple
    well: tuple = None
    tie: taps.Tap = None

    def metal(self, net):
        """Every Metal1 box of net, strips first, then gate heads."""
        found = [strip for strip, name in zip(self.strips, self.diffusions) if name == net]
        return found + [head for head, name in zip(self.heads, self.gates) if name == net]


def length(fingers, gate_length):
    """Activ length along the row for fingers gates of gate_length."""
    return snap(2 * END + fingers * gate_length + (fingers - 1) * STRIP)


def head_metal(gate_length):
    """(near, far): distances from the Activ edge to the gate head's Metal1 pad."""
    cuts = _head_cuts(gate_length)
    across = cuts * RULES["Cnt.a"] + (cuts - 1) * RULES["Cnt.b"] + 2 * RULES["M1.c1"]
    tall = snap_up(max(RULES["Cnt.a"] + 2 * RULES["M1.c1"], RULES["M1.d"] / across))
    near = HEAD_GAP - RULES["M1.c1"]
    return near, snap(near + tall)


def _head_cuts(gate_length):
    span = max(gate_length, RULES["Cnt.a"] + 2 * RULES["Cnt.d"]) - 2 * RULES["Cnt.d"]
    return max(1, int((span + RULES["Cnt.b"] + 1e-9) // (RULES["Cnt.a"] + RULES["Cnt.b"])))


def row(cell, x, y, width, gate_length, diffusions, gates, dummy=None, heads="bottom", kind="nmos"):
    """A row of sg13_lv_nmos (or, for kind "pmos", sg13_lv_pmos) gates of width x gate_length on one Activ strip.

    (x, y) is the lower left corner of the Activ. diffusions names the net of every
    source/drain strip (one more than gates), gates the net of every finger. A dummy net
    adds one more finger at each end with its gate on that net and both its strips on the
    end strip's net. Gate heads are contacted on the heads side ("bottom" or "top") and
    the other gate ends stop at the Gat.c end cap. A pmos row gets pSD over its Activ and gates
    and an NWell around them, and its body is that NWell, which the caller ties (pmos_row).
    """
    if len(diffusions) != len(gates) + 1:
        raise ValueError(f"{len(gates)} gates need {len(gates) + 1} diffusion nets, not {len(diffusions)}")
    if width < LEAST_WIDTH - 1e-9:
        raise ValueError(f"finger width {width:g} um holds no contact, the least is {LEAST_WIDTH:g} um")
    if gate_length < RULES["Gat.a"] - 1e-9:
        raise ValueError(f"gate length {gate_length:g} um is under Gat.a = {RULES['Gat.a']:g} um")
    if heads not in ("bottom", "top"):
        raise ValueError(f"heads must be bottom or top, not {heads!r}")
    if kind not in ("nmos", "pmos"):
        raise ValueError(f"kind must be nmos or pmos, not {kind!r}")
    diffusions, gates = list(diffusions), list(gates)
    if dummy is not None:
        diffusions = [diffusions[0]] + diffusions + [diffusions[-1]]
        gates = [dummy] + gates + [dummy]

    fingers = len(gates)
    x, y, width, gate_length = snap(x), snap(y), snap(width), snap(gate_length)
    top = snap(y + width)
    activ = rect(cell, "Activ", x, y, x + length(fingers, gate_length), top)
    pitch = gate_length + STRIP

    # source/drain strips
    strips = []
    for index in range(fingers + 1):
        centre = x + END - RULES["Cnt.f"] - RULES["Cnt.a"] / 2 + index * pitch
        half = RULES["Cnt.a"] / 2 + RULES["Cnt.c"]
        cuts = vias.array(cell, "Cont", (centre - half, y, centre + half, top), RULES["Cnt.c"])
        low = min(cut[1] for cut in cuts) - RULES["M1.c1"]
        high = max(cut[3] for cut in cuts) + RULES["M1.c1"]
        # a short strip grows away from the heads to reach M1.d
        need = snap_up(RULES["M1.d"] / RULES["Cnt.a"])
        if high - low < need:
            if heads == "bottom":
                high = low + need
            else:
                low = high - need
        strips.append(rect(cell, "Metal1", centre - RULES["Cnt.a"] / 2, low, centre + RULES["Cnt.a"] / 2, high))

    # gates with their heads
    reach = head_metal(gate_length)[1]
    pad = max(gate_length, RULES["Cnt.a"] + 2 * RULES["Cnt.d"])
    cap = RULES["Gat.c"]
    poly, head_boxes = [], []
    for index in range(fingers):
        left = x + END + index * pitch
        centre = left + gate_length / 2
        if heads == "bottom":
            cut_low = y - HEAD_GAP - RULES["Cnt.a"]
            stripe = rect(cell, "GatPoly", left, cut_low - RULES["Cnt.d"], left + gate_length, top + cap)
        else:
            cut_low = top + HEAD_GAP
            stripe = rect(cell, "GatPoly", left, y - cap, left + gate_length, cut_low + RULES["Cnt.a"] + RULES["Cnt.d"])
        head = (centre - pad / 2, cut_low - RULES["Cnt.d"], centre + pad / 2, cut_low + RULES["Cnt.a"] + RULES["Cnt.d"])
        if pad > gate_length:
            rect(cell, "GatPoly", *head)
        cuts = vias.array(cell, "Cont", head, RULES["Cnt.d"])
        if len(cuts) != _head_cuts(gate_length):
            raise RuntimeError(f"gate head of length {gate_length:g} um got {len(cuts)} contacts")
        left_cut, right_cut = cuts[0][0] - RULES["M1.c1"], cuts[-1][2] + RULES["M1.c1"]
        if heads == "bottom":
            metal = (left_cut, y - reach, right_cut, cut_low + RULES["Cnt.a"] + RULES["M1.c1"])
        else:
            metal = (left_cut, cut_low - RULES["M1.c1"], right_cut, top + reach)
        head_boxes.append(rect(cell, "Metal1", *metal))
        poly.append(stripe)

    shapes = [activ] + strips + head_boxes + poly
    well = None
    if kind == "pmos":
        rect(cell, "pSD", *_grow(activ, PSD_ENCLOSURE))
        well = rect(cell, "NWell", *_grow(activ, RULES["NW.c"]))
        shapes.append(well)
    box = (min(s[0] for s in shapes), min(s[1] for s in shapes), max(s[2] for s in shapes), max(s[3] for s in shapes))
    return Row(activ, diffusions, gates, strips, head_boxes, poly, box, well)


def _grow(box, margin):
    return (box[0] - margin, box[1] - margin, box[2] + margin, box[3] + margin)


def pmos_row(cell, x, y, width, gate_length, diffusions, gates, dummy=None, heads="bottom", tie_width=taps.WIDTH):
    """A row of sg13_lv_pmos gates, as row draws it, with its NWell tie.

    The tie is an N+ strip tie_width wide along the whole Activ on the side away from the gate
    heads, TIE_GAP from the Activ, and one NWell covers the row and the tie. The tie's Metal1 is
    the body terminal, which the caller joins to the supply. A width that would leave P+Activ
    more than LU.a from the tie is refused.
    """
    if width + TIE_GAP > RULES["LU.a"] + 1e-9:
        raise ValueError(f"finger width {width:g} um puts P+Activ further than LU.a from the NWell tie")
    found = row(cell, x, y, width, gate_length, diffusions, gates, dummy, heads, kind="pmos")
    x0, y0, x1, y1 = found.activ
    # a narrow finger's strips grow towards the tie to reach M1.d
    if heads == "bottom":
        low = snap_up(max(y1 + TIE_GAP, max(strip[3] for strip in found.strips) + RULES["M1.b"]))
        strip = (x0, low, x1, snap(low + tie_width))
    else:
        high = -snap_up(-min(y0 - TIE_GAP, min(strip[1] for strip in found.strips) - RULES["M1.b"]))
        strip = (x0, snap(high - tie_width), x1, high)
    tie = taps.ntap(cell, strip)
    well = rect(cell, "NWell", *_union([found.well, tie.outline]))
    return Row(found.activ, found.diffusions, found.gates, found.strips, found.heads, found.poly,
               _union([found.box, well]), well, tie)


def _union(boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def capacitor(cell, x, y, width, gate_length, band, node, heads="bottom"):
    """A MOS band capacitor: one finger, both strips on band, the gate on node."""
    if gate_length < LEAST_CAP_LENGTH - 1e-9:
        raise ValueError(f"band capacitor length {gate_length:g} um is under {LEAST_CAP_LENGTH:g} um")
    return row(cell, x, y, width, gate_length, [band, band], [node], heads=heads)
