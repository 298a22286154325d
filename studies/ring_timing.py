#!/usr/bin/env python3
"""Wall time of a locked four-stage ring with the schematic stage and two extractions, with the sparse solver and KLU."""

import argparse
import hashlib
import json
import os
import resource
import statistics
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from chaqir import extraction as reduction  # noqa: E402
from chaqir import netlist, record, spice  # noqa: E402

RECORD = ROOT / "designs" / "ilro.toml"
SCHEMATIC = Path("build/spice/cml_pair.spice")
EXTRACTED = Path("build/signoff/ilro/netlists/cml_pair.spice")
SIGNOFF_REPORT = Path("build/signoff/ilro/report.json")
REDUCED = Path("build/extract_try/reduced/cml_pair.spice")
REDUCED_INPUTS = "inputs.json"
NETLISTS = ("schematic", "extracted", "reduced")
SOLVERS = ("sparse", "klu")
VDD = 1.2
TAIL_BIAS = 50e-6
LOAD = 10e-15
AMPLITUDE = 200e-6
EDGE = 30e-12
STEP = 10e-12
STOP = 30e-9
SETTLE = 10e-9
RUNS = 3
RING_OUTPUTS = ["v(s1p)", "v(s1n)", "v(s3p)", "v(s3n)"]
SOLVER_LINE = {"sparse": "Using SPARSE", "klu": "Using KLU"}

# the reduced netlist against signoff's extraction, and KLU against the sparse solver on the extracted ring
SPEEDUP = 2.0
FREQUENCY_MATCH = 3e-3
QUADRATURE_MATCH_DEG = 0.1
SOLVER_SHIFT_S = 1e-15
SOLVER_FREQUENCY_MATCH = 1e-3


class BenchError(RuntimeError):
    """A netlist or run that the bench cannot use."""


# netlists

