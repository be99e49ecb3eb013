import numpy as np
import pytest

from conftest import make_tree, random_tree
from pare.elmore import conductance_matrix, elmore_downstream
from pare.moments import Ancestry, admittance_moments, elmore_delay, transfer_moments
from pare.tree import RCTree

EPS = np.finfo(float).eps


def chain(nodes, seed):
    rng = np.random.default_rng(seed)
    resistance = np.exp(rng.uniform(np.log(1.0), np.log(1e4), nodes))
    capacitance = np.exp(rng.uniform(np.log(1e-16), np.log(1e-13), nodes))
    resistance[0] = capacitance[0] = 0.0
    return make_tree(list(range(-1, nodes - 1)), resistance, capacitance, net=f"chain{nodes}")


def long_branches(nodes, seed):
    rng = np.random.default_rng(seed)
    parent = [-1, 0] + [i - 1 if rng.random() < 0.9 else int(rng.integers(1, i)) for i in range(2, nodes)]
    tree = random_tree(nodes, seed)
    return make_tree(parent, tree.resistance, tree.capacitance, net=f"long{seed}")


def pi_model(y):
    y1, y2, y3 = y
    far = y2 * y2 / y3
    return y1 - far, -y3 * y3 / y2 ** 3, far


# HAND CALCULATIONS

def test_ladder_moments(ladder):
    moments = transfer_moments(ladder)
    assert moments[:, 0] == pytest.approx([1.0, 0.0, 0.0, 0.0])
    assert moments[0] == pytest.approx([1.0, 1.0, 1.0, 1.0])
    assert moments[1, 1:] == pytest.approx([-3.0, -5.0, -6.0], rel=1e-14)
    assert moments[2, 1:] == pytest.approx([14.0, 25.0, 31.0], rel=1e-14)
    assert moments[3, 1:] == pytest.approx([-70.0, -126.0, -157.0], rel=1e-14)
    assert elmore_delay(ladder)[1:] == pytest.approx([3.0, 5.0, 6.0], rel=1e-14)


def test_branch_moments(branch):
    moments = transfer_moments(branch)
    assert moments[1, 1:] == pytest.approx([-6.0, -10.0, -15.0], rel=1e-14)
    assert moments[2, 1:] == pytest.approx([71.0, 111.0, 206.0], rel=1e-14)
    assert moments[3, 1:] == pytest.approx([-911.0, -1355.0, -2765.0], rel=1e-14)
    assert admittance_moments(branch) == pytest.approx([6.0, -35.0, 275.0], rel=1e-14)


def test_source_entries_ignored(branch):
    loaded = make_tree(branch.parent, [5.0, 1.0, 2.0, 3.0], [7.0, 1.0, 2.0, 3.0], net="branch")
    assert transfer_moments(loaded) == pytest.approx(transfer_moments(branch), rel=1e-14)
    assert admittance_moments(loaded) == pytest.approx(admittance_moments(branch), rel=1e-14)


# ADMITTANCE AT THE DRIVER PIN

@pytest.mark.parametrize("driver", [0.0, 7.0, 1e3])
def test_admittance_one_section(driver):
    # Y = s C1 + s C2 / (1 + s R2 C2), so the pi model gives the section back
    net = make_tree([-1, 0, 1], [0, driver, 3.0], [0, 1.0, 2.0])
    y = admittance_moments(net)
    assert y == pytest.approx([3.0, -12.0, 72.0], rel=1e-14)
    assert pi_model(y) == pytest.approx((1.0, 3.0, 2.0), rel=1e-14)


@pytest.mark.parametrize("driver", [0.0, 1.0, 1e3])
def test_admittance_two_sections(driver):
    net = make_tree([-1, 0, 1, 2], [0, driver, 2.0, 3.0], [0, 1.0, 2.0, 3.0])
    assert admittance_moments(net) == pytest.approx([6.0, -77.0, 1283.0], rel=1e-14)


@pytest.mark.parametrize("seed", range(5))
def test_pin_moments_through_driver_resistance(seed):
    # Rd is in series with the net, so H(pin) = 1 / (1 + Rd Y) exactly when Y leaves Rd out
    tree = random_tree(2000, 300 + seed, uncharged=0.3)
    driver = tree.resistance[1]
    y1, y2, y3 = admittance_moments(tree)
    expected = [-driver * y1,
                driver ** 2 * y1 ** 2 - driver * y2,
                -driver * y3 + 2.0 * driver ** 2 * y1 * y2 - driver ** 3 * y1 ** 3]
    assert transfer_moments(tree)[1:, 1] == pytest.approx(expected, rel=1e-12)


def test_uniform_line_pi_model():
    # O'Brien and Savarino's limit is C/6 near, 12R/25 and 5C/6 far, approached as 1/N (0.42/N at most)
    limit = np.array([1.0 / 6.0, 12.0 / 25.0, 5.0 / 6.0])
    errors = []
    for sections in (4, 16, 64, 256, 1024):
        nodes = sections + 2
        line = make_tree(list(range(-1, nodes - 1)), [0, 1.0] + [1.0 / sections] * sections,
                         [0, 0.0] + [1.0 / sections] * sections)
        error = np.abs(np.array(pi_model(admittance_moments(line))) - limit)
        assert (error <= 0.5 / sections).all(), f"{sections} sections"
        errors.append(error)
    assert (np.diff(errors, axis=0) < 0).all()


