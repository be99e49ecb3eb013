import math

import numpy as np
import pytest
from scipy import signal

from conftest import make_tree, random_tree
from pare.reduce import (BARE_LOAD_RESISTANCE, LOAD_SHARE, PIN_RTOL, LoadModel, NetworkLoad, PiModel, ReduceError,
                         Reduction, load_model, pi_model, pi_network, pin_indices, reduce_tree, reduce_trees,
                         with_pin_capacitance)
from pare.step import step_response


def line(sections, resistance, capacitance, driver=5e3):
    """Pin with no capacitance, then equal sections of R / N followed by C / N."""
    nodes = sections + 2
    return make_tree(list(range(-1, nodes - 1)), [0.0, driver] + [resistance / sections] * sections,
                     [0.0, 0.0] + [capacitance / sections] * sections, net=f"line{sections}")


def ladder_loads(ladder):
    ladder.sinks = [1, 2, 3]
    return reduce_tree(ladder, include_driver=True).loads


def model_moments(load, order=3):
    # H(s) = sum r / (s - p) = -sum (r / p) sum_k (s / p)^k
    return [-sum(r / p ** (k + 1) for p, r in zip(load.poles, load.residues)) for k in range(order + 1)]


# PI MODEL

@pytest.mark.parametrize("sections", [1, 2, 3, 8, 64, 1024])
def test_uniform_line(sections):
    # Section k of n has T_k = R C k (2n - k + 1) / (2 n^2), so y2 = -R C^2 (n + 1)(2n + 1) / (6 n^2)
    # and y3 = R^2 C^3 (n + 1)(2n + 1) q / (30 n^4) with q = 2n^2 + 2n + 1. In closed form that gives
    # c_near = C (n - 1)(2n - 1) / (6 q), c_far = 5 C (n + 1)(2n + 1) / (6 q) and
    # r_pi = 6 R q^2 / (25 n^2 (n + 1)(2n + 1)). Then c_far - 5C/6 = 5 C n / (6 q) < 5 C / (12 n), and
    # r_pi - 12R/25 = 6 R (2n^3 + 6n^2 + 4n + 1) / (25 n^2 (n + 1)(2n + 1)), at most 12 R / (25 n) for n >= 2.
    n, resistance, capacitance = sections, 2e3, 3e-13
    pi = reduce_tree(line(n, resistance, capacitance)).pi
    q = 2 * n * n + 2 * n + 1
    assert pi.c_near == pytest.approx(capacitance * (n - 1) * (2 * n - 1) / (6 * q), rel=1e-12, abs=1e-27)
    assert pi.c_far == pytest.approx(capacitance * 5 * (n + 1) * (2 * n + 1) / (6 * q), rel=1e-12)
    assert pi.r_pi == pytest.approx(resistance * 6 * q * q / (25 * n * n * (n + 1) * (2 * n + 1)), rel=1e-12)
    assert pi.total == pytest.approx(capacitance, rel=1e-12)

    assert abs(pi.c_near - capacitance / 6) < 5 * capacitance / (12 * n)
    assert abs(pi.c_far - 5 * capacitance / 6) < 5 * capacitance / (12 * n)
    if n >= 2:
        assert 0 < pi.r_pi - 12 * resistance / 25 <= 12 * resistance / (25 * n)


def test_near_and_far_differ():
    # one section: Y = s C_pin + s C / (1 + s R C), which the pi model gives back unchanged
    tree = make_tree([-1, 0, 1], [0.0, 1e3, 2e3], [0.0, 1e-15, 5e-15], net="section")
    pi = reduce_tree(tree).pi
    assert pi.c_near == pytest.approx(1e-15, rel=1e-12)
    assert pi.r_pi == pytest.approx(2e3, rel=1e-12)
    assert pi.c_far == pytest.approx(5e-15, rel=1e-12)


def test_all_capacitance_at_pin():
    tree = make_tree([-1, 0, 1, 1, 3], [0.0, 1e3, 50.0, 20.0, 30.0], [0.0, 4e-15, 0.0, 0.0, 0.0], net="bare")
    assert reduce_tree(tree).pi == PiModel(4e-15, 0.0, 0.0)


