import math

import numpy as np
import pytest

from chaqir import bands
from chaqir.bands import BandError

# per um of width at L = 2 um, from 101 fF on and 13 fF off at W = 4 um
ON = 25.25e-15
OFF = 3.25e-15
PLAN = (60e-15, ON, OFF)
TOLERANCE = 0.001


def brute_force(corners, span, low=0.3, high=4.0, grid=0.05):
    """Every ordered triple on the grid; returns the best weights and their worst largest step."""
    points = np.round(low + grid * np.arange(round((high - low) / grid) + 1), 6)
    first, second, third = np.meshgrid(points, points, points, indexing="ij")
    keep = (first <= second) & (second <= third)
    triples = np.column_stack([first[keep], second[keep], third[keep]])

    bits = np.array([[(code >> bit) & 1 for bit in range(3)] for code in range(8)])
    worst = np.zeros(len(triples))
    feasible = np.ones(len(triples), dtype=bool)
    for base, on, off in corners:
        capacitance = base + on * triples.sum(axis=1)[:, None] - (on - off) * (triples @ bits.T)
        frequency = np.sort(1 / capacitance, axis=1)
        worst = np.maximum(worst, (frequency[:, 1:] / frequency[:, :-1]).max(axis=1) - 1)
        feasible &= frequency[:, -1] / frequency[:, 0] >= span
    best = np.argmin(np.where(feasible, worst, np.inf))
    return triples[best], worst[best]


def binary(corner, span):
    """Weights 1:2:4 scaled to reach the span exactly."""
    base, on, off = corner
    total = base * (span - 1) / (on - span * off)
    return [total / 7, 2 * total / 7, 4 * total / 7]


def on_drawing_grid(weights):
    return all(abs(value / 0.005 - round(value / 0.005)) < 1e-6 for value in weights)


# relative frequencies

def test_frequencies_follow_the_code():
    weights = [0.2, 0.4, 0.8]
    found = bands.frequencies(*PLAN, weights)
    assert len(found) == 8
    assert found[0] == pytest.approx(1 / (PLAN[0] + ON * 1.4))
    assert found[7] == pytest.approx(1 / (PLAN[0] + OFF * 1.4))
    assert found[5] == pytest.approx(1 / (PLAN[0] + OFF * 1.0 + ON * 0.4))
    assert found == sorted(found)


def test_codes_can_cross_over():
    # code 3 switches 0.7 um off, code 4 only 0.6 um
    found = bands.frequencies(*PLAN, [0.2, 0.5, 0.6])
    assert found[3] > found[4]
    span, largest = bands.steps(*PLAN, [0.2, 0.5, 0.6])
    ordered = sorted(found)
    assert span == pytest.approx(ordered[-1] / ordered[0])
    assert largest == pytest.approx(max(b / a for a, b in zip(ordered, ordered[1:])) - 1)


def test_binary_step_is_largest_at_the_top():
    base, on, off = PLAN
    unit = 0.25
    capacitance = [base + on * 7 * unit - (on - off) * unit * code for code in range(8)]
    span, largest = bands.steps(*PLAN, [unit, 2 * unit, 4 * unit])
    assert largest == pytest.approx(capacitance[6] / capacitance[7] - 1)
    assert span == pytest.approx(capacitance[0] / capacitance[7])


@pytest.mark.parametrize("weights", [[0.2, 0.5, 1.1], [1.1, 0.5, 0.2], [0.5, 1.1, 0.2]])
def test_steps_do_not_depend_on_weight_order(weights):
    span, largest = bands.steps(*PLAN, weights)
    reference_span, reference_largest = bands.steps(*PLAN, [0.2, 0.5, 1.1])
    assert span == pytest.approx(reference_span, rel=1e-12)
    assert largest == pytest.approx(reference_largest, rel=1e-12)
    assert largest > 0


# garbled inputs

@pytest.mark.parametrize("base, on, off, weights", [
    (-60e-15, ON, OFF, [0.2, 0.4, 0.8]),
    (0.0, ON, OFF, [0.2, 0.4, 0.8]),
    (PLAN[0], OFF, OFF, [0.2, 0.4, 0.8]),
    (PLAN[0], OFF, ON, [0.2, 0.4, 0.8]),
    (PLAN[0], ON, -OFF, [0.2, 0.4, 0.8]),
    (PLAN[0], ON, OFF, [0.2, 0.4]),
    (PLAN[0], ON, OFF, [0.2, 0.4, 0.8, 1.6]),
    (PLAN[0], ON, OFF, [0.2, math.nan, 0.8]),
    (PLAN[0], ON, OFF, [0.2, -0.4, 0.8]),
    (math.nan, ON, OFF, [0.2, 0.4, 0.8]),
    (PLAN[0], math.inf, OFF, [0.2, 0.4, 0.8]),
    (PLAN[0], ON, OFF, None),
    (PLAN[0], "25f", OFF, [0.2, 0.4, 0.8]),
])
def test_garbled_inputs_are_refused(base, on, off, weights):
    with pytest.raises(BandError):
        bands.steps(base, on, off, weights)


