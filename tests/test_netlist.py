import re

import pytest

from chaqir import kit, netlist, record


def devices(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("X"):
            words = line.split()
            found[words[0]] = {"nets": words[1:5], "model": words[5] if words[5] != "VSSA" else words[4],
                               **{key: value for key, value in re.findall(r"(\w+)=(\S+)", line)}}
    return found


def test_stage_netlist_sizes(record_path):
    text = netlist.cml_pair(record.load(record_path))
    found = devices(text)
    assert found["XMA"]["nets"] == ["OUTN", "INP", "CS", "VSSA"]
    assert found["XMB"]["nets"] == ["OUTP", "INN", "CS", "VSSA"]
    for name in ("XMA", "XMB"):
        assert (found[name]["w"], found[name]["l"], found[name]["ng"]) == ("12.0u", "0.2u", "4")
    for name in ("XMD1", "XMD2"):
        assert (found[name]["w"], found[name]["l"]) == ("3.0u", "0.2u")
    assert (found["XMT"]["w"], found["XMT"]["l"], found["XMT"]["ng"]) == ("8.0u", "0.5u", "4")
    for name in ("XRP", "XRN"):
        assert (found[name]["w"], found[name]["l"]) == ("1.0u", "2.45u")
    widths = [found[f"XCP{bit}"]["w"] for bit in range(3)]
    assert widths == ["0.6u", "1.0u", "1.8u"] == [found[f"XCN{bit}"]["w"] for bit in range(3)]
    assert all(found[f"XC{side}{bit}"]["l"] == "2.0u" for side in "PN" for bit in range(3))
    assert ".subckt cml_pair VDDA VSSA INP INN OUTP OUTN CS VBTAIL BAND[2] BAND[1] BAND[0]" in text


def test_load_length_against_hand_calculation():
    # rppd at res_typ: 260 ohm/sq, 35 ohm um at each end, width grown by 2 x 6 nm in the model
    hand = (700 - 2 * 35 / 1.0) * (1.0 + 0.012) / 260
    assert hand == pytest.approx(2.4522, abs=1e-4)
    assert kit.rppd_length(700, 1.0) == pytest.approx(hand, abs=0.005)
    assert kit.rppd_length(700, 1.0) == 2.45


def test_load_length_too_short_for_the_ends():
    with pytest.raises(kit.KitError, match="below the two ends"):
        kit.rppd_length(60, 1.0)


def test_load_resistance_in_ngspice(ngspice):
    length = kit.rppd_length(700, 1.0)
    out = ngspice(f"""rppd load
.lib cornerRES.lib res_typ
V1 a 0 dc 0.1
X1 a 0 0 rppd w=1u l={length}u
.control
op
print -0.1/i(V1)
.endc
.end
""")
    ohm = float(re.search(r"= *([-+0-9.e]+)", out.split("-0.1/i(v1)")[-1])[1])
    assert ohm == pytest.approx(700, rel=0.005)
    assert ohm == pytest.approx(kit.rppd_ohm(1.0, length), rel=0.001)


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="does not exist"):
        kit.rppd_length(700, 1.0)


def test_garbled_kit_fails(monkeypatch):
    from conftest import CASES
    monkeypatch.setenv("PDK_ROOT", str(CASES / "kit_garbled"))
    with pytest.raises(kit.KitError, match="rsh_rppd"):
        kit.rppd_length(700, 1.0)
    with pytest.raises(kit.KitError, match="no section res_wcs"):
        kit.rppd_terms("res_wcs")
