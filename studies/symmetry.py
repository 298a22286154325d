#!/usr/bin/env python3
"""The tran bench at the quadrature row's points on variants of the ILRO, before and after the mend of the injection."""

import argparse
import csv
import math
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from chaqir import benches, netlist, record, spice  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
import fft  # noqa: E402

FOLDER = ROOT / "build" / "symmetry"
TABLES = ROOT / "doc" / "tables"
# the design before the mend is the record of commit c53eb1e
RECORDS = {"before": ROOT / "studies" / "symmetry_before.toml", "after": ROOT / "designs" / "ilro.toml"}
# the quadrature row's points
POINTS = [(corner, finj, duty) for corner in ("tt", "ss_hot", "ff_cold") for finj in (4.0e9, 5.0e9) for duty in (0.45, 0.55)]
SENSE = "wrdata inj_wave.txt i(v.x1.xinj.vi1) i(v.x1.xinj.vi3)"
BIAS_STEP = 0.02


class VariantError(RuntimeError):
    """A variant whose edit does not find the line it changes."""


def substitute(text, old, new, count=1):
    """text with old replaced by new exactly count times, or VariantError."""
    found = text.count(old)
    if found != count:
        raise VariantError(f"'{old[:60]}' occurs {found} times, not {count}")
    return text.replace(old, new)


def sensed(cells):
    """The netlist with VI1 and VI3 in series with the injection units' drains on CS1 and CS3."""
    for unit, node in (("XMA", "CS1"), ("XMB", "CS1"), ("XMAB", "CS3"), ("XMBB", "CS3")):
        cells, found = re.subn(rf"^{unit} {node} ", f"{unit} {node}I ", cells, flags=re.M)
        if found != 1:
            raise VariantError(f"no {unit} on {node}")
    return substitute(cells, "* Mc: binary legs", "VI1 CS1 CS1I 0\nVI3 CS3 CS3I 0\n* Mc: binary legs")


def testbench_text(sizing):
    """The bench's testbench.inc with the record's load reference written in."""
    text = (ROOT / "benches" / "testbench.inc").read_text()
    return substitute(text, ".include ../build/spice/load_ref.spice", netlist.load_reference(sizing))


def same_width(cells, bench):
    """S3 fed by pulses of S1's width a quarter output period later, on the true bias and S1's tail leg,
    so that its injection is S1's delayed by 90 deg of the output."""
    start = cells.index(".subckt inj_or")
    injection = substitute(substitute(cells[start:], "XRGAB GAB VBINJC", "XRGAB GAB VBINJ"), "XRGBB GBB VBINJC", "XRGBB GBB VBINJ")
    cells = substitute(cells[:start] + injection, "CS3 IBIAS BAND[2] BAND[1] BAND[0] cml_pair_q", "CS3 IBIAS BAND[2] BAND[1] BAND[0] cml_pair_i")
    bench = substitute(bench, "VAB INJ_AB0 0 pulse({input_high} {input_low} 0 ",
                       "VAB INJ_AB0 0 pulse({input_low} {input_high} {output_period/4} ")
    bench = substitute(bench, "VBB INJ_BB0 0 pulse({input_high} {input_low} {output_period/2} ",
                       "VBB INJ_BB0 0 pulse({input_low} {input_high} {3*output_period/4} ")
    bench = substitute(bench, "INJ_AB0 pwl(0 {-input_offset}", "INJ_AB0 pwl(0 {input_offset}")
    bench = substitute(bench, "INJ_BB0 pwl(0 {-input_offset}", "INJ_BB0 pwl(0 {input_offset}")
    return cells, bench


def without_mc(cells, bench):
    """The three trim legs on CS1 and the fixed leg on CS3 taken out, which at code 4 carry one tail finger each."""
    cells, found = re.subn(r"^XM(?:S[0-2F]|T[0-2F]) .*\n", "", cells, flags=re.M)
    if found != 8:
        raise VariantError(f"{found} Mc devices found, not 8")
    return cells, bench


def half_coupling(cells, bench):
    """The four coupling capacitors at half their area and their resistors at twice their length, so that
    the gates see a smaller share of the input swing at about the same time constant."""
    start = cells.index(".subckt inj_or")
    injection = cells[start:]
    for gate in ("GA", "GB", "GAB", "GBB"):
        capacitor = re.search(rf"^XC{gate} {gate} \S+ cap_cmim w=(\S+)u l=(\S+)u$", injection, re.M)
        resistor = re.search(rf"^XR{gate} {gate} \S+ VSSA rppd w=\S+u l=(\S+)u$", injection, re.M)
        if not capacitor or not resistor:
            raise VariantError(f"no coupling capacitor or resistor on {gate}")
        side = netlist.snap(float(capacitor[1]) / math.sqrt(2))
        injection = substitute(injection, capacitor[0], capacitor[0].replace(f"w={capacitor[1]}u l={capacitor[2]}u", f"w={side}u l={side}u"))
        injection = substitute(injection, resistor[0], resistor[0].replace(f"l={resistor[1]}u", f"l={2 * float(resistor[1]):g}u"))
    return cells[:start] + injection, bench


