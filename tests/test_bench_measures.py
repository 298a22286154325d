"""The benches' own measures on synthetic waveforms: lock, quadrature by both methods, and the band code."""

import math
import re

import numpy as np
import pytest

from chaqir import benches, spice
from conftest import bench_script

FINJ = 4.5e9
PERIOD = 2 / FINJ
WINDOW = 20e-9
STOP = 30e-9
SPREAD_LIMIT = 0.025
FIRST_CROSSING = 0.25

fft = bench_script("fft")


def synthetic(tmp_path, name, sources, control, stop=STOP, parameters=""):
    """Values that a control script prints over sources (netlist lines) after a tran to stop."""
    deck = "\n".join([f"synthetic {name}", parameters, sources, ".control",
                      f"let print_step = 10e-12\nlet stop = {stop}\nlet window = {WINDOW}\nlet spread_limit = {SPREAD_LIMIT}",
                      control, ".endc", ".end"])
    output = spice.run(tmp_path / name, "\n".join(benches.expand(deck)) + "\n", may_fail=benches.MAY_FAIL)
    return benches.values(output)


def wave(phase, amplitude=0.3):
    """A sine with the given phase expression in radians, and a third harmonic."""
    return f"{amplitude}*(sin({phase})+0.1*sin(3*({phase})))"


def outputs(phase_i, phase_q, amplitude=0.3):
    """B sources for out_i and out_q, waves with the given phase expressions."""
    return f"BI oi 0 V={wave(phase_i, amplitude)}\nBQ oq 0 V={wave(phase_q, amplitude)}\nRI oi 0 1k\nRQ oq 0 1k"


LOCK_CONTROL = (f"tran 10p {STOP}\nlet out_i = v(oi)\nlet out_q = v(oq)\nlet run_finj = {FINJ}\n"
                ".include lock_check.inc\nprint unlocked lock_spread crossings")


def lock_values(tmp_path, name, phase):
    return synthetic(tmp_path, name, outputs(phase, phase + " - pi/2"), LOCK_CONTROL)


def grid_phase(frequency):
    """Phase of a sine at frequency whose rising crossings fall a quarter period after each multiple of its period."""
    return f"2*pi*{frequency}*time - 2*pi*{FIRST_CROSSING}"


def drift_frequency(spread):
    """Output frequency whose rising crossings in the window drift by spread of a period from the injection's grid."""
    frequency = 1 / PERIOD
    for _ in range(3):
        count = sum(1 for k in range(200) if STOP - WINDOW <= (k + FIRST_CROSSING) / frequency <= STOP)
        frequency = 1 / (PERIOD * (1 - spread / (count - 1)))
    return frequency


# lock

def test_spread_limit_is_the_benches_own():
    for deck in ("tran.sp", "lock.sp"):
        found = re.search(r"^let spread_limit = (\S+)$", (benches.BENCHES / deck).read_text(), re.M)
        assert found and float(found[1]) == SPREAD_LIMIT


def test_lock_holds_under_phase_modulation(tmp_path):
    # 0.05 rad of 100 MHz wander, about what a locked ring shows under the supply ripple
    found = lock_values(tmp_path, "modulated", f"{grid_phase(1 / PERIOD)} + 0.05*sin(2*pi*100e6*time)")
    assert found["unlocked"] == [0.0]
    assert 0.01 < found["lock_spread"][0] < SPREAD_LIMIT


def test_free_running_ring_near_the_target_is_unlocked(tmp_path):
    # the tap-open lock run at ss_hot had a code free-running 0.11% above the 2.0 GHz end point,
    # whose crossings drifted 0.044 of a period over the window
    found = lock_values(tmp_path, "near", grid_phase(drift_frequency(0.044)))
    assert found["unlocked"] == [1.0]


def test_lock_fails_on_a_slipped_cycle(tmp_path):
    slipping = (1 + PERIOD / WINDOW) / PERIOD
    found = lock_values(tmp_path, "slipping", grid_phase(slipping))
    assert found["unlocked"] == [1.0]


