import math
import re

import numpy as np
import pytest

from chaqir import harmonics

SAMPLES = 10000


def db(value):
    return 20 * math.log10(value)


def fft_amplitudes(duty):
    """One period of a unit pulse, sampled so that the pulse holds a whole number of samples."""
    high = round(duty * SAMPLES)
    assert math.isclose(high, duty * SAMPLES)
    pulse = (np.arange(SAMPLES) < high).astype(float)
    return 2 * np.abs(np.fft.rfft(pulse)) / SAMPLES


# closed form against the fft

@pytest.mark.parametrize("duty", [0.40, 0.49])
@pytest.mark.parametrize("n", [1, 2])
def test_harmonic_matches_fft(duty, n):
    assert abs(db(harmonics.harmonic(n, duty)) - db(fft_amplitudes(duty)[n])) < 0.01


@pytest.mark.parametrize("duty", [0.40, 0.49])
def test_ratio_matches_fft(duty):
    spectrum = fft_amplitudes(duty)
    assert harmonics.second_to_fundamental_db(duty) < 0
    assert abs(harmonics.second_to_fundamental_db(duty) - db(spectrum[2] / spectrum[1])) < 0.01
    assert harmonics.second_to_fundamental(duty) == pytest.approx(abs(math.cos(math.pi * duty)), rel=1e-12)


def test_suppression_matches_fft():
    low, high = fft_amplitudes(0.40), fft_amplitudes(0.49)
    from_fft = db(low[2] / low[1]) - db(high[2] / high[1])
    computed = harmonics.second_to_fundamental_db(0.40) - harmonics.second_to_fundamental_db(0.49)
    assert abs(computed - from_fft) < 0.01
    assert 19.8 < computed < 19.9


def test_half_duty_has_no_second_harmonic():
    assert harmonics.second_to_fundamental(0.5) == 0
    assert harmonics.second_to_fundamental_db(0.5) == -math.inf
    assert harmonics.harmonic(2, 0.5) == pytest.approx(0, abs=1e-15)


# symmetry and ordering

@pytest.mark.parametrize("duty", [0.40, 0.49, 1 / 3, 0.05])
@pytest.mark.parametrize("n", [1, 2, 3])
def test_duty_and_complement_agree(duty, n):
    assert harmonics.harmonic(n, duty) == pytest.approx(harmonics.harmonic(n, 1 - duty), rel=1e-9)
    assert harmonics.second_to_fundamental(duty) == pytest.approx(harmonics.second_to_fundamental(1 - duty), rel=1e-9)


@pytest.mark.parametrize("nearer, farther", [(0.49, 0.40), (0.51, 0.60), (0.49, 0.60), (0.51, 0.40)])
def test_ratio_falls_towards_half(nearer, farther):
    assert harmonics.second_to_fundamental(nearer) < harmonics.second_to_fundamental(farther)
    assert harmonics.second_to_fundamental_db(farther) - harmonics.second_to_fundamental_db(nearer) > 0


# limits and garbled input

@pytest.mark.parametrize("duty", [0, 1, -1e-9, 1 + 1e-9])
def test_duty_past_limit_is_refused(duty):
    with pytest.raises(ValueError, match="strictly between 0 and 1"):
        harmonics.harmonic(1, duty)
    with pytest.raises(ValueError, match="strictly between 0 and 1"):
        harmonics.second_to_fundamental(duty)


@pytest.mark.parametrize("duty", [1e-9, 1 - 1e-9])
def test_duty_just_inside_limit_is_taken(duty):
    assert harmonics.harmonic(1, duty) >= 0
    assert harmonics.second_to_fundamental_db(duty) == pytest.approx(0, abs=1e-6)


def test_order_limit():
    with pytest.raises(ValueError, match="must be 1 or more"):
        harmonics.harmonic(0, 0.4)
    with pytest.raises(ValueError, match="must be 1 or more"):
        harmonics.harmonic(-1, 0.4)
    assert harmonics.harmonic(1, 0.4) == pytest.approx(2 * math.sin(0.4 * math.pi) / math.pi)


@pytest.mark.parametrize("duty", ["0.4", None, True, float("nan"), [0.4]])
def test_garbled_duty_is_refused(duty):
    with pytest.raises(ValueError, match="duty"):
        harmonics.second_to_fundamental(duty)


@pytest.mark.parametrize("n", ["2", 1.5, 2.0, None, True])
def test_garbled_order_is_refused(n):
    with pytest.raises(ValueError, match="not a whole number"):
        harmonics.harmonic(n, 0.4)


# command

def test_main_prints_the_figures(capsys):
    assert harmonics.main([]) == 0
    text = capsys.readouterr().out

    rows = dict(re.findall(r"^\s*([\d.]+)%\s+(-[\d.]+) dB", text, re.MULTILINE))
    assert float(rows["40.0"]) == pytest.approx(db(fft_amplitudes(0.40)[2] / fft_amplitudes(0.40)[1]), abs=0.01)
    assert float(rows["49.0"]) == pytest.approx(db(fft_amplitudes(0.49)[2] / fft_amplitudes(0.49)[1]), abs=0.01)
    assert float(rows["33.3"]) == pytest.approx(-6.02, abs=0.01)

    suppression = re.search(r"([\d.]+) dB computed, 25 dB stated in the paper", text)
    assert suppression and float(suppression.group(1)) == pytest.approx(19.86, abs=0.01)
    from_divider = re.search(r"from 33.3% to 49%: ([\d.]+) dB computed", text)
    assert from_divider and float(from_divider.group(1)) == pytest.approx(float(rows["33.3"]) - float(rows["49.0"]), abs=0.011)


def test_main_refuses_an_argument(capsys):
    with pytest.raises(SystemExit) as stop:
        harmonics.main(["--duty", "0.4"])
    assert stop.value.code == 2
