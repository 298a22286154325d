import math
import re
import sys

import pytest

from chaqir import benches, ilro, kit, netlist, record, spice
from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "studies"))
import schematic_check as bench  # noqa: E402

DUTY = 0.5
TRIM_CODES = (0, 4, 7)
TRIM_CODE_4_UNITS = 0.02
TRIM_SPAN_UNITS = 0.2
SATURATION_SPARE_V = 0.05
MARGIN_AGREEMENT_V = 2e-3
COUPLING_WINDOW_S = (2.0e-9, 2.5e-9)
SUPPLY_TOLERANCE = 0.10
SUPPLY_DUTY = 0.6
TAIL_CHECK = {"code": 4}
TAIL_MEASURE_A = 2e-6
MEAN_WINDOW_S = (6e-9, 26e-9)
TRAN_LINE = "  tran $&print_step $&stop"
# rppd sheet (ohm/sq) and cap_cmim factor by corner, as cornerRES.lib and cornerCAP.lib give them
SHEET = {"tt": 260.0, "ss_hot": 286.0, "ff_cold": 234.0}
MIM_FACTOR = {"tt": 1.0, "ss_hot": 1.1, "ff_cold": 0.9}
INJECTION = ("xma", "xmb", "xmab", "xmbb")


@pytest.fixture(scope="module")
def sizing():
    return record.load(ROOT / "designs" / "ilro.toml")


@pytest.fixture(scope="module")
def cells(sizing):
    return netlist.ilro(sizing)


@pytest.fixture(scope="module")
def given(sizing):
    return {"load_ref.spice": netlist.load_reference(sizing)}


# trim legs

def trim_units(currents):
    """Net trim current into CS1 less the fixed leg, in units of the code-1 leg, by code.

    currents is {code: {leg: A}} for legs xmt0, xmt1, xmt2 and xmtf; the unit is xmt0 at code 7.
    """
    unit = currents[7]["xmt0"]
    if not unit > 0:
        raise ValueError(f"the code-1 leg carries {unit} A at code 7")
    return {code: (sum(legs[f"xmt{bit}"] for bit in range(3)) - legs["xmtf"]) / unit for code, legs in currents.items()}


def trim_misses(units, fixed=4):
    """Codes whose net trim current is off its expected code less the fixed leg's quarters; code 4, the one
    that the benches run, is held tighter."""
    misses = []
    for code in TRIM_CODES:
        expected = code - fixed
        limit = TRIM_CODE_4_UNITS if code == 4 else TRIM_SPAN_UNITS
        if not abs(units[code] - expected) <= limit:
            misses.append(f"code {code}: {units[code]:+.3f} units, {expected:+d} within {limit}")
    return misses


def trim_run(ngspice, cells):
    """Leg currents at trim codes 0, 4 and 7 from one run, the codes set by alter."""
    legs = ("xmt0", "xmt1", "xmt2", "xmtf")
    show = "print " + " ".join(bench.device(f"xinj.{leg}") for leg in legs) + " v(x1.cs1) v(x1.cs3)"
    deck = (bench.header("trim legs at tt", "tt", cells) + bench.testbench(bench.static_inputs(), code=7, trim=0) +
            f".control\nop\n{show}\nalter @vtrim2[dc] = 1.2\nop\n{show}\n"
            f"alter @vtrim1[dc] = 1.2\nalter @vtrim0[dc] = 1.2\nop\n{show}\n.endc\n.end\n")
    output = ngspice(deck, "trim")
    found = {leg: bench.printed(output, bench.device(f"xinj.{leg}")) for leg in legs}
    sources = {node: bench.printed(output, f"v(x1.{node})") for node in ("cs1", "cs3")}
    if any(len(values) != 3 for values in list(found.values()) + list(sources.values())):
        raise bench.MeasureError(f"expected three operating points, got {found} {sources}")
    print("CS1 and CS3 (V):", {code: (sources["cs1"][index], sources["cs3"][index]) for index, code in enumerate(TRIM_CODES)})
    return {code: {leg: found[leg][index] for leg in legs} for index, code in enumerate(TRIM_CODES)}


