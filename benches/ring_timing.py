#!/usr/bin/env python3
"""Wall time of a locked transient of a four-stage ring, with the schematic stage and with Magic's extracted stage.

Run from the repository root after signoff's pex:  .venv/bin/python benches/ring_timing.py
"""

import argparse
import hashlib
import json
import os
import re
import resource
import statistics
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from chaqir import netlist, record, spice  # noqa: E402

RECORD = ROOT / "designs" / "ilro.toml"
SCHEMATIC = Path("build/spice/cml_pair.spice")
EXTRACTED = Path("build/signoff/ilro/netlists/cml_pair.spice")
SIGNOFF_REPORT = Path("build/signoff/ilro/report.json")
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


class BenchError(RuntimeError):
    """A netlist or run that the bench cannot use."""


# netlists

def stage_netlists():
    """{deck name: netlist text}; the extraction must come from the schematic now built."""
    texts = {}
    for name, path in (("schematic", SCHEMATIC), ("extracted", EXTRACTED)):
        if not (ROOT / path).is_file():
            raise BenchError(f"{path} is missing (chaqir build, then signoff run signoff/ilro.toml --only pex)")
        texts[name] = (ROOT / path).read_text()

    # signoff records the hash of every input, so a stale extraction shows up here
    try:
        inputs = json.loads((ROOT / SIGNOFF_REPORT).read_text())["inputs"]
        extracted_from = inputs[str(SCHEMATIC)]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise BenchError(f"no hash of {SCHEMATIC} in {SIGNOFF_REPORT} ({error!r})") from None
    if hashlib.sha256(texts["schematic"].encode()).hexdigest() != extracted_from:
        raise BenchError(f"{EXTRACTED} was extracted from another {SCHEMATIC}; run signoff's pex again")
    return texts


MOS_MODEL = re.compile(r"sg13_(lv|hv)_[np]mos$", re.I)
RESISTOR_MODELS = {"rppd", "rsil", "rhigh"}
CAPACITOR_MODELS = {"cap_cmim", "cap_rfcmim"}


