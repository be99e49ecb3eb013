import math
from decimal import Decimal, localcontext

import numpy as np
import pytest

import pare.step
from conftest import make_tree, random_tree
from pare.elmore import conductance_matrix, elmore_downstream, elmore_matrix
from pare.krylov import ProjectionBasis, TreeSolver, conductance_operator
from pare.step import (DENSE_LIMIT, Hypotheses, MonotoneReport, StepError, StepResponse, check_elmore_bound, check_monotone,
                       dense_response, krylov_response, largest_move, monotone_tolerance, step_response,
                       tree_hypotheses, worst_fall)

DISTRIBUTED_LIMIT = 0.378748    # far-end 50% delay of the open-ended RC line over RC, from its series
WIRE = dict(r_low=1.0, r_high=100.0, c_low=1e-16, c_high=1e-14)     # sections of routed wire


# CROSSINGS

def two_node_response(rates, weights):
    tree = make_tree([-1, 0, 0], [0, 1.0, 1.0], [0, 1.0, 1.0], net="modes")
    rates = np.array(rates, dtype=float)
    weights = np.vstack([np.zeros(len(rates)), np.array(weights, dtype=float)])
    return StepResponse(tree, rates, weights, 1.0, Hypotheses(True, True, True, True), [])


def test_newton_falls_back_to_bisection_inside_each_nodes_own_bracket():
    # from the top of the bracket a concave response throws Newton far below it, so each node
    # bisects, and the two brackets are 1,000 times apart
    response = two_node_response([1.0, 1e-3], [[1.0, 0.0], [0.0, 1.0]])
    nodes = np.array([1, 2])
    start = np.array([10.0, 1e4])
    found = response.crossing(nodes, start.copy(), np.array([0.1, 100.0]), start.copy(), 0.5)
    assert found == pytest.approx([math.log(2.0), 1e3 * math.log(2.0)], rel=1e-9)


def test_crossing_in_the_first_interval_of_the_grid():
    # 1 - w exp(-t) with w just above one half crosses 0.5 at ln(2 w), before the grid's first time
    weight = 0.5 + 1e-9
    response = two_node_response([1.0], [[weight], [1.0]])
    assert response.time_span()[0] > math.log(2 * weight)
    delays = response.delay()
    assert delays[1] == pytest.approx(math.log(2 * weight), rel=1e-6)
    assert delays[2] == pytest.approx(math.log(2.0), rel=1e-9)


@pytest.mark.parametrize("uncharged", [0.0, 0.3])
def test_newton_settles_in_six_iterations(monkeypatch, uncharged):
    # Brackets on the log grid are a few percent wide, so six bisections alone would leave about 1e-3.
    response = step_response(random_tree(300, 3, uncharged=uncharged))
    settled = response.delay()
    monkeypatch.setattr(pare.step, "DELAY_ITERATIONS", 6)
    assert response.delay() == pytest.approx(settled, rel=1e-12, abs=0.0)


def test_a_crossing_that_has_not_settled_is_an_error(monkeypatch):
    monkeypatch.setattr(pare.step, "DELAY_ITERATIONS", 1)
    tree = random_tree(30, 3)
    with pytest.raises(StepError, match=f"net {tree.net}: the crossing of 0.5 at node .* has not settled in 1 steps"):
        step_response(tree).delay()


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


