#!/usr/bin/env python3
"""The tran and lock benches and one Monte Carlo sample at tt with KLU against ngspice's sparse solver."""

import argparse
import hashlib
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from chaqir import benches, netlist, record  # noqa: E402

SOLVERS = ("option klu", "option sparse")
REPORT = ROOT / "studies" / "solver_check.txt"
SEED = 1
QUADRATURE_DEG = 0.05
RELATIVE = 1e-3
# figure: how it is compared
FIGURES = {
    "tran": {"quad_dev_deg": "deg", "out_ghz": "relative", "idd_ma": "relative", "band_code": "equal"},
    "lock": {"points": "equal", "unlocked_points": "equal", "quad_err_deg": "deg", "band_ghz": "relative",
             "point_dev_deg": "deg", "out_ghz": "relative"},
    "sample": {"quad_dev_deg": "deg", "out_ghz": "relative", "idd_ma": "relative", "band_code": "equal"},
}


def cases():
    """{case: (bench, parameters, seed, uses the built Monte Carlo include)}"""
    finj, duty = benches.sample_point()
    return {"tran": ("tran", {"finj": 5.0e9, "duty": 0.45}, None, False),
            "lock": ("lock", {}, None, False),
            "sample": ("tran", {"finj": finj, "duty": duty}, SEED, True)}


def netlists(sizing):
    """The texts that the runs simulate, with the hash that names them."""
    cells = netlist.ilro(sizing)
    given = {"load_ref.spice": netlist.load_reference(sizing)}
    digest = hashlib.sha256((cells + given["load_ref.spice"]).encode()).hexdigest()
    return cells, given, digest


def compare(kind, klu, sparse):
    """The difference of two figures, or None when they agree within the bound of kind."""
    if kind == "equal":
        return None if klu == sparse else klu - sparse
    if kind == "deg":
        return None if abs(klu - sparse) <= QUADRATURE_DEG else klu - sparse
    if sparse == 0:
        return None if klu == 0 else float("inf")
    relative = klu / sparse - 1
    return None if abs(relative) <= RELATIVE else relative


def differences(results):
    """[(case, figure, index, klu, sparse, miss)] for every figure of both runs; a figure that one run
    lacks, or that the two print a different number of times, is a miss."""
    rows = []
    for case, figures in FIGURES.items():
        klu, sparse = results[case, SOLVERS[0]], results[case, SOLVERS[1]]
        for name, kind in figures.items():
            first, second = klu.get(name, []), sparse.get(name, [])
            if not first or len(first) != len(second):
                rows.append((case, name, 0, first, second, "printed differently"))
                continue
            for index, (a, b) in enumerate(zip(first, second)):
                miss = compare(kind, a, b)
                rows.append((case, name, index, a, b, None if miss is None else f"{miss:+.3g}"))
    return rows


def run_all(folder, sizing, workers):
    cells, given, digest = netlists(sizing)
    sample = given | {"monte_carlo.inc": (ROOT / "build" / "spice" / "monte_carlo.inc").read_text()}

    def run(key):
        case, solver = key
        bench, parameters, seed, built = cases()[case]
        began = time.monotonic()
        found = benches.run(Path(folder) / f"{case}_{solver.split()[1]}", bench, "tt", cells, parameters,
                            sample if built else given, seed=seed, solver=solver)
        return key, found, time.monotonic() - began

    keys = [(case, solver) for case in FIGURES for solver in SOLVERS]
    with ThreadPoolExecutor(workers) as pool:
        done = list(pool.map(run, keys))
    return {key: found for key, found, _ in done}, {key: seconds for key, _, seconds in done}, digest


def report(rows, seconds, digest):
    lines = [f"# written by studies/solver_check.py: KLU against the sparse solver at tt, netlists {digest}",
             "| run | figure | KLU | sparse | miss |", "|---|---|---|---|---|"]
    for case, name, index, klu, sparse, miss in rows:
        label = name if index == 0 else f"{name} ({index + 1})"
        lines.append(f"| {case} | {label} | {klu:.6g} | {sparse:.6g} | {miss or ''} |" if isinstance(klu, float)
                     else f"| {case} | {label} | {klu} | {sparse} | {miss} |")
    for (case, solver), value in sorted(seconds.items()):
        lines.append(f"# {case} with {solver}: {value:.1f} s")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--folder", default=str(ROOT / "build" / "solver_check"), help="run folders go under here")
    parser.add_argument("--workers", type=int, default=2)
    options = parser.parse_args()
    results, seconds, digest = run_all(options.folder, record.load(ROOT / "designs" / "ilro.toml"), options.workers)
    rows = differences(results)
    text = report(rows, seconds, digest)
    print(text, end="")
    misses = [row for row in rows if row[5]]
    if misses:
        print(f"{len(misses)} figures disagree; {REPORT.name} is left as it was")
        return 1
    REPORT.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