def device_counts(text, cell="cml_pair"):
    """(MOS, resistors, capacitors) inside the cell's subcircuit; any other element raises BenchError."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    counts = {"mos": 0, "resistor": 0, "capacitor": 0}
    inside = found = False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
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
            kind = ("mos" if MOS_MODEL.match(model) else "resistor" if model in RESISTOR_MODELS
                    else "capacitor" if model in CAPACITOR_MODELS else None)
        else:
            kind = {"m": "mos", "r": "resistor", "c": "capacitor"}.get(keyword[0])
        if kind is None:
            raise BenchError(f"unexpected element in {cell}: {line.strip()}")
        counts[kind] += 1
    if not found:
        raise BenchError(f"no subcircuit {cell} in the netlist")
    return counts["mos"], counts["resistor"], counts["capacitor"]


# decks

def header(title, included):
    return (f"{title}\n.lib cornerMOSlv.lib mos_tt\n.lib cornerRES.lib res_typ\n.lib cornerCAP.lib cap_typ\n"
            f".temp 27\n.include {included}\n")


def transient(outputs):
    listed = " ".join(outputs)
    return f".control\nsave {listed}\ntran {STEP:g} {STOP:g}\nwrdata wave.txt {listed}\n.endc\n.end\n"


def ring_deck(included, bias_width, bias_length, injection_hz=None):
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
            ".ic v(s1p)=1.2 v(s1n)=1.0\n" + transient(RING_OUTPUTS))


# measures

def differential(folder, count):
    """(time, first output minus second) from wave.txt, where wrdata writes a time column before every vector."""
    columns = spice.read_columns(Path(folder) / "wave.txt")
    if columns.shape[0] != 2 * count:
        raise BenchError(f"{folder}/wave.txt holds {columns.shape[0]} columns, not {2 * count}")
    return columns[0], columns[1] - columns[3]


def rising(time_axis, signal):
    """Interpolated times at which signal rises through zero, from SETTLE on."""
    below = np.flatnonzero((signal[:-1] < 0) & (signal[1:] >= 0))
    fraction = -signal[below] / (signal[below + 1] - signal[below])
    crossings = time_axis[below] + fraction * (time_axis[below + 1] - time_axis[below])
    return crossings[crossings >= SETTLE]


def frequency(crossings):
    if len(crossings) < 5:
        raise BenchError(f"{len(crossings)} rising crossings after {SETTLE * 1e9:g} ns, 5 needed")
    return (len(crossings) - 1) / (crossings[-1] - crossings[0])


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


# runs

def child_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def timed_run(folder, deck, files, count):
    """(wall seconds, CPU seconds, time, differential output) of one run; only one may run at a time."""
    wall, processor = time.perf_counter(), child_seconds()
    spice.run(folder, deck, files)
    wall, processor = time.perf_counter() - wall, child_seconds() - processor
    return (wall, processor) + differential(folder, count)


def free_running(folder, deck, files, count):
    _, _, time_axis, signal = timed_run(folder, deck, files, count)
    return frequency(rising(time_axis, signal))


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--folder", default=str(ROOT / "build" / "ring_timing"), help="run folders go under here")
    options = parser.parse_args()
    folder = Path(options.folder)

    texts = stage_netlists()
    counts = {name: device_counts(text) for name, text in texts.items()}
    sizing = record.load(RECORD)
    sizes = netlist.injection_sizes(sizing)
    files = {name: {f"cml_pair_{name}.spice": text} for name, text in texts.items()}

    def deck(name, injection_hz=None):
        return ring_deck(f"cml_pair_{name}.spice", sizes["finger_w"], sizes["tail_l"], injection_hz)

    # free-running rings, two at once
    with ThreadPoolExecutor(2) as pool:
        jobs = {name: pool.submit(free_running, folder / f"{name}_free", deck(name), files[name], len(RING_OUTPUTS))
                for name in texts}
        free_hz = {name: job.result() for name, job in jobs.items()}
    for name, hz in free_hz.items():
        print(f"free-running {name}: {hz / 1e9:.4f} GHz")

    # each ring at twice its own frequency, and the extracted one at the schematic's as well, which it need not follow
    cases = {"schematic": ("schematic", 2 * free_hz["schematic"], "schematic"),
             "extracted": ("extracted", 2 * free_hz["extracted"], "extracted_own"),
             "extracted, schematic's injection": ("extracted", 2 * free_hz["schematic"], "extracted")}
    decks = {case: deck(name, hz) for case, (name, hz, _) in cases.items()}
    print(f"injection: {AMPLITUDE * 1e6:g} uA into CS1 and its complement into CS3")

    # timed runs one at a time, the cases taking turns
    seconds = {case: [] for case in cases}
    processor = {case: [] for case in cases}
    results = {case: [] for case in cases}
    print(f"load average before timing: {os.getloadavg()[0]:.2f}")
    for attempt in range(RUNS):
        for case, (name, hz, place) in cases.items():
            wall, used, time_axis, signal = timed_run(folder / place, decks[case], files[name], len(RING_OUTPUTS))
            seconds[case].append(wall)
            processor[case].append(used)
            results[case].append(judge_lock(time_axis, signal, hz / 2))
            print(f"{case} run {attempt + 1}: {wall:.2f} s wall, {used:.2f} s CPU")
    print(f"load average after timing: {os.getloadavg()[0]:.2f}")

    rows = []
    for case, (name, hz, _) in cases.items():
        last = results[case][-1]
        locked = all(result["counted"] for result in results[case])
        on_grid = all(result["on_grid"] for result in results[case])
        mos, resistors, capacitors = counts[name]
        rows.append([case, f"{hz / 1e9:.4f}", f"{statistics.median(seconds[case]):.2f}",
                     " ".join(f"{value:.2f}" for value in seconds[case]),
                     f"{statistics.median(processor[case]):.2f}", str(mos), str(resistors), str(capacitors),
                     f"{last['crossings']} / {last['expected']:.2f}", "yes" if locked else "no",
                     "yes" if on_grid else "no", f"{last['output_hz'] / 1e9:.4f}"])
    titles = ["deck", "injection GHz", "wall s (median)", "wall s (runs)", "CPU s (median)", "MOS", "resistors",
              "capacitors", "crossings / expected", "locked", "on grid", "output GHz"]
    widths = [max(len(row[column]) for row in rows + [titles]) for column in range(len(titles))]
    for row in [titles] + rows:
        print("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip())
    for case in cases:
        if case != "schematic":
            ratio = statistics.median(seconds[case]) / statistics.median(seconds["schematic"])
            print(f"{case} / schematic wall time: {ratio:.2f}")
    return 0 if all(row[9] == "yes" for row in rows[:2]) else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, BenchError) as error:
        print(error, file=sys.stderr)
        sys.exit(1)
