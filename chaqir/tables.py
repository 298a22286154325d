"""gm/ID and fT tables of sg13_lv_nmos, one CSV per corner under data/gmid/."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import spice

DATA = Path(__file__).resolve().parent.parent / "data" / "gmid"

# name: (cornerMOSlv section, temperature in C)
CORNERS = {
    "tt": ("mos_tt", 27),
    "ss_hot": ("mos_ss", 125),
    "ff_cold": ("mos_ff", -40),
    "sf": ("mos_sf", 27),
    "fs": ("mos_fs", 27),
    "ss_cold": ("mos_ss", -40),
    "ff_hot": ("mos_ff", 125),
}

LENGTHS = (0.13, 0.2, 0.3, 0.5, 1.0, 2.0)
GATE = tuple(round(-0.2 + 0.05 * step, 2) for step in range(29))
DRAIN = (0, 0.05, 0.1, 0.2, 0.3, 0.45, 0.6, 0.8, 1.0, 1.2)
BULK = (0, 0.2, 0.4, 0.6, 1.2)

COLUMNS = ("L", "VGS", "VDS", "VSB", "ID", "gm_ID", "gds", "Cgg", "Cgs", "Cgd", "Cdb", "fT", "Cgs2", "Cgd2", "Cdb2", "Cdg", "Cdg2",
           "Cgs4", "Cgd4", "Cdb4", "Cdg4")
AXES = COLUMNS[:4]

DEVICE = "@n.xm1.nsg13_lv_nmos"
OUTPUTS = ("ids", "gm", "gds", "cgg", "cgsol", "cgdol", "cgs", "cgd", "cdb", "cjd", "fug", "cdg")
# a second device of two 1 um fingers on a shared drain, for the share of overlap and junction that a finger adds
PAIRED = "@n.xm2.nsg13_lv_nmos"
PAIRED_OUTPUTS = ("cgsol", "cgdol", "cgs", "cgd", "cdb", "cjd", "cdg")
# a third device of one 4 um finger, for the share of overlap and junction at a finger's two sides
WIDE = "@n.xm3.nsg13_lv_nmos"
WIDE_WIDTH = 4.0

LEAST_CURRENT = 1e-12
MAX_JOBS = 6
KIT = "ihp-sg13g2"


class TableError(RuntimeError):
    """A table that can't be made or read."""


def _vectors():
    return ([f"{DEVICE}[{name}]" for name in OUTPUTS] + [f"{PAIRED}[{name}]" for name in PAIRED_OUTPUTS]
            + [f"{WIDE}[{name}]" for name in PAIRED_OUTPUTS])


def deck(corner, length):
    section, temperature = CORNERS[corner]
    vectors = " ".join(_vectors())
    drains = " ".join(f"{value:g}" for value in DRAIN)
    bulks = " ".join(f"{value:g}" for value in BULK)
    return f"""sg13_lv_nmos dc sweep, {corner}, L = {length:g} um
.lib cornerMOSlv.lib {section}
.temp {temperature}
XM1 d g s b sg13_lv_nmos w=1u l={length:g}u ng=1
XM2 d g s b sg13_lv_nmos w=2u l={length:g}u ng=2
XM3 d g s b sg13_lv_nmos w={WIDE_WIDTH:g}u l={length:g}u ng=1
vd d 0 0
vg g 0 0
vs s 0 0
vb b 0 0
.control
set wr_singlescale
set wr_vecnames
set appendwrite
option numdgt=8
save v(d) v(b) {vectors}
foreach vsb {bulks}
  foreach vds {drains}
    alter vd dc = $vds
    alter vb dc = -$vsb
    dc vg {GATE[0]:g} {GATE[-1]:g} 0.05
    wrdata sweep.txt v(d) v(b) {vectors}
    destroy all
  end
end
.endc
.end
"""


def _environment():
    tool = shutil.which("ngspice")
    if not tool:
        raise TableError("ngspice is not on the PATH")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TableError("PDK_ROOT is not set")
    init = Path(root, KIT, "libs.tech", "ngspice", ".spiceinit")
    if not init.is_file():
        raise TableError(f"{init} is missing")
    return tool, init


