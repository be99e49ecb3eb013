import math

import numpy as np
import pytest

from conftest import make_tree, random_tree
from pare.elmore import elmore_downstream
from pare.step import (Hypotheses, MonotoneReport, StepError, check_elmore_bound, check_monotone,
                       monotone_tolerance, step_response, worst_fall)


# HAND CALCULATIONS

def test_single_section_is_ln2_rc():
    tree = make_tree([-1, 0], [0, 1e3], [0, 1e-12])
    delay = step_response(tree).delay()
    assert delay[1] == pytest.approx(math.log(2) * 1e-9, rel=1e-9)


def test_single_section_other_levels():
    tree = make_tree([-1, 0], [0, 1e3], [0, 1e-12])
    response = step_response(tree)
    for level in (0.2, 0.8):
        assert response.delay(level)[1] == pytest.approx(-math.log(1 - level) * 1e-9, rel=1e-9)


def test_ladder_matches_reference_page(ladder):
    delay = step_response(ladder).delay()
    for got, page in zip(delay[1:], (1.12, 3.40, 4.50)):
        assert abs(got - page) <= 0.005


def test_first_moment_of_modes_is_elmore(branch):
    tree = random_tree(300, 3, uncharged=0.3)
    response = step_response(tree)
    moment = (response.weights / response.rates).sum(axis=1)
    assert moment == pytest.approx(elmore_downstream(tree), rel=1e-8)


# UNCHARGED NODES

def via_tree():
    # driver pin, 120 ohm, 4.5 ohm via to a bare junction, two branches, a bare series node
    parent = [-1, 0, 1, 2, 3, 4, 3, 6, 7, 6]
    resistance = [0, 2000, 120, 4.5, 80, 60, 95, 4.5, 40, 70]
    capacitance = [0, 1.5e-15, 3e-15, 0, 2.5e-15, 1.8e-15, 0, 0, 2.2e-15, 1.6e-15]
    return make_tree(parent, resistance, capacitance, net="via")


def test_uncharged_nodes_removed_and_monotone():
    tree = via_tree()
    response = step_response(tree)
    assert sorted(response.eliminated) == [3, 6, 7]
    report = check_monotone(response)
    assert report.hypotheses.hold
    assert report.passed, f"fell {report.worst_decrease:.3g} at {report.node}, tolerance {report.tolerance:.3g}"


def test_uncharged_nodes_obey_kirchhoff():
    tree = via_tree()
    response = step_response(tree)
    times = np.geomspace(1e-14, 1e-10, 7)
    voltage = response.voltage(times)
    voltage[0] = 1.0
    for node in response.eliminated:
        current = np.zeros_like(times)
        for other in range(1, tree.size):
            if tree.parent[other] == node:
                current += (voltage[other] - voltage[node]) / tree.resistance[other]
        current += (voltage[tree.parent[node]] - voltage[node]) / tree.resistance[node]
        assert np.abs(current).max() <= 1e-12 / tree.resistance[1:].min()


def test_uncharged_driver_pin_crosses_at_once():
    # the pin divides 100 ohm against 1 kohm, so it starts above 50%
    tree = make_tree([-1, 0, 1], [0, 100.0, 1000.0], [0, 0.0, 1e-12])
    delay = step_response(tree).delay()
    assert delay[1] == 0.0 and delay[2] > 0.0


def test_random_trees_with_bare_nodes_are_monotone():
    for seed in range(3):
        response = step_response(random_tree(400, 20 + seed, uncharged=0.3))
        report = check_monotone(response)
        assert report.passed, f"seed {seed}: {report.worst_decrease:.3g} > {report.tolerance:.3g}"


def test_dense_limit_refuses_larger_trees():
    with pytest.raises(StepError, match="dense limit"):
        step_response(random_tree(2002, 1))


def test_level_outside_swing_fails(ladder):
    with pytest.raises(StepError):
        step_response(ladder).delay(1.0)


# MONOTONE CHECK

HOLD = Hypotheses(True, True, True, True)


def test_worst_fall_in_both_orders():
    rising = np.array([0.0, 0.5, 1.0])
    small = np.array([0.0, 0.6, 0.6 - 1e-12])
    large = np.array([0.0, 0.6, 0.6 - 3e-12])
    for rows, names, expected in (([rising, small, large], "abc", "c"), ([rising, large, small], "acb", "c")):
        fall, node = worst_fall(np.array(rows), list(names))
        assert fall == pytest.approx(3e-12, rel=1e-3) and node == expected


def test_monotone_report_just_past_tolerance():
    assert MonotoneReport(1e-12, "a", 1e-12, HOLD).passed
    assert not MonotoneReport(1e-12 * (1 + 1e-9), "a", 1e-12, HOLD).passed


def test_monotone_report_fails_when_a_hypothesis_fails():
    assert not MonotoneReport(0.0, "a", 1e-12, Hypotheses(True, True, False, True)).passed


def test_monotone_tolerance_is_eps_cond_n(ladder):
    response = step_response(ladder)
    assert monotone_tolerance(response) == pytest.approx(np.finfo(float).eps * response.condition * 4)


# ELMORE BOUND

def test_elmore_bound_holds_on_random_trees():
    tree = random_tree(500, 5, uncharged=0.2)
    report = check_elmore_bound(tree, elmore_downstream(tree), step_response(tree).delay())
    assert report.passed and report.worst_ratio < 1.0


def test_elmore_bound_just_past_limit(ladder):
    elmore = np.array([0.0, 3.0, 5.0, 6.0])
    assert check_elmore_bound(ladder, elmore, elmore.copy()).passed
    past = elmore.copy()
    past[2] *= 1 + 2e-9
    report = check_elmore_bound(ladder, elmore, past)
    assert not report.passed and report.failures[0][0] == "ladder:2"


def test_elmore_bound_worst_in_both_orders(ladder):
    elmore = np.array([0.0, 3.0, 5.0, 6.0])
    for delays, expected in ((np.array([0.0, 1.0, 4.0, 3.0]), "ladder:2"),
                             (np.array([0.0, 1.0, 3.0, 5.0]), "ladder:3")):
        report = check_elmore_bound(ladder, elmore, delays)
        assert report.node == expected


def test_capacitance_floor_would_ruin_the_condition_number():
    # why bare nodes are removed and never floored: 1e-21 F behind a 4.5 ohm via
    exact = step_response(via_tree())
    floored = via_tree()
    floored.capacitance[[3, 6, 7]] = 1e-21
    floored = step_response(floored)
    assert not floored.eliminated
    assert floored.condition > 1e4 * exact.condition


def test_elmore_bound_ratio_of_one_section_is_ln2():
    tree = make_tree([-1, 0], [0, 1e3], [0, 1e-12])
    report = check_elmore_bound(tree, elmore_downstream(tree), step_response(tree).delay())
    assert report.worst_ratio == pytest.approx(math.log(2), rel=1e-9)
