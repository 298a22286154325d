#!/usr/bin/env python3
"""Free-running frequency of every band code and the supply current of the ILRO schematic, against the model.

Run from the repository root:  .venv/bin/python benches/schematic_check.py
"""

import argparse
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from chaqir import ilro, netlist, record, spice  # noqa: E402

CORNERS = {
    "tt": ("mos_tt", "res_typ", "cap_typ", 27),
    "ss_hot": ("mos_ss", "res_wcs", "cap_wcs", 125),
    "ff_cold": ("mos_ff", "res_bcs", "cap_bcs", -40),
}
VDD = 1.2
SWING = 0.5
MEAN_LEVEL = VDD - SWING / 2
EDGE = 30e-12
LOAD = 10e-15
STEP = 2e-12
PARALLEL = 6
TRIM_NEUTRAL = 4
RECORD = ROOT / "designs" / "ilro.toml"
DOCUMENT = ROOT / "doc" / "schematic_check.rst"
# the bench rewrites only the text between these two comments
TABLE_START = ".. schematic_check table start"
TABLE_END = ".. schematic_check table end"


class MeasureError(RuntimeError):
    """A run whose output does not hold the figure asked for."""


def device(path, value="ids"):
    return f"@n.x1.{path}.nsg13_lv_nmos[{value}]"


# decks

def header(title, corner, cells=".include ilro.spice"):
    """Title, corner libraries and temperature, and the netlist (included, or given as text)."""
    mos, res, cap, temperature = CORNERS[corner]
    return (f"{title}\n.lib cornerMOSlv.lib {mos}\n.lib cornerRES.lib {res}\n.lib cornerCAP.lib {cap}\n"
            f".temp {temperature}\n{cells.rstrip()}\n")


def static_inputs(level=MEAN_LEVEL):
    return "".join(f"V{name} INJ_{name} 0 {level:g}\n" for name in ("A", "AB", "B", "BB"))


def injection_inputs(output_hz, duty=0.5):
    """CML pulses for an OR duty at output_hz: A and B high for duty / 2 of a period each, half a period apart."""
    period = 1 / output_hz
    high = duty / 2 * period - EDGE
    low_level = VDD - SWING
    lines = []
    for name, delay in (("A", 0.0), ("B", period / 2)):
        lines.append(f"V{name} INJ_{name} 0 pulse({low_level:g} {VDD:g} {delay:.6e} {EDGE:g} {EDGE:g} {high:.6e} {period:.6e})")
        lines.append(f"V{name}B INJ_{name}B 0 pulse({VDD:g} {low_level:g} {delay:.6e} {EDGE:g} {EDGE:g} {high:.6e} {period:.6e})")
    return "\n".join(lines) + "\n"


def testbench(inputs, code=7, trim=TRIM_NEUTRAL):
    """Supply, IBIAS, band and trim lines, the ILRO and its output loads."""
    lines = [f"VDD VDDA 0 {VDD:g}", "IB VDDA IBIAS 50u"]
    lines += [f"VBAND{bit} BAND{bit} 0 {VDD if code >> bit & 1 else 0:g}" for bit in range(3)]
    lines += [f"VTRIM{bit} TRIM{bit} 0 {VDD if trim >> bit & 1 else 0:g}" for bit in range(3)]
    lines.append("X1 VDDA 0 IBIAS INJ_A INJ_AB INJ_B INJ_BB BAND2 BAND1 BAND0 TRIM2 TRIM1 TRIM0 IP IN QP QN ilro")
    lines += [f"CL{node} {node} 0 {LOAD:g}" for node in ("IP", "IN", "QP", "QN")]
    return inputs + "\n".join(lines) + "\n"


def transient(title, corner, inputs, vectors, stop, code=7, step=STEP, cells=".include ilro.spice"):
    """A transient from a kicked start that writes vectors to wave.txt and saves nothing else."""
    listed = " ".join(vectors)
    return (header(title, corner, cells) + testbench(inputs, code) +
            ".ic v(ip)=1.2 v(in)=1.0\n.control\n"
            f"save {listed}\ntran {step:g} {stop:g}\nwrdata wave.txt {listed}\n.endc\n.end\n")


# measures

