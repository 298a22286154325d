import math
import re

import numpy as np
import pytest

from chaqir import kit, model, netlist, record, tables


@pytest.fixture(scope="module")
def table():
    return tables.load("tt")


@pytest.fixture(scope="module")
def stage(record_path=None):
    from conftest import ROOT
    return record.load(ROOT / "designs" / "ilro.toml")["cml_pair"]


# a stage of the wide proof's kind, its own tail device held off beside an ideal tail
IDEAL_TAIL_STAGE = {"pair_w": 14.0, "pair_l": 0.16, "pair_fingers": 4, "load_ohm": 750.0, "load_w": 1.0, "tail_w": 1.0,
                    "tail_l": 0.5, "tail_fingers": 1, "band_l": 2.0, "band_w": []}


def first_cut(stage, code=7):
    return {"cml_pair": stage, "reference_a": 0.55e-3 / stage["tail_fingers"], "band_code": code, "load_f": 10e-15}


def test_stage_against_ngspice(ngspice, table, stage):
    """Tail current, common-source voltage and stage gain at tt against an operating point and AC of one stage."""
    sizing = first_cut(stage)
    operating = model.bias(stage, 0.0, table, reference_a=sizing["reference_a"])
    gain = model.ring(sizing, table)["gain"]
    text = netlist.cml_pair({"kit": "ihp-sg13g2", "cml_pair": stage})
    finger = stage["tail_w"] / stage["tail_fingers"]
    out = ngspice(f"""one stage
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
{text}
VDD VDDA 0 1.2
VREF VREFS 0 1.2
IREF VREFS VB {sizing['reference_a']:.6g}
XMREF VB VB 0 0 sg13_lv_nmos w={finger:g}u l={stage['tail_l']}u ng=1
VCM CM 0 {operating['output']:.4f}
EP INP CM IN 0 0.5
EN INN CM IN 0 -0.5
VIN IN 0 dc 0 ac 1
VB2 B2 0 1.2
VB1 B1 0 1.2
VB0 B0 0 1.2
X1 VDDA 0 INP INN OUTP OUTN CS VB B2 B1 B0 cml_pair
.control
op
print -i(VDD) v(CS)
ac lin 1 1e6 1e6
print mag(v(OUTP,OUTN))
.endc
.end
""")
    tail = float(re.search(r"^-i\(vdd\) = (\S+)", out, re.M)[1])
    source = float(re.search(r"^v\(cs\) = (\S+)", out, re.M)[1])
    measured = float(re.search(r"^mag\(v\(outp,outn\)\) = (\S+)", out, re.M)[1])
    assert operating["tail"] == pytest.approx(tail, rel=0.03)
    assert operating["source"] == pytest.approx(source, abs=0.02)
    assert gain == pytest.approx(measured, rel=0.05)


def phase_sum_frequency(constants):
    """The frequency at which RC stages of the given time constants add to 180 degrees of phase (Hz)."""
    phase = lambda omega: sum(math.atan(omega * constant) for constant in constants)
    low, high = 1e6, 1e14
    if phase(high) <= math.pi:
        raise model.ModelError("the stages cannot reach 180 degrees of phase")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if phase(middle) < math.pi:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high) / (2 * math.pi)


def test_four_equal_stages_without_gate_drain_by_hand():
    # four RC stages of 45 degrees each: omega = 1 / RC, and the limit cycle needs gm R = sqrt(2)
    resistance, capacitance, gm = 1000.0, 50e-15, 3e-3
    found, scale = model.oscillation(1 / resistance, [capacitance] * 4, 0.0, gm)
    assert found == pytest.approx(1 / (2 * math.pi * resistance * capacitance), rel=1e-6)
    assert scale * gm * resistance == pytest.approx(math.sqrt(2), rel=1e-6)


@pytest.mark.parametrize("loads", [[60e-15, 50e-15, 60e-15, 50e-15], [50e-15, 60e-15, 50e-15, 60e-15]])
def test_unequal_stages_match_the_phase_sum(loads):
    resistance = 900.0
    found, _ = model.oscillation(1 / resistance, loads, 0.0, 3e-3)
    assert found == pytest.approx(phase_sum_frequency([resistance * load for load in loads]), rel=1e-6)


def test_gate_drain_capacitance_slows_the_ring():
    plain, _ = model.oscillation(1e-3, [50e-15] * 4, 0.0, 3e-3)
    coupled, _ = model.oscillation(1e-3, [50e-15] * 4, 5e-15, 3e-3)
    # coupled lies between counting the 5 fF once and counting it 3.7 times as a grounded capacitor
    assert 1e-3 / (2 * math.pi * (50e-15 + 3.7 * 5e-15)) < coupled < 1e-3 / (2 * math.pi * 55e-15) < plain