# AGREEMENT WITH THE DOWNSTREAM SUM

def rounding_tolerance(tree):
    # Both forms add positive terms only, and a positive sum is off by at most eps per level of its
    # addition tree: n levels for each of the two loops, 2 log2(n) rounds of doubling, two products.
    return EPS * (2 * tree.size + 2 * np.ceil(np.log2(tree.size)) + 2)


def assert_agrees(tree):
    expected = elmore_downstream(tree)
    delay = elmore_delay(tree)
    tolerance = rounding_tolerance(tree)
    assert tolerance < 1e-11
    error = np.abs(delay - expected)
    worst = int(np.argmax(error - tolerance * expected))
    assert error[worst] <= tolerance * expected[worst], f"{tree.net} node {worst}: {error[worst]:.3g}"


@pytest.mark.parametrize("seed", range(5))
def test_random_trees_agree(seed):
    assert_agrees(random_tree(2000, 200 + seed, uncharged=0.3))


@pytest.mark.parametrize("seed", range(3))
def test_long_branches_agree(seed):
    assert_agrees(long_branches(2000, 400 + seed))


@pytest.mark.parametrize("nodes", [2, 3, 4, 5, 8, 9, 10, 16, 17, 18, 5000])
def test_chain_agrees(nodes):
    assert_agrees(chain(nodes, nodes))


# DENSE MOMENTS

@pytest.mark.parametrize("nodes, seed", [(3, 0), (20, 1), (20, 2), (200, 3), (200, 4), (200, 5)])
def test_moments_against_dense(nodes, seed):
    # m_k = (-G^-1 C)^k 1, each order one LU solve good to about n eps cond(G) of the largest entry
    tree = random_tree(nodes, seed, uncharged=0.3)
    conductance = conductance_matrix(tree)
    capacitance = tree.capacitance[1:]
    moments = transfer_moments(tree)
    dense = np.ones(nodes - 1)
    tolerance = 10.0 * nodes * EPS * np.linalg.cond(conductance)
    for k in (1, 2, 3):
        dense = -np.linalg.solve(conductance, capacitance * dense)
        assert np.abs(moments[k, 1:] - dense).max() <= k * tolerance * np.abs(dense).max()


# TREE ORDER

def bare_tree(parent, resistance=None, capacitance=None):
    size = len(parent)
    resistance = np.ones(size) if resistance is None else resistance
    capacitance = np.ones(size) if capacitance is None else capacitance
    return RCTree("bad", [f"n{i}" for i in range(size)], np.array(parent), resistance, capacitance, [], [])


REFUSED = {
    "child before parent": (bare_tree([-1, 0, 3, 1]), "node 2 has parent 3"),
    "own parent": (bare_tree([-1, 0, 2, 1]), "node 2 has parent 2"),
    "second node on the source": (bare_tree([-1, 0, 0, 1]), "node 2 has parent 0"),
    "no parent inside the net": (bare_tree([-1, 0, -1, 2]), "node 2 has parent -1"),
    "parent past the end": (bare_tree([-1, 0, 1, 9]), "node 3 has parent 9"),
    "source not first": (bare_tree([0, -1, 1, 2]), "node 0 must be the source"),
    "source alone": (bare_tree([-1]), "node 0 must be the source"),
    "two dimensions": (bare_tree([[-1, 0], [1, 2]], np.ones(2), np.ones(2)), r"shape \(2, 2\)"),
    "float indices": (bare_tree([-1.0, 0.0, 1.0]), "float64"),
    "short resistance": (bare_tree([-1, 0, 1], np.ones(2)), r"resistance has shape \(2,\)"),
    "capacitance matrix": (bare_tree([-1, 0, 1], None, np.ones((3, 1))), r"capacitance has shape \(3, 1\)"),
    "names missing": (RCTree("bad", ["n0", "n1"], np.array([-1, 0, 1]), np.ones(3), np.ones(3), [], []),
                      "2 names for the 3 nodes"),
}


@pytest.mark.parametrize("case", sorted(REFUSED))
def test_refuses_bad_tree(case):
    tree, words = REFUSED[case]
    for compute in (Ancestry, transfer_moments, admittance_moments, elmore_delay):
        with pytest.raises(ValueError, match=f"net bad: .*{words}"):
            compute(tree)


# FOREST

def test_forest_sums_each_tree_alone():
    first, second = random_tree(30, 41), chain(50, 42)
    shift = first.size
    parent = np.concatenate([first.parent, np.where(second.parent < 0, -1, second.parent + shift)])
    capacitance = np.concatenate([first.capacitance, second.capacitance])
    resistance = np.concatenate([first.resistance, second.resistance])
    ancestry = Ancestry.of_forest(parent)

    down = ancestry.subtree_sum(capacitance)
    path = ancestry.path_sum(resistance)
    for tree, part in ((first, slice(0, shift)), (second, slice(shift, None))):
        alone = Ancestry(tree)
        assert np.array_equal(down[part], alone.subtree_sum(tree.capacitance))
        assert np.array_equal(path[part], alone.path_sum(tree.resistance))
