#!/usr/bin/env python3
"""What the lock window model assumes against what ngspice shows on the whole ILRO at one corner and band code."""

import argparse
import concurrent.futures
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from chaqir import benches, ilro, model, netlist, prove, record, spice  # noqa: E402

PRINT_STEP = 10e-12
SETTLE = 6e-9
WINDOW = 20e-9
SPREAD_LIMIT = 0.025
# phase response runs: pulse width, the pulse's earliest time, the run's end and the span read at its end
PULSE_WIDTH = 20e-12
PULSE_AT = 10e-9
PULSE_STOP = 20e-9
PULSE_MEASURE = 4e-9
PULSE_PHASES = 16
PULSE_STEP = 2e-12
# vectors written by every run, in this order after time
VECTORS = {
    "out_i": "v(ip)-v(in)",
    "out_q": "v(qp)-v(qn)",
    "s2": "v(x1.s2p)-v(x1.s2n)",
    "units_true": "i(v.x1.xinj.vut)",
    "units_complement": "i(v.x1.xinj.vuc)",
    "pair_s1": "i(v.x1.xs1.vpair)",
    "pair_s3": "i(v.x1.xs3.vpair)",
    "pair_s2": "i(v.x1.xs2.vpair)",
    "drain_a_s1": "i(v.x1.xs1.vda)",
    "drain_b_s1": "i(v.x1.xs1.vdb)",
    "cs1": "v(x1.cs1)",
    "cs3": "v(x1.cs3)",
    "gate_a": "v(x1.xinj.ga)",
}


def probed(sizing):
    """The ILRO netlist with 0 V sources on the injection units' drains, the pair sources and the pair drains."""
    text = netlist.ilro(sizing)
    swaps = [
        (r"^(XMA|XMB) CS1 ", r"\1 UT ", ".ends inj_or", "VUT CS1 UT 0\n"),
        (r"^(XMAB|XMBB) CS3 ", r"\1 UC ", ".ends inj_or", "VUC CS3 UC 0\n"),
    ]
    for pattern, replacement, end, source in swaps:
        text, count = re.subn(pattern, replacement, text, flags=re.M)
        if count != 2:
            raise SystemExit(f"the netlist holds {count} lines for {pattern}, not 2")
        text = text.replace(end, source + end, 1)
    for cell in ("cml_pair", "cml_pair_i", "cml_pair_q"):
        start = text.index(f".subckt {cell} ")
        stop = text.index(f".ends {cell}\n", start)
        body = text[start:stop]
        body, pairs = re.subn(r"^XMA OUTN INP CS ", "XMA DA INP PS ", body, flags=re.M)
        body, others = re.subn(r"^XMB OUTP INN CS ", "XMB DB INN PS ", body, flags=re.M)
        if (pairs, others) != (1, 1):
            raise SystemExit(f"{cell} has no single pair to probe")
        body += "VPAIR CS PS 0\nVDA OUTN DA 0\nVDB OUTP DB 0\n"
        text = text[:start] + body + text[stop:]
    return text


def deck(corner, code, finj, drive, stop, cells, reference, step=PRINT_STEP):
    """A tran deck of the benches' ILRO, band code and sources at one injection frequency."""
    mos, res, cap, temperature, vdd = benches.corners()[corner]
    bits = [code >> bit & 1 for bit in (2, 1, 0)]
    lines = [
        "ILRO lock study: probed currents at one injection frequency",
        f".lib cornerMOSlv.lib {mos}", f".lib cornerRES.lib {res}", f".lib cornerCAP.lib {cap}",
        f".temp {temperature:g}", f".param vdd={vdd:g}",
        f".param finj={finj:.9g} duty=0.5 ripple=0 inject=1",
        ".include testbench.inc",
        f".param b2={bits[0]} b1={bits[1]} b0={bits[2]} drive={drive}",
        cells,
        ".control",
        f"tran {step:g} {stop:g}",
        "wrdata probes.txt " + " ".join(VECTORS.values()),
        ".endc",
        ".end",
    ]
    return "\n".join(benches.expand("\n".join(lines), benches.BENCHES, {"load_ref.spice": reference})) + "\n"


