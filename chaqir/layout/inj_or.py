"""Layout of the injection OR, `inj_or`, from the sizing record."""

import gdstk

from .. import netlist
from . import mim, mos, routes, taps, vias
from .rppd import Resistor, rppd
from .shapes import pin, rect
from .tech import RULES, snap, snap_up

DRAIN = {"MA": "CS1", "MB": "CS1", "MAB": "CS3", "MBB": "CS3"}
GATE = {"MA": "GA", "MB": "GB", "MAB": "GAB", "MBB": "GBB"}
COUPLING = {"GA": "INJ_A", "GB": "INJ_B", "GAB": "INJ_AB", "GBB": "INJ_BB"}

# capacitors left to right, mirror images about the axis: the true side left, next to CS1
CAPACITORS = ["GA", "GB", "GBB", "GAB"]
# Resistors bottom to top. GA and GB turn their gate ends right and GAB and GBB left, so that
# each pair's level ends (VBINJ left, VBINJC right) lie next to each other.
RESISTORS = ["GA", "GB", "GAB", "GBB"]
# Gate tracks bottom to top, mirror images paired as the capacitors are, so that GA and GAB each have
# one neighbour and GB and GBB two. They are twice the usual pitch apart, because the coupling
# between two neighbours adds to the gate's load.
GATE_TRACKS = ["GA", "GB", "GBB", "GAB"]
GATE_PITCH = 2 * routes.TRACK

# Activ gap between a trim block and the injection row, room for the CS exit between them
LEG_GAP = 0.6
# pitch of two risers side by side, one of them next to a landing
RISER_PITCH = snap_up(routes.LANDING_LONG / 2 + RULES["Mn.e"] + routes.HALF)


