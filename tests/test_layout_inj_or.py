import gdstk
import pytest

from chaqir.layout import mim, vias
from chaqir.layout.tech import RULES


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
