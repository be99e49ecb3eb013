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


# summed from the case file: a holds 1, 2 and 3 fF to ground at a, a:1 and y, and 5 fF (a:1 to b:1) and 3 fF (y to b) of coupling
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


# OPENSTA SESSION

ROOT = Path(__file__).parent.parent
FLOW = ROOT / "tests" / "fixtures" / "flow"
PLATFORMS = {"sky130A": "sky130hd", "ihp-sg13g2": "ihp-sg13g2"}


@pytest.mark.parametrize("kit", sorted(PLATFORMS))
def test_every_characterised_instance_links_to_pares_library(kit, tmp_path):
    from pare.characterise import library_name
    from pare.design import Options, liberty_cell_names, opensta_slews
    from pare.liberty import kit_liberty, read_header

    folder = FLOW / f"gcd_{PLATFORMS[kit]}"
    spef = read_spef(folder / "6_final.spef")
    pare = ROOT / "lib" / f"{library_name(kit)}.lib"
    ours = set(liberty_cell_names(pare))
    instances = sorted({pin.name.rsplit(":", 1)[0] for net in spef.nets for pin in net.pins
                        if pin.kind == "I" and pin.cell in ours})
    assert instances
    pins = sorted({pin.name.replace(":", "/") for net in spef.nets for pin in net.pins
                   if pin.kind == "I" and pin.cell in ours and pin.direction == "I"})
    options = Options(1.0, None, 0.1e-9, 5e-15, str(folder / "6_final.sdc"))
    slews, linked, warnings = opensta_slews(pare, kit_liberty(kit)[0].path, folder / "6_final.v", spef, pins,
                                            instances, options, tmp_path)
    assert warnings == []
    assert set(linked) == set(instances)
    assert set(linked.values()) == {read_header(pare).library}
    assert all(value > 0.0 for value in slews.values()) and len(slews) == 2 * len(pins)


# JOIN MISMATCH

def test_a_renamed_pin_leaves_out_its_net_alone(tmp_path):
    from pare.design import JOIN_MISMATCH, Options, prepare
    from pare.netlist import flatten, join_differences, kit_leaf_cells, read_netlist

    folder = FLOW / "gcd_sky130hd"
    spef = read_spef(folder / "6_final.spef")
    net = next(net for net in spef.nets if net.name.startswith("_119_/") and len(net.pins) > 2)
    pin = next(pin for pin in net.pins if pin.direction == "I")
    original, renamed = pin.name, pin.name[:-1] + "Z"
    pin.name = renamed
    netlist = read_netlist(folder / "6_final.v")
    design = flatten(netlist, kit_leaf_cells("sky130A", netlist.cell_names()), spef.design)
    _, differences = join_differences(design, spef)
    assert {name for name, _ in differences} == {net.name}
    assert any(renamed in text for _, text in differences) and any(original in text for _, text in differences)

    cells = {name: leaf.cell for name, leaf in design.instances.items()}
    lines, trees = prepare(spef, cells.get, lambda cell: ["A"], set(), Options(1.0),
                           {name: text for name, text in differences})
    left = {line.net: line.reason for line in lines if line.reason == JOIN_MISMATCH}
    assert left == {net.name: JOIN_MISMATCH}
    assert len(lines) == len(spef.nets)


def test_without_a_factor_a_net_with_coupling_is_refused_by_name(coupled):
    from pare.design import COUPLING_REFUSED, Options, prepare

    spef = read_spef(CASES / "coupled.spef")
    lines, trees = prepare(spef, lambda instance: None, lambda cell: [], set(), Options(None), {})
    assert [(line.net, line.reason) for line in lines] == [("a", COUPLING_REFUSED), ("b", COUPLING_REFUSED)]
    assert all(f"net {line.net}: 8 fF of coupling" in line.detail for line in lines)
    assert trees == {}

    lines, trees = prepare(spef, lambda instance: None, lambda cell: [], set(), Options(1.0), {})
    assert [line.reason for line in lines] == ["", ""] and sorted(trees) == ["a", "b"]


# OPENSTA LINES

def test_sta_lines_are_keyed_by_their_place():
    from pare.design import sta_queries, sta_slews

    pins = ["u\\[1\\]\\$x/A", "plain/B"]
    script = sta_queries(pins, ["u\\[1\\]\\$x"])
    assert '"SLEW 0 rise [get_property [get_pins {u[1]$x/A}] slew_max_rise]"' in script
    output = "SLEW 0 rise 0.5\nSLEW 0 fall 0.25\nSLEW 1 rise 1\nSLEW 1 fall 2\nLINKED 0 pare_lib\n"
    slews, linked = sta_slews(output, pins, ["u\\[1\\]\\$x"], "test")
    assert slews[("plain/B", "fall")] == pytest.approx(2e-9) and slews[(pins[0], "rise")] == pytest.approx(0.5e-9)
    assert linked == {"u\\[1\\]\\$x": "pare_lib"}


