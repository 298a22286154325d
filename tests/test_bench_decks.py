"""The tran and lock decks whole, on a stand-in ILRO of sine sources whose lock window and quadrature are set."""

import shutil
from concurrent.futures import ThreadPoolExecutor

import pytest

from chaqir import benches, spice
from conftest import CASES, bench_script

fft = bench_script("fft")

STANDIN = (CASES / "ilro_standin.spice").read_text()
GIVEN = {"load_ref.spice": ".subckt load_ref A B\nR1 A B 1k\n.ends load_ref\n"}
SAMPLE = {"monte_carlo.inc": benches.sample_include(3, 4.5e9, 0.5, "the stand-in")}
# codes 7% apart from 1.8 GHz, each locking from 8% below to 12% above its free-running frequency
RING = {"free_base": 1.8e9, "free_ratio": 1.07, "lock_low": -0.08, "lock_high": 0.12, "injected_shift": 0.0, "finj_locks_to": 1e12,
        "dev_low": 0.5, "dev_high": 0.5, "dev_split": 4.5e9, "q_stop": 1, "q_harmonic": 1, "cs1_v": 0.40, "cs3_v": 0.42}

CASES_RUN = {
    # lock sweep
    "sweep": ("lock", {}),
    "sweep_stops": ("lock", {"finj_locks_to": 4.5e9}),
    "sweep_every": ("lock", {"finj_locks_to": 4.5e9, "every": 1}),
    "worst_first": ("lock", {"dev_low": -1.5, "dev_high": 0.7}),
    "worst_later": ("lock", {"dev_low": 0.7, "dev_high": -1.5}),
    # edge runs
    "edges": ("lock", {"edges": 1}),
    "edges_wide": ("lock", {"edges": 1, "lock_high": 0.25}),
    # the injection's mean current moves the ring 8.5% up, and the window with it
    "edges_outside": ("lock", {"edges": 1, "lock_low": 0.02, "lock_high": 0.15, "injected_shift": 0.085}),
    # tran
    "tran": ("tran", {"dev_low": 1.2, "dev_high": 1.2}),
    "tran_cs3_low": ("tran", {"cs1_v": 0.42, "cs3_v": 0.40}),
    "tran_flat_q": ("tran", {"q_stop": 0}),
    "tran_twice_q": ("tran", {"q_harmonic": 2}),
    "tran_halfway_q": ("tran", {"q_stop": 20e-9}),
    # Monte Carlo samples, on code 3 (2.205 GHz) where the calibration would also choose 3
    "sample": ("tran", {"finj": 4.5e9, "duty": 0.5, "dev_low": 0.8, "dev_high": 0.8}, SAMPLE),
    "sample_elsewhere": ("tran", {"finj": 4.5e9, "duty": 0.5 + 2e-6}, SAMPLE),
    "sample_under_ripple": ("tran", {"finj": 4.5e9, "duty": 0.5, "ripple": 0.05}, SAMPLE),
}


@pytest.fixture(scope="module")
def decks(tmp_path_factory):
    """{case: (values, folder)} of each case's deck at tt on the stand-in."""
    folder = tmp_path_factory.mktemp("decks")

    def run(case):
        bench, parameters, *given = CASES_RUN[case]
        found = benches.run(folder / case, bench, "tt", STANDIN, RING | parameters, GIVEN | (given[0] if given else {}))
        shutil.copy(folder / case / "deck.log", folder / case / "run.log")
        return case, (found, folder / case)

    with ThreadPoolExecutor(2) as pool:
        return dict(pool.map(run, CASES_RUN))


# lock sweep

def test_sweep_of_a_sound_ring(decks):
    found, _ = decks["sweep"]
    assert found["points"][0] >= 4
    assert found["points_run"] == found["points"]
    assert found["unlocked_points"] == [0.0]
    assert found["quad_err_deg"][0] == pytest.approx(0.5, abs=0.02)


@pytest.mark.parametrize("case", ["sweep_stops", "sweep_every"])
def test_no_band_quadrature_after_an_unlocked_point(decks, case):
    # 4.0 GHz locks and 5.0 GHz does not; the band's quadrature used to be read from the first point alone
    found, _ = decks[case]
    assert found["point_unlocked"][:2] == [0.0, 1.0]
    assert found["unlocked_points"][0] >= 1
    assert "quad_err_deg" not in found


def test_sweep_stops_at_the_first_unlocked_point(decks):
    found, _ = decks["sweep_stops"]
    assert found["points_run"] == [2.0] and found["points"][0] > 2


@pytest.mark.parametrize("case", ["worst_first", "worst_later"])
def test_sweep_worst_point_in_either_order(decks, case):
    found, _ = decks[case]
    assert found["point_dev_deg"][0] == pytest.approx(-1.5 if case == "worst_first" else 0.7, abs=0.02)
    assert found["quad_err_deg"][0] == pytest.approx(1.5, abs=0.02)


# edge runs