def ngspice_version():
    tool, _ = _environment()
    done = subprocess.run([tool, "-v"], capture_output=True, text=True)
    found = re.search(r"ngspice-(\S+)", done.stdout)
    if done.returncode != 0 or not found:
        raise TableError(f"ngspice -v gave no version: {(done.stdout + done.stderr).strip()[-300:]}")
    return f"ngspice-{found[1]}"


def parse(text, where="sweep"):
    """The wrdata blocks of one run as an array: VGS, VDS, VSB, then OUTPUTS and PAIRED_OUTPUTS of the paired and the wide device."""
    heading = ["v-sweep", "v(d)", "v(b)"] + _vectors()
    rows = []
    headed = False
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "v-sweep":
            if fields != heading:
                raise TableError(f"{where}:{number}: unexpected vectors {' '.join(fields)}")
            headed = True
            continue
        if not headed:
            raise TableError(f"{where}:{number}: the heading is missing above this row")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise TableError(f"{where}:{number}: unparsed line {line.strip()!r}") from None
        if len(values) != len(heading) or not all(map(math.isfinite, values)):
            raise TableError(f"{where}:{number}: unparsed line {line.strip()!r}")
        rows.append(values)
    if not rows:
        raise TableError(f"{where}: no data")
    data = np.array(rows)
    data[:, 2] = -data[:, 2]
    return data


def _snap(values, grid, name, where):
    grid = np.asarray(grid, dtype=float)
    index = np.abs(values[:, None] - grid[None, :]).argmin(axis=1)
    if np.any(np.abs(values - grid[index]) > 1e-6):
        bad = values[np.abs(values - grid[index]) > 1e-6][0]
        raise TableError(f"{where}: {name} = {bad:g} is off the grid")
    return grid[index]


def columns(length, data, where="sweep"):
    """Table rows of one length from parsed sweep data, checked for a complete grid."""
    gate = _snap(data[:, 0], GATE, "VGS", where)
    drain = _snap(data[:, 1], DRAIN, "VDS", where)
    bulk = _snap(data[:, 2], BULK, "VSB", where)
    points = set(zip(gate, drain, bulk))
    expected = len(GATE) * len(DRAIN) * len(BULK)
    if len(points) != expected or len(data) != expected:
        raise TableError(f"{where}: {len(data)} rows on {len(points)} grid points, expected {expected}")

    out = dict(zip(OUTPUTS, data[:, 3:3 + len(OUTPUTS)].T))
    paired = dict(zip(PAIRED_OUTPUTS, data[:, 3 + len(OUTPUTS):3 + len(OUTPUTS) + len(PAIRED_OUTPUTS)].T / 2))
    wide = dict(zip(PAIRED_OUTPUTS, data[:, 3 + len(OUTPUTS) + len(PAIRED_OUTPUTS):].T / WIDE_WIDTH))
    current = out["ids"]
    gate_total = out["cgg"] + out["cgsol"] + out["cgdol"]
    transit = out["gm"] / (2 * math.pi * gate_total)

    # PSP's fug uses the same total, so a mismatch means the kit changed what cgg holds
    scale = np.maximum(np.abs(out["fug"]), 1e3)
    if np.any(np.abs(transit - out["fug"]) > 1e-3 * scale):
        worst = np.argmax(np.abs(transit - out["fug"]) / scale)
        raise TableError(f"{where}: gm/(2 pi Cgg) = {transit[worst]:.4g} Hz against fug = {out['fug'][worst]:.4g} Hz"
                         f" at VGS = {gate[worst]:g}, VDS = {drain[worst]:g}, VSB = {bulk[worst]:g}")

    with np.errstate(divide="ignore", invalid="ignore"):
        efficiency = np.where(np.abs(current) < LEAST_CURRENT, 0.0, out["gm"] / current)
    table = np.column_stack([
        np.full(len(data), length), gate, drain, bulk,
        current, efficiency, out["gds"],
        gate_total, out["cgs"] + out["cgsol"], out["cgd"] + out["cgdol"], out["cdb"] + out["cjd"],
        transit,
        paired["cgs"] + paired["cgsol"], paired["cgd"] + paired["cgdol"], paired["cdb"] + paired["cjd"],
        out["cdg"] + out["cgdol"], paired["cdg"] + paired["cgdol"],
        wide["cgs"] + wide["cgsol"], wide["cgd"] + wide["cgdol"], wide["cdb"] + wide["cjd"], wide["cdg"] + wide["cgdol"],
    ])
    order = np.lexsort((table[:, 1], table[:, 2], table[:, 3]))
    return table[order]


