#!/usr/bin/env python3
"""Free-running frequency, supply current and tail balance of the ILRO schematic on the tran bench, against the model."""

import argparse
import csv
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from chaqir import benches, ilro, netlist, record, spice  # noqa: E402

CORNERS = benches.corners()
VDD = CORNERS["tt"][4]
SWING = 0.5
MEAN_LEVEL = VDD - SWING / 2
LOAD = 10e-15
PARALLEL = 6
TRIM_NEUTRAL = 4
TAIL_FLOOR_A = 30e-6
TAIL_UNIT_SHARE = 0.25
RECORD = ROOT / "designs" / "ilro.toml"
TABLES = ROOT / "doc" / "tables"


class MeasureError(RuntimeError):
    """A run whose output does not hold the figure asked for."""


FAILURES = (spice.SimulationError, benches.BenchError, MeasureError)


def device(path, value="ids"):
    return f"@n.x1.{path}.nsg13_lv_nmos[{value}]"


# decks for the DC tests

def header(title, corner, cells=".include ilro.spice"):
    """Title, corner libraries and temperature, and the netlist (included, or given as text)."""
    mos, res, cap, temperature, _ = CORNERS[corner]
    return (f"{title}\n.lib cornerMOSlv.lib {mos}\n.lib cornerRES.lib {res}\n.lib cornerCAP.lib {cap}\n"
            f".temp {temperature:g}\n{cells.rstrip()}\n")


def static_inputs(level=MEAN_LEVEL):
    return "".join(f"V{name} INJ_{name} 0 {level:g}\n" for name in ("A", "AB", "B", "BB"))


def testbench(inputs, code=7, trim=TRIM_NEUTRAL):
    """Supply, IBIAS, band and trim lines, the ILRO and its output loads."""
    lines = [f"VDD VDDA 0 {VDD:g}", "IB VDDA IBIAS 50u"]
    lines += [f"VBAND{bit} BAND{bit} 0 {VDD if code >> bit & 1 else 0:g}" for bit in range(3)]
    lines += [f"VTRIM{bit} TRIM{bit} 0 {VDD if trim >> bit & 1 else 0:g}" for bit in range(3)]
    lines.append("X1 VDDA 0 IBIAS INJ_A INJ_AB INJ_B INJ_BB BAND2 BAND1 BAND0 TRIM2 TRIM1 TRIM0 IP IN QP QN ilro")
    lines += [f"CL{node} {node} 0 {LOAD:g}" for node in ("IP", "IN", "QP", "QN")]
    return inputs + "\n".join(lines) + "\n"


def printed(output, name):
    """Every value ngspice printed for name, in order."""
    found = re.findall(rf"^{re.escape(name.lower())} = (\S+)$", output.lower(), re.M)
    if not found:
        raise MeasureError(f"ngspice printed no {name}")
    try:
        return [float(value) for value in found]
    except ValueError:
        raise MeasureError(f"ngspice printed {name} as {found}") from None


# tail balance limit

def tail_tolerance(unit_a):
    return max(TAIL_FLOOR_A, TAIL_UNIT_SHARE * unit_a)


def tail_off(simulated, model, unit_a):
    return not abs(simulated - model) <= tail_tolerance(unit_a)


# tran bench runs

def tran(folder, cells, given, corner, parameters):
    """{name: value} of the figures that every run of tran.sp prints, in the bench's own units."""
    found = benches.run(folder, "tran", corner, cells, parameters, given)
    figures = {name: benches.last(found, name) for name in ("unlocked", "out_ghz", "idd_ma", "tail_diff_ua")}
    if not figures["out_ghz"] > 0:
        raise MeasureError(f"the ring gave fewer than two rising crossings at {corner}")
    return figures


# report

