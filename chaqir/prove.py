"""The 10-sizing proof: the model's free-running frequency against ngspice on the schematic at tt."""

import argparse
import concurrent.futures
import math
import os
import sys
import tempfile
from pathlib import Path

import jinja2
import numpy as np

from . import model, netlist, spice, tables
from .layout.tech import snap

ROOT = Path(__file__).resolve().parent.parent
SEED = 2012
COUNT = 10
TOLERANCE = 0.15
LEAST = 8
AIM = 0.05
# settling before the frequency is read, and the least number of cycles read
SETTLE = 8e-9
CYCLES = 10
# draws allowed for each sizing kept
DRAWS_PER_SIZING = 50


def draw(seed=SEED, count=COUNT, table=None):
    """count ring sizings spread over the design space, each with a stage gain the model puts at 1.6 or more."""
    table = table or tables.load("tt")
    generator = np.random.default_rng(seed)
    found = []
    for _ in range(DRAWS_PER_SIZING * count):
        if len(found) == count:
            break
        fingers = int(generator.choice([2, 4]))
        stage = {
            "pair_w": snap(fingers * generator.uniform(1.5, 4.0)),
            "pair_l": snap(generator.uniform(0.13, 0.3)),
            "pair_fingers": fingers,
            "load_ohm": round(float(generator.uniform(500, 1100)), 1),
            "load_w": snap(generator.uniform(0.8, 1.5)),
            "tail_w": snap(generator.uniform(4.0, 12.0)),
            "tail_l": 0.5,
            "tail_fingers": 4,
            "band_l": snap(generator.uniform(2.0, 2.5)),
            "band_w": sorted(snap(generator.uniform(0.4, 2.0)) for _ in range(3)),
        }
        tail = float(generator.uniform(0.35e-3, 0.8e-3))
        sizing = {"cml_pair": stage, "reference_a": tail / stage["tail_fingers"],
                  "band_code": int(generator.integers(0, 8)), "load_f": 10e-15, "wiring_f": 0.0}
        if model.ring(sizing, table)["gain"] >= 1.6:
            found.append(sizing)
    if len(found) < count:
        raise model.ModelError(f"{DRAWS_PER_SIZING * count} draws gave {len(found)} sizings with a stage gain of 1.6, not {count}")
    return found


def deck(sizing, corner="tt", stop=20e-9, step=1e-12):
    mos, res, temp = spice.CORNERS[corner]
    stage = sizing["cml_pair"]
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(ROOT / "templates"), undefined=jinja2.StrictUndefined)
    # bit k of the code is BAND[k], which holds its band line at VDDA and turns its capacitors off
    band = [1.2 if sizing["band_code"] >> bit & 1 else 0.0 for bit in range(3)]
    return environment.get_template("ring_free.sp.j2").render(
        name=f"band code {sizing['band_code']}", mos=mos, res=res, temp=temp, vdd=1.2, iref=f"{sizing['reference_a']:.6g}",
        ref_w=snap(stage["tail_w"] / stage["tail_fingers"]), tail_l=stage["tail_l"], band=band,
        load_f=f"{sizing['load_f']:g}", kick_high=1.2, kick_low=1.0, step=f"{step:g}", stop=f"{stop:g}")


def frequency(times, volts, settle=SETTLE, cycles=CYCLES):
    """Mean frequency from rising zero crossings after settle; SimulationError with fewer than cycles."""
    keep = times > settle
    times, volts = times[keep], volts[keep]
    rising = np.where((volts[:-1] < 0) & (volts[1:] >= 0))[0]
    if len(rising) < cycles + 1:
        raise spice.SimulationError(f"{len(rising)} rising crossings after {settle * 1e9:g} ns, fewer than {cycles + 1}")
    at = times[rising] - volts[rising] * (times[rising + 1] - times[rising]) / (volts[rising + 1] - volts[rising])
    return (len(at) - 1) / (at[-1] - at[0])


