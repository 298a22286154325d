import hashlib
import json
import shutil
import subprocess

import numpy as np
import pytest

from chaqir import extraction as reduction
from chaqir import spice
from conftest import ROOT, study_script

timing = study_script("ring_timing")

SCRATCH = ROOT / "build" / "extract_try_test"
PORTS = "VDDA VSSA INP INN OUTP OUTN CS VBTAIL BAND[2] BAND[1] BAND[0]"


# verdicts

def passing():
    return {"speedup": timing.SPEEDUP, "frequency_error": timing.FREQUENCY_MATCH,
            "quadrature_difference_deg": timing.QUADRATURE_MATCH_DEG, "solver_shift_s": timing.SOLVER_SHIFT_S,
            "solver_frequency_error": timing.SOLVER_FREQUENCY_MATCH}


def test_verdicts_pass_at_each_limit():
    assert all(timing.verdicts(passing()).values())


@pytest.mark.parametrize("figure, value, criterion", [
    ("speedup", timing.SPEEDUP * 0.999, "speedup"),
    ("frequency_error", timing.FREQUENCY_MATCH * 1.001, "frequency"),
    ("quadrature_difference_deg", timing.QUADRATURE_MATCH_DEG * 1.001, "quadrature"),
    ("solver_shift_s", timing.SOLVER_SHIFT_S * 1.001, "solver_shift"),
    ("solver_frequency_error", timing.SOLVER_FREQUENCY_MATCH * 1.001, "solver_frequency"),
])
def test_verdicts_fail_just_past_each_limit(figure, value, criterion):
    judged = timing.verdicts(passing() | {figure: value})
    assert not judged[criterion]
    assert all(passed for name, passed in judged.items() if name != criterion)


def test_verdicts_need_every_figure():
    figures = passing()
    del figures["solver_shift_s"]
    with pytest.raises(KeyError):
        timing.verdicts(figures)


# crossings and quadrature

def test_largest_shift_takes_the_worst_in_either_order():
    small, large = [1e-9, 2e-9, 3e-9], [1e-9 + 2e-15, 2e-9 - 5e-15, 3e-9]
    assert timing.largest_shift(small, large) == pytest.approx(5e-15)
    assert timing.largest_shift(large, small) == pytest.approx(5e-15)
    assert timing.largest_shift(small[::-1], large[::-1]) == pytest.approx(5e-15)


@pytest.mark.parametrize("second", [[1e-9, 2e-9], []])
def test_largest_shift_refuses_unequal_counts(second):
    with pytest.raises(timing.BenchError):
        timing.largest_shift([1e-9, 2e-9, 3e-9] if second else [], second)


def ring(phase_deg, hz=3e9, duty_shift=0.0):
    time_axis = np.arange(0, timing.STOP, 1e-12)
    first = np.sin(2 * np.pi * hz * time_axis) + duty_shift
    second = np.sin(2 * np.pi * hz * time_axis - np.radians(phase_deg))
    return time_axis, first, second


@pytest.mark.parametrize("phase_deg", [89.9, 90.0, 90.11])
def test_quadrature_reads_the_lag(phase_deg):
    assert timing.quadrature(*ring(phase_deg)) == pytest.approx(phase_deg, abs=1e-3)


def test_quadrature_ignores_a_duty_error():
    assert timing.quadrature(*ring(90.0, duty_shift=0.2)) == pytest.approx(90.0, abs=1e-3)


def test_quadrature_refuses_a_stopped_output():
    time_axis, first, _ = ring(90.0)
    with pytest.raises(timing.BenchError):
        timing.quadrature(time_axis, first, np.full_like(first, 0.1))


# files

def test_differential_refuses_a_garbled_waveform(tmp_path):
    (tmp_path / "wave.txt").write_text("0 1 0 2\n1e-12 1 1e-12 2\n")
    with pytest.raises(timing.BenchError):
        timing.differential(tmp_path, len(timing.RING_OUTPUTS))
    (tmp_path / "wave.txt").write_text("0 1 0 x\n")
    with pytest.raises(spice.SimulationError):
        timing.differential(tmp_path, len(timing.RING_OUTPUTS))