def test_fingered_capacitance_by_hand():
    point = {"Cgd": 0.607e-15, "Cgd2": 0.508e-15, "Cdb": 0.5e-15, "Cdb2": 0.3e-15}
    # 0.409 fF a finger and 0.198 fF at the ends: four fingers give 0.409 + 0.198 / 4
    assert model.fingered(point, "Cgd", 4) == pytest.approx(0.4585e-15, rel=1e-3)
    assert model.fingered(point, "Cgd", 1) == pytest.approx(0.607e-15)
    assert model.fingered(point, "Cdb", 4) == pytest.approx(0.3e-15)
    assert model.fingered(point, "Cdb", 3) == pytest.approx((0.5e-15 + 2 * 0.3e-15) / 3)


def test_pulse_second_by_hand():
    assert model.pulse_second(236e-6, 0.5) == pytest.approx(2 / math.pi * 236e-6)
    assert model.pulse_second(236e-6, 0.2) == pytest.approx(2 / math.pi * 236e-6 * math.sin(0.2 * math.pi))


def tanh_transfer(steepness=1.0):
    drive = np.linspace(-8, 8, 4001) / steepness
    return drive, np.tanh(steepness * drive)


def hard_switch_speed():
    """omega tau of four switches into RC loads: each output starts at -x R I_T, crosses zero after
    tau ln(1 + x), and after four such delays must have reached +x R I_T, so x = 1 - (1 + x)^-3."""
    settled = 0.8
    for _ in range(200):
        settled = 1 - (1 + settled) ** -3
    return 2 * math.pi / (8 * math.log(1 + settled))


def test_limit_cycle_linear_end_by_hand():
    # just over the threshold the ring is linear: 45 deg a stage, omega tau = 1, and a small amplitude
    cycle = model.limit_cycle(tanh_transfer(), model.THRESHOLD * 1.0001)
    assert cycle["speed"] == pytest.approx(1.0, abs=1e-4)
    assert cycle["amplitude"] < 0.05


def test_limit_cycle_hard_switch_end_by_hand():
    assert hard_switch_speed() == pytest.approx(1.2888, abs=1e-3)
    cycle = model.limit_cycle(tanh_transfer(200.0), 400.0, samples=256)
    assert cycle["speed"] == pytest.approx(hard_switch_speed(), rel=0.01)


@pytest.mark.parametrize("gain", [model.THRESHOLD, 1.2, 0.0])
def test_limit_cycle_at_or_below_the_threshold_is_none(gain):
    assert model.limit_cycle(tanh_transfer(), gain) is None


def test_phase_response_against_a_gain_step():
    # raising every stage's output current by a share d is the gain times (1 + d), whose new limit cycle
    # must move omega tau by what the phase response gives
    cycle = model.limit_cycle(tanh_transfer(), 2.0)
    step = 1e-4
    moved = (model.limit_cycle(tanh_transfer(), 2.0 * (1 + step))["speed"] - cycle["speed"]) / step
    predicted = model.STAGES * np.mean(cycle["response"] * cycle["share"])
    assert predicted == pytest.approx(moved, rel=0.01)
    assert predicted > 0.1


def test_injection_coupling_linear_end_is_adler():
    # near the threshold, with the output current following the tail (exponent 1), Adler's equation
    # for two injected stages of a ring of Q = 1 gives a whole window of m for m on each: 0.5 per unit
    cycle = model.limit_cycle(tanh_transfer(), model.THRESHOLD * 1.01)
    assert model.injection_coupling(cycle, 1.0) == pytest.approx(0.5, rel=0.01)
    # a small-signal pair in strong inversion pulls by half as much
    assert model.injection_coupling(cycle, 0.5) == pytest.approx(0.25, rel=0.02)


def test_gm_exponent_lies_between_strong_and_weak_inversion(table, stage):
    operating = model.bias(stage, 0.55e-3, table)
    exponent = model.gm_exponent(operating, table)
    assert 0.5 <= exponent <= 1.0
    # a deeper bias in strong inversion moves towards one half
    strong = model.bias(dict(stage, pair_w=3.0), 0.55e-3, table)
    assert model.gm_exponent(strong, table) < exponent


def test_ring_q_by_hand():
    # four equal RC stages at omega RC = 1: each stage's phase slope is RC / 2, so Q = 1
    constant = 1e3 * 50e-15
    result = {"frequency": 1 / (2 * math.pi * constant), "phase_slope": 4 * constant / 2}
    assert model.quality(result) == pytest.approx(1.0)


