"""The whole ILRO at one corner: bias, injection, tails, supply current, bands, lock window and quadrature budget."""

import functools
import json
import math

from . import kit, model, netlist, record as records, tables

# corner: (gm/ID table, cornerRES section, cap_cmim factor on its typical value)
CORNERS = {
    "tt": ("tt", "res_typ", 1.0),
    "ss_hot": ("ss_hot", "res_wcs", 1.1),
    "ff_cold": ("ff_cold", "res_bcs", 0.9),
}
TRIM_CODE = 4
SIGMAS = 3.75
LEVEL_STEPS = 30
# the input duty at which the shifts put both sides' gates on the replica's gate when high
DESIGN_DUTY = 0.5
SHIFT_STEPS = 60
# the input duties at whose ends the search holds the tail balance
BALANCE_DUTIES = (0.45, 0.55)


@functools.lru_cache(maxsize=16)
def table_for(corner, folder=None):
    return tables.load(CORNERS[corner][0], folder)


def _finger_current(stage, finger_a, table, drain_v):
    """Current of one tail finger mirrored from the IBIAS diode at drain_v."""
    one = dict(stage, tail_fingers=1, tail_w=stage["tail_w"] / stage["tail_fingers"])
    return model.tail_current(one, finger_a, table, drain_v)


def _gate_for(table, length, current_per_um, drain_v=None):
    """Gate voltage of a device at a current density, its drain at drain_v or, when None, on its gate."""
    def update(gate):
        drain = gate if drain_v is None else drain_v
        return table.vgs_for(length, current_per_um, min(max(drain, 0.05), 1.2), 0.0), None

    return model.settle(update, 0.6, f"a gate at {current_per_um:g} A/um")[0]


