"""The tran and lock decks whole, on a stand-in ILRO of sine sources whose lock window and quadrature are set."""

import shutil
from concurrent.futures import ThreadPoolExecutor

import pytest

from chaqir import benches, spice
from conftest import CASES, bench_script

fft = bench_script("fft")

STANDIN = (CASES / "ilro_standin.spice").read_text()
GIVEN = {"load_ref.spice": ".subckt load_ref A B\nR1 A B 1k\n.ends load_ref\n"}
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
    # Monte Carlo samples, each on the code written for its corner (tt 3, ss_hot 4, ff_cold 2), and nominal
    # runs at the samples' point; the stand-in's own calibration chooses 3 at every corner
    "sample": ("tran", {"finj": 4.5e9, "duty": 0.5, "dev_low": 0.8, "dev_high": 0.8}, "every_corner", "tt", 1),
    "sample_ss_hot": ("tran", {"finj": 4.5e9, "duty": 0.5}, "every_corner", "ss_hot", 2),
    "sample_ff_cold": ("tran", {"finj": 4.5e9, "duty": 0.5}, "every_corner", "ff_cold", 3),
    "nominal_tt": ("tran", {"finj": 4.5e9, "duty": 0.5}, "every_corner", "tt"),
    "nominal_ss_hot": ("tran", {"finj": 4.5e9, "duty": 0.5}, "every_corner", "ss_hot"),
    "nominal_under_ripple": ("tran", {"finj": 4.5e9, "duty": 0.5, "ripple": 0.05}, "every_corner", "tt"),
    # an identity just inside the match's bounds
    "sample_rppd_inside": ("tran", {"finj": 4.5e9, "duty": 0.5}, "rppd_inside", "ss_hot", 2),
    "sample_duty_inside": ("tran", {"finj": 4.5e9, "duty": 0.5 + 0.5e-6}, "every_corner", "ss_hot", 2),
}


def standin_with(parameters):
    return "".join(f".param {name}={value}\n" for name, value in (RING | parameters).items()) + STANDIN


@pytest.fixture(scope="module")
def samples(tmp_path_factory):
    """{name: monte_carlo.inc} from the build's own calibration of the stand-in at every corner, with the codes set
    apart; the matching allows 1e-6 of each corner value and 0.01 C."""
    found = benches.sample_codes(tmp_path_factory.mktemp("samples"), standin_with({}), GIVEN)
    assert [code for _, code, _ in found] == [3, 3, 3]
    codes = [(corner, {"tt": 3, "ss_hot": 4, "ff_cold": 2}[corner], identity) for corner, _, identity in found]

    def moved(vector, factor):
        return [(corner, code, identity | {vector: identity[vector] * factor} if corner == "ss_hot" else identity)
                for corner, code, identity in codes]

    includes = {"every_corner": codes, "tt_only": codes[:1], "rppd_inside": moved("rppd", 1 + 0.5e-6),
                "rppd_outside": moved("rppd", 1 + 2e-6), "temperature_outside": moved("temp", 1 + 0.02 / 125)}
    return {name: benches.sample_include(listed, 4.5e9, 0.5, "the stand-in") for name, listed in includes.items()}


@pytest.fixture(scope="module")
def decks(tmp_path_factory, samples):
    """{case: (values, folder)} of each case's deck on the stand-in, at tt unless the case names a corner."""
    folder = tmp_path_factory.mktemp("decks")

    def run(case):
        bench, parameters, *rest = CASES_RUN[case]
        include, corner, seed = (rest + [None, "tt", None][len(rest):])[:3]
        given = GIVEN | ({"monte_carlo.inc": samples[include]} if include else {})
        found = benches.run(folder / case, bench, corner, STANDIN, RING | parameters, given, seed=seed)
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
    assert found["mismatch_sample"] == [1.0] and found["calibration_steps"] == [0.0] and found["band_code"] == [3.0]
    assert found["unlocked"] == [0.0]
    assert found["interval_stop"] == [pytest.approx(16e-9)] and found["interval_start"][0] >= 6e-9
    assert found["quad_dev_deg"][0] == pytest.approx(0.8, abs=0.02)


