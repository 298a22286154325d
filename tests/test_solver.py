"""KLU against the sparse solver on the benches, the record of the netlists last compared, and the settling check."""

import math

import pytest

from chaqir import record
from conftest import ROOT, study_script

solver_check = study_script("solver_check")


def test_comparison_names_the_netlists_of_the_record():
    first = (ROOT / "studies" / "solver_check.txt").read_text().splitlines()[0]
    _, _, digest = solver_check.netlists(record.load(ROOT / "designs" / "ilro.toml"))
    assert first.endswith(f"netlists {digest}"), "a cell changed since studies/solver_check.py last ran: run it again"


@pytest.mark.parametrize("kind, klu, sparse, agrees", [
    ("deg", 1.62, 1.62 + 0.0499, True),
    ("deg", 1.62 + 0.0499, 1.62, True),
    ("deg", 1.62, 1.62 + 0.0501, False),
    ("deg", 1.62 + 0.0501, 1.62, False),
    ("relative", 2.25 * 1.00099, 2.25, True),
    ("relative", 2.25, 2.25 * 1.00099, True),
    ("relative", 2.25 * 1.00101, 2.25, False),
    ("relative", 2.25, 2.25 * 1.00101, False),
    ("relative", 0.0, 0.0, True),
    ("relative", 1e-9, 0.0, False),
    ("equal", 2.0, 2.0, True),
    ("equal", 2.0, 3.0, False),
    ("equal", 3.0, 2.0, False),
])
def test_bounds(kind, klu, sparse, agrees):
    assert (solver_check.compare(kind, klu, sparse) is None) == agrees


def full(value):
    return {case: {name: [value] for name in figures} for case, figures in solver_check.FIGURES.items()}


def results(klu, sparse):
    return {(case, solver): (klu if solver == solver_check.SOLVERS[0] else sparse)[case]
            for case in solver_check.FIGURES for solver in solver_check.SOLVERS}


def test_equal_runs_miss_nothing():
    assert not [row for row in solver_check.differences(results(full(1.0), full(1.0))) if row[5]]


@pytest.mark.parametrize("side", [0, 1])
def test_a_figure_that_one_run_lacks_is_a_miss(side):
    runs = [full(1.0), full(1.0)]
    del runs[side]["lock"]["quad_err_deg"]
    misses = [row for row in solver_check.differences(results(*runs)) if row[5]]
    assert [(row[0], row[1], row[5]) for row in misses] == [("lock", "quad_err_deg", "printed differently")]


def test_a_figure_printed_more_often_by_one_run_is_a_miss():
    runs = [full(1.0), full(1.0)]
    runs[0]["lock"]["band_ghz"] = [2.0, 2.2]
    assert [row[1] for row in solver_check.differences(results(*runs)) if row[5]] == ["band_ghz"]


def test_a_garbled_figure_is_a_miss():
    runs = [full(1.0), full(1.0)]
    runs[1]["tran"]["quad_dev_deg"] = [math.nan]
    assert [row[1] for row in solver_check.differences(results(*runs)) if row[5]] == ["quad_dev_deg"]


@pytest.mark.outside_ci
def test_klu_agrees_with_sparse(tmp_path):
    found, seconds, _ = solver_check.run_all(tmp_path, record.load(ROOT / "designs" / "ilro.toml"), workers=2)
    rows = solver_check.differences(found)
    print(solver_check.report(rows, seconds, "under test"))
    assert not [row for row in rows if row[5]]


settling_check = study_script("settling_check")


@pytest.mark.parametrize("short, settled, far", [
    (1.0 + 0.0999, 1.0, False),
    (1.0, 1.0 + 0.0999, False),
    (1.0 + 0.1001, 1.0, True),
    (1.0, 1.0 + 0.1001, True),
])
def test_settling_just_past_its_limit_either_way(short, settled, far):
    difference, beyond = settling_check.moved({"quad_dev_deg": short}, {"quad_dev_deg": settled})
    assert difference == pytest.approx(short - settled) and beyond == far


def test_settling_of_a_run_without_quadrature_fails():
    with pytest.raises(KeyError):
        settling_check.moved({}, {"quad_dev_deg": 1.0})
