import re
import subprocess
import sys

import pytest

from chaqir import record, search
from conftest import CASES, ROOT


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
    done = subprocess.run([sys.executable, "-m", "chaqir", "size", "--out", str(out), "--current-ma", "1.0", "--workers", "2",
                           "--generations", "0", "--population", "1"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 2
    assert "no sizing meets the budgets" in done.stderr
    assert not out.exists()


def test_too_few_tail_fingers_for_the_injection_are_refused():
    with pytest.raises(search.model.ModelError, match="no S3 leg"):
        search.sizing_for({"tail_fingers": 6, "unit_half": 3, "load_ohm": 1000, "pair_finger_w": 2.0, "unit_w": 8.0, "couple_ff": 100.0},
                          search.FIRST_BANDS, search.budgets())


# budgets just past the committed record's figures

@pytest.fixture(scope="module")
def found():
    from conftest import ROOT
    sizing = record.load(ROOT / "designs" / "ilro.toml")
    return sizing, search.evaluate(sizing, search.budgets(), band_w=sizing["cml_pair"]["band_w"])


def _edges(figures):
    """The band edges (GHz) that the top code's upper and the bottom code's lower lock edge just reach."""
    margin = 1 + search.budgets()["edge_margin"]
    upper = {corner: value / margin / 1e9 for corner, value in figures["upper"].items()}
    lower = {corner: value * margin / 1e9 for corner, value in figures["lower"].items()}
    return upper, lower


def _limits(figures, budget, past):
    """Budgets with one of them set just past (past True) or just inside the figure that binds it."""
    scale = 1.001 if past else 0.999
    upper, lower = _edges(figures)
    if budget == "gain":
        return search.budgets(gain=figures["gain"][1] * (1.001 if past else 0.999)), "gain"
    if budget == "top":
        corner, edge = search.worst(upper, higher_is_worse=False)
        return search.budgets(band_ghz=(2.0, edge * scale)), f"top:{corner}"
    if budget == "bottom":
        corner, edge = search.worst(lower)
        return search.budgets(band_ghz=(edge / scale, 2.5)), f"bottom:{corner}"
    if budget == "step":
        spare = {corner: figures["windows"][corner] - figures["steps"][corner] for corner in figures["steps"]}
        corner, room = search.worst(spare, higher_is_worse=False)
        return search.budgets(margin=room + (0.001 if past else -0.001)), f"step:{corner}"
    if budget == "quadrature":
        corner, worst = search.worst(figures["quadrature"])
        return search.budgets(quadrature_deg=worst / scale), f"quadrature:{corner}"
    if budget == "balance":
        corner, worst = search.worst(figures["balance"])
        return search.budgets(balance_ua=worst * 1e6 / scale), f"balance:{corner}"
    corner, margin = search.worst(figures["saturation"], higher_is_worse=False)
    return search.budgets(saturation_v=margin * scale), f"saturation:{corner}"


@pytest.mark.parametrize("budget", ["gain", "top", "bottom", "step", "quadrature", "saturation", "balance"])
def test_budget_just_past_the_found_figure_is_a_shortfall(found, budget):
    sizing, figures = found
    for past in (True, False):
        limits, name = _limits(figures, budget, past)
        shortfalls = search.evaluate(sizing, limits, band_w=sizing["cml_pair"]["band_w"])["shortfalls"]
        kind = [key for key in shortfalls if key.split(":")[0] == budget]
        assert kind == ([name] if past else []), (past, shortfalls)


# figures that are not numbers

def test_worst_refuses_a_figure_that_is_not_finite():
    for values in ({"a": float("nan"), "b": 1.0}, {"a": 1.0, "b": float("nan")}, {"a": float("inf")}):
        with pytest.raises(search.SearchError, match="can't be ranked"):
            search.worst(values)


@pytest.mark.parametrize("figure, budget", [("supply", "current"), ("quadrature", "quadrature:tt")])
def test_a_figure_that_is_not_finite_meets_no_budget(found, monkeypatch, figure, budget):
    sizing, _ = found
    nan = float("nan")
    if figure == "supply":
        point = search.ilro.corner_point
        monkeypatch.setattr(search.ilro, "corner_point", lambda *args, **options: dict(point(*args, **options), supply_a=nan))
    else:
        monkeypatch.setattr(search.ilro, "quadrature_budget", lambda *args: (nan, nan, nan))
    with pytest.raises(search.model.ModelError, match=f"no finite figure for .*{budget}"):
        search.evaluate(sizing, search.budgets(), band_w=sizing["cml_pair"]["band_w"])
    assert search._cost([8, 1, 1200.0, 3.0, 7.0, 100.0], search.budgets()) == 1e3


def test_a_search_that_finds_nothing_it_can_judge_fails(monkeypatch):
    def undecided(sizing, limits, band_w=None):
        raise search.model.ModelError("the model gives no finite figure for current")

    monkeypatch.setattr(search, "evaluate", undecided)
    with pytest.raises(search.SearchError, match="can't be judged"):
        search.search(search.budgets(), generations=1, population=1)


# the search's progress, on a stand-in model

@pytest.fixture
def stand_in(found, monkeypatch):
    """evaluate replaced by the committed record's figures, with a supply that follows the load."""
    _, figures = found

    def evaluate(sizing, limits, band_w=None):
        supply = sizing["cml_pair"]["load_ohm"] / 400
        shortfalls = {"current": supply / limits["current_ma"] - 1} if supply > limits["current_ma"] else {}
        return dict(figures, sizing=sizing, supply_ma=supply, shortfalls=shortfalls)

    monkeypatch.setattr(search, "evaluate", evaluate)


def test_search_prints_a_line_a_generation(stand_in, tmp_path, capsys):
    out = tmp_path / "ilro.toml"
    assert search.main(["--out", str(out), "--generations", "3", "--population", "1"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 4 and lines[-1].startswith(f"wrote {out}")
    # 8 members: 6 variables at 1 a variable, rounded up to a power of 2 for the Sobol start
    for generation, line in enumerate(lines[:-1], 1):
        assert re.fullmatch(rf"generation {generation}: {8 * (generation + 1)} evaluations, best \d+\.\d{{3}} mA, "
                            rf"(meets every budget|misses current by \d+\.\d%)", line), line

    quiet = search.search(search.budgets(), generations=3, population=1)
    command = f"chaqir size --seed {search.SEED} --current-ma 4 --wiring-ff 20 --generations 3 --population 1"
    assert out.read_text() == search.render(quiet, command, search.SEED)
    assert {section: record.load(out)[section] for section in record.SCHEMA} == \
        {section: quiet["sizing"][section] for section in record.SCHEMA}


# evaluation of a record from its sizes

def test_committed_record_evaluates_to_itself(tmp_path, record_path):
    out = tmp_path / "designs" / "ilro.toml"
    done = subprocess.run([sys.executable, "-m", "chaqir", "size", "--evaluate", str(record_path), "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert out.read_bytes() == record_path.read_bytes()


@pytest.mark.parametrize("line, changed", [
    ("supply_ma = 2.553791", "supply_ma = 2.553792"),
    ("windows_schematic_ff_cold = 24.777636", "windows_schematic_ff_cold = 24.8"),
    ("seed = 2012", "seed = 2013"),
])
def test_a_changed_figure_is_written_back(tmp_path, record_path, line, changed):
    text = record_path.read_text()
    copy = tmp_path / "changed.toml"
    copy.write_text(text.replace(line, changed))
    assert copy.read_text() != text
    out = tmp_path / "evaluated.toml"
    assert search.main(["--evaluate", str(copy), "--out", str(out)]) == 0
    assert out.read_text() == text


# 896.7 ohm is the least load under the record's that meets the gain budget; the drawn load is a
# whole number of grid steps long, so 896.6 ohm is the next smaller one the model sees
@pytest.mark.parametrize("load, missed", [(896.7, None), (896.6, "gain")])
def test_sizes_just_past_a_budget_fail(tmp_path, record_path, capsys, load, missed):
    copy = tmp_path / "load.toml"
    copy.write_text(record_path.read_text().replace("load_ohm = 997.5", f"load_ohm = {load}"))
    out = tmp_path / "evaluated.toml"
    done = search.main(["--evaluate", str(copy), "--out", str(out)])
    if missed is None:
        assert done == 0 and record.load(out)["search"]["gain_ss_hot"] >= 1.5
    else:
        assert done == 2 and not out.exists()
        assert re.match(rf"chaqir size: {re.escape(str(copy))}: its sizes miss {missed} by \d", capsys.readouterr().err)


@pytest.mark.parametrize("case, words", [
    ("no_such_record.toml", "no such record"),
    ("record_broken.toml", "not readable TOML"),
    ("record_search_garbled.toml", "search.seed = 'x' is not a number"),
    ("record_missing_key.toml", "cml_pair.load_ohm is missing"),
    ("record_first_cut.toml", "made_by = '' names no search of chaqir size"),
])
def test_a_bad_record_fails_evaluation(tmp_path, capsys, case, words):
    out = tmp_path / "evaluated.toml"
    assert search.main(["--evaluate", str(CASES / case), "--out", str(out)]) == 2
    assert capsys.readouterr().err.startswith(f"chaqir size: {CASES / case}: {words}")
    assert not out.exists()


@pytest.mark.parametrize("made_by, words", [
    ("chaqir build --record designs/ilro.toml", "names no search of chaqir size"),
    ("chaqir size --seed 2012 --current-ma 4", "names no search of chaqir size"),
    ("chaqir size --seed 2012 --current-ma 4 --wiring-ff 20 --workers 8", "names no search of chaqir size"),
    ("chaqir size --seed 2012 --seed 7 --current-ma 4 --wiring-ff 20", "names no search of chaqir size"),
    ("chaqir size --seed 2012 --current-ma four --wiring-ff 20", "gives an option that is not a number"),
])
def test_a_garbled_made_by_fails_evaluation(tmp_path, record_path, capsys, made_by, words):
    copy = tmp_path / "made_by.toml"
    copy.write_text(record_path.read_text().replace('"chaqir size --seed 2012 --current-ma 4 --wiring-ff 20"', f'"{made_by}"'))
    out = tmp_path / "evaluated.toml"
    assert search.main(["--evaluate", str(copy), "--out", str(out)]) == 2
    assert words in capsys.readouterr().err
    assert not out.exists()


def test_evaluation_takes_its_budgets_from_the_record(record_path, capsys):
    with pytest.raises(SystemExit):
        search.main(["--evaluate", str(record_path), "--current-ma", "3"])
    assert "--evaluate takes --current-ma from the record's made_by" in capsys.readouterr().err