@pytest.mark.parametrize("case, code", [("sample_ss_hot", 4), ("sample_ff_cold", 2), ("sample_rppd_inside", 4), ("sample_duty_inside", 4)])
def test_a_sample_runs_on_the_code_of_its_own_corner(decks, case, code):
    # tt's code is 3; ss_hot's used to be taken from tt
    found, _ = decks[case]
    assert found["mismatch_sample"] == [1.0] and found["calibration_steps"] == [0.0] and found["band_code"] == [float(code)]
    assert found["interval_stop"] == [pytest.approx(16e-9)]


@pytest.mark.parametrize("case", ["nominal_tt", "nominal_ss_hot", "nominal_under_ripple"])
def test_a_nominal_run_at_the_sample_point_calibrates(decks, case):
    # the run at ss_hot used to take tt's code with no calibration, because it stood at the samples' point
    found, _ = decks[case]
    assert found["mismatch_sample"] == [0.0] and found["calibration_steps"][0] >= 3 and found["band_code"] == [3.0]
    assert found["interval_stop"][-1] == pytest.approx(36e-9 if case == "nominal_under_ripple" else 26e-9)


@pytest.mark.parametrize("include, corner, parameters, message", [
    ("tt_only", "ss_hot", {}, "at the corner of 125 C and 1.2 V with sg13g2_lv_nmos_ctl 0.4939"),
    ("rppd_outside", "ss_hot", {}, "rsh_rppd 286 and"),
    ("temperature_outside", "ss_hot", {}, "at the corner of 125 C"),
    ("every_corner", "tt", {"duty": 0.45}, "with input duty 0.45 and ripple 0 V but only at 4.5E+09 Hz with input duty 0.5"),
    ("every_corner", "tt", {"ripple": 0.05}, "ripple 0.05 V"),
    ("every_corner", "tt", {"duty": 0.5 + 2e-6}, "with input duty 0.500002 and"),
    ("every_corner", "tt", {"finj": 4.5e9 + 2}, "Monte Carlo sample at 4.5E+09 Hz"),
])
def test_a_sample_with_no_code_written_fails_and_names_its_corner(tmp_path, samples, include, corner, parameters, message):
    given = GIVEN | {"monte_carlo.inc": samples[include]}
    with pytest.raises(spice.SimulationError, match="no band code was written for a Monte Carlo sample"):
        benches.run(tmp_path / "run", "tran", corner, STANDIN, RING | {"finj": 4.5e9, "duty": 0.5} | parameters, given, seed=4)
    assert message in (tmp_path / "run" / "deck.log").read_text()


def test_a_sample_with_a_garbled_code_include_fails(tmp_path, samples):
    given = GIVEN | {"monte_carlo.inc": samples["every_corner"].replace("let sample_code_0 = 3", "let sample_code_0 = (3")}
    with pytest.raises(spice.SimulationError):
        benches.run(tmp_path / "run", "tran", "tt", STANDIN, RING | {"finj": 4.5e9, "duty": 0.5}, given, seed=4)


def test_sample_codes_of_a_ring_too_slow_to_count_fail(tmp_path):
    with pytest.raises(benches.BenchError, match="gives band code -1"):
        benches.sample_codes(tmp_path / "codes", standin_with({"free_base": 0.5e9}), GIVEN)


def test_calibrated_code_of_the_standin(tmp_path):
    assert benches.calibration(tmp_path / "code", standin_with({}), GIVEN, 4.5e9)[0] == 3


def test_no_code_from_a_ring_too_slow_to_count(tmp_path):
    # every code from 0.5 to 0.80 GHz rises at most twice in the last 2.5 ns of its step
    with pytest.raises(benches.BenchError, match="gives band code -1"):
        benches.calibration(tmp_path / "code", standin_with({"free_base": 0.5e9}), GIVEN, 4.5e9)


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
