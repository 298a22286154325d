"""Layout of the bias cell, `bias`, from the sizing record."""

import gdstk

from .. import netlist
from . import mos, routes, taps, vias
from .rppd import rppd
from .shapes import pin, rect
from .tech import RULES, snap

# rppd implant and halo block past its GatPoly
IMPLANT = max(RULES["Rppd.b"], RULES["pSD.n"], RULES["Rppd.d"])

# NWell to the blocks beside it: NW.d to N+Activ and, through the row's pSD, EXTB.c to an rppd
WELL_CLEARANCE = 0.4

# The VBTRIM riser runs beside the XC column's via landings, whose plates are routes.LANDING_LONG wide,
# so it keeps Mn.b from them with some room.
RISER_PITCH = snap(routes.HALF + RULES["Mn.b"] + routes.LANDING_LONG / 2 + 0.05)














def fingers(source, drain, count):
    """Strip nets of one device of count fingers that begins and ends on its source."""
    if count < 2 or count % 2:
        raise ValueError(f"a device that shares its source at both ends needs an even finger count, not {count}")
    return [drain if index % 2 else source for index in range(count + 1)]


def chain(*devices):
    """(diffusions, gates) of devices placed side by side on one Activ, each given as (strip nets,
    gate net), every neighbour sharing its end strip. A dummy finger is added at each end with
    its gate and both strips on the end strip's net, so that it is shorted and sees the same
    neighbours as an inner finger."""
    diffusions, gates = [], []
    for strips, gate in devices:
        if diffusions and diffusions[-1] != strips[0]:
            raise ValueError(f"a {strips[0]} strip cannot follow a {diffusions[-1]} strip")
        diffusions += list(strips) if not diffusions else list(strips[1:])
        gates += [gate] * (len(strips) - 1)
    return [diffusions[0]] + diffusions + [diffusions[-1]], [diffusions[0]] + gates + [diffusions[-1]]




def _gap(strip, box):
    """Horizontal gap between two boxes, zero where they overlap in x."""
    return max(box[0] - strip[2], strip[0] - box[2], 0.0)


def _joins(cell, row, bars):
    """Every strip joined in Metal1 to a bar of its own net beside it, where no bar of another net
    is nearer than M1.b. Returns the indices of the strips joined."""
    pitch = row.poly[1][0] - row.poly[0][0] if len(row.poly) > 1 else 0.0
    joined = []
    for index, (strip, net) in enumerate(zip(row.strips, row.diffusions)):
        near = [bar for bar in bars if _gap(strip, bar[1]) < pitch]
        if not any(name == net for name, _ in near):
            continue
        if any(name != net and _gap(strip, box) < RULES["M1.b"] - 1e-9 for name, box in near):
            continue
        bar = min((bar for bar in near if bar[0] == net), key=lambda bar: _gap(strip, bar[1]))
        box = bar[1]
        rect(cell, "Metal1", strip[0], min(strip[1], box[1]), strip[2], max(strip[3], box[3]))
        bar[1] = rect(cell, "Metal1", min(box[0], strip[0]), box[1], max(box[2], strip[2]), box[3])
        joined.append(index)
    return joined



def _bar_landing(cell, bar, x, heads, top="Metal2"):
    """A via stack on a bar at x, at the bar's edge away from the Activ. Returns its centre height."""
    if heads == "bottom":
        box = (snap(x - routes.LANDING_LONG / 2), bar[1], snap(x + routes.LANDING_LONG / 2), snap(bar[1] + routes.LANDING))
    else:
        box = (snap(x - routes.LANDING_LONG / 2), snap(bar[3] - routes.LANDING), snap(x + routes.LANDING_LONG / 2), bar[3])
    vias.stack(cell, box, top)
    return routes.centre(box)[1]


def _strips(row, net):
    return [strip for strip, name in zip(row.strips, row.diffusions) if name == net]


def _bar(bars, net):
    found = [box for name, box in bars if name == net]
    if len(found) != 1:
        raise RuntimeError(f"{len(found)} gate bars on {net}, one expected")
    return found[0]


def _top(row, bars):
    return max([row.box[3]] + [box[3] for _, box in bars])




def _nmos_block(cell, y, width, gate_length, devices, heads):
    """An sg13_lv_nmos row centred on x = 0 with its Activ bottom at y, its bars and joins."""
    diffusions, gates = chain(*devices)
    row = mos.row(cell, snap(-mos.length(len(gates), gate_length) / 2), y, width, gate_length, diffusions, gates, heads=heads)
    bars = routes.bars(cell, row, heads)
    joined = _joins(cell, row, bars)
    return row, bars, joined