def moved_bias(true_v, complement_v):
    """VBINJ and VBINJC as the coupling resistors see them, moved by a source in series."""
    def edit(cells, bench):
        line = "XINJ VDDA VSSA CS1 CS3 INJ_A INJ_AB INJ_B INJ_BB VBINJ VBINJC VBTRIM"
        return substitute(cells, line, f"VMOVET VBINJM VBINJ {true_v:g}\nVMOVEC VBINJCM VBINJC {complement_v:g}\n"
                          f"{line.replace('VBINJ VBINJC', 'VBINJM VBINJCM')}"), bench
    return edit


def trim_code(code):
    """TRIM[2:0] at code instead of the bench's 4."""
    def edit(cells, bench):
        for bit in range(3):
            level = "{vdd}" if code >> bit & 1 else "0"
            bench, found = re.subn(rf"^VTRIM{bit} TRIM{bit} 0 .*$", f"VTRIM{bit} TRIM{bit} 0 {level}", bench, flags=re.M)
            if found != 1:
                raise VariantError(f"no VTRIM{bit}")
        return cells, bench
    return edit


# name: (what it shows, edit)
VARIANTS = {
    "design": ("the design as built, TRIM at 4", lambda cells, bench: (cells, bench)),
    "same_width": ("both tails fed by pulses of the same width, S3's a quarter output period after S1's", same_width),
    "no_mc": ("the Mc legs removed on both sides", without_mc),
    "half_coupling": ("the coupling capacitors at half their area and their resistors at twice their length", half_coupling),
    "true_bias_down": (f"VBINJ {BIAS_STEP * 1e3:.0f} mV lower at the coupling resistors", moved_bias(-BIAS_STEP, 0)),
    "true_bias_up": (f"VBINJ {BIAS_STEP * 1e3:.0f} mV higher", moved_bias(BIAS_STEP, 0)),
    "complement_bias_down": (f"VBINJC {BIAS_STEP * 1e3:.0f} mV lower", moved_bias(0, -BIAS_STEP)),
    "complement_bias_up": (f"VBINJC {BIAS_STEP * 1e3:.0f} mV higher", moved_bias(0, BIAS_STEP)),
    **{f"trim_{code}": (f"TRIM at {code}", trim_code(code)) for code in range(8) if code != 4},
}


def harmonic(time_s, signal, start, stop, period):
    """Amplitude of the component of signal at 1 / period over start to stop."""
    return 2 * abs(fft.fundamental(time_s, signal, start, stop, period)) / (stop - start)


def read_run(folder, finj):
    """The figures of one run: the deck's own, fft.py's, and the amplitudes and injected currents."""
    log = (folder / "deck.log").read_text()
    (folder / "run.log").write_text(log)
    values = benches.values(log)
    found = {"code": benches.last(values, "band_code"), "unlocked": benches.last(values, "unlocked")}
    if found["unlocked"]:
        return found
    found["zero_crossing_deg"] = benches.last(values, "quad_dev_deg")
    found["tail_diff_ua"] = benches.last(values, "tail_diff_ua")
    found.update(fft.figures(folder))
    period = 2 / finj
    start, stop = values["interval_start"][0], values["interval_stop"][-1]
    stop = start + period * math.floor((stop - start) / period)
    time_s, out_i, out_q = fft.wave(folder / "tran_wave.txt")
    for name, signal in (("i", out_i), ("q", out_q)):
        found[f"{name}_mv"] = 1e3 * harmonic(time_s, signal, start, stop, period)
        found[f"{name}3_mv"] = 1e3 * harmonic(time_s, signal, start, stop, period / 3)
    data = np.loadtxt(folder / "inj_wave.txt", ndmin=2)
    time_s, true_a, complement_a = data[:, 0], data[:, 1], data[:, 3]
    found["true_dc_ua"], found["complement_dc_ua"] = (1e6 * np.mean(np.interp(np.linspace(start, stop, 4001), time_s, signal))
                                                      for signal in (true_a, complement_a))
    true_2f, complement_2f = (fft.fundamental(time_s, signal, start, stop, period / 2) for signal in (true_a, complement_a))
    found["ratio_2f"] = abs(complement_2f) / abs(true_2f)
    # the complement's injection leads or lags its place, opposite the true side's at twice the output
    found["phase_2f_deg"] = (math.degrees(np.angle(complement_2f) - np.angle(true_2f)) % 360) - 180
    return found


