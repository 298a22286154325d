import os
import subprocess
import sys

import pytest

from chaqir import wiring
from conftest import ROOT

EXTRACTED = ROOT / "tests" / "fixtures" / "cml_pair_extracted.spice"

SMALL = """* two nets in pieces, as an rc extraction writes them
.subckt pair CS1 CS10 VBINJ BAND[0]
X1 CS1__a VBINJ__b VSSA VSSA sg13_lv_nmos w=1u l=0.5u
R1 CS1 CS1__a 12.5
R2 VBINJ VBINJ__b 3.1
C1 CS1 VSSA 1.5f
C2 CS1__a VBINJ__b 0.25fF
C3 VBINJ VSSA 3e-15
C4 CS1 CS1__a 7f
C5 CS10 VSSA 40f
C6 BAND[0]__c CS1__a 0.5f
C7 BAND[0] net_0_1 2e-16
.ends pair
"""


def printed(text, *nets):
    return dict(line.split(" = ") for line in wiring.report(text, list(nets)))


# totals

def test_extracted_net_against_its_capacitors():
    # every capacitor of the excerpt with one end on a piece of CS, to BAND[0], INN, INP, OUTN, OUTP, VBTAIL and VSSA
    cs = 6.42225e-17 + 9.77425e-17 + 1.36988e-16 + 5.10538e-16 + 4.95893e-16 + 2.45703e-16 + 6.5048e-16 + 9.77425e-17
    vssa = 6.5048e-16 + 5.8225e-16
    found = wiring.totals(EXTRACTED.read_text(), ["CS", "VSSA"])
    assert found["CS"] == pytest.approx(cs, rel=1e-12)
    assert found["VSSA"] == pytest.approx(vssa, rel=1e-12)


def test_small_net_against_its_capacitors():
    found = wiring.totals(SMALL, ["CS1"])
    assert found["CS1"] == pytest.approx(1.5e-15 + 0.25e-15 + 0.5e-15, rel=1e-12)


def test_capacitor_between_pieces_of_one_net_is_not_counted():
    alone = SMALL.replace("C4 CS1 CS1__a 7f\n", "")
    assert wiring.totals(SMALL, ["CS1"]) == wiring.totals(alone, ["CS1"])


def test_capacitor_between_two_named_nets_counts_for_both():
    found = wiring.totals(SMALL, ["CS1", "VBINJ"])
    assert found["CS1"] == pytest.approx(2.25e-15)
    assert found["VBINJ"] == pytest.approx(0.25e-15 + 3e-15)


def test_case_folds_as_in_spice():
    assert wiring.totals(SMALL.replace("CS1__a", "cs1__a"), ["CS1"])["CS1"] == wiring.totals(SMALL, ["cs1"])["cs1"]


def test_names_match_whole():
    found = wiring.totals(SMALL, ["CS1", "CS10", "BAND[0]"])
    assert found["CS10"] == pytest.approx(40e-15)
    assert found["CS1"] == pytest.approx(2.25e-15)
    assert found["BAND[0]"] == pytest.approx(0.7e-15)


def test_continuation_line():
    text = SMALL.replace("C5 CS10 VSSA 40f\n", "C5 CS10\n+ VSSA 40f\n")
    assert wiring.totals(text, ["CS10"])["CS10"] == pytest.approx(40e-15)


@pytest.mark.parametrize("text, farad", [("1.2f", 1.2e-15), ("3e-15", 3e-15), ("0.5fF", 0.5e-15), ("2p", 2e-12),
                                         (".5F", 0.5e-15), ("1Meg", 1e6), ("4", 4.0), ("1.5E-3m", 1.5e-6)])
def test_spice_values(text, farad):
    assert wiring.value(text) == pytest.approx(farad, rel=1e-12)


# the greatest

@pytest.mark.parametrize("first, second", [("40f", "2f"), ("2f", "40f")])
def test_greatest_in_either_order(first, second):
    text = f"CA NETA VSSA {first}\nCB NETB VSSA {second}\n"
    found = printed(text, "NETA", "NETB")
    assert found == {"neta_ff": f"{float(first[:-1]):.4f}", "netb_ff": f"{float(second[:-1]):.4f}", "greatest_ff": "40.0000"}


def test_figure_names():
    assert wiring.figure_name("CS1") == "cs1_ff"
    assert wiring.figure_name("BAND[0]") == "band_0_ff"


# what must fail

def test_missing_net():
    with pytest.raises(wiring.WiringError, match="has no net CS3"):
        wiring.totals(SMALL, ["CS1", "CS3"])


def test_net_without_capacitor():
    with pytest.raises(wiring.WiringError, match="net VSSA__x has no capacitor"):
        wiring.totals(SMALL.replace("X1 CS1__a", "X1 VSSA__x"), ["VSSA__x"])


@pytest.mark.parametrize("line, message", [("C9 CS1 VSSA 1.2.3f", "is no value"), ("C9 CS1 VSSA ff", "is no value"),
                                           ("C9 CS1 1f", "no capacitor of two nets"), ("C9 CS1 VSSA 1f m=2", "no capacitor of two nets"),
                                           ("C9 CS1 VSSA -1f", "negative")])
def test_garbled_capacitor(line, message):
    with pytest.raises(wiring.WiringError, match=message):
        wiring.totals(SMALL.replace(".ends pair", f"{line}\n.ends pair"), ["CS1"])


def test_two_subcircuits():
    with pytest.raises(wiring.WiringError, match="2 subcircuits"):
        wiring.totals(SMALL + SMALL.replace("pair", "other"), ["CS1"])


def test_netlist_without_capacitors():
    text = "".join(line + "\n" for line in SMALL.splitlines() if not line.startswith("C"))
    with pytest.raises(wiring.WiringError, match="no capacitor"):
        wiring.totals(text, ["CS1"])


def test_no_net_named():
    with pytest.raises(wiring.WiringError, match="no net named"):
        wiring.report(SMALL, [])


def test_two_nets_under_one_name():
    with pytest.raises(wiring.WiringError, match="one name"):
        wiring.report("C1 BAND[0] A 1f\nC2 BAND_0 A 1f\n", ["BAND[0]", "BAND_0"])


# the command

def command(*nets, netlist=None):
    environment = {key: item for key, item in os.environ.items() if key != "SIGNOFF_NETLIST"}
    if netlist is not None:
        environment["SIGNOFF_NETLIST"] = str(netlist)
    return subprocess.run([sys.executable, "-m", "chaqir.wiring", *nets], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def test_command_prints_figures():
    done = command("CS", "VBTAIL", netlist=EXTRACTED)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["cs_ff = 2.2993", "vbtail_ff = 0.2457", "greatest_ff = 2.2993"]


@pytest.mark.parametrize("case", ["unset", "missing", "lacking", "schematic"])
def test_command_fails(tmp_path, case):
    netlists = {"unset": None, "missing": tmp_path / "none.spice", "lacking": EXTRACTED, "schematic": tmp_path / "inj_or.spice"}
    (tmp_path / "inj_or.spice").write_text(".subckt inj_or CS1 G VSSA\nXMA CS1 G VSSA VSSA sg13_lv_nmos w=1u l=0.5u\n.ends inj_or\n")
    done = command("CS1", netlist=netlists[case])
    assert done.returncode != 0
    assert done.stdout == ""
    assert done.stderr.startswith("chaqir.wiring: ")
