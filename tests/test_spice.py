import subprocess

import pytest

from chaqir import spice

DECK = "ring\n.control\ntran 10p 1n\nwrdata wave.txt v(ip)\nwrite ring.raw\n.endc\n.end\n"


def fake_ngspice(monkeypatch, code=0, stdout="", stderr="", wave=None):
    """ngspice stood in for by a function that answers with code and text and writes wave, if given."""
    def run(command, **options):
        assert options["env"]["OMP_NUM_THREADS"] == "1" and options["env"]["PDK"] == "ihp-sg13g2"
        if wave is not None:
            (options["cwd"] / "wave.txt").write_text(wave)
        return subprocess.CompletedProcess(command, code, stdout, stderr)

    monkeypatch.setattr(spice.shutil, "which", lambda name: "ngspice")
    monkeypatch.setattr(spice.subprocess, "run", run)


def test_written_files_of_a_deck():
    assert spice.written(DECK) == ["wave.txt", "ring.raw"]
    assert spice.written("t\n.control\nWRDATA out.txt v(a)\n.endc\n") == ["out.txt"]
    assert spice.written("t\n.end\n") == []


@pytest.mark.parametrize("code, stdout, stderr", [
    (0, "Error: unknown subckt: x1 a b ilro\n", ""),
    (0, "Circuit: ring\nerror: no such vector v(ip)\n", ""),
    (0, "", "Warning: simulation error\n"),
    (1, "", ""),
])
def test_ngspice_failure_is_refused(monkeypatch, tmp_path, code, stdout, stderr):
    fake_ngspice(monkeypatch, code, stdout, stderr, wave="0 1\n1e-12 1\n")
    with pytest.raises(spice.SimulationError, match="ngspice failed"):
        spice.run(tmp_path / "run", DECK)
    assert "ngspice failed" not in (tmp_path / "run" / "deck.log").read_text()


def test_clean_output_passes(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, 0, "Circuit: ring\nNo. of Data Rows : 2\n", "Note: no compatibility mode\n", wave="0 1\n1e-12 2\n")
    assert "Data Rows" in spice.run(tmp_path / "run", DECK)
    assert spice.read_columns(tmp_path / "run" / "wave.txt")[1].tolist() == [1.0, 2.0]


def test_stale_waveform_is_not_read(monkeypatch, tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "wave.txt").write_text("0 1\n1e-12 1\n")
    (folder / "ring.raw").write_text("old")
    fake_ngspice(monkeypatch, 0, "Circuit: ring\n", "")
    spice.run(folder, DECK)
    assert not (folder / "wave.txt").exists() and not (folder / "ring.raw").exists()
    with pytest.raises(spice.SimulationError, match="not readable"):
        spice.read_columns(folder / "wave.txt")


def test_missing_ngspice_is_refused(monkeypatch, tmp_path):
    monkeypatch.setattr(spice.shutil, "which", lambda name: None)
    with pytest.raises(spice.SimulationError, match="not on the PATH"):
        spice.run(tmp_path / "run", DECK)


FAILED_CROSSING = ("Error: measure  crossing_time  when(WHEN) : out of interval\n",
                   " meas tran crossing_time when out_i=0 rise=4 from=1e-08 to=3e-08 failed!\n")


def test_a_listed_measure_may_find_nothing():
    stderr, stdout = FAILED_CROSSING
    assert not spice.failed(stdout, stderr, may_fail=("crossing_time",))
    assert spice.failed(stdout, stderr)
    assert spice.failed(stdout, stderr, may_fail=("other",))


def test_a_listed_measure_hides_no_other_error():
    stderr, stdout = FAILED_CROSSING
    assert spice.failed(stdout, stderr + "Error: no such vector v(ip)\n", may_fail=("crossing_time",))
    assert spice.failed(stdout + "Error: unknown subckt\n", stderr, may_fail=("crossing_time",))