def run(job):
    """{vector: values} of one run; the pair's currents are turned to flow from the pair into its tail."""
    folder, corner, code, finj, drive, stop, cells, reference, *step = job
    spice.run(folder, deck(corner, code, finj, drive, stop, cells, reference, *step), init=(benches.SOLVER,))
    columns = spice.read_columns(Path(folder) / "probes.txt")
    found = {"time": columns[0]} | {name: columns[2 * index + 1] for index, name in enumerate(VECTORS)}
    for name in ("pair_s1", "pair_s3", "pair_s2"):
        found[name] = -found[name]
    return found


def rising(time, values, start):
    keep = np.where((time[:-1] >= start) & (values[:-1] < 0) & (values[1:] >= 0))[0]
    return time[keep] - values[keep] * (time[keep + 1] - time[keep]) / (values[keep + 1] - values[keep])


def harmonic(time, values, frequency, start, stop):
    """Complex amplitude of values at frequency over start to stop, by the trapezoid rule on the run's own steps."""
    keep = (time >= start) & (time <= stop)
    t, v = time[keep], values[keep]
    return 2 * np.trapezoid(v * np.exp(-2j * math.pi * frequency * t), t) / (t[-1] - t[0])


def mean(time, values, start, stop):
    keep = (time >= start) & (time <= stop)
    return np.trapezoid(values[keep], time[keep]) / (time[keep][-1] - time[keep][0])


def measure(found, output_hz):
    """Figures of one run over its last whole output periods; output_hz None for a free-running run."""
    time = found["time"]
    stop = time[-1]
    crossings = rising(time, found["out_i"], stop - WINDOW)
    if len(crossings) < 3:
        raise spice.SimulationError("the ring gives fewer than three rising crossings")
    measured = (len(crossings) - 1) / (crossings[-1] - crossings[0])
    locked = None
    frequency = measured
    if output_hz:
        period = 1 / output_hz
        residual = crossings - crossings[0] - period * np.arange(len(crossings))
        expected = WINDOW / period
        locked = abs(len(crossings) - expected) <= 1 and np.ptp(residual) / period <= SPREAD_LIMIT
        frequency = output_hz
    periods = math.floor((crossings[-1] - (stop - WINDOW)) * frequency)
    start, end = crossings[-1] - periods / frequency, crossings[-1]
    figures = {"frequency": measured, "locked": locked}
    reference = harmonic(time, found["out_i"], frequency, start, end)
    figures["amplitude_i"] = abs(reference)
    figures["amplitude_s2"] = abs(harmonic(time, found["s2"], frequency, start, end))
    for name in ("units_true", "units_complement", "pair_s1", "pair_s3", "pair_s2"):
        figures[f"{name}_mean"] = mean(time, found[name], start, end)
        second = harmonic(time, found[name], 2 * frequency, start, end)
        figures[f"{name}_second"] = abs(second)
        # the second harmonic's phase against twice the output's fundamental
        figures[f"{name}_phase"] = (math.degrees(np.angle(second) - 2 * np.angle(reference)) + 180) % 360 - 180
    differential = found["drain_a_s1"] - found["drain_b_s1"]
    figures["pair_s1_first"] = abs(harmonic(time, differential, frequency, start, end))
    figures["cs1_mean"] = mean(time, found["cs1"], start, end)
    figures["cs1_second"] = abs(harmonic(time, found["cs1"], 2 * frequency, start, end))
    figures["cs1_low"] = float(np.min(found["cs1"][time >= start]))
    figures["gate_swing"] = float(np.ptp(found["gate_a"][time >= start]))
    return figures


def locked(found, output_hz):
    """Whether a run holds the bench's lock: its rising crossings over the window number the periods
    give or take one and keep within SPREAD_LIMIT of a period of the injection's grid."""
    time = found["time"]
    crossings = rising(time, found["out_i"], time[-1] - WINDOW)
    if len(crossings) < 2:
        return False
    period = 1 / output_hz
    residual = crossings - crossings[0] - period * np.arange(len(crossings))
    return abs(len(crossings) - WINDOW / period) <= 1 and np.ptp(residual) / period <= SPREAD_LIMIT


