import csv
import re

import pytest

from conftest import CASES, study_script

results_table = study_script("results_table")

HEADING = "row,where,value,unit,netlist\n"

LIMITS = """
[[corner]]
name = "tt"
process = "tt"

[[corner]]
name = "ss_hot"
process = "ss"

[[corner]]
name = "ff_cold"
process = "ff"

[[spec]]
name = "quadrature"
figure = "tran.quad_err_deg"
max = 2
unit = "deg"

[[spec]]
name = "quadrature_mc"
figure = "tran.quad_dev_deg"
min = -5
max = 5
unit = "deg"
samples = 40
statistic = "3sigma"

[[spec]]
name = "area"
figure = "ilro.area_um2"
max = 10000
unit = "um2"

[[spec]]
name = "jitter"
figure = "jitter.rms_fs"
unit = "fs"
stretch = true
"""

OWN_ROWS = """
[[spec]]
name = "duty"
figure = "tran.out_duty_pct"
min = 49
max = 51
unit = "%"

[[spec]]
name = "image_rejection"
figure = "tran.irr_db"
min = 30
unit = "dB"
stretch = true
"""


@pytest.fixture
def config(tmp_path):
    (tmp_path / "test.limits.toml").write_text(LIMITS)
    path = tmp_path / "test.toml"
    path.write_text(f'include = "{tmp_path / "test.limits.toml"}"\n' + OWN_ROWS)
    return path


@pytest.fixture
def limits(config):
    return results_table.limits(config)


def values(tmp_path, text, name="values.csv"):
    path = tmp_path / name
    path.write_text(HEADING + text)
    return path


def lines_of(tmp_path, limits, schematic, extracted):
    rows, corners = limits
    return results_table.table(rows, corners, results_table.read(values(tmp_path, schematic, "schematic.csv"), "schematic", rows, corners),
                               results_table.read(values(tmp_path, extracted, "extracted.csv"), "extracted", rows, corners))


def line(lines, row, corner):
    return next(line for line in lines if line[:2] == [row, corner])


def test_rows_and_corners_of_the_limits(limits):
    rows, corners = limits
    assert corners == ["tt", "ss_hot", "ff_cold"]
    assert list(rows) == ["quadrature", "quadrature_mc", "area", "jitter", "duty", "image_rejection"]
    assert rows["quadrature_mc"].corners == ("tt",)
    assert rows["area"].corners == ("all",)
    assert rows["image_rejection"].stretch and rows["image_rejection"].low == 30 and rows["image_rejection"].high is None


@pytest.mark.parametrize("name, figures, chosen", [
    ("quadrature", [(1.2, "a"), (1.7, "b")], (1.7, "b")),
    ("quadrature", [(1.7, "b"), (1.2, "a")], (1.7, "b")),
    ("image_rejection", [(36.6, "a"), (38.9, "b")], (36.6, "a")),
    ("image_rejection", [(38.9, "b"), (36.6, "a")], (36.6, "a")),
    ("duty", [(49.2, "low"), (50.9, "high")], (50.9, "high")),
    ("duty", [(50.9, "high"), (49.2, "low")], (50.9, "high")),
    ("duty", [(49.7, "low"), (50.2, "high")], (49.7, "low")),
    ("duty", [(50.2, "high"), (49.7, "low")], (49.7, "low")),
    ("duty", [(48.5, "low"), (51.2, "high")], (48.5, "low")),
    ("duty", [(51.2, "high"), (48.5, "low")], (48.5, "low")),
    ("jitter", [(310.0, "a"), (290.0, "b")], (310.0, "a")),
    ("jitter", [(290.0, "b"), (310.0, "a")], (310.0, "a")),
])
def test_worst_in_both_orders(limits, name, figures, chosen):
    assert results_table.worst(limits[0][name], figures) == chosen


@pytest.mark.parametrize("name, value, status", [
    ("quadrature", "2.0001", "missed"),
    ("quadrature", "1.9999", "met"),
    ("quadrature", "2", "met"),
    ("image_rejection", "29.999", "missed"),
    ("image_rejection", "30.001", "met"),
    ("duty", "51.001", "missed"),
    ("duty", "50.999", "met"),
    ("duty", "48.999", "missed"),
    ("duty", "49.001", "met"),
])
def test_bound_just_past_and_just_inside(tmp_path, limits, name, value, status):
    unit = limits[0][name].unit
    lines = lines_of(tmp_path, limits, f"{name},tt,1,{unit},schematic\n", f"{name},tt,{value},{unit},layout\n")
    assert line(lines, name, "tt")[-3:] == [f"{float(value):g}", "one run", status]


