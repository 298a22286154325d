"""Layout of one CML stage, `cml_pair`, from the sizing record."""

from pathlib import Path

import gdstk

from .. import kit
from . import mos, taps, vias
from .rppd import rppd
from .shapes import pin, rect
from .tech import RULES, snap, snap_up

# Poly to poly gap of the two loads. At 0.82 um their SalBlocks keep Sal.b apart (2 x Sal.c + Sal.b),
# and their pSD and EXTBlock keep pSD.b and EXTB.c, so nothing of the two merges. Note that
# under 0.36 um the implants and SalBlocks merge and only Gat.b (0.18 um) is left to break.
LOAD_SPACING = 0.82

RING_WIDTH = 1.0
# box to box clearance between blocks, and from the blocks to the ring's opening
CLEARANCE = 0.3
RING_CLEARANCE = 0.4
# Activ gap between the two capacitors of one band line
CAP_GAP = 0.3

# Routes are LANDING wide. A via landing is LANDING tall and long enough that its own Metal2
# plate meets Mn.d, because vias.stack grows a smaller plate both ways into the next track.
LANDING = snap(RULES["V1.a"] + 2 * max(RULES["V1.c1"], RULES["Vn.c1"]))
LANDING_LONG = snap_up(RULES["Mn.d"] / LANDING)
HALF = LANDING / 2
# pitch of parallel routes and landings, LANDING plus Mn.e with some room
TRACK = 0.55

# INP and INN drop to the bottom edge this far left and right of the axis
INPUT_X = 0.65


