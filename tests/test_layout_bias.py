import re
from collections import Counter

import gdstk
import pytest

from chaqir import netlist, record
from chaqir.layout import bias, mos
from chaqir.layout.tech import GRID, LAYERS, RULES
from conftest import ROOT
from test_layout import flat_polygons, inside, merged

PORTS = {"VDDA", "VSSA", "IBIAS", "VBINJ", "VBINJC", "VBTRIM"}


def gates_by_kind(cell):
    """(w, l) of every gate, counted apart for gates inside and outside NWell."""
    activ = merged(cell, "Activ")
    well = merged(cell, "NWell")
    found = {"nmos": Counter(), "pmos": Counter()}
    for gate in gdstk.boolean(activ, merged(cell, "GatPoly"), "and"):
        (x0, y0), (x1, y1) = gate.bounding_box()
        across_x = inside(activ, x0 - 0.01, (y0 + y1) / 2) or inside(activ, x1 + 0.01, (y0 + y1) / 2)
        width, length = (y1 - y0, x1 - x0) if across_x else (x1 - x0, y1 - y0)
        kind = "pmos" if inside(well, (x0 + x1) / 2, (y0 + y1) / 2) else "nmos"
        found[kind][(round(width, 3), round(length, 3))] += 1
    return found


def schematic(sizing):
    """{instance: (model, {parameter: value})} of the bias netlist that the build renders."""
    devices = {}
    for line in netlist.bias(sizing).splitlines():
        if line.startswith("X"):
            words = line.split()
            values = dict(re.fullmatch(r"(\w+)=([0-9.]+)u?", word).groups() for word in words[5:] if "=" in word)
            model = words[5] if words[5] in ("sg13_lv_nmos", "sg13_lv_pmos") else words[4]
            devices[words[0]] = (model, {key: float(value) for key, value in values.items()})
    return devices


@pytest.fixture(scope="module", params=["designs/ilro.toml", "tests/cases/record_alternate.toml"])
def drawn(request):
    sizing = record.load(ROOT / request.param)
    return sizing, bias.draw(sizing)


def test_gate_fingers_follow_the_schematic(drawn):
    sizing, cell = drawn
    expected = {"nmos": Counter(), "pmos": Counter()}
    for model, values in schematic(sizing).values():
        if model.startswith("sg13_lv_"):
            finger = (round(values["w"] / values["ng"], 3), values["l"])
            expected[model[-4:]][finger] += int(values["ng"])
    # a dummy at each end of the trim, replica, IBIAS and PMOS rows
    sizes = netlist.injection_sizes(sizing)
    for finger in ((sizes["trim_w"], sizes["tail_l"]), (sizes["replica_w"], sizing["injection"]["unit_l"]),
                   (sizes["finger_w"], sizes["tail_l"])):
        expected["nmos"][finger] += 2
    expected["pmos"][(sizing["bias"]["pmos_w"], sizing["bias"]["pmos_l"])] += 2
    assert gates_by_kind(cell) == expected


def test_shift_bodies_follow_the_record(drawn):
    sizing, cell = drawn
    bodies = gdstk.boolean(merged(cell, "GatPoly"), merged(cell, "SalBlock"), "and")
    sizes = {}
    for body in bodies:
        (x0, y0), (x1, y1) = body.bounding_box()
        sizes["XRSXT" if x1 < 0 else "XRSXC"] = (round(x1 - x0, 3), round(y1 - y0, 3))
    devices = schematic(sizing)
    width = sizing["bias"]["shift_res_w"]
    lengths = netlist.injection_sizes(sizing)["shift_l"]
    assert len(bodies) == 2
    assert sizes == {"XRSXT": (width, lengths["true"]), "XRSXC": (width, lengths["complement"])}
    for name, (_, values) in devices.items():
        if name.startswith("XRS"):
            assert sizes[name] == (values["w"], values["l"])


def test_branches_are_mirror_images(drawn):
    _, cell = drawn
    gates = gdstk.boolean(merged(cell, "Activ"), merged(cell, "GatPoly"), "and")
    for polygons in (merged(cell, "Activ"), gates):
        mirrored = [polygon.copy().mirror((0, 0), (0, 1)) for polygon in polygons]
        assert not gdstk.boolean(polygons, mirrored, "xor", precision=1e-4)
    bodies = gdstk.boolean(merged(cell, "GatPoly"), merged(cell, "SalBlock"), "and")
    (left, right) = sorted(body.bounding_box() for body in bodies)
    assert left[0][1] == pytest.approx(right[0][1])
    assert left[0][0] == pytest.approx(-right[1][0])