@pytest.mark.parametrize("spread, unlocked", [(SPREAD_LIMIT - 0.001, 0.0), (SPREAD_LIMIT + 0.001, 1.0)])
def test_lock_at_the_spread_limit(tmp_path, spread, unlocked):
    found = lock_values(tmp_path, f"drift{spread}", grid_phase(drift_frequency(spread)))
    assert found["lock_spread"][0] == pytest.approx(spread, abs=2e-4)
    assert found["unlocked"] == [unlocked]


@pytest.mark.parametrize("offset", [0.5e-12, 2e-12, 4e-12])
def test_lock_counts_a_crossing_just_after_the_window_opens(tmp_path, offset):
    # meas when ... from= used to drop a crossing between from and the next time point, 44 of 45
    found = lock_values(tmp_path, f"edge{offset}", f"2*pi*{1 / PERIOD}*(time - {STOP - WINDOW + offset})")
    assert found["crossings"] == [45.0]
    assert found["unlocked"] == [0.0]


def held(periods_short):
    """A locked output whose last periods_short rising crossings in the window are missing: it holds at 0.05 V
    from the peak before the first of them, so that the crossings it does make keep to the grid."""
    end = STOP - periods_short * PERIOD
    phase = grid_phase(1 / PERIOD)
    return (f"BI oi 0 V=(time < {end}) ? 0.3*sin({phase}) : 0.05\nBQ oq 0 V=(time < {end}) ? 0.3*sin({phase} - pi/2) : 0.05\n"
            "RI oi 0 1k\nRQ oq 0 1k")


@pytest.mark.parametrize("short, unlocked", [(1, 0.0), (2, 1.0)])
def test_lock_at_the_count_limit(tmp_path, short, unlocked):
    # 45 periods in the window, and one crossing either way is allowed
    found = synthetic(tmp_path, f"short{short}", held(short), LOCK_CONTROL)
    assert found["crossings"] == [45.0 - short]
    assert found["lock_spread"][0] < SPREAD_LIMIT / 10
    assert found["unlocked"] == [unlocked]


def test_lock_fails_on_a_flat_output(tmp_path):
    control = (f"tran 10p {STOP}\nlet out_i = v(oi)\nlet out_q = v(oq)\nlet run_finj = {FINJ}\n"
               ".include lock_check.inc\nprint unlocked")
    found = synthetic(tmp_path, "flat", "VI oi 0 0.1\nVQ oq 0 -0.1\nRI oi 0 1k\nRQ oq 0 1k", control)
    assert found["unlocked"] == [1.0]


# quadrature, zero crossings in the deck and the fundamental in fft.py

def quadrature_run(tmp_path, name, lag_deg, ripple=0.0, stop=STOP):
    """pair_run on a Q that lags I by lag_deg, an expression of v(dev) in degrees, under the levels of name."""
    # the deviation steps within the 100 ps that opens each level, as a ripple's edge does
    levels = "VDEV dev 0 pulse({low} {high} 0 100p 100p 4.9n 10n)\nRDEV dev 0 1k".format(**LEVELS[name.split("_")[0]])
    q_source = f"BQ oq 0 V={wave(f'{{phase}} - pi/180*({lag_deg})')}\n{levels}"
    return pair_run(tmp_path, name, q_source, ripple, stop)


# the high level holds the first and third intervals of the window, the low level the second and fourth
LEVELS = {"steady": {"low": 0, "high": 0}, "plus": {"low": -3.5, "high": 4.5}, "minus": {"low": 3.5, "high": -4.5},
          "later": {"low": 4.5, "high": -3.5}, "laterminus": {"low": -4.5, "high": 3.5}}


@pytest.mark.parametrize("deviation", [1.5, -2.5])
def test_quadrature_by_both_methods(tmp_path, deviation):
    found, folder = quadrature_run(tmp_path, f"steady_{deviation}", f"90 + {deviation}")
    assert found["quad_dev_deg"][0] == pytest.approx(deviation, abs=0.05)
    assert found["quad_err_deg"][0] == pytest.approx(abs(deviation), abs=0.05)
    figures = fft.figures(folder)
    assert figures["quad_fft_deg"] == pytest.approx(deviation, abs=0.05)
    assert figures["quad_diff_deg"] < 0.05