@pytest.mark.parametrize("second_i, second_q, sign", [(100e-6, 110e-6, 1), (110e-6, 100e-6, -1)])
def test_quadrature_error_both_ways(second_i, second_q, sign):
    # 10 uA of 210 uA apart, with 0.2 rad to supply: (10 / 210) x 0.2 / 2 rad
    error = model.quadrature_error(second_i, second_q, 0.2)
    assert error == pytest.approx(sign * math.degrees(10 / 210 * 0.1), rel=1e-9)


def test_quadrature_error_refuses_no_injection():
    with pytest.raises(model.ModelError):
        model.quadrature_error(0.0, 0.0, 0.1)


def test_sides_balance_at_half_duty_with_half_a_swing_between_biases(table):
    # at 50% duty a true gate swings 0.75 above and 0.25 below its bias and a complement gate the reverse
    true, complement = model.injection_seconds(table, 0.5, 3.0, 0.45, 0.45 + 0.25, 0.5, 0.5, 0.4)
    assert true == pytest.approx(complement, rel=1e-9)
    # with one bias for both, the complement side steps lower in the exponential region
    true, complement = model.injection_seconds(table, 0.5, 3.0, 0.45, 0.45, 0.5, 0.5, 0.4)
    assert complement < true


@pytest.mark.parametrize("duty", [0.0, 1.0])
def test_injection_refuses_duty_at_the_ends(table, duty):
    with pytest.raises(model.ModelError):
        model.injection_seconds(table, 0.5, 3.0, 0.45, 0.7, 0.5, duty, 0.4)


def test_mismatch_sigma_by_hand(table, stage):
    operating = model.bias(stage, 0.55e-3, table)
    length = kit.rppd_length(stage["load_ohm"], stage["load_w"])
    resistor = 0.5 * 1.5 / 100 / math.sqrt(stage["load_w"] * length) / math.sqrt(2)
    offset = 0.0039 / math.sqrt(stage["pair_w"] * stage["pair_l"]) * math.sqrt(2) / (operating["resistance"] * 0.55e-3)
    expected = math.degrees(2 * math.sqrt(resistor ** 2 + offset ** 2) / 2)
    assert model.mismatch_sigma(stage, 0.55e-3, operating) == pytest.approx(expected, rel=1e-9)
    assert kit.rppd_mismatch() == 1.5 and kit.nmos_mismatch()[0] == 0.0039


def test_headroom_by_hand(table):
    point = table.at(0.5, table.vgs_for(0.5, 80e-6, 0.4, 0.0), 0.4, 0.0)
    assert model.headroom(0.4, table, 0.5, 80e-6) == pytest.approx(0.4 - 2 / point["gm_ID"], abs=1e-6)


def test_loads_that_drop_the_supply_are_refused(table, stage):
    heavy = dict(stage, load_ohm=3000.0)
    with pytest.raises(model.ModelError, match="no room"):
        model.bias(heavy, 0.7e-3, table)


def test_band_capacitance_grows_with_the_code(table, stage):
    values = [model.band_capacitance(stage, table, 0.9, code) for code in range(8)]
    assert values[0] > values[1] > values[2] > values[4] > values[7]
    # widths 0.6, 1.0 and 1.8 um: code 3 turns off bits 0 and 1, code 4 only bit 2
    assert values[3] > values[4]


# fixed-point solves that never settle

class Alternating:
    """A table whose VGS answer alternates from one call to the next, whatever it is asked."""

    def __init__(self, value=None):
        self.calls = 0
        self.value = value

    def vgs_for(self, L, id_per_um, VDS, VSB):
        self.calls += 1
        return self.value if self.value is not None else 0.45 + 0.1 * (self.calls % 2)

    def at(self, L, VGS, VDS, VSB):
        return {"ID": 1e-4, "gm_ID": 10.0, "gds": 1e-6}


class MirrorSwinging:
    """A settled gate, but a mirror output current that alternates between one and two times the reference."""

    def __init__(self):
        self.calls = 0

    def vgs_for(self, L, id_per_um, VDS, VSB):
        return 0.5

    def at(self, L, VGS, VDS, VSB):
        if VDS == VGS:
            return {"ID": 1e-4}
        self.calls += 1
        return {"ID": 1e-4 * (1 + self.calls % 2)}


