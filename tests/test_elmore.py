import numpy as np
import pytest

from conftest import make_tree, random_tree
from pare.elmore import (agreement_tolerance, common_path_matrix, compare_forms, conductance_matrix,
                         elmore_downstream, elmore_matrix)

EPS = np.finfo(float).eps


# HAND CALCULATIONS

def test_ladder_elmore_both_forms(ladder):
    # T1 = R (3C), T2 = T1 + R (2C), T3 = T2 + R C
    for delay in (elmore_downstream(ladder), elmore_matrix(ladder)):
        assert delay[1:] == pytest.approx([3.0, 5.0, 6.0], rel=1e-14)


def test_branch_elmore_both_forms(branch):
    # T1 = R1 (C1 + C2 + C3), T2 = T1 + R2 C2, T3 = T1 + R3 C3
    for delay in (elmore_downstream(branch), elmore_matrix(branch)):
        assert delay[1:] == pytest.approx([6.0, 10.0, 15.0], rel=1e-14)


def test_branch_common_paths(branch):
    # the page's relations: R_22 = R1 + R2, R_23 = R1, R_33 = R1 + R3
    paths = common_path_matrix(branch)
    assert paths[1, 1] == 3.0 and paths[1, 2] == 1.0 and paths[2, 2] == 4.0
    assert np.linalg.inv(conductance_matrix(branch)) == pytest.approx(paths, rel=1e-14)


# G^-1 AGAINST COMMON PATHS

def inverse_tolerance(tree):
    """numpy's LU inverse is accurate to about n eps cond(G) relative to the largest entry."""
    conductance = conductance_matrix(tree)
    return 10.0 * tree.size * EPS * np.linalg.cond(conductance)


@pytest.mark.parametrize("seed", range(5))
def test_inverse_equals_common_paths_all_pairs(seed):
    tree = random_tree(200, seed)
    inverse = np.linalg.inv(conductance_matrix(tree))
    paths = common_path_matrix(tree)
    error = np.abs(inverse - paths).max() / paths.max()
    assert error <= inverse_tolerance(tree)


def test_inverse_equals_common_paths_sampled():
    tree = random_tree(600, 7)
    rng = np.random.default_rng(11)
    pairs = [tuple(int(x) for x in rng.integers(1, tree.size, 2)) for _ in range(1000)]
    inverse = np.linalg.inv(conductance_matrix(tree))
    expected = np.array([inverse[i - 1, k - 1] for i, k in pairs])
    paths = common_path_matrix(tree, pairs)
    assert np.abs(expected - paths).max() / paths.max() <= inverse_tolerance(tree)


# AGREEMENT OF THE TWO FORMS

@pytest.mark.parametrize("seed", range(5))
def test_forms_agree_within_rounding(seed):
    # bound 8 eps n (1 + max R / min R): each pivot is g_i plus child terms that cancel exactly and
    # leave a few eps of g_c each, and the error adds once per node along the path (agreement_tolerance)
    # vias of 1 ohm under 10 kohm wires: a spread of 1e4
    tree = random_tree(2000, 100 + seed, r_low=1.0, r_high=1e4, uncharged=0.2)
    worst, node, tolerance = compare_forms(tree, elmore_downstream(tree), elmore_matrix(tree))
    assert worst <= tolerance, f"{tree.net} node {node}: {worst:.3g} > {tolerance:.3g}"
    assert tolerance < 1e-6


def test_tolerance_grows_with_spread_and_size():
    small = make_tree([-1, 0, 1], [0, 1.0, 1.0], [0, 1.0, 1.0])
    spread = make_tree([-1, 0, 1], [0, 1.0, 1e4], [0, 1.0, 1.0])
    assert agreement_tolerance(small) == pytest.approx(8 * EPS * 3 * 2, rel=1e-12)
    assert agreement_tolerance(spread) == pytest.approx(8 * EPS * 3 * (1 + 1e4), rel=1e-12)


def test_compare_forms_picks_worst_in_both_orders(ladder):
    base = np.array([0.0, 3.0, 5.0, 6.0])
    for first, second in ((1e-15, 3e-15), (3e-15, 1e-15)):
        other = base + np.array([0.0, first * 6.0, 0.0, second * 6.0])
        worst, node, _ = compare_forms(ladder, base, other)
        assert worst == pytest.approx(3e-15, rel=1e-3)
        assert node == ("ladder:3" if second > first else "ladder:1")


def test_compare_forms_just_past_tolerance(ladder):
    base = elmore_downstream(ladder)
    tolerance = agreement_tolerance(ladder)
    inside = base.copy()
    inside[3] += 0.5 * tolerance * base.max()
    outside = base.copy()
    outside[3] += 1.5 * tolerance * base.max()
    assert compare_forms(ladder, base, inside)[0] <= tolerance
    assert compare_forms(ladder, base, outside)[0] > tolerance
