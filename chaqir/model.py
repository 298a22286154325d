"""The ring's equations: bias, gain, node capacitance, free-running frequency, lock range and quadrature."""

import math

import numpy as np

from . import kit

VDD = 1.2
STAGES = 4
# fixed-point solves of a bias: steps a pass, the damping of each pass, and the change that counts as settled
ITERATIONS = 60
DAMPINGS = (1.0, 0.5, 0.125)
SETTLED_V = 1e-6
# a four-stage ring starts at a stage gain of 1 / cos(45 deg)
THRESHOLD = math.sqrt(2)
# the limit cycle: samples a period, Newton steps, and the change in omega tau that counts as settled
CYCLE_SAMPLES = 64
CYCLE_STEPS = 40
CYCLE_SETTLED = 1e-9


class ModelError(ValueError):
    """A sizing that the equations can't be applied to."""


def _stage_resistance(stage, corner_res="res_typ"):
    length = kit.rppd_length(stage["load_ohm"], stage["load_w"])
    return kit.rppd_ohm(stage["load_w"], length, corner_res), length


def load_capacitance(stage, length):
    """Capacitance of one rppd end to the substrate, from the kit model's area and perimeter terms (F)."""
    width = stage["load_w"]
    body = (length + 0.86) / 2
    return 90e-18 * body * width + 25e-18 * (2 * body + width) / 2


def settle(update, start, what, first=1.0):
    """(x, state) where x = update(x)[0] within SETTLED_V, by iteration from start.

    Each pass starts again from start and moves x by a smaller share of the way to the update, so that
    a solve which swings about its root near a steep mirror or a triode sink still settles. ModelError
    when the last pass has not.
    """
    for damping in (first * share for share in DAMPINGS):
        value = start
        for _ in range(ITERATIONS):
            new, state = update(value)
            if abs(new - value) < SETTLED_V:
                return value, state
            value = (1 - damping) * value + damping * new
    raise ModelError(f"{what} did not settle in {len(DAMPINGS) * ITERATIONS} steps (last {value:.4f} V, then {new:.4f} V)")


def tail_current(stage, reference_a, table, source_v):
    """Tail current mirrored from a diode-connected copy of one tail finger carrying reference_a (A).

    The two share finger width and length, so only the tail's lower drain voltage (the common-source
    node) sets the ratio apart from the finger count.
    """
    fingers, length = stage["tail_fingers"], stage["tail_l"]
    density = reference_a / (stage["tail_w"] / fingers)
    gate, _ = settle(lambda gate: (table.vgs_for(length, density, min(max(gate, 0.05), 1.2), 0.0), None), 0.5,
                     "the tail reference's gate")
    diode = table.at(length, gate, gate, 0.0)["ID"]
    tail = table.at(length, gate, min(max(source_v, 0.0), 1.2), 0.0)["ID"]
    if diode <= 0:
        raise ModelError("the tail reference carries no current")
    return reference_a * fingers * tail / diode


def bias(stage, tail_a, table, vdd=VDD, corner_res="res_typ", reference_a=None):
    """DC operating point of one balanced stage whose input common mode equals its output's."""
    resistance, length = _stage_resistance(stage, corner_res)
    half = tail_a / 2
    output = vdd - resistance * half
    if output <= 0.3:
        raise ModelError(f"the loads drop {resistance * half:.2f} V, which leaves no room for the pair")

    width, gate_length = stage["pair_w"], stage["pair_l"]

    def update(source):
        tail = tail_a if reference_a is None else tail_current(stage, reference_a, table, source)
        half = tail / 2
        output = vdd - resistance * half
        gate = table.vgs_for(gate_length, half / width, min(max(output - source, 0.05), 1.2), max(source, 0.0))
        return output - gate, (tail, half, output, gate)

    source, (tail_a, half, output, gate) = settle(update, 0.3, "the common-source node", first=0.5)
    # an ideal tail holds its current with the node below VSSA, where the table's VSB of 0 stands in
    if source <= 0 and reference_a is not None:
        raise ModelError(f"the common-source node sits at {source:.2f} V")
    point = table.at(gate_length, gate, min(output - source, 1.2), max(source, 0.0))
    return {"resistance": resistance, "load_l": length, "output": output, "source": source, "vgs": gate, "tail": tail_a,
            "gm": point["gm_ID"] * half, "gds": point["gds"] * width, "point": point}


