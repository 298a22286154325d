"""The specification's benches on the ILRO schematic where no row of signoff/ilro.toml takes them."""

import re
import shutil
from concurrent.futures import ThreadPoolExecutor

import pytest

from chaqir import benches, netlist, record
from conftest import bench_script

QUADRATURE = ("quad_err_deg", "quad_dev_deg", "out_duty_pct", "interval_dev_deg")

fft = bench_script("fft")


def tap_open(cells):
    """cells with the injection cell cut off CS1 and CS3, which leaves S3 its mirror leg alone, about 0.4 of its tail."""
    opened, count = re.subn(r"^(XINJ VDDA VSSA) CS1 CS3 ", r"\1 TAP1 TAP3 ", cells, flags=re.M)
    if count != 1:
        raise ValueError(f"the netlist has {count} XINJ lines")
    return opened


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """{case: (values, folder)} of both benches with the injection off at tt and with the tap open at ss_hot."""
    sizing = record.load("designs/ilro.toml")
    cells = netlist.ilro(sizing)
    given = {"load_ref.spice": netlist.load_reference(sizing)}
    folder = tmp_path_factory.mktemp("benches")
    cases = {
        "tran_off": ("tran", "tt", cells, {"inject": 0}),
        "lock_off": ("lock", "tt", cells, {"inject": 0}),
        "tran_tap": ("tran", "ss_hot", tap_open(cells), {}),
        "lock_tap": ("lock", "ss_hot", tap_open(cells), {"every": 1}),
    }

    def run(case):
        bench, corner, text, parameters = cases[case]
        found = benches.run(folder / case, bench, corner, text, parameters, given)
        shutil.copy(folder / case / "deck.log", folder / case / "run.log")
        return case, (found, folder / case)

    with ThreadPoolExecutor(len(cases)) as pool:
        return dict(pool.map(run, cases))


@pytest.mark.parametrize("case", ["tran_off", "tran_tap"])
def test_tran_reads_unlocked_without_a_quadrature_figure(runs, case):
    found, folder = runs[case]
    print(case, {name: found[name] for name in ("band_code", "unlocked", "out_ghz") if name in found})
    assert found["unlocked"] == [1.0]
    assert not set(QUADRATURE) & set(found)
    assert fft.figures(folder) == {}


def test_lock_stops_at_its_first_unlocked_point(runs):
    found, _ = runs["lock_off"]
    print({name: found[name] for name in ("band_index", "band_ghz", "points", "points_run", "unlocked_points") if name in found})
    assert found["points"][0] >= 2
    assert found["points_run"] == found["unlocked_points"] == [1.0]
    assert "quad_err_deg" not in found


def test_lock_reads_every_point_unlocked_with_the_tap_open(runs):
    found, _ = runs["lock_tap"]
    print({name: found[name] for name in ("band_index", "band_ghz", "points", "points_run", "unlocked_points") if name in found})
    assert found["points"][0] >= 2
    assert found["unlocked_points"] == found["points"]
    assert "quad_err_deg" not in found


def test_injection_off_still_calibrates(runs):
    found, _ = runs["tran_off"]
    assert 0 <= found["band_code"][0] <= 7
    assert found["calibration_steps"] == [3.0]


def test_tap_open_netlist():
    cells = netlist.ilro(record.load("designs/ilro.toml"))
    assert "TAP1 TAP3" in tap_open(cells)
    with pytest.raises(ValueError, match="0 XINJ"):
        tap_open(cells.replace("XINJ", "XOTHER"))
