import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from pare.drivers import LEVELS, Arc, ArcResult, EdgeTable, PinCharge, Setup
from pare.library import (LibraryError, capacitance_limit, crossing_load, kit_groups, library_text,
                          receiver_capacitances, sdf_condition, slowest_energy, spelt, timing_tables)
from pare.liberty import Cell, Pin, Timing, kit_cells, kit_liberty, read_cells, read_header

ROOT = Path(__file__).resolve().parent.parent
SETUP = Setup("sky130A", "header.spice", "cells.spice", (), {}, 1.25, 0.2, 0.8, 1.0, 0.5)
SLEWS = np.array([10e-12, 100e-12])
LOADS = np.array([1e-15, 4e-15, 16e-15])     # the last is a driver-table load beyond the Liberty grid
GRID = (SLEWS, LOADS[:2])


def edge_table(arc, input_edge, output_edge, delay):
    """Crossings that put the delay threshold at `delay` and the 20/80 levels 0.3 delay either side."""
    crossings = np.zeros((2, 3, len(LEVELS)))
    for k, level in enumerate(LEVELS):
        crossings[:, :, k] = delay * (0.4 + 1.2 * level)
    energy = np.full((2, 3), 3e-15 if output_edge == "rise" else -1e-15)
    return EdgeTable(arc, input_edge, output_edge, SLEWS, LOADS, crossings, energy)


def result(arc, sense, rise_delay, fall_delay):
    rising_input = "rise" if sense == "positive_unate" else "fall"
    falling_input = "fall" if sense == "positive_unate" else "rise"
    outcome = ArcResult(arc, sense)
    outcome.tables["rise"] = edge_table(arc, rising_input, "rise", rise_delay)
    outcome.tables["fall"] = edge_table(arc, falling_input, "fall", fall_delay)
    for edge, charge in (("rise", 2.5e-15), ("fall", -2.0e-15)):
        outcome.charges[edge] = PinCharge(arc, edge, SLEWS, np.full(2, charge / 2), np.full(2, charge), None,
                                          np.array([0.3, 0.45]) * charge)
    return outcome


# the kit's arc set: S split by A0 with an SDF condition each and a group of both, A0 in one group
KIT_GROUPS = (Timing("S", "positive_unate", "combinational", "(!A0)", {}, "A0 == 1'b0"),
              Timing("S", "non_unate", "combinational", None, {}),
              Timing("S", "negative_unate", "combinational", "(A0)", {}, "A0 == 1'b1"),
              Timing("A0", "positive_unate", "combinational", None, {}))


def mux_cell(groups=KIT_GROUPS):
    pins = {"S": Pin("S", "input", None, None, None, None, None, ()),
            "A0": Pin("A0", "input", None, None, None, None, None, ()),
            "X": Pin("X", "output", "(!S*A0)+(S*A1)", None, None, None, None, tuple(groups))}
    return Cell("mux", 2.5, None, (), pins, ())


# two states of pin S, each slower than the other on one table entry
SLOW_RISE = np.array([[1.0, 2.0], [3.0, 4.0]]) * 1e-10
SLOW_FALL = np.array([[4.0, 1.0], [2.0, 3.0]]) * 1e-10


def mux_results():
    first = result(Arc("mux", "S", "X", (("A0", 0),)), "positive_unate", 1e-10, 2e-10)
    second = result(Arc("mux", "S", "X", (("A0", 1),)), "negative_unate", 2e-10, 1e-10)
    first.tables["rise"].crossings[:, :2, 24] = SLOW_RISE
    second.tables["rise"].crossings[:, :2, 24] = SLOW_FALL
    return [first, second, result(Arc("mux", "A0", "X", (("S", 0),)), "positive_unate", 1.5e-10, 1.5e-10)]


def folded_results():
    """mux_results with a second state of A0, slower on every entry, which the kit's one A0 group folds."""
    slower = result(Arc("mux", "A0", "X", (("S", 1),)), "positive_unate", 2.5e-10, 2.5e-10)
    return mux_results() + [slower]