def band_capacitance(stage, table, output, code, vdd=VDD):
    """Gate capacitance of the three band capacitors on one node (F).

    Bit k of code is BAND[k]: set, it holds the band line at VDDA and the capacitor off, so code 7
    is the top band.
    """
    # past the table's longest gate the capacitance is taken as growing with the gate area
    longest = float(table.axes[0][-1])
    length = min(stage["band_l"], longest)
    scale = stage["band_l"] / length
    total = 0.0
    for bit, width in enumerate(stage["band_w"]):
        if not code >> bit & 1:
            point = table.at(length, output, 0.0, 0.0)
        else:
            # below the grid's lowest VGS the channel is gone and the capacitance barely moves
            point = table.at(length, max(output - vdd, float(table.axes[1][0])), 0.0, vdd)
        total += point["Cgg"] * width * scale
    return total


def fingered(point, name, fingers, finger_w=1.0):
    """Capacitance per um of width of a device of fingers gates of finger_w um each, from the one-
    and two-finger columns and the 4 um finger.

    Overlap and junction split into a part that every finger brings and a part at the device's ends.
    For the drain junction of an even finger count every drain is shared, as in the two-finger device.
    A finger's two sides add a fixed share of fringe and junction perimeter, which per um falls as
    1 / finger_w between the 1 um and the 4 um finger, and is scaled in the same proportion.
    """
    single, double = point[name], point[f"{name}2"]
    if name == "Cdb":
        value = double if fingers % 2 == 0 else (single + (fingers - 1) * double) / fingers
    else:
        value = 2 * double - single + 2 * (single - double) / fingers
    if finger_w == 1.0 or single == 0:
        return value
    wide = point[f"{name}4"]
    sides = (single - wide) / (1 - 1 / 4)
    return value * (wide + sides * (1 / finger_w - 1 / 4)) / single


def device_capacitances(stage, operating):
    """(Cgs, Cgd, Cdb, Cdg) of one pair device at the stage's balanced operating point (F).

    Cgd is the gate charge's response to the drain and Cdg the drain charge's response to the gate.
    In saturation the channel gives Cdg about 4/15 of W L Cox against almost nothing for Cgd, so the
    two differ by a factor of 2 to 3 at L = 0.5 um.
    """
    point, width, fingers = operating["point"], stage["pair_w"], stage["pair_fingers"]
    return tuple(fingered(point, name, fingers, width / fingers) * width for name in ("Cgs", "Cgd", "Cdb", "Cdg"))


def node_capacitance(stage, operating, table, code, extra=0.0):
    """Capacitance from one output node to AC ground, without the gate-drain capacitances (F).

    It holds the own pair device's drain junction, the next stage's gate to source, the load's end,
    the band capacitors and extra.
    """
    gate_source, _, drain, _ = device_capacitances(stage, operating)
    return (drain + gate_source + load_capacitance(stage, operating["load_l"])
            + band_capacitance(stage, table, operating["output"], code) + extra)


def _ring_matrix(omega, scale, conductance, capacitances, gate_drain, gm, drain_gate):
    """Nodal admittance of the differential half circuit, one row a stage output.

    The node of stage k drives the gate of stage k + 1, whose gate-drain capacitance couples it to
    that stage's output. The channel's share of drain_gate, the transcapacitance drain_gate -
    gate_drain, lags gm and is scaled with it, since both come from the channel's charge. S4 drives
    S1 crossed, which flips the signs on the wrap-around.
    """
    count = len(capacitances)
    matrix = np.zeros((count, count), complex)
    s = 1j * omega
    for row in range(count):
        before, after = (row - 1) % count, (row + 1) % count
        into = 1 if row == 0 else -1
        onward = 1 if row == count - 1 else -1
        matrix[row, row] += conductance + s * (capacitances[row] + 2 * gate_drain)
        matrix[row, before] += (scale * (gm - s * (drain_gate - gate_drain)) - s * gate_drain) * into
        matrix[row, after] -= s * gate_drain * onward
    return matrix


