#!/usr/bin/env python3
"""The ring model's small-signal frequency, loop gain and free-running frequency against ngspice on wide ring draws, as a CSV table."""

import argparse
import concurrent.futures
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from chaqir import model, prove, spice, tables  # noqa: E402


def one(job):
    name, sizing, folder = job
    try:
        frequency, loop = prove.open_loop(sizing, Path(folder) / f"{name}_ac")
        free = prove.simulate(sizing, Path(folder) / f"{name}_tran", predicted=frequency)
    except spice.SimulationError as error:
        return name, None, None, None, str(error)
    return name, frequency, loop, free, ""


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--seeds", type=int, nargs="+", required=True)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--folder", default="build/ring_ac")
    parser.add_argument("--csv", default="doc/tables/ring_ac.csv")
    arguments = parser.parse_args(argv)

    table = tables.load("tt")
    jobs = [(f"{seed}_{index}", sizing, arguments.folder)
            for seed in arguments.seeds for index, sizing in enumerate(prove.draw_wide(seed, table=table))]
    sizings = {name: sizing for name, sizing, _ in jobs}
    with concurrent.futures.ProcessPoolExecutor(max_workers=arguments.jobs) as pool:
        runs = list(pool.map(one, jobs))

    print(f"{'sizing':>7} {'finger um':>9} {'L um':>5} {'gain':>5} {'AC GHz':>7} {'model':>7} {'loop':>6} {'model':>6}"
          f" {'tran GHz':>8} {'model':>7} {'S':>5} {'tran/AC':>7}")
    errors = []
    rows = [["sizing", "finger (um)", "L (um)", "stage gain", "AC (GHz)", "model %", "AC loop gain", "model %",
             "transient (GHz)", "model %", "S, model", "S, ngspice"]]
    for name, frequency, loop, free, failure in runs:
        sizing = sizings[name]
        stage = sizing["cml_pair"]
        result = model.ring(sizing, table)
        if failure:
            print(f"{name:>7} {failure}")
            rows.append([name] + [""] * (len(rows[0]) - 1))
            continue
        error = result["frequency"] / free - 1
        errors.append(error)
        rows.append([name, f"{stage['pair_w'] / stage['pair_fingers']:.2f}", f"{stage['pair_l']:.3f}", f"{result['gain']:.2f}",
                     f"{frequency / 1e9:.3f}", f"{(result['linear_frequency'] / frequency - 1) * 100:+.1f}", f"{loop:.2f}",
                     f"{(result['loop_gain'] / loop - 1) * 100:+.1f}", f"{free / 1e9:.3f}", f"{error * 100:+.1f}",
                     f"{result['speedup']:.3f}", f"{free / frequency:.3f}"])
        print(f"{name:>7} {stage['pair_w'] / stage['pair_fingers']:9.2f} {stage['pair_l']:5.3f} {result['gain']:5.2f}"
              f" {frequency / 1e9:7.3f} {result['linear_frequency'] / frequency - 1:+7.1%} {loop:6.2f}"
              f" {result['loop_gain'] / loop - 1:+6.1%} {free / 1e9:8.3f} {error:+7.1%} {result['speedup']:5.3f}"
              f" {free / frequency:7.3f}")
    prove.write_table(arguments.csv, rows)
    print(f"wrote {arguments.csv}")
    if errors:
        inside = sum(abs(error) <= prove.AIM for error in errors)
        print(f"{inside} of {len(errors)} free-running frequencies within {prove.AIM:.0%}, "
              f"from {min(errors):+.1%} to {max(errors):+.1%}")
    return 0 if len(errors) == len(runs) else 1


if __name__ == "__main__":
    sys.exit(main())
