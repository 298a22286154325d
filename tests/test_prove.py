import csv
import math
import shutil

import numpy as np
import pytest

from chaqir import model, prove, spice, tables
from conftest import CASES


@pytest.mark.parametrize("error, within", [(0.1499, True), (0.1501, False)])
def test_a_row_just_past_the_tolerance_is_a_miss(error, within):
    rows = [(1.0 + error, 1.0)] + [(1.0, 1.0)] * 9
    passed, misses, _ = prove.judge(rows)
    assert passed
    assert (misses == []) == within


def test_eight_needed():
    good, bad = (1.0, 1.0), (1.2, 1.0)
    assert prove.judge([good] * 8 + [bad] * 2)[0]
    assert not prove.judge([good] * 7 + [bad] * 3)[0]


@pytest.mark.parametrize("rows, worst", [
    ([(1.10, 1.0), (0.85, 1.0), (1.0, 1.0)], 1),
    ([(0.85, 1.0), (1.10, 1.0), (1.0, 1.0)], 0),
])
def test_worst_is_the_largest_error_in_either_order(rows, worst):
    assert prove.judge(rows)[2] == worst


def test_a_ring_that_did_not_run_is_a_miss():
    passed, misses, worst = prove.judge([(1.0, None)] + [(1.0, 1.0)] * 9)
    assert passed and misses == [0] and worst == 0
    assert not prove.judge([(1.0, None)] * 3 + [(1.0, 1.0)] * 7)[0]


def test_frequency_of_a_known_waveform():
    times = np.arange(0, 20e-9, 1e-12)
    volts = 0.3 * np.sin(2 * math.pi * 2.345e9 * times + 0.4)
    assert prove.frequency(times, volts) == pytest.approx(2.345e9, rel=1e-4)


def test_a_ring_that_rings_down_is_refused():
    # about the start-up threshold a kicked ring can cross eleven times after the settling time and still die
    times = np.arange(0, 20e-9, 1e-12)
    volts = 0.3 * np.exp(-times / 4e-9) * np.sin(2 * math.pi * 2.345e9 * times)
    with pytest.raises(spice.SimulationError, match="swing over the last 1 ns"):
        prove.frequency(times, volts)


RING_HZ = 2.345e9


def stopped_at(periods_before_end):
    """A ring held at its peak from a quarter period after its last rising crossing, periods_before_end before 20 ns."""
    times = np.arange(0, 20e-9, 1e-12)
    period = 1 / RING_HZ
    last = 20e-9 - periods_before_end * period
    phase = 2 * math.pi * RING_HZ * (np.minimum(times, last + period / 4) - last)
    return times, 0.3 * np.sin(phase)


@pytest.mark.parametrize("periods, refused", [(prove.DEAD_PERIODS - 0.05, False), (prove.DEAD_PERIODS + 0.05, True)])
def test_last_crossing_at_the_end_limit(periods, refused):
    times, volts = stopped_at(periods)
    if refused:
        with pytest.raises(spice.SimulationError, match="periods before the end"):
            prove.frequency(times, volts)
    else:
        assert prove.frequency(times, volts) == pytest.approx(RING_HZ, rel=1e-4)


@pytest.mark.parametrize("share, refused", [(prove.LEAST_SWING - 0.01, True), (prove.LEAST_SWING + 0.01, False)])
def test_last_swing_at_its_limit(share, refused):
    times = np.arange(0, 20e-9, 1e-12)
    amplitude = np.where(times < 18.9e-9, 0.3, 0.3 * share)
    volts = amplitude * np.sin(2 * math.pi * RING_HZ * times)
    if refused:
        with pytest.raises(spice.SimulationError, match="swing over the last"):
            prove.frequency(times, volts)
    else:
        assert prove.frequency(times, volts) == pytest.approx(RING_HZ, rel=1e-4)