def simulate(corner, length, folder):
    """One ngspice run of every VGS, VDS and VSB at one corner and length, in its own folder."""
    _environment()
    where = f"{corner} L = {length:g} um"
    try:
        spice.run(folder, deck(corner, length))
    except spice.SimulationError as error:
        raise TableError(f"{where}: {error}") from None
    sweep = Path(folder) / "sweep.txt"
    if not sweep.is_file():
        raise TableError(f"{where}: ngspice wrote no sweep.txt")
    return columns(length, parse(sweep.read_text(), f"{where} sweep.txt"), where)


def _number(value):
    text = f"{value + 0.0:.4g}"
    if "e" in text:
        mantissa, exponent = text.split("e")
        text = f"{mantissa}e{int(exponent)}"
    return text


def render(table, heading):
    lines = [heading, ",".join(COLUMNS)]
    for row in table:
        lines.append(",".join([f"{value:g}" for value in row[:4]] + [_number(value) for value in row[4:]]))
    return "\n".join(lines) + "\n"


def generate(corners, out, jobs=MAX_JOBS, command="chaqir tables"):
    """Sweep every corner and length, at most jobs ngspice runs at once, then write one CSV per corner."""
    if not 1 <= jobs <= MAX_JOBS:
        raise TableError(f"jobs = {jobs}, but at most {MAX_JOBS} ngspice runs may go at once")
    unknown = [corner for corner in corners if corner not in CORNERS]
    if unknown:
        raise TableError(f"unknown corner {unknown[0]}")
    version = ngspice_version()

    runs = [(corner, length) for corner in corners for length in LENGTHS]
    with tempfile.TemporaryDirectory(prefix="chaqir-tables-") as scratch:
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            futures = {run: pool.submit(simulate, *run, Path(scratch, f"{run[0]}_L{run[1]:g}")) for run in runs}
            results = {run: future.result() for run, future in futures.items()}

    # nothing is written unless every run came through
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for corner in corners:
        section, temperature = CORNERS[corner]
        table = np.vstack([results[corner, length] for length in LENGTHS])
        heading = f"# generated by chaqir tables: {command}, {section} at {temperature} C, {version}"
        path = out / f"{corner}.csv"
        path.write_text(render(table, heading))
        written.append((corner, path, len(table)))
    return written


class Table:
    """A corner's table on its grid, interpolated linearly."""

    def __init__(self, axes, values, path):
        self.axes = axes
        self.path = path
        self.names = COLUMNS[4:]
        self._values = values

    def _point(self, L, VGS, VDS, VSB):
        point = (L, VGS, VDS, VSB)
        for name, value, axis in zip(AXES, point, self.axes):
            if not isinstance(value, (int, float, np.floating, np.integer)) or not math.isfinite(value):
                raise TableError(f"{self.path}: {name} = {value!r} is not a number")
            slack = 1e-9 * max(1.0, abs(axis[-1]))
            if value < axis[0] - slack or value > axis[-1] + slack:
                raise TableError(f"{self.path}: {name} = {value:g} is outside the grid {axis[0]:g} to {axis[-1]:g}")
        return [min(max(float(value), axis[0]), axis[-1]) for value, axis in zip(point, self.axes)]

    def _corners(self, point, skip=None):
        """Indices and weights of the grid points around point, leaving the axis skip whole."""
        found = [([], 1.0)]
        for axis_index, (value, axis) in enumerate(zip(point, self.axes)):
            if axis_index == skip:
                found = [(index + [slice(None)], weight) for index, weight in found]
                continue
            low = min(max(int(np.searchsorted(axis, value, side="right")) - 1, 0), len(axis) - 2)
            share = (value - axis[low]) / (axis[low + 1] - axis[low])
            found = [(index + [low + step], weight * (share if step else 1 - share)) for index, weight in found for step in (0, 1)]
        return [(tuple(index), weight) for index, weight in found if weight]

    def at(self, L, VGS, VDS, VSB):
        point = self._point(L, VGS, VDS, VSB)
        values = sum(weight * self._values[index] for index, weight in self._corners(point))
        return dict(zip(AXES, point)) | dict(zip(self.names, (float(value) for value in values)))

    def gate_curve(self, L, VDS, VSB):
        """(VGS, ID per um) over the rising part of ID against VGS, at one L, VDS and VSB; one point where ID does not rise."""
        gates = self.axes[1]
        point = self._point(L, gates[0], VDS, VSB)
        column = self.names.index("ID")
        current = sum(weight * self._values[index][:, column] for index, weight in self._corners(point, skip=1))

        start = len(current) - 1
        while start > 0 and current[start - 1] < current[start]:
            start -= 1
        return gates[start:], current[start:]

    def vgs_for(self, L, id_per_um, VDS, VSB):
        """The VGS that gives id_per_um (A per um), on the rising part of ID against VGS."""
        gates, current = self.gate_curve(L, VDS, VSB)
        if len(current) < 2 or not current[0] <= id_per_um <= current[-1]:
            raise TableError(f"{self.path}: ID = {id_per_um:g} A/um is outside {current[0]:g} to {current[-1]:g}"
                             f" at L = {L:g}, VDS = {VDS:g}, VSB = {VSB:g}")
        return float(np.interp(id_per_um, current, gates))