def oscillation(conductance, capacitances, gate_drain, gm, drain_gate=None):
    """(frequency in Hz, gain scale) at which the ring's half circuit has a nontrivial solution.

    The scale is the factor on gm at the limit cycle, where the stages' large-signal gain has
    fallen so that the loop gain is exactly one. drain_gate is gate_drain unless given.
    """
    drain_gate = gate_drain if drain_gate is None else drain_gate
    start = conductance / (float(np.mean(capacitances)) + 3 * gate_drain)
    reference = abs(np.linalg.det(_ring_matrix(start, 0.0, conductance, capacitances, gate_drain, gm, drain_gate)))

    def residual(unknown):
        value = np.linalg.det(_ring_matrix(unknown[0] * start, unknown[1], conductance, capacitances, gate_drain, gm, drain_gate))
        return [value.real / reference, value.imag / reference]

    from scipy.optimize import fsolve
    found, _, status, message = fsolve(residual, [1.0, 1.0 / (gm / conductance)], full_output=True)
    if status != 1 or found[0] <= 0 or found[1] <= 0:
        raise ModelError(f"the ring's oscillation condition has no solution ({message})")
    return found[0] * start / (2 * math.pi), found[1]


def loop_gain(omega, conductance, capacitances, gate_drain, gm, drain_gate):
    """The ring's loop gain at omega with the loop broken at S1's input, S4's drive taken as a source."""
    matrix = _ring_matrix(omega, 1.0, conductance, capacitances, gate_drain, gm, drain_gate)
    last = len(capacitances) - 1
    closing = matrix[0, last]
    matrix[0, last] = 0.0
    return -np.linalg.inv(matrix)[last, 0] * closing


def small_signal(conductance, capacitances, gate_drain, gm, drain_gate, near):
    """(frequency in Hz, loop gain) where the ring's full small-signal loop gain is real and positive,
    searched from 0.5 to 2 times near (Hz)."""
    start = 2 * math.pi * near
    from scipy.optimize import brentq

    def phase(ratio):
        return float(np.angle(loop_gain(ratio * start, conductance, capacitances, gate_drain, gm, drain_gate)))

    # the phase falls through zero between DC, where the crossed ring gives 180 deg, and the first turn
    ratios = np.geomspace(0.5, 2.0, 13)
    phases = [phase(ratio) for ratio in ratios]
    for low, high, below, above in zip(ratios, ratios[1:], phases, phases[1:]):
        if below > 0 >= above and above - below > -math.pi:
            found = brentq(phase, low, high, xtol=1e-9)
            return found * start / (2 * math.pi), float(abs(loop_gain(found * start, conductance, capacitances,
                                                                             gate_drain, gm, drain_gate)))
    raise ModelError("the ring's small-signal loop phase never turns through zero")


def pair_transfer(stage, operating, table, points=81):
    """(vd, share): the pair's differential input (V) against (I1 - I2) / I_T at its operating point.

    The two devices share the tail current and a source, so a share s needs VGS at (1 + s) / 2 and
    (1 - s) / 2 of the tail on each side. Current is interpolated in its logarithm between the table's
    50 mV steps, which keeps the weak-inversion flanks exponential.
    """
    point = operating["point"]
    gates, current = table.gate_curve(point["L"], point["VDS"], point["VSB"])
    positive = current > 0
    gates, current = gates[positive], current[positive]
    if len(current) < 2:
        raise ModelError(f"the pair's table holds no rising current at L = {point['L']:g} um")
    per_um = operating["tail"] / stage["pair_w"]
    if not current[0] < per_um / 2 < current[-1]:
        raise ModelError(f"the pair's current of {per_um / 2:g} A/um is outside the table")
    share = np.tanh(np.linspace(-4, 4, points))

    def gate(density):
        return np.interp(np.log(density), np.log(current), gates)

    drive = gate((1 + share) / 2 * per_um) - gate((1 - share) / 2 * per_um)
    # past the table's lowest current a device's gate no longer moves, so those shares are left out
    rising = np.concatenate([[True], np.diff(drive) > 1e-9])
    rising &= np.concatenate([np.diff(drive) > 1e-9, [True]])
    return drive[rising], share[rising]


