import csv

import pytest

from conftest import study_script

bench_table = study_script("bench_table")

HEADING = "row,where,value,unit,netlist\n"
VALUES = HEADING + (
    "lock,tt,0.0,points,schematic\n"
    "quadrature,tt duty=0.45 finj=4000000000.0,0.5,deg,schematic\n"
    "quadrature,tt duty=0.55 finj=4000000000.0,0.8,deg,schematic\n"
    "quadrature,ss_hot duty=0.45 finj=4000000000.0,1.25,deg,schematic\n"
    "quadrature,ss_hot duty=0.45 finj=4000000000.0,1.5,deg,extracted\n"
    "quadrature,ff_cold duty=0.55 finj=4000000000.0,0.75,deg,schematic\n")


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def test_table_of_rows_by_corner(tmp_path):
    rows = bench_table.table(bench_table.read(write(tmp_path, VALUES)))
    assert rows == [["lock", "one run", "points", "0", "not run", "not run"],
                    ["quadrature", "duty=0.45 finj=4G / duty=0.55 finj=4G", "deg", "0.5 / 0.8", "1.25", "0.75"]]


def test_table_written_as_csv(tmp_path):
    out = tmp_path / "table.csv"
    assert bench_table.main([str(write(tmp_path, VALUES)), "--out", str(out)]) == 0
    with out.open(newline="") as stream:
        lines = list(csv.reader(stream))
    assert lines[0] == ["row", "points", "unit", "tt", "ss_hot", "ff_cold"]
    assert lines[2] == ["quadrature", "duty=0.45 finj=4G / duty=0.55 finj=4G", "deg", "0.5 / 0.8", "1.25", "0.75"]


@pytest.mark.parametrize("text, complaint", [
    ("", "heading"),
    ("row,where,value\n", "heading"),
    (HEADING + "lock,tt,0.0,points\n", "4 fields"),
    (HEADING + "lock,tt,zero,points,schematic\n", "value 'zero'"),
    (HEADING + "lock,tt,nan,points,schematic\n", "value 'nan'"),
    (HEADING + "lock,sf,0.0,points,schematic\n", "none of the corners"),
    (HEADING + "lock,tt,0.0,points,extracted\n", "no figure of the schematic"),
])
def test_garbled_values_fail(tmp_path, text, complaint):
    with pytest.raises(bench_table.TableError, match=complaint):
        bench_table.read(write(tmp_path, text))


def test_missing_values_fail(tmp_path):
    with pytest.raises(bench_table.TableError, match="can't be read"):
        bench_table.read(tmp_path / "absent.csv")
    out = tmp_path / "table.csv"
    assert bench_table.main([str(tmp_path / "absent.csv"), "--out", str(out)]) == 1
    assert not out.exists()


def test_garbled_values_write_no_table(tmp_path):
    out = tmp_path / "table.csv"
    assert bench_table.main([str(write(tmp_path, HEADING + "lock,tt,zero,points,schematic\n")), "--out", str(out)]) == 1
    assert not out.exists()
