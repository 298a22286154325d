from collections import Counter

import gdstk
import pytest

from chaqir import kit, netlist, record
from chaqir.layout import inj_or, mim, vias
from chaqir.layout.tech import LAYERS, RULES
from conftest import ROOT
from test_layout import flat_polygons, gates, merged

PORTS = ["VDDA", "VSSA", "CS1", "CS3", "INJ_A", "INJ_AB", "INJ_B", "INJ_BB", "VBINJ", "VBINJC", "VBTRIM",
         "TRIM[2]", "TRIM[1]", "TRIM[0]"]


def sides(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return tuple(sorted((round(x1 - x0, 3), round(y1 - y0, 3))))


def pins(cell):
    """{net: (pin layer name, (x0, y0, x1, y1))} of every labelled pin."""
    names = {value: key for key, value in LAYERS.items()}
    found = {}
    for label in cell.labels:
        metal = names[(label.layer, label.texttype)].removesuffix(".text")
        for polygon in flat_polygons(cell, f"{metal}.pin"):
            if polygon.contain(label.origin):
                (x0, y0), (x1, y1) = polygon.bounding_box()
                found[label.text] = (metal, (round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
    return found


@pytest.fixture(scope="module", params=["designs/ilro.toml", "tests/cases/record_alternate.toml"])
def drawn(request):
    sizing = record.load(ROOT / request.param)
    return sizing, inj_or.draw(sizing)


def test_gates_follow_the_record(drawn):
    sizing, cell = drawn
    sizes, trim = netlist.injection_sizes(sizing), sizing["trim"]
    unit = (sizes["replica_w"], sizing["injection"]["unit_l"])
    tail = (sizes["trim_w"], sizes["tail_l"])
    switch = (trim["switch_w"], trim["switch_l"])
    # four devices and a dummy at each end of the row; the binary and the fixed tail legs; four switches
    expected = Counter({unit: 4 * sizes["unit_ng"] + 2, switch: 4})
    expected[tail] += 1 + 2 + 4 + trim["fixed_quarters"]
    assert gates(cell) == expected


def test_capacitor_plates_have_the_record_side(drawn):
    sizing, cell = drawn
    side = netlist.injection_sizes(sizing)["cap_side"]
    assert [sides(polygon) for polygon in merged(cell, "MIM")] == [(side, side)] * 4
    assert len(merged(cell, "Metal5")) >= 4


def test_coupling_resistors_follow_the_record_and_are_alike(drawn):
    sizing, cell = drawn
    bodies = gdstk.boolean(merged(cell, "GatPoly"), merged(cell, "SalBlock"), "and")
    injection = sizing["injection"]
    length = kit.rppd_length(injection["couple_ohm"], injection["couple_res_w"])
    assert sorted(sides(body) for body in bodies) == [tuple(sorted((injection["couple_res_w"], length)))] * 4
    # alike: the same x extent, one above the other
    spans = {tuple(round(value, 3) for value in (body.bounding_box()[0][0], body.bounding_box()[1][0])) for body in bodies}
    assert len(spans) == 1


def test_every_port_is_labelled_on_metal(drawn):
    sizing, cell = drawn
    found = pins(cell)
    assert set(found) == set(PORTS)
    subckt = next(line for line in netlist.inj_or(sizing).splitlines() if line.startswith(".subckt"))
    assert set(subckt.split()[2:]) == set(PORTS)
    assert all(metal.startswith(("Metal", "TopMetal")) for metal, _ in found.values())


def test_every_port_reaches_the_edge(drawn):
    _, cell = drawn
    (x0, y0), (x1, y1) = cell.bounding_box()
    found = pins(cell)
    for net, (_, box) in found.items():
        if net != "VSSA":
            assert box[0] == round(x0, 3) or box[2] == round(x1, 3) or box[1] == round(y0, 3) or box[3] == round(y1, 3), net
    # VSSA is the ring, labelled across its whole width, inside the ring's implant
    metal, box = found["VSSA"]
    assert metal == "Metal1" and round(box[1] - y0, 3) == RULES["pSD.c1"] and round(box[3] - box[1], 3) == 1.0


def test_cs_pins_mirror_each_other_about_the_axis(drawn):
    _, cell = drawn
    found = pins(cell)
    (x0, _), (x1, _) = cell.bounding_box()
    axis = (x0 + x1) / 2
    (left_metal, left), (right_metal, right) = found["CS1"], found["CS3"]
    assert left_metal == right_metal
    assert left[0] == round(x0, 3) and right[2] == round(x1, 3)
    assert round(2 * axis - left[2], 3) == right[0] and round(2 * axis - left[0], 3) == right[2]
    assert (left[1], left[3]) == (right[1], right[3])


@pytest.mark.parametrize("fingers", [2, 4, 6, 8, 10])
def test_true_and_complement_pairs_share_a_mean_position(fingers):
    sequence = inj_or.order(fingers)
    assert Counter(sequence) == Counter({device: fingers for device in ("MA", "MB", "MAB", "MBB")})

    def mean(devices):
        places = [index for index, name in enumerate(sequence) if name in devices]
        return sum(places) / len(places)

    assert mean({"MA", "MB"}) == mean({"MAB", "MBB"}) == (len(sequence) - 1) / 2
    # neighbouring fingers share a drain, so they belong to one device
    assert all(sequence[index] == sequence[index + 1] for index in range(0, len(sequence), 2))


def test_unit_order_at_six_fingers():
    units = inj_or.order(6)[::2]
    assert units == ["MA", "MAB", "MB", "MBB", "MA", "MAB", "MBB", "MB", "MBB", "MB", "MAB", "MA"]


@pytest.mark.parametrize("fingers", [0, 3])
def test_unit_order_refuses_odd_counts(fingers):
    with pytest.raises(ValueError, match="even finger count"):
        inj_or.order(fingers)


@pytest.mark.parametrize("side", [mim.LEAST_SIDE, 6.9])
def test_capacitor_at_least_and_record_sides(side):
    cell = gdstk.Cell("cmim")
    capacitor = mim.cmim(cell, 0.0, 0.0, side)
    width = capacitor.mim[2] - capacitor.mim[0]
    assert round(width, 3) == side and round(capacitor.mim[3] - capacitor.mim[1], 3) == side
    assert width * width >= RULES["MIM.f"]
    assert capacitor.cuts
    for cut in capacitor.cuts:
        assert round(cut[2] - cut[0], 3) == RULES["TV1.a"]
        assert min(cut[0] - capacitor.mim[0], cut[1] - capacitor.mim[1],
                   capacitor.mim[2] - cut[2], capacitor.mim[3] - cut[3]) >= RULES["MIM.d"] - 1e-9
        assert min(cut[0] - capacitor.top[0], capacitor.top[2] - cut[2]) >= RULES["TV1.d"] - 1e-9
    assert round(capacitor.mim[0] - capacitor.bottom[0], 3) == RULES["MIM.c"]
    assert capacitor.top[2] - capacitor.top[0] >= RULES["TM1.a"] - 1e-9


def test_least_capacitor_side_meets_the_area_rule():
    # MIM.a alone would give a square of 1.2996 um2, under MIM.f
    assert mim.LEAST_SIDE == 1.145


@pytest.mark.parametrize("side, rule", [(1.14, "MIM.f"), (75.005, "MIM.g")])
def test_capacitor_outside_the_rules_is_refused(side, rule):
    with pytest.raises(ValueError, match=rule):
        mim.cmim(gdstk.Cell("refused"), 0.0, 0.0, side)


def test_stack_to_top_metal_at_its_least_box():
    least = vias.least("TopMetal1")
    assert least == RULES["TV1.a"] + 2 * RULES["TV1.d"]
    cell = gdstk.Cell("stack")
    drawn = vias.stack(cell, (0.0, 0.0, least, least), "TopMetal1")
    assert list(drawn.metals) == ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
    assert all(drawn.vias[layer] for layer in ("Via1", "Via2", "Via3", "Via4", "TopVia1"))
    top = drawn.metals["TopMetal1"]
    assert round(top[2] - top[0], 3) == RULES["TM1.a"]


def test_stack_too_small_for_top_via_is_refused():
    least = vias.least("TopMetal1", "Metal3")
    vias.stack(gdstk.Cell("fits"), (0.0, 0.0, least, least), "TopMetal1", "Metal3")
    with pytest.raises(ValueError, match="needs at least 1.26 um"):
        vias.stack(gdstk.Cell("too_small"), (0.0, 0.0, least - 0.005, least), "TopMetal1", "Metal3")


def test_stack_to_metal3_draws_what_it_did():
    drawn = vias.stack(gdstk.Cell("stack"), (0.0, 0.0, 0.5, 0.29), "Metal3")
    assert list(drawn.metals) == ["Metal1", "Metal2", "Metal3"]
    assert {layer: len(cuts) for layer, cuts in drawn.vias.items()} == {"Via1": 1, "Via2": 1}
    assert drawn.metals["Metal2"] == (0.0, 0.0, 0.5, 0.29)


@pytest.mark.parametrize("top, bottom", [("Metal1", "Metal1"), ("Metal2", "Metal3"), ("TopMetal2", "Metal1")])
def test_stack_refuses_a_top_not_above_bottom(top, bottom):
    with pytest.raises(ValueError, match="top must be a metal above bottom"):
        vias.stack(gdstk.Cell("refused"), (0.0, 0.0, 2.0, 2.0), top, bottom)