def _derivative(samples):
    spectrum = np.fft.fft(np.eye(samples), axis=0)
    return np.real(np.fft.ifft(1j * np.fft.fftfreq(samples, 1 / samples)[:, None] * spectrum, axis=0))


def _adjoint(wave, speed, volts, shape, shape_slope):
    """The limit cycle with its phase response: how far a current added to a stage's output, as a
    share of its tail, advances the ring's phase at each sample.

    The response is the null vector of the transposed linearised cycle, scaled so that the four
    stages together advance the phase by exactly one radian per radian of the cycle itself.
    """
    samples = len(wave)
    derivative = _derivative(samples)
    ahead = np.roll(np.eye(samples), samples // 8, axis=1)
    driven = ahead @ wave
    linearised = speed * derivative + np.eye(samples) - shape_slope(driven)[:, None] * ahead
    response = np.linalg.svd(linearised.T)[2][-1]
    response /= STAGES * np.mean(response * (derivative @ wave))
    output = volts * wave
    return {"speed": speed, "output": output, "input": volts * driven, "amplitude": float(np.max(np.abs(output))),
            "wave": wave, "driven": driven, "share": shape(driven), "share_slope": shape_slope(driven), "response": response}


def injection_coupling(cycle, exponent):
    """Lock window, as a fraction of the frequency, per unit of the second-harmonic tail current over
    the tail current, summed over the injected stages.

    A tail current raised by a share m moves the stage's output current by m times (h - (1 - exponent)
    u h'), which is h itself for a pair in weak inversion or switched fully, and exponent times it for
    a small signal. Averaged against the phase response at twice the cycle's frequency, an injection
    at S1 and its complement at S3 give the same phase pull, so the window is 2 |C| / omega tau per
    unit of the two stages' shares together.
    """
    angles = 2 * math.pi * np.arange(len(cycle["wave"])) / len(cycle["wave"])
    pulled = cycle["share"] - (1 - exponent) * cycle["driven"] * cycle["share_slope"]
    coupling = np.mean(cycle["response"] * pulled * np.exp(2j * angles))
    return 2 * abs(coupling) / cycle["speed"]


def limit_cycle(transfer, gain, samples=CYCLE_SAMPLES):
    """The limit cycle of four equal stages of small-signal gain gain: omega tau and one period of a
    stage's differential output (V), or None when the gain is at or below the threshold.

    Each stage is tau dv/dt = -v + R I_T h(v of the stage before), h being transfer scaled to the
    gain. The ring's waveform is one travelling wave, each stage 1/8 of a period behind the one
    before, and is solved by harmonic balance over odd harmonics, starting from the describing
    function's amplitude. A linear ring gives omega tau = 1 (45 deg a stage), and a ring of hard
    switches 1.29, whose stages settle ln(1.84) tau each.
    """
    drive, share = transfer
    steepness = np.gradient(share, drive)
    slope = float(np.interp(0.0, drive, steepness))
    if not slope > 0:
        raise ModelError("the pair's transfer has no slope at balance")
    if gain <= THRESHOLD:
        return None
    # u is the output over the drive that gives the same share, so h(u) has the slope gain at balance
    volts = gain / slope

    def shape(u):
        return np.interp(volts * u, drive, share, left=-1.0, right=1.0)

    def shape_slope(u):
        return volts * np.interp(volts * u, drive, steepness, left=0.0, right=0.0)

    # the describing function's amplitude, where the fundamental gain falls to the threshold
    angles = np.linspace(0, 2 * math.pi, 256, endpoint=False)
    low, high = 1e-6, 4.0
    for _ in range(60):
        middle = math.sqrt(low * high)
        if 2 * np.mean(shape(middle * np.sin(angles)) * np.sin(angles)) / middle > THRESHOLD:
            low = middle
        else:
            high = middle

    half = samples // 2
    expand = np.vstack([np.eye(half), -np.eye(half)])
    derivative = _derivative(samples) @ expand
    ahead = np.roll(np.eye(samples), samples // 8, axis=1) @ expand
    derivative, ahead = derivative[:half], ahead[:half]

    # the crossing is held at the first sample, which takes omega tau into that unknown's place
    wave = low * np.sin(2 * math.pi * np.arange(half) / samples)
    speed = 1.0
    for _ in range(CYCLE_STEPS):
        driven = ahead @ wave
        residual = speed * (derivative @ wave) + wave - shape(driven)
        jacobian = speed * derivative + np.eye(half) - shape_slope(driven)[:, None] * ahead
        jacobian[:, 0] = derivative @ wave
        step = np.linalg.solve(jacobian, -residual)
        speed += step[0]
        wave[1:] += step[1:]
        if abs(step[0]) < CYCLE_SETTLED:
            return _adjoint(np.concatenate([wave, -wave]), speed, volts, shape, shape_slope)
    raise ModelError(f"the ring's limit cycle did not settle in {CYCLE_STEPS} steps at a stage gain of {gain:.2f}")


def ring(sizing, table, vdd=VDD, corner_res="res_typ"):
    """Free-running frequency, stage gain, bias and node capacitance of the four-stage ring.

    sizing holds cml_pair (the stage), either tail_a (the tail current, A) or reference_a (the current
    of a diode-connected tail finger that the tails mirror), band_code, load_f (the load on each I and
    Q output, on the S1 and S3 nodes) and wiring_f (an allowance on every node).
    """
    stage = sizing["cml_pair"]
    for key in ("pair_w", "pair_l", "load_ohm", "load_w", "band_l"):
        value = stage.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ModelError(f"cml_pair {key} = {value!r} is not a positive number")
    operating = bias(stage, sizing.get("tail_a", 0.0), table, vdd, corner_res, sizing.get("reference_a"))
    conductance = 1 / operating["resistance"] + operating["gds"]
    base = node_capacitance(stage, operating, table, sizing["band_code"], sizing.get("wiring_f", 0.0))
    capacitances = [base + sizing.get("load_f", 0.0) if index in (0, 2) else base for index in range(STAGES)]
    _, gate_drain, _, drain_gate = device_capacitances(stage, operating)
    found, scale = oscillation(conductance, capacitances, gate_drain, operating["gm"], drain_gate)
    transfer = pair_transfer(stage, operating, table)

    # the matrix gives the threshold with the gate-drain coupling, which the limit cycle is held to
    cycle = limit_cycle(transfer, THRESHOLD / scale)
    found, loop = small_signal(conductance, capacitances, gate_drain, operating["gm"], drain_gate, found)
    constants = [(capacitance + 3 * gate_drain) / conductance for capacitance in capacitances]
    speed = cycle["speed"] if cycle else 1.0
    return {"frequency": found * speed, "cycle": cycle, "exponent": gm_exponent(operating, table), "linear_frequency": found, "speedup": speed,
            "amplitude": cycle["amplitude"] if cycle else 0.0,
            "starts": loop > 1, "loop_gain": loop, "gain": operating["gm"] / conductance, "limit_scale": scale,
            "resistance": 1 / conductance, "capacitances": capacitances, "gate_drain": gate_drain, "drain_gate": drain_gate,
            "bias": operating, "tail": operating["tail"],
            "phase_slope": sum(constant / (1 + (2 * math.pi * found * constant) ** 2) for constant in constants)}


def quality(result):
    """The ring's Q, (omega0 / 2) times the slope of its open-loop phase."""
    return math.pi * result["frequency"] * result["phase_slope"]


def gm_exponent(operating, table):
    """d ln gm / d ln ID of a pair device at its operating point: 1/2 in strong inversion, 1 in weak."""
    point = operating["point"]
    length, drain, bulk = point["L"], point["VDS"], point["VSB"]
    current = point["ID"]
    values = []
    for factor in (0.9, 1.1):
        gate = table.vgs_for(length, current * factor, drain, bulk)
        values.append(math.log(table.at(length, gate, drain, bulk)["gm_ID"] * current * factor))
    return (values[1] - values[0]) / math.log(1.1 / 0.9)


def switched_gm(stage, operating, table):
    """gm of one pair device carrying the stage's whole tail, at the balanced point's VDS and VSB (S)."""
    point = operating["point"]
    length, drain, bulk = point["L"], point["VDS"], point["VSB"]
    gate = table.vgs_for(length, operating["tail"] / stage["pair_w"], drain, bulk)
    value = table.at(length, gate, drain, bulk)["gm_ID"] * operating["tail"]
    if not value > 0:
        raise ModelError("a pair device carrying the whole tail has no gm")
    return value


def pulse_second(unit_a, duty):
    """Amplitude of the fundamental of a pulse train of height unit_a and duty (A): the OR output at twice f0."""
    if not 0 < duty < 1:
        raise ModelError(f"duty {duty} is outside 0 to 1")
    return 2 / math.pi * unit_a * math.sin(math.pi * duty)


def injection_seconds(table, length, width, true_bias, complement_bias, swing, duty, source_v):
    """Second-harmonic currents (A) that the true side (MA, MB on CS1) and the complement side (MAB, MBB
    on CS3) inject at an OR duty.

    Each gate is AC coupled onto its bias, so it keeps its mean: a true input high for duty / 2 of the
    output period sits swing (1 - duty / 2) above its bias when high and swing duty / 2 below it when
    low, and a complement input the other way round. The complement side carries two units while both
    inputs are low and one unit plus one off device otherwise, so both sides step by on minus off.
    """
    if not 0 < duty < 1:
        raise ModelError(f"duty {duty} is outside 0 to 1")
    drain = min(max(source_v, 0.05), 1.2)

    def current(gate):
        lowest, highest = float(table.axes[1][0]), float(table.axes[1][-1])
        if not lowest <= gate <= highest:
            raise ModelError(f"an injection gate at {gate:.3f} V is outside the table")
        return table.at(length, gate, drain, 0.0)["ID"] * width

    true_step = current(true_bias + swing * (1 - duty / 2)) - current(true_bias - swing * duty / 2)
    complement_step = current(complement_bias + swing * duty / 2) - current(complement_bias - swing * (1 - duty / 2))
    return pulse_second(true_step, duty), pulse_second(complement_step, duty)


def quadrature_error(second_i, second_q, detuning):
    """Quadrature error (deg) of a ring locked with detuning (the phase, rad, that the injection must supply).

    The injection shifts S1 by phi_I and S3 by phi_Q in proportion to their second-harmonic currents, and
    the I to Q delay then moves by (phi_Q - phi_I) / 2. Q late is positive.
    """
    total = second_i + second_q
    if total <= 0:
        raise ModelError("no second-harmonic current is injected")
    return math.degrees((second_q - second_i) / total * detuning / 2)


def headroom(source_v, table, length, current_per_um, vsb=0.0):
    """How far the common-source node sits above the saturation voltage of a device from it to VSSA (V).

    The saturation voltage is taken as 2 / (gm / ID), which holds in strong inversion and gives
    about 4 kT/q towards weak inversion.
    """
    gate = table.vgs_for(length, current_per_um, min(source_v, 1.2), vsb)
    point = table.at(length, gate, min(source_v, 1.2), vsb)
    if point["gm_ID"] <= 0:
        raise ModelError("the device carries no current")
    return source_v - 2 / point["gm_ID"]


def mismatch_sigma(stage, tail_a, operating, resistor_percent=None, vt_v_um=None):
    """One-sigma quadrature error (deg) from the kit's mismatch terms.

    Terms: the load resistance (smm_rsh over the root of each resistor's area, two loads a stage,
    whose mean sets the delay), and the pair's threshold offset, which moves the crossings of one
    direction by the offset over the differential peak (rad). Each of the four stages adds to the
    I to Q delay or takes from it with weight one half. The kit's values are read unless given.
    """
    if resistor_percent is None:
        resistor_percent = kit.rppd_mismatch()
    if vt_v_um is None:
        vt_v_um = kit.nmos_mismatch()[0]
    width, length = stage["load_w"], operating["load_l"]
    # a stage's phase moves by half the relative change of its time constant at 45 degrees
    resistor = 0.5 * resistor_percent / 100 / math.sqrt(width * length) / math.sqrt(2)
    offset = vt_v_um / math.sqrt(stage["pair_w"] * stage["pair_l"]) * math.sqrt(2)
    # an input offset moves a crossing by its share of the differential peak, about R times the tail
    crossing = offset / (operating["resistance"] * tail_a)
    per_stage = math.sqrt(resistor ** 2 + crossing ** 2)
    return math.degrees(math.sqrt(STAGES) * per_stage / 2)
