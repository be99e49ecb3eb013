import numpy as np
import pytest

from benches.references import step_check
from conftest import CASES
from pare.cases import load_case
from pare.characterise import RECEIVER_SLEWS, cell_grid, driver_slews, receiver_slews
from pare.liberty import kit_cells
from pare.reference import (Edge, NetReference, ReferenceError, Run, cache_key, gate_slews, kit_gate,
                            reference_deck)
from test_characterise import in_a_process

KITS = ("sky130A", "ihp-sg13g2")


# GATE SLEWS

@pytest.mark.parametrize("kit", KITS)
def test_no_inner_gate_slew_lies_on_a_table_grid(kit):
    _, slews = kit_gate(kit)
    names = ["sky130_fd_sc_hd__inv_1"] if kit == "sky130A" else ["sg13g2_inv_1"]
    grid = cell_grid(kit_cells(kit, names)[names[0]])[0]
    every = np.concatenate([driver_slews(grid), receiver_slews(grid, *RECEIVER_SLEWS[kit])])
    assert slews[0] == grid[0] and slews[-1] == grid[-1]
    for inner in slews[1:-1]:
        assert grid[0] < inner < grid[-1]
        assert np.min(np.abs(every - inner) / inner) > 0.05
    # the third lies in the table's last interval
    assert grid[-2] < slews[2] < grid[-1]


def test_gate_slews_of_a_small_grid():
    assert gate_slews([1.0, 4.0, 9.0]) == (1.0, 2.0, 6.5, 9.0)
    with pytest.raises(ReferenceError, match="fewer than three"):
        gate_slews([1.0, 2.0])


# DECK

def test_reference_deck_ties_driver_and_receivers():
    class Setup:
        header, netlist, vdd = "header.spice", "cells.spice", 1.28
        supplies = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
    from pare.kits import cell_netlists
    netlist = "".join(cell_netlists("sky130A", ["sky130_fd_sc_hd__nor2_2", "sky130_fd_sc_hd__clkbuf_4",
                                                "sky130_fd_sc_hd__o21ai_1", "sky130_fd_sc_hd__inv_1"]).values())
    case = load_case(CASES / "sky130_030.toml")
    deck, pin, sinks, outputs = reference_deck(case, Setup, netlist)
    lines = deck.splitlines()
    assert "XDRV in 0 0 0 vdd vdd n1 sky130_fd_sc_hd__nor2_2" in lines
    assert f"XRCV1 {sinks['ld1:A']} 0 0 vdd vdd rcv1 sky130_fd_sc_hd__clkbuf_4" in lines
    assert "CRCV1 rcv1 0 2e-15" in lines and pin == "n1" and outputs == {"ld1:A": "rcv1"}
    # the wires are the deck writer's own 1 um cut of 115.6 um of wire, and the two vias
    assert sum(line.startswith("R") for line in lines) == 29 + 88 + 2
    case.receivers = {}
    with pytest.raises(ReferenceError, match="sky130_030: the case names no driver arc"):
        reference_deck(case, Setup, netlist)


# RUNS

RUN = """
import json
from pathlib import Path
from pare.characterise import simulation_files
from pare.reference import kit_gate, reference_net
plan, _ = simulation_files("sky130A", "{folder}")
senses, slews = kit_gate("sky130A")
net = reference_net("{case}", plan.setup, Path(plan.setup.netlist).read_text(), senses, slews[:1])
run = net.runs[("fall", slews[0])]
print(json.dumps({{"runs": len(net.runs), "pin": run.pin.delay, "sink": run.sinks["ld1:A"].delay,
                  "receiver": run.receivers["ld1:A"].delay, "slew": run.sinks["ld1:A"].slew}}))
"""


def test_one_net_runs_in_one_session(tmp_path):
    figures = in_a_process(RUN.format(folder=tmp_path, case=CASES / "sky130_030.toml"))
    assert figures["runs"] == 2
    # nor2_2 falls into 115.6 um of met1 and met2 and a clkbuf_4 pin, the sink just after the pin
    assert 0 < figures["pin"] < figures["sink"] < figures["pin"] + 2e-12
    assert figures["receiver"] > figures["sink"] + 100e-12 and figures["slew"] > 0


def test_a_deck_that_fails_names_the_net(tmp_path):
    text = (CASES / "sky130_030.toml").read_text().replace('"sky130_fd_sc_hd__clkbuf_4", "A"',
                                                          '"sky130_fd_sc_hd__nokit", "A"')
    (tmp_path / "sky130_030.toml").write_text(text.replace('spef = "sky130_030.spef"',
                                                           f'spef = "{CASES / "sky130_030.spef"}"'))
    with pytest.raises(AssertionError, match="sky130_030.*no .subckt sky130_fd_sc_hd__nokit"):
        in_a_process(RUN.format(folder=tmp_path, case=tmp_path / "sky130_030.toml"))


def test_cache_key_follows_the_case_files(tmp_path):
    class Setup:
        header = str(tmp_path / "header.spice")
        netlist = str(tmp_path / "cells.spice")
        init, vdd = (), 1.28
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    for name in ("sky130_030.toml", "sky130_030.spef"):
        (tmp_path / name).write_text((CASES / name).read_text())
    first = cache_key([tmp_path / "sky130_030.toml"], Setup, [1e-9], 50e-12)
    assert cache_key([tmp_path / "sky130_030.toml"], Setup, [1e-9], 50e-12) == first
    assert cache_key([tmp_path / "sky130_030.toml"], Setup, [2e-9], 50e-12) != first
    (tmp_path / "sky130_030.spef").write_text((CASES / "sky130_030.spef").read_text() + "\n")
    assert cache_key([tmp_path / "sky130_030.toml"], Setup, [1e-9], 50e-12) != first


# STEP CHECK

def net_of(name, pin, sink):
    return NetReference(name, {("rise", 1e-9): Run(Edge(pin, 1e-11), {"s": Edge(sink, 1e-11)}, {"s": Edge(1e-9, 1e-11)})})


def test_step_check_takes_the_worst_node_in_both_orders():
    fine = [net_of("a", 100e-12, 200e-12), net_of("b", 100e-12, 200e-12)]
    coarse = [net_of("a", 100.3e-12, 200e-12), net_of("b", 100e-12, 201.5e-12)]
    worst = step_check(coarse, fine)
    assert worst[0] == pytest.approx(1.5 / 1.0, rel=1e-9) and worst[3:5] == ("b", "s")
    assert step_check(coarse[::-1], fine[::-1])[3:5] == ("b", "s")
    # just past the 0.2 ps floor on a short delay, and just inside it
    assert step_check([net_of("a", 10.2001e-12, 200e-12)], [net_of("a", 10e-12, 200e-12)])[0] > 1.0
    assert step_check([net_of("a", 10.1999e-12, 200e-12)], [net_of("a", 10e-12, 200e-12)])[0] < 1.0
    with pytest.raises(SystemExit, match="net a has a 10 ps run and no 50 ps run"):
        step_check([], fine[:1])
