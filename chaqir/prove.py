"""The 10-sizing proofs: the model's free-running frequency against ngspice on the schematic at tt, over
the search's space and over a wider one."""

import argparse
import concurrent.futures
import csv
import math
import os
import re
import sys
import tempfile
from pathlib import Path

import jinja2
import numpy as np

from . import model, netlist, spice, tables
from .layout.tech import snap

ROOT = Path(__file__).resolve().parent.parent
SEED = 2012
WIDE_SEED = 2024
COUNT = 10
TOLERANCE = 0.15
LEAST = 8
AIM = 0.05
# settling before the frequency is read, the least number of cycles read, and the shortest run
SETTLE = 8e-9
CYCLES = 10
STOP = 20e-9
# a ring that rings down after the kick can still cross CYCLES times, so the end of the run must
# hold a crossing within DEAD_PERIODS and, over its last TAIL, at least LEAST_SWING of the swing
DEAD_PERIODS = 2
TAIL = 1e-9
LEAST_SWING = 0.5
# draws allowed for each sizing kept
DRAWS_PER_SIZING = 50
# the wide draw's stage gains, one sizing in each of COUNT equal bins from the start-up threshold to hard limiting
WIDE_GAINS = (1.45, 3.6)
WIDE_DRAWS = 4000


def _pair(generator, fingers, finger_w, length, load, load_w):
    """The pair and loads of a drawn stage, each size uniform over its (low, high) range."""
    return {
        "pair_w": snap(fingers * generator.uniform(*finger_w)),
        "pair_l": snap(generator.uniform(*length)),
        "pair_fingers": fingers,
        "load_ohm": round(float(generator.uniform(*load)), 1),
        "load_w": snap(generator.uniform(*load_w)),
    }


def draw(seed=SEED, count=COUNT, table=None):
    """count ring sizings spread over the design space, each with a stage gain the model puts at 1.6 or more."""
    table = table or tables.load("tt")
    generator = np.random.default_rng(seed)
    found = []
    for _ in range(DRAWS_PER_SIZING * count):
        if len(found) == count:
            break
        stage = _pair(generator, int(generator.choice([2, 4])), (1.5, 4.0), (0.13, 0.3), (500, 1100), (0.8, 1.5))
        stage |= {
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


def draw_wide(seed=WIDE_SEED, count=COUNT, table=None):
    """count ring sizings over the wide space: ideal tails, no band capacitors and wiring on every node.

    Each sizing falls in its own bin of the model's stage gain, so that the draw runs evenly from
    the start-up threshold to hard limiting.
    """
    table = table or tables.load("tt")
    generator = np.random.default_rng(seed)
    low, high = WIDE_GAINS
    edges = np.linspace(low, high, count + 1)
    found = [None] * count
    for _ in range(WIDE_DRAWS):
        if all(found):
            break
        stage = _pair(generator, int(generator.integers(2, 7)), (1.0, 5.0), (0.13, 0.5), (300, 1200), (0.8, 2.0))
        stage |= {
            # the stage's own tail device is held off beside the ideal tail
            "tail_w": 1.0, "tail_l": 0.5, "tail_fingers": 1,
            "band_l": 2.0, "band_w": [],
        }
        sizing = {"cml_pair": stage, "tail_a": round(float(generator.uniform(0.3e-3, 1.2e-3)), 7), "band_code": 0,
                  "load_f": 0.0, "wiring_f": round(float(generator.uniform(10e-15, 120e-15)), 17)}
        try:
            gain = model.ring(sizing, table)["gain"]
        except (model.ModelError, tables.TableError):
            continue
        slot = int(np.searchsorted(edges, gain, side="right")) - 1
        if 0 <= slot < count and found[slot] is None:
            found[slot] = sizing
    if not all(found):
        missing = [f"{edges[slot]:.2f} to {edges[slot + 1]:.2f}" for slot in range(count) if found[slot] is None]
        raise model.ModelError(f"{WIDE_DRAWS} wide draws left stage gains of {', '.join(missing)} empty")
    return found


def _render(template, sizing, corner, **values):
    """A ring deck from template at corner, with the sizing's band lines and wiring."""
    mos, res, temp = spice.CORNERS[corner]
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(ROOT / "templates"), undefined=jinja2.StrictUndefined)
    # bit k of the code is BAND[k], which holds its band line at VDDA and turns its capacitors off
    band = [1.2 if sizing["band_code"] >> bit & 1 else 0.0 for bit in range(3)]
    tail = sizing.get("tail_a")
    return environment.get_template(template).render(
        name=f"band code {sizing['band_code']}", mos=mos, res=res, temp=temp, vdd=1.2, band=band,
        tail_a=f"{tail:.6g}" if tail else "", wiring_f=f"{sizing['wiring_f']:g}" if sizing.get("wiring_f") else "",
        **values)


