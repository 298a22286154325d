"""Layout of the bias cell, `bias`, from the sizing record."""

from pathlib import Path

import gdstk

from .. import netlist
from . import mos, taps, vias
from .cml_pair import CLEARANCE, HALF, LANDING, LANDING_LONG, RING_CLEARANCE, RING_WIDTH, TRACK
from .rppd import rppd
from .shapes import pin, rect
from .tech import RULES, snap

# rppd implant and halo block past its GatPoly
IMPLANT = max(RULES["Rppd.b"], RULES["pSD.n"], RULES["Rppd.d"])

# NWell to the blocks beside it: NW.d to N+Activ and, through the row's pSD, EXTB.c to an rppd
WELL_CLEARANCE = 0.4

# The VBTRIM riser runs beside the XC column's via landings, whose plates are LANDING_LONG wide,
# so it keeps Mn.b from them with some room.
RISER_PITCH = snap(HALF + RULES["Mn.b"] + LANDING_LONG / 2 + 0.05)


def _box(boxes):
    boxes = list(boxes)
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def _centre(box):
    return snap((box[0] + box[2]) / 2), snap((box[1] + box[3]) / 2)


def _landing(x, y):
    return (snap(x - LANDING_LONG / 2), snap(y - HALF), snap(x + LANDING_LONG / 2), snap(y + HALF))


def _point(x, y):
    return (snap(x - HALF), snap(y - HALF), snap(x + HALF), snap(y + HALF))


def _line(cell, metal, x0, y0, x1, y1):
    """A route of LANDING width between two centre points on one axis."""
    if abs(y1 - y0) < 1e-9:
        return rect(cell, metal, min(x0, x1) - HALF, y0 - HALF, max(x0, x1) + HALF, y0 + HALF)
    return rect(cell, metal, x0 - HALF, min(y0, y1) - HALF, x0 + HALF, max(y0, y1) + HALF)


def _via2(cell, x, y):
    """Via2 with its Metal2 and Metal3 plates, centred on (x, y)."""
    box = _point(x, y)
    vias.array(cell, "Via2", box, RULES["Vn.c1"])
    rect(cell, "Metal2", *box)
    rect(cell, "Metal3", *box)
    return box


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


def _bars(cell, row, heads):
    """Metal1 bars over neighbouring gate heads of one net, at least LANDING tall, grown away
    from the Activ. Returns [net, box] left to right."""
    bars = []
    for head, net in zip(row.heads, row.gates):
        if bars and bars[-1][0] == net:
            bars[-1] = [net, _box([bars[-1][1], head])]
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


def _track(cell, row, net, y, reach=()):
    """A Metal2 track at height y over every strip of net, each strip grown in Metal1 to reach it
    and landed with Via1, running on to every x in reach. Returns (left, right)."""
    xs = []
    for strip, name in zip(row.strips, row.diffusions):
        if name != net:
            continue
        if y + HALF > strip[3] or y - HALF < strip[1]:
            rect(cell, "Metal1", strip[0], min(strip[1], y - HALF), strip[2], max(strip[3], y + HALF))
        x = _centre(strip)[0]
        vias.stack(cell, _landing(x, y), "Metal2")
        xs.append(x)
    ends = xs + list(reach)
    _line(cell, "Metal2", min(ends), y, max(ends), y)
    return min(ends), max(ends)


def _bar_landing(cell, bar, x, heads, top="Metal2"):
    """A via stack on a bar at x, at the bar's edge away from the Activ. Returns its centre height."""
    if heads == "bottom":
        box = (snap(x - LANDING_LONG / 2), bar[1], snap(x + LANDING_LONG / 2), snap(bar[1] + LANDING))
    else:
        box = (snap(x - LANDING_LONG / 2), snap(bar[3] - LANDING), snap(x + LANDING_LONG / 2), bar[3])
    vias.stack(cell, box, top)
    return _centre(box)[1]


def _strips(row, net):
    return [strip for strip, name in zip(row.strips, row.diffusions) if name == net]


def _bar(bars, net):
    found = [box for name, box in bars if name == net]
    if len(found) != 1:
        raise RuntimeError(f"{len(found)} gate bars on {net}, one expected")
    return found[0]


def _top(row, bars):
    return max([row.box[3]] + [box[3] for _, box in bars])