@pytest.mark.parametrize("output, message", [
    ("SLEW 0 rise 0.5\nSLEW 0 fall 0.25\nSLEW 1 rise 1\nLINKED 0 lib\n", "no slew at plain/B fall"),
    ("SLEW 0 rise 0.5\nSLEW 0 fall 0.25\nSLEW 1 rise 1\nSLEW 1 fall 2\n", "no library"),
    ("SLEW 2 rise 0.5\n", "entry 2, which was not asked for"),
    ("SLEW 0 rise NaNx\n", "slew 'NaNx'"),
    ("SLEW 0 rise nan\n", "slew 'nan'"),
    ("SLEW 0 rise -0.001\n", "slew '-0.001'"),
])
def test_a_missing_or_garbled_sta_line_fails(output, message):
    from pare.design import sta_slews

    with pytest.raises(DesignError, match=message):
        sta_slews(output, ["a/A", "plain/B"], ["a"], "test")


def test_a_coupling_capacitor_on_no_other_net_refuses_its_net_alone(coupled):
    from pare.design import REFUSED, Options, prepare

    spef = read_spef(CASES / "coupled.spef")
    spef.nets[0].capacitors.append(Capacitor("6", "a", "y", 1e-15, coupled="q", other_net="q"))
    lines, trees = prepare(spef, lambda instance: None, lambda cell: [], set(), Options(1.0), {})
    assert [line.reason for line in lines] == [REFUSED, ""] and "capacitor 6" in lines[0].detail
    assert list(trees) == ["b"]


# REAL NETS

def test_a_flow_net_folded_at_one_holds_its_spef_total():
    from pare.netdeck import grounded

    spef = read_spef(FLOW / "gcd_sky130hd" / "6_final.spef")
    net = next(net for net in spef.nets if net.name == "_119_/_045_")
    ground = sum(c.value for c in net.capacitors if c.node2 is None)
    coupling = sum(c.value for c in net.capacitors if c.node2 is not None)
    assert coupling > 0.0 and ground > 0.0
    folded, amount = fold_coupling(net, 1.0)
    assert amount == pytest.approx(coupling, rel=1e-12)
    assert sum(c.value for c in folded.capacitors) == pytest.approx(ground + coupling, rel=1e-12)
    assert ground + coupling == pytest.approx(net.total_cap, rel=1e-6)
    assert sum(value for *_, value in grounded(net, 1.0)) == pytest.approx(net.total_cap, rel=1e-6)


def test_a_net_list_reads_one_name_a_line(tmp_path):
    from pare.design import read_net_list

    path = tmp_path / "list.txt"
    path.write_text("# chosen by a command\n_119_/_045_\n\n_044_\n")
    assert read_net_list(path) == ("_119_/_045_", "_044_")
    for text, message in (("# nothing\n", "holds no net"), ("a b\n", "one net name"), ("a\na\n", "listed twice")):
        path.write_text(text)
        with pytest.raises(DesignError, match=message):
            read_net_list(path)
    with pytest.raises(OSError):
        read_net_list(tmp_path / "missing.txt")


def test_the_chosen_nets_take_the_most_wire_capacitance_first():
    from pare.design import NetLine, chosen_nets
    from pare.spef import Net, Spef

    spef = Spef("d", {}, nets=[Net("a", 1e-15), Net("b", 3e-15), Net("c", 3e-15), Net("p", 9e-15), Net("q", 5e-15)])
    lines = [NetLine("a", 2, 1, "u1/Y (inv)", 0.0), NetLine("b", 2, 1, "u2/Y (inv)", 0.0),
             NetLine("c", 2, 1, "u3/Y (inv)", 0.0), NetLine("p", 2, 1, "port p", 0.0),
             NetLine("q", 2, 1, "u4/Y (buf)", 0.0, reason="driver cell not characterised")]
    for line in lines:
        if not line.reason:
            line.edges = {"rise": object()}
    assert chosen_nets(lines, spef, 2) == ["b", "c"]
    assert chosen_nets(lines[::-1], spef, 3) == ["b", "c", "a"]
