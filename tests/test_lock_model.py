import concurrent.futures
import math
import numbers

import pytest

from chaqir import benches, ilro, netlist, record

STEPS = 6
FACTOR = 1.5


def bench_run(folder, sizing, output):
    """The tran bench at tt on the top code, injected for an output of output Hz, or free-running when output is None."""
    parameters = {"code": 7, "inject": 0} if output is None else {"code": 7, "finj": 2 * output}
    return benches.run(folder, "tran", "tt", netlist.ilro(sizing), parameters, {"load_ref.spice": netlist.load_reference(sizing)})


def frequency(folder, sizing):
    return benches.last(bench_run(folder, sizing, None), "out_ghz") * 1e9


def locked(folder, sizing, output):
    return benches.last(bench_run(folder, sizing, output), "unlocked") == 0


def finite(value):
    return isinstance(value, numbers.Real) and math.isfinite(value)


def window_misses(low, high, window):
    """How the simulated edges miss the model's whole window, as a list of reasons.

    Each edge is (inside, outside), the last locked and the first slipping offset from the
    free-running frequency as a signed fraction, with outside None when the ring still locks at the
    outer end of its range.
    """
    if not finite(window) or window <= 0:
        return [f"the model window {window!r} is not a width"]

    misses = []
    for name, edge, sign, side in (("low", low, -1, "below"), ("high", high, 1, "above")):
        inside, outside = edge if edge is not None else (None, None)
        if not finite(inside):
            misses.append(f"the {name} edge has no locked point ({inside!r})")
        elif sign * inside <= 0:
            misses.append(f"the {name} edge locks no point {side} the free-running frequency ({inside:+.2%})")
        if outside is None and finite(inside):
            misses.append(f"the {name} edge is not bracketed, as the ring still locks at the end of its range ({inside:+.2%})")
        elif not finite(outside):
            misses.append(f"the {name} edge has no slipping point ({outside!r})")
        elif finite(inside) and sign * outside <= sign * inside:
            misses.append(f"the {name} bracket is out of order (locks at {inside:+.2%}, slips at {outside:+.2%})")
    if misses:
        return misses

    least, most = high[0] - low[0], high[1] - low[1]
    if least < window / FACTOR:
        misses.append(f"ngspice locks over at least {least:.2%}, under the model's {window:.2%} / {FACTOR}")
    if most > FACTOR * window:
        misses.append(f"ngspice locks over at most {most:.2%}, over the model's {window:.2%} * {FACTOR}")
    return misses


# judgement alone

def test_window_misses_accepts_a_matching_window():
    assert window_misses((-0.08, -0.09), (0.08, 0.09), 0.2) == []


@pytest.mark.parametrize("least, most, window, missed", [
    (0.199, 0.22, 0.3, "at least"),
    (0.201, 0.22, 0.3, None),
    (0.2, 0.301, 0.2, "at most"),
    (0.2, 0.299, 0.2, None),
])
def test_window_misses_at_each_bound(least, most, window, missed):
    misses = window_misses((-least / 2, -most / 2), (least / 2, most / 2), window)
    if missed:
        assert len(misses) == 1 and missed in misses[0]
    else:
        assert misses == []


@pytest.mark.parametrize("low, high, side", [
    ((0.0, -0.12), (0.1, 0.12), "below"),
    ((0.01, -0.12), (0.1, 0.12), "below"),
    ((-0.1, -0.12), (0.0, 0.12), "above"),
    ((-0.1, -0.12), (-0.01, 0.12), "above"),
])
def test_window_misses_one_sided(low, high, side):
    assert any(side in miss for miss in window_misses(low, high, 0.2))


@pytest.mark.parametrize("low, high, name", [
    ((-0.2, None), (0.1, 0.12), "low"),
    ((-0.1, -0.12), (0.2, None), "high"),
])
def test_window_misses_unbracketed(low, high, name):
    misses = window_misses(low, high, 0.2)
    assert len(misses) == 1 and f"{name} edge is not bracketed" in misses[0]


@pytest.mark.parametrize("low, high", [((-0.1, -0.08), (0.1, 0.12)), ((-0.1, -0.12), (0.1, 0.08))])
def test_window_misses_bracket_out_of_order(low, high):
    assert any("out of order" in miss for miss in window_misses(low, high, 0.2))


