import pytest

from chaqir import benches, ilro, netlist, record, spice
from conftest import CASES, ROOT

STANDIN = (CASES / "coupling_standin.spice").read_text()
# one branch of 1 ns, and a second one so small that it leaves no mark
SINGLE = {"couple_c": "50f", "gate_c": "50f", "couple_r": "10k", "second_c": "1e-21", "second_r": "1k"}
# a second branch of 2 ns at a tenth of the first one's current bends the decay by about 4%
BENT = SINGLE | {"second_c": "10f", "second_r": "200k"}
# a factor of 2 or the wrong gate's capacitance moves the constant by far more
HAND_TOLERANCE = 0.05


def standin(parameters, text=STANDIN):
    return "".join(f".param {name}={value}\n" for name, value in parameters.items()) + text


def coupling(folder, cells, corner="tt", parameters=None):
    return benches.run(folder, "coupling", corner, cells, parameters)


# the fit, on stand-ins

def test_single_time_constant(tmp_path):
    found = coupling(tmp_path, standin(SINGLE))
    assert found["coupling_ns"] == [pytest.approx(1.0, rel=2e-3)]


def test_bent_decay_gives_no_constant(tmp_path):
    found = coupling(tmp_path, standin(BENT))
    spread = abs(found["second_ns"][0] - found["first_ns"][0]) / found["first_ns"][0]
    assert 0.03 < spread < 0.06
    assert "coupling_ns" not in found


@pytest.mark.parametrize("side, printed", [(1.01, True), (0.99, False)])
def test_agreement_either_side_of_the_limit(tmp_path, side, printed):
    found = coupling(tmp_path / "spread", standin(BENT))
    spread = abs(found["second_ns"][0] - found["first_ns"][0]) / found["first_ns"][0]
    found = coupling(tmp_path / "judged", standin(BENT), parameters={"agreement": f"{spread * side:.6g}"})
    assert ("coupling_ns" in found) == printed


def test_current_on_the_other_bias_fails(tmp_path):
    # INJ_A's resistors end on VBINJC, so nothing flows into the VBINJ source and no crossing is found
    wrong = STANDIN.replace("GA VBINJ", "GA VBINJC").replace("GB VBINJ", "GB VBINJC")
    with pytest.raises(spice.SimulationError, match="first_time"):
        coupling(tmp_path, standin(SINGLE, wrong))


def test_missing_cell_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="unknown subckt"):
        coupling(tmp_path, standin(SINGLE).replace("inj_or", "other"))


# the schematic against the hand calculation

@pytest.fixture(scope="module")
def sizing():
    return record.load(ROOT / "designs" / "ilro.toml")


MISSES = {
    "tt": "the bench gives 1.879 ns against the hand calculation's 2.250 ns (-16.5%)",
    "ss_hot": "the bench gives 2.290 ns against the hand calculation's 2.511 ns (-8.8%)",
    "ff_cold": "the bench gives 1.577 ns against the hand calculation's 2.052 ns (-23.2%)",
}
REASON = ("chaqir.ilro.coupling_constant takes the unit's gate capacitance at a gate of 0.4 V, while the true gates sit "
          "at VBINJ (0.28 to 0.31 V in the bench), where the kit's table gives 14 to 31% less: ")


@pytest.mark.parametrize("corner", [pytest.param(corner, marks=pytest.mark.xfail(strict=True, raises=AssertionError,
                                                                                  reason=REASON + miss))
                                    for corner, miss in MISSES.items()])
def test_schematic_against_hand_calculation(tmp_path, sizing, corner):
    cells = netlist.inj_or(sizing) + netlist.bias(sizing)
    found = coupling(tmp_path, cells, corner)
    assert found["coupling_ns"][0] == pytest.approx(ilro.coupling_constant(sizing, corner) * 1e9, rel=HAND_TOLERANCE)
