import json
import math
import re
import subprocess
import sys
import tomllib

import gdstk
import pytest

from chaqir import record
from chaqir.layout import cml_pair, mos
from chaqir.layout.tech import GRID
from conftest import CASES, ROOT

BAD_CASES = ["record_nokit.toml", "record_missing_key.toml", "record_garbled_value.toml", "record_broken.toml",
             "record_search_garbled.toml", "record_search_unknown.toml", "record_made_by_garbled.toml"]


def toml_value(value):
    if isinstance(value, bool):
        return str(value).lower()
    if isinstance(value, list):
        return "[" + ", ".join(map(toml_value, value)) + "]"
    if isinstance(value, str):
        return json.dumps(value)
    return repr(value)


def written(tmp_path, data, name="edited.toml"):
    """data written back as a record: top-level keys first, then one table per dict."""
    lines = [f"{key} = {toml_value(value)}" for key, value in data.items() if not isinstance(value, dict)]
    for section, table in data.items():
        if isinstance(table, dict):
            lines += ["", f"[{section}]"] + [f"{key} = {toml_value(value)}" for key, value in table.items()]
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n")
    return path


def edited(tmp_path, source, changes, name="edited.toml"):
    """source with changes applied, each (section or None, key): value, and value None deleting the key."""
    data = tomllib.loads(source.read_text())
    for (section, key), value in changes.items():
        table = data if section is None else data.setdefault(section, {})
        if value is None:
            del table[key]
        else:
            table[key] = value
    return written(tmp_path, data, name)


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
    ("record_search_garbled.toml", "search.seed = 'x' is not a number"),
    ("record_search_unknown.toml", "unknown key search.top_ghz_sf"),
    ("record_made_by_garbled.toml", "made_by = 2012 must name the command"),
])
def test_bad_record_is_refused(case, words):
    with pytest.raises(record.RecordError, match=words.replace("(", r"\(").replace(")", r"\)")):
        record.load(CASES / case)


def test_record_that_is_no_file_is_refused(tmp_path):
    with pytest.raises(record.RecordError, match=re.escape(f"{tmp_path}: can't be read")):
        record.load(tmp_path)


# least values that another rule of the record refuses, with that rule's words
SHADOWED = {
    # one finger of 0.15 um holds no contact
    ("cml_pair", "pair_w"): "under the least contactable width",
    ("cml_pair", "tail_w"): "under the least contactable width",
    # the tail needs 3/2 injection units and the trim finger beside its S3 leg
    ("cml_pair", "tail_fingers"): "S3 tail leg has",
}
# the first cut's replica_ratio of 4 does not divide 2 injection fingers
COMPANIONS = {("injection", "unit_fingers"): {("bias", "replica_ratio"): 2}}


def just_under(key, kind, least):
    if kind is int:
        return least - 1
    if key.endswith(("_w", "_l")):
        return round(least - GRID, 3)
    return math.nextafter(least, -math.inf)


@pytest.mark.parametrize("section, key", [(section, key) for section in record.SCHEMA for key in record.SCHEMA[section]],
                         ids=lambda part: part)
def test_least_value_just_past(tmp_path, first_cut_path, section, key):
    kind, least = record.SCHEMA[section][key]
    companions = COMPANIONS.get((section, key), {})
    if kind is list:
        widths = tomllib.loads(first_cut_path.read_text())[section][key]
        at, under = widths[:least], widths[:least - 1]
        words = f"{section}.{key} must list {least} widths"
    else:
        at, under = least, just_under(key, kind, least)
        words = f"{section}.{key} = {under!r} is below its least value {least}"

    path = edited(tmp_path, first_cut_path, companions | {(section, key): under}, "under.toml")
    with pytest.raises(record.RecordError, match=re.escape(words)):
        record.load(path)

    path = edited(tmp_path, first_cut_path, companions | {(section, key): at}, "at.toml")
    if (section, key) in SHADOWED:
        with pytest.raises(record.RecordError, match=SHADOWED[section, key]):
            record.load(path)
    else:
        assert record.load(path)[section][key] == at


@pytest.mark.parametrize("quarters, fails", [(record.TRIM_QUARTERS, False), (record.TRIM_QUARTERS + 1, True)])
def test_fixed_leg_up_to_what_the_trim_answers(tmp_path, first_cut_path, quarters, fails):
    path = edited(tmp_path, first_cut_path, {("trim", "fixed_quarters"): quarters})
    if fails:
        with pytest.raises(record.RecordError, match="trim.fixed_quarters = 8 is above 7"):
            record.load(path)
    else:
        assert record.load(path)["trim"]["fixed_quarters"] == 7


@pytest.mark.parametrize("device, fingers", [("pair", 2), ("pair", 4), ("tail", 11), ("tail", 12)])
def test_finger_width_just_past(tmp_path, first_cut_path, device, fingers):
    least = round(record.LEAST_FINGER * fingers, 3)
    path = edited(tmp_path, first_cut_path, {("cml_pair", f"{device}_fingers"): fingers, ("cml_pair", f"{device}_w"): least})
    assert record.load(path)["cml_pair"][f"{device}_w"] == least

    under = round((record.LEAST_FINGER - GRID) * fingers, 3)
    path = edited(tmp_path, first_cut_path, {("cml_pair", f"{device}_fingers"): fingers, ("cml_pair", f"{device}_w"): under})
    with pytest.raises(record.RecordError, match=rf"{device}_w over {device}_fingers gives 0\.295 um fingers, under the least"
                                                 r" contactable width 0\.3 um \(Cnt\.a \+ 2 Cnt\.c\)"):
        record.load(path)


