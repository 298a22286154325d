import shutil
import subprocess
import sys

import pytest

from chaqir import record
from conftest import CASES, ROOT


def test_first_cut_record_reads(first_cut_path):
    stage = record.load(first_cut_path)["cml_pair"]
    assert stage["pair_w"] == 12.0 and stage["pair_fingers"] == 4 and stage["pair_l"] == 0.2
    assert stage["load_ohm"] == 700.0
    assert stage["band_l"] >= 2.0 and len(stage["band_w"]) == 3


@pytest.mark.parametrize("case, words", [
    ("record_nokit.toml", "kit = 'nokit'"),
    ("record_missing_key.toml", "cml_pair.load_ohm is missing"),
    ("record_garbled_value.toml", "pair_w = 'twelve' is not a number"),
    ("record_broken.toml", "not readable TOML"),
    ("no_such_record.toml", "no such record"),
])
def test_bad_record_is_refused(case, words):
    with pytest.raises(record.RecordError, match=words.replace("(", r"\(").replace(")", r"\)")):
        record.load(CASES / case)


@pytest.mark.parametrize("key, below, least", [
    ("pair_l", 0.125, 0.13),
    ("band_l", 1.995, 2.0),
    ("load_w", 0.495, 0.5),
    ("pair_fingers", 0, 1),
])
def test_limit_just_past(tmp_path, first_cut_path, key, below, least):
    text = first_cut_path.read_text()
    line = next(line for line in text.splitlines() if line.startswith(f"{key} ="))
    for value, fails in ((below, True), (least, False)):
        path = tmp_path / f"{key}_{value}.toml"
        path.write_text(text.replace(line, f"{key} = {value}"))
        if fails:
            with pytest.raises(record.RecordError, match=key):
                record.load(path)
        else:
            assert record.load(path)["cml_pair"][key] == value


def test_fractional_finger_count_is_refused(tmp_path, first_cut_path):
    path = tmp_path / "fingers.toml"
    path.write_text(first_cut_path.read_text().replace("pair_fingers = 4", "pair_fingers = 4.5"))
    with pytest.raises(record.RecordError, match="whole number"):
        record.load(path)


@pytest.mark.parametrize("case", ["record_nokit.toml", "record_missing_key.toml", "record_garbled_value.toml", "record_broken.toml"])
def test_build_writes_nothing_from_a_bad_record(tmp_path, case):
    out = tmp_path / "build"
    done = subprocess.run([sys.executable, "-m", "chaqir", "build", "--record", str(CASES / case), "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 2
    assert done.stderr.startswith("chaqir: ")
    assert not out.exists()


def test_search_record_reads(record_path):
    sizing = record.load(record_path)
    assert sizing["made_by"].startswith("chaqir size")
    assert sizing["search"]["seed"] == 2012


@pytest.mark.parametrize("edit, words", [
    (("unit_fingers = 4", "unit_fingers = 3"), "must be even"),
    (("replica_ratio = 4", "replica_ratio = 3"), "multiple of bias.replica_ratio"),
    (("tail_fingers = 11", "tail_fingers = 7"), "S3 tail leg has 0 fingers"),
    (("[trim]", "[trimming]"), "unknown table or key trimming"),
])
def test_inconsistent_record_is_refused(tmp_path, first_cut_path, edit, words):
    path = tmp_path / "edited.toml"
    path.write_text(first_cut_path.read_text().replace(*edit))
    with pytest.raises(record.RecordError, match=words):
        record.load(path)