def printed(output, name):
    """Every value ngspice printed for name, in order."""
    found = re.findall(rf"^{re.escape(name.lower())} = (\S+)$", output.lower(), re.M)
    if not found:
        raise MeasureError(f"ngspice printed no {name}")
    try:
        return [float(value) for value in found]
    except ValueError:
        raise MeasureError(f"ngspice printed {name} as {found}") from None


def waveform(path, count):
    """wrdata columns as (time, [count vectors]); wrdata writes a time column before every vector."""
    columns = spice.read_columns(path)
    if columns.shape[0] != 2 * count:
        raise MeasureError(f"{path} holds {columns.shape[0]} columns, not {2 * count}")
    return columns[0], list(columns[1::2])


def rising(time, signal):
    """Times at which signal rises through zero, interpolated."""
    below = np.flatnonzero((signal[:-1] < 0) & (signal[1:] >= 0))
    fraction = -signal[below] / (signal[below + 1] - signal[below])
    return time[below] + fraction * (time[below + 1] - time[below])


def period(time, signal, start, least=4):
    """Mean period of the rising zero crossings after start."""
    crossings = rising(time, signal)
    crossings = crossings[crossings >= start]
    if len(crossings) < least + 1:
        raise MeasureError(f"{len(crossings)} rising crossings after {start * 1e9:g} ns, {least + 1} needed")
    return (crossings[-1] - crossings[0]) / (len(crossings) - 1), crossings


def whole_periods(stop, wanted, cycle):
    """Start of a window ending at stop that holds a whole number of cycles and at most wanted seconds."""
    count = int(wanted / cycle)
    if count < 1:
        raise MeasureError(f"a {wanted * 1e9:g} ns window holds no whole {cycle * 1e12:.1f} ps cycle")
    return stop - count * cycle


def window_mean(time, values, start):
    """Time average of values from start to the end of the run."""
    inside = time >= start
    if inside.sum() < 2:
        raise MeasureError(f"no samples after {start * 1e9:g} ns")
    return np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0])


def lock(crossings, expected, spread=0.01, drift=1e-3):
    """(locked, measured period) of crossings against an expected output period.

    A locked ring keeps every crossing on a grid of the expected period, so the residuals of the
    crossings from that grid must span less than spread of a period.
    """
    if len(crossings) < 3:
        raise MeasureError("too few crossings to judge lock")
    measured = (crossings[-1] - crossings[0]) / (len(crossings) - 1)
    residual = (crossings - crossings[0]) / expected
    residual = residual - np.round(residual)
    locked = abs(measured / expected - 1) < drift and np.ptp(residual) < spread
    return bool(locked), measured


# runs

def run(folder, deck, text, count):
    spice.run(folder, deck, {"ilro.spice": text})
    return waveform(Path(folder) / "wave.txt", count)


def free_running(folder, text, corner, code, stop=20e-9):
    """(frequency, supply current) of the ring with the injection inputs static, over the second half of the run."""
    deck = transient(f"free-running {corner} code {code}", corner, static_inputs(), ["v(ip)", "v(in)", "i(vdd)"], stop, code)
    time_axis, (positive, negative, supply) = run(folder, deck, text, 3)
    cycle, _ = period(time_axis, positive - negative, stop / 2)
    start = whole_periods(time_axis[-1], stop / 2, cycle)
    return 1 / cycle, -window_mean(time_axis, supply, start)


def locked_supply(folder, text, corner, output_hz, code=7, stop=30e-9, duty=0.5, step=STEP, window=10e-9):
    """(locked, output frequency, supply current) with the injection at twice output_hz.

    The current is -i(vdd) over whole output periods of the last window, and IB hangs from VDDA, so it
    holds IBIAS as well as the block's own VDDA pin.
    """
    deck = transient(f"locked {corner} code {code}", corner, injection_inputs(output_hz, duty),
                     ["v(ip)", "v(in)", "i(vdd)"], stop, code, step)
    time_axis, (positive, negative, supply) = run(folder, deck, text, 3)
    expected = 1 / output_hz
    start = whole_periods(time_axis[-1], window, expected)
    _, crossings = period(time_axis, positive - negative, start)
    locked, measured = lock(crossings, expected)
    return locked, 1 / measured, -window_mean(time_axis, supply, start)


# report

def list_table(title, header_row, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header_row] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines)