def decimal_root(function, low, high):
    """Bisection to 45 digits, the sign of the function changing between low and high."""
    below = function(low) < 0
    while high - low > Decimal("1e-45") * high:
        middle = (low + high) / 2
        if (function(middle) < 0) == below:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def ladder_reference():
    """Rates, Elmore delays and 50% delays of the three-section ladder (R = C = 1) in 50-digit decimal
    arithmetic, sharing no code with pare.step. With C = I the response is v(t) = 1 - exp(-G t) 1."""
    with localcontext() as context:
        context.prec = 50

        # rates as roots of det(x I - G), G having 2, 2, 1 on its diagonal and -1 beside it
        def characteristic(x):
            first = x - 2
            second = (x - 2) * first - 1
            return (x - 1) * second - first

        grid = [Decimal(k) / 20 for k in range(81)]
        rates = [decimal_root(characteristic, a, b) for a, b in zip(grid, grid[1:])
                 if characteristic(a) * characteristic(b) < 0]

        # each mode from the first row of (G - x I) u = 0 down, weighted by its projection on 1
        weights = []
        for x in rates:
            mode = [Decimal(1), 2 - x]
            mode.append((2 - x) * mode[1] - mode[0])
            weights.append([u * sum(mode) / sum(u * u for u in mode) for u in mode])

        def past_half(node):
            return lambda t: Decimal("0.5") - sum(w[node] * (-x * t).exp() for x, w in zip(rates, weights))

        elmore = [sum(w[node] / x for x, w in zip(rates, weights)) for node in range(3)]
        delays = [decimal_root(past_half(node), Decimal(0), Decimal(20)) for node in range(3)]
    return rates, elmore, delays


def test_ladder_delays_to_full_precision(ladder):
    rates, elmore, delays = ladder_reference()

    # the reference itself: the ladder's known rates 4 sin^2((2k - 1) pi / 14) and Elmore delays 3, 5, 6
    assert [float(x) for x in rates] == pytest.approx(
        [4.0 * math.sin((2 * k - 1) * math.pi / 14) ** 2 for k in (1, 2, 3)], rel=1e-14)
    assert all(abs(got - page) < Decimal("1e-40") for got, page in zip(elmore, (3, 5, 6)))

    assert step_response(ladder).delay()[1:] == pytest.approx([float(d) for d in delays], rel=1e-12, abs=0.0)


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
    assert monotone_tolerance(response) == pytest.approx(np.finfo(float).eps * response.condition * 4, rel=1e-12)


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


# KRYLOV PROJECTION

def line(sections):
    """R = C = 1 in every section, the first section standing for the driver resistance."""
    return make_tree([-1] + list(range(sections)), [0.0] + [1.0] * sections, [0.0] + [1.0] * sections,
                     net=f"line{sections}")


def test_tree_solver_is_the_elmore_matrix_form():
    tree = random_tree(3000, 11, uncharged=0.3)
    solution = TreeSolver(tree).solve(tree.capacitance)
    assert solution == pytest.approx(elmore_matrix(tree), rel=1e-12)


def test_conductance_operator_is_g():
    tree = random_tree(300, 11, uncharged=0.3)
    assert np.array_equal(conductance_operator(tree)[1:, 1:].toarray(), conductance_matrix(tree))


def test_shifted_solver_against_dense():
    tree = random_tree(300, 11, uncharged=0.3)
    shift = 3e8
    rhs = np.linspace(1.0, 2.0, tree.size)
    matrix = conductance_matrix(tree) + shift * np.diag(tree.capacitance[1:])
    solution = TreeSolver(tree, shift=shift).solve(rhs)
    assert solution[1:] == pytest.approx(np.linalg.solve(matrix, rhs[1:]), rel=1e-10)


def test_basis_is_c_orthonormal_and_passive():
    tree = random_tree(3000, 12, uncharged=0.3)
    basis = ProjectionBasis(tree)
    basis.grow(0.0, 16)
    for shift in (1e8, 1e10, 1e12):
        basis.grow(shift, 4)
    vectors = np.array(basis.vectors)
    gram = vectors @ (tree.capacitance[:, None] * vectors.T)
    assert basis.order > 20
    assert np.abs(gram - np.eye(basis.order)).max() < 1e-10
    assert np.linalg.eigvalsh(vectors @ (conductance_operator(tree) @ vectors.T)).min() > 0


# Refinement stops when no 50% delay moves by 1e-6 and no sampled voltage by 1e-7 of the swing.
# The error left at the last refinement lies below that move, and the dense delays carry about
# eps cond(A) of rounding (2e-7 on the random tree), so 1e-6 bounds the difference of the paths.

@pytest.mark.parametrize("tree", [random_tree(2001, 1, uncharged=0.3), line(2000)], ids=["bare", "line"])
def test_krylov_matches_dense_at_the_dense_limit(tree):
    projected = krylov_response(tree)
    dense = dense_response(tree)
    assert projected.rates.size < dense.rates.size
    difference, node = largest_move(dense.delay(), projected.delay())
    assert difference < 1e-6, f"node {tree.names[node]} differs by {difference:.3g}"