def _pmos_block(cell, y, width, gate_length, devices):
    """The sg13_lv_pmos row centred on x = 0 with its Activ bottom at y, heads below and its
    NWell tie above, its bars and joins, and its VDDA strips joined up to the tie."""
    diffusions, gates = chain(*devices)
    row = mos.pmos_row(cell, snap(-mos.length(len(gates), gate_length) / 2), y, width, gate_length,
                       diffusions, gates, heads="bottom")
    bars = routes.bars(cell, row, "bottom")
    joined = _joins(cell, row, bars)
    for strip in _strips(row, "VDDA"):
        rect(cell, "Metal1", strip[0], strip[1], strip[2], row.tie.metal[3])
    return row, bars, joined


def draw(record):
    sizes = netlist.injection_sizes(record)
    bias = record["bias"]
    finger_w, tail_l = sizes["finger_w"], sizes["tail_l"]
    branch = sizes["replica_fingers"] + bias["shift_fingers"]
    sinks = 4 * bias["shift_fingers"]
    cell = gdstk.Cell("bias")

    # trim row: XMSXT, XMTR and XMSXC, gate heads up
    trim_devices = [(fingers("VSSA", "VBINJ", sinks), "VBTRIM"), (fingers("VSSA", "VBTRIM", 4), "VBTRIM"),
                    (fingers("VSSA", "VBINJC", sinks), "VBTRIM")]
    below, _ = routes.extent(_nmos_block, sizes["trim_w"], tail_l, trim_devices, "top")
    trim, trim_bars, trim_joined = _nmos_block(cell, snap(below), sizes["trim_w"], tail_l, trim_devices, "top")
    if any(index not in trim_joined for index, net in enumerate(trim.diffusions) if net == "VBTRIM"):
        raise ValueError(f"the trim reference's drains cannot reach their gate bar at l = {tail_l:g} um")
    trim_level = routes.centre(trim.activ)[1]
    floor = snap(_top(trim, trim_bars) + routes.CLEARANCE)

    # replica row, XMRXT and XMRXC diode connected, and the IBIAS row, XMN and XMD, above it
    replica_devices = [(["XT", "VSSA"], "XT"), (["VSSA", "XC"], "XC")]
    mirror_devices = [(["VBP", "VSSA"], "IBIAS"), (["VSSA", "IBIAS"], "IBIAS")]
    below, _ = routes.extent(_nmos_block, sizes["replica_w"], record["injection"]["unit_l"], replica_devices, "top")
    replica, replica_bars, replica_joined = _nmos_block(cell, snap(floor + below), sizes["replica_w"],
                                                        record["injection"]["unit_l"], replica_devices, "top")
    below, _ = routes.extent(_nmos_block, finger_w, tail_l, mirror_devices, "top")
    mirror, mirror_bars, mirror_joined = _nmos_block(cell, snap(_top(replica, replica_bars) + routes.CLEARANCE + below),
                                                     finger_w, tail_l, mirror_devices, "top")
    for row, joined in ((replica, replica_joined), (mirror, mirror_joined)):
        if any(index not in joined for index, net in enumerate(row.diffusions) if net != "VSSA"):
            raise ValueError("a drain of the replica or IBIAS row cannot reach its gate bar")
    middle = max(abs(value) for row in (replica, mirror) for value in (row.box[0], row.box[2]))

    # shift resistors, VBINJ and VBINJC at the lower heads, one column each side of the middle rows
    shift_w = bias["shift_res_w"]
    column = snap(middle + routes.CLEARANCE + shift_w / 2 + IMPLANT)
    shift_y = snap(floor + IMPLANT)
    shifts = {"XT": rppd(cell, snap(-column - shift_w / 2), shift_y, shift_w, sizes["shift_l"]["true"]),
              "XC": rppd(cell, snap(column - shift_w / 2), shift_y, shift_w, sizes["shift_l"]["complement"])}
    top = max([_top(mirror, mirror_bars)] + [resistor.outline[3] for resistor in shifts.values()])

    # PMOS row: XMP, XMPXT, XMPXC and XMPR, gate heads down towards the NMOS rows
    pmos_devices = [(["VBP", "VDDA"], "VBP"), (fingers("VDDA", "XT", branch), "VBP"),
                    (fingers("VDDA", "XC", branch), "VBP"), (["VDDA", "VBTRIM"], "VBP")]
    scratch = gdstk.Cell("extent")
    sample = _pmos_block(scratch, 0.0, bias["pmos_w"], bias["pmos_l"], pmos_devices)[0]
    (_, lowest), _ = scratch.bounding_box()
    pmos_y = snap(max(top + routes.CLEARANCE - lowest, top + WELL_CLEARANCE - sample.well[1]))
    pmos, pmos_bars, _ = _pmos_block(cell, pmos_y, bias["pmos_w"], bias["pmos_l"], pmos_devices)
    pmos_centre = routes.centre(pmos.activ)[1]
    lower, upper = snap(pmos_centre - routes.TRACK / 2), snap(pmos_centre + routes.TRACK / 2)

    # VBP: PMOS gate bar down to XMN's drain
    vbp_bar = _bar(mirror_bars, "VBP")
    vbp_x = snap(vbp_bar[0] + routes.LANDING_LONG / 2)
    vbp_low = _bar_landing(cell, vbp_bar, vbp_x, "top")
    vbp_high = _bar_landing(cell, _bar(pmos_bars, "VBP"), vbp_x, "bottom")
    routes.line(cell, "Metal2", vbp_x, vbp_low, vbp_x, vbp_high)

    # XT and XC: PMOS drains, replica bars and the shift resistors' upper heads on a riser each
    riser_x = {"XT": -column, "XC": column}
    for net in ("XT", "XC"):
        x = riser_x[net]
        routes.tracks(cell, pmos, [net], upper, [x])
        routes.via2(cell, x, upper)
        bar = _bar(replica_bars, net)
        landing_x = snap(bar[0] + routes.LANDING_LONG / 2) if net == "XT" else snap(bar[2] - routes.LANDING_LONG / 2)
        replica_level = _bar_landing(cell, bar, landing_x, "top")
        routes.line(cell, "Metal2", landing_x, replica_level, x, replica_level)
        routes.via2(cell, x, replica_level)
        head_level = routes.centre(shifts[net].b)[1]
        vias.stack(cell, routes.landing(x, head_level), "Metal3")
        routes.line(cell, "Metal3", x, min(replica_level, head_level), x, upper)

    # VBTRIM: PMOS drain down a riser outside the XC column to the trim bar and on to the bottom edge
    trim_x = snap(column + RISER_PITCH)
    routes.tracks(cell, pmos, ["VBTRIM"], lower, [trim_x])
    routes.via2(cell, trim_x, lower)
    _bar_landing(cell, _bar(trim_bars, "VBTRIM"), trim_x, "top", "Metal3")

    # VBINJ and VBINJC: sink drains to the shift resistors' lower heads
    sides = {}
    for net, side in (("VBINJ", "XT"), ("VBINJC", "XC")):
        x = riser_x[side]
        sides[net] = routes.tracks(cell, trim, [net], trim_level, [x])[0][2:]
        head_level = routes.centre(shifts[side].a)[1]
        vias.stack(cell, routes.landing(x, head_level), "Metal2")
        routes.line(cell, "Metal2", x, trim_level, x, head_level)

    # VSSA spine: the middle rows' sources down to the trim row's centre strip
    spine = []
    for row in (trim, replica, mirror):
        strip = min(_strips(row, "VSSA"), key=lambda box: abs(routes.centre(box)[0]))
        x, level = routes.centre(strip)[0], routes.centre(row.activ)[1]
        vias.stack(cell, routes.landing(x, level), "Metal2")
        spine.append((x, level))
    routes.line(cell, "Metal2", spine[0][0], spine[0][1], spine[0][0], spine[-1][1])

    # IBIAS: gate bar down to the bottom edge
    ibias_bar = _bar(mirror_bars, "IBIAS")
    ibias_x = snap(ibias_bar[2] - routes.LANDING_LONG / 2)
    ibias_level = _bar_landing(cell, ibias_bar, ibias_x, "top", "Metal3")

    # VDDA: the NWell tie up to the top edge
    tie_level = routes.centre(pmos.tie.metal)[1]
    vias.stack(cell, routes.landing(0.0, tie_level), "Metal2")

    # substrate ring around everything drawn so far
    (x0, y0), (x1, y1) = cell.bounding_box()
    inner = tuple(snap(v) for v in (x0 - routes.RING_CLEARANCE, y0 - routes.RING_CLEARANCE, x1 + routes.RING_CLEARANCE, y1 + routes.RING_CLEARANCE))
    ring = taps.ptap_ring(cell, inner, routes.RING_WIDTH)
    left, bottom, right, ceiling = ring.outer

    # VSSA: the trim row's sources down onto the ring
    for strip in _strips(trim, "VSSA"):
        rect(cell, "Metal1", strip[0], inner[1], strip[2], strip[1])

    # routes out over the ring
    edge = snap(bottom + routes.HALF)
    ports = {}
    routes.line(cell, "Metal3", trim_x, lower, trim_x, edge)
    ports["VBTRIM"] = ("Metal3", routes.point(trim_x, edge))
    routes.line(cell, "Metal3", ibias_x, ibias_level, ibias_x, edge)
    ports["IBIAS"] = ("Metal3", routes.point(ibias_x, edge))
    for net, x in (("VBINJ", snap(left + routes.HALF)), ("VBINJC", snap(right - routes.HALF))):
        routes.line(cell, "Metal2", x, trim_level, sides[net][0] if net == "VBINJ" else sides[net][1], trim_level)
        ports[net] = ("Metal2", routes.point(x, trim_level))
    routes.line(cell, "Metal2", 0.0, tie_level, 0.0, snap(ceiling - routes.HALF))
    ports["VDDA"] = ("Metal2", routes.point(0.0, snap(ceiling - routes.HALF)))
    ports["VSSA"] = ("Metal1", routes.point(0.0, snap((bottom + inner[1]) / 2)))

    for net, (metal, box) in ports.items():
        pin(cell, net, metal, box)
    return cell