def test_pin_tolerance():
    # y2 counts as zero when the far capacitance y2^2 / y3 is within PIN_RTOL of y1
    y1, time = 1e-13, 1e-11
    for share, reduced in [(0.5 * PIN_RTOL, True), (2.0 * PIN_RTOL, False)]:
        far = share * y1
        pi = pi_model(y1, -far * time, far * time * time, net="tiny")
        assert (pi == PiModel(y1, 0.0, 0.0)) == reduced
        assert pi.total == pytest.approx(y1, rel=1e-15)


def test_no_pin_capacitance():
    # c_near is zero in exact arithmetic, so rounding may leave it a few eps either side of zero
    rng = np.random.default_rng(11)
    for resistance, capacitance in zip(np.exp(rng.uniform(0, 10, 200)), np.exp(rng.uniform(-37, -28, 200))):
        tree = make_tree([-1, 0, 1], [0.0, 1e3, resistance], [0.0, 0.0, capacitance])
        pi = reduce_tree(tree).pi
        assert 0.0 <= pi.c_near <= 4 * np.finfo(float).eps * capacitance
        assert pi.c_far == pytest.approx(capacitance, rel=8 * np.finfo(float).eps)
        assert pi.r_pi == pytest.approx(resistance, rel=8 * np.finfo(float).eps)


# TWO-POLE MODEL ON THE REFERENCE LADDER

def test_ladder_node_2_is_singular(ladder):
    # m1 = -5, m2 = 25 = m1^2, so the single pole at -1/5 is used
    load = ladder_loads(ladder)[1]
    assert load.kind == "one_pole"
    assert load.poles == (-0.2,) and load.residues == (0.2,)
    assert load.delay() == pytest.approx(5 * math.log(2), rel=1e-15)
    assert load.delay() == pytest.approx(3.466, abs=5e-4)
    assert step_response(ladder).delay()[2] == pytest.approx(3.399, abs=5e-4)


@pytest.mark.parametrize("node, moments, b1, b2, a1", [(1, (-3, 14, -70), 28 / 5, 14 / 5, 13 / 5),
                                                      (3, (-6, 31, -157), 29 / 5, 19 / 5, -1 / 5)])
def test_ladder_nodes_1_and_3_keep_two_poles(ladder, node, moments, b1, b2, a1):
    # b1 = (m1 m2 - m3) / (m2 - m1^2), b2 = -m2 - b1 m1 and a1 = m1 + b1, and b1^2 > 4 b2 > 0 at
    # both nodes, so both poles are real and negative (node 3 also has a zero at s = 5)
    load = ladder_loads(ladder)[node - 1]
    root = math.sqrt(b1 * b1 - 4 * b2)
    assert load.kind == "two_pole"
    assert load.poles == pytest.approx(((-b1 + root) / (2 * b2), (-b1 - root) / (2 * b2)), rel=1e-14)
    assert sum(load.residues) == pytest.approx(a1 / b2, rel=1e-14)
    assert model_moments(load) == pytest.approx([1.0, *moments], rel=1e-14)


def test_ladder_delays_against_exact(ladder):
    # measured: node 1 is 1.10 % early, node 2 (one pole) 1.97 % late, node 3 0.033 % late
    exact = step_response(ladder).delay()
    delays = np.array([load.delay() for load in ladder_loads(ladder)])
    error = delays / exact[1:] - 1.0
    assert error == pytest.approx([-0.0110, 0.0197, 0.00033], abs=5e-5)


def test_two_capacitors_are_exact():
    # a net with two charged nodes has two poles, so three matched moments give it exactly
    tree = make_tree([-1, 0, 1], [0.0, 1e3, 4e3], [0.0, 3e-15, 2e-15], net="two")
    load = reduce_tree(tree, include_driver=True).loads[0]
    response = step_response(tree)
    times = np.geomspace(1e-13, 1e-10, 7)
    assert load.kind == "two_pole"
    assert load.step(times) == pytest.approx(response.voltage(times)[2], rel=1e-12, abs=1e-15)
    assert load.delay() == pytest.approx(response.delay()[2], rel=1e-9)