def bisect_edge(job):
    """The last locked output frequency on one side, bisected in ratio between good and bad as the lock bench does."""
    folder, corner, code, drive, good, bad, cells, reference, count = job
    for step in range(count):
        trial = math.sqrt(good * bad)
        found = run((folder / f"step{step}", corner, code, 2 * trial, drive, SETTLE + WINDOW, cells, reference))
        good, bad = (trial, bad) if locked(found, trial) else (good, trial)
    return good


def with_sines(cells, true_a, complement_a):
    """cells with sine currents at the injection frequency from CS1 and, inverted, from CS3 to VSSA."""
    sources = f"ISINE1 CS1 VSSA sin(0 {true_a:g} {{finj}})\nISINE3 CS3 VSSA sin(0 {-complement_a:g} {{finj}})\n"
    return cells.replace(".ends ilro", sources + ".ends ilro", 1)


def ideal_edges(arguments, sizing, cells, reference, folder, free_hz):
    """Both edges with the inputs held at their mean and sine currents in the tails of S1 and S3, against
    the model's window for the same currents at the calibration's point."""
    true_a, complement_a = (value * 1e-6 for value in arguments.sines)
    calibrated = ilro.corner_point(sizing, arguments.corner, code=arguments.code, static=True)
    ring, tails = calibrated["ring"], calibrated["tails"]
    share = ilro.source_share(sizing, calibrated)
    coupling = model.injection_coupling(ring["cycle"], ring["exponent"])
    width = (true_a / tails["S1"] + complement_a / tails["S3"]) * coupling * share
    span = width * 0.8 + 0.01
    jobs = [(folder / f"sines_{name}", arguments.corner, arguments.code, 0, free_hz, free_hz * (1 + side * span),
             with_sines(cells, true_a, complement_a), reference, arguments.bisections) for name, side in (("low", -1), ("high", 1))]
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        found = [value / free_hz - 1 for value in pool.map(bisect_edge, jobs)]
    print(f"{arguments.corner}, code {arguments.code}: calibrated {free_hz / 1e9:.4f} GHz in ngspice; sines of {true_a * 1e6:g} uA"
          f" in S1's tail of {tails['S1'] * 1e6:.1f} uA and {complement_a * 1e6:g} uA in S3's of {tails['S3'] * 1e6:.1f} uA")
    print(f"model: coupling {coupling:.4f}, share {share:.3f}, window {width:.2%}; ngspice: {found[0]:+.2%} to {found[1]:+.2%},"
          f" window {found[1] - found[0]:.2%}, the model {width / (found[1] - found[0]) - 1:+.1%} apart")


def with_pulse(cells, node, amplitude, at):
    """cells with one current pulse of PULSE_WIDTH from node to VSSA at time at."""
    source = f"IKICK {node} VSSA pulse(0 {amplitude:g} {at:.6g} 2p 2p {PULSE_WIDTH - 2e-12:g} 1)\n"
    return cells.replace(".ends ilro", source + ".ends ilro", 1)