@pytest.mark.parametrize("levels, greatest", [("plus", 4.5), ("minus", -4.5), ("later", 4.5), ("laterminus", -4.5)])
def test_quadrature_under_ripple_reads_the_greater_level(tmp_path, levels, greatest):
    found, folder = quadrature_run(tmp_path, f"{levels}_ripple", "90 + v(dev)", ripple=0.05, stop=40e-9)
    assert len(found["interval_dev_deg"]) == 4
    assert found["quad_dev_deg"][0] == pytest.approx(greatest, abs=0.05)
    assert found["quad_err_deg"][0] == pytest.approx(abs(greatest), abs=0.05)
    assert fft.figures(folder)["quad_fft_deg"] == pytest.approx(greatest, abs=0.05)


def pair_run(tmp_path, name, q_source, ripple=0.0, stop=STOP):
    """lock_check.inc and intervals.inc, as the tran bench runs them, on I locked to the grid and Q from
    q_source, whose {phase} is I's phase; returns (values, folder), the folder ready for fft.py."""
    phase = grid_phase(1 / PERIOD)
    sources = f"BI oi 0 V={wave(phase)}\nRI oi 0 1k\n{q_source.format(phase=phase)}\nRQ oq 0 1k"
    control = "\n".join([
        f"let ripple = {ripple}", "let level = 5e-9", "let ripple_edge = 100e-12",
        f"tran 10p {stop}", "let out_i = v(oi)", "let out_q = v(oq)", f"let run_finj = {FINJ}", ".include lock_check.inc",
        f"let window_from = {stop - WINDOW}", f"let injection_ghz = {FINJ * 1e-9}", "print unlocked injection_ghz",
        ".include intervals.inc", "let q_fall_spread = spread", "print q_fall_spread", "wrdata tran_wave.txt out_i out_q"])
    found = synthetic(tmp_path, name, sources, control, stop)
    folder = tmp_path / name
    (folder / "run.log").write_text((folder / "deck.log").read_text())
    return found, folder


QUADRATURE_FIGURES = ("quad_dev_deg", "quad_err_deg", "interval_dev_deg")


@pytest.mark.parametrize("name, q_source", [
    # a flat Q used to read 1.80 deg, and one at twice the frequency 46.8 deg
    ("flat", "VQ oq 0 0.05"),
    ("twice", "BQ oq 0 V=0.3*sin(2*({phase}) - pi/2)"),
    ("halfway", "BQ oq 0 V=(time < 20e-9) ? 0.3*sin({phase} - pi/2) : 0.05"),
])
def test_no_quadrature_from_a_broken_q(tmp_path, name, q_source):
    found, folder = pair_run(tmp_path, name, q_source)
    assert found["unlocked"] == [0.0]
    assert found["irregular_sets"][0] >= 1
    assert not set(QUADRATURE_FIGURES) & set(found)
    assert fft.figures(folder) == {}


def wander(spread):
    """Q 1.5 deg late whose phase wanders at 100 MHz, its crossings spread over spread of a period."""
    return f"BQ oq 0 V=0.3*sin({{phase}} - pi/2 - pi/180*1.5 + {math.pi * spread}*sin(2*pi*100e6*time))"


@pytest.mark.parametrize("spread, measured", [(SPREAD_LIMIT - 0.001, True), (SPREAD_LIMIT + 0.001, False)])
def test_quadrature_at_the_spread_limit_of_q(tmp_path, spread, measured):
    found, folder = pair_run(tmp_path, f"wander{spread}", wander(spread))
    assert found["q_fall_spread"][0] == pytest.approx(spread, abs=5e-4)
    if measured:
        assert found["irregular_sets"] == [0.0]
        assert found["quad_dev_deg"][0] == pytest.approx(1.5, abs=0.1)
        assert fft.figures(folder)["quad_fft_deg"] == pytest.approx(1.5, abs=0.1)
    else:
        assert found["irregular_sets"][0] >= 1
        assert not set(QUADRATURE_FIGURES) & set(found)