# measured worst error of the two-pole 50% delay over the loads of each tree, in percent
RANDOM_TREES = [
    (200, 0, 1e3, 7.12), (200, 1, 1e3, 7.68), (200, 2, 1e3, 6.91), (20, 6, 1e3, 123.86),
    (200, 0, 1e4, 0.13), (200, 1, 1e4, 0.35), (200, 2, 1e4, 0.95), (20, 6, 1e4, 0.07),
]


@pytest.mark.parametrize("nodes, seed, driver, worst", RANDOM_TREES)
def test_random_tree_delays_against_exact(nodes, seed, driver, worst):
    # No bound is derived for the Pade model. The figures were measured and are held here to
    # 0.01 percentage points, so any change in the model shows.
    tree = random_tree(nodes, seed)
    tree.resistance[1] = driver
    exact = step_response(tree).delay()
    loads = reduce_tree(tree, include_driver=True).loads
    error = [abs(load.delay() / exact[i] - 1.0) * 100 for load, i in zip(loads, tree.sinks)]
    assert max(error) == pytest.approx(worst, abs=0.01)


def test_step_against_scipy(ladder):
    tree = random_tree(200, 3)
    tree.resistance[1] = 1e3
    loads = [load for load in reduce_tree(tree, include_driver=True).loads if load.kind == "two_pole"][:5]
    for load in ladder_loads(ladder) + loads:
        numerator, denominator = signal.invres(load.residues, load.poles, [])
        times = np.linspace(0.0, 4.0 * load.elmore, 41)
        _, expected = signal.step((numerator, denominator), T=times)
        assert load.step(times) == pytest.approx(expected, abs=1e-12), load.name
        for level in (0.1, 0.5, 0.9):
            assert float(load.step(load.delay(level))) == pytest.approx(level, abs=1e-12)


def test_step_before_zero():
    load = load_model("ld:A", -2e-12, 1e-24, -1e-36)
    assert load.step([-1e-12, 0.0]) == pytest.approx([0.0, 0.0])
    pin = LoadModel("ld:A", 0.0, "pin", (), ())
    assert pin.step([-1e-12, 0.0, 1e-12]) == pytest.approx([0.0, 1.0, 1.0])


# LOADS AND DRIVER RESISTANCE

def test_load_at_pin(branch):
    branch.sinks = [1, 2, 3]
    driven = reduce_tree(branch)
    assert driven.loads[0] == LoadModel("branch:1", 0.0, "pin", (), ())
    assert driven.loads[0].delay() == 0.0
    assert driven.counts() == {"two_pole": 0, "one_pole": 2, "pin": 1}

    through = reduce_tree(branch, include_driver=True)
    assert through.loads[0].kind != "pin"
    assert through.loads[0].elmore == pytest.approx(6.0, rel=1e-15)


def test_counts(ladder):
    ladder.sinks = [1, 2, 3]
    assert reduce_tree(ladder, include_driver=True).counts() == {"two_pole": 2, "one_pole": 1, "pin": 0}
    assert reduce_tree(ladder).counts() == {"two_pole": 2, "one_pole": 0, "pin": 1}


@pytest.mark.parametrize("seed", range(4))
def test_driver_resistance_adds_rd_times_total(seed):
    tree = random_tree(500, 500 + seed, uncharged=0.3)
    tree.resistance[1] = 2e3
    through = reduce_tree(tree, include_driver=True)
    at_pin = reduce_tree(tree)
    shift = tree.resistance[1] * tree.capacitance[1:].sum()
    for near, far in zip(at_pin.loads, through.loads):
        assert far.elmore - near.elmore == pytest.approx(shift, rel=1e-12)
    assert through.pi == at_pin.pi
    assert at_pin.pi.total == pytest.approx(tree.capacitance[1:].sum(), rel=1e-12)


def test_pin_capacitance(branch):
    branch.sinks = [2, 3]
    loaded = with_pin_capacitance(branch, {"branch:3": 4.0})
    assert loaded.capacitance.tolist() == [0.0, 1.0, 2.0, 7.0]
    assert branch.capacitance.tolist() == [0.0, 1.0, 2.0, 3.0]
    assert reduce_tree(loaded).pi.total == pytest.approx(10.0, rel=1e-15)

    with pytest.raises(ReduceError, match="net branch: ld:Z is not a load pin"):
        with_pin_capacitance(branch, {"branch:2": 1.0, "ld:Z": 1.0})
    with pytest.raises(ReduceError, match="branch:1 is not a load pin"):
        with_pin_capacitance(branch, {"branch:1": 1.0})
    with pytest.raises(ReduceError, match="branch:2"):
        with_pin_capacitance(branch, {"branch:2": -1.0})


