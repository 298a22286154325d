"""The shifts, the fixed leg and the tail balance budget of the injection's two sides."""

import math

import pytest

from chaqir import ilro, record, search
from conftest import ROOT

SETTLED_V = 1e-3


@pytest.fixture(scope="module")
def sizing():
    return record.load(ROOT / "designs" / "ilro.toml")


def test_shifts_put_both_gates_on_their_replicas_when_high(sizing):
    # the solve is at tt and 50% input duty: true gates high a quarter of the period, complements three quarters
    _, _, _, source, levels = ilro.stage_tails(sizing, "tt", ilro.DESIGN_DUTY)
    swing = ilro.gate_swing(sizing, ilro.table_for("tt"), levels["true"], source)
    assert levels["true"] + swing * 0.75 == pytest.approx(levels["on"], abs=SETTLED_V)
    assert levels["complement"] + swing * 0.25 == pytest.approx(levels["complement_on"], abs=SETTLED_V)


def test_committed_shifts_are_the_solve(sizing):
    solved = ilro.shift_resistances(sizing)
    assert sizing["bias"]["shift_true_ohm"] == pytest.approx(solved["true"], abs=0.05)
    assert sizing["bias"]["shift_complement_ohm"] == pytest.approx(solved["complement"], abs=0.05)


def test_committed_fixed_leg_is_the_least_worst(sizing):
    assert sizing["trim"]["fixed_quarters"] == ilro.fixed_leg(sizing)


@pytest.mark.parametrize("differences, chosen", [
    ({1: 5e-6, 2: -3e-6}, 2),
    ({1: -3e-6, 2: 5e-6}, 1),
    ({1: 3e-6, 2: -3e-6}, 1),
    ({2: -3e-6, 1: 3e-6}, 1),
])
def test_least_off_in_either_order(differences, chosen):
    assert ilro.least_off(differences) == chosen


@pytest.mark.parametrize("differences", [{}, {1: 1e-6, 2: math.nan}, {1: math.inf}])
def test_least_off_refuses_nothing_or_a_figure_that_is_not_finite(differences):
    with pytest.raises(ilro.model.ModelError):
        ilro.least_off(differences)


@pytest.mark.parametrize("offset, chosen", [(-21e-6, 6), (+21e-6, 2)])
def test_fixed_leg_takes_the_count_nearest_balance(sizing, monkeypatch, offset, chosen):
    # each quarter adds 10 uA to S3; the balance at 4 quarters is offset
    def difference(trial, corner, duty, tables_folder=None):
        assert (corner, duty) == ("tt", ilro.DESIGN_DUTY)
        return (trial["trim"]["fixed_quarters"] - 4) * 10e-6 + offset

    monkeypatch.setattr(ilro, "tail_difference", difference)
    assert ilro.fixed_leg(sizing) == chosen


@pytest.mark.parametrize("low, high", [(-12e-6, 25e-6), (25e-6, -12e-6), (-25e-6, 12e-6)])
def test_tail_balance_takes_the_greater_size_at_either_duty_end(sizing, monkeypatch, low, high):
    by_duty = dict(zip(ilro.BALANCE_DUTIES, (low, high)))
    monkeypatch.setattr(ilro, "tail_difference", lambda trial, corner, duty, tables_folder=None: by_duty[duty])
    assert search.tail_balance(sizing, "tt") == pytest.approx(25e-6)