def replace_table(document, text):
    """document with the text between the table comments replaced; fails when they are missing."""
    before, start, rest = document.partition(TABLE_START)
    _, end, after = rest.partition(TABLE_END)
    if not start or not end:
        raise MeasureError(f"the document has no '{TABLE_START}' ... '{TABLE_END}' block")
    return f"{before}{TABLE_START}\n\n{text}\n\n{TABLE_END}{after}"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--folder", default=str(ROOT / "build" / "schematic_check"), help="run folders go under here")
    parser.add_argument("--no-document", action="store_true", help="print the table only")
    options = parser.parse_args()

    sizing = record.load(RECORD)
    text = netlist.ilro(sizing)
    folder = Path(options.folder)
    began = time.monotonic()

    with ThreadPoolExecutor(PARALLEL) as pool:
        free = {(corner, code): pool.submit(free_running, folder / f"{corner}_{code}", text, corner, code)
                for corner in CORNERS for code in range(8)}
        model_locked = ilro.corner_point(sizing, "ss_hot", code=7)
        locked = pool.submit(locked_supply, folder / "ss_hot_locked", text, "ss_hot", model_locked["frequency"])

        model_bands = {corner: ilro.band_frequencies(sizing, corner) for corner in CORNERS}
        frequency_rows = []
        for code in range(8):
            row = [str(code)]
            for corner in CORNERS:
                model_hz = model_bands[corner][code]
                try:
                    simulated, _ = free[corner, code].result()
                    row += [f"{simulated / 1e9:.3f}", f"{model_hz / 1e9:.3f}", f"{(model_hz / simulated - 1) * 100:+.1f}"]
                except (spice.SimulationError, MeasureError) as error:
                    print(f"{corner} code {code}: {error}", file=sys.stderr)
                    row += ["failed", f"{model_hz / 1e9:.3f}", "-"]
            frequency_rows.append(row)

        supply_rows = []
        model_static = ilro.corner_point(sizing, "ss_hot", code=7, static=True)
        try:
            _, free_supply = free["ss_hot", 7].result()
            supply_rows.append(["free-running, inputs static", f"{free_supply * 1e3:.3f}",
                                f"{model_static['supply_a'] * 1e3:.3f}", f"{(model_static['supply_a'] / free_supply - 1) * 100:+.1f}"])
        except (spice.SimulationError, MeasureError) as error:
            supply_rows.append(["free-running, inputs static", "failed", f"{model_static['supply_a'] * 1e3:.3f}", "-"])
            print(f"ss_hot free-running supply: {error}", file=sys.stderr)
        try:
            is_locked, output_hz, locked_current = locked.result()
            state = "locked" if is_locked else "not locked"
            supply_rows.append([f"injected at 50% duty, {2 * model_locked['frequency'] / 1e9:.3f} GHz, {state}"
                                f" at {output_hz / 1e9:.4f} GHz", f"{locked_current * 1e3:.3f}",
                                f"{model_locked['supply_a'] * 1e3:.3f}", f"{(model_locked['supply_a'] / locked_current - 1) * 100:+.1f}"])
        except (spice.SimulationError, MeasureError) as error:
            supply_rows.append(["injected at 50% duty", "failed", f"{model_locked['supply_a'] * 1e3:.3f}", "-"])
            print(f"ss_hot locked supply: {error}", file=sys.stderr)

    elapsed = time.monotonic() - began
    header_row = ["code"] + [f"{corner} {kind}" for corner in CORNERS for kind in ("sim GHz", "model GHz", "model %")]
    frequencies = list_table("Free-running frequency by band code", header_row, frequency_rows)
    supplies = list_table("Supply current at ss_hot, band code 7", ["run", "sim mA", "model mA", "model %"], supply_rows)
    made = (f"Made by ``.venv/bin/python benches/schematic_check.py`` from ``{RECORD.relative_to(ROOT)}``"
            f" in {elapsed / 60:.1f} minutes ({len(free) + 1} runs, at most {PARALLEL} at once).")
    table = f"{frequencies}\n\n{supplies}\n\n{made}"
    print(table)

    if failed := sum("failed" in row for row in frequency_rows + supply_rows):
        print(f"{failed} rows hold a failed run", file=sys.stderr)
    if not options.no_document:
        DOCUMENT.write_text(replace_table(DOCUMENT.read_text(), table))
        print(f"wrote {DOCUMENT.relative_to(ROOT)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
