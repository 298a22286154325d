#!/usr/bin/env python3
"""The model's lock edges against the lock bench's edge run, on the committed record and on records perturbed from it."""

import argparse
import concurrent.futures
import copy
import csv
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from chaqir import benches, ilro, netlist, record  # noqa: E402
from chaqir.layout.tech import snap  # noqa: E402

# (name, section, key, factor), each run at ff_cold
PERTURBED = [
    ("pair W +15%", "cml_pair", "pair_w", 1.15),
    ("pair W -15%", "cml_pair", "pair_w", 0.85),
    ("load +10%", "cml_pair", "load_ohm", 1.10),
    ("load -10%", "cml_pair", "load_ohm", 0.90),
    ("unit W +20%", "injection", "unit_w", 1.20),
    ("unit W -20%", "injection", "unit_w", 0.80),
]
COLUMNS = ["record", "corner", "code", "model low %", "model high %", "bench low %", "bench high %",
           "model width %", "bench width %", "width apart %", "centres apart (points)"]


def perturbed(sizing, section, key, factor):
    changed = copy.deepcopy(sizing)
    value = changed[section][key] * factor
    changed[section][key] = round(value, 1) if key == "load_ohm" else snap(value)
    return changed


def bench_edges(job):
    """(code, low, high) of the lock bench's edge run, the edges as fractions of the code's calibrated frequency."""
    folder, sizing, corner = job
    found = benches.run(folder, "lock", corner, netlist.ilro(sizing), {"edges": 1},
                        {"load_ref.spice": netlist.load_reference(sizing)})
    return (int(benches.last(found, "edges_code")), benches.last(found, "window_low_pct") / 100,
            benches.last(found, "window_high_pct") / 100)


def model_edges(sizing, corner, code):
    calibrated = ilro.corner_point(sizing, corner, code=code, static=True)
    return ilro.lock_edges(calibrated, ilro.corner_point(sizing, corner, code=code))


def read_bench(path):
    """{(record, corner): (code, low, high)} from an earlier table of this script."""
    with open(path, newline="") as handle:
        return {(row["record"], row["corner"]): (int(row["code"]), float(row["bench low %"]) / 100, float(row["bench high %"]) / 100)
                for row in csv.DictReader(handle)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="doc/tables/lock_window.csv")
    parser.add_argument("--bench-from", help="take the bench's edges from an earlier table of this script instead of running them")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--folder", default="build/lock_window")
    arguments = parser.parse_args(argv)

    committed = record.load(ROOT / "designs" / "ilro.toml")
    cases = [("committed", committed, corner) for corner in ilro.CORNERS]
    cases += [(name, perturbed(committed, section, key, factor), "ff_cold") for name, section, key, factor in PERTURBED]

    if arguments.bench_from:
        known = read_bench(arguments.bench_from)
        found = [known[(name, corner)] for name, _, corner in cases]
    else:
        jobs = [(Path(arguments.folder) / f"{index}_{corner}", sizing, corner) for index, (_, sizing, corner) in enumerate(cases)]
        with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            found = list(pool.map(bench_edges, jobs))

    rows = []
    for (name, sizing, corner), (code, low, high) in zip(cases, found):
        # the edges as the table gives them, so that a run on an earlier table's edges gives the same widths
        low, high = round(low, 4), round(high, 4)
        predicted = model_edges(sizing, corner, code)
        widths = predicted[1] - predicted[0], high - low
        centres = sum(predicted) / 2, (low + high) / 2
        rows.append([name, corner, code, *(f"{100 * value:+.2f}" for value in (*predicted, low, high)),
                     *(f"{100 * value:.2f}" for value in widths), f"{100 * (widths[0] / widths[1] - 1):+.1f}",
                     f"{100 * (centres[0] - centres[1]):+.2f}"])
        print(" ".join(str(value) for value in rows[-1]), flush=True)

    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    with open(arguments.out, "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(COLUMNS)
        writer.writerows(rows)
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
