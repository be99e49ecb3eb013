import numpy as np
import pytest

from conftest import CASES
from pare.spef import Capacitor, Net, Pin, Resistor, parse_spef, read_spef
from pare.tree import TreeRefusal, build_tree

REFUSALS = {
    "resistor_to_ground": ("3", ["resistor 3", "n1:1 0", "ground"]),
    "coupling": ("3", ["coupling capacitor 3", "net victim", "net aggressor"]),
    "loop": ("4", ["resistor 4", "loop:3 ld:A", "loop"]),
    "four_node_loop": ("4", ["resistor 4", "four_node_loop:3 ld:A", "closes a loop"]),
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
    assert tree.capacitance[1:] == pytest.approx([1e-12, 1e-12, 1e-12], rel=1e-12)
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


# NETS AS OPENROAD WRITES THEM

FIXTURES = CASES.parent / "fixtures" / "flow"


def first_refusal(net):
    with pytest.raises(TreeRefusal) as refusal:
        build_tree(net, 1000.0)
    return refusal.value


def test_openroad_header_is_read_and_each_net_refused_by_its_first_coupling_capacitor():
    spef = read_spef(CASES / "spef" / "openroad_two_nets.spef")
    assert spef.header["*DESIGN_FLOW"] == ["NAME_SCOPE LOCAL", "PIN_CAP NONE"]
    assert spef.bus_delimiter == "[ ]" and spef.units["L"] == 1.0
    net40, net218 = spef.nets
    assert (net40.name, net218.name) == ("net40", "net218")

    # net40 names its own node first, net218 the other net's
    refusal = first_refusal(net40)
    assert refusal.element == "5"
    assert "joins output40:A of net net40 to _190_:A of net net218" in str(refusal)
    refusal = first_refusal(net218)
    assert refusal.element == "5"
    assert "joins _190_:A of net net218 to output40:A of net net40" in str(refusal)


@pytest.mark.parametrize("name, refusals", [
    ("gcd_sky130hd_excerpt.spef", {
        "net40": ("5", "output40:A of net net40 to _190_:A of net net218"),
        "net218": ("5", "_202_:A0 of net net218 to _124_:A0 of a net that"),
        "req_msg[31]": ("3", "input27:A of net req_msg[31] to resp_msg[13] of net resp_msg[13]"),
    }),
    ("gcd_ihp-sg13g2_excerpt.spef", {
        "_035_": ("5", "_172_:B1 of net _035_ to _181_:A_N of a net that"),
        "_039_": ("6", "_039_:8 of net _039_ to _183_:A2 of a net that"),
        "req_msg[9]": ("5", "req_msg[9]:15 of net req_msg[9] to resp_msg[9]:12 of net resp_msg[9]"),
    }),
])
def test_flow_nets_are_refused_by_their_first_coupling_capacitor(name, refusals):
    spef = read_spef(FIXTURES / name)
    assert [net.name for net in spef.nets] == list(refusals)
    for net in spef.nets:
        element, words = refusals[net.name]
        refusal = first_refusal(net)
        assert refusal.element == element
        assert words in str(refusal)


def test_coupling_listed_other_net_first_names_the_other_net():
    net218 = read_spef(FIXTURES / "gcd_sky130hd_excerpt.spef").nets[1]
    shared = [c for c in net218.capacitors if c.node1 == "output40:A"]
    assert [(c.coupled, c.other_net) for c in shared] == [("output40:A", "net40")] * 2


def test_flow_nets_build_with_coupling_grounded():
    for name in ("gcd_sky130hd_excerpt.spef", "gcd_ihp-sg13g2_excerpt.spef"):
        for net in read_spef(FIXTURES / name).nets:
            own = [c.node2 if c.coupled == c.node1 else c.node1 for c in net.capacitors]
            grounded = [Capacitor(c.name, node, None, c.value) for c, node in zip(net.capacitors, own)]
            tree = build_tree(Net(net.name, net.total_cap, net.pins, grounded, net.resistors), 1000.0)
            assert np.isclose(tree.capacitance.sum(), net.total_cap, rtol=1e-5)
