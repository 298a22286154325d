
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
    text = bench_table.table(bench_table.read(write(tmp_path, VALUES)), "a run")
    assert "   * - quadrature\n     - duty=0.45 finj=4G / duty=0.55 finj=4G\n     - deg\n     - 0.5 / 0.8\n     - 1.25\n     - 0.75" in text
    assert "   * - lock\n     - one run\n     - points\n     - 0\n     - not run\n     - not run" in text
    assert "1.5" not in text.replace("1.25", "")
    assert text.endswith("from the values of a run.")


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
    assert bench_table.main([str(tmp_path / "absent.csv"), "--no-document"]) == 1


def test_document_without_table_block():
    with pytest.raises(bench_table.TableError, match="no"):
        bench_table.replace_table("Benches\n=======\n", "table")
    text = f"a\n\n{bench_table.TABLE_START}\n\nold\n\n{bench_table.TABLE_END}\nb\n"
    assert "new" in bench_table.replace_table(text, "new") and "old" not in bench_table.replace_table(text, "new")
