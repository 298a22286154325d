from collections import Counter

import gdstk
import pytest

from chaqir import kit, record
from chaqir.layout import cml_pair
from chaqir.layout.tech import LAYERS
from conftest import ROOT


def flat_polygons(cell, layer):
    number, datatype = LAYERS[layer]
    copy = cell.copy(cell.name + "_flat").flatten()
    return [polygon for polygon in copy.polygons if (polygon.layer, polygon.datatype) == (number, datatype)]


def merged(cell, layer):
    return gdstk.boolean(flat_polygons(cell, layer), [], "or")


def inside(polygons, x, y):
    return any(polygon.contain((x, y)) for polygon in polygons)


def gates(cell):
    """(w, l) of every gate, with l taken along the axis on which Activ continues past the gate."""
    activ = merged(cell, "Activ")
    found = []
    for gate in gdstk.boolean(activ, merged(cell, "GatPoly"), "and"):
        (x0, y0), (x1, y1) = gate.bounding_box()
        across_x = inside(activ, x0 - 0.01, (y0 + y1) / 2) or inside(activ, x1 + 0.01, (y0 + y1) / 2)
        width, length = (y1 - y0, x1 - x0) if across_x else (x1 - x0, y1 - y0)
        found.append((round(width, 3), round(length, 3)))
    return Counter(found)


@pytest.fixture(scope="module", params=["designs/ilro.toml", "tests/cases/record_alternate.toml"])
def drawn(request):
    sizing = record.load(ROOT / request.param)
    return sizing["cml_pair"], cml_pair.draw(sizing)


def test_gate_fingers_follow_the_record(drawn):
    stage, cell = drawn
    finger = stage["pair_w"] / stage["pair_fingers"]
    expected = Counter({(finger, stage["pair_l"]): 2 * stage["pair_fingers"] + 2,
                        (stage["tail_w"] / stage["tail_fingers"], stage["tail_l"]): stage["tail_fingers"]})
    for width in stage["band_w"]:
        expected[(width, stage["band_l"])] += 2
    assert gates(cell) == expected


def test_load_bodies_follow_the_record(drawn):
    stage, cell = drawn
    bodies = gdstk.boolean(merged(cell, "GatPoly"), merged(cell, "SalBlock"), "and")
    sizes = sorted(tuple(sorted(round(high - low, 3) for low, high in zip(*body.bounding_box()))) for body in bodies)
    length = kit.rppd_length(stage["load_ohm"], stage["load_w"])
    assert sizes == [tuple(sorted((stage["load_w"], length)))] * 2


def test_every_port_is_labelled(drawn):
    _, cell = drawn
    texts = {label.text for label in cell.labels}
    assert texts >= {"VDDA", "VSSA", "INP", "INN", "OUTP", "OUTN", "CS", "VBTAIL", "BAND[2]", "BAND[1]", "BAND[0]"}


def test_pair_order_is_common_centroid_at_four_fingers():
    sequence = cml_pair.order(4)
    assert "".join(sequence) == "AABBBBAA"
    for unit in "AB":
        places = [index for index, name in enumerate(sequence) if name == unit]
        assert sum(places) / len(places) == (len(sequence) - 1) / 2


@pytest.mark.parametrize("fingers", [0, 3])
def test_pair_order_refuses_odd_counts(fingers):
    with pytest.raises(ValueError, match="even finger count"):
        cml_pair.order(fingers)


def test_rppd_width_just_under_the_rule():
    from chaqir.layout.rppd import rppd
    rppd(gdstk.Cell("wide_enough"), 0, 0, 0.5, 2.0)
    with pytest.raises(ValueError, match="Rppd.a"):
        rppd(gdstk.Cell("too_narrow"), 0, 0, 0.495, 2.0)
    with pytest.raises(ValueError, match="Rppd.e"):
        rppd(gdstk.Cell("too_short"), 0, 0, 1.0, 0.495)


def test_band_capacitor_refuses_short_gates():
    from chaqir.layout import mos
    mos.capacitor(gdstk.Cell("long_enough"), 0, 0, 1.0, 2.0, "BAND[0]", "OUTP")
    with pytest.raises(ValueError):
        mos.capacitor(gdstk.Cell("too_short"), 0, 0, 1.0, 1.995, "BAND[0]", "OUTP")