def test_trim_span(ngspice, cells, sizing):
    currents = trim_run(ngspice, cells)
    units = trim_units(currents)
    print("trim legs (uA):", {code: {leg: round(value * 1e6, 3) for leg, value in legs.items()} for code, legs in currents.items()})
    print("trim units by code:", {code: round(value, 4) for code, value in units.items()})
    assert not [miss for miss in trim_misses(units, sizing["trim"]["fixed_quarters"]) if not miss.startswith("code 4")]


@pytest.mark.xfail(strict=True, reason="listed miss: code 4's four quarter fingers on CS1 less the fixed leg's three on CS3"
                                       " give +0.942 units against +1 within 0.02, because the legs are no longer alike"
                                       " (signoff/pending, miss:trim_code_4_net)")
def test_trim_code_4_against_the_fixed_leg(ngspice, cells, sizing):
    units = trim_units(trim_run(ngspice, cells))
    print("trim units by code:", {code: round(value, 4) for code, value in units.items()})
    assert not [miss for miss in trim_misses(units, sizing["trim"]["fixed_quarters"]) if miss.startswith("code 4")]


def test_trim_check_limits():
    assert trim_misses({0: -4.19, 4: 0.019, 7: 3.19}) == []
    assert len(trim_misses({0: -4.21, 4: -0.021, 7: 3.21})) == 3
    assert trim_misses({0: -3.19, 4: 1.019, 7: 4.19}, fixed=3) == []
    assert len(trim_misses({0: -3.21, 4: 0.979, 7: 4.21}, fixed=3)) == 3
    assert trim_misses({0: -4.0, 4: float("nan"), 7: 3.0}) == ["code 4: +nan units, +0 within 0.02"]
    with pytest.raises(KeyError):
        trim_misses({0: -4.0, 7: 3.0})


def test_trim_units_need_the_code_1_leg():
    legs = {"xmt0": 0.0, "xmt1": 0.0, "xmt2": 50e-6, "xmtf": 50e-6}
    with pytest.raises(ValueError, match="code-1 leg"):
        trim_units({0: legs, 4: legs, 7: legs})


# saturation of the injection units

def on_levels(duty=DUTY, swing=bench.SWING):
    """Offsets of each gate from its bias when its input is high and when it is low."""
    return {"true": (swing * (1 - duty / 2), -swing * duty / 2), "complement": (swing * duty / 2, -swing * (1 - duty / 2))}


# which gates are high in each input state; A and B never overlap
STATES = {"A high": {"GA", "GBB"}, "B high": {"GB", "GAB"}, "A and B low": {"GAB", "GBB"}}
GATES = {"GA": ("true", "xma"), "GB": ("true", "xmb"), "GAB": ("complement", "xmab"), "GBB": ("complement", "xmbb")}


def ideal_gates(cells, sources):
    """cells with each coupling capacitor and bias resistor replaced by a source, sources {gate: (node, volts)}."""
    lines = cells.splitlines()
    for gate in sources:
        for prefix in ("XC", "XR"):
            found = [line for line in lines if line.startswith(f"{prefix}{gate} ")]
            if len(found) != 1:
                raise ValueError(f"the netlist has {len(found)} lines for {prefix}{gate}")
            lines.remove(found[0])
    end = lines.index(".ends inj_or")
    lines[end:end] = [f"VS{gate} {gate} {node} {volts:.6f}" for gate, (node, volts) in sources.items()]
    return "\n".join(lines) + "\n"