def test_edges_of_a_window_inside_the_bracket(decks):
    found, _ = decks["edges"]
    # six bisections over a fifth leave each edge known to about 0.3%
    assert found["window_low_pct"][0] == pytest.approx(-8, abs=0.4)
    assert found["window_high_pct"][0] == pytest.approx(12, abs=0.4)
    assert found["window_centre_pct"][0] == pytest.approx(2, abs=0.4)


def test_no_edge_where_the_window_passes_the_bracket(decks):
    # a window to +25% used to print the bracket's end, +19.66%, as its upper edge
    found, _ = decks["edges_wide"]
    assert found["outer_unlocked"] == [1.0, 0.0]
    assert found["window_low_pct"][0] == pytest.approx(-8, abs=0.4)
    assert "window_high_pct" not in found and "window_centre_pct" not in found


def test_no_edge_where_the_free_running_point_does_not_lock(decks):
    found, _ = decks["edges_outside"]
    assert found["free_unlocked"] == [1.0, 1.0]
    assert not {"window_low_pct", "window_high_pct", "window_centre_pct"} & set(found)
    with pytest.raises(benches.BenchError, match="printed no window_low_pct"):
        benches.last(found, "window_low_pct")


# tran

def test_tran_of_a_sound_ring(decks):
    found, folder = decks["tran"]
    assert found["unlocked"] == [0.0]
    assert found["quad_dev_deg"][0] == pytest.approx(1.2, abs=0.02)
    assert found["out_duty_pct"] == pytest.approx([50.0, 50.0], abs=0.05)
    assert fft.figures(folder)["quad_fft_deg"] == pytest.approx(1.2, abs=0.02)


@pytest.mark.parametrize("case", ["tran", "tran_cs3_low"])
def test_cs_min_is_the_lower_of_cs1_and_cs3_in_either_order(decks, case):
    assert decks[case][0]["cs_min_v"] == [pytest.approx(0.40, abs=1e-6)]


@pytest.mark.parametrize("case", ["tran_flat_q", "tran_twice_q", "tran_halfway_q"])
def test_tran_prints_no_quadrature_or_duty_for_a_broken_q(decks, case):
    found, folder = decks[case]
    assert found["unlocked"] == [0.0]
    assert found["irregular_sets"][0] >= 1
    assert not {"quad_dev_deg", "quad_err_deg", "out_duty_pct"} & set(found)
    assert fft.figures(folder) == {}


# Monte Carlo samples

def test_a_sample_runs_on_the_built_code_over_half_the_window(decks):
    found, _ = decks["sample"]
    assert found["sample_point"] == [1.0] and found["calibration_steps"] == [0.0] and found["band_code"] == [3.0]
    assert found["unlocked"] == [0.0]
    assert found["interval_stop"] == [pytest.approx(16e-9)] and found["interval_start"][0] >= 6e-9
    assert found["quad_dev_deg"][0] == pytest.approx(0.8, abs=0.02)


@pytest.mark.parametrize("case", ["sample_elsewhere", "sample_under_ripple"])
def test_a_run_beside_the_sample_point_calibrates(decks, case):
    found, _ = decks[case]
    assert found["sample_point"] == [0.0] and found["calibration_steps"][0] >= 3 and found["band_code"] == [3.0]
    assert found["interval_stop"][-1] == pytest.approx(36e-9 if case == "sample_under_ripple" else 26e-9)


def standin_with(parameters):
    return "".join(f".param {name}={value}\n" for name, value in (RING | parameters).items()) + STANDIN


def test_calibrated_code_of_the_standin(tmp_path):
    assert benches.calibrated_code(tmp_path / "code", standin_with({}), GIVEN, 4.5e9) == 3


def test_no_code_from_a_ring_too_slow_to_count(tmp_path):
    # every code from 0.5 to 0.80 GHz rises at most twice in the last 2.5 ns of its step
    with pytest.raises(benches.BenchError, match="gives band code -1"):
        benches.calibrated_code(tmp_path / "code", standin_with({"free_base": 0.5e9}), GIVEN, 4.5e9)


def test_inputs_start_at_their_mean(tmp_path):
    # A and B rest low, AB and BB high; each starts duty / 2 of the 0.5 V swing from there and
    # has reached its pulse after the first 30 ps edge
    text = benches.deck("tran", "tt", RING | {"duty": 0.45}, GIVEN)
    control = ("\n.include cells.spice\n.control\ntran 1p 40p\n"
               + "\n".join(f"meas tran {node}_start find v({node}) at=0\nmeas tran {node}_edge find v({node}) at=35p"
                            for node in ("inj_a", "inj_b", "inj_ab", "inj_bb"))
               + "\n.endc\n.end\n")
    text = text[:text.index("\n.control")] + control
    found = benches.values(spice.run(tmp_path / "start", text, {"cells.spice": STANDIN}))
    expected = {"inj_a": (0.8125, 1.2), "inj_b": (0.8125, 0.7), "inj_ab": (1.0875, 0.7), "inj_bb": (1.0875, 1.2)}
    for node, (start, edge) in expected.items():
        assert found[f"{node}_start"] == [pytest.approx(start, abs=1e-6)]
        assert found[f"{node}_edge"] == [pytest.approx(edge, abs=1e-6)]