def write_table(path, header_row, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as file:
        writer = csv.writer(file, lineterminator="\n")
        writer.writerow(header_row)
        writer.writerows(rows)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--folder", default=str(ROOT / "build" / "schematic_check"), help="run folders go under here")
    parser.add_argument("--no-tables", action="store_true", help="print the tables only")
    parser.add_argument("--workers", type=int, default=PARALLEL, help="ngspice runs at once")
    options = parser.parse_args()

    sizing = record.load(RECORD)
    cells = netlist.ilro(sizing)
    given = {"load_ref.spice": netlist.load_reference(sizing)}
    folder = Path(options.folder)
    points = {corner: ilro.corner_point(sizing, corner) for corner in CORNERS}
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    began = time.monotonic()

    with ThreadPoolExecutor(options.workers) as pool:
        free = {(corner, code): pool.submit(tran, folder / f"{corner}_{code}", cells, given, corner, {"code": code, "inject": 0})
                for corner in CORNERS for code in range(8)}
        # the locked supply run at ss_hot is the tail run there, so it is not run twice
        tails = {corner: pool.submit(tran, folder / f"tail_{corner}", cells, given, corner,
                                     {"code": 7, "finj": 2 * point["frequency"]})
                 for corner, point in points.items()}

        # band codes
        model_bands = {corner: ilro.band_frequencies(sizing, corner) for corner in CORNERS}
        frequency_rows = []
        for code in range(8):
            row = [str(code)]
            for corner in CORNERS:
                model_hz = model_bands[corner][code]
                try:
                    simulated = free[corner, code].result()["out_ghz"] * 1e9
                    row += [f"{simulated / 1e9:.3f}", f"{model_hz / 1e9:.3f}", f"{(model_hz / simulated - 1) * 100:+.1f}"]
                except FAILURES as error:
                    print(f"{corner} code {code}: {error}", file=sys.stderr)
                    row += ["failed", f"{model_hz / 1e9:.3f}", "-"]
            frequency_rows.append(row)

        # supply at ss_hot
        supply_rows = []
        model_static = ilro.corner_point(sizing, "ss_hot", code=7, static=True)
        try:
            free_supply = free["ss_hot", 7].result()["idd_ma"] * 1e-3
            supply_rows.append(["free-running, inputs static", f"{free_supply * 1e3:.3f}",
                                f"{model_static['supply_a'] * 1e3:.3f}", f"{(model_static['supply_a'] / free_supply - 1) * 100:+.1f}"])
        except FAILURES as error:
            supply_rows.append(["free-running, inputs static", "failed", f"{model_static['supply_a'] * 1e3:.3f}", "-"])
            print(f"ss_hot free-running supply: {error}", file=sys.stderr)
        model_locked = points["ss_hot"]
        try:
            locked = tails["ss_hot"].result()
            state = "not locked" if locked["unlocked"] else "locked"
            locked_current = locked["idd_ma"] * 1e-3
            supply_rows.append([f"injected at 50% duty, {2 * model_locked['frequency'] / 1e9:.3f} GHz, {state}"
                                f" at {locked['out_ghz']:.4f} GHz", f"{locked_current * 1e3:.3f}",
                                f"{model_locked['supply_a'] * 1e3:.3f}", f"{(model_locked['supply_a'] / locked_current - 1) * 100:+.1f}"])
        except FAILURES as error:
            supply_rows.append(["injected at 50% duty", "failed", f"{model_locked['supply_a'] * 1e3:.3f}", "-"])
            print(f"ss_hot locked supply: {error}", file=sys.stderr)

        # tail balance
        tail_rows, outside = [], []
        for corner, point in points.items():
            limit = tail_tolerance(point["injected"]["on"])
            row = [corner, f"{2 * point['frequency'] / 1e9:.3f}"]
            try:
                found = tails[corner].result()
                simulated = found["tail_diff_ua"] * 1e-6
                off = tail_off(simulated, point["tail_diff"], point["injected"]["on"])
                row += [f"{found['out_ghz']:.4f}", "no" if found["unlocked"] else "yes", f"{simulated * 1e6:+.1f}"]
                if off:
                    outside.append(corner)
            except FAILURES as error:
                print(f"{corner} tail balance: {error}", file=sys.stderr)
                off = None
                row += ["failed", "-", "failed"]
            row += [f"{point['tail_diff'] * 1e6:+.1f}", f"{limit * 1e6:.1f}", "-" if off is None else ("no" if off else "yes")]
            tail_rows.append(row)

    elapsed = time.monotonic() - began
    header_row = ["code"] + [f"{corner} {kind}" for corner in CORNERS for kind in ("sim GHz", "model GHz", "model %")]
    tables = {
        "schematic_check_bands.csv": (header_row, frequency_rows),
        "schematic_check_supply.csv": (["run", "sim mA", "model mA", "model %"], supply_rows),
        "schematic_check_tails.csv": (["corner", "injection GHz", "output GHz", "locked", "sim uA", "model uA", "tolerance uA",
                                       "model within"], tail_rows),
    }
    for name, (header_row, rows) in tables.items():
        print(name)
        for row in [header_row] + rows:
            print("  " + " | ".join(row))
    print(f"{len(free) + len(tails)} runs in {elapsed / 60:.1f} minutes, at most {options.workers} at once, on commit {commit}")

    if failed := sum("failed" in row for row in frequency_rows + supply_rows + tail_rows):
        print(f"{failed} rows hold a failed run", file=sys.stderr)
    if outside:
        print(f"the model's tail balance lies outside the tolerance at {', '.join(outside)}", file=sys.stderr)
    if not options.no_tables:
        for name, (header_row, rows) in tables.items():
            write_table(TABLES / name, header_row, rows)
            print(f"wrote {(TABLES / name).relative_to(ROOT)}")
    return 1 if failed or outside else 0


if __name__ == "__main__":
    sys.exit(main())