def stage_netlists(paths=None, report=SIGNOFF_REPORT):
    """{netlist name: text}; both extractions must come from the schematic now built."""
    paths = {"schematic": SCHEMATIC, "extracted": EXTRACTED, "reduced": REDUCED} | (paths or {})
    texts = {}
    for name in NETLISTS:
        path = ROOT / paths[name]
        if not path.is_file():
            raise BenchError(f"{paths[name]} is missing (chaqir build, signoff run signoff/ilro.toml --only pex, "
                             "then python -m chaqir.extraction)")
        texts[name] = path.read_text()
    schematic_hash = hashlib.sha256(texts["schematic"].encode()).hexdigest()

    # signoff records the hash of every input, so a stale extraction shows up here
    try:
        inputs = json.loads((ROOT / report).read_text())["inputs"]
        extracted_from = inputs[str(SCHEMATIC)]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise BenchError(f"no hash of {SCHEMATIC} in {report} ({error!r})") from None
    if schematic_hash != extracted_from:
        raise BenchError(f"{paths['extracted']} was extracted from another {SCHEMATIC}; run signoff's pex again")

    recorded = (ROOT / paths["reduced"]).parent / REDUCED_INPUTS
    try:
        reduced_from = json.loads(recorded.read_text())["schematic"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise BenchError(f"no hash of the schematic in {recorded} ({error!r})") from None
    if schematic_hash != reduced_from:
        raise BenchError(f"{paths['reduced']} was extracted from another {SCHEMATIC}; run python -m chaqir.extraction again")
    return texts


CAPACITOR_MODELS = {"cap_cmim", "cap_rfcmim"}


def device_counts(text, cell="cml_pair"):
    """(MOS, resistors, capacitors) inside the cell's subcircuit; any other element raises BenchError."""
    counts = {"mos": 0, "resistor": 0, "capacitor": 0}
    inside = found = False
    for words in reduction.cards(text):
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell
            found = found or inside
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if keyword.startswith("x"):
            names = [word for word in words[1:] if "=" not in word]
            model = names[-1].lower() if len(names) > 1 else ""
            kind = ("mos" if reduction.MOS_MODEL.match(model) else "resistor" if model in reduction.RESISTOR_MODELS
                    else "capacitor" if model in CAPACITOR_MODELS else None)
        else:
            kind = {"m": "mos", "r": "resistor", "c": "capacitor"}.get(keyword[0])
        if kind is None:
            raise BenchError(f"unexpected element in {cell}: {' '.join(words)}")
        counts[kind] += 1
    if not found:
        raise BenchError(f"no subcircuit {cell} in the netlist")
    return counts["mos"], counts["resistor"], counts["capacitor"]


# decks

def header(title, included):
    return (f"{title}\n.lib cornerMOSlv.lib mos_tt\n.lib cornerRES.lib res_typ\n.lib cornerCAP.lib cap_typ\n"
            f".temp 27\n.include {included}\n")


def transient(outputs, solver="sparse"):
    listed = " ".join(outputs)
    return (f".control\noption {solver}\nsave {listed}\ntran {STEP:g} {STOP:g}\nwrdata wave.txt {listed}\n"
            ".endc\n.end\n")


def ring_deck(included, bias_width, bias_length, injection_hz=None, solver="sparse"):
    """Four stages, S4 crossed into S1, with the injection pulses at injection_hz (None leaves them at zero)."""
    lines = [f"VDD VDDA 0 {VDD:g}", f"VBAND BAND 0 {VDD:g}",
             f"IB VDDA VBTAIL {TAIL_BIAS:g}",
             f"XMBIAS VBTAIL VBTAIL 0 0 sg13_lv_nmos w={bias_width:g}u l={bias_length:g}u ng=1"]

    stages = [("S1", "S4N S4P"), ("S2", "S1P S1N"), ("S3", "S2P S2N"), ("S4", "S3P S3N")]
    for stage, inputs in stages:
        lines.append(f"X{stage} VDDA 0 {inputs} {stage}P {stage}N CS{stage[1]} VBTAIL BAND BAND BAND cml_pair")
    lines += [f"CL{node} {node} 0 {LOAD:g}" for node in ("S1P", "S1N", "S3P", "S3N")]

    if injection_hz is None:
        lines += ["IINJ1 CS1 0 0", "IINJ3 CS3 0 0"]
    else:
        cycle = 1 / injection_hz
        timing = f"0 {EDGE:g} {EDGE:g} {cycle / 2 - EDGE:.6e} {cycle:.6e}"
        lines += [f"IINJ1 CS1 0 pulse(0 {AMPLITUDE:g} {timing})",
                  f"IINJ3 CS3 0 pulse({AMPLITUDE:g} 0 {timing})"]

    return (header("ring of four cml_pair stages", included) + "\n".join(lines) + "\n"
            ".ic v(s1p)=1.2 v(s1n)=1.0\n" + transient(RING_OUTPUTS, solver))


# measures

def differential(folder, count):
    """(time, S1P minus S1N, S3P minus S3N) from wave.txt, where wrdata writes a time column before every vector."""
    columns = spice.read_columns(Path(folder) / "wave.txt")
    if columns.shape[0] != 2 * count:
        raise BenchError(f"{folder}/wave.txt holds {columns.shape[0]} columns, not {2 * count}")
    return columns[0], columns[1] - columns[3], columns[5] - columns[7]


def crossings(time_axis, signal, sense=1):
    """Interpolated times at which signal rises (sense 1) or falls (sense -1) through zero, from SETTLE on."""
    signal = sense * np.asarray(signal)
    below = np.flatnonzero((signal[:-1] < 0) & (signal[1:] >= 0))
    fraction = -signal[below] / (signal[below + 1] - signal[below])
    found = time_axis[below] + fraction * (time_axis[below + 1] - time_axis[below])
    return found[found >= SETTLE]


def rising(time_axis, signal):
    return crossings(time_axis, signal)


def frequency(crossings):
    if len(crossings) < 5:
        raise BenchError(f"{len(crossings)} rising crossings after {SETTLE * 1e9:g} ns, 5 needed")
    return (len(crossings) - 1) / (crossings[-1] - crossings[0])


def quadrature(time_axis, first, second):
    """Phase in deg by which second lags first, from the mean lag of each edge behind the same edge of first.

    Rising and falling edges are averaged, so a duty error in either output leaves the phase alone.
    """
    period = 1 / frequency(crossings(time_axis, first))
    lags = []
    for sense in (1, -1):
        leading, lagging = crossings(time_axis, first, sense), crossings(time_axis, second, sense)
        following = np.searchsorted(lagging, leading)
        kept = following < len(lagging)
        if kept.sum() < 4:
            raise BenchError(f"{kept.sum()} {'rising' if sense > 0 else 'falling'} edges of S3 after S1's, 4 needed")
        lags.append(np.mean(np.mod(lagging[following[kept]] - leading[kept], period)))
    return 180 * sum(lags) / period


def judge_lock(time_axis, signal, output_hz, spread=0.01, drift=1e-3):
    """Crossings from SETTLE to the end against output_hz over that window, and against a grid of its period.

    The grid test is that of schematic_check.lock at commit 5ef448d: a locked ring keeps every crossing within
    spread of a period of the grid, and its mean period within drift of the expected one.
    """
    crossings = rising(time_axis, signal)
    measured = frequency(crossings)
    expected = output_hz * (time_axis[-1] - SETTLE)
    residual = (crossings - crossings[0]) * output_hz
    residual = residual - np.round(residual)
    on_grid = abs(output_hz / measured - 1) < drift and np.ptp(residual) < spread
    return {"crossings": len(crossings), "expected": expected, "counted": abs(len(crossings) - expected) < 1,
            "on_grid": bool(on_grid), "output_hz": measured}


def largest_shift(first, second):
    """The largest difference between two runs' crossing times, taken in order; BenchError if their counts differ."""
    if len(first) != len(second) or not len(first):
        raise BenchError(f"{len(first)} crossings against {len(second)}")
    return float(np.max(np.abs(np.asarray(first) - np.asarray(second))))


def verdicts(figures):
    """{criterion: passed} of the reduced netlist against signoff's extraction, and of KLU against sparse."""
    return {"speedup": figures["speedup"] >= SPEEDUP,
            "frequency": figures["frequency_error"] <= FREQUENCY_MATCH,
            "quadrature": figures["quadrature_difference_deg"] <= QUADRATURE_MATCH_DEG,
            "solver_shift": figures["solver_shift_s"] <= SOLVER_SHIFT_S,
            "solver_frequency": figures["solver_frequency_error"] <= SOLVER_FREQUENCY_MATCH}


# runs

def child_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def timed_run(folder, deck, files, count, solver):
    """(wall seconds, CPU seconds, time, S1, S3) of one run; only one may run at a time."""
    wall, processor = time.perf_counter(), child_seconds()
    output = spice.run(folder, deck, files)
    wall, processor = time.perf_counter() - wall, child_seconds() - processor
    # a misspelt option leaves ngspice on its default solver without an error
    if SOLVER_LINE[solver] not in output + (Path(folder) / "deck.log").read_text():
        raise BenchError(f"{folder}/deck.log does not say '{SOLVER_LINE[solver]}'")
    return (wall, processor) + differential(folder, count)


def free_running(folder, deck, files, count, solver):
    """(frequency, rising crossings of S1) of a ring with no injection."""
    _, _, time_axis, first, _ = timed_run(folder, deck, files, count, solver)
    found = rising(time_axis, first)
    return frequency(found), found


def measure(folder, paths=None, report=SIGNOFF_REPORT, runs=RUNS, jobs=2, log=print):
    """Run every ring and return its figures; log takes the printed lines."""
    folder = Path(folder)
    texts = stage_netlists(paths, report)
    counts = {name: device_counts(text) for name, text in texts.items()}
    sizing = record.load(RECORD)
    sizes = netlist.injection_sizes(sizing)
    files = {name: {f"cml_pair_{name}.spice": text} for name, text in texts.items()}

    def deck(name, solver, injection_hz=None):
        return ring_deck(f"cml_pair_{name}.spice", sizes["finger_w"], sizes["tail_l"], injection_hz, solver)

    # free-running rings, jobs at once
    pairs = [(name, solver) for name in NETLISTS for solver in SOLVERS]
    with ThreadPoolExecutor(jobs) as pool:
        started = {pair: pool.submit(free_running, folder / f"{pair[0]}_{pair[1]}_free", deck(*pair), files[pair[0]],
                                     len(RING_OUTPUTS), pair[1]) for pair in pairs}
        free = {pair: job.result() for pair, job in started.items()}
    for (name, solver), (hz, _) in free.items():
        log(f"free-running {name}, {solver}: {hz / 1e9:.5f} GHz")

    # the reduced ring takes the extracted one's injection, so that the two differ only in the netlist
    injection = {"schematic": 2 * free["schematic", "sparse"][0], "extracted": 2 * free["extracted", "sparse"][0]}
    injection["reduced"] = injection["extracted"]
    decks = {pair: deck(*pair, injection[pair[0]]) for pair in pairs}
    log(f"injection: {AMPLITUDE * 1e6:g} uA into CS1 and its complement into CS3")

    # timed runs one at a time, the cases taking turns
    seconds = {pair: [] for pair in pairs}
    processor = {pair: [] for pair in pairs}
    results = {pair: [] for pair in pairs}
    log(f"load average before timing: {os.getloadavg()[0]:.2f}")
    for attempt in range(runs):
        for pair in pairs:
            wall, used, time_axis, first, third = timed_run(folder / "_".join(pair), decks[pair], files[pair[0]],
                                                            len(RING_OUTPUTS), pair[1])
            seconds[pair].append(wall)
            processor[pair].append(used)
            judged = judge_lock(time_axis, first, injection[pair[0]] / 2)
            judged["phase_deg"] = quadrature(time_axis, first, third)
            judged["rising"] = rising(time_axis, first)
            results[pair].append(judged)
            log(f"{pair[0]}, {pair[1]} run {attempt + 1}: {wall:.2f} s wall, {used:.2f} s CPU")
    log(f"load average after timing: {os.getloadavg()[0]:.2f}")

    simulated_ns = STOP * 1e9
    table = {}
    for pair in pairs:
        last = results[pair][-1]
        table[pair] = {"injection_hz": injection[pair[0]], "free_hz": free[pair][0],
                       "wall_s": statistics.median(seconds[pair]), "runs_s": seconds[pair],
                       "cpu_s": statistics.median(processor[pair]),
                       "s_per_ns": statistics.median(seconds[pair]) / simulated_ns,
                       "counts": counts[pair[0]], "crossings": last["crossings"], "expected": last["expected"],
                       "locked": all(result["counted"] for result in results[pair]),
                       "on_grid": all(result["on_grid"] for result in results[pair]),
                       "output_hz": last["output_hz"], "phase_deg": last["phase_deg"],
                       "deviation_deg": last["phase_deg"] - 90}

    shifts = {name: {"free": largest_shift(free[name, "sparse"][1], free[name, "klu"][1]),
                     "locked": largest_shift(results[name, "sparse"][-1]["rising"], results[name, "klu"][-1]["rising"])}
              for name in NETLISTS}
    figures = {"table": table, "shifts": shifts,
               "speedup": table["extracted", "klu"]["wall_s"] / table["reduced", "klu"]["wall_s"],
               "frequency_error": abs(free["reduced", "klu"][0] / free["extracted", "klu"][0] - 1),
               "quadrature_difference_deg": abs(table["reduced", "klu"]["phase_deg"]
                                                - table["extracted", "klu"]["phase_deg"]),
               "solver_shift_s": max(shifts["extracted"].values()),
               "solver_frequency_error": abs(free["extracted", "klu"][0] / free["extracted", "sparse"][0] - 1)}
    figures["verdicts"] = verdicts(figures)
    return figures


def print_figures(figures, log=print):
    table = figures["table"]
    rows = []
    for (name, solver), row in table.items():
        mos, resistors, capacitors = row["counts"]
        rows.append([name, solver, f"{row['free_hz'] / 1e9:.5f}", f"{row['injection_hz'] / 1e9:.4f}",
                     f"{row['wall_s']:.2f}", " ".join(f"{value:.2f}" for value in row["runs_s"]),
                     f"{row['cpu_s']:.2f}", f"{row['s_per_ns']:.3f}", str(mos), str(resistors), str(capacitors),
                     f"{row['crossings']} / {row['expected']:.2f}", "yes" if row["locked"] else "no",
                     "yes" if row["on_grid"] else "no", f"{row['output_hz'] / 1e9:.5f}",
                     f"{row['deviation_deg']:+.3f}"])
    titles = ["netlist", "solver", "free GHz", "injection GHz", "wall s (median)", "wall s (runs)", "CPU s (median)",
              "s per ns", "MOS", "resistors", "capacitors", "crossings / expected", "locked", "on grid",
              "output GHz", "S3 - 90 deg"]
    widths = [max(len(row[column]) for row in rows + [titles]) for column in range(len(titles))]
    for row in [titles] + rows:
        log("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip())

    for solver in SOLVERS:
        base = table["schematic", solver]["wall_s"]
        for name in NETLISTS[1:]:
            log(f"{name} / schematic wall time, {solver}: {table[name, solver]['wall_s'] / base:.2f}")
    for name in NETLISTS:
        log(f"{name} sparse / klu wall time: {table[name, 'sparse']['wall_s'] / table[name, 'klu']['wall_s']:.2f}")
    for name, shift in figures["shifts"].items():
        log(f"{name}, klu against sparse: crossings within {shift['free'] * 1e15:.3g} fs free-running, "
            f"{shift['locked'] * 1e15:.3g} fs locked")

    passed = figures["verdicts"]
    log(f"extracted / reduced wall time with klu: {figures['speedup']:.2f} (at least {SPEEDUP:g}): "
        f"{'pass' if passed['speedup'] else 'FAIL'}")
    log(f"reduced against extracted frequency with klu: {figures['frequency_error'] * 100:.3f}% "
        f"(at most {FREQUENCY_MATCH * 100:g}%): {'pass' if passed['frequency'] else 'FAIL'}")
    log(f"reduced against extracted quadrature with klu: {figures['quadrature_difference_deg']:.3f} deg "
        f"(at most {QUADRATURE_MATCH_DEG:g} deg): {'pass' if passed['quadrature'] else 'FAIL'}")
    log(f"extracted, klu against sparse: crossings within {figures['solver_shift_s'] * 1e15:.3g} fs "
        f"(at most {SOLVER_SHIFT_S * 1e15:g} fs): {'pass' if passed['solver_shift'] else 'FAIL'}, frequency "
        f"{figures['solver_frequency_error'] * 100:.4f}% (at most {SOLVER_FREQUENCY_MATCH * 100:g}%): "
        f"{'pass' if passed['solver_frequency'] else 'FAIL'}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--folder", default=str(ROOT / "build" / "ring_timing"), help="run folders go under here")
    parser.add_argument("--extracted", default=str(EXTRACTED), help="signoff's netlist of cml_pair")
    parser.add_argument("--report", default=str(SIGNOFF_REPORT), help="report.json of the signoff run that wrote it")
    parser.add_argument("--reduced", default=str(REDUCED), help="the netlist of chaqir.extraction")
    parser.add_argument("--runs", type=int, default=RUNS, help="timed runs of each case")
    parser.add_argument("--figures", help="JSON file for the figures")
    options = parser.parse_args()

    figures = measure(options.folder, {"extracted": Path(options.extracted), "reduced": Path(options.reduced)},
                      Path(options.report), options.runs)
    print_figures(figures)
    if options.figures:
        kept = dict(figures, table={" ".join(pair): row for pair, row in figures["table"].items()})
        Path(options.figures).write_text(json.dumps(kept, indent=1, default=float) + "\n")
    locked = all(row["locked"] for row in figures["table"].values())
    return 0 if locked and all(figures["verdicts"].values()) else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, BenchError) as error:
        print(error, file=sys.stderr)
        sys.exit(1)