def test_too_few_cycles_fail():
    times = np.arange(0, 20e-9, 1e-12)
    volts = 0.3 * np.sin(2 * math.pi * 0.5e9 * times)
    with pytest.raises(spice.SimulationError, match="rising crossings"):
        prove.frequency(times, volts)


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "ring.txt"
    path.write_text("0 0.1\n1e-12 abc\n")
    with pytest.raises(spice.SimulationError):
        spice.read_columns(path)
    with pytest.raises(spice.SimulationError):
        spice.read_columns(tmp_path / "missing.txt")


def test_wide_draw_is_fixed_by_its_seed_and_fills_every_gain_bin():
    table = tables.load("tt")
    first = prove.draw_wide(table=table)
    assert first == prove.draw_wide(table=table)
    assert prove.draw_wide(seed=7, table=table) != first
    edges = np.linspace(*prove.WIDE_GAINS, prove.COUNT + 1)
    gains = [model.ring(sizing, table)["gain"] for sizing in first]
    assert all(low <= gain < high for gain, low, high in zip(gains, edges, edges[1:]))
    assert all(sizing["cml_pair"]["band_w"] == [] and sizing["tail_a"] > 0 for sizing in first)


def test_wide_draw_that_cannot_fill_its_bins_fails(monkeypatch):
    monkeypatch.setattr(prove, "WIDE_GAINS", (8.0, 9.0))
    monkeypatch.setattr(prove, "WIDE_DRAWS", 50)
    with pytest.raises(model.ModelError, match="left stage gains of 8.00 to 8.10"):
        prove.draw_wide(table=tables.load("tt"))


def test_draw_is_fixed_by_its_seed():
    table = tables.load("tt")
    first, again = prove.draw(table=table), prove.draw(table=table)
    assert first == again
    assert prove.draw(seed=7, table=table) != first


@pytest.mark.parametrize("case", [None, "table_garbled.csv"])
def test_missing_or_garbled_table_fails(tmp_path, capsys, case):
    if case:
        shutil.copy(CASES / case, tmp_path / "tt.csv")
    assert prove.main(["--tables", str(tmp_path)]) == 2
    assert "chaqir prove:" in capsys.readouterr().err


def test_runs_are_held_to_one_thread(tmp_path):
    folder = spice.prepare(tmp_path / "run")
    assert (folder / ".spiceinit").read_text().endswith("set num_threads=1\n")


@pytest.mark.parametrize("row", [(float("nan"), 1.0), (1.0, float("nan")), (float("inf"), 1.0), (1.0, 0.0), (None, 1.0)])
def test_a_figure_that_is_not_finite_is_a_miss(row):
    assert prove.relative_error(*row) == math.inf
    passed, misses, worst = prove.judge([row] + [(1.0, 1.0)] * 9)
    assert misses == [0] and worst == 0
    assert not prove.judge([(float("nan"), float("nan"))] * 10)[0]



# the table as CSV

SIZINGS = [
    {"cml_pair": {"pair_w": 12.07, "pair_l": 0.23, "pair_fingers": 4, "load_ohm": 1014.2}, "band_code": 4, "wiring_f": 0.0},
    {"cml_pair": {"pair_w": 8.96, "pair_l": 0.27, "pair_fingers": 4, "load_ohm": 946.0}, "band_code": 2, "wiring_f": 53e-15},
]
RESULTS = [{"tail": 0.513e-3, "gain": 2.10}, {"tail": 0.573e-3, "gain": 1.82}]


def test_table_rows_follow_the_printed_table():
    rows = prove.table_rows("search", SIZINGS, RESULTS, [2.284e9, 1.310e9], [2.379e9, 1.325e9])
    assert rows[0][6] == "band code" and len(rows) == 3
    assert rows[1] == ["0", "12.07", "0.230", "4", "1014", "0.513", "4", "2.10", "2.284", "2.379", "-4.0"]
    assert prove.table_rows("wide", SIZINGS, RESULTS, [2.284e9, 1.310e9], [2.379e9, 1.325e9])[2][6] == "53.0"


