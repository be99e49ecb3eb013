import dataclasses
import re
from pathlib import Path

import pytest

from pare.kits import KitError
from pare.liberty import (THRESHOLDS, LibertyError, Sequential, choose_corner, kit_cells, kit_liberty,
                          liberty_files, library_cells, read_cells, read_header)

KITS = ("sky130A", "ihp-sg13g2")
CORNERS = {
    "sky130A": ("sky130_fd_sc_hd__ss_n40C_1v28", 1.28, -40.0),
    "ihp-sg13g2": ("sg13g2_stdcell_slow_1p08V_125C", 1.08, 125.0),
}
CELLS = {    # the driver cells and the inverter of each kit
    "sky130A": ("sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__nor2_2", "sky130_fd_sc_hd__o21ai_1",
                "sky130_fd_sc_hd__inv_1"),
    "ihp-sg13g2": ("sg13g2_buf_8", "sg13g2_nand2b_1", "sg13g2_mux2_1", "sg13g2_inv_1"),
}
NOR2 = {"sky130A": "sky130_fd_sc_hd__nor2_2", "ihp-sg13g2": "sg13g2_nor2_2"}
UNIT_WORDS = {    # unit spellings of the shipped headers, read independently of pare.liberty
    "1ns": 1e-9, "1V": 1.0, "1mA": 1e-3, "1uA": 1e-6, "1nW": 1e-9, "1pW": 1e-12, "1kohm": 1e3,
    "pf": 1e-12, "ff": 1e-15,
}
FIELDS = {    # every field name that a Cell may hold
    "name", "area", "cell_footprint", "pg_pins", "pg_type", "voltage_name", "pins", "direction", "function",
    "related_power_pin", "related_ground_pin", "max_capacitance", "max_transition", "timing", "related_pin",
    "timing_sense", "timing_type", "when", "sdf_cond", "tables", "template", "variables", "indexes", "leakage_when",
    "cell_rise", "cell_fall", "rise_transition", "fall_transition",
    "sequential", "kind", "clocked_on", "next_state", "enable", "data_in", "clear", "preset",
}

TINY = """\
/* a small library for the error cases */
library (tiny) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, ff);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.9;
  operating_conditions (tiny_0v90) {
    process : 1;
    temperature : 25;
    voltage : 0.9;
  }
  default_operating_conditions : tiny_0v90;
  voltage_map (VDD, 0.9);
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  cell (tiny_inv) {
    area : 1.5;
    leakage_power () {
      value : 3.0;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.05;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          index_1 ("0.01, \\
                    0.1");
          index_2 ("0.001, 0.01");
          values ("0.1, 0.2", \\
                  "0.3, 0.4");
        }
      }
    }
  }
}
"""


# HELPERS

def tiny(tmp_path, old=None, new=None, name="tiny.lib"):
    """TINY written to tmp_path, with the first line holding old replaced by new, and that line's number."""
    lines = TINY.split("\n")
    number = None
    if old is not None:
        number = next(i for i, line in enumerate(lines) if old in line)
        lines[number] = lines[number].replace(old, new)
        number += 1
    path = tmp_path / name
    path.write_text("\n".join(lines))
    return path, number


def head_text(path):
    with open(path) as stream:
        text = stream.read(1 << 18)
    return text[:re.search(r"^\s*cell\s*\(", text, re.M).start()]


def simple_value(text, name):
    return re.search(rf"^\s*{name}\s*:\s*\"?([^\";\s]+)\"?\s*;", text, re.M).group(1)


def field_names(value):
    if dataclasses.is_dataclass(value):
        value = dataclasses.asdict(value)
    if isinstance(value, dict):
        return set(value).union(*(field_names(item) for item in value.values()))
    if isinstance(value, (list, tuple)):
        return set().union(*(field_names(item) for item in value))
    return set()


@pytest.fixture(scope="module", params=KITS)
def shipped(request):
    corner, header = kit_liberty(request.param)
    cells = read_cells(corner.path, list(dict.fromkeys(CELLS[request.param] + (NOR2[request.param],))), header)
    return request.param, corner, header, cells


# CORNER

def test_corner_is_the_lowest_voltage(shipped):
    name, corner, header, _ = shipped
    library, voltage, temperature = CORNERS[name]
    assert corner.library == header.library == library
    assert Path(corner.path).name == library + ".lib"
    assert corner.conditions.voltage == header.conditions.voltage == voltage
    assert corner.conditions.temperature == header.conditions.temperature == temperature
    assert header.nom_voltage == voltage

    voltages = {}
    for path in liberty_files(name):
        found = re.search(r"operating_conditions\s*\([^)]*\)\s*\{[^}]*?\bvoltage\s*:\s*([-\d.eE+]+)",
                          head_text(path))
        voltages[str(path)] = float(found.group(1))
    lowest = min(voltages.values())
    assert [path for path, value in voltages.items() if value == lowest] == [corner.path]