def _run(folder, text, sizing):
    """ngspice's output for a ring deck, with the sizing's stage netlist beside it."""
    record = {"kit": "ihp-sg13g2", "cml_pair": sizing["cml_pair"]}
    return spice.run(folder, text, {"cml_pair.spice": netlist.cml_pair(record, "chaqir prove")})


def deck(sizing, corner="tt", stop=STOP, step=1e-12):
    stage = sizing["cml_pair"]
    return _render("ring_free.sp.j2", sizing, corner, iref=f"{sizing.get('reference_a', 0.0):.6g}",
                   ref_w=snap(stage["tail_w"] / stage["tail_fingers"]), tail_l=stage["tail_l"],
                   load_f=f"{sizing['load_f']:g}" if sizing["load_f"] else "",
                   kick_high=1.2, kick_low=1.0, step=f"{step:g}", stop=f"{stop:g}")


def frequency(times, volts, settle=SETTLE, cycles=CYCLES):
    """Mean frequency from rising zero crossings after settle.

    SimulationError with fewer than cycles, or for a ring that has stopped: its last crossing more
    than DEAD_PERIODS before the end, or its swing over the last TAIL under LEAST_SWING of its
    swing after settle.
    """
    keep = times > settle
    times, volts = times[keep], volts[keep]
    rising = np.where((volts[:-1] < 0) & (volts[1:] >= 0))[0]
    if len(rising) < cycles + 1:
        raise spice.SimulationError(f"{len(rising)} rising crossings after {settle * 1e9:g} ns, fewer than {cycles + 1}")
    at = times[rising] - volts[rising] * (times[rising + 1] - times[rising]) / (volts[rising + 1] - volts[rising])
    found = (len(at) - 1) / (at[-1] - at[0])

    quiet = (times[-1] - at[-1]) * found
    if quiet > DEAD_PERIODS:
        raise spice.SimulationError(f"the last rising crossing lies {quiet:.2f} periods before the end, more than {DEAD_PERIODS}")
    tail = volts[times >= times[-1] - TAIL]
    settled, late = np.ptp(volts), np.ptp(tail)
    if late < LEAST_SWING * settled:
        raise spice.SimulationError(f"the swing over the last {TAIL * 1e9:g} ns is {late * 1e3:.1f} mV, under {LEAST_SWING:g}"
                                    f" of the {settled * 1e3:.1f} mV after {settle * 1e9:g} ns")
    return found


def simulate(sizing, folder, corner="tt", predicted=None):
    """Free-running frequency of the ring in ngspice, in Hz.

    The run lasts 20 ns, or longer where the predicted frequency (Hz) is so low that CYCLES periods
    at 0.7 of it would not fit after SETTLE.
    """
    stop = STOP
    if predicted:
        stop = max(stop, math.ceil((SETTLE + (CYCLES + 2) / (0.7 * predicted)) * 1e9) * 1e-9)
    _run(folder, deck(sizing, corner, stop=stop), sizing)
    times, volts = spice.read_columns(Path(folder) / "ring.txt")[:2]
    return frequency(times, volts)


def open_loop(sizing, folder, corner="tt"):
    """(frequency in Hz, loop gain) where the broken ring of an ideal-tail sizing turns through 180 deg in an AC analysis.

    S4 drives S1 crossed, so the closed ring's loop gain is real and positive there.
    """
    if not sizing.get("tail_a"):
        raise spice.SimulationError("the broken ring needs an ideal tail (tail_a)")
    output = _run(folder, _render("ring_open.sp.j2", sizing, corner, low="1e8", high="3e10"), sizing)
    found = {name: re.search(rf"^{name}\s*=\s*(\S+)", output, re.M) for name in ("loop_hz", "loop_gain")}
    if not all(found.values()):
        raise spice.SimulationError(f"the broken ring's AC analysis printed no {', '.join(k for k, v in found.items() if not v)}")
    return float(found["loop_hz"][1]), float(found["loop_gain"][1])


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
    index, sizing, folder, predicted = job
    try:
        return index, simulate(sizing, Path(folder) / f"sizing{index}", predicted=predicted), ""
    except spice.SimulationError as error:
        return index, None, str(error)


SPACES = {"search": (draw, SEED), "wide": (draw_wide, WIDE_SEED)}
# the column that tells the draws' sizings apart beyond the stage, by space
SPACE_COLUMNS = {"search": "band code", "wide": "wiring (fF)"}


