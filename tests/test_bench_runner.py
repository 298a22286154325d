import math

import pytest

from chaqir import benches


def test_includes_are_written_in(tmp_path):
    (tmp_path / "inner.inc").write_text("echo inner\n")
    (tmp_path / "outer.inc").write_text(".include inner.inc\necho outer\n")
    lines = list(benches.expand("title\n.include outer.inc\n.include ../build/spice/load_ref.spice\n", tmp_path,
                                {"load_ref.spice": ".subckt load_ref A B\n.ends load_ref"}))
    assert lines == ["title", "echo inner", "echo outer", ".subckt load_ref A B", ".ends load_ref"]


def test_a_missing_include_fails(tmp_path):
    with pytest.raises(benches.BenchError, match="absent.inc"):
        list(benches.expand(".include absent.inc\n", tmp_path))


def test_deck_sets_parameters_after_its_own():
    text = benches.deck("tran", "ss_hot", {"finj": 4e9}, {"load_ref.spice": "* reference"})
    assert ".lib cornerMOSlv.lib mos_ss\n.lib cornerRES.lib res_wcs\n.lib cornerCAP.lib cap_wcs\n.temp 125\n" in text
    assert text.index(".param finj=4.5e9") < text.index(".param finj=4000000000.0") < text.index(".control")
    assert ".include" not in text


def test_deck_refuses_an_unknown_corner():
    with pytest.raises(benches.BenchError, match="no corner sf"):
        benches.deck("tran", "sf")


def test_values_of_a_log():
    found = benches.values("unlocked = 0\ntran3.quad_dev_deg = -1.5e+00\nconst.points = 6\nout_ghz = failed\nDoing analysis at TEMP = 27\n")
    assert found["unlocked"] == [0.0] and found["quad_dev_deg"] == [-1.5] and found["points"] == [6.0]
    assert math.isnan(found["out_ghz"][0])
    assert "temp" not in found and "doing" not in found


def test_last_value_missing_or_garbled():
    assert benches.last({"a": [1.0, 2.0]}, "a") == 2.0
    with pytest.raises(benches.BenchError, match="printed no b"):
        benches.last({"a": [1.0]}, "b")
    with pytest.raises(benches.BenchError, match="nan"):
        benches.last({"a": [math.nan]}, "a")


def test_sample_point_of_the_specification():
    assert benches.sample_point() == (4.5e9, 0.5)


# each reader of the limits file with texts that give it nothing, and None for a missing file
GARBLED = {
    "sample_point": ("no single point", [
        "[[spec]]\nname = \"quadrature_mc\"\nat = {finj = [4.0e9, 5.0e9], duty = 0.5}\n",
        "[[spec]]\nname = \"quadrature_mc\"\n",
        "[[spec]]\nname = \"quadrature\"\nat = {finj = 4.5e9, duty = 0.5}\n",
        "[[spec]\nname = ",
        None]),
    "corners": ("corners", [
        "kind = \"analog\"\n",
        "[[corner]]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.2\n",
        "[[corner]]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.2\ntemp = \"warm\"\n",
        "[[corner]\nname = ",
        None]),
}


@pytest.mark.parametrize("reader, message, text", [(reader, message, text) for reader, (message, texts) in GARBLED.items() for text in texts])
def test_limits_readers_fail_on_a_garbled_or_missing_file(tmp_path, reader, message, text):
    if text is not None:
        (tmp_path / "limits.toml").write_text(text)
    with pytest.raises(benches.BenchError, match=message):
        getattr(benches, reader)(tmp_path / "limits.toml")


IDENTITY = {"temp": 125.0, "vdd": 1.2, "nmos": 0.4939, "pmos": 1.352, "rppd": 286.0, "cmim": 1.65e-15}


def test_runs_outside_signoff_have_no_sample_code():
    text = benches.deck("tran", "tt", {}, {"load_ref.spice": "* reference"})
    assert "let sample_count = 0\n" in text and "sample_code_0" not in text
    given = {"load_ref.spice": "* reference",
             "monte_carlo.inc": benches.sample_include([("ss_hot", 3, IDENTITY)], 4.5e9, 0.5, "a netlist")}
    text = benches.deck("tran", "tt", {}, given)
    assert "let sample_finj = 4.5e+09\nlet sample_duty = 0.5\nlet sample_count = 1\n" in text
    assert "* ss_hot\nlet sample_code_0 = 3\nlet sample_temp_0 = 125\nlet sample_vdd_0 = 1.2\n" in text
    assert "let sample_cmim_0 = 1.65e-15\n" in text


def test_sample_include_gives_each_corner_in_order():
    codes = [("ss_hot", 3, IDENTITY), ("ff_cold", 1, IDENTITY | {"temp": -40.0})]
    text = benches.sample_include(codes, 4.5e9, 0.5, "a netlist")
    assert "let sample_count = 2\n" in text
    assert text.index("* ss_hot\nlet sample_code_0 = 3\nlet sample_temp_0 = 125\n") < text.index("* ff_cold\nlet sample_code_1 = 1\nlet sample_temp_1 = -40\n")


def test_corners_of_the_specification():
    assert benches.corners() == {"tt": ("mos_tt", "res_typ", "cap_typ", 27.0, 1.2),
                                 "ss_hot": ("mos_ss", "res_wcs", "cap_wcs", 125.0, 1.2),
                                 "ff_cold": ("mos_ff", "res_bcs", "cap_bcs", -40.0, 1.2)}


def test_deck_of_a_corner_by_its_terms():
    text = benches.deck("tran", "ss_cold", {}, {"load_ref.spice": "* reference"}, terms=("mos_ss", "res_bcs", "cap_typ", -40.0, 1.175))
    assert ".lib cornerMOSlv.lib mos_ss\n.lib cornerRES.lib res_bcs\n.lib cornerCAP.lib cap_typ\n.temp -40\n.param vdd=1.175\n" in text


def test_deck_of_a_sample_takes_the_mismatch_sections():
    text = benches.deck("tran", "tt", {}, {"load_ref.spice": "* reference"}, seed=7)
    assert ".lib cornerMOSlv.lib mos_tt_mismatch\n.lib cornerRES.lib res_typ_mismatch\n.lib cornerCAP.lib cap_typ_mismatch\n" in text
    assert ".option seed=7" in text