def load(corner, folder=None):
    path = Path(folder or DATA) / f"{corner}.csv"
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise TableError(f"{path}: no such table") from None
    except (OSError, UnicodeDecodeError) as error:
        raise TableError(f"{path}: not readable ({error})") from None

    lines = [(number, line) for number, line in enumerate(text.splitlines(), 1)
             if line.strip() and not line.startswith("#")]
    if not lines:
        raise TableError(f"{path}: empty table")
    heading = [name.strip() for name in lines[0][1].split(",")]
    missing = [name for name in COLUMNS if name not in heading]
    if missing:
        raise TableError(f"{path}: column {missing[0]} is missing")
    picks = [heading.index(name) for name in COLUMNS]

    rows = []
    for number, line in lines[1:]:
        fields = line.split(",")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            values = []
        if len(fields) != len(heading) or len(values) != len(heading) or not all(map(math.isfinite, values)):
            raise TableError(f"{path}:{number}: garbled line {line!r}")
        rows.append([values[pick] for pick in picks])
    if not rows:
        raise TableError(f"{path}: no rows")
    data = np.array(rows)

    axes = [np.unique(data[:, index]) for index in range(4)]
    for name, axis in zip(AXES, axes):
        if len(axis) < 2:
            raise TableError(f"{path}: {name} has a single value")
    shape = tuple(len(axis) for axis in axes)
    index = tuple(np.searchsorted(axis, data[:, column]) for column, axis in enumerate(axes))
    flat = np.ravel_multi_index(index, shape)
    if len(np.unique(flat)) != len(flat):
        raise TableError(f"{path}: a grid point is listed twice")
    if len(flat) != math.prod(shape):
        raise TableError(f"{path}: the grid is not complete ({len(flat)} of {math.prod(shape)} points)")
    values = np.empty((math.prod(shape), len(COLUMNS) - 4))
    values[flat] = data[:, 4:]
    return Table(axes, values.reshape(*shape, -1), path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="chaqir tables", description="gm/ID and fT tables of sg13_lv_nmos")
    parser.add_argument("--corners", nargs="+", choices=list(CORNERS), default=list(CORNERS))
    parser.add_argument("--out", default=str(DATA))
    parser.add_argument("--jobs", type=int, default=MAX_JOBS)
    arguments = parser.parse_args(argv)

    words = ["chaqir tables"] + (list(argv) if argv is not None else sys.argv[1:])
    try:
        written = generate(arguments.corners, arguments.out, arguments.jobs, " ".join(words))
    except TableError as error:
        print(f"chaqir tables: {error}", file=sys.stderr)
        return 2
    for corner, path, count in written:
        print(f"{corner}: {path}, {count} rows, {path.stat().st_size / 1000:.0f} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