@pytest.mark.parametrize("corners, span", [
    ([], 1.45),
    (None, 1.45),
    ([(60e-15, ON)], 1.45),
    ([PLAN, (-1e-15, ON, OFF)], 1.45),
    ([PLAN], math.nan),
    ([PLAN], 0.9),
])
def test_garbled_searches_are_refused(corners, span):
    with pytest.raises(BandError):
        bands.best_weights(corners, span)


def test_band_error_is_a_value_error():
    assert issubclass(BandError, ValueError)


# search against brute force

CASES = {
    "plan, held at the 0.3 um floor": ([PLAN], 1.45),
    "one corner, larger base": ([(150e-15, ON, OFF)], 1.45),
    "two corners, bases differ": ([(150e-15, ON, OFF), (110e-15, 23.0e-15, 3.6e-15)], 1.5),
}


@pytest.mark.parametrize("name", CASES)
def test_search_no_worse_than_brute_force(name):
    corners, span = CASES[name]
    _, brute = brute_force(corners, span)

    # a coarse start grid, so the refinement has to find the rest
    weights, largest, spans = bands.best_weights(corners, span, high=4.0, grid=0.2)
    assert largest <= brute + TOLERANCE
    assert len(spans) == len(corners)
    assert min(spans) >= span
    assert weights == sorted(weights)
    assert on_drawing_grid(weights)
    assert all(0.3 <= value <= 4.0 for value in weights)
    assert largest == pytest.approx(max(bands.steps(*corner, weights)[1] for corner in corners))


def test_corner_order_does_not_change_the_result():
    corners = [(150e-15, ON, OFF), (110e-15, 23.0e-15, 3.6e-15)]
    forward = bands.best_weights(corners, 1.5, high=4.0, grid=0.2)
    backward = bands.best_weights(corners[::-1], 1.5, high=4.0, grid=0.2)
    assert forward[0] == backward[0]
    assert forward[1] == pytest.approx(backward[1], rel=1e-12)
    assert forward[2] == pytest.approx(backward[2][::-1], rel=1e-12)


def test_search_is_repeatable():
    corners = [(150e-15, ON, OFF), (110e-15, 23.0e-15, 3.6e-15), (130e-15, 27e-15, 3.0e-15)]
    assert bands.best_weights(corners, 1.5) == bands.best_weights(corners, 1.5)


# the plan's figures

def test_plan_span_with_narrow_floor():
    # sg13_lv_nmos can be drawn down to 0.15 um, which the best weights need at a 60 fF base
    weights, largest, spans = bands.best_weights([PLAN], 1.45, low=0.15)
    assert weights == [0.18, 0.37, 0.765]
    assert largest == pytest.approx(0.0619, abs=0.0005)
    assert 1.45 <= spans[0] < 1.4505

    binary_span, binary_largest = bands.steps(*PLAN, binary(PLAN, 1.45))
    assert binary_span == pytest.approx(1.45)
    assert binary_largest == pytest.approx(0.0643, abs=0.0005)
    assert largest < binary_largest


def test_plan_span_at_the_default_floor():
    # the 0.3 um floor makes the least weight too wide, so the span overshoots and the step grows
    weights, largest, spans = bands.best_weights([PLAN], 1.45)
    assert weights[0] == 0.3
    assert largest == pytest.approx(0.0981, abs=0.0005)
    assert spans[0] > 1.7


def test_review_figures_at_the_wide_span():
    weights, largest, spans = bands.best_weights([PLAN], 1.706, low=0.15)
    assert largest == pytest.approx(0.095, abs=0.0005)
    assert bands.steps(*PLAN, binary(PLAN, 1.706))[1] == pytest.approx(0.101, abs=0.0005)


# limits of the span

def test_span_just_past_the_bounds():
    widest, _ = bands.steps(*PLAN, [0.5, 0.5, 0.5])
    with pytest.raises(BandError, match=f"the best is {widest:.4f}"):
        bands.best_weights([PLAN], widest + 1e-6, high=0.5)


def test_span_just_inside_the_bounds():
    widest, _ = bands.steps(*PLAN, [0.5, 0.5, 0.5])
    weights, _, spans = bands.best_weights([PLAN], widest - 1e-6, high=0.5)
    assert weights == [0.5, 0.5, 0.5]
    assert spans[0] >= widest - 1e-6


def test_span_past_the_switching_ratio():
    with pytest.raises(BandError):
        bands.best_weights([PLAN], ON / OFF)


def test_start_grid_too_fine():
    with pytest.raises(BandError, match="points"):
        bands.best_weights([PLAN], 1.45, grid=0.001)