@pytest.mark.parametrize("short, measured", [(1, True), (2, False)])
def test_quadrature_at_the_count_limit_of_q(tmp_path, short, measured):
    # Q 1.5 deg late holds at its trough after short of its falls and rises in the window are missing
    end = STOP - (short + 0.25 - 1.5 / 360) * PERIOD
    q_source = f"BQ oq 0 V=(time < {end}) ? 0.3*sin({{phase}} - pi/2 - pi/180*1.5) : -0.3"
    found, _ = pair_run(tmp_path, f"qshort{short}", q_source)
    assert found["unlocked"] == [0.0]
    assert found["irregular_sets"] == [0.0 if measured else 2.0]
    assert ("quad_dev_deg" in found) == measured
    if measured:
        assert found["quad_dev_deg"][0] == pytest.approx(1.5, abs=0.05)


def test_duty_of_each_output(tmp_path):
    phase = grid_phase(1 / PERIOD)
    # a 0.06 V offset on a 0.3 V sine holds it high for asin(0.2) / pi more of each period
    sources = f"BI oi 0 V=0.06+0.3*sin({phase})\nBQ oq 0 V=0.3*sin({phase} - pi/2)\nRI oi 0 1k\nRQ oq 0 1k"
    control = (f"tran 10p {STOP}\nlet out_i = v(oi)\nlet out_q = v(oq)\nlet period = {PERIOD}\n"
               f"let span_to = {STOP}\nlet span_from = {STOP - 45 * PERIOD}\n.include quadrature.inc\nprint duty_i duty_q")
    found = synthetic(tmp_path, "duty", sources, control)
    assert found["duty_i"][0] == pytest.approx(50 + 100 * math.asin(0.2) / math.pi, abs=0.02)
    assert found["duty_q"][0] == pytest.approx(50, abs=0.02)


# fft.py on what a run leaves

def run_folder(tmp_path, log, rows=None):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "run.log").write_text(log)
    if rows is not None:
        (folder / "tran_wave.txt").write_text(rows)
    return folder


def sine_rows(deviation=1.0):
    time = np.linspace(0, STOP, 6001)
    phase = 2 * np.pi * time / PERIOD
    return "\n".join(f"{t:.6e} {math.sin(p):.6e} {t:.6e} {math.sin(p - math.radians(90 + deviation)):.6e}"
                     for t, p in zip(time, phase)) + "\n"


LOCKED_LOG = (f"injection_ghz = 4.5\nunlocked = 0\ninterval_start = {STOP - 45 * PERIOD:.6e}\n"
              f"interval_stop = {STOP:.6e}\ninterval_dev_deg = 1.0\nirregular_sets = 0\n")


def test_fft_of_a_written_pair(tmp_path):
    figures = fft.figures(run_folder(tmp_path, LOCKED_LOG, sine_rows(1.0)))
    assert figures["quad_fft_deg"] == pytest.approx(1.0, abs=0.01)
    assert figures["quad_diff_deg"] < 0.01


def test_fft_reads_values_named_by_their_plot(tmp_path):
    log = LOCKED_LOG.replace("unlocked", "tran3.unlocked").replace("injection_ghz", "const.injection_ghz")
    assert fft.figures(run_folder(tmp_path, log, sine_rows(1.0)))["quad_fft_deg"] == pytest.approx(1.0, abs=0.01)


def test_fft_prints_nothing_for_an_unlocked_run(tmp_path):
    assert fft.figures(run_folder(tmp_path, "injection_ghz = 4.5\nunlocked = 1\n")) == {}


def test_fft_prints_nothing_where_the_deck_found_irregular_crossings(tmp_path):
    log = LOCKED_LOG.replace("irregular_sets = 0", "irregular_sets = 2").replace("interval_dev_deg = 1.0\n", "")
    assert fft.figures(run_folder(tmp_path, log, sine_rows(1.0))) == {}