def table_rows(space, sizings, results, predicted, simulated):
    """The printed table as CSV rows, a header first; a ring that gave no frequency leaves its simulated
    and error cells empty. ValueError when the lists differ in length or a prediction is not finite."""
    if not len(sizings) == len(results) == len(predicted) == len(simulated):
        raise ValueError(f"{len(sizings)} sizings, {len(results)} results, {len(predicted)} predictions and {len(simulated)} runs")
    if space not in SPACE_COLUMNS:
        raise ValueError(f"no space {space!r}")
    rows = [["sizing", "pair W (um)", "pair L (um)", "fingers", "load (ohm)", "tail (mA, model)", SPACE_COLUMNS[space],
             "stage gain", "predicted (GHz)", "simulated (GHz)", "error %"]]
    for index, (sizing, result, guess, found) in enumerate(zip(sizings, results, predicted, simulated)):
        if not (isinstance(guess, (int, float)) and math.isfinite(guess) and guess > 0):
            raise ValueError(f"sizing {index} has no prediction ({guess!r})")
        stage = sizing["cml_pair"]
        extra = str(sizing["band_code"]) if space == "search" else f"{sizing.get('wiring_f', 0.0) * 1e15:.1f}"
        judged = math.isfinite(relative_error(guess, found))
        rows.append([str(index), f"{stage['pair_w']:.2f}", f"{stage['pair_l']:.3f}", str(stage["pair_fingers"]),
                     f"{stage['load_ohm']:.0f}", f"{result['tail'] * 1e3:.3f}", extra, f"{result['gain']:.2f}",
                     f"{guess / 1e9:.3f}", f"{found / 1e9:.3f}" if judged else "",
                     f"{(guess / found - 1) * 100:+.1f}" if judged else ""])
    return rows


def write_table(path, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        csv.writer(handle, lineterminator="\n").writerows(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="chaqir prove")
    parser.add_argument("--space", choices=list(SPACES), default="search",
                        help="the search's space, or the wide one of ideal tails and wiring without band capacitors")
    parser.add_argument("--seed", type=int, help="the draw's seed (default: the space's own)")
    parser.add_argument("--jobs", type=int, default=min(6, len(os.sched_getaffinity(0))))
    parser.add_argument("--tables", help="folder of the gm/ID tables (default data/gmid)")
    parser.add_argument("--folder", help="run folders (default: a temporary one)")
    parser.add_argument("--csv", help="also write the table to this CSV file")
    arguments = parser.parse_args(argv)
    drawer, seed = SPACES[arguments.space]
    seed = seed if arguments.seed is None else arguments.seed

    try:
        table = tables.load("tt", arguments.tables)
        sizings = drawer(seed, COUNT, table)
        results = [model.ring(sizing, table) for sizing in sizings]
        predicted = [result["frequency"] for result in results]
    except (tables.TableError, model.ModelError) as error:
        print(f"chaqir prove: {error}", file=sys.stderr)
        return 2

    with tempfile.TemporaryDirectory(prefix="chaqir-prove-") as scratch:
        folder = arguments.folder or scratch
        with concurrent.futures.ProcessPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
            runs = sorted(pool.map(_one, [(index, sizing, folder, predicted[index]) for index, sizing in enumerate(sizings)]))

    simulated = [frequency for _, frequency, _ in runs]
    passed, misses, worst = judge(list(zip(predicted, simulated)))
    print(f"chaqir prove --space {arguments.space} --seed {seed}")
    print(f"{'sizing':>6} {'pair W/L um':>12} {'fingers':>7} {'load ohm':>8} {'tail mA':>7} {'band':>4} {'node fF':>7} {'gain':>5}"
          f" {'predicted GHz':>13} {'simulated GHz':>13} {'error':>7}")
    for index, sizing in enumerate(sizings):
        stage = sizing["cml_pair"]
        judged = math.isfinite(relative_error(predicted[index], simulated[index]))
        shown = f"{simulated[index] / 1e9:13.3f}" if simulated[index] is not None else f"{'none':>13}"
        error = f"{(predicted[index] / simulated[index] - 1) * 100:+6.1f}%" if judged else f"{'':>7}"
        mark = "  miss" if index in misses else ("  outside the aim" if relative_error(predicted[index], simulated[index]) > AIM else "")
        print(f"{index:6d} {stage['pair_w']:6.2f}/{stage['pair_l']:<5.3f} {stage['pair_fingers']:7d} {stage['load_ohm']:8.0f}"
              f" {results[index]['tail'] * 1e3:7.3f} {sizing['band_code']:4d} {sizing.get('wiring_f', 0.0) * 1e15:7.1f}"
              f" {results[index]['gain']:5.2f} {predicted[index] / 1e9:13.3f} {shown} {error}{mark}")
        if runs[index][2]:
            print(f"       {runs[index][2]}")
    within_aim = sum(relative_error(p, s) <= AIM for p, s in zip(predicted, simulated))
    print(f"{COUNT - len(misses)} of {COUNT} within {TOLERANCE:.0%} (at least {LEAST} needed); "
          f"{within_aim} of {COUNT} within the team's aim of {AIM:.0%}; worst is sizing {worst}")
    if arguments.csv:
        write_table(arguments.csv, table_rows(arguments.space, sizings, results, predicted, simulated))
        print(f"wrote {arguments.csv}")
    print("PROVE PASS" if passed else "PROVE FAIL")
    return 0 if passed else 1
