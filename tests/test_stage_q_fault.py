"""The Stage-Q fault patches, each planted in a copy of the project, on the quadrature row of the schematic."""

import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from itertools import product
from pathlib import Path

import pytest

from chaqir import benches
from conftest import ROOT

ROW = "quadrature"
FIGURE = "quad_err_deg"
FAULTS = ROOT / "tests" / "faults"
LEFT_OUT = (".git", ".venv", "build", "__pycache__", "*.egg-info", ".pytest_cache")
WORKERS = 2


def quadrature_row(limits=benches.LIMITS):
    """The row's bound (deg) and its points (corner, finj, duty), every corner of the specification."""
    try:
        text = tomllib.loads(Path(limits).read_text())
        found = next(row for row in text["spec"] if row.get("name") == ROW)
        corners = [corner["name"] for corner in text["corner"]]
        points = list(product(corners, found["at"]["finj"], found["at"]["duty"]))
        return float(found["max"]), points
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError, StopIteration) as error:
        raise benches.BenchError(f"{limits} gives no {ROW} row with points ({error!r})") from None


def copied(folder, patch=None):
    """A copy of the project in folder, with patch applied."""
    copy = Path(folder) / "project"
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns(*LEFT_OUT))
    if patch:
        subprocess.run(["patch", "-p1", "--batch", "-i", str(FAULTS / patch)], cwd=copy, check=True, capture_output=True, text=True)
    return copy


def python(copy, *arguments):
    """What Python prints in the copy, whose own chaqir must render the netlists rather than the installed one."""
    return subprocess.run([sys.executable, *arguments], cwd=copy, env=os.environ | {"PYTHONPATH": str(copy)},
                          check=True, capture_output=True, text=True).stdout


def planted(folder, patch=None):
    """The ILRO's cells and the given files that chaqir build writes in a copy of the project with patch applied."""
    copy = copied(folder, patch)
    python(copy, "-m", "chaqir", "build", "--out", "build")

    spice = copy / "build" / "spice"
    return (spice / "ilro.spice").read_text(), {"load_ref.spice": (spice / "load_ref.spice").read_text()}


def figure(found):
    """The one quadrature error that a tran run printed."""
    values = found.get(FIGURE, [])
    if len(values) != 1 or not math.isfinite(values[0]):
        raise benches.BenchError(f"the tran run printed {FIGURE} as {values}")
    return values[0]


def row_figures(folder, cells, given, points, workers=WORKERS):
    """{point: quad_err_deg} of the tran bench at each point of the row."""
    def run(point):
        corner, finj, duty = point
        found = benches.run(Path(folder) / f"{corner}_{finj / 1e9:g}ghz_{duty * 100:g}", "tran", corner, cells,
                            {"finj": finj, "duty": duty}, given)
        return point, figure(found)

    with ThreadPoolExecutor(workers) as pool:
        return dict(pool.map(run, points))


def worst(figures, points):
    """The point of the greatest error over points, and its figure; every point needs a finite one."""
    missing = [point for point in points if not math.isfinite(figures.get(point, math.nan))]
    if missing:
        raise benches.BenchError(f"no finite {FIGURE} at {missing}")
    point = max(points, key=figures.get)
    return point, figures[point]


def caught(value, bound):
    return value > bound


def tail_legs(cells):
    """{stage: (subcircuit, XMT width in um, fingers)} of the four ring stages."""
    widths = {}
    for name, body in re.findall(r"^\.subckt (\S+) [^\n]*\n(.*?)^\.ends \1", cells, re.M | re.S):
        leg = re.search(r"^XMT CS VBTAIL VSSA VSSA sg13_lv_nmos w=([\d.]+)u l=[\d.]+u ng=(\d+)$", body, re.M)
        if leg:
            widths[name] = (float(leg[1]), int(leg[2]))
    stages = re.findall(r"^(XS[1-4]) .* (\S+)$", cells, re.M)
    return {stage: (name, *widths[name]) for stage, name in stages}


# judging

POINTS = [("tt", 4.0e9, 0.45), ("ss_hot", 5.0e9, 0.55)]