def _replica_gate_at(sizing, table, shift_a):
    """The replica's gate when its shift sink takes shift_a of the PMOS leg that feeds the two."""
    injection, bias = sizing["injection"], sizing["bias"]
    feed = (injection["unit_fingers"] // bias["replica_ratio"] + bias["shift_fingers"]) * bias["ibias_ua"] * 1e-6
    replica_w = netlist.snap(injection["unit_w"] / bias["replica_ratio"])
    return _gate_for(table, injection["unit_l"], (feed - shift_a) / replica_w)


def _shift_branch(sizing, table):
    """(sink, replica_gate): the shift sink's current and the replica's gate, each as a function of the level.

    The sink is four trim fingers a shift finger, each a tail finger at a quarter of its current, so its
    current follows its drain, the level itself.
    """
    stage, bias = sizing["cml_pair"], sizing["bias"]
    finger_a = bias["ibias_ua"] * 1e-6

    def sink(level):
        return 4 * bias["shift_fingers"] * _finger_current(stage, finger_a / 4, table, max(level, 0.05))

    def replica_gate(level):
        return _replica_gate_at(sizing, table, sink(level))

    return sink, replica_gate


def bias_levels(sizing, table, corner_res):
    """VBINJ and VBINJC: the replica's gate at one unit finger's current, shifted down by its resistor.

    The PMOS leg feeds the replica and the shift together, so the replica carries what the shift
    sink leaves, and the sink's current follows its drain, the level itself.
    """
    bias = sizing["bias"]
    sink, _ = _shift_branch(sizing, table)
    levels = {}
    for side, length in netlist.injection_sizes(sizing)["shift_l"].items():
        resistance = kit.rppd_ohm(bias["shift_res_w"], length, corner_res)

        def update(level):
            shift_a = sink(level)
            on = _replica_gate_at(sizing, table, shift_a)
            return on - shift_a * resistance, on

        # a fixed count of plain steps first, then damped ones where the sink swings the level about its root
        shift_a = bias["shift_fingers"] * bias["ibias_ua"] * 1e-6
        on = _replica_gate_at(sizing, table, shift_a)
        level = on - shift_a * resistance
        for _ in range(LEVEL_STEPS - 1):
            previous = level
            level, on = update(level)
        if not abs(level - previous) < model.SETTLED_V:
            level, on = model.settle(update, level, f"the {side} bias level", first=0.5)
        levels[side] = level
        levels[f"{side}_on"] = on
    return {"on": levels["true_on"], "complement_on": levels["complement_on"], "true": levels["true"],
            "complement": levels["complement"]}


def shift_resistances(sizing, corner="tt", duty=DESIGN_DUTY, tables_folder=None):
    """{"true": ohm, "complement": ohm}: the shift resistances that put a true gate, high for duty / 2 of
    the output period, and a complement gate, high for 1 - duty / 2, on their replica's gate when high.

    Each gate keeps its bias as its mean, so it sits the gate swing times its high share above the
    bias when high. The swing is the input's, divided by cap_cmim against the unit's gate capacitance
    at the true bias, as injection_currents takes it, and each shift sink carries what it carries at
    its own level, not its nominal current.
    """
    _, corner_res, _ = CORNERS[corner]
    table = table_for(corner, tables_folder)
    stage = sizing["cml_pair"]
    source = model.bias(stage, 0.0, table, corner_res=corner_res, reference_a=sizing["bias"]["ibias_ua"] * 1e-6)["source"]
    sink, replica_gate = _shift_branch(sizing, table)

    def swing(level):
        return gate_swing(sizing, table, level, source)

    # the level moves the swing and the sink only a little, so plain steps settle each solve
    true_level = _plain_steps(lambda level: replica_gate(level) - swing(level) * (1 - duty / 2), 0.3, f"the true shift at {corner}")
    true_swing = swing(true_level)
    complement_level = _plain_steps(lambda level: replica_gate(level) - true_swing * duty / 2, true_level,
                                    f"the complement shift at {corner}")
    return {side: (replica_gate(level) - level) / sink(level)
            for side, level in (("true", true_level), ("complement", complement_level))}


def _plain_steps(update, start, what):
    """x = update(x) by SHIFT_STEPS plain steps from start; ModelError when the last step still moves x."""
    value = start
    for _ in range(SHIFT_STEPS):
        previous, value = value, update(value)
    if not abs(value - previous) < model.SETTLED_V:
        raise model.ModelError(f"{what} has not settled ({value:.4f} V after {previous:.4f} V)")
    return value


def fixed_leg(sizing, corner="tt", duty=DESIGN_DUTY, tables_folder=None):
    """The fixed leg's quarter fingers, 1 to 7, that leave the least S3 less S1 tail current at corner and duty."""
    differences = {}
    for quarters in range(1, records.TRIM_QUARTERS + 1):
        trial = dict(sizing, trim=dict(sizing["trim"], fixed_quarters=quarters))
        differences[quarters] = tail_difference(trial, corner, duty, tables_folder)
    return least_off(differences)


def tail_difference(sizing, corner, duty, tables_folder=None):
    """S3 less S1 tail current (A) at a corner and input duty."""
    tails = stage_tails(sizing, corner, duty, tables_folder=tables_folder)[0]
    return tails["S3"] - tails["S1"]


def least_off(differences):
    """The key of the value nearest zero; the lower key where two are as near."""
    if not differences:
        raise model.ModelError("no fixed leg to choose from")
    if undecided := [key for key, value in differences.items() if not math.isfinite(value)]:
        raise model.ModelError(f"the tail difference with {undecided[0]} quarters is {differences[undecided[0]]}")
    return min(sorted(differences), key=lambda key: abs(differences[key]))


@functools.lru_cache(maxsize=64)
def _cached_levels(sections, corner, corner_res, tables_folder):
    return bias_levels(json.loads(sections), table_for(corner, tables_folder), corner_res)


def _levels(sizing, corner, corner_res, tables_folder):
    """bias_levels, solved once for each sizing and corner, since the search asks for them at every code and duty."""
    sections = json.dumps({name: sizing[name] for name in ("cml_pair", "injection", "bias")}, sort_keys=True)
    return dict(_cached_levels(sections, corner, corner_res, tables_folder))


def gate_capacitance(sizing, table, gate_v=0.4, drain_v=0.4):
    """Gate capacitance of one injection unit (F), which divides the coupled swing with cap_cmim."""
    injection = sizing["injection"]
    return table.at(injection["unit_l"], gate_v, drain_v, 0.0)["Cgg"] * injection["unit_w"]


def gate_swing(sizing, table, true_level, source_v):
    """The swing (V) that reaches an injection gate: the input's, divided by cap_cmim against the unit's
    gate capacitance at the true bias and a drain on the common-source node."""
    coupling = netlist.coupling_f(sizing)
    drain = min(max(source_v, 0.05), 1.2)
    return sizing["injection"]["swing"] * coupling / (coupling + gate_capacitance(sizing, table, true_level, drain))


def injection_currents(sizing, table, levels, duty, source_v, static=False):
    """(mean current, second-harmonic amplitude) of the true side on CS1 and the complement side on CS3.

    static holds every input at its mean level, as calibration does, so each AC-coupled gate sits at its bias.
    """
    injection = sizing["injection"]
    width, length = injection["unit_w"], injection["unit_l"]
    drain = min(max(source_v, 0.05), 1.2)
    swing = gate_swing(sizing, table, levels["true"], drain)

    def current(gate):
        gate = min(max(gate, float(table.axes[1][0])), float(table.axes[1][-1]))
        return table.at(length, gate, drain, 0.0)["ID"] * width

    if static:
        return {"true": (2 * current(levels["true"]), 0.0), "complement": (2 * current(levels["complement"]), 0.0)}
    true_on, true_off = current(levels["true"] + swing * (1 - duty / 2)), current(levels["true"] - swing * duty / 2)
    comp_on, comp_off = current(levels["complement"] + swing * duty / 2), current(levels["complement"] - swing * (1 - duty / 2))
    return {
        # MA and MB are each high for duty / 2 of the output period, MAB and MBB for 1 - duty / 2
        "true": (duty * true_on + (2 - duty) * true_off, model.pulse_second(true_on - true_off, duty)),
        "complement": ((2 - duty) * comp_on + duty * comp_off, model.pulse_second(comp_on - comp_off, duty)),
        "on": true_on, "complement_on": comp_on,
    }


def stage_tails(sizing, corner, duty=0.5, static=False, tables_folder=None):
    """(tails {stage: A}, injected currents, tail finger current, CS level, bias levels) at one corner and
    input duty, with TRIM at code 4; the ring's band code does not enter."""
    _, corner_res, _ = CORNERS[corner]
    table = table_for(corner, tables_folder)
    stage = sizing["cml_pair"]
    finger_a = sizing["bias"]["ibias_ua"] * 1e-6
    first, third = records.legs(sizing)
    levels = _levels(sizing, corner, corner_res, tables_folder)

    # S2 and S4 set the common-source level that every tail sees
    source = model.bias(stage, 0.0, table, corner_res=corner_res, reference_a=finger_a)["source"]
    finger = _finger_current(stage, finger_a, table, source)
    # trim legs of quarter fingers: code 4 on CS1, and the fixed leg on CS3
    trim = finger * TRIM_CODE / 4
    fixed = finger * sizing["trim"]["fixed_quarters"] / 4
    injected = injection_currents(sizing, table, levels, duty, source, static)
    tails = {
        "S1": first * finger + injected["true"][0] + trim,
        "S2": stage["tail_fingers"] * finger,
        "S3": third * finger + injected["complement"][0] + fixed,
        "S4": stage["tail_fingers"] * finger,
    }
    return tails, injected, finger, source, levels


def corner_point(sizing, corner, duty=0.5, code=7, wiring_f=0.0, load_f=10e-15, static=False, tables_folder=None):
    """Every figure of the ILRO at one corner, input duty and band code, with TRIM at code 4."""
    _, corner_res, _ = CORNERS[corner]
    table = table_for(corner, tables_folder)
    stage, bias = sizing["cml_pair"], sizing["bias"]
    finger_a = bias["ibias_ua"] * 1e-6
    tails, injected, finger, source, levels = stage_tails(sizing, corner, duty, static, tables_folder)
    replica_fingers = sizing["injection"]["unit_fingers"] // bias["replica_ratio"]
    # PMOS diode, two replicas with their shifts, trim reference, and IBIAS itself
    bias_a = finger_a * (1 + 2 * (replica_fingers + bias["shift_fingers"]) + 1) + finger_a
    # S2 and S4 carry the same tail, so three solves cover the four stages
    gains = [model.bias(stage, tails[name], table, corner_res=corner_res) for name in ("S1", "S2", "S3")]
    gain = min(point["gm"] / (1 / point["resistance"] + point["gds"]) for point in gains)
    # the ring runs at the mean of its four tails, which the injection raises above the calibration's
    ring_sizing = {"cml_pair": stage, "tail_a": sum(tails.values()) / len(tails), "band_code": code, "load_f": load_f,
                   "wiring_f": wiring_f}
    result = model.ring(ring_sizing, table, corner_res=corner_res)
    return {
        "corner": corner, "duty": duty, "code": code, "levels": levels, "source": source, "sizing": sizing,
        "finger_a": finger, "tails": tails, "tail_diff": tails["S3"] - tails["S1"],
        "supply_a": sum(tails.values()) + bias_a, "gain": gain, "ring": result,
        "frequency": result["frequency"], "injected": injected,
    }


def band_frequencies(sizing, corner, wiring_f=0.0, tables_folder=None):
    """Calibrated free-running frequency of every band code (Hz), index = code: the injection inputs at their mean level."""
    return [corner_point(sizing, corner, code=code, wiring_f=wiring_f, static=True, tables_folder=tables_folder)["frequency"]
            for code in range(8)]


def source_share(sizing, point):
    """Share of the injected current at twice the frequency that reaches the pair, not CS's capacitance.

    CS carries both pair devices' gate-source capacitance and drain junctions (the source junctions
    taken alike), the tail's and the two injection units' drain junctions. It is held by the gm of one
    pair device carrying the whole tail, not by both devices at balance, because the limit cycle keeps
    one device above 90% of the tail for more than half of each period, where the other adds almost
    nothing. gmb is left out, so the share is the lower bound.
    """
    table = table_for(point["corner"])
    stage, injection = sizing["cml_pair"], sizing["injection"]
    operating = point["ring"]["bias"]
    gate_source, _, junction, _ = model.device_capacitances(stage, operating)
    drain = min(max(point["source"], 0.0), 1.2)
    per_um = table.at(stage["tail_l"], 0.5, drain, 0.0)["Cdb"]
    capacitance = 2 * (gate_source + junction) + per_um * (stage["tail_w"] + 2 * injection["unit_w"])
    admittance = 2 * math.pi * 2 * point["frequency"] * capacitance / model.switched_gm(stage, operating, table)
    return 1 / math.hypot(1, admittance)


def lock_window(point):
    """Whole lock window (both sides) as a fraction of the locked ring's free-running frequency, S1 and
    S3 injected, each by its second-harmonic current over its own tail."""
    injected, tails, ring = point["injected"], point["tails"], point["ring"]
    if ring["cycle"] is None:
        raise model.ModelError(f"the ring does not start at {point['corner']}, so it has no lock window")
    shares = injected["true"][1] / tails["S1"] + injected["complement"][1] / tails["S3"]
    return shares * model.injection_coupling(ring["cycle"], ring["exponent"]) * source_share(point["sizing"], point)


def lock_edges(calibrated, locked):
    """(low, high) lock edges of a code as fractions of its calibrated free-running frequency.

    calibrated is the corner point with the injection inputs at their mean level, locked the one
    with the injection switching. The window is centred on the locked ring's frequency, which the
    injection's mean current moves away from the calibration's.
    """
    centre = locked["frequency"] / calibrated["frequency"] - 1
    half = lock_window(locked) / 2
    return centre - half, centre + half


def saturation_margin(sizing, point, tables_folder=None):
    """How far the common-source node sits above the saturation voltage of an injection unit at its on
    level (V), the lesser of the true and the complement side."""
    table = table_for(point["corner"], tables_folder)
    injection = sizing["injection"]
    margins = [model.headroom(point["source"], table, injection["unit_l"], point["injected"][key] / injection["unit_w"])
               for key in ("on", "complement_on")]
    return min(margins)


def coupling_constant(sizing, corner):
    """The injection gates' coupling time constant at a corner (s): rppd times cap_cmim and the unit's gate."""
    _, corner_res, factor = CORNERS[corner]
    injection = sizing["injection"]
    sizes = netlist.injection_sizes(sizing)
    resistance = kit.rppd_ohm(injection["couple_res_w"], sizes["couple_l"], corner_res)
    capacitance = netlist.MIM_AREA * 1e-15 * sizes["cap_side"] ** 2 * factor + gate_capacitance(sizing, table_for(corner))
    return resistance * capacitance


def quadrature_budget(sizing, point, largest_step):
    """abs(mean) + 3.75 sigma of the quadrature error (deg) at a corner.

    The mean is the error of a ring locked half a band step from its free-running frequency, whose
    injection must then supply that detuning times the ring's phase slope.
    """
    detuning = largest_step / 2 * 2 * model.quality(point["ring"])
    mean = model.quadrature_error(point["injected"]["true"][1], point["injected"]["complement"][1], detuning)
    sigma = model.mismatch_sigma(sizing["cml_pair"], point["tails"]["S2"], point["ring"]["bias"])
    return abs(mean) + SIGMAS * sigma, mean, sigma