def written(results):
    _, header = kit_liberty("sky130A")
    leakage = {(("S", 0), ("A0", 0)): 1e-13, (("S", 0), ("A0", 1)): 2e-13, (("S", 1), ("A0", 0)): 3e-13,
               (("S", 1), ("A0", 1)): 4e-13}
    return header, library_text("pare_test", header, SETUP, [(mux_cell(), results, leakage, GRID)],
                                "pare characterise --kit sky130A")


def values_of(text, group, occurrence=0):
    found = re.findall(group + r' \("[^"]+"\) \{\s*index_1 \("([^"]+)"\);\s*index_2 \("([^"]+)"\);\s*'
                       r'values \( \\\s*((?:"[^"]+",? *\\?\s*)+)\);', text)
    rows = re.findall(r'"([^"]+)"', found[occurrence][2])
    return np.array([[float(v) for v in row.split(",")] for row in rows])


# TABLES

def test_default_arc_takes_the_slower_state_entry_by_entry():
    figures = timing_tables([r.tables[e] for r in mux_results()[:2] for e in ("rise", "fall")], SETUP, GRID)
    assert figures["cell_rise"] == pytest.approx(np.maximum(SLOW_RISE, SLOW_FALL))
    reversed_order = timing_tables([r.tables[e] for r in mux_results()[1::-1] for e in ("rise", "fall")], SETUP,
                                   GRID)
    assert reversed_order["cell_rise"] == pytest.approx(figures["cell_rise"])


def test_driver_table_rows_below_the_liberty_grid_are_not_written():
    tables = list(mux_results()[0].tables.values())
    low = [EdgeTable(t.arc, t.input_edge, t.output_edge, np.concatenate([[1e-12], SLEWS]), LOADS,
                     np.concatenate([np.full((1, 3, len(LEVELS)), 9e-9), t.crossings]),
                     np.concatenate([np.zeros((1, 3)), t.energy])) for t in tables]
    figures = timing_tables(low, SETUP, GRID)
    assert figures["cell_rise"] == pytest.approx(tables[0].delay(SETUP)[:, :2])
    assert figures["cell_fall"] == pytest.approx(tables[1].delay(SETUP)[:, :2])
    with pytest.raises(LibraryError, match="slew 5e-11 is not in the sweep"):
        timing_tables(low, SETUP, (np.array([1e-11, 5e-11]), LOADS[:2]))


def test_each_group_takes_the_states_its_when_allows():
    groups = kit_groups(mux_cell(), "X", folded_results())
    states = [(group.related_pin, group.when, [r.arc.state for r in found]) for group, found in groups]
    assert states == [("S", "(!A0)", ["A0=0"]), ("S", None, ["A0=0", "A0=1"]), ("S", "(A0)", ["A0=1"]),
                      ("A0", None, ["S=0", "S=1"])]


def test_a_when_that_allows_no_characterised_state_is_an_error():
    groups = KIT_GROUPS[:3] + (Timing("A0", "positive_unate", "combinational", "(S)", {}),)
    with pytest.raises(LibraryError, match="no characterised state of A0 to X meets when"):
        kit_groups(mux_cell(groups), "X", mux_results())


def test_a_state_whose_sense_the_kit_denies_is_an_error():
    groups = (Timing("S", "negative_unate", "combinational", "(!A0)", {}),) + KIT_GROUPS[1:]
    with pytest.raises(LibraryError, match=r"mux S to X \(A0=0\) measured against the kit's negative_unate"):
        kit_groups(mux_cell(groups), "X", mux_results())


def test_a_characterised_pin_without_a_kit_group_is_an_error():
    with pytest.raises(LibraryError, match="the kit has no timing group of A0 to X"):
        kit_groups(mux_cell(KIT_GROUPS[:3]), "X", mux_results())


def test_a_sequential_group_is_refused():
    groups = KIT_GROUPS + (Timing("A0", "positive_unate", "rising_edge", None, {}),)
    with pytest.raises(LibraryError, match="A0 to X is a rising_edge arc"):
        kit_groups(mux_cell(groups), "X", mux_results())