def test_three_sigma_lines_are_one_row(tmp_path, limits):
    where = '"tt duty=0.5 finj=4500000000.0, 3sigma of 40 samples"'
    lines = lines_of(tmp_path, limits, f"quadrature_mc,{where},-0.458,deg,schematic\nquadrature_mc,{where},0.618,deg,schematic\n",
                     f"quadrature_mc,{where},-4.9,deg,layout\nquadrature_mc,{where},5.3,deg,layout\n")
    assert line(lines, "quadrature_mc", "tt")[6:] == ["0.618", "duty=0.5 finj=4.5G, mean + 3 sigma of 40 samples",
                                                      "5.3", "duty=0.5 finj=4.5G, mean + 3 sigma of 40 samples", "missed"]
    assert not [line for line in lines if line[0] == "quadrature_mc" and line[1] != "tt"]


@pytest.mark.parametrize("text", [
    'quadrature_mc,"tt duty=0.5 finj=4500000000.0, 3sigma of 40 samples",0.618,deg,layout\n',
    'quadrature_mc,"tt duty=0.5 finj=4500000000.0, 3sigma of 40 samples",0.618,deg,layout\n'
    'quadrature_mc,"tt duty=0.5 finj=4500000000.0, 3sigma of 40 samples",-0.458,deg,layout\n',
])
def test_three_sigma_lines_out_of_form_fail(tmp_path, limits, text):
    with pytest.raises(results_table.ResultsError, match="mean - 3 sigma and mean \\+ 3 sigma"):
        results_table.read(values(tmp_path, text), "extracted", *limits)


def test_row_missing_at_a_corner_is_not_run(tmp_path, limits):
    lines = lines_of(tmp_path, limits,
                     "quadrature,tt duty=0.45 finj=4000000000.0,1.04,deg,schematic\nquadrature,ss_hot duty=0.45 finj=4000000000.0,0.77,deg,schematic\n"
                     "area,the bounding box of ilro,9000,um2,layout\n",
                     "quadrature,tt duty=0.45 finj=4000000000.0,1.1,deg,layout\nduty,tt duty=0.4 finj=4500000000.0,49.9,%,schematic\n"
                     "area,the bounding box of ilro,9000,um2,layout\n")
    assert line(lines, "quadrature", "tt")[6:] == ["1.04", "duty=0.45 finj=4G", "1.1", "duty=0.45 finj=4G", "met"]
    assert line(lines, "quadrature", "ss_hot")[6:] == ["0.77", "duty=0.45 finj=4G", "not run", "", "not run"]
    assert line(lines, "quadrature", "ff_cold")[6:] == ["not run", "", "not run", "", "not run"]
    assert line(lines, "duty", "tt")[6:] == ["not run", "", "schematic only", "", "not run"]
    assert line(lines, "area", "all")[6:] == ["layout only", "", "9000", "bounding box of ilro", "met"]
    assert line(lines, "jitter", "tt")[-1] == "not run"


def test_excerpt_of_a_run_against_the_project_limits(tmp_path):
    excerpt = (CASES / "values_excerpt.csv").read_text()
    extracted = values(tmp_path, excerpt.split("\n", 1)[1].replace(",schematic", ",layout").replace("1.16433", "2.05"), "extracted.csv")
    out = tmp_path / "results.csv"
    assert results_table.main(["--schematic", f"{CASES / 'values_excerpt.csv'}@e56919a", "--extracted", f"{extracted}@abc1234",
                               "--out", str(out)]) == 0
    with out.open(newline="") as stream:
        lines = list(csv.reader(stream))
    assert lines[0][6] == "schematic (run of e56919a)" and lines[0][8] == "extracted (run of abc1234)"
    assert line(lines, "quadrature", "tt")[2:] == ["", "2", "deg", "no", "1.16433", "duty=0.55 finj=4G", "2.05", "duty=0.55 finj=4G", "missed"]
    assert line(lines, "duty", "ss_hot")[6:] == ["49.9996", "duty=0.4 finj=4.5G", "49.9996", "duty=0.4 finj=4.5G", "met"]
    assert line(lines, "coupling_constant", "ff_cold")[6:] == ["layout only", "", "1.69543", "one run", "missed"]
    assert line(lines, "lock", "ss_hot")[6:] == ["not run", "", "not run", "", "not run"]