def two_intervals(first, second):
    """A locked run's log of two intervals with the given zero-crossing deviations."""
    edges = [STOP - 44 * PERIOD, STOP - 22 * PERIOD, STOP]
    return (f"injection_ghz = 4.5\nunlocked = 0\n"
            f"interval_start = {edges[0]:.6e}\ninterval_stop = {edges[1]:.6e}\ninterval_dev_deg = {first}\n"
            f"interval_start = {edges[1]:.6e}\ninterval_stop = {edges[2]:.6e}\ninterval_dev_deg = {second}\n"
            "irregular_sets = 0\n")


@pytest.mark.parametrize("first, second", [(1.0, 1.6), (1.6, 1.0)])
def test_fft_greatest_difference_in_either_order(tmp_path, first, second):
    figures = fft.figures(run_folder(tmp_path, two_intervals(first, second), sine_rows(1.0)))
    assert figures["quad_fft_deg"] == pytest.approx(1.0, abs=0.01)
    assert figures["quad_diff_deg"] == pytest.approx(0.6, abs=0.01)


@pytest.mark.parametrize("log, rows, complaint", [
    (LOCKED_LOG, None, "can't be read"),
    (LOCKED_LOG, "0 1 0\n1 2 1\n2 3 2\n", "columns"),
    (LOCKED_LOG, "0 x 0 1\n1 2 1 2\n2 3 2 3\n", "can't be read"),
    (LOCKED_LOG, "0 1 0 1\n1 nan 1 2\n2 3 2 3\n", "not finite"),
    (LOCKED_LOG.replace("unlocked = 0", "unlocked = garbled"), "", "unlocked"),
    (LOCKED_LOG.replace("unlocked = 0\n", ""), "", "unlocked"),
    (LOCKED_LOG.replace("interval_dev_deg = 1.0\n", ""), "", "deviations"),
    (LOCKED_LOG.replace("injection_ghz = 4.5\n", ""), "", "injection_ghz"),
    (LOCKED_LOG.replace("interval_stop = ", "interval_stop = 1e-6\ninterval_start = 0\ninterval_stop = "), "", "interval starts"),
    (LOCKED_LOG.replace("irregular_sets = 0\n", ""), "", "irregular_sets"),
    (LOCKED_LOG.replace("irregular_sets = 0", "irregular_sets = x"), "", "irregular_sets"),
    (LOCKED_LOG.replace("irregular_sets = 0", "irregular_sets = 0.5"), "", "irregular_sets"),
    (LOCKED_LOG.replace("irregular_sets = 0", "irregular_sets = -1"), "", "irregular_sets"),
    (LOCKED_LOG + "irregular_sets = 0\n", "", "irregular_sets"),
])
def test_fft_refuses_a_missing_or_garbled_run(tmp_path, log, rows, complaint):
    with pytest.raises(fft.PostError, match=complaint):
        fft.figures(run_folder(tmp_path, log, rows))


def test_fft_refuses_an_interval_outside_the_waveform(tmp_path):
    log = LOCKED_LOG.replace(f"interval_stop = {STOP:.6e}", "interval_stop = 4e-08")
    with pytest.raises(fft.PostError, match="not inside"):
        fft.figures(run_folder(tmp_path, log, sine_rows()))


def balance_rows(levels):
    """I a 0.3 V sine with a fifth of third harmonic, whose fundamental is 0.3 V, and Q a sine; levels gives
    (from time, Q amplitude, Q deviation from 90 deg) in time order."""
    time = np.linspace(0, STOP, 6001)
    phase = 2 * np.pi * time / PERIOD
    rows = []
    for t, p in zip(time, phase):
        _, amplitude, late = [level for level in levels if level[0] <= t][-1]
        rows.append(f"{t:.6e} {0.3 * (math.sin(p) + 0.2 * math.sin(3 * p)):.6e} {t:.6e} "
                    f"{amplitude * math.sin(p - math.radians(90 + late)):.6e}")
    return "\n".join(rows) + "\n"


