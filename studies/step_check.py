#!/usr/bin/env python3
"""Every figure of the tran and lock benches at tt at a print step of 10 ps against 1 ps."""

import argparse
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from chaqir import benches, netlist, record  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
import fft  # noqa: E402

STEPS = (10e-12, 1e-12)
POINTS = {
    "tran": ("tran", {"finj": 4.5e9, "duty": 0.5}),
    "ripple": ("tran", {"finj": 5.0e9, "duty": 0.5, "ripple": 0.05}),
    "lock": ("lock", {}),
}
FIGURES = {
    "tran": ("band_code", "unlocked", "quad_dev_deg", "out_duty_pct", "idd_ma", "cs_min_v", "tail_diff_ua", "quad_fft_deg", "quad_diff_deg"),
    "ripple": ("unlocked", "quad_dev_deg", "quad_fft_deg"),
    "lock": ("points", "unlocked_points", "quad_err_deg"),
}


def run(folder, cells, given, point, step):
    bench, parameters = POINTS[point]
    began = time.monotonic()
    found = benches.run(folder, bench, "tt", cells, parameters | {"print_step": step}, given)
    if bench == "tran":
        shutil.copy(folder / "deck.log", folder / "run.log")
        found |= {name: [value] for name, value in fft.figures(folder).items()}
    return found, time.monotonic() - began


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--folder", default=str(ROOT / "build" / "step_check"), help="run folders go under here")
    options = parser.parse_args()
    sizing = record.load(ROOT / "designs" / "ilro.toml")
    cells, given = netlist.ilro(sizing), {"load_ref.spice": netlist.load_reference(sizing)}

    with ThreadPoolExecutor(len(POINTS) * len(STEPS)) as pool:
        futures = {(point, step): pool.submit(run, Path(options.folder) / f"{point}_{step * 1e12:g}ps", cells, given, point, step)
                   for point in POINTS for step in STEPS}
        results = {key: future.result() for key, future in futures.items()}

    print("| point | figure | 10 ps | 1 ps | 10 ps less 1 ps |")
    print("|---|---|---|---|---|")
    for point, names in FIGURES.items():
        coarse, fine = results[point, STEPS[0]][0], results[point, STEPS[1]][0]
        for name in names:
            for index, (a, b) in enumerate(zip(coarse.get(name, []), fine.get(name, []))):
                label = name if len(coarse.get(name, [])) == 1 else f"{name} ({index + 1})"
                print(f"| {point} | {label} | {a:.5g} | {b:.5g} | {a - b:+.3g} |")
            if len(coarse.get(name, [])) != len(fine.get(name, [])) or name not in coarse:
                print(f"| {point} | {name} | {coarse.get(name)} | {fine.get(name)} | not compared |")
    for (point, step), (_, seconds) in results.items():
        print(f"{point} at {step * 1e12:g} ps: {seconds:.1f} s")


if __name__ == "__main__":
    sys.exit(main())