def test_damped_passes_settle_what_plain_steps_cannot():
    # x = 1 - 3 x swings away from its root at 0.25 under plain steps
    value, state = model.settle(lambda x: (1 - 3 * x, "state"), 0.0, "x")
    assert value == pytest.approx(0.25, abs=1e-5) and state == "state"
    with pytest.raises(model.ModelError, match="x did not settle in 180 steps"):
        model.settle(lambda x: (1 - 30 * x, None), 0.0, "x")


@pytest.mark.parametrize("table", [Alternating(), Alternating(float("nan"))], ids=["alternating", "nan"])
def test_tail_reference_that_never_settles_is_refused(stage, table):
    with pytest.raises(model.ModelError, match="tail reference's gate did not settle in 180 steps"):
        model.tail_current(stage, 50e-6, table, 0.3)


def test_common_source_that_never_settles_is_refused(stage):
    with pytest.raises(model.ModelError, match="common-source node did not settle"):
        model.bias(stage, 0.5e-3, Alternating())


def test_gate_that_never_settles_is_refused():
    from chaqir import ilro
    with pytest.raises(model.ModelError, match="did not settle"):
        ilro._gate_for(Alternating(), 0.5, 10e-6)
    assert ilro._gate_for(MirrorSwinging(), 0.5, 10e-6) == 0.5


def test_bias_level_that_never_settles_is_refused():
    from conftest import ROOT
    from chaqir import ilro
    sizing = record.load(ROOT / "designs" / "ilro.toml")
    with pytest.raises(model.ModelError, match="true bias level did not settle in 180 steps"):
        ilro.bias_levels(sizing, MirrorSwinging(), "res_typ")
    levels = ilro.bias_levels(sizing, tables.load("tt"), "res_typ")
    assert levels["true"] < levels["complement"] < levels["on"]


def test_small_signal_ring_against_an_ac_analysis(tmp_path, table):
    """The model's small-signal frequency and loop gain against ngspice's AC analysis of the broken ring,
    for one ring of the wide space whose pair is long enough that its transcapacitance matters."""
    from chaqir import prove
    stage = {"pair_w": 16.25, "pair_l": 0.47, "pair_fingers": 5, "load_ohm": 614.0, "load_w": 1.2, "tail_w": 1.0,
             "tail_l": 0.5, "tail_fingers": 1, "band_l": 2.0, "band_w": []}
    sizing = {"cml_pair": stage, "tail_a": 0.9e-3, "band_code": 0, "load_f": 0.0, "wiring_f": 40e-15}
    result = model.ring(sizing, table)
    frequency, loop = prove.open_loop(sizing, tmp_path)
    print(f"model {result['linear_frequency'] / 1e9:.3f} GHz at a loop gain of {result['loop_gain']:.3f},"
          f" ngspice {frequency / 1e9:.3f} GHz at {loop:.3f}")
    assert result["linear_frequency"] == pytest.approx(frequency, rel=0.02)
    assert result["loop_gain"] == pytest.approx(loop, rel=0.1)
    # without the transcapacitance the model reads this ring 16% fast
    plain = model.small_signal(1 / result["resistance"], result["capacitances"], result["gate_drain"],
                               result["bias"]["gm"], result["gate_drain"], result["linear_frequency"])[0]
    assert plain > 1.08 * frequency


@pytest.mark.parametrize("change, kind, words", [
    ({"pair_l": 0.1}, tables.TableError, "outside the grid"),
    ({"pair_l": 3.0}, tables.TableError, "outside the grid"),
    ({"pair_w": "wide"}, model.ModelError, "pair_w = 'wide' is not a positive number"),
    ({"load_ohm": float("nan")}, model.ModelError, "load_ohm = nan is not a positive number"),
    ({"pair_w": -4.0}, model.ModelError, "pair_w = -4.0 is not a positive number"),
])
def test_ring_refuses_a_garbled_or_out_of_table_sizing(table, change, kind, words):
    sizing = {"cml_pair": dict(IDEAL_TAIL_STAGE, **change), "tail_a": 0.5e-3, "band_code": 0, "load_f": 0.0, "wiring_f": 20e-15}
    with pytest.raises(kind, match=words):
        model.ring(sizing, table)


def test_ring_starts_where_its_loop_gain_passes_one(table):
    # the start-up call and the limit cycle come from the same small-signal loop
    for tail, starts in ((0.2e-3, False), (0.8e-3, True)):
        result = model.ring({"cml_pair": IDEAL_TAIL_STAGE, "tail_a": tail, "band_code": 0, "load_f": 0.0, "wiring_f": 20e-15}, table)
        assert result["starts"] == starts == (result["loop_gain"] > 1)
        assert (result["cycle"] is not None) == starts
        assert result["speedup"] >= 1.0