def phase_response(arguments, sizing, cells, reference, folder):
    """The free-running ring's phase advance for a short current pulse added to the tail of S1 and of S3, at
    PULSE_PHASES points of the period from a rising crossing of S1, against the model's."""
    common = (arguments.corner, arguments.code, 4e9, 0, PULSE_STOP)
    found = run((folder / "pulse_reference", *common, cells, reference, PULSE_STEP))
    time, values = found["time"], found["out_i"]
    reference_crossings = rising(time, values, 0.0)
    start = reference_crossings[np.searchsorted(reference_crossings, PULSE_AT)]
    late = reference_crossings[reference_crossings > PULSE_STOP - PULSE_MEASURE]
    period = float(np.mean(np.diff(late)))
    charge = arguments.pulse_ua * 1e-6 * PULSE_WIDTH
    jobs, labels = [], []
    for node in ("CS1", "CS3"):
        for index in range(PULSE_PHASES):
            # the pulse's middle at the phase
            at = start + index / PULSE_PHASES * period - PULSE_WIDTH / 2
            jobs.append((folder / f"pulse_{node}_{index}", *common, with_pulse(cells, node, arguments.pulse_ua * 1e-6, at), reference, PULSE_STEP))
            labels.append((node, index))
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        runs = list(pool.map(run, jobs))
    # the phase advance, in radians per unit of charge over a period (A)
    response = {"CS1": np.zeros(PULSE_PHASES), "CS3": np.zeros(PULSE_PHASES)}
    for (node, index), kicked in zip(labels, runs):
        crossings = rising(kicked["time"], kicked["out_i"], PULSE_STOP - PULSE_MEASURE)
        count = min(len(crossings), len(late))
        shift = float(np.mean(late[:count] - crossings[:count]))
        response[node][index] = 2 * math.pi * shift / period / (charge / period)

    calibrated = ilro.corner_point(sizing, arguments.corner, code=arguments.code, static=True)
    ring, tails = calibrated["ring"], calibrated["tails"]
    cycle = ring["cycle"]
    pulled = cycle["share"] - (1 - ring["exponent"]) * cycle["driven"] * cycle["share_slope"]
    samples = len(pulled)
    model_response = 2 * math.pi * cycle["response"] * pulled / cycle["speed"] / ring["tail"]
    angles = 2 * math.pi * np.arange(PULSE_PHASES) / PULSE_PHASES
    print(f"{arguments.corner}, code {arguments.code}: free-running period {period * 1e12:.1f} ps, pulses of {arguments.pulse_ua:g} uA for"
          f" {PULSE_WIDTH * 1e12:g} ps; phase advance in rad per A of charge over a period, from S1's rising crossing")
    print(f"{'phase deg':>9} {'S1 tail':>8} {'S3 tail':>8} {'model S1':>8} {'model S3':>8}")
    for index in range(PULSE_PHASES):
        # S3 lies a quarter period behind S1
        at = index * samples // PULSE_PHASES
        print(f"{360 * index / PULSE_PHASES:9.1f} {response['CS1'][index]:8.1f} {response['CS3'][index]:8.1f}"
              f" {model_response[at]:8.0f} {model_response[(at - samples // 4) % samples]:8.0f}")
    second = {node: np.mean(values * np.exp(2j * angles)) for node, values in response.items()}
    modelled = np.mean(model_response * np.exp(2j * 2 * math.pi * np.arange(samples) / samples))
    print(f"second harmonic: S1 {abs(second['CS1']):.0f} at {math.degrees(np.angle(second['CS1'])):.0f} deg,"
          f" S3 {abs(second['CS3']):.0f} at {math.degrees(np.angle(second['CS3'])):.0f} deg;"
          f" model {abs(modelled):.0f} at {math.degrees(np.angle(modelled)):.0f} deg on each, without the CS share")
    if arguments.sines:
        true_a, complement_a = (value * 1e-6 for value in arguments.sines)
        # a current at the rate of a charge per period moves the frequency by the response over 2 pi
        half = abs(true_a * second["CS1"] - complement_a * second["CS3"]) / (2 * math.pi)
        print(f"sines of {true_a * 1e6:g} and {complement_a * 1e6:g} uA: a window of {2 * half:.2%} from these responses")


def ring_run(job):
    """Rising crossings of S1 in the four equal stages of chaqir prove's ring, with an optional pulse into CS1."""
    folder, sizing, corner, at, amplitude, nodes = job
    stage = netlist.cml_pair({"kit": "ihp-sg13g2", "cml_pair": sizing["cml_pair"]}, "chaqir prove")
    # ngspice stops some of these runs with a vanishing step at their very end, so those run again 1 ps longer
    for stop in (PULSE_STOP, PULSE_STOP + 1e-12):
        text = prove.deck(sizing, corner, stop=stop, step=PULSE_STEP)
        if at is not None:
            text = text.replace("\n.ic ", f"\nIKICK {nodes} pulse(0 {amplitude:g} {at:.6g} 2p 2p {PULSE_WIDTH - 2e-12:g} 1)\n.ic ", 1)
        try:
            spice.run(folder, text, {"cml_pair.spice": stage}, init=(benches.SOLVER,))
            break
        except spice.SimulationError:
            if stop > PULSE_STOP:
                raise
    time, values = spice.read_columns(Path(folder) / "ring.txt")[:2]
    return rising(time, values, 0.0)