def saturation_run(ngspice, cells, sizing, levels=None):
    """Margin VDS - VDSS of each injection unit in the states where it is on, at ss_hot.

    Gates sit at the schematic's own VBINJ and VBINJC plus the high or low offset, or, given the
    model's levels, at those levels plus the offsets. The offsets take the swing that reaches the
    gate past the unit's own gate capacitance, as the model takes it at ss_hot.
    """
    _, _, _, source, model_levels = ilro.stage_tails(sizing, "ss_hot", DUTY)
    offsets = on_levels(swing=ilro.gate_swing(sizing, ilro.table_for("ss_hot"), model_levels["true"], source))
    bias = {"true": "VBINJ", "complement": "VBINJC"}
    vectors = [bench.device(f"xinj.{unit}", value) for unit in INJECTION for value in ("vds", "vdss")]
    margins, nodes = {}, {}
    for index, (state, high) in enumerate(STATES.items()):
        sources = {}
        for gate, (side, _) in GATES.items():
            offset = offsets[side][0 if gate in high else 1]
            sources[gate] = ("VSSA", levels[side] + offset) if levels else (bias[side], offset)
        deck = (bench.header(f"injection units at ss_hot, {state}", "ss_hot", ideal_gates(cells, sources)) +
                bench.testbench(bench.static_inputs()) +
                ".control\nop\nprint " + " ".join(vectors) + "\nprint v(x1.cs1) v(x1.cs3) v(x1.vbinj) v(x1.vbinjc)\n.endc\n.end\n")
        output = ngspice(deck, f"saturation{index}{'model' if levels else ''}")
        nodes[state] = {node: bench.printed(output, f"v(x1.{node})")[0] for node in ("cs1", "cs3", "vbinj", "vbinjc")}
        for gate in high:
            unit = GATES[gate][1]
            margin = bench.printed(output, bench.device(f"xinj.{unit}", "vds"))[0] - bench.printed(output, bench.device(f"xinj.{unit}", "vdss"))[0]
            margins[unit] = min(margin, margins.get(unit, margin))
    return margins, nodes


def saturation_misses(margins, floor):
    return [f"{unit} {margin * 1e3:.1f} mV" for unit, margin in margins.items() if not margin >= floor]


def margin_agrees(model, simulated):
    """The model's lesser margin against the lesser simulated one at the model's levels (V)."""
    return abs(model - simulated) <= MARGIN_AGREEMENT_V


def test_injection_units_saturated(ngspice, cells, sizing):
    margins, nodes = saturation_run(ngspice, cells, sizing)
    print("margins at the schematic's bias (mV):", {unit: round(value * 1e3, 1) for unit, value in margins.items()})
    print("nodes (V):", nodes)
    assert len(margins) == 4
    assert not saturation_misses(margins, 0.0)


def test_injection_units_have_margin(ngspice, cells, sizing):
    margins, _ = saturation_run(ngspice, cells, sizing)
    assert not saturation_misses(margins, SATURATION_SPARE_V)


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "the model's lesser margin at ss_hot is 54.5 mV and the simulated one at the model's levels 29.2 mV (the complement"
    " units), 25.3 mV apart against 2 mV; on the record before the mend of the injection the model was the pessimistic one,"
    " 51.6 against 72.8 mV, and the cause of the change has not been traced"))
def test_saturation_margin_against_model(ngspice, cells, sizing):
    point = ilro.corner_point(sizing, "ss_hot")
    model = ilro.saturation_margin(sizing, point)
    at_model, _ = saturation_run(ngspice, cells, sizing, {"true": point["levels"]["true"], "complement": point["levels"]["complement"]})
    least = min(at_model.values())
    print("margins at the model's levels (mV):", {unit: round(value * 1e3, 1) for unit, value in at_model.items()})
    print(f"model: margin {model * 1e3:.1f} mV, VBINJ {point['levels']['true']:.3f} V, VBINJC {point['levels']['complement']:.3f} V,"
          f" CS {point['source']:.3f} V; lesser simulated margin {least * 1e3:.2f} mV, apart by {(model - least) * 1e3:+.2f} mV"
          f" against {MARGIN_AGREEMENT_V * 1e3:g} mV")
    assert len(at_model) == 4
    assert margin_agrees(model, least)


def test_saturation_check_limits():
    assert saturation_misses({"xma": 0.0501, "xmab": 0.06}, SATURATION_SPARE_V) == []
    assert saturation_misses({"xma": 0.0499, "xmab": 0.06}, SATURATION_SPARE_V) == ["xma 49.9 mV"]
    assert saturation_misses({"xmb": -0.0001}, 0.0) == ["xmb -0.1 mV"]
    assert saturation_misses({"xmb": float("nan")}, 0.0) == ["xmb nan mV"]