def test_corner_is_chosen_by_content_not_name(tmp_path):
    low, _ = tiny(tmp_path, "    voltage : 0.9;", "    voltage : 1.5;", name="tiny_0v90.lib")
    high, _ = tiny(tmp_path, "    voltage : 0.9;", "    voltage : 0.8;", name="tiny_1v50.lib")
    corner = choose_corner([low, high])
    assert corner.path == str(high)
    assert corner.conditions.voltage == 0.8


def test_tied_lowest_voltage_is_refused(tmp_path):
    first, _ = tiny(tmp_path, name="first.lib")
    second, _ = tiny(tmp_path, "temperature : 25;", "temperature : 125;", name="second.lib")
    with pytest.raises(LibertyError, match="second.lib has the same lowest voltage") as error:
        choose_corner([first, second])
    assert "first.lib" in str(error.value)


def test_file_without_operating_conditions_is_refused(tmp_path):
    path, _ = tiny(tmp_path, "operating_conditions (tiny_0v90)", "wire_load (small)")
    path.write_text(path.read_text().replace("default_operating_conditions : tiny_0v90;\n", ""))
    with pytest.raises(LibertyError, match=re.escape(str(path)) + ".*no operating_conditions"):
        choose_corner([path])


def test_unknown_kit_is_refused():
    with pytest.raises(KitError, match="nokit"):
        kit_liberty("nokit")


# HEADER AGAINST THE FILE

def test_thresholds_as_the_file_states_them(shipped):
    _, corner, header, _ = shipped
    text = head_text(corner.path)
    for name in THRESHOLDS:
        assert header.thresholds[name] == float(simple_value(text, name))
    assert header.slew_derate_from_library == float(simple_value(text, "slew_derate_from_library"))


def test_units_as_the_file_states_them(shipped):
    _, corner, header, _ = shipped
    text = head_text(corner.path)
    for name in ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit"):
        assert header.units[name] == pytest.approx(UNIT_WORDS[simple_value(text, name)], rel=1e-15)
    number, unit = re.search(r"capacitive_load_unit\s*\(\s*([\d.]+)\s*,\s*\"?(\w+)\"?\s*\)", text).groups()
    assert header.units["capacitive_load_unit"] == pytest.approx(float(number) * UNIT_WORDS[unit], rel=1e-15)


def test_nor2_grid_as_the_file_states_it(shipped):
    name, corner, header, cells = shipped
    text = Path(corner.path).read_text()
    start = re.search(rf"cell\s*\(\s*\"?{NOR2[name]}\"?\s*\)", text).end()
    found = re.compile(r"cell_rise\s*\(\s*\"?(\w+)\"?\s*\)\s*\{\s*index_1\s*\(\s*\"([^\"]*)\"\s*\)\s*;"
                       r"\s*index_2\s*\(\s*\"([^\"]*)\"\s*\)").search(text, start)
    assert found.start() < text.find("cell (", start)
    template, index_1, index_2 = found.groups()
    time = UNIT_WORDS[simple_value(head_text(corner.path), "time_unit")]

    output = [pin for pin in cells[NOR2[name]].pins.values() if pin.direction == "output"]
    assert len(output) == 1
    grid = output[0].timing[0].tables["cell_rise"]
    assert grid.template == template
    assert grid.indexes[0] == pytest.approx([float(x) * time for x in index_1.split(",")], rel=1e-15)
    assert grid.indexes[1] == pytest.approx([float(x) * header.units["capacitive_load_unit"]
                                             for x in index_2.split(",")], rel=1e-15)
    assert grid.variables == ("input_net_transition", "total_output_net_capacitance")


# CELLS

def test_o21ai_pins_and_states():
    cell = kit_cells("sky130A", ["sky130_fd_sc_hd__o21ai_1"])["sky130_fd_sc_hd__o21ai_1"]
    assert cell.cell_footprint == "sky130_fd_sc_hd__o21ai"
    assert [(pin.name, pin.direction) for pin in cell.pins.values()] == [
        ("A1", "input"), ("A2", "input"), ("B1", "input"), ("Y", "output")]
    output = cell.pins["Y"]
    assert output.function == "(!A1&!A2) | (!B1)"
    assert (output.related_power_pin, output.related_ground_pin) == ("VPWR", "VGND")
    assert [(arc.related_pin, arc.timing_sense, arc.timing_type, arc.when) for arc in output.timing] == [
        ("A1", "negative_unate", "combinational", None),
        ("A2", "negative_unate", "combinational", None),
        ("B1", "negative_unate", "combinational", None)]
    assert all(set(arc.tables) == {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}
               for arc in output.timing)
    assert set(cell.leakage_when) == {f"{a1}A1&{a2}A2&{b1}B1" for a1 in ("", "!") for a2 in ("", "!")
                                      for b1 in ("", "!")}
    assert [(pin.name, pin.pg_type, pin.voltage_name) for pin in cell.pg_pins] == [
        ("VGND", "primary_ground", "VGND"), ("VNB", "pwell", "VNB"), ("VPB", "nwell", "VPB"),
        ("VPWR", "primary_power", "VPWR")]