# GARBLED INPUT

@pytest.mark.parametrize("moments, words", [
    ((1e-15, -1e-27, -1e-39), "negative far capacitance"),
    ((1e-15, 0.0, -1e-39), "negative far capacitance"),
    ((1e-15, 1e-27, 1e-39), "negative pi resistance"),
    ((-1e-15, 0.0, 0.0), "negative total capacitance"),
    ((1e-15, -1e-27, 0.0), "far capacitance of inf"),
    ((1e-15, -2e-27, 1e-39), "near capacitance of -3e-15"),
    ((1e-15, math.nan, 1e-39), "not all finite"),
    ((math.inf, -1e-27, 1e-39), "not all finite"),
])
def test_garbled_admittance(moments, words):
    with pytest.raises(ReduceError, match=f"net bad: .*{words}"):
        pi_model(*moments, net="bad")


@pytest.mark.parametrize("moments, words", [
    ((math.nan, 1e-24, -1e-36), "not all finite"),
    ((-1e-12, math.inf, -1e-36), "not all finite"),
    ((1e-12, 1e-24, 1e-36), "negative Elmore"),
])
def test_garbled_moments(moments, words):
    with pytest.raises(ReduceError, match=f"net bad: load ld:A: .*{words}"):
        load_model("ld:A", *moments, net="bad")


# MANY TREES AS ONE FOREST

def separate(tree):
    """Pi model and load moments of one tree from the single-tree moment functions."""
    from pare.moments import admittance_moments, transfer_moments

    at_pin = make_tree(list(tree.parent), tree.resistance, tree.capacitance, net=tree.net)
    at_pin.resistance[1] = 0.0
    at_pin.sinks = tree.sinks
    moments = transfer_moments(at_pin, 3)
    return pi_model(*admittance_moments(tree), net=tree.net), [moments[1:, i] for i in tree.sinks]


def test_forest_gives_each_tree_its_own_reduction():
    trees = [random_tree(n, seed) for n, seed in ((5, 1), (40, 2), (2, 3), (300, 4), (17, 5))]
    for tree, found in zip(trees, reduce_trees(trees)):
        pi, loads = separate(tree)
        assert found.net == tree.net and found.driver == tree.names[1]
        assert (found.pi.c_near, found.pi.r_pi, found.pi.c_far) == pytest.approx(
            (pi.c_near, pi.r_pi, pi.c_far), rel=1e-12)
        assert [load.name for load in found.loads] == [tree.names[i] for i in tree.sinks]
        for load, moments in zip(found.loads, loads):
            assert load.elmore == pytest.approx(-moments[0], rel=1e-12)
            assert load == load_model(load.name, *moments, tree.net)


@pytest.mark.parametrize("position", [0, 2])
def test_forest_keeps_a_failing_tree_to_itself(position):
    trees = [random_tree(8, seed) for seed in (11, 12, 13)]
    trees[position].capacitance = -np.abs(trees[position].capacitance)
    found = reduce_trees(trees)
    assert isinstance(found[position], ReduceError) and trees[position].net in str(found[position])
    assert [isinstance(item, ReduceError) for item in found] == [k == position for k in range(3)]
    with pytest.raises(ReduceError, match=trees[position].net):
        reduce_tree(trees[position])


def test_forest_names_a_tree_out_of_order():
    good, bad = random_tree(6, 21), random_tree(6, 22)
    bad.parent = np.array([-1, 0, 1, 4, 2, 3])
    with pytest.raises(ValueError, match="net random22: node 3 has parent 4"):
        reduce_trees([good, bad])
    bad.names = bad.names[:-1]
    with pytest.raises(ValueError, match="net random22: 5 names"):
        reduce_trees([bad, good])
    assert reduce_trees([]) == []


