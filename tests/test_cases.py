import filecmp

import numpy as np
import pytest

from conftest import CASES
from pare.cases import (LAYER_PAIRS, LENGTHS, MAX_SINKS, CaseError, assign_drivers, default_plan, generate, kit_cells,
                        load_case, on_grid, read_index, route_steps, write_cases)
from pare.drivers import ARCS, Arc
from pare.elmore import elmore_downstream
from pare.kits import kit
from pare.playback import deck_elements, playback_deck
from pare.spef import read_spef
from pare.step import check_elmore_bound, check_monotone, step_response
from pare.tech import kit_technology
from pare.tree import build_tree
from pare.wires import ViaCut, Wire, WireError, cut_route, sections

INDEX = read_index(CASES / "index.csv")


ROOT = CASES.parent.parent


@pytest.fixture(scope="module")
def technologies():
    return {name: kit_technology(name) for name in LAYER_PAIRS}


@pytest.fixture(scope="module")
def cells():
    return {name: kit_cells(name, ROOT / "lib") for name in LAYER_PAIRS}


# CUTTER

def test_sections_at_the_pitch():
    assert sections(5.0, 5.0) == 1
    assert sections(5.0 * (1 + 1e-6), 5.0) == 2
    assert sections(0.1, 5.0) == 1
    assert sections(5000.0, 5.0) == 1000
    for length, pitch in ((0.0, 5.0), (-1.0, 5.0), (1.0, 0.0)):
        with pytest.raises(WireError, match="not positive"):
            sections(length, pitch)


def test_cut_route_keeps_totals_and_puts_each_section_capacitance_at_its_far_end():
    wire = Wire("a", "b", "met1", 10.0, 2.0, 3e-17)
    names = iter(["n1", "n2"])
    resistors, capacitors = cut_route([wire], [ViaCut("b", "c", "via", 4.5)], 4.0, lambda k: next(names))
    assert [row[1:3] for row in resistors] == [["a", "n1"], ["n1", "n2"], ["n2", "b"], ["b", "c"]]
    assert [row[3] for row in resistors] == pytest.approx([20 / 3] * 3 + [4.5])
    assert [row[1] for row in capacitors] == ["n1", "n2", "b"]
    assert sum(row[2] for row in capacitors) == pytest.approx(3e-16, rel=1e-15)


# GENERATED CASES

def test_committed_cases_are_what_the_generator_writes(tmp_path, technologies, cells):
    write_cases(tmp_path, default_plan(), technologies, cells)
    written = sorted(path.name for path in tmp_path.iterdir())
    committed = sorted(path.name for path in CASES.iterdir() if path.name in written)
    assert written == committed
    match, mismatch, errors = filecmp.cmpfiles(tmp_path, CASES, written, shallow=False)
    assert not mismatch and not errors


@pytest.mark.parametrize("direction", [np.inf, -np.inf], ids=["up", "down"])
def test_cases_are_the_same_when_exp_and_log_move_by_one_unit_in_the_last_place(tmp_path, technologies, cells,
                                                                              monkeypatch, direction):
    # another host's numpy kernels may round exp and log the other way
    exact_exp, exact_log = np.exp, np.log
    monkeypatch.setattr(np, "exp", lambda x: np.nextafter(exact_exp(x), direction))
    monkeypatch.setattr(np, "log", lambda x: np.nextafter(exact_log(x), direction))
    assert np.exp(1.0) != exact_exp(1.0)
    write_cases(tmp_path, default_plan(), technologies, cells)
    written = sorted(path.name for path in tmp_path.iterdir())
    match, mismatch, errors = filecmp.cmpfiles(tmp_path, CASES, written, shallow=False)
    assert not mismatch and not errors


def test_route_lengths_are_whole_grid_steps(technologies):
    for plan in default_plan()[::9]:
        description = generate(plan, technologies[plan.kit])
        for wire in description["wires"]:
            steps = round(wire.length / 0.005)
            assert steps >= 1 and wire.length == on_grid(steps, 0.005) == steps * 5 / 1000
        assert description["length"] == on_grid(round(description["length"] / 0.005), 0.005)


def test_a_segment_below_half_a_grid_step_is_kept_at_one_step():
    points = [(0.0, 0.0), (1.0, 0.0), (1.0, 0.0004), (1.0, 0.5)]
    segments = [(0, 1), (1, 2), (2, 3)]
    # scaled by 5 um: 5 um, 0.002 um (below half of 0.005) and 2.498 um
    assert route_steps(points, segments, 5.0, 0.005) == [1000, 1, 500]
    assert on_grid(1, 0.005) == 0.005
    with pytest.raises(CaseError, match="not a whole count of nm"):
        on_grid(1, 0.0025)


