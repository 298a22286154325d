import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from chaqir import ilro, kit, netlist, record, spice
from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "benches"))
import schematic_check as bench  # noqa: E402

DUTY = 0.5
TRIM_EXPECTED = {0: -4, 4: 0, 7: 3}
TRIM_NEUTRAL_UNITS = 0.02
TRIM_SPAN_UNITS = 0.2
SATURATION_SPARE_V = 0.05
MARGIN_AGREEMENT_V = 2e-3
TAIL_FLOOR_A = 30e-6
TAIL_UNIT_SHARE = 0.25
COUPLING_WINDOW_S = (2.0e-9, 2.5e-9)
SUPPLY_TOLERANCE = 0.10
SUPPLY_DUTY = 0.6
SUPPLY_STEP_S = 10e-12
SUPPLY_STOP_S = 20e-9
SUPPLY_WINDOW_S = 10e-9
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


# trim legs

def trim_units(currents):
    """Net trim current into CS1 less the fixed leg, in units of the code-1 leg, by code.

    currents is {code: {leg: A}} for legs xmt0, xmt1, xmt2 and xmtf; the unit is xmt0 at code 7.
    """
    unit = currents[7]["xmt0"]
    if not unit > 0:
        raise ValueError(f"the code-1 leg carries {unit} A at code 7")
    return {code: (sum(legs[f"xmt{bit}"] for bit in range(3)) - legs["xmtf"]) / unit for code, legs in currents.items()}


def trim_misses(units):
    misses = []
    for code, expected in TRIM_EXPECTED.items():
        limit = TRIM_NEUTRAL_UNITS if expected == 0 else TRIM_SPAN_UNITS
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
    print("CS1 and CS3 (V):", {code: (sources["cs1"][index], sources["cs3"][index]) for index, code in enumerate(TRIM_EXPECTED)})
    return {code: {leg: found[leg][index] for leg in legs} for index, code in enumerate(TRIM_EXPECTED)}


def test_trim_span(ngspice, cells):
    currents = trim_run(ngspice, cells)
    units = trim_units(currents)
    print("trim legs (uA):", {code: {leg: round(value * 1e6, 3) for leg, value in legs.items()} for code, legs in currents.items()})
    print("trim units by code:", {code: round(value, 4) for code, value in units.items()})
    assert not [miss for miss in trim_misses(units) if not miss.startswith("code 4")]


def test_trim_neutral_code(ngspice, cells):
    units = trim_units(trim_run(ngspice, cells))
    print("trim units by code:", {code: round(value, 4) for code, value in units.items()})
    assert not [miss for miss in trim_misses(units) if miss.startswith("code 4")]