def test_internal_power_without_when_holds_the_slowest_state_entry_by_entry():
    first, second = (r.tables["rise"] for r in mux_results()[:2])
    first.energy[:, :2] = [[1.0, 2.0], [3.0, 4.0]]
    second.energy[:, :2] = [[5.0, 6.0], [7.0, 8.0]]
    # SLOW_RISE is slower at the first entry only
    expected = np.where(SLOW_RISE > SLOW_FALL, first.energy[:, :2], second.energy[:, :2])
    assert slowest_energy([first, second], SETUP, GRID) == pytest.approx(expected)
    assert slowest_energy([second, first], SETUP, GRID) == pytest.approx(expected)


def test_written_library_reads_back(tmp_path):
    header, text = written(mux_results())
    path = tmp_path / "pare_test.lib"
    path.write_text(text)
    back = read_header(path)
    assert back.units == header.units
    assert back.thresholds == header.thresholds
    assert back.conditions == header.conditions
    cell = read_cells(path, ["mux"], back)["mux"]
    arcs = [(t.related_pin, t.when, t.timing_sense, t.sdf_cond) for t in cell.pins["X"].timing]
    assert arcs == [(t.related_pin, t.when, t.timing_sense, t.sdf_cond) for t in KIT_GROUPS]
    grid = cell.pins["X"].timing[0].tables["cell_rise"].indexes
    assert grid[0] == pytest.approx(SLEWS, rel=1e-6) and grid[1] == pytest.approx(LOADS[:2], rel=1e-6)
    assert cell.leakage_when == ("!S&!A0", "!S&A0", "S&!A0", "S&A0")


def test_written_tables_are_in_library_units():
    _, text = written(mux_results())
    # the kit's groups in its order: !A0, both, A0; cell_rise in ns
    assert values_of(text, "cell_rise", 0) == pytest.approx(SLOW_RISE * 1e9)
    assert values_of(text, "cell_rise", 1) == pytest.approx(np.maximum(SLOW_RISE, SLOW_FALL) * 1e9)
    assert values_of(text, "cell_rise", 2) == pytest.approx(SLOW_FALL * 1e9)
    # 20/80 transition of the made-up crossings is 1.2 x 0.6 x delay
    assert values_of(text, "fall_transition", 3) == pytest.approx(np.full((2, 2), 0.72 * 0.15))
    # energy in pJ (pF x V^2), leakage in nW, capacitance in pF
    assert values_of(text, "rise_power", 0) == pytest.approx(np.full((2, 2), 3e-3))
    assert "value : 0.0005;" in text and "cell_leakage_power : 0.0003125;" in text
    assert "rise_capacitance : 0.002;" in text and "fall_capacitance : 0.0016;" in text
    assert "max_capacitance : 0.004;" in text


def test_receiver_model_of_each_input_pin():
    _, text = written(mux_results())
    # C1 is half the charge over half of 1.25 V, C2 30% and 45% of it over 0.375 V, in pF
    groups = re.findall(r'(receiver_capacitance[12]_(?:rise|fall)) \("pare_mux_receiver"\) \{\s*index_1 \("([^"]+)"\);'
                        r'\s*values \("([^"]+)"\);', text)
    found = {(key, values) for key, _, values in groups}
    assert len(groups) == 8 and {index for _, index, _ in groups} == {"0.01, 0.1"}
    assert {("receiver_capacitance1_rise", "0.002, 0.002"), ("receiver_capacitance2_rise", "0.002, 0.003"),
            ("receiver_capacitance1_fall", "0.0016, 0.0016"), ("receiver_capacitance2_fall", "0.0016, 0.0024")} == found
    assert 'lu_table_template ("pare_mux_receiver") {\n        variable_1 : input_net_transition;' in text


def test_receiver_capacitance_is_the_mean_over_side_states_and_needs_both_edges():
    first, second = (r.charges["rise"] for r in mux_results()[:2])
    second.threshold = second.threshold * 3
    found = receiver_capacitances([first, second, *(r.charges["fall"] for r in mux_results()[:2])], SETUP, SLEWS)
    assert found["receiver_capacitance1_rise"] == pytest.approx([4e-15, 4e-15])
    with pytest.raises(LibraryError, match="mux pin S has no fall charge"):
        receiver_capacitances([first, second], SETUP, SLEWS)


def test_a_liberty_load_missing_from_the_sweep_is_an_error():
    results = mux_results()
    with pytest.raises(LibraryError, match="load 2e-15 is not in the sweep"):
        timing_tables([results[0].tables["rise"]], SETUP, (SLEWS, np.array([1e-15, 2e-15])))