def simulate(sizing, folder, corner="tt"):
    """Free-running frequency of the ring in ngspice, in Hz."""
    record = {"kit": "ihp-sg13g2", "cml_pair": sizing["cml_pair"]}
    spice.run(folder, deck(sizing, corner), {"cml_pair.spice": netlist.cml_pair(record, "chaqir prove")})
    times, volts = spice.read_columns(Path(folder) / "ring.txt")[:2]
    return frequency(times, volts)


def relative_error(predicted, simulated):
    """abs(predicted / simulated - 1), or infinity when either figure is missing, not finite or not positive."""
    figures = (predicted, simulated)
    if any(value is None or not math.isfinite(value) or value <= 0 for value in figures):
        return math.inf
    return abs(predicted / simulated - 1)


def judge(rows, tolerance=TOLERANCE, least=LEAST):
    """(passed, misses, worst row): a row is (predicted, simulated); a figure that is missing or not finite is a miss."""
    misses, worst, worst_error = [], None, -1.0
    for index, (predicted, simulated) in enumerate(rows):
        error = relative_error(predicted, simulated)
        if error > tolerance:
            misses.append(index)
        if error > worst_error:
            worst, worst_error = index, error
    return len(rows) - len(misses) >= least, misses, worst


def _one(job):
    index, sizing, folder = job
    try:
        return index, simulate(sizing, Path(folder) / f"sizing{index}"), ""
    except spice.SimulationError as error:
        return index, None, str(error)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="chaqir prove")
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--jobs", type=int, default=min(6, len(os.sched_getaffinity(0))))
    parser.add_argument("--tables", help="folder of the gm/ID tables (default data/gmid)")
    parser.add_argument("--folder", help="run folders (default: a temporary one)")
    arguments = parser.parse_args(argv)

    try:
        table = tables.load("tt", arguments.tables)
        sizings = draw(arguments.seed, COUNT, table)
        results = [model.ring(sizing, table) for sizing in sizings]
        predicted = [result["frequency"] for result in results]
        tails = [result["tail"] for result in results]
    except (tables.TableError, model.ModelError) as error:
        print(f"chaqir prove: {error}", file=sys.stderr)
        return 2

    with tempfile.TemporaryDirectory(prefix="chaqir-prove-") as scratch:
        folder = arguments.folder or scratch
        with concurrent.futures.ProcessPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
            results = sorted(pool.map(_one, [(index, sizing, folder) for index, sizing in enumerate(sizings)]))

    simulated = [frequency for _, frequency, _ in results]
    passed, misses, worst = judge(list(zip(predicted, simulated)))
    print(f"{'sizing':>6} {'pair W/L um':>12} {'load ohm':>8} {'tail mA':>7} {'band':>4} {'predicted GHz':>13} {'simulated GHz':>13} {'error':>7}")
    for index, sizing in enumerate(sizings):
        stage = sizing["cml_pair"]
        judged = math.isfinite(relative_error(predicted[index], simulated[index]))
        shown = f"{simulated[index] / 1e9:13.3f}" if simulated[index] is not None else f"{'none':>13}"
        error = f"{(predicted[index] / simulated[index] - 1) * 100:+6.1f}%" if judged else f"{'':>7}"
        mark = "  miss" if index in misses else ""
        print(f"{index:6d} {stage['pair_w']:6.2f}/{stage['pair_l']:<5.3f} {stage['load_ohm']:8.0f} {tails[index] * 1e3:7.3f} "
              f"{sizing['band_code']:4d} {predicted[index] / 1e9:13.3f} {shown} {error}{mark}")
        if results[index][2]:
            print(f"       {results[index][2]}")
    within_aim = sum(relative_error(p, s) <= AIM for p, s in zip(predicted, simulated))
    print(f"{COUNT - len(misses)} of {COUNT} within {TOLERANCE:.0%} (at least {LEAST} needed); "
          f"{within_aim} of {COUNT} within the team's aim of {AIM:.0%}; worst is sizing {worst}")
    print("PROVE PASS" if passed else "PROVE FAIL")
    return 0 if passed else 1
