"""Layout of one CML stage, `cml_pair`, from the sizing record."""

import gdstk

from .. import kit
from . import mos, routes, taps, vias
from .rppd import rppd
from .shapes import pin, rect
from .tech import RULES, snap

# Poly to poly gap of the two loads. At 0.82 um their SalBlocks keep Sal.b apart (2 x Sal.c + Sal.b),
# and their pSD and EXTBlock keep pSD.b and EXTB.c, so nothing of the two merges. Note that
# under 0.36 um the implants and SalBlocks merge and only Gat.b (0.18 um) is left to break.
LOAD_SPACING = 0.82

# Activ gap between the two capacitors of one band line
CAP_GAP = 0.3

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


def _caps(cell, y, width, gate_length, band):
    """XCP (left, gate on OUTP) and XCN (right, gate on OUTN) of one band line, Activ bottom at y.

    Returns the band's Metal2 bar and the gate landing on each side.
    """
    span = mos.length(1, gate_length)
    left = mos.capacitor(cell, snap(-CAP_GAP / 2 - span), y, width, gate_length, band, "OUTP", heads="top")
    right = mos.capacitor(cell, snap(CAP_GAP / 2), y, width, gate_length, band, "OUTN", heads="top")

    strips = left.strips + right.strips
    level = routes.centre(strips[0])[1]
    routes.landings(cell, [routes.centre(strip)[0] for strip in strips], level)
    bar = routes.line(cell, "Metal2", routes.centre(strips[0])[0], level, routes.centre(strips[-1])[0], level)

    gates = []
    for row in (left, right):
        head = row.heads[0]
        x = routes.centre(head)[0]
        landing = (snap(x - routes.LANDING_LONG / 2), head[1], snap(x + routes.LANDING_LONG / 2), snap(head[1] + routes.LANDING))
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
    tail_bar = routes.bars(cell, tail, "top")[0][1]
    tail_level = snap(tail_bar[1] + routes.HALF)
    vias.stack(cell, routes.landing(0.0, tail_level), "Metal3")
    # a short tail takes its CS track below the Activ, clear of the VBTAIL landing
    tail_track = routes.tracks(cell, tail, ["CS"], min(routes.centre(tail.activ)[1], tail_level - routes.TRACK))[0][1:]
    routes.line(cell, "Metal2", -cs_x, tail_track[0], cs_x, tail_track[0])

    # pair, its gate heads facing the tail
    inn_level = snap(tail_level + routes.TRACK)
    inp_level = snap(inn_level + routes.TRACK)
    pair_y = snap(inp_level + routes.HALF + mos.head_metal(pair_l)[0])
    pair = mos.row(cell, pair_x, pair_y, finger_w, pair_l, pair_diffusions, pair_gates, dummy="VSSA")
    bars = routes.bars(cell, pair, "bottom")

    # INP on Metal3 at the bars, INN on Metal2 a track lower
    inp_xs, inn_xs = [], []
    for net, bar in bars:
        x = routes.centre(bar)[0]
        if net == "INP":
            vias.stack(cell, routes.landing(x, inp_level), "Metal3")
            inp_xs.append(x)
        elif net == "INN":
            rect(cell, "Metal1", x - routes.LANDING_LONG / 2, inn_level - routes.HALF, x + routes.LANDING_LONG / 2, bar[3])
            vias.stack(cell, routes.landing(x, inn_level), "Metal2")
            inn_xs.append(x)
    routes.line(cell, "Metal3", min(inp_xs + [-INPUT_X]), inp_level, max(inp_xs), inp_level)
    routes.line(cell, "Metal2", min(inn_xs), inn_level, max(inn_xs + [INPUT_X]), inn_level)
    routes.via2(cell, INPUT_X, inn_level)
    dummies = [bar for net, bar in bars if net == "VSSA"]

    # Pair tracks: CS lowest, so that its drops to the tail cross no other track, and CS once
    # more on top, so that OUTN and OUTP each run between CS and the other output. The lowest
    # landing keeps clear of the gate heads even where vias.stack grows its Metal1.
    strip_floor = min(strip[1] for strip in pair.strips)
    stacked = routes.tracks(cell, pair, ["CS", "OUTN", "OUTP", "CS"], strip_floor + routes.HALF + 0.03)
    tracks = {net: rest for net, *rest in stacked[:3]}
    cs_level = tracks["CS"][0]
    for x in (-cs_x, cs_x):
        routes.line(cell, "Metal2", x, cs_level, x, tail_track[0])

    # band capacitors, smallest nearest the pair
    floor = max(pair.box[3], stacked[-1][1] + routes.HALF) + routes.CLEARANCE
    band_bars, gate_landings = [], []
    for index, width in enumerate(stage["band_w"]):
        band = f"BAND[{index}]"
        below, above = routes.extent(_caps, width, band_l, band)
        bar, gates = _caps(cell, snap(floor + below), width, band_l, band)
        band_bars.append((band, bar))
        gate_landings.append(gates)
        floor = snap(floor + below + above + routes.CLEARANCE)
    node_x = routes.centre(gate_landings[0][1])[0]

    # OUTP and OUTN rise on Metal3 from the pair tracks, which are drawn equally long
    reach = max([node_x] + [abs(value) for net in ("OUTP", "OUTN") for value in tracks[net][1:]])
    for net, x in (("OUTP", -node_x), ("OUTN", node_x)):
        routes.line(cell, "Metal2", -reach, tracks[net][0], reach, tracks[net][0])
        routes.via2(cell, x, tracks[net][0])

    # loads
    load_w = stage["load_w"]
    load_l = kit.rppd_length(stage["load_ohm"], load_w)
    implant = max(RULES["Rppd.b"], RULES["pSD.n"], RULES["Rppd.d"])
    load_y = snap(floor + implant)
    loads = {"OUTP": rppd(cell, snap(-LOAD_SPACING / 2 - load_w), load_y, load_w, load_l),
             "OUTN": rppd(cell, snap(LOAD_SPACING / 2), load_y, load_w, load_l)}
    output_level = routes.centre(loads["OUTP"].a)[1]
    for net, sign in (("OUTP", -1), ("OUTN", 1)):
        x = routes.centre(loads[net].a)[0]
        vias.stack(cell, routes.landing(x, output_level), "Metal3")
        routes.line(cell, "Metal3", sign * node_x, tracks[net][0], sign * node_x, output_level)
    supply = routes.bounds([loads["OUTP"].b, loads["OUTN"].b])
    supply = rect(cell, "Metal1", supply[0], supply[1], supply[2], max(supply[3], supply[1] + routes.LANDING))
    supply_level = snap(supply[1] + routes.HALF)
    vias.stack(cell, routes.landing(0.0, supply_level), "Metal3")

    # substrate ring around everything drawn so far
    (x0, y0), (x1, y1) = cell.bounding_box()
    inner = tuple(snap(v) for v in (x0 - routes.RING_CLEARANCE, y0 - routes.RING_CLEARANCE, x1 + routes.RING_CLEARANCE, y1 + routes.RING_CLEARANCE))
    ring = taps.ptap_ring(cell, inner, routes.RING_WIDTH)
    left, bottom, right = ring.outer[:3]

    # VSSA ties: tail sources down, dummy gates out
    for strip, net in zip(tail.strips, tail.diffusions):
        if net == "VSSA":
            rect(cell, "Metal1", strip[0], inner[1], strip[2], strip[1])
    rect(cell, "Metal1", inner[0], dummies[0][1], dummies[0][2], dummies[0][3])
    rect(cell, "Metal1", dummies[-1][0], dummies[-1][1], inner[2], dummies[-1][3])

    # routes out over the ring
    edge = snap(bottom + routes.HALF)
    ports = {}
    for net, x in (("INP", -INPUT_X), ("VBTAIL", 0.0), ("INN", INPUT_X)):
        start = {"INP": inp_level, "VBTAIL": tail_level, "INN": inn_level}[net]
        routes.line(cell, "Metal3", x, start, x, edge)
        ports[net] = ("Metal3", routes.point(x, edge))
    for x in (-cs_x, cs_x):
        routes.line(cell, "Metal2", x, tail_track[0], x, edge)
    ports["CS"] = ("Metal2", routes.point(-cs_x, edge))
    for net, sign, x in (("OUTP", -1, left), ("OUTN", 1, right)):
        outer = snap(x - sign * routes.HALF)
        routes.line(cell, "Metal3", sign * node_x, output_level, outer, output_level)
        routes.line(cell, "Metal3", sign * node_x, output_level, routes.centre(loads[net].a)[0], output_level)
        ports[net] = ("Metal3", routes.point(outer, output_level))
    routes.line(cell, "Metal3", snap(left + routes.HALF), supply_level, snap(right - routes.HALF), supply_level)
    ports["VDDA"] = ("Metal3", routes.point(0.0, supply_level))
    for band, bar in band_bars:
        level = routes.centre(bar)[1]
        rect(cell, "Metal2", left, bar[1], bar[2], bar[3])
        ports[band] = ("Metal2", routes.point(snap(left + routes.HALF), level))
    ports["VSSA"] = ("Metal1", routes.point(0.0, snap((bottom + inner[1]) / 2)))

    for net, (metal, box) in ports.items():
        pin(cell, net, metal, box)
    return cell