def test_row_has_twelve_points():
    bound, points = quadrature_row()
    assert bound == 2 and len(points) == 12 and {corner for corner, _, _ in points} == {"tt", "ss_hot", "ff_cold"}


def test_row_from_a_garbled_limits_file(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "quadrature"\nmax = 2\n')
    with pytest.raises(benches.BenchError, match="no quadrature row"):
        quadrature_row(path)
    with pytest.raises(benches.BenchError, match="no quadrature row"):
        quadrature_row(tmp_path / "none.toml")


@pytest.mark.parametrize("value, expected", [(2.001, True), (2.0, False), (1.999, False)])
def test_caught_just_either_side_of_the_bound(value, expected):
    assert caught(value, 2.0) == expected


@pytest.mark.parametrize("first, second", [(2.63, 1.47), (1.47, 2.63)])
def test_worst_either_order(first, second):
    figures = dict(zip(POINTS, (first, second)))
    assert worst(figures, POINTS) == (POINTS[0] if first > second else POINTS[1], 2.63)


@pytest.mark.parametrize("figures", [{POINTS[0]: 2.5}, {POINTS[0]: 2.5, POINTS[1]: math.nan},
                                     {POINTS[0]: math.inf, POINTS[1]: 1.0}])
def test_worst_of_a_missing_or_garbled_figure_fails(figures):
    with pytest.raises(benches.BenchError, match="no finite"):
        worst(figures, POINTS)


@pytest.mark.parametrize("found", [{}, {FIGURE: [math.nan]}, {FIGURE: [1.2, 1.3]}, {"quad_dev_deg": [1.2]}])
def test_figure_of_a_run_without_one_fails(found):
    with pytest.raises(benches.BenchError, match=FIGURE):
        figure(found)


# the patches

def rendered(folder, patch=None):
    """The ILRO netlist that a copy with patch applied renders, without the calibration run of a build."""
    script = "from chaqir import netlist, record; print(netlist.ilro(record.load('designs/ilro.toml')), end='')"
    return python(copied(folder, patch), "-c", script)


@pytest.mark.parametrize("patch, halved", [("stage_q_half_tail.patch", {"XS3", "XS4"}), ("stage_q_s3_leg_half.patch", {"XS3"})])
def test_patch_halves_its_tail_legs(tmp_path, patch, halved):
    clean = tail_legs(rendered(tmp_path / "clean"))
    faulty = tail_legs(rendered(tmp_path / "faulty", patch))
    assert faulty["XS2"][0] == "cml_pair"
    for stage, (_, width, fingers) in clean.items():
        assert faulty[stage][1:] == ((width / 2 if stage in halved else width), fingers)


def test_patches_say_they_are_test_bugs():
    for patch in ("stage_q_half_tail.patch", "stage_q_s3_leg_half.patch"):
        assert (FAULTS / patch).read_text().lower().startswith("deliberate test bug")


# the quadrature row with each fault

@pytest.mark.outside_ci
@pytest.mark.parametrize("patch", [
    "stage_q_half_tail.patch",
    pytest.param("stage_q_s3_leg_half.patch", marks=pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
        "listed miss: with S3's mirror leg alone at half width the quadrature row reads 1.324 deg at worst"
        " (ff_cold, 55% duty, 4.0 GHz; 1.248 deg there without the fault), inside 2 deg, because the injection"
        " holds quadrature (signoff/pending, miss:stage_q_s3_leg_half)"))),
])
def test_stage_q_fault_caught_on_the_schematic(tmp_path, patch):
    bound, points = quadrature_row()
    cells, given = planted(tmp_path, patch)
    figures = row_figures(tmp_path / "runs", cells, given, points)
    for point, value in figures.items():
        print(f"{patch}: {point[0]}, {point[1] / 1e9:g} GHz, {point[2]:.0%} duty: {value:.3f} deg")
    point, value = worst(figures, points)
    print(f"{patch}: worst {value:.3f} deg at {point[0]}, {point[1] / 1e9:g} GHz, {point[2]:.0%} duty, against {bound:g} deg")
    assert caught(value, bound)
