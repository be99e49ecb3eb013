import json
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from conftest import CASES
from benches.steps import StepsError, check_points, step_ratio
from pare.characterise import (OPTIONS, cell_grid, corner_name, driver_loads, driver_slews, process_word,
                               read_left_out, receiver_slews, simulation_files, with_midpoints)
from pare.drivers import ABSTOL, EDGE_STEPS, GMIN, OUTPUT_STEPS, CharacteriseError, Setup, edge_step
from pare.kits import model_header
from pare.liberty import OperatingConditions, kit_cells

ROOT = Path(__file__).resolve().parent.parent


def in_a_process(script):
    """Run a snippet in a fresh interpreter, because a process can start ngspice for one kit only."""
    result = subprocess.run([sys.executable, "-c", script], cwd=ROOT, capture_output=True, text=True, timeout=600,
                            env={**os.environ, "OMP_NUM_THREADS": "1", "PYTHONPATH": str(ROOT)})
    assert result.returncode == 0, result.stdout + result.stderr
    return json.loads(result.stdout.strip().splitlines()[-1])


# GRIDS

def test_midpoints_are_geometric():
    assert with_midpoints([1.0, 4.0, 16.0]) == pytest.approx([1.0, 2.0, 4.0, 8.0, 16.0])


def test_driver_loads_keep_the_liberty_loads_and_are_never_more_than_one_and_a_half_apart():
    loads = driver_loads([1e-15, 1.5e-15, 4e-15, 4.5e-15])
    assert loads[0] == 0.5e-15 and loads[-1] == pytest.approx(6.75e-15, rel=1e-12)
    assert all(np.any(loads == value) for value in (1e-15, 1.5e-15, 4e-15, 4.5e-15))
    assert np.all(np.diff(loads) > 0) and np.all(loads[1:] / loads[:-1] <= 1.5 * (1 + 1e-12))
    # 0.5 fF to 1 fF takes two intervals, 1.5 fF to 4 fF (2.67 times) three, and the top one more
    assert len(loads) == 9
    # a ratio of exactly 1.5 is kept, and a grid from 0.5 fF gains no bottom
    assert list(driver_loads([0.5e-15, 0.75e-15])) == pytest.approx([0.5e-15, 0.75e-15, 1.125e-15], rel=1e-15)
    assert len(driver_loads([0.5e-15, 0.75e-15 * (1 + 1e-9)])) == 4


def test_receiver_slews_run_past_both_ends_of_the_grid():
    assert receiver_slews([1e-9, 5e-9], 1e-9, 10e-9) == pytest.approx([5e-9 * 2 ** 0.5, 10e-9], rel=1e-12)
    assert receiver_slews([18.6e-12, 2.5074e-9], 10e-12, 3.6e-9) == pytest.approx(
        [10e-12, 10e-12 * 1.86 ** 0.5, 3.6e-9 * (2.5074 / 3.6) ** 0.5, 3.6e-9], rel=1e-12)
    with pytest.raises(CharacteriseError, match="do not reach past the grid"):
        receiver_slews([1e-9, 5e-9], 1e-9, 5e-9)
    with pytest.raises(CharacteriseError, match="do not reach past the grid"):
        receiver_slews([1e-9, 5e-9], 1.1e-9, 10e-9)


def test_driver_slews_reach_down_to_one_picosecond():
    slews = driver_slews(np.array([18.6e-12, 100e-12]))
    assert slews == pytest.approx([1e-12, 18.6e-12 ** (1 / 3) * 1e-8, 18.6e-12 ** (2 / 3) * 1e-4, 18.6e-12, 100e-12],
                                  rel=1e-12)
    assert np.all(slews[1:4] / slews[:3] <= 10 ** 0.5 * (1 + 1e-12))
    # a grid that starts at the bottom gains nothing, one just above it gains the bottom alone
    assert list(driver_slews(np.array([1e-12, 1e-11]))) == [1e-12, 1e-11]
    assert driver_slews(np.array([1.01e-12, 1e-11])) == pytest.approx([1e-12, 1.01e-12, 1e-11])


def test_cell_grid_holds_the_kit_grid():
    cell = kit_cells("sky130A", ["sky130_fd_sc_hd__nor2_2"])["sky130_fd_sc_hd__nor2_2"]
    shipped = cell.pins["Y"].timing[0].tables["cell_rise"].indexes
    slews, loads = cell_grid(cell)
    assert (len(slews), len(loads)) == (13, 13)
    assert slews[::2] == pytest.approx(shipped[0], rel=1e-12) and loads[::2] == pytest.approx(shipped[1], rel=1e-12)