def test_differential_refuses_a_missing_waveform(tmp_path):
    with pytest.raises(spice.SimulationError):
        timing.differential(tmp_path, len(timing.RING_OUTPUTS))


def stage_files(tmp_path, reduced_hash):
    schematic = ROOT / timing.SCHEMATIC
    text = schematic.read_text() if schematic.is_file() else "* stand-in\n"
    paths = {"schematic": tmp_path / "schematic.spice", "extracted": tmp_path / "extracted.spice",
             "reduced": tmp_path / "reduced" / "cml_pair.spice"}
    paths["reduced"].parent.mkdir()
    for path in paths.values():
        path.write_text(text)
    digest = hashlib.sha256(text.encode()).hexdigest()
    (tmp_path / "report.json").write_text(json.dumps({"inputs": {str(timing.SCHEMATIC): digest}}))
    if reduced_hash is not None:
        (paths["reduced"].parent / timing.REDUCED_INPUTS).write_text(
            json.dumps({"schematic": digest if reduced_hash else "0" * 64}))
    return paths


def test_stage_netlists_take_matching_extractions(tmp_path):
    paths = stage_files(tmp_path, True)
    assert set(timing.stage_netlists(paths, tmp_path / "report.json")) == set(timing.NETLISTS)


@pytest.mark.parametrize("reduced_hash", [False, None])
def test_stage_netlists_refuse_a_stale_or_unrecorded_reduction(tmp_path, reduced_hash):
    paths = stage_files(tmp_path, reduced_hash)
    with pytest.raises(timing.BenchError):
        timing.stage_netlists(paths, tmp_path / "report.json")


def test_stage_netlists_refuse_a_missing_netlist(tmp_path):
    paths = stage_files(tmp_path, True)
    paths["reduced"].unlink()
    with pytest.raises(timing.BenchError):
        timing.stage_netlists(paths, tmp_path / "report.json")


def test_decks_name_their_solver():
    assert "option klu\n" in timing.transient(timing.RING_OUTPUTS, "klu")
    assert "option sparse\n" in timing.transient(timing.RING_OUTPUTS)


# reduced netlist

RESISTANCE = f""".subckt cml_pair INP VBTAIL INN CS OUTP OUTN VDDA BAND[0] BAND[1] BAND[2] VSSA
X0 VDDA.t0 OUTP.t0 VSSA rppd l=3.475u w=1u
X1 OUTP.t1 INN CS VSSA sg13_lv_nmos w=3.32u l=0.2u
X2 VDDA.t1 OUTN VSSA rppd l=3.475u w=1u
X3 OUTN INP CS VSSA sg13_lv_nmos w=3.32u l=0.2u
X4 BAND[0] OUTP BAND[0] VSSA sg13_lv_nmos w=0.3u l=2u
X5 BAND[1] OUTP BAND[1] VSSA sg13_lv_nmos w=0.3u l=2u
X6 BAND[2] OUTN BAND[2] VSSA sg13_lv_nmos w=0.3u l=2u
X7 CS VBTAIL VSSA VSSA sg13_lv_nmos w=1u l=0.5u
R0 OUTP OUTP.t0 12.5
R1 OUTP OUTP.t1 3.5
R2 VDDA VDDA.t0 1.5
R3 VDDA VDDA.t1 1.5
C0 OUTP.t1 0 2f
C1 OUTP.t0 0 1f
.ends
"""
CAPACITANCE = """.subckt cml_pair INP VBTAIL INN CS OUTP OUTN VDDA BAND[0] BAND[1] BAND[2] VSSA
C0 OUTP VSSA 1.2f
C1 OUTP OUTN 0.4f
C2 OUTN a_82_2460# 0.04f
C3 CS CS 1f
.ends
"""


def test_reduced_netlist_keeps_magic_capacitance():
    text = reduction.reduced(RESISTANCE, CAPACITANCE, PORTS.split())
    assert reduction.capacitance(text) == pytest.approx(1.64e-15)
    assert reduction.capacitance(CAPACITANCE) == pytest.approx(1.64e-15)
    assert text.splitlines()[1] == f".subckt cml_pair {PORTS}"
    assert "Rfloat0 a_82_2460_ 0 1e+15" in text