def test_margin_agreement_limits():
    simulated = 0.0654
    assert margin_agrees(simulated + 0.00199, simulated)
    assert not margin_agrees(simulated + 0.00201, simulated)
    assert margin_agrees(simulated - 0.00199, simulated)
    assert not margin_agrees(simulated - 0.00201, simulated)
    assert not margin_agrees(0.0639, float("nan"))
    assert not margin_agrees(float("nan"), simulated)
    with pytest.raises(TypeError):
        margin_agrees(0.0639, None)


def test_ideal_gates_refuse_a_netlist_without_coupling(cells):
    garbled = cells.replace("XCGAB ", "XCAB ")
    with pytest.raises(ValueError, match="0 lines for XCGAB"):
        ideal_gates(garbled, {"GAB": ("VBINJC", 0.125)})


def test_printed_value_missing_or_garbled():
    with pytest.raises(bench.MeasureError, match="printed no"):
        bench.printed("v(x1.cs1) = 3.1e-01\n", "v(x1.cs3)")
    with pytest.raises(bench.MeasureError, match="printed v"):
        bench.printed("v(x1.cs1) = nan-ish\n", "v(x1.cs1)")
    assert bench.printed("V(X1.CS1) = 3.1e-01\n", "v(x1.cs1)") == [0.31]


# tail balance limit

def test_tail_check_limits():
    assert not bench.tail_off(39.9e-6, 10e-6, 100e-6)
    assert bench.tail_off(40.1e-6, 10e-6, 100e-6)
    assert not bench.tail_off(-39.9e-6, 10e-6, 200e-6)
    assert bench.tail_off(-40.1e-6, 10e-6, 200e-6)
    assert bench.tail_off(float("nan"), 10e-6, 200e-6)
    with pytest.raises(TypeError):
        bench.tail_off(None, 10e-6, 200e-6)


# tail measure of the tran bench against the device currents

S1_DEVICES = ("xs1.xmt", "xinj.xma", "xinj.xmb", "xinj.xms0", "xinj.xms1", "xinj.xms2")
S3_DEVICES = ("xs3.xmt", "xinj.xmab", "xinj.xmbb", "xinj.xmsf")


def mean_name(path):
    return "mean_" + path.replace(".", "_")


def with_device_means(text, paths):
    """A tran.sp deck that also saves the channel current of each device in paths and measures its mean."""
    lines = text.split("\n")
    found = [index for index, line in enumerate(lines) if line == TRAN_LINE]
    if len(found) != 1:
        raise ValueError(f"the deck holds {len(found)} lines '{TRAN_LINE.strip()}', not one")
    low, high = MEAN_WINDOW_S
    # a save list replaces the default one, so all keeps the vectors that the deck reads itself
    save = "  save all " + " ".join(bench.device(path) for path in paths)
    means = [f"  meas tran {mean_name(path)} avg {bench.device(path)} from={low:g} to={high:g}" for path in paths]
    lines[found[0]:found[0] + 1] = [save, TRAN_LINE, *means]
    return "\n".join(lines)


def device_means(output, paths):
    """{path: mean channel current (A)} from the meas lines of with_device_means."""
    low, high = MEAN_WINDOW_S
    means = {}
    for path in paths:
        found = re.findall(rf"^{mean_name(path)}\s*=\s*(\S+)\s+from=\s*(\S+)\s+to=\s*(\S+)", output, re.I | re.M)
        if len(found) != 1:
            raise bench.MeasureError(f"ngspice printed {len(found)} means of {path}")
        try:
            value, start, stop = (float(text) for text in found[0])
        except ValueError:
            raise bench.MeasureError(f"ngspice printed the mean of {path} as {found[0]}") from None
        # ngspice measures a vector that was never saved as zero over a window ending at 0, so the window is read back
        if not (math.isfinite(value) and math.isclose(start, low, rel_tol=1e-6) and math.isclose(stop, high, rel_tol=1e-6)):
            raise bench.MeasureError(f"the mean of {path} is {value} from {start} to {stop} s")
        means[path] = value
    return means