def test_forest_adds_the_pins_given():
    tree = random_tree(12, 31)
    values = {tree.names[tree.sinks[0]]: 3e-15, tree.names[tree.sinks[-1]]: 0.0}
    (found,) = reduce_trees([tree], pins=[pin_indices(tree, values)])
    assert found == reduce_tree(with_pin_capacitance(tree, values))
    assert found.pi.total == pytest.approx(reduce_tree(tree).pi.total + 3e-15, rel=1e-12)
    with pytest.raises(ReduceError, match="pin capacitance -1e-30 F"):
        pin_indices(tree, {tree.names[tree.sinks[0]]: -1e-30})


def test_pi_resistance_that_overflows_is_refused():
    # y3 / y2 squared overflows a double, which the numpy path carries to an infinite pi resistance
    with pytest.raises(ReduceError, match="pi resistance of inf"):
        pi_model(2e-5, -1e150, 1e305)
    with pytest.raises(ReduceError, match="far capacitance of inf"):
        pi_model(1e-15, -1e-24, 0.0)


# PI NETWORK

def network_moments(network):
    """y1, -y2 and y3 at the driver pin, node by node as C, C T and C T^2, and the Elmore delay of each load."""
    far_delay = network.r_pi * (network.far + sum(load.capacitance for load in network.loads if load.at_far))
    delays = [(far_delay if load.at_far else 0.0) + load.resistance * load.capacitance for load in network.loads]
    nodes = [(network.near, 0.0), (network.far, far_delay)]
    nodes += [(load.capacitance, delay) for load, delay in zip(network.loads, delays)]
    return [sum(c * t ** k for c, t in nodes) for k in range(3)], delays


def one_pole(name, elmore):
    return LoadModel(name, elmore, "one_pole", (), ())


def test_pi_network_by_hand():
    # In fF, kohm and ps: pi 1, 1, 4 with X = 4 and a slack of 1 * 4 * 16 = 64. The far load (T = 8) has
    # a weight of 4 * 16 + 64 = 128 and takes 0.01 * 64 / 128 / 2 = 0.0025 fF. The near one (T = 2) has
    # 4 * 4 + 4 = 20 and takes 0.01 * 3.2 / 2 = 0.016 fF. They leave 16 - 0.02 - 0.032 = 15.948 of -y2
    # and 64 - 0.16 - 0.064 = 63.776 of y3 to the near and far capacitances.
    reduction = Reduction("n1", "u0:Y", PiModel(1e-15, 1e3, 4e-15),
                          [one_pole("u1:A", 8e-12), one_pole("u2:A", 2e-12)])
    network = pi_network(reduction)
    far_delay, far = 63.776 / 15.948, 15.948 ** 2 / 63.776
    far_load, near_load = network.loads

    assert (far_load.at_far, near_load.at_far) == (True, False)
    assert far_load.capacitance == pytest.approx(0.0025e-15, rel=1e-12)
    assert near_load.capacitance == pytest.approx(0.016e-15, rel=1e-12)
    assert far_load.resistance == pytest.approx((8 - far_delay) / 0.0025 * 1e3, rel=1e-12)
    assert near_load.resistance == pytest.approx(125e3, rel=1e-12)
    assert network.far == pytest.approx(far * 1e-15, rel=1e-12)
    assert network.near == pytest.approx((5 - 0.0185 - far) * 1e-15, rel=1e-12)
    assert network.r_pi == pytest.approx(far_delay / (far + 0.0025) * 1e3, rel=1e-12)

    moments, delays = network_moments(network)
    assert moments == pytest.approx([5e-15, 16e-27, 64e-39], rel=1e-12)
    assert delays == pytest.approx([8e-12, 2e-12], rel=1e-12)


def test_pi_network_load_capacitance_is_capped_at_the_far_capacitance():
    # In fF, kohm and ps: pi 100, 1, 1 with X = 1. The load at T = 0.5 has a weight of 0.25 + 25 against a
    # slack of 100, so 100 / 25.25 is above c_far and the load takes 0.01 * 1 fF.
    reduction = Reduction("n1", "u0:Y", PiModel(1e-13, 1e3, 1e-15), [one_pole("u1:A", 0.5e-12)])
    network = pi_network(reduction)
    moments, delays = network_moments(network)

    assert network.loads[0].capacitance == pytest.approx(0.01e-15, rel=1e-12)
    assert moments == pytest.approx([101e-15, 1e-27, 1e-39], rel=1e-12)
    assert delays == pytest.approx([0.5e-12], rel=1e-12)


