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


def test_stage_netlist_sizes(first_cut_path):
    text = netlist.cml_pair(record.load(first_cut_path))
    found = devices(text)
    assert found["XMA"]["nets"] == ["OUTN", "INP", "CS", "VSSA"]
    assert found["XMB"]["nets"] == ["OUTP", "INN", "CS", "VSSA"]
    for name in ("XMA", "XMB"):
        assert (found[name]["w"], found[name]["l"], found[name]["ng"]) == ("12.0u", "0.2u", "4")
    for name in ("XMD1", "XMD2"):
        assert (found[name]["w"], found[name]["l"]) == ("3.0u", "0.2u")
    assert (found["XMT"]["w"], found["XMT"]["l"], found["XMT"]["ng"]) == ("11.0u", "0.5u", "11")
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


def subcircuit(text, name):
    return text.split(f".subckt {name} ")[1].split(f".ends {name}")[0]


def test_ilro_netlist(first_cut_path):
    sizing = record.load(first_cut_path)
    text = netlist.ilro(sizing)
    assert ".subckt ilro VDDA VSSA IBIAS INJ_A INJ_AB INJ_B INJ_BB BAND[2] BAND[1] BAND[0] TRIM[2] TRIM[1] TRIM[0] IP IN QP QN" in text
    top = devices(subcircuit(text, "ilro"))
    # S4 crossed into S1
    assert top["XS1"]["nets"][2:4] == ["S4N", "S4P"]
    # 11 tail fingers less half a unit of 4 fingers and the trim's finger on S1, one and a half units on S3
    assert devices(subcircuit(text, "cml_pair_i"))["XMT"]["ng"] == "8"
    assert devices(subcircuit(text, "cml_pair_q"))["XMT"]["ng"] == "4"
    assert devices(subcircuit(text, "cml_pair"))["XMT"]["ng"] == "11"

    injection = devices(subcircuit(text, "inj_or"))
    for name in ("XMA", "XMB", "XMAB", "XMBB"):
        assert injection[name]["nets"][2] == "VSSA"
    assert [injection[name]["nets"][0] for name in ("XMA", "XMB", "XMAB", "XMBB")] == ["CS1", "CS1", "CS3", "CS3"]
    # trim legs of 1, 2 and 4 quarter-finger units on CS1, four on CS3
    assert [injection[f"XMT{bit}"]["ng"] for bit in range(3)] + [injection["XMTF"]["ng"]] == ["1", "2", "4", "4"]
    assert injection["XMSF"]["nets"][:2] == ["CS3", "VDDA"]


def test_bias_resistors_against_hand_calculation(first_cut_path):
    sizing = record.load(first_cut_path)
    sizes = netlist.injection_sizes(sizing)
    # 0.95 of a 0.5 V swing at 50% duty: 0.356 V and 0.119 V below the replica, across 50 uA
    assert sizes["shift_ohm"]["true"] == pytest.approx(0.5 * 0.95 * 0.75 / 50e-6)
    assert sizes["shift_ohm"]["complement"] == pytest.approx(0.5 * 0.95 * 0.25 / 50e-6)
    assert sizes["shift_l"]["true"] == pytest.approx((7125 - 2 * 35 / 0.5) * 0.512 / 260, abs=0.005)
    # 200 fF of cap_cmim at 1.5 fF/um2 is a square of 11.55 um
    assert sizes["cap_side"] ** 2 * 1.5 == pytest.approx(200, rel=0.002)
    assert sizes["couple_l"] == pytest.approx((11250 - 2 * 35 / 0.5) * 0.512 / 260, abs=0.005)