def test_units_are_spelt_as_each_kit_gives_them():
    _, sky130 = kit_liberty("sky130A")
    _, ihp = kit_liberty("ihp-sg13g2")
    assert (spelt(sky130, "leakage_power_unit"), spelt(sky130, "current_unit")) == ("1nW", "1mA")
    assert (spelt(ihp, "leakage_power_unit"), spelt(ihp, "current_unit")) == ("1pW", "1uA")


# MAX_CAPACITANCE

LIMIT = 5e-9
GRID_LOADS = np.array([1e-15, 4e-15, 16e-15])


def slew_table(output_edge, transitions, cell="inv"):
    """An edge table whose 20/80 output slew is transitions[slew, load]."""
    transitions = np.asarray(transitions, dtype=float)
    crossings = np.zeros(transitions.shape + (len(LEVELS),))
    for k, level in enumerate(LEVELS):
        crossings[:, :, k] = 1e-10 + (level - 0.2) / 0.6 * transitions
    return EdgeTable(Arc(cell, "A", "Y"), "rise", output_edge, SLEWS, GRID_LOADS, crossings,
                     np.zeros(transitions.shape))


def test_max_capacitance_is_where_the_slew_table_reaches_the_limit():
    rise = slew_table("rise", [[1e-9, 3e-9, 9e-9], [2e-9, 4e-9, 10e-9]])
    fall = slew_table("fall", [[1e-9, 2e-9, 6e-9], [1e-9, 2e-9, 6e-9]])
    limit = capacitance_limit([rise, fall], SETUP, (SLEWS, GRID_LOADS), LIMIT, "inv Y")
    # the slower input slew reaches 5 ns a sixth of the way from 4 fF to 16 fF
    assert limit.load == pytest.approx(6e-15, rel=1e-12) and limit.reached
    assert limit.row == "inv A to Y, rise output, input slew 0.1 ns"
    slews = rise.transition(SETUP)[1]
    assert np.interp(limit.load, GRID_LOADS, slews) == pytest.approx(LIMIT, rel=1e-12)
    assert np.all([np.interp(limit.load, GRID_LOADS, row) <= LIMIT * (1 + 1e-12)
                   for table in (rise, fall) for row in table.transition(SETUP)])
    assert capacitance_limit([fall, rise], SETUP, (SLEWS, GRID_LOADS), LIMIT, "inv Y").row == limit.row


def test_max_capacitance_of_a_table_that_never_reaches_the_limit_is_its_last_load():
    fall = slew_table("fall", [[1e-9, 2e-9, 4.9e-9], [1e-9, 2e-9, 4.99e-9]])
    limit = capacitance_limit([fall], SETUP, (SLEWS, GRID_LOADS), LIMIT, "inv Y")
    assert (limit.load, limit.reached, limit.row) == (16e-15, False, "")


def test_a_slew_just_past_the_limit():
    assert crossing_load(GRID_LOADS, np.array([1e-9, 2e-9, 5e-9]), LIMIT) == 16e-15
    assert crossing_load(GRID_LOADS, np.array([1e-9, 2e-9, 5e-9 * (1 - 1e-12)]), LIMIT) is None
    assert crossing_load(GRID_LOADS, np.array([5e-9, 6e-9, 7e-9]), LIMIT) == 1e-15


def test_a_table_past_the_limit_at_its_first_load_is_an_error():
    rise = slew_table("rise", [[1e-9, 3e-9, 9e-9], [5.01e-9, 6e-9, 10e-9]])
    with pytest.raises(LibraryError, match=r"inv Y: inv A to Y, rise output, input slew 0.1 ns gives an output "
                                           r"slew of 5.01 ns at the first load 1 fF, past the limit of 5 ns"):
        capacitance_limit([rise], SETUP, (SLEWS, GRID_LOADS), LIMIT, "inv Y")


def test_written_limits_and_conditions():
    _, text = written(mux_results())
    assert "default_max_transition : 5;" in text
    assert text.count("max_transition : 5;") == 1 + 2 + 1
    assert 'sdf_cond : "A0 == 1\'b0";' in text and 'sdf_cond : "A0 == 1\'b1";' in text
    assert text.count("sdf_cond") == 2
    assert sdf_condition((("A1", 0), ("A2", 1))) == "A1 == 1'b0 && A2 == 1'b1"