def test_krylov_modes_give_elmore_with_bare_driver_pin():
    tree = random_tree(2001, 1, uncharged=0.3)
    assert tree.capacitance[1] == 0.0 and tree.capacitance[2] == 0.0
    response = krylov_response(tree)
    assert not response.eliminated
    moment = (response.weights / response.rates).sum(axis=1)
    assert moment == pytest.approx(elmore_downstream(tree), rel=1e-8)


def test_krylov_keeps_the_jump_of_a_bare_driver_pin():
    tree = make_tree([-1, 0, 1], [0, 100.0, 1000.0], [0, 0.0, 1e-12])
    delay = krylov_response(tree).delay()
    assert delay[1] == 0.0
    assert delay[2] == pytest.approx(dense_response(tree).delay()[2], rel=1e-9)


def test_krylov_on_via_tree_is_exact():
    tree = via_tree()
    assert krylov_response(tree).delay() == pytest.approx(dense_response(tree).delay(), rel=1e-9)


def test_krylov_on_bare_tree_switches_at_once():
    tree = make_tree([-1, 0, 1, 1], [0, 100.0, 10.0, 20.0], [0, 0.0, 0.0, 0.0])
    response = krylov_response(tree)
    assert response.rates.size == 0 and not response.delay().any()


def test_just_past_dense_limit_takes_krylov_path(monkeypatch):
    def refuse(tree):
        raise AssertionError(f"{tree.size - 1} nodes took the dense path")

    monkeypatch.setattr(pare.step, "dense_response", refuse)
    tree = random_tree(DENSE_LIMIT + 2, 3)
    assert tree.size - 1 == DENSE_LIMIT + 1
    assert step_response(tree).delay()[1:].min() > 0
    with pytest.raises(AssertionError, match="took the dense path"):
        step_response(random_tree(DENSE_LIMIT + 1, 3))


@pytest.mark.parametrize("nodes, options, driver", [(5000, {}, None), (20000, WIRE, 1e3)], ids=["5000", "20000"])
def test_large_trees_stay_below_elmore(nodes, options, driver):
    tree = random_tree(nodes + 1, 13, uncharged=0.3, **options)
    if driver:
        tree.resistance[1] = driver
    response = step_response(tree)
    report = check_elmore_bound(tree, elmore_downstream(tree), response.delay())
    assert report.passed, f"{len(report.failures)} nodes above Elmore, first {report.failures[0]}"
    assert response.hypotheses.hold


@pytest.mark.parametrize("sections", [DENSE_LIMIT + 1, 5000])
def test_uniform_line_approaches_distributed_limit_from_above(sections):
    tree = line(sections)
    response = step_response(tree)
    delay = response.delay()
    elmore = elmore_downstream(tree)
    far = delay[-1] / sections ** 2
    assert 0.0 < far - DISTRIBUTED_LIMIT < 1.0 / sections
    assert elmore[-1] == pytest.approx(sections * (sections + 1) / 2, rel=1e-12)
    assert check_elmore_bound(tree, elmore, delay).passed
    assert check_monotone(response).passed


def test_refinement_cap_without_convergence_raises():
    with pytest.raises(StepError, match="net random14: the projection did not settle in 1 refinements"):
        krylov_response(random_tree(3000, 14), refinements=1)


def test_projected_model_is_monotone_and_its_tolerance_carries_its_error():
    tree = line(3000)
    response = krylov_response(tree)
    report = check_monotone(response)
    assert 0.0 < response.projection_error < 1e-7
    assert report.tolerance == pytest.approx(monotone_tolerance(response), rel=1e-12)
    assert report.tolerance > response.projection_error
    assert report.passed


def test_tree_hypotheses_fail_on_negative_capacitance():
    tree = random_tree(50, 15)
    assert tree_hypotheses(tree).hold
    tree.capacitance[7] = -1e-15
    assert not tree_hypotheses(tree).capacitance_positive