def _extent(drawing, *args):
    """(below, above): how far what drawing(cell, 0, *args) puts down reaches below and above y = 0."""
    scratch = gdstk.Cell("extent")
    drawing(scratch, 0.0, *args)
    (x0, y0), (x1, y1) = scratch.bounding_box()
    return -y0, y1


def _nmos_block(cell, y, width, gate_length, devices, heads):
    """An sg13_lv_nmos row centred on x = 0 with its Activ bottom at y, its bars and joins."""
    diffusions, gates = chain(*devices)
    row = mos.row(cell, snap(-mos.length(len(gates), gate_length) / 2), y, width, gate_length, diffusions, gates, heads=heads)
    bars = _bars(cell, row, heads)
    joined = _joins(cell, row, bars)
    return row, bars, joined


def _pmos_block(cell, y, width, gate_length, devices):
    """The sg13_lv_pmos row centred on x = 0 with its Activ bottom at y, heads below and its
    NWell tie above, its bars and joins, and its VDDA strips joined up to the tie."""
    diffusions, gates = chain(*devices)
    row = mos.pmos_row(cell, snap(-mos.length(len(gates), gate_length) / 2), y, width, gate_length,
                       diffusions, gates, heads="bottom")
    bars = _bars(cell, row, "bottom")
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
    below, _ = _extent(_nmos_block, sizes["trim_w"], tail_l, trim_devices, "top")
    trim, trim_bars, trim_joined = _nmos_block(cell, snap(below), sizes["trim_w"], tail_l, trim_devices, "top")
    if any(index not in trim_joined for index, net in enumerate(trim.diffusions) if net == "VBTRIM"):
        raise ValueError(f"the trim reference's drains cannot reach their gate bar at l = {tail_l:g} um")
    trim_level = _centre(trim.activ)[1]
    floor = snap(_top(trim, trim_bars) + CLEARANCE)

    # replica row, XMRXT and XMRXC diode connected, and the IBIAS row, XMN and XMD, above it
    replica_devices = [(["XT", "VSSA"], "XT"), (["VSSA", "XC"], "XC")]
    mirror_devices = [(["VBP", "VSSA"], "IBIAS"), (["VSSA", "IBIAS"], "IBIAS")]
    below, _ = _extent(_nmos_block, sizes["replica_w"], record["injection"]["unit_l"], replica_devices, "top")
    replica, replica_bars, replica_joined = _nmos_block(cell, snap(floor + below), sizes["replica_w"],
                                                        record["injection"]["unit_l"], replica_devices, "top")
    below, _ = _extent(_nmos_block, finger_w, tail_l, mirror_devices, "top")
    mirror, mirror_bars, mirror_joined = _nmos_block(cell, snap(_top(replica, replica_bars) + CLEARANCE + below),
                                                     finger_w, tail_l, mirror_devices, "top")
    for row, joined in ((replica, replica_joined), (mirror, mirror_joined)):
        if any(index not in joined for index, net in enumerate(row.diffusions) if net != "VSSA"):
            raise ValueError("a drain of the replica or IBIAS row cannot reach its gate bar")
    middle = max(abs(value) for row in (replica, mirror) for value in (row.box[0], row.box[2]))

    # shift resistors, VBINJ and VBINJC at the lower heads, one column each side of the middle rows
    shift_w = bias["shift_res_w"]
    column = snap(middle + CLEARANCE + shift_w / 2 + IMPLANT)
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
    pmos_y = snap(max(top + CLEARANCE - lowest, top + WELL_CLEARANCE - sample.well[1]))
    pmos, pmos_bars, _ = _pmos_block(cell, pmos_y, bias["pmos_w"], bias["pmos_l"], pmos_devices)
    pmos_centre = _centre(pmos.activ)[1]
    lower, upper = snap(pmos_centre - TRACK / 2), snap(pmos_centre + TRACK / 2)

    # VBP: PMOS gate bar down to XMN's drain
    vbp_bar = _bar(mirror_bars, "VBP")
    vbp_x = snap(vbp_bar[0] + LANDING_LONG / 2)
    vbp_low = _bar_landing(cell, vbp_bar, vbp_x, "top")
    vbp_high = _bar_landing(cell, _bar(pmos_bars, "VBP"), vbp_x, "bottom")
    _line(cell, "Metal2", vbp_x, vbp_low, vbp_x, vbp_high)

    # XT and XC: PMOS drains, replica bars and the shift resistors' upper heads on a riser each
    riser_x = {"XT": -column, "XC": column}
    for net in ("XT", "XC"):
        x = riser_x[net]
        _track(cell, pmos, net, upper, [x])
        _via2(cell, x, upper)
        bar = _bar(replica_bars, net)
        landing_x = snap(bar[0] + LANDING_LONG / 2) if net == "XT" else snap(bar[2] - LANDING_LONG / 2)
        replica_level = _bar_landing(cell, bar, landing_x, "top")
        _line(cell, "Metal2", landing_x, replica_level, x, replica_level)
        _via2(cell, x, replica_level)
        head_level = _centre(shifts[net].b)[1]
        vias.stack(cell, _landing(x, head_level), "Metal3")
        _line(cell, "Metal3", x, min(replica_level, head_level), x, upper)

    # VBTRIM: PMOS drain down a riser outside the XC column to the trim bar and on to the bottom edge
    trim_x = snap(column + RISER_PITCH)
    _track(cell, pmos, "VBTRIM", lower, [trim_x])
    _via2(cell, trim_x, lower)
    _bar_landing(cell, _bar(trim_bars, "VBTRIM"), trim_x, "top", "Metal3")

    # VBINJ and VBINJC: sink drains to the shift resistors' lower heads
    sides = {}
    for net, side in (("VBINJ", "XT"), ("VBINJC", "XC")):
        x = riser_x[side]
        sides[net] = _track(cell, trim, net, trim_level, [x])
        head_level = _centre(shifts[side].a)[1]
        vias.stack(cell, _landing(x, head_level), "Metal2")
        _line(cell, "Metal2", x, trim_level, x, head_level)

    # VSSA spine: the middle rows' sources down to the trim row's centre strip
    spine = []
    for row in (trim, replica, mirror):
        strip = min(_strips(row, "VSSA"), key=lambda box: abs(_centre(box)[0]))
        x, level = _centre(strip)[0], _centre(row.activ)[1]
        vias.stack(cell, _landing(x, level), "Metal2")
        spine.append((x, level))
    _line(cell, "Metal2", spine[0][0], spine[0][1], spine[0][0], spine[-1][1])

    # IBIAS: gate bar down to the bottom edge
    ibias_bar = _bar(mirror_bars, "IBIAS")
    ibias_x = snap(ibias_bar[2] - LANDING_LONG / 2)
    ibias_level = _bar_landing(cell, ibias_bar, ibias_x, "top", "Metal3")

    # VDDA: the NWell tie up to the top edge
    tie_level = _centre(pmos.tie.metal)[1]
    vias.stack(cell, _landing(0.0, tie_level), "Metal2")

    # substrate ring around everything drawn so far
    (x0, y0), (x1, y1) = cell.bounding_box()
    inner = tuple(snap(v) for v in (x0 - RING_CLEARANCE, y0 - RING_CLEARANCE, x1 + RING_CLEARANCE, y1 + RING_CLEARANCE))
    ring = taps.ptap_ring(cell, inner, RING_WIDTH)
    left, bottom, right, ceiling = ring.outer

    # VSSA: the trim row's sources down onto the ring
    for strip in _strips(trim, "VSSA"):
        rect(cell, "Metal1", strip[0], inner[1], strip[2], strip[1])

    # routes out over the ring
    edge = snap(bottom + HALF)
    ports = {}
    _line(cell, "Metal3", trim_x, lower, trim_x, edge)
    ports["VBTRIM"] = ("Metal3", _point(trim_x, edge))
    _line(cell, "Metal3", ibias_x, ibias_level, ibias_x, edge)
    ports["IBIAS"] = ("Metal3", _point(ibias_x, edge))
    for net, x in (("VBINJ", snap(left + HALF)), ("VBINJC", snap(right - HALF))):
        _line(cell, "Metal2", x, trim_level, sides[net][0] if net == "VBINJ" else sides[net][1], trim_level)
        ports[net] = ("Metal2", _point(x, trim_level))
    _line(cell, "Metal2", 0.0, tie_level, 0.0, snap(ceiling - HALF))
    ports["VDDA"] = ("Metal2", _point(0.0, snap(ceiling - HALF)))
    ports["VSSA"] = ("Metal1", _point(0.0, snap((bottom + inner[1]) / 2)))

    for net, (metal, box) in ports.items():
        pin(cell, net, metal, box)
    return cell


def write(record, folder):
    """Write folder/bias.gds; returns its path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library("chaqir")
    library.add(draw(record))
    path = folder / "bias.gds"
    library.write_gds(path)
    return path