# SDF CONDITIONS THROUGH OPENSTA

LIBRARIES = {"sky130A": "lib/pare_sky130hd_ss_n40C_1v28.lib", "ihp-sg13g2": "lib/pare_sg13g2_slow_1p08V_125C.lib"}
CONDITION_DESIGN = {"sky130A": ("sky130_fd_sc_hd__o21ai_1", ["A1", "A2", "B1"], "Y"),
                    "ihp-sg13g2": ("sg13g2_mux2_1", ["A0", "A1", "S"], "X")}


def run_sta(script, folder):
    sta = shutil.which("sta")
    assert sta, "OpenSTA (sta) is not on PATH"
    (folder / "run.tcl").write_text(script)
    run = subprocess.run([sta, "-no_init", "-no_splash", "-exit", "-threads", "1", "run.tcl"], cwd=folder,
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    return run.stdout + run.stderr


@pytest.mark.parametrize("kit", sorted(CONDITION_DESIGN))
def test_opensta_writes_the_kits_sdf_conds_from_the_committed_library(kit, tmp_path):
    cell, inputs, output = CONDITION_DESIGN[kit]
    ports = ", ".join(inputs + ["y"])
    (tmp_path / "one.v").write_text(
        f"module one ({ports});\n  input {', '.join(inputs)};\n  output y;\n"
        f"  {cell} u1 ({', '.join(f'.{pin}({pin})' for pin in inputs)}, .{output}(y));\nendmodule\n")
    log = run_sta(f"read_liberty {ROOT / LIBRARIES[kit]}\nread_verilog one.v\nlink_design one\n"
                  "write_sdf -no_timestamp one.sdf\n", tmp_path)
    assert "Warning" not in log, log
    written = re.findall(r"\(COND ([^\n(]+?)\s+\(IOPATH", (tmp_path / "one.sdf").read_text())
    shipped = [t.sdf_cond for t in kit_cells(kit, [cell])[cell].pins[output].timing if t.sdf_cond]
    assert sorted(written) == sorted(shipped)


# BESIDE THE KIT'S LIBRARY

def every_cell_netlist(cells):
    """A module with one instance of each cell, every input from a port and every output to one."""
    ports, body = [], []
    for k, cell in enumerate(cells.values()):
        connections = []
        for name, facts in cell.pins.items():
            port = f"p{k}_{name.lower()}"
            ports.append(port)
            body.append(f"  {'input' if facts.direction == 'input' else 'output'} {port};")
            connections.append(f".{name}({port})")
        body.append(f"  {cell.name} u{k} ({', '.join(connections)});")
    return f"module every ({', '.join(ports)});\n" + "\n".join(body) + "\nendmodule\n"


@pytest.mark.parametrize("kit", sorted(LIBRARIES))
@pytest.mark.parametrize("pare_first", [True, False])
def test_both_libraries_link_without_a_warning_in_either_order(kit, pare_first, tmp_path):
    ours = ROOT / LIBRARIES[kit]
    text = ours.read_text()
    cells = kit_cells(kit, re.findall(r'^    cell \("([^"]+)"\)', text, re.M))
    (tmp_path / "every.v").write_text(every_cell_netlist(cells))
    order = [ours, kit_liberty(kit)[0].path] if pare_first else [kit_liberty(kit)[0].path, ours]
    library = re.search(r'^library \("([^"]+)"\)', text, re.M).group(1)
    log = run_sta("".join(f"read_liberty {{{path}}}\n" for path in order) +
                  "read_verilog every.v\nlink_design every\n"
                  "foreach instance [get_cells *] {\n"
                  "  set cell [get_property $instance liberty_cell]\n"
                  "  puts \"LINKED [get_full_name $instance] [get_name [get_property $cell library]]\"\n"
                  "}\n", tmp_path)
    assert not re.search(r"Warning|Error", log), log
    linked = dict(re.findall(r"LINKED (\S+) (\S+)", log))
    assert len(linked) == len(cells)
    if pare_first:
        assert set(linked.values()) == {library}