def ring_response(arguments, sizing, folder):
    """The phase response of four equal stages of the record's pair on ideal tails of the ILRO's mean
    calibrated tail, without the I and Q loads, against the model's for the same ring."""
    calibrated = ilro.corner_point(sizing, arguments.corner, code=arguments.code, static=True)
    ring_sizing = {"cml_pair": sizing["cml_pair"], "tail_a": round(calibrated["ring"]["tail"], 7), "band_code": arguments.code,
                   "load_f": 0.0, "wiring_f": 0.0}
    _, corner_res, _ = ilro.CORNERS[arguments.corner]
    ring = model.ring(ring_sizing, ilro.table_for(arguments.corner), corner_res=corner_res)
    # a tail pulse draws from CS1; an output pulse flows into S1P and out of S1N
    nodes = {"tail": "CS1 0", "output": "S1N S1P"}[arguments.kick]
    free = ring_run((folder / "ring_reference", ring_sizing, arguments.corner, None, 0.0, nodes))
    start = free[np.searchsorted(free, PULSE_AT)]
    late = free[free > PULSE_STOP - PULSE_MEASURE]
    period = float(np.mean(np.diff(late)))
    charge = arguments.ring_pulse_ua * 1e-6 * PULSE_WIDTH
    jobs = [(folder / f"ring_{arguments.kick}_{index}", ring_sizing, arguments.corner,
             start + index / PULSE_PHASES * period - PULSE_WIDTH / 2, arguments.ring_pulse_ua * 1e-6, nodes) for index in range(PULSE_PHASES)]
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        runs = list(pool.map(ring_run, jobs))
    response = []
    for crossings in runs:
        crossings = crossings[crossings > PULSE_STOP - PULSE_MEASURE]
        count = min(len(crossings), len(late))
        response.append(2 * math.pi * float(np.mean(late[:count] - crossings[:count])) / charge)
    response = np.array(response)
    cycle = ring["cycle"]
    pulled = cycle["share"] - (1 - ring["exponent"]) * cycle["driven"] * cycle["share_slope"]
    samples = len(pulled)
    # the output pulse moves S1's differential current by twice its height, the tail pulse by its height times pulled
    weight = pulled if arguments.kick == "tail" else 2.0
    modelled = 2 * math.pi * cycle["response"] * weight / cycle["speed"] / ring["tail"]
    print(f"{arguments.kick} pulses, {arguments.corner}, four equal stages on {ring['tail'] * 1e6:.1f} uA ideal tails, band code {arguments.code}:"
          f" {1 / period / 1e9:.4f} GHz in ngspice, {ring['frequency'] / 1e9:.4f} GHz in the model;"
          f" phase advance in rad per A of charge over a period, from S1's rising crossing")
    print(f"{'phase deg':>9} {'ngspice':>8} {'model':>8}")
    for index in range(PULSE_PHASES):
        print(f"{360 * index / PULSE_PHASES:9.1f} {response[index]:8.0f} {modelled[index * samples // PULSE_PHASES]:8.0f}")
    # a tail pulse acts through the second harmonic of the response, an output pulse through its fundamental
    order = 2 if arguments.kick == "tail" else 1
    angles = 2 * math.pi * np.arange(PULSE_PHASES) / PULSE_PHASES
    found = np.mean(response * np.exp(1j * order * angles))
    expected = np.mean(modelled * np.exp(1j * order * 2 * math.pi * np.arange(samples) / samples))
    print(f"mean: ngspice {np.mean(response):.0f}, model {np.mean(modelled):.0f}; harmonic {order}: ngspice {abs(found):.0f} at"
          f" {math.degrees(np.angle(found)):.0f} deg, model {abs(expected):.0f} at {math.degrees(np.angle(expected)):.0f} deg"
          f" without the CS share, {abs(expected) / abs(found) - 1:+.1%} apart")
    if arguments.kick == "tail":
        stage, operating = ring_sizing["cml_pair"], ring["bias"]
        table = ilro.table_for(arguments.corner)
        gate_source, _, junction, _ = model.device_capacitances(stage, operating)
        per_um = table.at(stage["tail_l"], 0.5, min(max(operating["source"], 0.0), 1.2), 0.0)["Cdb"]
        capacitance = 2 * (gate_source + junction) + per_um * stage["tail_w"]
        for name, conductance in (("both devices at balance", 2 * operating["gm"]),
                                  ("one device at the whole tail", model.switched_gm(stage, operating, table))):
            admittance = 2 * math.pi * 2 * ring["frequency"] * capacitance / conductance
            print(f"the model's CS share with {name}: {1 / math.hypot(1, admittance):.3f}, lagging {math.degrees(math.atan(admittance)):.1f} deg")


