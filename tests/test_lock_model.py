import concurrent.futures
import math
import numbers

import pytest

from chaqir import benches, ilro, netlist, record
from conftest import ROOT

WIDTH_AIM = 0.15
CENTRE_AIM = 0.015
CORNERS = ("tt", "ss_hot", "ff_cold")


def finite(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value)


def edge_misses(predicted, simulated, width_aim=WIDTH_AIM, centre_aim=CENTRE_AIM):
    """How the model's lock edges miss the bench's, as a list of reasons.

    Each is (low, high), the edges as signed fractions of the code's calibrated frequency. The widths
    must agree within width_aim of the bench's and the centres within centre_aim.
    """
    misses = []
    for name, edges in (("model", predicted), ("bench", simulated)):
        if not isinstance(edges, tuple) or len(edges) != 2 or not all(map(finite, edges)):
            misses.append(f"the {name} edges {edges!r} are not two numbers")
        elif edges[0] >= edges[1]:
            misses.append(f"the {name} edges {edges[0]:+.2%} and {edges[1]:+.2%} hold no window")
    if misses:
        return misses

    width = predicted[1] - predicted[0], simulated[1] - simulated[0]
    centre = sum(predicted) / 2, sum(simulated) / 2
    if abs(width[0] / width[1] - 1) > width_aim:
        misses.append(f"the model's window is {width[0]:.2%} against the bench's {width[1]:.2%}, "
                      f"{width[0] / width[1] - 1:+.1%} apart")
    if abs(centre[0] - centre[1]) > centre_aim:
        misses.append(f"the model's centre is {centre[0]:+.2%} against the bench's {centre[1]:+.2%}")
    return misses


# judgement alone

def test_edge_misses_accepts_matching_edges():
    assert edge_misses((-0.06, 0.10), (-0.06, 0.10)) == []


@pytest.mark.parametrize("predicted, missed", [
    ((-0.08 * 1.151, 0.08 * 1.151), "window"),
    ((-0.08 * 1.149, 0.08 * 1.149), None),
    ((-0.08 * 0.849, 0.08 * 0.849), "window"),
    ((-0.08 * 0.851, 0.08 * 0.851), None),
    ((-0.08 + 0.0151, 0.08 + 0.0151), "centre"),
    ((-0.08 + 0.0149, 0.08 + 0.0149), None),
    ((-0.08 - 0.0151, 0.08 - 0.0151), "centre"),
    ((-0.08 - 0.0149, 0.08 - 0.0149), None),
])
def test_edge_misses_at_each_bound(predicted, missed):
    misses = edge_misses(predicted, (-0.08, 0.08))
    if missed:
        assert len(misses) == 1 and missed in misses[0]
    else:
        assert misses == []


@pytest.mark.parametrize("predicted, simulated", [((-0.06, 0.12), (-0.08, 0.08)), ((-0.08, 0.08), (-0.06, 0.12))])
def test_edge_misses_either_way_round(predicted, simulated):
    # the same 2% of centre apart, whichever side is the model
    misses = edge_misses(predicted, simulated)
    assert len(misses) == 1 and "centre" in misses[0]


@pytest.mark.parametrize("predicted, simulated", [
    (None, (-0.08, 0.08)),
    ((-0.08, 0.08), None),
    ((-0.08, float("nan")), (-0.08, 0.08)),
    ((-0.08, 0.08), ("-0.08", 0.08)),
    ((-0.08,), (-0.08, 0.08)),
    ((0.08, -0.08), (-0.08, 0.08)),
    ((-0.08, 0.08), (0.0, 0.0)),
    ((True, 0.08), (-0.08, 0.08)),
])
def test_edge_misses_missing_or_garbled(predicted, simulated):
    assert edge_misses(predicted, simulated)


# against the lock bench

@pytest.fixture(scope="module")
def bench_edges(tmp_path_factory):
    """{corner: (code, low, high)} from the lock bench's edge run, both corners at once."""
    sizing = record.load(ROOT / "designs" / "ilro.toml")
    cells = netlist.ilro(sizing)
    given = {"load_ref.spice": netlist.load_reference(sizing)}
    # the folders are made before the threads start, because pytest makes its base folder on first
    # use and three threads at once can each make their own
    folders = {corner: tmp_path_factory.mktemp(f"edges_{corner}") for corner in CORNERS}

    def edges(corner):
        found = benches.run(folders[corner], "lock", corner, cells, {"edges": 1}, given)
        return (int(benches.last(found, "edges_code")), benches.last(found, "window_low_pct") / 100,
                benches.last(found, "window_high_pct") / 100)

    with concurrent.futures.ThreadPoolExecutor(max_workers=len(CORNERS)) as pool:
        return dict(zip(CORNERS, pool.map(edges, CORNERS)))


def model_edges(sizing, corner, code):
    calibrated = ilro.corner_point(sizing, corner, code=code, static=True)
    return ilro.lock_edges(calibrated, ilro.corner_point(sizing, corner, code=code))


@pytest.mark.outside_ci
@pytest.mark.parametrize("corner", CORNERS)
def test_lock_edges_against_the_lock_bench(bench_edges, record_path, corner):
    """The model's edges of the code that the lock bench picks for the band's middle, against the
    bench's last locked points, each edge bisected six times over a fifth of the frequency."""
    sizing = record.load(record_path)
    code, low, high = bench_edges[corner]
    predicted = model_edges(sizing, corner, code)
    print(f"{corner} code {code}: model {predicted[0]:+.2%} to {predicted[1]:+.2%}, bench {low:+.2%} to {high:+.2%}")
    misses = edge_misses(predicted, (low, high))
    assert not misses, "; ".join(misses)


def bench_run(folder, sizing, output):
    """The tran bench at tt on the top code, injected for an output of output Hz, or free-running when output is None."""
    parameters = {"code": 7, "inject": 0} if output is None else {"code": 7, "finj": 2 * output}
    return benches.run(folder, "tran", "tt", netlist.ilro(sizing), parameters, {"load_ref.spice": netlist.load_reference(sizing)})


@pytest.mark.outside_ci
def test_lock_points_against_ngspice(tmp_path, record_path):
    """Injection at 0.8 of the model's half window from its centre must lock, and at twice it must not.

    Both are taken from the simulated free-running frequency of the top code at tt, so that the
    model's frequency error, which the proofs cover, does not enter.
    """
    sizing = record.load(record_path)
    low, high = model_edges(sizing, "tt", 7)
    centre, half = (low + high) / 2, (high - low) / 2
    free = benches.last(bench_run(tmp_path / "free", sizing, None), "out_ghz") * 1e9
    cases = {"inside_low": centre - 0.8 * half, "inside_high": centre + 0.8 * half,
             "outside_low": centre - 2 * half, "outside_high": centre + 2 * half}

    def locked(item):
        name, offset = item
        return benches.last(bench_run(tmp_path / name, sizing, free * (1 + offset)), "unlocked") == 0

    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        found = dict(zip(cases, pool.map(locked, cases.items())))
    print(f"model edges {low:+.2%} to {high:+.2%} about {free / 1e9:.3f} GHz; locked: {found}")
    assert found["inside_low"] and found["inside_high"]
    assert not found["outside_low"] and not found["outside_high"]