# STEP LIMIT

SETUP = Setup("sky130A", "header.spice", "cells.spice", (), {}, 1.25, 0.2, 0.8, 1.0, 0.5)


def test_step_limit_follows_the_input_ramp_and_the_output_edge():
    # a fast input: the ramp and the edge together
    assert edge_step(SETUP, 60e-12, 1e-9) == pytest.approx((100e-12 + 1e-9) / EDGE_STEPS, rel=1e-12)
    # a slow input: the output edge alone sets it, just past the point where the two meet
    meet = 1e-9 * (EDGE_STEPS / OUTPUT_STEPS - 1)
    assert edge_step(SETUP, meet * 0.6 * 0.999, 1e-9) < 1e-9 / OUTPUT_STEPS
    assert edge_step(SETUP, meet * 0.6 * 1.001, 1e-9) == pytest.approx(1e-9 / OUTPUT_STEPS, rel=1e-12)
    # a quarter of the limit
    assert edge_step(SETUP, 60e-12, 1e-9, EDGE_STEPS * 4) == pytest.approx(edge_step(SETUP, 60e-12, 1e-9) / 4)


def test_step_ratio_against_the_finer_run():
    fine = np.array([[100e-12, 10e-12], [1e-9, 2e-9]])
    # 0.5% of 1 ns is 5 ps; 0.2 ps holds below 40 ps
    assert step_ratio(fine + [[0, 0], [5e-12, 0]], fine)[0] == pytest.approx(1.0)
    assert step_ratio(fine + [[0, 0], [5.01e-12, 0]], fine)[0] > 1.0
    assert step_ratio(fine + [[0, 0.2e-12], [0, 0]], fine) == (pytest.approx(1.0), (0, 1))
    assert step_ratio(fine + [[0, 0.21e-12], [0, 0]], fine)[0] > 1.0
    # the worst entry in both orders
    early = fine + [[0.1e-12, 0], [0, 9e-12]]
    late = fine + [[0, 0], [9e-12, 0.1e-12]]
    assert step_ratio(early, fine) == (pytest.approx(0.9), (1, 1))
    assert step_ratio(late, fine) == (pytest.approx(1.8), (1, 0))


@pytest.mark.parametrize("coarse, fine", [([[1.0]], [[1.0, 2.0]]), ([], []), ([[np.nan]], [[1.0]]),
                                          ([[1.0]], [[np.inf]])])
def test_step_ratio_refuses_garbled_tables(coarse, fine):
    with pytest.raises(StepsError):
        step_ratio(coarse, fine)


def test_check_points_take_both_ends_of_both_axes():
    slews, loads = check_points((np.array([10e-12, 100e-12, 1e-9]), np.array([1e-15, 10e-15, 100e-15])))
    assert slews == pytest.approx([1e-12, 10e-12, 100e-12, 1e-9])
    assert loads[0] == 0.5e-15 and loads[-1] == pytest.approx(150e-15) and len(set(loads)) == 4


# CORNERS

def test_corner_names_and_process():
    assert corner_name("sky130A", OperatingConditions("ss_n40C_1v28", 1, 1.28, -40)) == "ss_n40C_1v28"
    assert corner_name("ihp-sg13g2", OperatingConditions("sg13g2_stdcell_slow_1p08V_125C", 1, 1.08, 125)) == \
        "slow_1p08V_125C"
    assert process_word("ss_n40C_1v28") == "ss" and process_word("slow_1p08V_125C") == "ss"
    assert process_word("fast_1p65V_m40C") == "ff"
    with pytest.raises(CharacteriseError, match="process word"):
        process_word("nokit_1v28")


def test_simulation_files_are_the_corner_header(tmp_path):
    plan, _ = simulation_files("sky130A", tmp_path)
    assert (plan.corner, plan.process, plan.library) == ("ss_n40C_1v28", "ss", "pare_sky130hd_ss_n40C_1v28")
    assert (tmp_path / "header.spice").read_text() == model_header("sky130A", "ss_n40C_1v28", "ss", -40, 1.28,
                                                                   OPTIONS)
    assert f"gmin={GMIN:g} abstol={ABSTOL:g}" in (tmp_path / "header.spice").read_text()
    assert (plan.setup.vdd, plan.setup.slew_lower, plan.setup.slew_upper, plan.setup.delay_threshold) == \
        (1.28, 0.2, 0.8, 0.5)
    assert (tmp_path / "cells.spice").read_text().count(".subckt") == 4
    with pytest.raises(Exception, match="nokit"):
        simulation_files("nokit", tmp_path)


