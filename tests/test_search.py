import subprocess
import sys

import pytest

from chaqir import record, search
from conftest import ROOT


@pytest.mark.parametrize("values, name, value, higher", [
    ({"a": 1.0, "b": 2.0}, "b", 2.0, True),
    ({"a": 2.0, "b": 1.0}, "a", 2.0, True),
    ({"a": 1.0, "b": 2.0}, "a", 1.0, False),
    ({"a": 2.0, "b": 1.0}, "b", 1.0, False),
])
def test_worst_picks_in_either_order(values, name, value, higher):
    assert search.worst(values, higher_is_worse=higher) == (name, value)


def test_worst_of_nothing_fails():
    with pytest.raises(search.SearchError):
        search.worst({})


def test_committed_record_meets_every_budget(record_path):
    sizing = record.load(record_path)
    figures = search.evaluate(sizing, search.budgets(), band_w=sizing["cml_pair"]["band_w"])
    assert figures["shortfalls"] == {}
    assert figures["supply_ma"] <= 4.0
    assert sizing["made_by"].startswith("chaqir size --seed 2012")


def test_supply_just_below_the_found_current_is_a_shortfall(record_path):
    sizing = record.load(record_path)
    found = search.evaluate(sizing, search.budgets(), band_w=sizing["cml_pair"]["band_w"])["supply_ma"]
    tight = search.evaluate(sizing, search.budgets(current_ma=found * 0.999), band_w=sizing["cml_pair"]["band_w"])
    assert "current" in tight["shortfalls"]
    loose = search.evaluate(sizing, search.budgets(current_ma=found * 1.001), band_w=sizing["cml_pair"]["band_w"])
    assert "current" not in loose["shortfalls"]


def test_rendered_record_reads_back(record_path):
    sizing = record.load(record_path)
    figures = search.evaluate(sizing, search.budgets(), band_w=sizing["cml_pair"]["band_w"])
    text = search.render(figures, sizing["made_by"], sizing["search"]["seed"])
    assert text == record_path.read_text()


def test_infeasible_budget_fails_and_writes_nothing(tmp_path):
    out = tmp_path / "ilro.toml"
    done = subprocess.run([sys.executable, "-m", "chaqir", "size", "--out", str(out), "--current-ma", "1.0", "--workers", "4",
                           "--generations", "2"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 2
    assert "no sizing meets the budgets" in done.stderr
    assert not out.exists()


def test_too_few_tail_fingers_for_the_injection_are_refused():
    with pytest.raises(search.model.ModelError, match="no S3 leg"):
        search.sizing_for({"tail_fingers": 6, "unit_half": 3, "load_ohm": 1000, "pair_finger_w": 2.0, "unit_w": 8.0},
                          search.FIRST_BANDS, search.budgets())