def test_mux2_pins_and_when():
    cell = kit_cells("ihp-sg13g2", ["sg13g2_mux2_1"])["sg13g2_mux2_1"]
    assert cell.cell_footprint == "mux2"
    assert cell.pg_pins == ()
    assert {name: pin.direction for name, pin in cell.pins.items()} == {
        "X": "output", "A0": "input", "A1": "input", "S": "input"}
    output = cell.pins["X"]
    assert output.function == "(!S*A0)+(S*A1)"
    assert output.related_power_pin is None
    # S to X comes as one arc per side state and a default arc without when
    assert [(arc.related_pin, arc.timing_sense, arc.when) for arc in output.timing] == [
        ("A0", "positive_unate", None),
        ("A1", "positive_unate", None),
        ("S", "positive_unate", "(!A0 * A1)"),
        ("S", "non_unate", None),
        ("S", "negative_unate", "(A0 * !A1)")]
    assert cell.leakage_when == ("!A0&!A1&!S", "A0&!A1&!S", "!A0&A1&!S", "A0&A1&!S",
                                 "!A0&!A1&S", "A0&!A1&S", "!A0&A1&S", "A0&A1&S")


def test_no_table_value_is_returned(shipped):
    name, corner, header, cells = shipped
    for cell in cells.values():
        names = field_names(cell)
        assert "values" not in names
        assert names <= FIELDS | set(cell.pins), names - FIELDS
    assert "values" not in field_names(header)

    _, library = library_cells(corner.path, [NOR2[name]])
    dropped = []
    stack = list(library.groups)
    while stack:
        group = stack.pop()
        stack.extend(group.groups)
        dropped += [args for key, args, _ in group.complex if key == "values"]
    assert dropped and all(args == () for args in dropped)


def test_every_named_cell_is_read(shipped):
    name, _, _, cells = shipped
    assert list(cells) == list(dict.fromkeys(CELLS[name] + (NOR2[name],)))
    for cell in cells.values():
        assert cell.area > 0
        assert any(pin.direction == "output" and pin.function and pin.timing for pin in cell.pins.values())


def test_missing_cell_is_refused(tmp_path):
    path, _ = tiny(tmp_path)
    with pytest.raises(LibertyError, match=re.escape(str(path)) + ".*no cell tiny_nand"):
        read_cells(path, ["tiny_nand"], read_header(path))


# SMALL LIBRARY

def test_small_library(tmp_path):
    path, _ = tiny(tmp_path)
    header = read_header(path)
    assert header.units == {"time_unit": 1e-9, "voltage_unit": 1.0, "current_unit": 1e-6,
                            "leakage_power_unit": 1e-12, "pulling_resistance_unit": 1e3,
                            "capacitive_load_unit": 1e-15}
    assert header.voltage_map == {"VDD": 0.9}
    assert header.conditions.name == "tiny_0v90"
    cell = read_cells(path, ["tiny_inv"], header)["tiny_inv"]
    assert cell.leakage_when == ("A",)
    assert cell.pins["Y"].max_capacitance == pytest.approx(0.05e-15, rel=1e-15)
    grid = cell.pins["Y"].timing[0].tables["cell_rise"]
    assert grid.indexes[0] == pytest.approx((0.01e-9, 0.1e-9), rel=1e-15)
    assert grid.indexes[1] == pytest.approx((0.001e-15, 0.01e-15), rel=1e-15)


# SEQUENTIAL CELLS

FLOP = """    ff (IQ, IQ_N) {
      clocked_on : "CLK";
      next_state : "A";
      clear : "!RESET_B";
    }
"""