@pytest.mark.parametrize("seed", [3, 8, 21])
def test_pi_network_keeps_moments_of_random_trees(seed):
    reduction = reduce_tree(random_tree(40, seed))
    pi = reduction.pi
    network = pi_network(reduction)
    moments, delays = network_moments(network)

    assert moments == pytest.approx([pi.total, pi.r_pi * pi.c_far ** 2, pi.r_pi ** 2 * pi.c_far ** 3], rel=1e-10)
    assert delays == pytest.approx([load.elmore for load in reduction.loads], rel=1e-10)
    assert network.near >= (1 - LOAD_SHARE) * pi.c_near
    assert all(load.resistance > 0 and load.capacitance > 0 for load in network.loads)


def test_pi_network_without_loads_is_the_pi_model():
    network = pi_network(Reduction("n1", "u0:Y", PiModel(1e-15, 1e3, 4e-15), []))
    assert [network.near, network.r_pi, network.far] == pytest.approx([1e-15, 1e3, 4e-15], rel=1e-12)
    assert network.loads == ()


def test_pi_network_load_at_the_pin_has_no_capacitance():
    reduction = Reduction("n1", "u0:Y", PiModel(1e-15, 1e3, 4e-15), [one_pole("u1:A", 8e-12),
                                                                     LoadModel("u2:A", 0.0, "pin", (), ())])
    network = pi_network(reduction)
    assert network.loads[1] == NetworkLoad("u2:A", False, BARE_LOAD_RESISTANCE, 0.0)
    assert network_moments(network)[1] == pytest.approx([8e-12, 0.0], rel=1e-12)


def test_lumped_pi_model_hangs_every_load_from_the_pin():
    reduction = Reduction("n1", "u0:Y", PiModel(3e-15, 0.0, 0.0), [LoadModel("u1:A", 0.0, "pin", (), ())])
    network = pi_network(reduction)
    assert (network.near, network.r_pi, network.far) == (3e-15, 0.0, 0.0)
    assert network.loads[0].capacitance == 0.0 and not network.loads[0].at_far

    reduction.loads = [one_pole("u1:A", 1e-15)]
    with pytest.raises(ReduceError, match="net n1: load u1:A .* at 0 s"):
        pi_network(reduction)


@pytest.mark.parametrize("near_share, elmore_share, built", [
    (2.0, 0.5, True),          # near capacitance just above the limit, so the load takes some of it
    (0.5, 0.5, False),         # just below, with the load half way to the far node
    (0.5, 1.0 + 0.5 * PIN_RTOL, True),
    (0.5, 1.0 - 0.5 * PIN_RTOL, True),
    (0.5, 1.0 + 2.0 * PIN_RTOL, False),
    (0.5, 1.0 - 2.0 * PIN_RTOL, False),
])
def test_pi_network_near_capacitance_limit(near_share, elmore_share, built):
    far, resistance = 4e-15, 1e3
    near = near_share * PIN_RTOL * far / (1 - near_share * PIN_RTOL)     # a share of the total
    reduction = Reduction("n1", "u0:Y", PiModel(near, resistance, far), [one_pole("u1:A", elmore_share * 4e-12)])
    if not built:
        with pytest.raises(ReduceError, match="net n1: load u1:A .* holds all its capacitance at 4e-12 s"):
            pi_network(reduction)
        return
    network = pi_network(reduction)
    moments, delays = network_moments(network)
    assert moments[1:] == pytest.approx([resistance * far ** 2, resistance ** 2 * far ** 3], rel=1e-9)
    assert delays[0] == pytest.approx(elmore_share * 4e-12, rel=PIN_RTOL)


@pytest.mark.parametrize("elmore", [math.nan, -1e-12, math.inf])
def test_pi_network_refuses_a_garbled_elmore_delay(elmore):
    reduction = Reduction("n1", "u0:Y", PiModel(1e-15, 1e3, 4e-15), [one_pole("u1:A", elmore)])
    with pytest.raises(ReduceError, match="net n1: load u1:A has an Elmore delay of"):
        pi_network(reduction)