def tail_measure_agrees(bench_a, devices_a):
    return abs(bench_a - devices_a) <= TAIL_MEASURE_A


def test_tail_difference_against_device_currents(tmp_path, sizing, cells, given):
    # injected at twice the model's free-running frequency of the code, so that the run locks
    finj = 2 * ilro.corner_point(sizing, "tt", code=TAIL_CHECK["code"], static=True)["frequency"]
    parameters = dict(TAIL_CHECK, finj=finj)
    text = benches.deck("tran", "tt", parameters, given).replace("\n.control", "\n.include cells.spice\n.control", 1)
    paths = S1_DEVICES + S3_DEVICES
    output = spice.run(tmp_path / "tail_devices", with_device_means(text, paths), {"cells.spice": cells}, benches.MAY_FAIL)
    found = benches.values(output)
    measured = benches.last(found, "tail_diff_ua") * 1e-6
    means = device_means(output, paths)
    first = sum(means[path] for path in S1_DEVICES)
    third = sum(means[path] for path in S3_DEVICES)
    state = "not locked" if benches.last(found, "unlocked") else "locked"
    print("device means (uA):", {path: round(value * 1e6, 3) for path, value in means.items()})
    print(f"tt, code {TAIL_CHECK['code']}, injection {finj / 1e9:.4f} GHz, {state} at {benches.last(found, 'out_ghz'):.4f} GHz:"
          f" bench tail_diff_ua"
          f" {measured * 1e6:+.2f} uA, devices S3 {third * 1e6:.2f} - S1 {first * 1e6:.2f} = {(third - first) * 1e6:+.2f} uA,"
          f" apart by {(measured - third + first) * 1e6:+.2f} uA against {TAIL_MEASURE_A * 1e6:g} uA")
    assert tail_measure_agrees(measured, third - first)


def test_tail_measure_limits():
    devices = -16.0e-6
    assert tail_measure_agrees(devices + 1.99e-6, devices)
    assert not tail_measure_agrees(devices + 2.01e-6, devices)
    assert tail_measure_agrees(devices - 1.99e-6, devices)
    assert not tail_measure_agrees(devices - 2.01e-6, devices)
    assert not tail_measure_agrees(float("nan"), devices)
    assert not tail_measure_agrees(devices, float("nan"))
    with pytest.raises(TypeError):
        tail_measure_agrees(None, devices)


# the tail balance budget's model term against the tran bench, at a duty end that the budget holds

BALANCE_POINT = {"finj": 4.5e9, "duty": 0.55}


def tail_model_agrees(simulated_a, model_a, finger_a):
    """Whether the model's S3 less S1 tail current lies within one step of the fixed leg, a quarter finger, of the bench's."""
    return abs(simulated_a - model_a) <= finger_a / 4


def tail_balance_case(tmp_path, sizing, cells, given, corner):
    found = benches.run(tmp_path / f"balance_{corner}", "tran", corner, cells, BALANCE_POINT, given)
    simulated = benches.last(found, "tail_diff_ua") * 1e-6
    finger = ilro.stage_tails(sizing, corner, BALANCE_POINT["duty"])[2]
    modelled = ilro.tail_difference(sizing, corner, BALANCE_POINT["duty"])
    print(f"{corner}, {BALANCE_POINT['finj'] / 1e9:g} GHz, {BALANCE_POINT['duty']:.0%}: bench {simulated * 1e6:+.2f} uA,"
          f" model {modelled * 1e6:+.2f} uA, a quarter finger {finger / 4 * 1e6:.2f} uA")
    return tail_model_agrees(simulated, modelled, finger)


def test_tail_balance_model_at_tt(tmp_path, sizing, cells, given):
    assert tail_balance_case(tmp_path, sizing, cells, given, "tt")


@pytest.mark.xfail(strict=True, reason="listed miss: the model's S3 less S1 tail current at ss_hot lies more than a"
                                       " quarter finger from the bench's (signoff/pending, miss:tail_balance_model_ss_hot)")
def test_tail_balance_model_at_ss_hot(tmp_path, sizing, cells, given):
    assert tail_balance_case(tmp_path, sizing, cells, given, "ss_hot")