def run(job):
    """(variant, corner, finj, duty, figures or an error text) of one tran run."""
    label, variant, corner, finj, duty, code = job
    sizing = record.load(RECORDS[label])
    cells, bench = VARIANTS[variant][1](sensed(netlist.ilro(sizing, str(RECORDS[label].relative_to(ROOT)))), testbench_text(sizing))
    folder = FOLDER / label / f"{variant}_{corner}_{finj / 1e9:g}_{duty:g}"
    text = benches.deck("tran", corner, {"finj": finj, "duty": duty, "code": code}, {"testbench.inc": bench})
    text = substitute(text, "wrdata tran_wave.txt out_i out_q", f"wrdata tran_wave.txt out_i out_q\n  {SENSE}")
    try:
        spice.run(folder, substitute(text, "\n.control", "\n.include cells.spice\n.control"), {"cells.spice": cells},
                  benches.MAY_FAIL, init=(benches.SOLVER,))
        return label, variant, corner, finj, duty, read_run(folder, finj)
    except (spice.SimulationError, benches.BenchError, fft.PostError, OSError, ValueError) as error:
        return label, variant, corner, finj, duty, str(error)


COLUMNS = [("point", None), ("code", "{:.0f}"), ("zero crossings, deg", "{:+.2f}"), ("fundamentals, deg", "{:+.2f}"),
           ("I, mV", "{:.1f}"), ("Q, mV", "{:.1f}"), ("I less Q, %", "{:+.2f}"), ("I3, mV", "{:.1f}"), ("Q3, mV", "{:.1f}"),
           ("image rejection, dB", "{:.1f}"), ("S3 less S1 tail, uA", "{:+.1f}"), ("injected DC, true / complement, uA", None),
           ("second harmonic, complement / true", "{:.3f}"), ("its phase, deg", "{:+.1f}")]
KEYS = [None, "code", "zero_crossing_deg", "quad_fft_deg", "i_mv", "q_mv", "amp_diff_pct", "i3_mv", "q3_mv", "irr_db",
        "tail_diff_ua", None, "ratio_2f", "phase_2f_deg"]


def row(corner, finj, duty, figures):
    if isinstance(figures, str):
        return [f"{corner}, {finj / 1e9:g} GHz, {duty:.0%}", f"failed: {figures}"] + [""] * (len(COLUMNS) - 2)
    if figures["unlocked"]:
        return [f"{corner}, {finj / 1e9:g} GHz, {duty:.0%}", f"{figures['code']:.0f}", "unlocked"] + [""] * (len(COLUMNS) - 3)
    cells = [f"{corner}, {finj / 1e9:g} GHz, {duty:.0%}"]
    for (_, form), key in zip(COLUMNS[1:], KEYS[1:]):
        cells.append(f"{figures['true_dc_ua']:.1f} / {figures['complement_dc_ua']:.1f}" if key is None else form.format(figures[key]))
    return cells


def write_tables(results):
    """Each record's runs into doc/tables/symmetry_LABEL.csv, a row a run, and the variants into symmetry_variants.csv."""
    TABLES.mkdir(parents=True, exist_ok=True)
    written = []
    for label in RECORDS:
        path = TABLES / f"symmetry_{label}.csv"
        with path.open("w", newline="") as file:
            writer = csv.writer(file, lineterminator="\n")
            writer.writerow(["variant"] + [name for name, _ in COLUMNS])
            for variant in VARIANTS:
                writer.writerows([variant] + row(*result[2:]) for result in results if result[:2] == (label, variant))
        written.append(path)
    path = TABLES / "symmetry_variants.csv"
    with path.open("w", newline="") as file:
        writer = csv.writer(file, lineterminator="\n")
        writer.writerow(["variant", "what it changes"])
        writer.writerows((variant, about) for variant, (about, _) in VARIANTS.items())
    return written + [path]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--only", nargs="+", choices=list(VARIANTS), help="run these variants and write nothing")
    parser.add_argument("--records", nargs="+", choices=list(RECORDS), default=list(RECORDS))
    parser.add_argument("--workers", type=int, default=7, help="ngspice runs at once")
    arguments = parser.parse_args(argv)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    begun = time.time()
    results = []
    with ThreadPoolExecutor(arguments.workers) as pool:
        for label in arguments.records:
            # the record as drawn calibrates its band code at each point, and every variant runs on that code
            design = list(pool.map(run, [(label, "design", *point, -1) for point in POINTS]))
            codes = {}
            for _, _, corner, finj, duty, figures in design:
                if isinstance(figures, str) or figures["unlocked"]:
                    print(f"symmetry.py: {label} gives no locked run at {corner}, {finj / 1e9:g} GHz, {duty:.0%}: {figures}", file=sys.stderr)
                    return 1
                codes[(corner, finj, duty)] = int(figures["code"])
            names = [name for name in (arguments.only or VARIANTS) if name != "design"]
            results += design + list(pool.map(run, [(label, name, *point, codes[point]) for name in names for point in POINTS]))
    failed = [result for result in results if isinstance(result[5], str)]
    for label, variant, corner, finj, duty, figures in results:
        print(label, variant, *row(corner, finj, duty, figures))
    print(f"{len(results)} runs in {time.time() - begun:.0f} s, {len(failed)} failed")
    if failed:
        return 1
    if arguments.only or arguments.records != list(RECORDS):
        return 0
    for path in write_tables(results):
        print(f"wrote {path.relative_to(ROOT)} on commit {commit}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