def edges(arguments, sizing, cells, reference, folder, free_hz):
    """Model and ngspice edges at each drive, the input swing scaled in both."""
    print(f"{arguments.corner}, code {arguments.code}: calibrated {free_hz / 1e9:.4f} GHz in ngspice")
    print(f"{'drive':>5} {'model low':>9} {'high':>7} {'width':>6} {'ngspice low':>11} {'high':>7} {'width':>6} {'apart':>6}")
    for drive in arguments.drives:
        scaled = dict(sizing, injection=dict(sizing["injection"], swing=sizing["injection"]["swing"] * drive))
        low, high = model_figures(scaled, arguments.corner, arguments.code)["edges"]
        span = max(abs(low), abs(high)) * 1.6 + 0.01
        jobs = [(folder / f"drive{drive:g}_{name}", arguments.corner, arguments.code, drive, free_hz * (1 + centre),
                 free_hz * (1 + centre + side * span), cells, reference, arguments.bisections)
                for name, side, centre in (("low", -1, (low + high) / 2), ("high", 1, (low + high) / 2))]
        with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            found = [value / free_hz - 1 for value in pool.map(bisect_edge, jobs)]
        width = (high - low, found[1] - found[0])
        print(f"{drive:5.2f} {low:+9.2%} {high:+7.2%} {width[0]:6.2%} {found[0]:+11.2%} {found[1]:+7.2%} {width[1]:6.2%}"
              f" {width[0] / width[1] - 1:+6.1%}", flush=True)