def test_tail_model_limits():
    finger = 44e-6
    assert tail_model_agrees(-2e-6 + 10.99e-6, -2e-6, finger)
    assert not tail_model_agrees(-2e-6 + 11.01e-6, -2e-6, finger)
    assert tail_model_agrees(-2e-6, -2e-6 + 10.99e-6, finger)
    assert not tail_model_agrees(-2e-6, -2e-6 + 11.01e-6, finger)
    assert not tail_model_agrees(float("nan"), 0.0, finger)
    assert not tail_model_agrees(0.0, float("nan"), finger)
    with pytest.raises(TypeError):
        tail_model_agrees(None, 0.0, finger)


def test_device_means_go_in_once(given):
    text = benches.deck("tran", "tt", TAIL_CHECK, given)
    lines = with_device_means(text, ("xs1.xmt",)).split("\n")
    at = lines.index(TRAN_LINE)
    assert lines[at - 1] == "  save all @n.x1.xs1.xmt.nsg13_lv_nmos[ids]"
    assert lines[at + 1] == "  meas tran mean_xs1_xmt avg @n.x1.xs1.xmt.nsg13_lv_nmos[ids] from=6e-09 to=2.6e-08"
    with pytest.raises(ValueError, match="0 lines"):
        with_device_means(text.replace(TRAN_LINE, "  tran 10p 30n"), ("xs1.xmt",))
    with pytest.raises(ValueError, match="2 lines"):
        with_device_means(text.replace(TRAN_LINE, f"{TRAN_LINE}\n{TRAN_LINE}"), ("xs1.xmt",))


def test_device_means_missing_or_garbled():
    good = "mean_xs1_xmt        =  2.376884e-04 from=  6.000000e-09 to=  2.600000e-08\n"
    assert device_means(good, ("xs1.xmt",)) == {"xs1.xmt": pytest.approx(2.376884e-4)}
    with pytest.raises(bench.MeasureError, match="printed 0 means"):
        device_means(good, ("xs3.xmt",))
    with pytest.raises(bench.MeasureError, match="printed 2 means"):
        device_means(good + good, ("xs1.xmt",))
    with pytest.raises(bench.MeasureError, match="mean of xs1.xmt as"):
        device_means(good.replace("2.376884e-04", "2.37e-04x"), ("xs1.xmt",))
    # an unsaved vector
    with pytest.raises(bench.MeasureError, match="is 0.0 from 6e-09 to 0.0 s"):
        device_means("mean_xs1_xmt        =  0.000000e+00 from=  6.000000e-09 to=  0.000000e+00\n", ("xs1.xmt",))
    # the window of the bench before its settling was cut
    with pytest.raises(bench.MeasureError, match="from 1e-08 to 3e-08 s"):
        device_means("mean_xs1_xmt        =  2.376884e-04 from=  1.000000e-08 to=  3.000000e-08\n", ("xs1.xmt",))
    with pytest.raises(bench.MeasureError, match="is nan from"):
        device_means(good.replace("2.376884e-04", "nan"), ("xs1.xmt",))


# supply current, locked at ff_cold

def supply_agrees(model_a, simulated_a):
    return abs(model_a - simulated_a) <= SUPPLY_TOLERANCE * simulated_a


@pytest.mark.outside_ci
def test_locked_supply_ff_cold(tmp_path, cells, given, sizing):
    point = ilro.corner_point(sizing, "ff_cold", duty=SUPPLY_DUTY, code=7)
    found = benches.run(tmp_path / "supply_ff_cold", "tran", "ff_cold", cells,
                        {"code": 7, "finj": 2 * point["frequency"], "duty": SUPPLY_DUTY}, given)
    simulated = benches.last(found, "idd_ma") * 1e-3
    state = "not locked" if benches.last(found, "unlocked") else "locked"
    print(f"ff_cold, {SUPPLY_DUTY:.0%} duty, injection {2 * point['frequency'] / 1e9:.4f} GHz: {state} at"
          f" {benches.last(found, 'out_ghz'):.4f} GHz; supply {simulated * 1e3:.4f} mA, model {point['supply_a'] * 1e3:.4f} mA"
          f" ({(point['supply_a'] / simulated - 1) * 100:+.2f}%)")
    assert supply_agrees(point["supply_a"], simulated)


