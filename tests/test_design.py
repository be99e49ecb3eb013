from pathlib import Path

import pytest

from pare.design import DesignError, coupling_of, fold_coupling
from pare.spef import Capacitor, read_spef
from pare.tree import build_tree

CASES = Path(__file__).parent / "cases" / "design"


# COUPLING FOLDED

@pytest.fixture
def coupled():
    return {net.name: net for net in read_spef(CASES / "coupled.spef").nets}


def node_caps(net):
    found = {}
    for capacitor in net.capacitors:
        assert capacitor.node2 is None
        found[capacitor.node1] = found.get(capacitor.node1, 0.0) + capacitor.value
    return {node: round(value * 1e15, 12) for node, value in found.items()}


# by hand: a holds 1, 2 and 3 fF to ground at a, a:1 and y, and 5 fF (a:1 to b:1) and 3 fF (y to b) of coupling
@pytest.mark.parametrize("factor, a_nodes, b_nodes", [
    (0.0, {"a": 1, "a:1": 2, "y": 3}, {"b": 4, "b:1": 1, "z": 0}),
    (1.0, {"a": 1, "a:1": 7, "y": 6}, {"b": 7, "b:1": 6, "z": 0}),
    (2.0, {"a": 1, "a:1": 12, "y": 9}, {"b": 10, "b:1": 11, "z": 0}),
])
def test_fold_by_hand(coupled, factor, a_nodes, b_nodes):
    for name, wanted in (("a", a_nodes), ("b", b_nodes)):
        net, folded = fold_coupling(coupled[name], factor)
        assert node_caps(net) == wanted
        assert folded == pytest.approx(8e-15, rel=1e-12)
        build_tree(net, 1.0)
    assert coupling_of(coupled["a"]) == pytest.approx(8e-15, rel=1e-12)


def test_fold_at_one_keeps_the_spef_total(coupled):
    for net in coupled.values():
        folded, _ = fold_coupling(net, 1.0)
        assert sum(c.value for c in folded.capacitors) == pytest.approx(net.total_cap, rel=1e-12)


@pytest.mark.parametrize("factor", [-1e-9, 2.0 + 1e-9, float("nan"), float("inf")])
def test_fold_outside_the_factors_fails(coupled, factor):
    with pytest.raises(DesignError, match="coupling factor"):
        fold_coupling(coupled["a"], factor)


def test_fold_of_a_capacitor_on_no_other_net_fails(coupled):
    net = coupled["a"]
    net.capacitors.append(Capacitor("6", "a", "y", 1e-15, coupled="q", other_net="q"))
    with pytest.raises(DesignError, match="capacitor 6"):
        fold_coupling(net, 1.0)


def test_unfolded_net_is_refused_by_the_builder(coupled):
    with pytest.raises(Exception, match="coupling capacitor 4"):
        build_tree(coupled["a"], 1.0)