def test_every_port_is_labelled_on_metal_at_the_edge(drawn):
    _, cell = drawn
    assert {label.text for label in cell.labels} == PORTS
    edge = gdstk.Cell("edge")
    edge.add(*merged(cell, "Metal1"))
    (left, bottom), (right, top) = edge.bounding_box()
    for label in cell.labels:
        metal = next(name for name, number in LAYERS.items() if number == (label.layer, 0))
        pins = [polygon for polygon in flat_polygons(cell, f"{metal}.pin") if polygon.contain(label.origin)]
        assert pins and inside(merged(cell, metal), *label.origin), label.text
        if label.text != "VSSA":
            (x0, y0), (x1, y1) = pins[0].bounding_box()
            assert min(x0 - left, y0 - bottom, right - x1, top - y1) < 1e-6, label.text


def pmos_sample(width, length, heads):
    cell = gdstk.Cell("pmos_sample")
    row = mos.pmos_row(cell, 0, 0, width, length, ["VBP", "VDDA", "XT", "VDDA"], ["VBP"] * 3, dummy="VDDA", heads=heads)
    return cell, row


def grown(polygons, margin):
    return gdstk.offset(polygons, margin, join="miter")


@pytest.mark.parametrize("heads", ["bottom", "top"])
@pytest.mark.parametrize("sizing", ["least", "record"])
def test_pmos_row_in_its_well(sizing, heads):
    if sizing == "least":
        width, length = round(mos.LEAST_WIDTH, 3), RULES["Gat.a"]
    else:
        stage = record.load(ROOT / "designs" / "ilro.toml")["bias"]
        width, length = stage["pmos_w"], stage["pmos_l"]
    cell, row = pmos_sample(width, length, heads)
    assert gates_by_kind(cell) == {"nmos": Counter(), "pmos": Counter({(width, length): 5})}

    activ = [gdstk.rectangle(row.activ[:2], row.activ[2:])]
    tie = [gdstk.rectangle(row.tie.active[:2], row.tie.active[2:])]
    well, implant = merged(cell, "NWell"), merged(cell, "pSD")
    gates = gdstk.boolean(activ, merged(cell, "GatPoly"), "and")
    assert not gdstk.boolean(grown(activ, RULES["NW.c"]), well, "not")
    assert not gdstk.boolean(grown(tie, RULES["NW.e"]), well, "not")
    assert not gdstk.boolean(grown(activ, RULES["pSD.c"]), implant, "not")
    assert not gdstk.boolean(grown(gates, RULES["pSD.i"]), implant, "not")
    assert not gdstk.boolean(grown(implant, RULES["pSD.d1"] - GRID / 2), tie, "and")
    tie_metal = row.tie.metal
    for strip in row.strips:
        assert max(tie_metal[1] - strip[3], strip[1] - tie_metal[3]) >= RULES["M1.b"] - 1e-9


def test_nmos_row_draws_no_well():
    cell = gdstk.Cell("nmos_sample")
    mos.row(cell, 0, 0, 1.0, 0.5, ["VSSA", "OUT", "VSSA"], ["IN", "IN"])
    assert not flat_polygons(cell, "NWell") and not flat_polygons(cell, "pSD")


@pytest.mark.parametrize("width, length, message", [
    (mos.LEAST_WIDTH - GRID, RULES["Gat.a"], "holds no contact"),
    (mos.LEAST_WIDTH, RULES["Gat.a"] - GRID, "under Gat.a"),
    (RULES["LU.a"], 1.0, "LU.a"),
])
def test_pmos_row_refuses_sizes_past_the_rules(width, length, message):
    with pytest.raises(ValueError, match=message):
        pmos_sample(width, length, "bottom")


def test_row_refuses_an_unknown_kind():
    with pytest.raises(ValueError, match="kind"):
        mos.row(gdstk.Cell("cmos"), 0, 0, 1.0, 0.5, ["A", "B"], ["G"], kind="cmos")


@pytest.mark.parametrize("count", [1, 3])
def test_shared_source_devices_need_even_fingers(count):
    with pytest.raises(ValueError, match="even finger count"):
        bias.fingers("VSSA", "OUT", count)


def test_chain_shares_end_strips_and_adds_shorted_dummies():
    diffusions, gates = bias.chain((["VBP", "VDDA"], "VBP"), (bias.fingers("VDDA", "XT", 2), "VBP"))
    assert diffusions == ["VBP", "VBP", "VDDA", "XT", "VDDA", "VDDA"]
    assert gates == ["VBP", "VBP", "VBP", "VBP", "VDDA"]
    with pytest.raises(ValueError, match="cannot follow"):
        bias.chain((["VBP", "VDDA"], "VBP"), (["XT", "VSSA"], "XT"))