def test_supply_check_limits():
    simulated = 1.8e-3
    assert supply_agrees(simulated * 1.0999, simulated)
    assert not supply_agrees(simulated * 1.1001, simulated)
    assert supply_agrees(simulated * 0.9001, simulated)
    assert not supply_agrees(simulated * 0.8999, simulated)
    assert not supply_agrees(1.8e-3, float("nan"))
    assert not supply_agrees(float("nan"), simulated)
    with pytest.raises(TypeError):
        supply_agrees(1.8e-3, None)


# decks and report of the bench

def test_testbench_codes():
    bench_text = bench.testbench("", code=6, trim=4)
    assert "VBAND0 BAND0 0 0\n" in bench_text and "VBAND2 BAND2 0 1.2\n" in bench_text
    assert "VTRIM2 TRIM2 0 1.2\n" in bench_text and "VTRIM0 TRIM0 0 0\n" in bench_text
    with pytest.raises(KeyError):
        bench.header("title", "sf")


def test_failed_run_is_not_an_expected_miss(ngspice):
    # the expected misses take AssertionError only, so a broken run must raise something else
    deck = bench.header("broken", "tt", "") + "X1 a b nosuchcell\n.control\nop\n.endc\n.end\n"
    with pytest.raises(spice.SimulationError, match="ngspice failed"):
        ngspice(deck, "broken")


def test_table_written_as_csv(tmp_path):
    path = tmp_path / "tables" / "bands.csv"
    bench.write_table(path, ["code", "tt sim GHz"], [["0", "1.861"], ["7", "failed"]])
    assert path.read_text() == "code,tt sim GHz\n0,1.861\n7,failed\n"


# coupling time constant

def coupling_by_hand(sizing, corner):
    sizes = netlist.injection_sizes(sizing)
    width = sizing["injection"]["couple_res_w"]
    resistance = SHEET[corner] * sizes["couple_l"] / (width + 0.012) + 2 * 35 / width
    # the unit's gate, at its bias, adds to cap_cmim
    gate = ilro.gate_capacitance(sizing, ilro.table_for(corner))
    return resistance * (1.5e-15 * sizes["cap_side"] ** 2 * MIM_FACTOR[corner] + gate)


def coupling_misses(constants):
    low, high = COUPLING_WINDOW_S
    return [f"{corner} {value * 1e9:.3f} ns" for corner, value in constants.items() if not low <= value <= high]


@pytest.mark.parametrize("corner", bench.CORNERS)
def test_coupling_constant_by_hand(sizing, corner):
    assert kit.rppd_terms(ilro.CORNERS[corner][1]) == pytest.approx((SHEET[corner], 35.0, 0.012))
    assert ilro.coupling_constant(sizing, corner) == pytest.approx(coupling_by_hand(sizing, corner), rel=1e-3)


def test_coupling_constant_typical(sizing):
    assert coupling_misses({"tt": ilro.coupling_constant(sizing, "tt")}) == []


@pytest.mark.xfail(strict=True, raises=AssertionError, reason="ss_hot 2.511 ns, outside 2 to 2.5 ns (ff_cold 2.052 ns): cap_cmim and rppd corners spread the constant by 1.22x")
def test_coupling_constant_corners(sizing):
    assert coupling_misses({corner: ilro.coupling_constant(sizing, corner) for corner in ("ss_hot", "ff_cold")}) == []


def test_coupling_check_limits(sizing):
    assert coupling_misses({"a": 2.0e-9, "b": 2.5e-9}) == []
    assert coupling_misses({"a": 1.999e-9, "b": 2.501e-9}) == ["a 1.999 ns", "b 2.501 ns"]
    with pytest.raises(KeyError):
        ilro.coupling_constant(sizing, "sf")


def test_coupling_constant_from_a_garbled_kit(sizing, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(CASES / "kit_garbled"))
    with pytest.raises(kit.KitError):
        ilro.coupling_constant(sizing, "tt")