def test_generation_is_fixed_by_the_seed(technologies):
    plan = default_plan()[3]
    first, second = generate(plan, technologies[plan.kit]), generate(plan, technologies[plan.kit])
    assert first == second


def test_index_covers_the_specification():
    assert len(INDEX) == len(default_plan())
    for kit_name in LAYER_PAIRS:
        rows = [row for row in INDEX if row["kit"] == kit_name]
        assert sum(row["role"] == "unseen" for row in rows) == 40
        assert {int(row["sinks"]) for row in rows} == set(range(1, MAX_SINKS + 1))
        lengths = [float(row["length_um"]) for row in rows]
        # routes are drawn inside LENGTHS and their points snapped to the 0.005 um grid
        assert LENGTHS[0] - 0.1 <= min(lengths) < 20.0 and 2000.0 < max(lengths) <= LENGTHS[1] + 0.1
        nodes = [int(row["nodes"]) for row in rows]
        assert any(2000 <= n <= 4000 for n in nodes) and any(15000 <= n <= 20000 for n in nodes)
        # the short net is drawn at 10 um and its points snapped to the grid
        short = [row for row in rows if row["role"] == "unseen" and row["sinks"] == "8"
                 and abs(float(row["length_um"]) - 10.0) < 0.1]
        assert len(short) == 1


@pytest.mark.parametrize("row", INDEX, ids=[row["name"] for row in INDEX])
def test_every_case_builds_and_its_deck_names_its_route(row):
    case = load_case(CASES / f"{row['name']}.toml")
    assert (case.kit, case.role) == (row["kit"], row["role"])
    assert {wire.layer for wire in case.wires} <= set(kit(case.kit).layers)
    tree = build_tree(read_spef(case.spef).nets[0], case.driver_resistance)
    assert tree.size - 1 == int(row["nodes"])
    assert len(tree.sinks) == int(row["sinks"])

    # the deck's own cut holds the same totals as PARE's
    resistors, capacitors, _ = deck_elements(case)
    assert sum(c[2] for c in capacitors) == pytest.approx(tree.capacitance.sum(), rel=1e-9)
    assert sum(r[3] for r in resistors) == pytest.approx(tree.resistance[2:].sum(), rel=1e-9)
    assert set(playback_deck(case)[1]) <= set(tree.names)


@pytest.mark.parametrize("row", INDEX, ids=[row["name"] for row in INDEX])
def test_every_case_is_monotone_and_below_elmore(row):
    case = load_case(CASES / f"{row['name']}.toml")
    tree = build_tree(read_spef(case.spef).nets[0], case.driver_resistance)
    response = step_response(tree)
    monotone = check_monotone(response)
    assert monotone.hypotheses.hold, f"net {case.name}: {monotone.hypotheses}"
    assert monotone.passed, (f"net {case.name}: node {monotone.node} falls by {monotone.worst_decrease:.3g}, "
                             f"above {monotone.tolerance:.3g}")
    bound = check_elmore_bound(tree, elmore_downstream(tree), response.delay())
    assert bound.passed, f"net {case.name}: nodes above their Elmore delay {bound.failures[:3]}"


def test_vias_leave_uncharged_nodes():
    uncharged = 0
    for row in INDEX[:20]:
        tree = build_tree(read_spef(CASES / f"{row['name']}.spef").nets[0], 1000.0)
        uncharged += int(np.sum(tree.capacitance[1:] == 0))
    assert uncharged > 20


# DRIVERS AND RECEIVERS

def test_every_arc_drives_four_unseen_nets_within_its_max_capacitance(cells):
    for kit_name in LAYER_PAIRS:
        rows = [row for row in INDEX if row["kit"] == kit_name]
        limits = {arc.name: limit for arc, limit in cells[kit_name].drivers}
        assert len(limits) == {"sky130A": 8, "ihp-sg13g2": 10}[kit_name]
        unseen = [row["driver"] for row in rows if row["role"] == "unseen"]
        assert {name: unseen.count(name) >= 4 for name in limits} == dict.fromkeys(limits, True)
        pins = {(arc.cell, arc.pin) for arc, _ in cells[kit_name].receivers}
        seen = set()
        for row in rows:
            case = load_case(CASES / f"{row['name']}.toml")
            assert case.driver_arc.name == row["driver"] and case.driver_arc.drives_nets is True
            assert case.driver == f"drv:{case.driver_arc.output}"
            wire = sum(w.capacitance * w.length for w in case.wires)
            receivers = dict((arc, load) for arc, load in cells[kit_name].receivers)
            load = wire + sum(receivers[next(a for a in receivers if (a.cell, a.pin) == (arc.cell, arc.pin))]
                              for arc in case.receivers.values())
            assert float(row["load_ff"]) == pytest.approx(load * 1e15, abs=1e-3)
            assert load <= limits[case.driver_arc.name]
            assert all(sink.endswith(":" + arc.pin) for sink, arc in case.receivers.items())
            if row["role"] == "unseen":
                seen |= {(arc.cell, arc.pin) for arc in case.receivers.values()}
            pins_of_spef = {pin.name: pin.cell for pin in read_spef(case.spef).nets[0].pins}
            assert pins_of_spef == {case.driver: case.driver_arc.cell} | {
                sink: arc.cell for sink, arc in case.receivers.items()}
        assert seen == pins