def test_table_row_of_a_ring_that_did_not_run_is_left_empty():
    rows = prove.table_rows("search", SIZINGS, RESULTS, [2.284e9, 1.310e9], [None, 1.325e9])
    assert rows[1][-2:] == ["", ""] and rows[2][-1] == "-1.1"


@pytest.mark.parametrize("space, predicted, simulated", [
    ("search", [2.284e9], [2.379e9, 1.325e9]),
    ("search", [2.284e9, 1.310e9], [2.379e9]),
    ("search", [2.284e9, float("nan")], [2.379e9, 1.325e9]),
    ("search", [2.284e9, None], [2.379e9, 1.325e9]),
    ("narrow", [2.284e9, 1.310e9], [2.379e9, 1.325e9]),
])
def test_table_of_garbled_figures_fails(space, predicted, simulated):
    with pytest.raises(ValueError):
        prove.table_rows(space, SIZINGS, RESULTS, predicted, simulated)


def test_table_is_written_as_it_is_read(tmp_path):
    rows = prove.table_rows("search", SIZINGS, RESULTS, [2.284e9, 1.310e9], [2.379e9, None])
    prove.write_table(tmp_path / "tables" / "prove.csv", rows)
    with open(tmp_path / "tables" / "prove.csv", newline="") as handle:
        assert list(csv.reader(handle)) == rows

def test_draws_are_capped(monkeypatch):
    calls = []

    def weak(sizing, table):
        calls.append(1)
        return {"gain": 1.2}

    monkeypatch.setattr(prove.model, "ring", weak)
    with pytest.raises(prove.model.ModelError, match="draws gave 0 sizings"):
        prove.draw(table=object())
    assert len(calls) == prove.DRAWS_PER_SIZING * prove.COUNT


# the start-up call on both sides of its boundary, on a ring of the wide space

BOUNDARY_STAGE = {"pair_w": 14.0, "pair_l": 0.16, "pair_fingers": 4, "load_ohm": 750.0, "load_w": 1.0, "tail_w": 1.0,
                  "tail_l": 0.5, "tail_fingers": 1, "band_l": 2.0, "band_w": []}


def boundary_sizing(table, loop):
    """The boundary stage with the ideal tail at which the model's small-signal loop gain is loop."""
    low, high = 0.1e-3, 1.0e-3
    for _ in range(30):
        middle = (low + high) / 2
        sizing = {"cml_pair": BOUNDARY_STAGE, "tail_a": middle, "band_code": 0, "load_f": 0.0, "wiring_f": 20e-15}
        if model.ring(sizing, table)["loop_gain"] < loop:
            low = middle
        else:
            high = middle
    return dict(sizing, tail_a=round((low + high) / 2, 8))


def envelope(times, volts, start, stop):
    keep = (times >= start) & (times < stop)
    return float(np.max(np.abs(volts[keep])))


@pytest.mark.parametrize("loop", [1.1, 0.9])
def test_start_up_call_on_both_sides_of_the_boundary(tmp_path, loop):
    table = tables.load("tt")
    sizing = boundary_sizing(table, loop)
    result = model.ring(sizing, table)
    assert result["starts"] == (loop > 1)
    spice.run(tmp_path, prove.deck(sizing, stop=30e-9), {"cml_pair.spice": prove.netlist.cml_pair(
        {"kit": "ihp-sg13g2", "cml_pair": sizing["cml_pair"]}, "tests/test_prove.py")})
    times, volts = spice.read_columns(tmp_path / "ring.txt")[:2]
    middle, late = envelope(times, volts, 10e-9, 20e-9), envelope(times, volts, 20e-9, 30e-9)
    print(f"tail {sizing['tail_a'] * 1e3:.4f} mA, model loop gain {result['loop_gain']:.3f}, amplitude {middle * 1e3:.2f}"
          f" then {late * 1e3:.2f} mV, model {result['amplitude'] * 1e3:.2f} mV")
    if loop > 1:
        # a ring that runs holds its limit cycle
        assert late > 0.9 * middle and late > 5e-3
    else:
        assert late < max(0.2 * middle, 1e-4)