@pytest.mark.parametrize("fingers", [3, 5])
def test_odd_pair_finger_count_is_refused(tmp_path, first_cut_path, fingers):
    path = edited(tmp_path, first_cut_path, {("cml_pair", "pair_fingers"): fingers})
    with pytest.raises(record.RecordError, match="pair_fingers must be even"):
        record.load(path)
    with pytest.raises(ValueError, match="even finger count"):
        cml_pair.order(fingers)


def test_least_finger_is_the_layout_rule():
    assert record.LEAST_FINGER == 0.3
    assert abs(record.LEAST_FINGER - mos.LEAST_WIDTH) < 1e-9


@pytest.mark.parametrize("widths, words", [
    ([0.3, 1.0, 1.8], None),
    ([0.295, 1.0, 1.8], "cml_pair.band_w = 0.295 is below its least value 0.3"),
    ([0.6, 1.0, 0.295], "cml_pair.band_w = 0.295 is below its least value 0.3"),
    ([0.6, 1.0], "cml_pair.band_w must list 3 widths"),
    ([0.6, 1.0, 1.8, 2.4], "cml_pair.band_w must list 3 widths"),
    (0.6, "cml_pair.band_w must list 3 widths"),
    ([0.6, "wide", 1.8], "cml_pair.band_w = 'wide' is not a number"),
    ([0.6, True, 1.8], "cml_pair.band_w = True is not a number"),
])
def test_band_widths(tmp_path, first_cut_path, widths, words):
    path = edited(tmp_path, first_cut_path, {("cml_pair", "band_w"): widths})
    if words is None:
        assert record.load(path)["cml_pair"]["band_w"] == widths
    else:
        with pytest.raises(record.RecordError, match=re.escape(words)):
            record.load(path)


def test_layout_draws_the_narrowest_fingers_the_record_allows(tmp_path, first_cut_path):
    path = edited(tmp_path, first_cut_path, {("cml_pair", "pair_w"): 1.2, ("cml_pair", "band_w"): [0.3, 0.3, 0.3]})
    cml_pair.draw(record.load(path))
    with pytest.raises(ValueError, match="holds no contact"):
        mos.row(gdstk.Cell("pair"), 0, 0, 0.295, 0.2, ["CS", "OUTN"], ["INP"])
    with pytest.raises(ValueError, match="holds no contact"):
        mos.capacitor(gdstk.Cell("band"), 0, 0, 0.295, 2.0, "BAND[0]", "OUTP")


@pytest.mark.parametrize("section, key", [("cml_pair", "pair_m"), ("injection", "unit_m"), ("trim", "switch_fingers")])
def test_unknown_key_in_a_section_is_refused(tmp_path, first_cut_path, section, key):
    path = edited(tmp_path, first_cut_path, {(section, key): 2})
    with pytest.raises(record.RecordError, match=f"unknown key {section}.{key}"):
        record.load(path)


@pytest.mark.parametrize("value, words", [
    (2.5, "whole number"),
    (float("nan"), "not finite"),
    (float("inf"), "not finite"),
    (True, "not a number"),
])
def test_garbled_section_value_is_refused(tmp_path, first_cut_path, value, words):
    path = edited(tmp_path, first_cut_path, {("cml_pair", "tail_fingers"): value})
    with pytest.raises(record.RecordError, match=f"cml_pair.tail_fingers = .* {words}"):
        record.load(path)


def test_fractional_finger_count_is_refused(tmp_path, first_cut_path):
    path = tmp_path / "fingers.toml"
    path.write_text(first_cut_path.read_text().replace("pair_fingers = 4", "pair_fingers = 4.5"))
    with pytest.raises(record.RecordError, match="whole number"):
        record.load(path)


@pytest.mark.parametrize("case", BAD_CASES)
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
    assert list(sizing["search"]) == list(record.SEARCH)
    assert list(tomllib.loads(record_path.read_text())["search"]) == list(record.SEARCH)


def test_hand_written_record_needs_no_search(first_cut_path):
    sizing = record.load(first_cut_path)
    assert sizing["made_by"] == "" and sizing["search"] == {}


@pytest.mark.parametrize("changes, words", [
    ({(None, "made_by"): ""}, "made_by = '' must name the command"),
    ({(None, "made_by"): "  "}, "made_by = '  ' must name the command"),
    ({(None, "made_by"): ["chaqir size"]}, "made_by = ['chaqir size'] must name the command"),
    ({("search", "seed"): None}, "search.seed is missing"),
    ({("search", "saturation_ff_cold"): None}, "search.saturation_ff_cold is missing"),
    ({("search", "seed"): 2012.0}, "search.seed = 2012.0 must be a whole number"),
    ({("search", "seed"): True}, "search.seed = True is not a number"),
    ({("search", "supply_ma"): "1.8"}, "search.supply_ma = '1.8' is not a number"),
    ({("search", "supply_ma"): float("nan")}, "search.supply_ma = nan is not finite"),
    ({("search", "windows_ff_cold"): float("-inf")}, "search.windows_ff_cold = -inf is not finite"),
    ({("search", "top_ghz_ss_cold"): 2.3}, "unknown key search.top_ghz_ss_cold"),
    ({(None, "search"): 2012}, "search = 2012 is not a table"),
])
def test_garbled_search_or_made_by_is_refused(tmp_path, record_path, changes, words):
    path = edited(tmp_path, record_path, changes)
    with pytest.raises(record.RecordError, match=re.escape(words)):
        record.load(path)


def test_search_values_read_as_numbers(tmp_path, record_path):
    path = edited(tmp_path, record_path, {("search", "supply_ma"): 2, ("search", "seed"): 7})
    found = record.load(path)["search"]
    assert found["supply_ma"] == 2.0 and isinstance(found["supply_ma"], float)
    assert found["seed"] == 7 and isinstance(found["seed"], int)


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
