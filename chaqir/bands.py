"""Weights of the three band capacitors on each ring node."""

import math
import numbers

import numpy as np
from scipy.optimize import minimize

from .layout.mos import LEAST_WIDTH as LEAST

CODES = 8
DRAWING_GRID = 0.005
STARTS = 5
GRID_POINTS = 250
POLISH_MOVES = 500

# bit k of code c, one row per code
BITS = np.array([[(code >> bit) & 1 for bit in range(3)] for code in range(CODES)], dtype=float)


class BandError(ValueError):
    """Band capacitor values or targets that can't be met or make no sense."""


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise BandError(f"{name} = {value!r} is not a number")
    value = float(value)
    if not math.isfinite(value):
        raise BandError(f"{name} = {value!r} is not finite")
    if value < 0:
        raise BandError(f"{name} = {value!r} is negative")
    return value


def _corner(base, on, off):
    base = _number("base", base)
    on = _number("on", on)
    off = _number("off", off)
    if base == 0:
        raise BandError("base = 0, the node must carry some fixed capacitance")
    if on <= off:
        raise BandError(f"on = {on!r} does not exceed off = {off!r}, so the capacitor does not switch")
    return base, on, off


def _weights(weights):
    try:
        weights = list(weights)
    except TypeError:
        raise BandError(f"weights = {weights!r} is not a sequence") from None
    if len(weights) != 3:
        raise BandError(f"{len(weights)} weights given, the band code needs exactly 3")
    return [_number(f"w{index}", value) for index, value in enumerate(weights)]


def _largest_steps(base, on, off, triples):
    """Largest neighbour step and span for each row of triples (N, 3); returns two arrays of N."""
    per_code = BITS * off + (1 - BITS) * on
    frequency = np.sort(1 / (base + per_code @ triples.T), axis=0)
    ratios = frequency[1:] / frequency[:-1]
    return ratios.max(axis=0) - 1, frequency[-1] / frequency[0]


def frequencies(base, on, off, weights):
    base, on, off = _corner(base, on, off)
    weights = _weights(weights)
    capacitance = base + (BITS * off + (1 - BITS) * on) @ np.array(weights)
    return [float(value) for value in 1 / capacitance]


def steps(base, on, off, weights):
    ordered = sorted(frequencies(base, on, off, weights))
    largest = max(high / low for low, high in zip(ordered, ordered[1:])) - 1
    return ordered[-1] / ordered[0], largest


def _worst(corners, triples):
    """Worst largest step over the corners, and the least span, for each row of triples."""
    triples = np.atleast_2d(np.asarray(triples, dtype=float))
    worst = np.zeros(len(triples))
    least = np.full(len(triples), np.inf)
    for base, on, off in corners:
        largest, span = _largest_steps(base, on, off, triples)
        worst = np.maximum(worst, largest)
        least = np.minimum(least, span)
    return worst, least


def _ordered_grid(low, high, grid):
    count = int(math.floor((high - low) / grid + 1e-9)) + 1
    if count > GRID_POINTS:
        raise BandError(f"grid = {grid!r} um puts {count} points between {low:.3f} and {high:.3f} um, "
                        f"more than {GRID_POINTS}")
    points = low + grid * np.arange(count)
    if high - points[-1] > 1e-9:
        points = np.append(points, high)

    # pairs come sorted by their first index, so those at or above i are a tail
    second, third = np.triu_indices(len(points))
    blocks = []
    for first in range(len(points)):
        tail = np.searchsorted(second, first)
        blocks.append(np.column_stack([np.full(len(second) - tail, first), second[tail:], third[tail:]]))
    return points[np.concatenate(blocks)]


def _coarse(corners, span, low, high, grid, chunk=200000):
    triples = _ordered_grid(low, high, grid)
    worst = np.empty(len(triples))
    least = np.empty(len(triples))
    for start in range(0, len(triples), chunk):
        worst[start:start + chunk], least[start:start + chunk] = _worst(corners, triples[start:start + chunk])
    feasible = least >= span
    triples, worst = triples[feasible], worst[feasible]

    # stable sort keeps ties in grid order
    order = np.argsort(worst, kind="stable")[:STARTS]
    return triples[order]


def _corner_steps(corner, weights):
    base, on, off = corner
    frequency = np.sort(1 / (base + (BITS * off + (1 - BITS) * on) @ weights))
    return frequency[1:] / frequency[:-1] - 1