def test_reduced_netlist_sets_the_model_switches():
    text = reduction.reduced(RESISTANCE, CAPACITANCE, PORTS.split())
    devices = {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}
    assert devices["X0"].endswith("postsim=1")
    assert "postsim" not in devices["X2"]
    assert all(line.endswith("pre_layout=0") for name, line in devices.items() if name not in ("X0", "X2"))


def test_reduced_netlist_refuses_other_ports():
    with pytest.raises(reduction.ExtractionError):
        reduction.reduced(RESISTANCE, CAPACITANCE, PORTS.replace("VSSA", "VSS").split())


@pytest.mark.parametrize("word, farads", [("0.22f", 0.22e-15), ("1.6005e-17", 1.6005e-17), ("2", 2.0),
                                          ("1.5meg", 1.5e6)])
def test_number_reads_spice_values(word, farads):
    assert reduction.number(word) == pytest.approx(farads)


@pytest.mark.parametrize("word", ["f0.2", "", "1..2f"])
def test_number_refuses_a_garbled_value(word):
    with pytest.raises(reduction.ExtractionError):
        reduction.number(word)


def test_magic_script_is_in_the_package():
    assert reduction.SCRIPT.is_file() and reduction.SCRIPT.parent.name == "chaqir"


def test_subcircuit_must_be_there():
    with pytest.raises(reduction.ExtractionError):
        reduction.subcircuit(".subckt other a b\n.ends\n")


# the comparison

def signoff(config, out, checks):
    done = subprocess.run(["signoff", "run", str(config), "--only", checks, "-j", "2", "--out", str(out), "-v"],
                          cwd=ROOT, capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


@pytest.mark.outside_ci
def test_reduced_extraction_against_signoff():
    for tool in ("signoff", "magic", "ngspice"):
        assert shutil.which(tool), f"{tool} is not on the PATH"
    for path in (reduction.LAYOUT, reduction.SCHEMATIC):
        assert (ROOT / path).is_file(), f"{path} is missing (chaqir build)"

    # signoff's own extraction
    pex = SCRATCH / "pex"
    code, said = signoff(ROOT / "signoff" / "ilro.toml", pex, "pex")
    assert code == 0 and "PASS  pex" in said, said
    extracted, report = pex / "netlists" / "cml_pair.spice", pex / "report.json"
    own_fF = json.loads(report.read_text())["figures"]["cml_pair.wiring_fF"]

    path, summary = reduction.extract(SCRATCH / "reduced", ROOT / reduction.LAYOUT, ROOT / reduction.SCHEMATIC)
    print(f"reduced {summary['reduced_fF']:.2f} fF against signoff's {own_fF:.2f} fF")

    # signoff's judgement of the project's own netlist: its match and at least half of Magic's capacitance
    config = SCRATCH / "reduced.toml"
    text = (ROOT / "signoff" / "ilro.toml").read_text()
    block = 'name = "cml_pair"\nlayout = "build/gds/cml_pair.gds"\nschematic = "build/spice/cml_pair.spice"\nparasitics = "rc"\n'
    assert text.count(block) == 1
    config.write_text(text.replace(block, f'{block}extracted = "{path}"\n'))
    code, said = signoff(config, SCRATCH / "signoff_reduced", "pex,lvs")
    assert code == 0 and "PASS  pex" in said and "PASS  lvs" in said, said

    figures = timing.measure(SCRATCH / "timing", {"extracted": extracted, "reduced": path}, report)
    timing.print_figures(figures)
    assert all(row["locked"] for row in figures["table"].values())
    failed = [name for name, passed in figures["verdicts"].items() if not passed]
    assert not failed, f"criteria failed: {failed}"


def test_reduced_netlist_keeps_a_labelled_inner_net_inside():
    inner = [port for port in PORTS.split() if port != "CS"]
    text = reduction.reduced(RESISTANCE, CAPACITANCE, inner)
    assert text.splitlines()[1] == f".subckt cml_pair {' '.join(inner)}"
    assert any(" CS " in f" {line} " for line in text.splitlines()[2:])