def test_gmin_and_abstol_are_those_of_the_cells_configurations():
    for config in ("pare_cells_sky130", "pare_cells_ihp"):
        with open(ROOT / "signoff" / f"{config}.toml", "rb") as stream:
            options = tomllib.load(stream)["spice"]["options"]
        assert options == OPTIONS == "gmin=1e-16 abstol=1e-16"
    assert (GMIN, ABSTOL) == (1e-16, 1e-16)


# LEFT-OUT LIST

def test_left_out_list(tmp_path):
    path = tmp_path / "left_out.csv"
    path.write_text("# comment\nkit,cell,arc,error,source\nsky130A,sky130_fd_sc_hd__o21ai_1,,31%,report.json\n")
    assert read_left_out(path)[0]["cell"] == "sky130_fd_sc_hd__o21ai_1"
    path.write_text("kit,cell,arc,error\nsky130A,x,,1%\n")
    with pytest.raises(CharacteriseError, match="is not kit, cell, arc, error, source"):
        read_left_out(path)
    with pytest.raises(CharacteriseError, match="does not exist"):
        read_left_out(tmp_path / "absent.csv")
    assert read_left_out(ROOT / "lib" / "left_out.csv") == []


# NGSPICE RUNS OF THE KIT

LEAKAGE = """
import json
from pare.characterise import simulation_files
from pare.drivers import ARCS, arc_deck, state_currents
from pare.kits import model_header
from pare.liberty import kit_cells
from pare.ngspice import Circuit
from pathlib import Path
import tempfile, dataclasses
folder = Path(tempfile.mkdtemp())
plan, header = simulation_files("{kit}", folder)
netlist = (folder / "cells.spice").read_text()
conditions = header.conditions
lower = folder / "lower_gmin.spice"
lower.write_text(model_header("{kit}", plan.corner, plan.process, conditions.temperature, conditions.voltage,
                              "gmin={gmin:g} abstol={abstol:g}"))
arcs = {{arc.cell: arc for arc in reversed(ARCS["{kit}"])}}
cells = kit_cells("{kit}", list(arcs))
moves = {{}}
for name, cell in cells.items():
    inputs = [p for p, pin in cell.pins.items() if pin.direction == "input"]
    found = []
    for setup in (plan.setup, dataclasses.replace(plan.setup, header=str(lower))):
        with Circuit(name, arc_deck(arcs[name], setup, netlist), setup.init) as circuit:
            found.append(state_currents(circuit, arcs[name], setup, inputs))
    for state, current in found[0].items():
        moves[name + " " + str(state)] = [current, found[1][state]]
print(json.dumps(moves))
"""


@pytest.mark.parametrize("kit, states", [("sky130A", 2 + 4 + 8 + 2), ("ihp-sg13g2", 2 + 4 + 8 + 2 + 4)])
def test_every_leakage_state_holds_when_gmin_is_divided_by_ten(kit, states):
    moves = in_a_process(LEAKAGE.format(kit=kit, gmin=GMIN / 10, abstol=ABSTOL))
    assert len(moves) == states
    for state, (configured, lower) in moves.items():
        assert configured > 0, state
        assert abs(lower - configured) / configured < 0.05, f"{state}: {configured:.4g} A against {lower:.4g} A"


SWEEP = """
import json
import numpy as np
from pare.characterise import simulation_files, cell_grid
from pare.drivers import ARCS, characterise_arc
from pathlib import Path
import tempfile
folder = Path(tempfile.mkdtemp())
plan, header = simulation_files("sky130A", folder)
netlist = (folder / "cells.spice").read_text()
arc = [a for a in ARCS["sky130A"] if a.cell == "sky130_fd_sc_hd__inv_1"][0]
result = characterise_arc(arc, "(!A)", plan.setup, netlist, [20e-12, 200e-12], [1e-15, 10e-15], ["A"])
out = {{}}
for edge, table in result.tables.items():
    out[edge] = {{"delay": table.delay(plan.setup).tolist(), "slew": table.transition(plan.setup).tolist(),
                 "energy": table.energy.tolist(), "input": table.input_edge,
                 "ordered": bool(np.all(np.diff(table.crossings, axis=2) > 0))}}
out["charges"] = {{edge: [c.threshold.tolist(), c.full.tolist()] for edge, c in result.charges.items()}}
out["parts"] = {{edge: [[c.capacitance(s, plan.setup, "n"), c.capacitance2(s, plan.setup, "n")] for s in c.slews]
                for edge, c in result.charges.items()}}
out["leakage"] = [[str(state), current] for state, current in result.leakage.items()]
print(json.dumps(out))
"""