def _refine(corners, span, low, high, start):
    """SLSQP on the epigraph form, t above every neighbour step at every corner."""
    need = max(base * (span - 1) / (on - span * off) for base, on, off in corners)

    def steps_below(x):
        rows = [x[3] - _corner_steps(corner, x[:3]) for corner in corners]
        return np.concatenate(rows)

    worst, _ = _worst(corners, start)
    result = minimize(lambda x: x[3], np.append(start, worst[0]), method="SLSQP",
                      bounds=[(low, high)] * 3 + [(0, None)],
                      constraints=[{"type": "ineq", "fun": steps_below},
                                   {"type": "ineq", "fun": lambda x: x[0] + x[1] + x[2] - need}],
                      options={"maxiter": 200, "ftol": 1e-10})
    return np.clip(result.x[:3], low, high)


def _polish(corners, span, low_index, high_index, indices):
    """Pattern search on the drawing grid, feasible points only."""
    moves = np.array([(a, b, c) for a in (-1, 0, 1) for b in (-1, 0, 1) for c in (-1, 0, 1)
                      if (a, b, c) != (0, 0, 0)])

    def score(points):
        worst, least = _worst(corners, points * DRAWING_GRID)
        return np.where(least >= span, worst, np.inf)

    # snap by trying every rounding of the refined point
    candidates = np.array([[math.floor(value) + choice for value, choice in zip(indices, choices)]
                           for choices in np.ndindex(2, 2, 2)])
    candidates = np.clip(candidates, low_index, high_index)
    scores = score(candidates)
    best = int(np.argmin(scores))
    current, current_score = candidates[best], scores[best]
    if not math.isfinite(current_score):
        return None, math.inf

    for stride in (16, 8, 4, 2, 1):
        for _ in range(POLISH_MOVES):
            trial = np.clip(current + stride * moves, low_index, high_index)
            scores = score(trial)
            best = int(np.argmin(scores))
            if scores[best] >= current_score:
                break
            current, current_score = trial[best], scores[best]
        else:
            raise BandError(f"the pattern search still improved after {POLISH_MOVES} moves of {stride} grid steps")
    return current, current_score


def best_weights(corners, span, low=LEAST, high=8.0, grid=0.05):
    try:
        corners = [tuple(corner) for corner in corners]
    except TypeError:
        raise BandError(f"corners = {corners!r} is not a list of (base, on, off)") from None
    if not corners:
        raise BandError("no corners given")
    for corner in corners:
        if len(corner) != 3:
            raise BandError(f"corner {corner!r} is not (base, on, off)")
    corners = [_corner(*corner) for corner in corners]
    span = _number("span", span)
    low = _number("low", low)
    high = _number("high", high)
    grid = _number("grid", grid)
    if span < 1:
        raise BandError(f"span = {span!r} is below 1")
    if grid == 0:
        raise BandError("grid = 0")

    # bounds moved inwards onto the drawing grid
    low_index = math.ceil(low / DRAWING_GRID - 1e-9)
    high_index = math.floor(high / DRAWING_GRID + 1e-9)
    if low_index > high_index:
        raise BandError(f"no drawn width lies between low = {low!r} and high = {high!r} um")
    low, high = low_index * DRAWING_GRID, high_index * DRAWING_GRID

    # the span grows with the total width alone, so every weight at high gives the widest
    _, widest = _worst(corners, [high] * 3)
    if widest[0] < span:
        raise BandError(f"no weights between {low:.3f} and {high:.3f} um reach a span of {span:.4f}, "
                        f"the best is {widest[0]:.4f}")

    best, best_score = None, math.inf
    for start in _coarse(corners, span, low, high, grid):
        for point in (start, _refine(corners, span, low, high, start)):
            indices, score = _polish(corners, span, low_index, high_index, point / DRAWING_GRID)
            if score < best_score:
                best, best_score = indices, score
    if best is None:
        raise BandError(f"no drawn weights reach a span of {span:.4f}")

    weights = sorted(round(int(index) * DRAWING_GRID, 3) for index in best)
    results = [steps(*corner, weights) for corner in corners]
    if min(result[0] for result in results) < span:
        raise BandError(f"weights {weights} fall short of a span of {span:.4f}")
    return weights, max(result[1] for result in results), [result[0] for result in results]