def order(fingers):
    """Finger order of the pair, A for XMA and B for XMB, both with fingers gates.

    Neighbouring fingers share their drain and the row ends on CS, so the fingers come in
    units of two. The units run A B B A A B B A ..., which gives both devices the same
    centroid when fingers is a multiple of 4. Otherwise each device has an odd number of
    units and no order on one strip is common centroid, so an A B unit pair is put in the
    middle and the centroids are one unit apart.
    """
    if fingers < 2 or fingers % 2:
        raise ValueError(f"the pair needs an even finger count, not {fingers}")
    # two devices of fingers / 2 units each
    units = fingers
    quad = ["A", "B", "B", "A"]
    core = [quad[index % 4] for index in range(units - units % 4)]
    if units % 4:
        core = core[: len(core) // 2] + ["A", "B"] + core[len(core) // 2:]
    return [name for unit in core for name in (unit, unit)]


def _box(boxes):
    boxes = list(boxes)
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def _centre(box):
    return snap((box[0] + box[2]) / 2), snap((box[1] + box[3]) / 2)


def _landing(x, y):
    return (snap(x - LANDING_LONG / 2), snap(y - HALF), snap(x + LANDING_LONG / 2), snap(y + HALF))


def _point(x, y):
    return (snap(x - HALF), snap(y - HALF), snap(x + HALF), snap(y + HALF))


def _via2(cell, x, y):
    """Via2 with its Metal2 and Metal3 plates, centred on (x, y)."""
    box = _point(x, y)
    vias.array(cell, "Via2", box, RULES["Vn.c1"])
    rect(cell, "Metal2", *box)
    rect(cell, "Metal3", *box)
    return box


def _line(cell, metal, x0, y0, x1, y1):
    """A route of LANDING width between two centre points on one axis."""
    if abs(y1 - y0) < 1e-9:
        return rect(cell, metal, min(x0, x1) - HALF, y0 - HALF, max(x0, x1) + HALF, y0 + HALF)
    return rect(cell, metal, x0 - HALF, min(y0, y1) - HALF, x0 + HALF, max(y0, y1) + HALF)


def _landings(cell, xs, y):
    """Metal1 to Metal2 stacks at every x of one net at height y, joined where they crowd."""
    xs = sorted(xs)
    for x in xs:
        vias.stack(cell, _landing(x, y), "Metal2")
    # landings closer than M1.b would leave a Metal1 notch between them
    for low, high in zip(xs, xs[1:]):
        if high - low < LANDING_LONG + RULES["M1.b"]:
            rect(cell, "Metal1", low, y - HALF, high, y + HALF)


def _bars(cell, row, heads):
    """Metal1 bars over neighbouring gate heads of one net; returns (net, box) left to right.

    The bars are at least LANDING tall, grown away from the Activ, so a via stack fits.
    """
    bars = []
    for head, net in zip(row.heads, row.gates):
        if bars and bars[-1][0] == net:
            bars[-1] = (net, _box([bars[-1][1], head]))
        else:
            bars.append((net, head))
    drawn = []
    for net, box in bars:
        if heads == "bottom":
            box = (box[0], min(box[1], snap(box[3] - LANDING)), box[2], box[3])
        else:
            box = (box[0], box[1], box[2], max(box[3], snap(box[1] + LANDING)))
        drawn.append((net, rect(cell, "Metal1", *box)))
    return drawn


def _tracks(cell, row, nets, first):
    """Metal2 tracks over a row, one per net, the first centred at y = first and the others
    TRACK above. Every strip of a net gets a stack at its track, grown in Metal1 to reach it.
    Returns (net, y, left, right) for every track, with the extent of its stacks.
    """
    found = []
    for index, net in enumerate(nets):
        y = snap(first + index * TRACK)
        xs = []
        for strip, name in zip(row.strips, row.diffusions):
            if name != net:
                continue
            x = _centre(strip)[0]
            if y + HALF > strip[3] or y - HALF < strip[1]:
                rect(cell, "Metal1", strip[0], min(strip[1], y - HALF), strip[2], max(strip[3], y + HALF))
            xs.append(x)
        _landings(cell, xs, y)
        _line(cell, "Metal2", min(xs), y, max(xs), y)
        found.append((net, y, min(xs), max(xs)))
    return found


def _extent(drawing, *args):
    """Bounding box of what drawing(cell, y, *args) puts down at y = 0, as (below, above)."""
    scratch = gdstk.Cell("extent")
    drawing(scratch, 0.0, *args)
    (x0, y0), (x1, y1) = scratch.bounding_box()
    return -y0, y1


def _caps(cell, y, width, gate_length, band):
    """XCP (left, gate on OUTP) and XCN (right, gate on OUTN) of one band line, Activ bottom at y.

    Returns the band's Metal2 bar and the gate landing on each side.
    """
    span = mos.length(1, gate_length)
    left = mos.capacitor(cell, snap(-CAP_GAP / 2 - span), y, width, gate_length, band, "OUTP", heads="top")
    right = mos.capacitor(cell, snap(CAP_GAP / 2), y, width, gate_length, band, "OUTN", heads="top")

    strips = left.strips + right.strips
    level = _centre(strips[0])[1]
    _landings(cell, [_centre(strip)[0] for strip in strips], level)
    bar = _line(cell, "Metal2", _centre(strips[0])[0], level, _centre(strips[-1])[0], level)

    gates = []
    for row in (left, right):
        head = row.heads[0]
        x = _centre(head)[0]
        landing = (snap(x - LANDING_LONG / 2), head[1], snap(x + LANDING_LONG / 2), snap(head[1] + LANDING))
        vias.stack(cell, landing, "Metal3")
        gates.append(landing)
    return bar, gates


def draw(record):
    stage = record["cml_pair"]
    cell = gdstk.Cell("cml_pair")
    pair_fingers = stage["pair_fingers"]
    finger_w = snap(stage["pair_w"] / pair_fingers)
    tail_w = snap(stage["tail_w"] / stage["tail_fingers"])
    pair_l, tail_l, band_l = stage["pair_l"], stage["tail_l"], stage["band_l"]

    # pair nets
    sequence = order(pair_fingers)
    drains = {"A": "OUTN", "B": "OUTP"}
    inputs = {"A": "INP", "B": "INN"}
    pair_diffusions = ["CS"]
    for unit in sequence[::2]:
        pair_diffusions += [drains[unit], "CS"]
    pair_gates = [inputs[name] for name in sequence]
    pair_span = mos.length(len(pair_gates) + 2, pair_l)
    pair_x = snap(-pair_span / 2)
    # the outer dummy strips carry CS down to the tail and out
    cs_x = snap(pair_span / 2 - mos.END + RULES["Cnt.f"] + RULES["Cnt.a"] / 2)

    # tail
    tail_fingers = stage["tail_fingers"]
    tail_diffusions = ["VSSA" if index % 2 == 0 else "CS" for index in range(tail_fingers + 1)]
    tail = mos.row(cell, snap(-mos.length(tail_fingers, tail_l) / 2), 0.0, tail_w, tail_l,
                   tail_diffusions, ["VBTAIL"] * tail_fingers, heads="top")
    tail_bar = _bars(cell, tail, "top")[0][1]
    tail_level = snap(tail_bar[1] + HALF)
    vias.stack(cell, _landing(0.0, tail_level), "Metal3")
    # a short tail takes its CS track below the Activ, clear of the VBTAIL landing
    tail_track = _tracks(cell, tail, ["CS"], min(_centre(tail.activ)[1], tail_level - TRACK))[0][1:]
    _line(cell, "Metal2", -cs_x, tail_track[0], cs_x, tail_track[0])

    # pair, its gate heads facing the tail
    inn_level = snap(tail_level + TRACK)
    inp_level = snap(inn_level + TRACK)
    pair_y = snap(inp_level + HALF + mos.head_metal(pair_l)[0])
    pair = mos.row(cell, pair_x, pair_y, finger_w, pair_l, pair_diffusions, pair_gates, dummy="VSSA")
    bars = _bars(cell, pair, "bottom")

    # INP on Metal3 at the bars, INN on Metal2 a track lower
    inp_xs, inn_xs = [], []
    for net, bar in bars:
        x = _centre(bar)[0]
        if net == "INP":
            vias.stack(cell, _landing(x, inp_level), "Metal3")
            inp_xs.append(x)
        elif net == "INN":
            rect(cell, "Metal1", x - LANDING_LONG / 2, inn_level - HALF, x + LANDING_LONG / 2, bar[3])
            vias.stack(cell, _landing(x, inn_level), "Metal2")
            inn_xs.append(x)
    _line(cell, "Metal3", min(inp_xs + [-INPUT_X]), inp_level, max(inp_xs), inp_level)
    _line(cell, "Metal2", min(inn_xs), inn_level, max(inn_xs + [INPUT_X]), inn_level)
    _via2(cell, INPUT_X, inn_level)
    dummies = [bar for net, bar in bars if net == "VSSA"]

    # Pair tracks: CS lowest, so that its drops to the tail cross no other track, and CS once
    # more on top, so that OUTN and OUTP each run between CS and the other output. The lowest
    # landing keeps clear of the gate heads even where vias.stack grows its Metal1.
    strip_floor = min(strip[1] for strip in pair.strips)
    stacked = _tracks(cell, pair, ["CS", "OUTN", "OUTP", "CS"], strip_floor + HALF + 0.03)
    tracks = {net: rest for net, *rest in stacked[:3]}
    cs_level = tracks["CS"][0]
    for x in (-cs_x, cs_x):
        _line(cell, "Metal2", x, cs_level, x, tail_track[0])

    # band capacitors, smallest nearest the pair
    floor = max(pair.box[3], stacked[-1][1] + HALF) + CLEARANCE
    band_bars, gate_landings = [], []
    for index, width in enumerate(stage["band_w"]):
        band = f"BAND[{index}]"
        below, above = _extent(_caps, width, band_l, band)
        bar, gates = _caps(cell, snap(floor + below), width, band_l, band)
        band_bars.append((band, bar))
        gate_landings.append(gates)
        floor = snap(floor + below + above + CLEARANCE)
    node_x = _centre(gate_landings[0][1])[0]

    # OUTP and OUTN rise on Metal3 from the pair tracks, which are drawn equally long
    reach = max([node_x] + [abs(value) for net in ("OUTP", "OUTN") for value in tracks[net][1:]])
    for net, x in (("OUTP", -node_x), ("OUTN", node_x)):
        _line(cell, "Metal2", -reach, tracks[net][0], reach, tracks[net][0])
        _via2(cell, x, tracks[net][0])

    # loads
    load_w = stage["load_w"]
    load_l = kit.rppd_length(stage["load_ohm"], load_w)
    implant = max(RULES["Rppd.b"], RULES["pSD.n"], RULES["Rppd.d"])
    load_y = snap(floor + implant)
    loads = {"OUTP": rppd(cell, snap(-LOAD_SPACING / 2 - load_w), load_y, load_w, load_l),
             "OUTN": rppd(cell, snap(LOAD_SPACING / 2), load_y, load_w, load_l)}
    output_level = _centre(loads["OUTP"].a)[1]
    for net, sign in (("OUTP", -1), ("OUTN", 1)):
        x = _centre(loads[net].a)[0]
        vias.stack(cell, _landing(x, output_level), "Metal3")
        _line(cell, "Metal3", sign * node_x, tracks[net][0], sign * node_x, output_level)
    supply = _box([loads["OUTP"].b, loads["OUTN"].b])
    supply = rect(cell, "Metal1", supply[0], supply[1], supply[2], max(supply[3], supply[1] + LANDING))
    supply_level = snap(supply[1] + HALF)
    vias.stack(cell, _landing(0.0, supply_level), "Metal3")

    # substrate ring around everything drawn so far
    (x0, y0), (x1, y1) = cell.bounding_box()
    inner = tuple(snap(v) for v in (x0 - RING_CLEARANCE, y0 - RING_CLEARANCE, x1 + RING_CLEARANCE, y1 + RING_CLEARANCE))
    ring = taps.ptap_ring(cell, inner, RING_WIDTH)
    left, bottom, right = ring.outer[:3]

    # VSSA ties: tail sources down, dummy gates out
    for strip, net in zip(tail.strips, tail.diffusions):
        if net == "VSSA":
            rect(cell, "Metal1", strip[0], inner[1], strip[2], strip[1])
    rect(cell, "Metal1", inner[0], dummies[0][1], dummies[0][2], dummies[0][3])
    rect(cell, "Metal1", dummies[-1][0], dummies[-1][1], inner[2], dummies[-1][3])

    # routes out over the ring
    edge = snap(bottom + HALF)
    ports = {}
    for net, x in (("INP", -INPUT_X), ("VBTAIL", 0.0), ("INN", INPUT_X)):
        start = {"INP": inp_level, "VBTAIL": tail_level, "INN": inn_level}[net]
        _line(cell, "Metal3", x, start, x, edge)
        ports[net] = ("Metal3", _point(x, edge))
    for x in (-cs_x, cs_x):
        _line(cell, "Metal2", x, tail_track[0], x, edge)
    ports["CS"] = ("Metal2", _point(-cs_x, edge))
    for net, sign, x in (("OUTP", -1, left), ("OUTN", 1, right)):
        outer = snap(x - sign * HALF)
        _line(cell, "Metal3", sign * node_x, output_level, outer, output_level)
        _line(cell, "Metal3", sign * node_x, output_level, _centre(loads[net].a)[0], output_level)
        ports[net] = ("Metal3", _point(outer, output_level))
    _line(cell, "Metal3", snap(left + HALF), supply_level, snap(right - HALF), supply_level)
    ports["VDDA"] = ("Metal3", _point(0.0, supply_level))
    for band, bar in band_bars:
        level = _centre(bar)[1]
        rect(cell, "Metal2", left, bar[1], bar[2], bar[3])
        ports[band] = ("Metal2", _point(snap(left + HALF), level))
    ports["VSSA"] = ("Metal1", _point(0.0, snap((bottom + inner[1]) / 2)))

    for net, (metal, box) in ports.items():
        pin(cell, net, metal, box)
    return cell


def write(record, folder):
    """Write folder/cml_pair.gds; returns its path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library("chaqir")
    library.add(draw(record))
    path = folder / "cml_pair.gds"
    library.write_gds(path)
    return path