def test_trim_check_limits():
    assert trim_misses({0: -4.19, 4: 0.019, 7: 3.19}) == []
    assert len(trim_misses({0: -4.21, 4: -0.021, 7: 3.21})) == 3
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
    gate past the unit's own gate capacitance (gate_share of the input's).
    """
    offsets = on_levels(swing=bench.SWING * sizing["injection"]["gate_share"])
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
    "the model's lesser margin at ss_hot is 62.4 mV and the simulated one at the model's levels 107.0 mV, 44.6 mV apart"
    " against 2 mV: the model's saturation voltage 2 / (gm/ID), 0.36 V at the unit's on level, lies about 55 mV above"
    " PSP's vdss there, so the model's margin is the pessimistic one"))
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


# tail balance

S1_DEVICES = ("xs1.xmt", "xinj.xma", "xinj.xmb", "xinj.xms0", "xinj.xms1", "xinj.xms2")
S3_DEVICES = ("xs3.xmt", "xinj.xmab", "xinj.xmbb", "xinj.xmsf")


def tail_tolerance(unit_a):
    return max(TAIL_FLOOR_A, TAIL_UNIT_SHARE * unit_a)


def tail_off(simulated, model, unit_a):
    return not abs(simulated - model) <= tail_tolerance(unit_a)


def tail_run(ngspice, tmp_path, cells, corner, output_hz, stop=30e-9):
    """(S3 - S1 tail current, locked, output frequency) over the last whole output periods within 10 ns."""
    currents = [bench.device(path) for path in S1_DEVICES + S3_DEVICES]
    # MA's own headroom and gate, printed for the record only
    extra = ["v(x1.xinj.ga)", bench.device("xinj.xma", "vds"), bench.device("xinj.xma", "vdss")]
    deck = bench.transient(f"tail balance {corner}", corner, bench.injection_inputs(output_hz, DUTY),
                           ["v(ip)", "v(in)"] + currents + extra, stop, cells=cells)
    ngspice(deck, f"tail_{corner}")
    time_axis, columns = bench.waveform(tmp_path / f"tail_{corner}" / "wave.txt", 2 + len(currents) + len(extra))
    start = bench.whole_periods(time_axis[-1], 10e-9, 1 / output_hz)
    _, crossings = bench.period(time_axis, columns[0] - columns[1], start)
    locked, measured = bench.lock(crossings, 1 / output_hz)
    means = [bench.window_mean(time_axis, column, start) for column in columns[2:2 + len(currents)]]
    first = sum(means[:len(S1_DEVICES)])
    third = sum(means[len(S1_DEVICES):])

    inside = time_axis >= start
    gate, drain, saturation = (column[inside] for column in columns[-3:])
    unit = columns[3][inside]
    conducting = unit > 0.5 * unit.max()
    print(f"{corner}: MA gate {gate.min():.3f} to {gate.max():.3f} V, least VDS - VDSS while on"
          f" {(drain - saturation)[conducting].min() * 1e3:.1f} mV, mean MA {means[1] * 1e6:.1f} uA, MAB {means[7] * 1e6:.1f} uA")
    return third - first, locked, 1 / measured


def test_tail_balance(ngspice, tmp_path, cells, sizing):
    points = {corner: ilro.corner_point(sizing, corner) for corner in bench.CORNERS}
    with ThreadPoolExecutor(3) as pool:
        runs = {corner: pool.submit(tail_run, ngspice, tmp_path, cells, corner, point["frequency"])
                for corner, point in points.items()}
        results = {corner: future.result() for corner, future in runs.items()}

    misses = []
    for corner, (difference, locked, output_hz) in results.items():
        point = points[corner]
        limit = tail_tolerance(point["injected"]["on"])
        state = "locked" if locked else "not locked"
        print(f"{corner}: S3 - S1 {difference * 1e6:+.1f} uA, model {point['tail_diff'] * 1e6:+.1f} uA, limit"
              f" {limit * 1e6:.1f} uA; output {output_hz / 1e9:.4f} GHz against {point['frequency'] / 1e9:.4f} GHz"
              f" (half the injection), {state}")
        if tail_off(difference, point["tail_diff"], point["injected"]["on"]):
            misses.append(corner)
    assert not misses


def test_tail_check_limits():
    assert not tail_off(39.9e-6, 10e-6, 100e-6)
    assert tail_off(40.1e-6, 10e-6, 100e-6)
    assert not tail_off(-39.9e-6, 10e-6, 200e-6)
    assert tail_off(-40.1e-6, 10e-6, 200e-6)
    assert tail_off(float("nan"), 10e-6, 200e-6)
    with pytest.raises(TypeError):
        tail_off(None, 10e-6, 200e-6)


# supply current, locked at ff_cold

def supply_agrees(model_a, simulated_a):
    return abs(model_a - simulated_a) <= SUPPLY_TOLERANCE * simulated_a


def test_locked_supply_ff_cold(ngspice, tmp_path, cells, sizing):
    point = ilro.corner_point(sizing, "ff_cold", duty=SUPPLY_DUTY, code=7)
    locked, output_hz, simulated = bench.locked_supply(tmp_path / "supply_ff_cold", cells, "ff_cold", point["frequency"],
                                                       stop=SUPPLY_STOP_S, duty=SUPPLY_DUTY, step=SUPPLY_STEP_S,
                                                       window=SUPPLY_WINDOW_S)
    state = "locked" if locked else "not locked"
    print(f"ff_cold, {SUPPLY_DUTY:.0%} duty, injection {2 * point['frequency'] / 1e9:.4f} GHz: {state} at {output_hz / 1e9:.4f} GHz;"
          f" supply {simulated * 1e3:.4f} mA, model {point['supply_a'] * 1e3:.4f} mA ({(point['supply_a'] / simulated - 1) * 100:+.2f}%)")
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


# decks and measures of the bench

def test_injection_inputs_and_codes():
    text = bench.injection_inputs(2.5e9, 0.5)
    assert "VA INJ_A 0 pulse(0.7 1.2 0.000000e+00 3e-11 3e-11 7.000000e-11 4.000000e-10)" in text
    assert "VBB INJ_BB 0 pulse(1.2 0.7 2.000000e-10 3e-11 3e-11 7.000000e-11 4.000000e-10)" in text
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


def test_period_of_a_known_sine():
    time_axis = np.linspace(0, 10e-9, 20001)
    cycle, crossings = bench.period(time_axis, np.sin(2 * np.pi * 2.5e9 * time_axis + 0.3), 2e-9)
    assert cycle == pytest.approx(400e-12, rel=1e-5)
    assert len(crossings) == 20


def test_period_of_a_ring_that_stopped():
    time_axis = np.linspace(0, 10e-9, 1001)
    with pytest.raises(bench.MeasureError, match="rising crossings"):
        bench.period(time_axis, np.exp(-time_axis / 1e-9) * np.sin(2 * np.pi * 2.5e9 * time_axis) - 0.01, 5e-9)


def test_lock_against_a_slipping_ring():
    expected = 400e-12
    grid = np.arange(25) * expected
    assert bench.lock(grid + 1e-12 * np.sin(np.arange(25)), expected)[0]
    # 0.2% fast
    assert not bench.lock(grid * 0.998, expected)[0]
    # right on average, but wandering by 2% of a period
    assert not bench.lock(grid + 8e-12 * np.sin(np.arange(25) / 4), expected)[0]
    with pytest.raises(bench.MeasureError):
        bench.lock(grid[:2], expected)


def test_window_mean_and_whole_periods():
    time_axis = np.linspace(0, 10e-9, 10001)
    start = bench.whole_periods(time_axis[-1], 4.1e-9, 1e-9)
    assert start == pytest.approx(6e-9)
    assert bench.window_mean(time_axis, 1 + np.sin(2 * np.pi * 1e9 * time_axis), start) == pytest.approx(1.0, abs=1e-6)
    with pytest.raises(bench.MeasureError, match="no whole"):
        bench.whole_periods(10e-9, 0.9e-9, 1e-9)


def test_waveform_missing_or_short(tmp_path):
    short = tmp_path / "short.txt"
    short.write_text("0 1 0 2\n")
    with pytest.raises(spice.SimulationError, match="no waveform"):
        bench.waveform(short, 2)
    wide = tmp_path / "wide.txt"
    wide.write_text("0 1 0 2\n1 1 1 2\n")
    with pytest.raises(bench.MeasureError, match="4 columns, not 6"):
        bench.waveform(wide, 3)
    with pytest.raises(spice.SimulationError, match="not readable"):
        bench.waveform(tmp_path / "absent.txt", 2)


def test_document_without_table_block():
    with pytest.raises(bench.MeasureError, match="no"):
        bench.replace_table("Schematic checks\n================\n", "table")
    text = f"a\n\n{bench.TABLE_START}\n\nold\n\n{bench.TABLE_END}\nb\n"
    assert "new" in bench.replace_table(text, "new") and "old" not in bench.replace_table(text, "new")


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


@pytest.mark.xfail(strict=True, raises=AssertionError, reason="ss_hot 2.677 ns and ff_cold 1.870 ns, outside 2 to 2.5 ns: cap_cmim and rppd corners spread the constant by 1.43x")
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