def model_figures(sizing, corner, code):
    calibrated = ilro.corner_point(sizing, corner, code=code, static=True)
    locked = ilro.corner_point(sizing, corner, code=code)
    injected, tails, ring = locked["injected"], locked["tails"], locked["ring"]
    share = ilro.source_share(sizing, locked)
    return {
        "calibrated": calibrated["frequency"], "switching": locked["frequency"], "edges": ilro.lock_edges(calibrated, locked),
        "units_true_second": injected["true"][1], "units_complement_second": injected["complement"][1],
        "units_true_mean": injected["true"][0], "units_complement_mean": injected["complement"][0],
        "tails": tails, "share": share, "amplitude": ring["amplitude"],
        "coupling": model.injection_coupling(ring["cycle"], ring["exponent"]),
        "gate_swing": ilro.gate_swing(sizing, ilro.table_for(corner), locked["levels"]["true"], locked["source"]),
        "source": locked["source"],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="ff_cold")
    parser.add_argument("--code", type=int, default=1)
    parser.add_argument("--offsets", type=float, nargs="+", default=[-10.5, -10.0, 2.5, 10.0, 15.0, 15.6],
                        help="output frequencies as percent from the ngspice calibrated frequency")
    parser.add_argument("--drives", type=float, nargs="*", default=[],
                        help="input swing scales at which both edges are bisected, instead of the probed runs")
    parser.add_argument("--bisections", type=int, default=7)
    parser.add_argument("--sines", type=float, nargs=2, metavar=("TRUE_UA", "COMPLEMENT_UA"),
                        help="sine currents in the tails of S1 and S3 with the inputs at their mean, instead of the probed runs")
    parser.add_argument("--pulse-ua", type=float,
                        help="the free-running ring's phase response to current pulses of this height, instead of the probed runs")
    parser.add_argument("--ring-pulse-ua", type=float,
                        help="the same for four equal stages of the record's pair on ideal tails")
    parser.add_argument("--kick", choices=("tail", "output"), default="tail", help="where the equal stages' pulse goes")
    parser.add_argument("--record", default="designs/ilro.toml")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--folder", default="build/lock_edge")
    arguments = parser.parse_args(argv)

    sizing = record.load(ROOT / arguments.record)
    cells = probed(sizing)
    reference = netlist.load_reference(sizing)
    folder = Path(arguments.folder) / f"{arguments.corner}_{arguments.code}"
    stop = SETTLE + WINDOW

    if arguments.ring_pulse_ua:
        ring_response(arguments, sizing, folder)
        return 0
    if arguments.pulse_ua:
        phase_response(arguments, sizing, cells, reference, folder)
        return 0

    # the calibration's run: inputs at their mean level
    free = measure(run((folder / "free", arguments.corner, arguments.code, 4e9, 0, stop, cells, reference)), None)
    free_hz = free["frequency"]
    if arguments.drives:
        edges(arguments, sizing, cells, reference, folder, free_hz)
        return 0
    if arguments.sines:
        ideal_edges(arguments, sizing, cells, reference, folder, free_hz)
        return 0
    jobs = [(folder / f"{offset:+g}", arguments.corner, arguments.code, 2 * free_hz * (1 + offset / 100), 1, stop, cells, reference)
            for offset in arguments.offsets]
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        runs = list(pool.map(run, jobs))
    locked = [measure(found, job[3] / 2) for found, job in zip(runs, jobs)]

    predicted = model_figures(sizing, arguments.corner, arguments.code)
    low, high = predicted["edges"]
    print(f"{arguments.corner}, code {arguments.code}: calibrated {free_hz / 1e9:.4f} GHz in ngspice, "
          f"{predicted['calibrated'] / 1e9:.4f} GHz in the model; model edges {low:+.2%} to {high:+.2%}")
    print(f"model: units' second harmonic {predicted['units_true_second'] * 1e6:.1f} / {predicted['units_complement_second'] * 1e6:.1f} uA"
          f" (true / complement), mean {predicted['units_true_mean'] * 1e6:.1f} / {predicted['units_complement_mean'] * 1e6:.1f} uA,"
          f" share into the pair {predicted['share']:.3f}, tails S1 {predicted['tails']['S1'] * 1e6:.1f} S3 {predicted['tails']['S3'] * 1e6:.1f}"
          f" S2 {predicted['tails']['S2'] * 1e6:.1f} uA, differential peak {predicted['amplitude'] * 1e3:.0f} mV,"
          f" gate swing {predicted['gate_swing'] * 1e3:.0f} mV, CS {predicted['source'] * 1e3:.0f} mV")
    header = (f"{'offset':>7} {'locked':>6} {'out I mV':>8} {'S2 mV':>6} {'units T':>7} {'units C':>7} {'pair S1':>7} {'pair S3':>7}"
              f" {'phase T':>7} {'phase C':>7} {'mean T':>6} {'mean C':>6} {'S1 mean':>7} {'S3 mean':>7} {'S2 mean':>7}"
              f" {'CS1 mV':>6} {'CS1 2f':>6} {'CS1 low':>7} {'gate mV':>7}")
    print("second harmonics and means in uA, phases in deg against twice the I output's fundamental")
    print(header)
    rows = [("free", free)] + [(f"{offset:+g}%", figures) for offset, figures in zip(arguments.offsets, locked)]
    for name, figures in rows:
        state = "-" if figures["locked"] is None else ("yes" if figures["locked"] else "no")
        print(f"{name:>7} {state:>6} {figures['amplitude_i'] * 1e3:8.0f} {figures['amplitude_s2'] * 1e3:6.0f}"
              f" {figures['units_true_second'] * 1e6:7.1f} {figures['units_complement_second'] * 1e6:7.1f}"
              f" {figures['pair_s1_second'] * 1e6:7.1f} {figures['pair_s3_second'] * 1e6:7.1f}"
              f" {figures['units_true_phase']:7.1f} {figures['units_complement_phase']:7.1f}"
              f" {figures['units_true_mean'] * 1e6:6.1f} {figures['units_complement_mean'] * 1e6:6.1f}"
              f" {figures['pair_s1_mean'] * 1e6:7.1f} {figures['pair_s3_mean'] * 1e6:7.1f} {figures['pair_s2_mean'] * 1e6:7.1f}"
              f" {figures['cs1_mean'] * 1e3:6.0f} {figures['cs1_second'] * 1e3:6.1f} {figures['cs1_low'] * 1e3:7.0f}"
              f" {figures['gate_swing'] * 1e3:7.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