def test_small_sweep_of_the_inverter():
    out = in_a_process(SWEEP.format())
    assert out["rise"]["input"] == "fall" and out["fall"]["input"] == "rise"
    for edge in ("rise", "fall"):
        delay, slew = np.array(out[edge]["delay"]), np.array(out[edge]["slew"])
        assert out[edge]["ordered"]
        assert np.all(delay > 0) and np.all(slew > 0)
        assert np.all(np.diff(delay, axis=1) > 0) and np.all(np.diff(slew, axis=1) > 0)
        assert np.all(np.isfinite(out[edge]["energy"]))
    # a rising input takes charge in, a falling one gives it back, about 1.7 fF over the swing
    rise_threshold, rise_full = out["charges"]["rise"]
    fall_threshold, fall_full = out["charges"]["fall"]
    assert all(1.0e-15 * 1.28 < q < 2.5e-15 * 1.28 for q in rise_full)
    assert all(-2.5e-15 * 1.28 < q < -1.0e-15 * 1.28 for q in fall_full)
    assert all(0 < q < full for q, full in zip(rise_threshold, rise_full))
    # at 200 ps the output falls while the input rises from 50% to 80%, so its Miller charge makes C2 the
    # larger; both parts stay within a factor of two of the pin's charge over the swing
    c1, c2 = out["parts"]["rise"][1]
    assert c2 > 1.05 * c1
    for edge, full in (("rise", rise_full), ("fall", fall_full)):
        for (c1, c2), q in zip(out["parts"][edge], full):
            assert 0.5 < c1 / abs(q / 1.28) < 2 and 0.5 < c2 / abs(q / 1.28) < 2
    # both states leak, the output low state (A high) more, as the kit's inverter does at this corner
    leakage = dict(out["leakage"])
    assert list(leakage) == ["(('A', 0),)", "(('A', 1),)"]
    assert 0 < leakage["(('A', 0),)"] < leakage["(('A', 1),)"] < 1e-12


UNSETTLED = """
import pare.drivers as drivers
from pare.characterise import simulation_files
from pare.drivers import ARCS, characterise_arc
from pare.ngspice import NgspiceError
from pathlib import Path
import tempfile
folder = Path(tempfile.mkdtemp())
plan, header = simulation_files("sky130A", folder)
netlist = (folder / "cells.spice").read_text()
arc = [a for a in ARCS["sky130A"] if a.cell == "sky130_fd_sc_hd__inv_1"][0]
drivers.TRIES = 1
drivers.FIRST_STOP = 1e-12
try:
    characterise_arc(arc, "(!A)", plan.setup, netlist, [20e-12], [1e-15], ["A"])
except NgspiceError as error:
    print('"' + str(error).splitlines()[0] + '"')
"""


def test_a_run_that_never_settles_names_arc_edge_slew_and_load():
    message = in_a_process(UNSETTLED.format())
    assert "sky130_fd_sc_hd__inv_1 A to Y" in message
    assert "fall output, slew 0.02 ns, load 2 fF" in message and "has not settled" in message


NO_START_UP = """
import json
from pathlib import Path
import tempfile
from pare.characterise import simulation_files
from pare.drivers import ARCS, arc_deck
from pare.ngspice import Circuit, NgspiceError
folder = Path(tempfile.mkdtemp())
plan, header = simulation_files("ihp-sg13g2", folder)
arc = ARCS["ihp-sg13g2"][0]
try:
    with Circuit(arc.name, arc_deck(arc, plan.setup, (folder / "cells.spice").read_text())) as circuit:
        circuit.operating_point(["out"])
    print(json.dumps("no error"))
except NgspiceError as error:
    print(json.dumps(str(error)))
"""


def test_ihp_session_without_the_psp_modules_is_an_error():
    message = in_a_process(NO_START_UP)
    assert message.startswith("net sg13g2_buf_8 A to X: loading the deck failed")
    assert "Unknown model type psp103va" in message
    assert "Unable to find definition of model x1.xn0:sg13g2_lv_nmos_psp" in message