def order(fingers):
    """Finger order of the injection row, one device name per finger, each device with fingers gates.

    A unit is two fingers around a shared drain, so each device has fingers / 2 units. A block of
    eight units, MA MAB MB MBB MBB MB MAB MA, is its own mirror image, so it puts every device at
    the block's centre. An odd unit of each device goes in the middle as MA MAB MBB MB, where the
    true pair holds the outer two places and the complement pair the inner two, so both pairs keep
    the same mean position, with the two devices of each pair equally far either side of it.
    """
    if fingers < 2 or fingers % 2:
        raise ValueError(f"an injection device needs an even finger count, not {fingers}")
    units = fingers // 2
    block = ["MA", "MAB", "MB", "MBB", "MBB", "MB", "MAB", "MA"]
    core = block * (units // 2)
    if units % 2:
        middle = len(core) // 2
        core = core[:middle] + ["MA", "MAB", "MBB", "MB"] + core[middle:]
    return [name for unit in core for name in (unit, unit)]


def _upright(x, y):
    """A landing turned on end, for strips closer than a landing is long."""
    return (snap(x - routes.HALF), snap(y - routes.LANDING_LONG / 2), snap(x + routes.HALF), snap(y + routes.LANDING_LONG / 2))


def _horizontal_rppd(cell, x, y, width, length):
    """rppd lying along x, its GatPoly's lower left at (x, y); its Resistor has the left head as a."""
    scratch = gdstk.Cell("rppd")
    drawn = rppd(scratch, 0.0, 0.0, width, length)
    dx, dy = x, y + width

    # a quarter turn clockwise takes (u, v) to (v, -u)
    def turned(box):
        return (snap(box[1] + dx), snap(-box[2] + dy), snap(box[3] + dx), snap(-box[0] + dy))

    for polygon in scratch.polygons:
        points = [(snap(v + dx), snap(-u + dy)) for u, v in polygon.points]
        cell.add(gdstk.Polygon(points, layer=polygon.layer, datatype=polygon.datatype))
    return Resistor(turned(drawn.a), turned(drawn.b), turned(drawn.body), turned(drawn.outline))


def _legs(record, legs, drain, bottom_track):
    """One block of Mc legs drawn for the left side in a cell of its own, its Activ ending at x = 0.

    legs is [(switch gate, tap net, tail fingers)]. The tails share one row on VBTRIM, each switch is
    an island of one finger above its tail's first tap strip, and the tap nets rise on Metal2. The
    drains meet on Metal3 at the switches' centre line, the switch gates leave on Metal2 tracks
    towards the left, and VBTRIM drops on Metal2 to bottom_track. Returns the cell and a summary.
    """
    trim, sizes = record["trim"], netlist.injection_sizes(record)
    cell = gdstk.Cell("legs")

    # tail row: an odd leg first, so that every tap strip carries its own fingers only
    ordered = sorted(legs, key=lambda leg: leg[2] % 2 == 0)
    if sum(leg[2] % 2 for leg in legs) > 1:
        raise ValueError(f"Mc legs {legs}: at most one odd leg fits a block")
    diffusions = []
    for _, tap, fingers in ordered:
        part = [tap, "VSSA"] * ((fingers + 1) // 2) if fingers % 2 else ["VSSA"] + [tap, "VSSA"] * (fingers // 2)
        if diffusions and part[0] == "VSSA":
            part = part[1:]
        diffusions += part
    tail_l = sizes["tail_l"]
    span = mos.length(len(diffusions) - 1, tail_l)
    tail = mos.row(cell, -span, 0.0, sizes["trim_w"], tail_l, diffusions, ["VBTRIM"] * (len(diffusions) - 1), heads="top")
    bar = routes.bars(cell, tail, "top")[0][1]

    # taps on the tail, joined on Metal2 where a leg has two
    tap_level = routes.centre(tail.activ)[1]
    taps_x = {}
    for strip, net in zip(tail.strips, tail.diffusions):
        if net != "VSSA":
            x = routes.centre(strip)[0]
            vias.stack(cell, routes.landing(x, tap_level), "Metal2")
            taps_x.setdefault(net, []).append(x)
    for xs in taps_x.values():
        routes.line(cell, "Metal2", min(xs), tap_level, max(xs), tap_level)

    # VBTRIM down from the bar, grown over the last source strip, which no tap join crosses
    vbtrim_x = routes.centre(tail.strips[-1])[0]
    bar_level = snap(bar[1] + routes.HALF)
    bar = rect(cell, "Metal1", bar[0], bar[1], snap(vbtrim_x + routes.LANDING_LONG / 2), bar[3])
    vias.stack(cell, routes.landing(vbtrim_x, bar_level), "Metal2")
    routes.line(cell, "Metal2", vbtrim_x, bar_level, vbtrim_x, bottom_track)

    # switches above the bar, clear of the tail's gate heads in poly and Metal1
    poly_top = max(box[3] for box in tail.poly)
    switch_w, switch_l = trim["switch_w"], trim["switch_l"]
    strip_margin = RULES["Cnt.c"] - RULES["M1.c1"]
    switch_y = snap_up(max(poly_top + RULES["Gat.b"] + RULES["Gat.c"], bar[3] + RULES["M1.b"] - strip_margin))
    level = snap(switch_y + switch_w / 2)
    first_strip = mos.END - RULES["Cnt.f"] - RULES["Cnt.a"] / 2
    switches = []
    for gate, tap, _ in sorted(legs, key=lambda leg: taps_x[leg[1]][0]):
        x = taps_x[tap][0]
        island = mos.row(cell, snap(x - first_strip), switch_y, switch_w, switch_l, [tap, drain], [gate], heads="top")
        vias.stack(cell, _upright(x, level), "Metal2")
        routes.line(cell, "Metal2", x, tap_level, x, level)
        drain_x = routes.centre(island.strips[1])[0]
        vias.stack(cell, _upright(drain_x, level), "Metal3")
        switches.append((gate, drain_x, routes.bars(cell, island, "top")[0][1]))
    routes.line(cell, "Metal3", min(x for _, x, _ in switches), level, 0.0, level)

    # switch gates on Metal2 tracks, the leftmost lowest so that no riser crosses a track
    exits = []
    first = snap(switches[0][2][1] + routes.HALF)
    for index, (gate, _, head) in enumerate(switches):
        x = routes.centre(head)[0]
        y = snap(first + index * routes.TRACK)
        if y + routes.HALF > head[3]:
            rect(cell, "Metal1", x - routes.LANDING_LONG / 2, head[1], x + routes.LANDING_LONG / 2, y + routes.HALF)
        vias.stack(cell, routes.landing(x, y), "Metal2")
        exits.append((gate, x, y))
    (_, _), (_, top) = cell.bounding_box()
    return cell, {"level": level, "exits": exits, "top": top, "vbtrim": vbtrim_x,
                  "sources": [strip for strip, net in zip(tail.strips, tail.diffusions) if net == "VSSA"]}


def _place(cell, block, summary, x, mirrored):
    """Copy a block into cell with its x = 0 at x, turned about the y axis when mirrored."""
    sign = -1 if mirrored else 1
    for polygon in block.polygons:
        points = [(snap(sign * u + x), snap(v)) for u, v in polygon.points]
        cell.add(gdstk.Polygon(points, layer=polygon.layer, datatype=polygon.datatype))

    def moved(value):
        return snap(sign * value + x)

    def moved_box(box):
        x0, x1 = sorted((moved(box[0]), moved(box[2])))
        return (x0, box[1], x1, box[3])

    return {"level": summary["level"], "top": summary["top"], "vbtrim": moved(summary["vbtrim"]),
            "exits": [(gate, moved(gx), gy) for gate, gx, gy in summary["exits"]],
            "sources": [moved_box(box) for box in summary["sources"]]}


def draw(record):
    sizes = netlist.injection_sizes(record)
    cell = gdstk.Cell("inj_or")
    unit_l, finger_w, fingers = record["injection"]["unit_l"], sizes["replica_w"], sizes["unit_ng"]

    # injection row, centred, gate heads on top
    sequence = order(fingers)
    diffusions = ["VSSA"]
    for device in sequence[::2]:
        diffusions += [DRAIN[device], "VSSA"]
    gates = [GATE[device] for device in sequence]
    span = mos.length(len(gates) + 2, unit_l)
    row = mos.row(cell, snap(-span / 2), 0.0, finger_w, unit_l, diffusions, gates, dummy="VSSA", heads="top")
    bars = routes.bars(cell, row, "top")

    # dummy gates to their own source strips
    for bar, inner, outer in ((bars[0][1], row.strips[1], row.strips[0]), (bars[-1][1], row.strips[-2], row.strips[-1])):
        rect(cell, "Metal1", min(outer[0], inner[0]), inner[3] - routes.LANDING, max(outer[2], inner[2]), bar[3])

    # CS1 and CS3 tracks across the Activ at its quarters, apart from each other and from VBTRIM below
    centre = routes.centre(row.activ)[1]
    apart = max(routes.TRACK / 2, snap(finger_w / 4))
    cs_tracks = {}
    for net, sign in (("CS1", -1), ("CS3", 1)):
        cs_tracks[net] = routes.tracks(cell, row, [net], snap(centre + sign * apart))[0][1:]

    # Mc legs: the binary legs on CS1 left, the fixed leg on CS3 right, drawn as its mirror image
    bottom_track = snap(-(RULES["Mn.b"] + routes.LANDING))
    trim = record["trim"]
    left_block, left = _legs(record, [(f"TRIM[{bit}]", f"T{bit}", 2 ** bit) for bit in range(3)], "CS1", bottom_track)
    right_block, right = _legs(record, [("VDDA", "TF", trim["fixed_quarters"])], "CS3", bottom_track)
    left = _place(cell, left_block, left, snap(row.activ[0] - LEG_GAP), False)
    right = _place(cell, right_block, right, snap(row.activ[2] + LEG_GAP), True)
    if abs(left["level"] - right["level"]) > 1e-9:
        raise RuntimeError("the two Mc blocks put their drain lines at different heights")
    cs_level = left["level"]

    # CS1 and CS3 up (or down) to the legs' drain line at the row's ends
    exit_x = {"CS1": row.activ[0], "CS3": row.activ[2]}
    for net, x in exit_x.items():
        y = cs_tracks[net][0]
        routes.line(cell, "Metal2", x, y, cs_tracks[net][1] if net == "CS1" else cs_tracks[net][2], y)
        routes.line(cell, "Metal2", x, y, x, cs_level)
        routes.via2(cell, x, cs_level)

    # VBTRIM joins the two blocks under the row
    routes.line(cell, "Metal2", left["vbtrim"], bottom_track, right["vbtrim"], bottom_track)

    # gate tracks above the row and the legs
    band_top = max(max(bar[3] for _, bar in bars) + RULES["M1.b"], max(left["top"], right["top"]) + RULES["Mn.b"])
    track_y = {net: snap(band_top + routes.HALF + index * GATE_PITCH) for index, net in enumerate(GATE_TRACKS)}
    reach = {net: [] for net in GATE_TRACKS}
    for net, bar in bars:
        if net == "VSSA":
            continue
        x = routes.centre(bar)[0]
        y = track_y[net]
        rect(cell, "Metal1", x - routes.LANDING_LONG / 2, bar[1], x + routes.LANDING_LONG / 2, y + routes.HALF)
        vias.stack(cell, routes.landing(x, y), "Metal2")
        reach[net].append(x)

    # coupling resistors, lying along x above the tracks
    width, length = record["injection"]["couple_res_w"], sizes["couple_l"]
    pitch = snap(width + RULES["Gat.b"])
    total = snap(length + 2 * (RULES["Cnt.d"] + RULES["Cnt.a"] + RULES["Rppd.c"]))
    resistor_y = snap(max(track_y.values()) + routes.HALF + RULES["Mn.b"] + routes.HALF - width / 2)
    resistors = {net: _horizontal_rppd(cell, snap(-total / 2), snap(resistor_y + index * pitch), width, length)
                 for index, net in enumerate(RESISTORS)}

    # level ends joined in pairs and taken out on Metal2
    levels = {"VBINJ": (["GA", "GB"], 0), "VBINJC": (["GAB", "GBB"], 1)}
    level_exits = {}
    for net, (pair, side) in levels.items():
        heads = [resistors[gate][side] for gate in pair]
        joined = rect(cell, "Metal1", *routes.bounds(heads))
        x, y = routes.centre(joined)
        vias.stack(cell, routes.landing(x, y), "Metal2")
        level_exits[net] = (x, y)

    # gate ends drop on Metal3 to the tracks, the upper of each pair one riser pitch further out
    for pair, side, sign in ((["GA", "GB"], 1, 1), (["GAB", "GBB"], 0, -1)):
        for step, gate in enumerate(pair):
            x, y = routes.centre(resistors[gate][side])
            vias.stack(cell, routes.landing(x, y), "Metal3")
            riser = snap(x + sign * step * RISER_PITCH)
            routes.line(cell, "Metal3", x, y, riser, y)
            routes.line(cell, "Metal3", riser, y, riser, track_y[gate])
            routes.via2(cell, riser, track_y[gate])
            reach[gate].append(riser)
    # band of |x| that the gate ends' landings and risers take, which the plates' risers keep out of
    ends = [abs(routes.centre(resistors[gate][side])[0]) for gate, side in (("GA", 1), ("GAB", 0))]
    near = snap(min(ends) - routes.LANDING_LONG / 2 - RULES["Mn.b"] - routes.HALF)
    far = snap(max(ends) + RISER_PITCH + 2 * routes.HALF + RULES["Mn.b"])

    # capacitors above, their top plates down to the tracks at their own x, clear of the resistor ends
    side = sizes["cap_side"]
    plate = mim.outline(side)
    gap = max(RULES["Mn.f"], RULES["MIM.b"] - 2 * RULES["MIM.c"],
              RULES["TM1.b"] + 2 * mim.OVERHANG - 2 * RULES["MIM.c"])
    pad = vias.least("TopMetal1", "Metal3")
    pad_y = snap(resistor_y + len(RESISTORS) * pitch + routes.CLEARANCE)
    plate_y = snap(pad_y + pad + RULES["Mn.e"])
    pitch_x = snap(plate + gap)
    capacitors = {}
    for index, gate in enumerate(CAPACITORS):
        x0 = snap((index - len(CAPACITORS) / 2) * pitch_x + gap / 2)
        capacitors[gate] = mim.cmim(cell, x0, plate_y, side)
        middle = snap(x0 + plate / 2)
        x = middle
        if near < abs(middle) < far:
            x = near if abs(middle) - near < far - abs(middle) else far
            x = x if middle > 0 else -x
        # the stack's top plate must stay on its own capacitor's, clear of the neighbour's by TM1.b
        top_plate = capacitors[gate].top
        if x - RULES["TM1.a"] / 2 < top_plate[0] - 1e-9 or x + RULES["TM1.a"] / 2 > top_plate[2] + 1e-9:
            raise RuntimeError(f"no room under the {gate} capacitor for its stack clear of the resistor ends")
        box = (snap(x - pad / 2), pad_y, snap(x + pad / 2), snap(pad_y + pad))
        plates = vias.stack(cell, box, "TopMetal1", "Metal3").metals
        top = plates["TopMetal1"]
        rect(cell, "TopMetal1", top[0], top[1], top[2], capacitors[gate].top[1])
        routes.line(cell, "Metal3", x, snap(pad_y + routes.HALF), x, track_y[gate])
        routes.via2(cell, x, track_y[gate])
        reach[gate].append(x)

    for net in GATE_TRACKS:
        routes.line(cell, "Metal2", min(reach[net]), track_y[net], max(reach[net]), track_y[net])

    # substrate ring, symmetric about the axis so that CS1 and CS3 mirror each other
    (x0, y0), (x1, y1) = cell.bounding_box()
    half = snap(max(-x0, x1) + routes.RING_CLEARANCE)
    inner = (-half, snap(y0 - routes.RING_CLEARANCE), half, snap(y1 + routes.RING_CLEARANCE))
    ring = taps.ptap_ring(cell, inner, routes.RING_WIDTH)
    # routes end on the cell's edge, the ring's implant
    west, south, east, north = ring.outline

    # sources down to the ring
    sources = [strip for strip, net in zip(row.strips, row.diffusions) if net == "VSSA"]
    for strip in sources + left["sources"] + right["sources"]:
        rect(cell, "Metal1", strip[0], inner[1], strip[2], strip[1])

    # routes out over the ring
    ports = {}
    for net, sign in (("CS1", -1), ("CS3", 1)):
        edge = snap((east if sign > 0 else west) - sign * routes.HALF)
        routes.line(cell, "Metal3", exit_x[net], cs_level, edge, cs_level)
        ports[net] = ("Metal3", routes.point(edge, cs_level))
    for block, sign in ((left, -1), (right, 1)):
        edge = snap((east if sign > 0 else west) - sign * routes.HALF)
        for gate, x, y in block["exits"]:
            routes.line(cell, "Metal2", x, y, edge, y)
            ports[gate] = ("Metal2", routes.point(edge, y))
    for net, sign in (("VBINJ", -1), ("VBINJC", 1)):
        x, y = level_exits[net]
        edge = snap((east if sign > 0 else west) - sign * routes.HALF)
        routes.line(cell, "Metal2", x, y, edge, y)
        ports[net] = ("Metal2", routes.point(edge, y))
    edge = snap(south + routes.HALF)
    routes.line(cell, "Metal2", 0.0, bottom_track, 0.0, edge)
    ports["VBTRIM"] = ("Metal2", routes.point(0.0, edge))
    strap = snap(max(RULES["Mn.a"], 2 * routes.LANDING))
    for gate, capacitor in capacitors.items():
        x = routes.centre(capacitor.mim)[0]
        rect(cell, "Metal5", x - strap / 2, capacitor.bottom[3], x + strap / 2, north)
        ports[COUPLING[gate]] = ("Metal5", (snap(x - strap / 2), snap(north - routes.LANDING), snap(x + strap / 2), north))
    # VSSA across the ring's bottom side, beside the VBTRIM exit
    ports["VSSA"] = ("Metal1", (snap(-4 * routes.TRACK - routes.HALF), ring.outer[1], snap(-4 * routes.TRACK + routes.HALF), inner[1]))

    for net, (metal, box) in ports.items():
        pin(cell, net, metal, box)
    return cell