def test_fundamentals_against_a_hand_calculation(tmp_path):
    # I's fundamental is 0.3 V whatever its third harmonic, Q's 0.28 V and 2 deg late, so from the closed forms:
    # 100 * 0.02 / 0.29 = 6.897 %; g = 0.28 / 0.3 = 0.93333, cos 2 deg = 0.99939,
    # (1 + 1.86553 + 0.87111) / (1 + 0.87111 - 1.86553) = 3.73664 / 0.0055816, 28.26 dB
    figures = fft.figures(run_folder(tmp_path, LOCKED_LOG, balance_rows([(0, 0.28, 2.0)])))
    assert figures["quad_fft_deg"] == pytest.approx(2.0, abs=0.01)
    assert figures["quad_fund_err_deg"] == pytest.approx(2.0, abs=0.01)
    assert figures["amp_diff_pct"] == pytest.approx(6.897, abs=0.01)
    assert figures["amp_balance_pct"] == pytest.approx(6.897, abs=0.01)
    assert figures["irr_db"] == pytest.approx(28.26, abs=0.02)


def test_image_rejection_of_a_phase_or_a_gain_error_alone():
    # a phase error alone: (1 + cos e) / (1 - cos e) = cot^2(e / 2), 35.16 dB at 2 deg;
    # a gain error alone: ((1 + g) / (1 - g))^2, 36.48 dB for 3 % of the mean
    assert fft.image_rejection(1.0, 2.0) == pytest.approx(20 * math.log10(1 / math.tan(math.radians(1))), abs=1e-6)
    assert fft.image_rejection(1.0, 2.0) == pytest.approx(35.16, abs=0.01)
    ratio = (1 - 0.015) / (1 + 0.015)
    assert fft.image_rejection(ratio, 0.0) == pytest.approx(36.48, abs=0.01)
    assert fft.image_rejection(1.0, 0.0) == fft.IRR_CAP_DB


@pytest.mark.parametrize("percent", [2.95, 3.05])
def test_amplitude_balance_either_side_of_three_percent(tmp_path, percent):
    amplitude = 0.3 * (1 - percent / 200) / (1 + percent / 200)
    figures = fft.figures(run_folder(tmp_path, LOCKED_LOG, balance_rows([(0, amplitude, 0.0)])))
    assert figures["amp_balance_pct"] == pytest.approx(percent, abs=0.005)


def test_amplitude_difference_is_negative_when_q_is_larger(tmp_path):
    figures = fft.figures(run_folder(tmp_path, LOCKED_LOG, balance_rows([(0, 0.31, 0.0)])))
    assert figures["amp_diff_pct"] == pytest.approx(-100 * 0.01 / 0.305, abs=0.01)
    assert figures["amp_balance_pct"] == pytest.approx(100 * 0.01 / 0.305, abs=0.01)


# Q's level changes halfway, at the boundary of the two intervals; (amplitude, deviation) of each half
HALVES = [((0.29, 1.0), (0.32, -2.5)), ((0.32, -2.5), (0.29, 1.0))]


@pytest.mark.parametrize("first, second", HALVES)
def test_fundamentals_pick_the_worst_interval_in_either_order(tmp_path, first, second):
    boundary = STOP - 22 * PERIOD
    rows = balance_rows([(0, *first), (boundary, *second)])
    figures = fft.figures(run_folder(tmp_path, two_intervals(0.0, 0.0), rows))
    worse = fft.image_rejection(0.32 / 0.3, -2.5)
    assert figures["quad_fft_deg"] == pytest.approx(-2.5, abs=0.02)
    assert figures["quad_fund_err_deg"] == pytest.approx(2.5, abs=0.02)
    # I less Q: +3.39 % in the 0.29 V half and -6.45 % in the 0.32 V half
    assert figures["amp_diff_pct"] == pytest.approx(-100 * 0.02 / 0.31, abs=0.02)
    assert figures["irr_db"] == pytest.approx(worse, abs=0.05)
    assert worse < fft.image_rejection(0.29 / 0.3, 1.0)


def test_fft_refuses_an_output_without_a_fundamental(tmp_path):
    time = np.linspace(0, STOP, 6001)
    rows = "\n".join(f"{t:.6e} {math.sin(2 * np.pi * t / PERIOD):.6e} {t:.6e} 0.05" for t in time) + "\n"
    with pytest.raises(fft.PostError, match="no fundamental"):
        fft.figures(run_folder(tmp_path, LOCKED_LOG, rows))