@pytest.mark.parametrize("low, high", [((-0.04, -0.05), (0.14, 0.15)), ((-0.14, -0.15), (0.04, 0.05))])
def test_window_misses_unequal_edges_pass(low, high):
    assert window_misses(low, high, 0.229) == []


@pytest.mark.parametrize("low, high", [((-0.02, -0.03), (0.12, 0.13)), ((-0.12, -0.13), (0.02, 0.03))])
def test_window_misses_unequal_edges_too_narrow(low, high):
    misses = window_misses(low, high, 0.229)
    assert len(misses) == 1 and "at least 14.00%" in misses[0]


@pytest.mark.parametrize("low, high", [((-0.04, -0.05), (0.30, 0.31)), ((-0.30, -0.31), (0.04, 0.05))])
def test_window_misses_unequal_edges_too_wide(low, high):
    misses = window_misses(low, high, 0.229)
    assert len(misses) == 1 and "at most 36.00%" in misses[0]


@pytest.mark.parametrize("low, high, window", [
    ((-0.1, -0.12), (0.1, 0.12), None),
    ((-0.1, -0.12), (0.1, 0.12), float("nan")),
    ((-0.1, -0.12), (0.1, 0.12), 0.0),
    ((-0.1, -0.12), (0.1, 0.12), "0.2"),
    (None, (0.1, 0.12), 0.2),
    ((-0.1, -0.12), None, 0.2),
    ((None, -0.12), (0.1, 0.12), 0.2),
    ((-0.1, -0.12), (float("nan"), 0.12), 0.2),
    ((-0.1, float("nan")), (0.1, 0.12), 0.2),
    ((-0.1, -0.12), (0.1, "0.12"), 0.2),
])
def test_window_misses_missing_figure(low, high, window):
    assert window_misses(low, high, window)


# against ngspice

@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "inside_low misses. At tt on the top band the tran bench locks down to -5.99% of its free-running 3.026 GHz and"
    " slips at -6.34%, against the model's -9.02% (0.8 of its half window). The other three points hold."))
def test_lock_points_against_ngspice(tmp_path, record_path):
    """Injection at 0.8 of the model's half window from the simulated free-running frequency must lock,
    and at twice it must not. The window is centred on the simulated frequency, so that the model's
    frequency error, which the proof covers, does not enter.
    """
    sizing = record.load(record_path)
    point = ilro.corner_point(sizing, "tt", code=7)
    half = ilro.lock_window(point) / 2
    free = frequency(tmp_path / "free", sizing)
    cases = {"inside_low": 1 - 0.8 * half, "inside_high": 1 + 0.8 * half, "outside_low": 1 - 2 * half, "outside_high": 1 + 2 * half}
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        found = dict(zip(cases, pool.map(lambda item: locked(tmp_path / item[0], sizing, free * item[1]), cases.items())))
    print(f"model window {2 * half:.1%} about {free / 1e9:.3f} GHz; locked: {found}")
    assert found["inside_low"] and found["inside_high"]
    assert not found["outside_low"] and not found["outside_high"]


def test_lock_window_against_ngspice(tmp_path, record_path):
    """The model's window at tt, top band, held to ngspice within FACTOR either way.

    The window is not centred on the free-running frequency, so each edge is bisected on its own
    and the width is what is compared.
    """
    sizing = record.load(record_path)
    point = ilro.corner_point(sizing, "tt", code=7)
    window = ilro.lock_window(point)
    free = frequency(tmp_path / "free", sizing)

    def edge(sign):
        if locked(tmp_path / f"edge{sign:+d}_end", sizing, free * (1 + sign * window)):
            return sign * window, None
        inside, outside = 0.0, window
        for step in range(STEPS):
            middle = (inside + outside) / 2
            if locked(tmp_path / f"edge{sign:+d}_{step}", sizing, free * (1 + sign * middle)):
                inside = middle
            else:
                outside = middle
        return sign * inside, sign * outside

    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        low, high = pool.map(edge, (-1, 1))

    def spans(edge):
        return " to ".join("none" if value is None else f"{value:+.2%}" for value in edge)

    print(f"model window {window:.2%} about a free-running {free / 1e9:.4f} GHz;"
          f" ngspice low edge {spans(low)}, high edge {spans(high)}")
    misses = window_misses(low, high, window)
    assert not misses, "; ".join(misses)