def test_side_states_for_the_liberty_alone_drive_no_net(cells):
    held = [arc for kit_name in ARCS for arc in ARCS[kit_name] if not arc.drives_nets]
    assert [arc.name for arc in held] == ["sky130_fd_sc_hd__o21ai_1 B1 to Y (A1=1 A2=1)",
                                          "sg13g2_mux2_1 A0 to X (A1=1 S=0)", "sg13g2_mux2_1 A1 to X (A0=1 S=1)"]
    assert not {arc for arc in held} & {arc for kit in cells.values() for arc, _ in kit.drivers}


STRONG, WEAK = Arc("buf", "A", "X"), Arc("nand", "A", "Y", (("B", 1),))


def test_drivers_go_in_turn_among_those_that_hold_the_load():
    drivers = [(STRONG, 100e-15), (WEAK, 10e-15)]
    loads = [("a", 5e-15), ("b", 5e-15), ("c", 50e-15), ("d", 5e-15), ("e", 10e-15)]
    assert assign_drivers(loads, drivers) == [STRONG, WEAK, STRONG, WEAK, STRONG]
    assert assign_drivers(loads, drivers[::-1]) == [WEAK, STRONG, STRONG, WEAK, WEAK]


def test_a_load_just_past_every_limit_is_named():
    drivers = [(STRONG, 100e-15), (WEAK, 10e-15)]
    assert assign_drivers([("n", 100e-15)], drivers) == [STRONG]
    with pytest.raises(CaseError, match=r"net n: its load of 100 fF is above the max_capacitance of every arc, "
                                        r"100 fF at most \(buf A to X\)"):
        assign_drivers([("n", 100e-15 * (1 + 1e-9))], drivers)


# GARBLED INPUT

def test_garbled_index(tmp_path):
    path = tmp_path / "index.csv"
    text = (CASES / "index.csv").read_text()
    path.write_text(text.replace(",fit,", ",train,", 1))
    with pytest.raises(CaseError, match="role 'train'"):
        read_index(path)
    path.write_text(text.replace("nodes", "size"))
    with pytest.raises(CaseError, match="not a case index"):
        read_index(path)


def test_garbled_wire_row(tmp_path):
    source = CASES / "sky130_001.toml"
    text = source.read_text()
    first = next(line for line in text.splitlines() if line.startswith('    ["sky130_001:'))
    path = tmp_path / "broken.toml"
    path.write_text(text.replace(first, first.replace('"met3", ', "").replace('"met2", ', "")))
    with pytest.raises(CaseError, match="wire .* is not"):
        load_case(path)


@pytest.mark.parametrize("old, new, match", [
    ('driver_arc = ["sky130_fd_sc_hd__nor2_2", "A", "Y", [["B", 0]]]',
     'driver_arc = ["sky130_fd_sc_hd__nor2_2", "A", [["B", 0]]]', "is not .cell, pin, output"),
    ('driver_arc = ["sky130_fd_sc_hd__nor2_2", "A", "Y", [["B", 0]]]',
     'driver_arc = ["sky130_fd_sc_hd__nor2_2", "A", "Y", [["B", 2]]]', "is not .cell, pin, output"),
    ('    ["ld1:A", ["sky130_fd_sc_hd__clkbuf_4", "A", "X", []]],\n', "", "have no receiver"),
    ('["ld1:A", ["sky130_fd_sc_hd__clkbuf_4"', '["ld9:A", ["sky130_fd_sc_hd__clkbuf_4"', "at a sink of the net"),
])
def test_garbled_driver_or_receiver(tmp_path, old, new, match):
    text = (CASES / "sky130_030.toml").read_text()
    assert old in text
    path = tmp_path / "broken.toml"
    path.write_text(text.replace(old, new))
    with pytest.raises(CaseError, match=match):
        load_case(path)
