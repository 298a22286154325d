#!/usr/bin/env python3
"""The tran bench's figures after 6 ns of settling against a settled run, at every point of its rows and at every corner."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from chaqir import benches, netlist, record  # noqa: E402

SETTLES = (6e-9, 26e-9)
LIMIT_DEG = 0.1
POINTS = [{"finj": finj, "duty": duty} for finj in (4.0e9, 5.0e9) for duty in (0.45, 0.55)]
POINTS += [{"finj": 4.5e9, "duty": duty} for duty in (0.40, 0.60)]
FIGURES = ("quad_dev_deg", "idd_ma", "out_duty_pct")


def run(folder, cells, given, corner, point, settle):
    found = benches.run(folder, "tran", corner, cells, point | {"settle": settle}, given)
    return {name: benches.last(found, name) for name in FIGURES + ("band_code", "sample_point")}


def moved(short, settled):
    """The quadrature after the short settling less the settled one, and whether it lies beyond the limit."""
    difference = short["quad_dev_deg"] - settled["quad_dev_deg"]
    return difference, abs(difference) > LIMIT_DEG


def label(point):
    return f"{point['finj'] / 1e9:g} GHz, {point['duty']:.0%}"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--folder", default=str(ROOT / "build" / "settling_check"), help="run folders go under here")
    parser.add_argument("--workers", type=int, default=2)
    options = parser.parse_args()
    sizing = record.load(ROOT / "designs" / "ilro.toml")
    cells, given = netlist.ilro(sizing), {"load_ref.spice": netlist.load_reference(sizing)}
    sample = given | {"monte_carlo.inc": (ROOT / "build" / "spice" / "monte_carlo.inc").read_text()}

    # the Monte Carlo sample's point at tt, nominal, on the built code and its shorter window
    cases = [(corner, point, given) for corner in benches.corners() for point in POINTS]
    finj, duty = benches.sample_point()
    cases.append(("tt", {"finj": finj, "duty": duty}, sample))

    with ThreadPoolExecutor(options.workers) as pool:
        futures = {(index, settle): pool.submit(run, Path(options.folder) / f"case{index}_{settle * 1e9:g}ns", cells, included,
                                                corner, point, settle)
                   for index, (corner, point, included) in enumerate(cases) for settle in SETTLES}
        results = {key: future.result() for key, future in futures.items()}

    print("| corner | point | code | quadrature after 6 ns | after 26 ns | difference | current | duty |")
    print("|---|---|---|---|---|---|---|---|")
    beyond = 0
    for index, (corner, point, included) in enumerate(cases):
        short, settled = results[index, SETTLES[0]], results[index, SETTLES[1]]
        difference, far = moved(short, settled)
        beyond += far
        current = 100 * (short["idd_ma"] / settled["idd_ma"] - 1)
        duty = short["out_duty_pct"] - settled["out_duty_pct"]
        name = label(point) + (", sample point" if short["sample_point"] > 0 else "")
        print(f"| {corner} | {name} | {short['band_code']:.0f} | {short['quad_dev_deg']:.3f} deg | {settled['quad_dev_deg']:.3f} deg "
              f"| {difference:+.3f} deg | {current:+.3f}% | {duty:+.4f} |")
    print(f"{beyond} of {len(cases)} points move by more than {LIMIT_DEG} deg after 6 ns")
    return 1 if beyond else 0


if __name__ == "__main__":
    sys.exit(main())