@pytest.mark.parametrize("text, complaint", [
    ("", "heading"),
    ("row,where,value\n", "heading"),
    (HEADING + "quadrature,tt,1.0,deg\n", "4 fields"),
    (HEADING + "quadrature,tt,1.0,deg,layout,extra\n", "6 fields"),
    (HEADING + "lock,tt,0.0,points,layout\n", "row 'lock', which no limits file holds"),
    (HEADING + "quadrature,tt,one,deg,layout\n", "value 'one'"),
    (HEADING + "quadrature,tt,nan,deg,layout\n", "value 'nan'"),
    (HEADING + "quadrature,tt,inf,deg,layout\n", "value 'inf'"),
    (HEADING + "quadrature,tt,1.0,rad,layout\n", "in 'rad'"),
    (HEADING + "quadrature,sf,1.0,deg,layout\n", "none of the corners"),
    (HEADING + "quadrature,tt finj=four,1.0,deg,layout\n", "'finj=four' is not a number"),
    (HEADING + "quadrature,the bounding box of ilro,1.0,deg,layout\n", "none of the corners"),
    (HEADING + "quadrature,tt,1.0,deg,configured\n", "netlist 'configured'"),
    (HEADING + "quadrature,tt,1.0,deg,schematic\n", "no figure of the extracted netlist"),
])
def test_garbled_values_fail(tmp_path, config, capsys, text, complaint):
    bad = tmp_path / "bad.csv"
    bad.write_text(text)
    good = values(tmp_path, "quadrature,tt,1.0,deg,schematic\n")
    out = tmp_path / "results.csv"
    assert results_table.main(["--config", str(config), "--schematic", f"{good}@e56919a", "--extracted", f"{bad}@abc1234",
                               "--out", str(out)]) == 1
    assert complaint in capsys.readouterr().err
    assert not out.exists()


def test_missing_values_fail(tmp_path, config, capsys):
    good = values(tmp_path, "quadrature,tt,1.0,deg,layout\n")
    out = tmp_path / "results.csv"
    assert results_table.main(["--config", str(config), "--schematic", f"{tmp_path / 'absent.csv'}@e56919a", "--extracted", f"{good}@abc1234",
                               "--out", str(out)]) == 1
    assert "absent.csv can't be read" in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("argument", ["values.csv", "values.csv@", "values.csv@e56", "values.csv@nocommit", "@e56919a"])
def test_run_without_its_commit_fails(tmp_path, config, argument):
    good = values(tmp_path, "quadrature,tt,1.0,deg,layout\n")
    with pytest.raises(SystemExit) as stop:
        results_table.main(["--config", str(config), "--schematic", argument, "--extracted", f"{good}@abc1234", "--out", str(tmp_path / "out.csv")])
    assert stop.value.code != 0


@pytest.mark.parametrize("text, complaint", [
    (OWN_ROWS + OWN_ROWS, "name of its own ('duty')"),
    (OWN_ROWS.replace("min = 49", 'min = "49 %"'), "not a number"),
    (OWN_ROWS + '[[spec]]\nname = "late"\nmax = 1\ncorners = ["sf"]\n', "corners ['sf']"),
    ("[[spec]\n", "no TOML file"),
])
def test_garbled_limits_fail(tmp_path, config, text, complaint):
    config.write_text(config.read_text().split("\n", 1)[0] + "\n" + text)
    with pytest.raises(results_table.ResultsError, match=re.escape(complaint)):
        results_table.limits(config)


def test_missing_limits_fail(tmp_path, config, capsys):
    config.write_text(f'include = "{tmp_path / "absent.limits.toml"}"\n' + OWN_ROWS)
    with pytest.raises(results_table.ResultsError, match="absent.limits.toml can't be read"):
        results_table.limits(config)
    with pytest.raises(results_table.ResultsError, match="can't be read"):
        results_table.limits(tmp_path / "absent.toml")
    config.write_text(OWN_ROWS)
    with pytest.raises(results_table.ResultsError, match="no \\[\\[corner\\]\\]"):
        results_table.limits(config)
