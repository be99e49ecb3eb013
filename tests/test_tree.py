import numpy as np
import pytest

from conftest import CASES
from pare.spef import Capacitor, Net, Pin, Resistor, parse_spef, read_spef
from pare.tree import TreeRefusal, build_tree

REFUSALS = {
    "resistor_to_ground": ("3", ["resistor 3", "n1:1 0", "ground"]),
    "coupling": ("3", ["coupling capacitor 3", "net victim", "net aggressor"]),
    "loop": ("4", ["resistor 4", "loop:3 ld:A", "loop"]),
    "unreached": ("unreached:7", ["node unreached:7"]),
    "no_driver": (["ld1:A", "ld2:A"], ["ld1:A", "ld2:A", "no driver"]),
    "two_drivers": (["drv1:Y", "drv2:Y"], ["drv1:Y", "drv2:Y"]),
    "zero_resistance": ("2", ["resistor 2", "zero_resistance:1 ld:A", "not positive"]),
    "negative_capacitance": ("1", ["capacitor 1", "negative"]),
}


@pytest.mark.parametrize("case", sorted(REFUSALS))
def test_refusal_names_the_element(case):
    element, words = REFUSALS[case]
    net = read_spef(CASES / "refusal" / f"{case}.spef").nets[0]
    with pytest.raises(TreeRefusal) as refusal:
        build_tree(net, 1000.0)
    assert refusal.value.element == element
    for word in words:
        assert word in str(refusal.value)


def test_every_refusal_has_a_case():
    assert sorted(path.stem for path in (CASES / "refusal").glob("*.spef")) == sorted(REFUSALS)


def small_net(r=100.0, c=1e-15):
    pins = [Pin("drv:Y", "I", "O"), Pin("ld:A", "I", "I")]
    return Net("small", 2e-15, pins, [Capacitor("1", "small:1", None, c), Capacitor("2", "ld:A", None, 1e-15)],
               [Resistor("1", "drv:Y", "small:1", 100.0), Resistor("2", "small:1", "ld:A", r)])


def test_limits_of_element_values():
    build_tree(small_net(r=1e-300), 1000.0)
    build_tree(small_net(c=0.0), 1000.0)
    with pytest.raises(TreeRefusal, match="resistor 2"):
        build_tree(small_net(r=0.0), 1000.0)
    with pytest.raises(TreeRefusal, match="capacitor 1"):
        build_tree(small_net(c=-1e-300), 1000.0)


def test_driver_resistance_must_be_positive():
    build_tree(small_net(), 1e-300)
    with pytest.raises(TreeRefusal, match="driver resistance"):
        build_tree(small_net(), 0.0)


def test_port_with_direction_input_drives():
    text = (CASES / "ladder3.spef").read_text().replace("*I *2:Y O", "*P drv I")
    text = text.replace("*2:Y", "drv")
    tree = build_tree(parse_spef(text).nets[0], 1000.0)
    assert tree.names[1] == "drv"


def test_ladder_tree():
    tree = build_tree(read_spef(CASES / "ladder3.spef").nets[0], 1000.0)
    assert tree.names == ["<source>", "drv:Y", "ladder3:1", "ld:A"]
    assert list(tree.parent) == [-1, 0, 1, 2]
    assert tree.resistance[1:] == pytest.approx([1000.0, 1000.0, 1000.0])
    assert tree.capacitance[1:] == pytest.approx([1e-12, 1e-12, 1e-12])
    assert [tree.names[i] for i in tree.sinks] == ["ld:A"]


def test_kohm_ladder_reads_the_same():
    ohm = build_tree(read_spef(CASES / "ladder3.spef").nets[0], 1000.0)
    kohm = build_tree(read_spef(CASES / "ladder3_kohm.spef").nets[0], 1000.0)
    assert kohm.resistance == pytest.approx(ohm.resistance, rel=1e-15)
    assert kohm.capacitance == pytest.approx(ohm.capacitance, rel=1e-15)


@pytest.mark.parametrize("case", ["ladder3", "branch3", "via_junction"])
def test_parents_come_first(case):
    tree = build_tree(read_spef(CASES / f"{case}.spef").nets[0], 1000.0)
    assert all(tree.parent[i] < i for i in range(1, tree.size))
    assert np.isclose(tree.capacitance.sum(), read_spef(CASES / f"{case}.spef").nets[0].total_cap)
