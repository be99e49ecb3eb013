import copy
import math
import re
from pathlib import Path

import pytest

from pare.drivers import Arc, Setup
from pare.kits import cell_netlists
from pare.netdeck import NetDeckError, net_deck, play_net, spef_node, spice_node
from pare.ngspice import NgspiceError
from pare.spef import Capacitor, read_spef
from test_characterise import in_a_process

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases" / "design"
GCD = ROOT / "tests" / "fixtures" / "flow" / "gcd_sky130hd" / "6_final.spef"
SETUP = Setup("sky130A", "header.spice", "cells.spice", (), {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"},
              1.28, 0.2, 0.8, 1.0, 0.5)
PORT_LOAD = 5e-15
HD = "sky130_fd_sc_hd__"


@pytest.fixture
def coupled():
    spef = read_spef(CASES / "coupled.spef")
    return spef, {net.name: net for net in spef.nets}


def port_deck(spef, net, factor, port_load=PORT_LOAD):
    return net_deck(net, spef, factor, None, {}, None, SETUP, "", port_load)


def elements(deck, letter):
    return [line.split() for line in deck.splitlines() if line.startswith(letter)]


def node_caps(deck):
    found = {}
    for _, node, ground, value in elements(deck, "C"):
        assert ground == "0"
        found[spef_node(node)] = found.get(spef_node(node), 0.0) + float(value)
    return {node: round(value * 1e15, 12) for node, value in found.items()}


# NODE NAMES

ESCAPED = ["a[1]", "a\\[1\\]", "a:1", "a\\:1", "a/b", "a\\/b", "a.b", "a\\.b", "a$1", "a\\$1", "a_1", "a__1",
           "A_1", "a\\\\1", "a\\1", "_119_/_045_:4", "_119_\\/_045_:4", "a-1", "a\u00e91", "a_91"]


def test_names_that_differ_only_in_escapes_keep_their_own_nodes():
    nodes = [spice_node(name) for name in ESCAPED]
    assert len(set(nodes)) == len(ESCAPED)
    for name, node in zip(ESCAPED, nodes):
        assert re.fullmatch(r"n[a-z0-9_]+", node) and spice_node(name) == node
        assert spef_node(node) == name


def test_a_garbled_node_is_refused():
    for node in ("x_01", "n_7", "n_9zz", "n_", "n"):
        with pytest.raises(NetDeckError):
            spef_node(node)
    with pytest.raises(NetDeckError, match="empty name"):
        spice_node("")


def test_every_node_of_the_deck_is_one_spef_node(coupled):
    spef, nets = coupled
    for net in nets.values():
        deck, pin, sinks = port_deck(spef, net, 1.0)
        used = {node for row in elements(deck, "R") + elements(deck, "C") for node in row[1:3]} - {"0"}
        spef_nodes = {r.node1 for r in net.resistors} | {r.node2 for r in net.resistors}
        assert used == {spice_node(node) for node in spef_nodes} and len(used) == len(spef_nodes)
        assert pin == spice_node(net.name) and sinks == {pin.name: spice_node(pin.name) for pin in net.pins[1:]}


# COUPLING FOLDED

# summed from the case file: a holds 1, 2 and 3 fF to ground at a, a:1 and y, and 5 fF (a:1 to b:1) and 3 fF (y to b) of coupling
@pytest.mark.parametrize("factor, a_nodes, b_nodes", [
    (0.0, {"a": 1, "a:1": 2, "y": 3}, {"b": 4, "b:1": 1, "z": 0}),
    (1.0, {"a": 1, "a:1": 7, "y": 6}, {"b": 7, "b:1": 6, "z": 0}),
    (2.0, {"a": 1, "a:1": 12, "y": 9}, {"b": 10, "b:1": 11, "z": 0}),
])
def test_deck_holds_the_hand_capacitances(coupled, factor, a_nodes, b_nodes):
    spef, nets = coupled
    for name, wanted, resistors in (("a", a_nodes, {("a", "a:1", 100.0), ("a:1", "y", 200.0)}),
                                    ("b", b_nodes, {("b", "b:1", 50.0), ("b:1", "z", 50.0)})):
        deck, _, sinks = port_deck(spef, nets[name], factor, port_load=0.0)
        assert node_caps(deck) == wanted
        assert {(spef_node(a), spef_node(b), float(value)) for _, a, b, value in elements(deck, "R")} == resistors
        assert deck.startswith(f"* {name} net deck\n") and ".include" not in deck


@pytest.mark.parametrize("factor", [-1e-9, 2.0 + 1e-9, float("nan"), float("inf")])
def test_factor_outside_zero_to_two_fails(coupled, factor):
    spef, nets = coupled
    with pytest.raises(NetDeckError, match="coupling factor"):
        port_deck(spef, nets["a"], factor)


def test_a_capacitor_on_no_node_of_the_net_fails(coupled):
    spef, nets = coupled
    nets["a"].capacitors.append(Capacitor("6", "q:1", "b:1", 1e-15))
    with pytest.raises(NetDeckError, match=r"net a: capacitor 6 \(q:1 b:1\) touches no node"):
        port_deck(spef, nets["a"], 1.0)


def test_a_node_on_capacitors_alone_fails(coupled):
    spef, nets = coupled
    nets["a"].capacitors.append(Capacitor("6", "a:2", None, 1e-15))
    with pytest.raises(NetDeckError, match="net a: node a:2 has no [*]RES path to the driver a"):
        port_deck(spef, nets["a"], 1.0)
    nets["b"].resistors.pop()
    with pytest.raises(NetDeckError, match="net b: node z has no"):
        port_deck(spef, nets["b"], 1.0)


def test_a_garbled_resistor_fails(coupled):
    spef, nets = coupled
    nets["b"].resistors[1].value = -50.0
    with pytest.raises(NetDeckError, match="net b: resistor 2 holds -50"):
        port_deck(spef, nets["b"], 1.0)


def test_an_output_port_with_no_load_fails(coupled):
    spef, nets = coupled
    with pytest.raises(NetDeckError, match="net a, sink y: an output port and no port load"):
        port_deck(spef, nets["a"], 1.0, port_load=None)


# CELLS

NET = "_119_/_045_"
DRIVER = Arc(HD + "nor2_2", "A", "Y", (("B", 0),))
# each pin's other inputs at the first levels, counting in binary, that let it switch Y
RECEIVERS = {
    "_119_/_266_:B1": Arc(HD + "o211ai_1", "B1", "Y", (("A1", 0), ("A2", 1), ("C1", 1))),
    "_119_/rebuffer303:A": Arc(HD + "buf_4", "A", "X"),
    "_119_/_182_:A": Arc(HD + "nand2_1", "A", "Y", (("B", 1),)),
    "_119_/_254_:C": Arc(HD + "nand4_1", "C", "Y", (("A", 1), ("B", 1), ("D", 1))),
    "_119_/_202_:A1": Arc(HD + "a21oi_1", "A1", "Y", (("A2", 1), ("B1", 0))),
}


@pytest.fixture(scope="module")
def gcd():
    spef = read_spef(GCD)
    net = next(net for net in spef.nets if net.name == NET)
    cells = [DRIVER.cell] + [arc.cell for arc in RECEIVERS.values()]
    return spef, net, "".join(cell_netlists("sky130A", list(dict.fromkeys(cells))).values())


def gcd_deck(gcd, receivers=RECEIVERS, driver=DRIVER):
    spef, net, netlist = gcd
    return net_deck(net, spef, 1.0, driver, receivers, lambda instance, output: 3e-15, SETUP, netlist, None)


def test_cells_are_placed_with_their_inputs_on_the_rails(gcd):
    deck, pin, sinks = gcd_deck(gcd)
    lines = deck.splitlines()
    assert f"XDRV in 0 0 0 vdd vdd {pin} {HD}nor2_2" in lines and pin == spice_node("_119_/_174_:Y")
    assert f"XRCV1 0 vdd {sinks['_119_/_266_:B1']} vdd 0 0 vdd vdd rcv1_n_y {HD}o211ai_1" in lines
    assert "CRCV1_n_y rcv1_n_y 0 3e-15" in lines and sum(line.startswith("XRCV") for line in lines) == 5
    # 9 capacitors to ground and 25 of coupling, every one of them at the net's own node
    assert len(elements(deck, "R")) == 8 and len([row for row in elements(deck, "C") if row[0][1:].isdigit()]) == 34
    assert sum(float(row[3]) for row in elements(deck, "C") if row[0][1:].isdigit()) == pytest.approx(3.89106e-15)


def test_a_pin_held_by_no_state_is_named(gcd):
    receivers = dict(RECEIVERS)
    receivers["_119_/_266_:B1"] = Arc(HD + "o211ai_1", "B1", "Y", (("A1", 0), ("A2", 1)))
    with pytest.raises(NetDeckError, match="sink _119_/_266_:B1: .*o211ai_1 pin C1 is neither"):
        gcd_deck(gcd, receivers)


def test_a_sink_with_no_receiver_or_the_wrong_cell_is_named(gcd):
    receivers = {sink: arc for sink, arc in RECEIVERS.items() if sink != "_119_/_182_:A"}
    with pytest.raises(NetDeckError, match="sink _119_/_182_:A has no receiver state"):
        gcd_deck(gcd, receivers)
    receivers["_119_/_182_:A"] = Arc(HD + "nand2_2", "A", "Y", (("B", 1),))
    with pytest.raises(NetDeckError, match="gives _119_/_182_:A cell sky130_fd_sc_hd__nand2_1, not .*nand2_2"):
        gcd_deck(gcd, receivers)


def test_a_driver_instance_needs_its_arc(gcd):
    with pytest.raises(NetDeckError, match="driver _119_/_174_:Y is an instance pin and no driver arc"):
        gcd_deck(gcd, driver=None)


def test_a_cell_of_no_kit_is_named(gcd):
    spef, net, netlist = gcd
    net = copy.deepcopy(net)
    receivers = dict(RECEIVERS)
    receivers["_119_/rebuffer303:A"] = Arc(HD + "nokit", "A", "X")
    with pytest.raises(NetDeckError, match="sink _119_/rebuffer303:A: the SPEF gives .* cell .*buf_4, not .*nokit"):
        gcd_deck((spef, net, netlist), receivers)
    next(pin for pin in net.pins if pin.name == "_119_/rebuffer303:A").cell = HD + "nokit"
    with pytest.raises(NetDeckError, match=f"net {NET}: .*no cell {HD}nokit"):
        gcd_deck((spef, net, netlist), receivers)


# RUNS

# The 50% delay of a node of an RC tree lies under its Elmore delay for any input whose derivative is
# symmetric, as a ramp's is, because the node's impulse response has its median under its mean. The slew
# is kept at 1 ps because a ramp much longer than the net's time constants brings the delay up to the bound.
ELMORE = {"y": 100 * (7 + 6 + 5) * 1e-15 + 200 * (6 + 5) * 1e-15, "z": 50 * (6 + 5) * 1e-15 + 50 * 5 * 1e-15}


@pytest.mark.parametrize("name, sink", [("a", "y"), ("b", "z")])
def test_port_driven_net_lies_under_its_elmore_delay(coupled, name, sink):
    spef, nets = coupled
    slew = 1e-12
    played = play_net(nets[name], spef, 1.0, None, {}, None, SETUP, "", PORT_LOAD, [slew], 0.02e-12)
    assert set(played.runs) == {("rise", slew), ("fall", slew)} and played.transients >= 2
    for run in played.runs.values():
        assert run.pin.delay == pytest.approx(0.0, abs=1e-15)
        assert 0.0 < run.sinks[sink].delay < ELMORE[sink]
        assert run.sinks[sink].slew > slew
    assert played.runs[("rise", slew)].sinks[sink].delay == pytest.approx(
        played.runs[("fall", slew)].sinks[sink].delay, rel=1e-3)


def test_a_play_with_no_slew_fails(coupled):
    spef, nets = coupled
    with pytest.raises(NetDeckError, match="net a: no input slew"):
        play_net(nets["a"], spef, 1.0, None, {}, None, SETUP, "", PORT_LOAD, [], 1e-12)


def test_a_node_that_never_settles_is_named(coupled):
    spef, nets = coupled
    # 300 ohm into 1 uF does not settle in eight runs of 2 ns to 256 ns
    with pytest.raises(NgspiceError, match="net a, rise output.*sink y: has not settled"):
        play_net(nets["a"], spef, 1.0, None, {}, None, SETUP, "", 1e-6, [3e-12], 1e-9)


PLAY = """
import json
from pare.drivers import Arc
from pare.netdeck import net_files, play_net, spef_loads
from pare.spef import read_spef
DRIVER = {driver!r}
RECEIVERS = {receivers!r}
spef = read_spef("{spef}")
net = next(net for net in spef.nets if net.name == "{net}")
setup, netlist = net_files("sky130A", [DRIVER.cell] + [arc.cell for arc in RECEIVERS.values()], "{folder}")
played = play_net(net, spef, 1.0, DRIVER, RECEIVERS, spef_loads(spef), setup, netlist, None, [{slew!r}], 10e-12)
print(json.dumps({{"runs": {{edge: {{"pin": run.pin.delay, "sinks": {{sink: [e.delay, e.slew]
                                     for sink, e in run.sinks.items()}}}} for (edge, _), run in played.runs.items()}},
                  "transients": played.transients, "seconds": played.seconds, "deck": played.deck_seconds}}))
"""


def test_a_sky130_net_of_gcd_settles_at_every_sink(tmp_path):
    figures = in_a_process(PLAY.format(folder=tmp_path, slew=100e-12, driver=DRIVER, receivers=RECEIVERS, spef=GCD,
                                       net=NET))
    assert set(figures["runs"]) == {"rise", "fall"}
    for run in figures["runs"].values():
        assert set(run["sinks"]) == set(RECEIVERS)
        # 113 ohm of wire in all times some 16 fF of wire and pins bounds every Elmore delay from the pin
        for delay, slew in run["sinks"].values():
            assert 0.0 < run["pin"] < delay < run["pin"] + 2e-12 and math.isfinite(slew) and slew > 0.0


def test_an_output_on_no_net_is_left_unloaded():
    from pare.netdeck import NetTotals
    from pare.spef import read_spef

    spef = read_spef(Path(__file__).parent / "fixtures" / "flow" / "gcd_ihp-sg13g2" / "6_final.spef")
    loads = NetTotals(spef)
    net = next(net for net in spef.nets if net.name == "clknet_0_clk")
    driver = next(pin for pin in net.pins if pin.direction == "O")
    instance, output = driver.name.rsplit(":", 1)
    assert loads(instance, output) == net.total_cap
    assert loads("clkload0", "Y") == 0.0