def test_sequential_groups_of_both_kits():
    sky130 = kit_cells("sky130A", ["sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dlxtn_1",
                                   "sky130_fd_sc_hd__sdlclkp_1", "sky130_fd_sc_hd__nand2_1"])
    assert sky130["sky130_fd_sc_hd__dfxtp_1"].sequential == Sequential("ff", ("IQ", "IQ_N"), clocked_on="CLK",
                                                                       next_state="D")
    assert sky130["sky130_fd_sc_hd__dlxtn_1"].sequential == Sequential("latch", ("IQ", "IQ_N"), enable="!GATE_N",
                                                                       data_in="D")
    assert sky130["sky130_fd_sc_hd__sdlclkp_1"].sequential == Sequential("clock_gate", ("M0",), enable="!CLK",
                                                                         data_in="GATE+SCE")
    assert sky130["sky130_fd_sc_hd__nand2_1"].sequential is None
    ihp = kit_cells("ihp-sg13g2", ["sg13g2_sdfbbp_1"])["sg13g2_sdfbbp_1"]
    assert ihp.sequential == Sequential("ff", ("IQ", "IQN"), clocked_on="CLK", next_state="(SCE*SCD)+(!SCE*D)",
                                        clear="!RESET_B", preset="!SET_B")


def test_small_flip_flop(tmp_path):
    path, _ = tiny(tmp_path, "  cell (tiny_inv) {", "  cell (tiny_inv) {\n" + FLOP)
    cell = read_cells(path, ["tiny_inv"], read_header(path))["tiny_inv"]
    assert cell.sequential == Sequential("ff", ("IQ", "IQ_N"), clocked_on="CLK", next_state="A", clear="!RESET_B")


@pytest.mark.parametrize("group, match", [
    (FLOP.replace('      next_state : "A";\n', ""), "ff \\(IQ, IQ_N\\) has no next_state"),
    (FLOP + FLOP.replace("ff (", "latch ("), "more than one ff or latch group"),
    (FLOP.replace("(IQ, IQ_N)", "(IQ)"), "takes two state variables"),
])
def test_garbled_sequential_group_is_refused(tmp_path, group, match):
    path, _ = tiny(tmp_path, "  cell (tiny_inv) {", "  cell (tiny_inv) {\n" + group)
    with pytest.raises(LibertyError, match=match):
        read_cells(path, ["tiny_inv"], read_header(path))


@pytest.mark.parametrize("missing", ["output_threshold_pct_fall", "slew_upper_threshold_pct_rise"])
def test_missing_threshold_is_refused(tmp_path, missing):
    path, _ = tiny(tmp_path, f"  {missing} :", "  comment :")
    with pytest.raises(LibertyError, match=re.escape(str(path)) + f".*no {missing}"):
        read_header(path)


@pytest.mark.parametrize("missing", ["time_unit", "current_unit", "capacitive_load_unit"])
def test_missing_unit_is_refused(tmp_path, missing):
    path, _ = tiny(tmp_path, f"  {missing} ", "  revision ")
    with pytest.raises(LibertyError, match=re.escape(str(path)) + f".*no {missing}"):
        read_header(path)


def test_unknown_unit_is_refused(tmp_path):
    path, line = tiny(tmp_path, '"1ns"', '"1 fortnight"')
    with pytest.raises(LibertyError, match=re.escape(f"{path}:{line}:") + ".*time_unit"):
        read_header(path)


GARBLED = [
    ("header attribute without semicolon", "voltage_unit : \"1V\";", "voltage_unit : \"1V\"", "header"),
    ("cell attribute without semicolon", "direction : output;", "direction : output", "cells"),
    ("complex attribute without semicolon", "index_2 (\"0.001, 0.01\");", "index_2 (\"0.001, 0.01\")",
     "cells"),
    ("unterminated string", "function : \"!A\";", "function : \"!A;", "cells"),
    ("unterminated comment", "/* a small library for the error cases */", "/* a small library", "header"),
    ("group without its name", "timing () {", "timing {", "cells"),
]


@pytest.mark.parametrize("what, old, new, reader", GARBLED, ids=[case[0] for case in GARBLED])
def test_garbled_text_names_file_and_line(tmp_path, what, old, new, reader):
    path, line = tiny(tmp_path, old, new)
    with pytest.raises(LibertyError, match=re.escape(f"{path}:{line}:")):
        header = read_header(path)
        if reader == "cells":
            read_cells(path, ["tiny_inv"], header)


def test_unbalanced_braces_name_file_and_line(tmp_path):
    path = tmp_path / "unclosed.lib"
    path.write_text(TINY[:TINY.rindex("}")])
    with pytest.raises(LibertyError, match=re.escape(f"{path}:2:") + ".*library \\(tiny\\) is not closed"):
        read_cells(path, ["tiny_nand"], read_header(path))

    path = tmp_path / "extra.lib"
    path.write_text(TINY.replace("      capacitance : 0.002;\n    }\n", "      capacitance : 0.002;\n    }\n  }\n"))
    last = len(TINY.split("\n"))
    with pytest.raises(LibertyError, match=re.escape(f"{path}:{last}:") + ".*follows the end"):
        read_cells(path, ["tiny_nand"], read_header(path))