def test_fft_command_fails_without_a_log(tmp_path):
    assert fft.main(["fft.py", str(tmp_path)]) == 1


# band code

def pick(tmp_path, name, frequencies, target, centre=0.025):
    control = "\n".join(["op", "let frequencies = vector(8) * 0"] +
                        [f"let frequencies[{code}] = {hz}" for code, hz in frequencies.items()] +
                        [f"let target = {target}", f"let centre = {centre}", ".include pick.inc", "print chosen"])
    return synthetic(tmp_path, name, "R1 a 0 1k\nV1 a 0 1", control)["chosen"][0]


# centres 2.05 and 2.255 GHz, whose geometric mean is 2.150 GHz
TWO = {3: 2.0e9, 4: 2.2e9}


@pytest.mark.parametrize("target, chosen", [(2.148e9, 3), (2.152e9, 4)])
def test_pick_takes_the_nearer_centre_in_both_orders(tmp_path, target, chosen):
    assert pick(tmp_path, f"near{chosen}", TWO, target) == chosen


def test_pick_goes_by_the_centre_not_the_frequency(tmp_path):
    # 2.11 GHz lies nearer code 4's frequency but nearer code 3's lock window centre
    assert pick(tmp_path, "centre", TWO, 2.11e9) == 3


@pytest.mark.parametrize("frequencies, target, chosen", [
    ({2: 1.8e9, 5: 2.4e9}, 2.3e9, 5),
    ({3: 2.0e9, 4: 2.2e9}, 1.0e9, 3),
    ({3: 2.0e9, 4: 2.2e9}, 3.0e9, 4),
    ({}, 2.2e9, -1),
])
def test_pick_over_gaps_and_ends(tmp_path, frequencies, target, chosen):
    assert pick(tmp_path, f"gap{target}{len(frequencies)}", frequencies, target) == chosen


def calibrate(tmp_path, name, target, amplitude=0.3, base=1.5e9):
    """calibrate.inc on a ring stand-in whose frequency is base plus 0.1 GHz a code."""
    parameters = ".param b2=0 b1=0 b0=0 drive=0"
    sources = (f"BIP ip 0 V={amplitude}*sin(2*pi*({base:g}+1e8*(4*{{b2}}+2*{{b1}}+{{b0}}))*time)\nRIP ip 0 1k\n"
               "VIN in 0 0\nVQP qp 0 0\nVQN qn 0 0")
    control = "\n".join([".include calibration_setup.inc", "let centre = 0.025", f"let target = {target}",
                         ".include calibrate.inc", "print chosen steps"])
    return synthetic(tmp_path, name, sources, control, parameters=parameters)


@pytest.mark.parametrize("target, chosen", [
    (1.5e9 * 1.025 * 1.001, 0),
    (1.8e9 * 1.025 * 1.02, 3),
    (1.8e9 * 1.025 * 1.04, 4),
    (2.2e9 * 1.025 * 1.01, 7),
])
def test_calibration_in_three_steps(tmp_path, target, chosen):
    found = calibrate(tmp_path, f"calibrate{chosen}", target)
    assert found["chosen"] == [chosen]
    assert found["steps"][0] == (4 if chosen == 0 else 3)


def test_calibration_of_a_ring_that_does_not_start(tmp_path):
    found = calibrate(tmp_path, "dead", 2.0e9, amplitude=0)
    assert found["chosen"] == [-1]


# over the last 2.5 ns, 0.95 GHz rises twice (at 3.16 and 4.21 ns) and 1.25 GHz three times (2.4 ns falls outside)
@pytest.mark.parametrize("base, chosen", [(0.95e9, 1), (1.25e9, 0)])
def test_calibration_needs_three_crossings(tmp_path, base, chosen):
    found = calibrate(tmp_path, f"slow{chosen}", base * 1.025 * 1.001, base=base)
    assert found["chosen"] == [chosen]
