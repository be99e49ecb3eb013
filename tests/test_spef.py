import dataclasses
import math
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from pare.spef import SpefError, last_delimiter, parse_spef, read_spef, write_spef

SAMPLE = Path(__file__).parent / "cases" / "spef" / "two_nets.spef"
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v28.lib"

VERILOG = """\
module pair (a, y);
  input a;
  output y;
  wire \\mid[0] ;
  sky130_fd_sc_hd__inv_1 u1 (.A(a), .Y(\\mid[0] ));
  sky130_fd_sc_hd__inv_1 u2 (.A(\\mid[0] ), .Y(y));
endmodule
"""

STA_SCRIPT = """\
read_liberty $::env(PDK_ROOT)/%s
read_verilog pair.v
link_design pair
read_spef pair.spef
set_cmd_units -capacitance fF
report_net -digits 4 y
""" % LIBERTY

SAMPLE_UNITS = ["*T_UNIT 1 PS", "*C_UNIT 1 FF", "*R_UNIT 1 KOHM", "*L_UNIT 1 UH"]


# HELPERS

def sample_line(text):
    return SAMPLE.read_text().split("\n").index(text) + 1


def garbled(tmp_path, old, new):
    lines = SAMPLE.read_text().split("\n")
    index = lines.index(old)
    lines[index] = new
    path = tmp_path / "garbled.spef"
    path.write_text("\n".join(lines))
    return path, index + 1


def same(first, second):
    if isinstance(first, float) and isinstance(second, float):
        return math.isclose(first, second, rel_tol=1e-15, abs_tol=0.0)
    if isinstance(first, dict) and isinstance(second, dict):
        return first.keys() == second.keys() and all(same(first[k], second[k]) for k in first)
    if isinstance(first, list) and isinstance(second, list):
        return len(first) == len(second) and all(map(same, first, second))
    return first == second


def net_fields(net):
    fields = dataclasses.asdict(net)
    del fields["source"], fields["line"]
    return fields


# READER

def test_read_sample():
    spef = read_spef(SAMPLE)
    mid, y = spef.nets

    assert spef.design == "pair"
    assert spef.units == {"T": 1e-12, "C": 1e-15, "R": 1e3, "L": 1e-6}
    assert spef.ports == {"a": "I", "y": "O"}
    assert spef.header["*DESIGN_FLOW"] == ["EXTERNAL_LOADS", "MISSING_NETS"]
    assert (mid.name, mid.line, mid.source) == ("mid\\[0\\]", sample_line("*D_NET *1 1.5:1.65:1.8"), str(SAMPLE))

    assert mid.total_cap == pytest.approx(1.65e-15, rel=1e-15)
    assert [(p.name, p.kind, p.direction) for p in mid.pins] == [("u1:Y", "I", "O"), ("u2:A", "I", "I")]
    assert mid.pins[0].cell == "sky130_fd_sc_hd__inv_1"
    assert mid.pins[1].load == pytest.approx(1.8e-15, rel=1e-15)
    assert y.pins[0].name == "y" and y.pins[0].load == pytest.approx(2.5e-15, rel=1e-15)

    coupling = mid.capacitors[3]
    assert (coupling.node1, coupling.node2, coupling.other_net) == ("mid\\[0\\]:1", "y:1", "y")
    assert y.capacitors[3].other_net == "mid\\[0\\]"
    assert coupling.value == pytest.approx(0.25e-15, rel=1e-15)
    assert [r.value for r in mid.resistors] == pytest.approx([12.0, 16.0], rel=1e-15)


def test_keeps_unphysical_values():
    text = SAMPLE.read_text().replace("3 *4:A 0.3", "3 *4:A -0.3")
    text = text.replace("1 *3:Y *1:1 0.012", "1 *3:Y *1:1 0")

    mid = parse_spef(text).nets[0]

    assert mid.capacitors[2].value == pytest.approx(-0.3e-15, rel=1e-15)
    assert mid.resistors[0].value == 0.0


@pytest.mark.parametrize("line, kind, scale", [
    ("*T_UNIT 1 NS", "T", 1e-9),
    ("*T_UNIT 1 PS", "T", 1e-12),
    ("*T_UNIT 100 ps", "T", 1e-10),
    ("*C_UNIT 1 PF", "C", 1e-12),
    ("*C_UNIT 1 FF", "C", 1e-15),
    ("*C_UNIT 10 FF", "C", 1e-14),
    ("*R_UNIT 1 OHM", "R", 1.0),
    ("*R_UNIT 1 KOHM", "R", 1e3),
    ("*R_UNIT 0.5 KOHM", "R", 500.0),
    ("*L_UNIT 1 HENRY", "L", 1.0),
    ("*L_UNIT 1 MH", "L", 1e-3),
    ("*L_UNIT 2 UH", "L", 2e-6),
])
def test_unit_scale(tmp_path, line, kind, scale):
    keyword = line.split()[0]
    path, _ = garbled(tmp_path, next(unit for unit in SAMPLE_UNITS if unit.startswith(keyword)), line)

    spef = read_spef(path)

    assert spef.units[kind] == pytest.approx(scale, rel=1e-15)


# READER ERRORS

@pytest.mark.parametrize("old, new, match", [
    ("*R_UNIT 1 KOHM", "*R_UNIT 1 MOHM", "MOHM"),
    ("*C_UNIT 1 FF", "*C_UNIT 0 FF", "positive"),
    ("1 *3:Y *1:1 0.012", "1 *3:Y *9:1 0.012", r"\*9"),
    ("1 *3:Y *1:1 0.012", "1 *3:Y *1:1", r"\*RES"),
    ("*END", "*INDUC\n1 *1:1 *4:A 0.1\n*END", r"\*INDUC"),
], ids=["unknown_unit", "zero_unit", "undefined_index", "short_res", "induc"])
def test_error_names_line(tmp_path, old, new, match):
    path, line = garbled(tmp_path, old, new)

    with pytest.raises(SpefError, match=match) as caught:
        read_spef(path)

    assert caught.value.line == line
    assert f"{path}:{line}:" in str(caught.value)


@pytest.mark.parametrize("line, expected", [
    ("*BUS_DELIMITER [ ]", "[ ]"),
    ("*BUS_DELIMITER []", "[ ]"),
    ("*BUS_DELIMITER :", ":"),
    ("*BUS_DELIMITER <>", "< >"),
])
def test_bus_delimiter(tmp_path, line, expected):
    path, _ = garbled(tmp_path, "*BUS_DELIMITER [ ]", line)

    spef = read_spef(path)

    assert spef.bus_delimiter == expected
    assert [net.name for net in spef.nets] == ["mid\\[0\\]", "y"]


@pytest.mark.parametrize("line", ["*BUS_DELIMITER []]", "*BUS_DELIMITER [ ] ]", "*BUS_DELIMITER ][",
                                  "*BUS_DELIMITER", "*BUS_DELIMITER [x"])
def test_garbled_bus_delimiter_names_file_and_line(tmp_path, line):
    path, number = garbled(tmp_path, "*BUS_DELIMITER [ ]", line)

    with pytest.raises(SpefError, match="BUS_DELIMITER") as caught:
        read_spef(path)

    assert caught.value.line == number
    assert f"{path}:{number}:" in str(caught.value)


def test_missing_r_unit_names_first_net(tmp_path):
    path, _ = garbled(tmp_path, "*R_UNIT 1 KOHM", "")
    line = sample_line("*D_NET *1 1.5:1.65:1.8")

    with pytest.raises(SpefError, match=r"\*R_UNIT") as caught:
        read_spef(path)

    assert caught.value.line == line
    assert f"{path}:{line}:" in str(caught.value)


def test_missing_file(tmp_path):
    path = tmp_path / "absent.spef"

    with pytest.raises(FileNotFoundError, match="absent.spef"):
        read_spef(path)


# WRITER

def test_round_trip(tmp_path):
    first = read_spef(SAMPLE)
    path = tmp_path / "pair.spef"

    write_spef(first, path)
    second = read_spef(path)

    assert (second.design, second.ports) == (first.design, first.ports)
    assert (second.divider, second.delimiter, second.bus_delimiter) == ("/", ":", "[ ]")
    assert len(second.nets) == 2
    for before, after in zip(first.nets, second.nets):
        assert same(net_fields(before), net_fields(after)), (before, after)


@pytest.mark.parametrize("flow", ["as read", "none read"])
def test_opensta_reads_written_file(tmp_path, flow):
    sta = shutil.which("sta")
    assert sta, "OpenSTA (sta) is not on PATH"
    assert "PDK_ROOT" in os.environ, "PDK_ROOT is not set"
    assert (Path(os.environ["PDK_ROOT"]) / LIBERTY).is_file()

    spef = read_spef(SAMPLE)
    if flow == "none read":
        del spef.header["*DESIGN_FLOW"]
    write_spef(spef, tmp_path / "pair.spef")
    if flow == "none read":
        assert '*DESIGN_FLOW "PIN_CAP NONE"' in (tmp_path / "pair.spef").read_text()
    (tmp_path / "pair.v").write_text(VERILOG)
    (tmp_path / "read.tcl").write_text(STA_SCRIPT)
    command = [sta, "-no_init", "-no_splash", "-exit", "read.tcl"]
    run = subprocess.run(command, cwd=tmp_path, capture_output=True, text=True, timeout=60)
    output = run.stdout + run.stderr

    assert run.returncode == 0, output
    assert "Warning" not in output and "Error" not in output, output
    assert "Wire capacitance: 2.8500" in output, output


# ESCAPES AND SUPPLY NETS

def test_last_delimiter_skips_escaped_characters():
    assert last_delimiter("mid\\[0\\]:1", ":") == 8
    assert last_delimiter("a\\:b", ":") == -1
    assert last_delimiter("a\\:b:c", ":") == 4
    assert last_delimiter("u1:A", ":") == 2


def test_power_and_ground_nets_are_kept_in_the_header():
    text = SAMPLE.read_text()
    head, rest = text.split("*PORTS", 1) if "*PORTS" in text else text.split("*D_NET", 1)
    marker = "*PORTS" if "*PORTS" in text else "*D_NET"
    spef = parse_spef(head + "*POWER_NETS VPWR VPB\n*GROUND_NETS VGND\n" + marker + rest)
    assert spef.header["*POWER_NETS"] == ["VPWR", "VPB"]
    assert spef.header["*GROUND_NETS"] == ["VGND"]


# REPEATS, ORDER AND MISSING PARTS

def edited(tmp_path, edit):
    lines = SAMPLE.read_text().split("\n")
    path = tmp_path / "edited.spef"
    path.write_text("\n".join(edit(lines)))
    return path


def repeat_line(number):
    return lambda lines: lines[:number] + [lines[number - 1]] + lines[number:]


def replace_line(number, text):
    return lambda lines: lines[:number - 1] + [text] + lines[number:]


def swap_lines(first, second):
    def edit(lines):
        lines = list(lines)
        lines[first - 1], lines[second - 1] = lines[second - 1], lines[first - 1]
        return lines
    return edit


@pytest.mark.parametrize("edit, line, match", [
    (repeat_line(35), 36, r"\*CAP element 3 is given twice in net mid\\\[0\\\]"),
    (replace_line(35, "2 *4:A 0.3"), 35, r"\*CAP element 2 is given twice"),
    (repeat_line(38), 39, r"\*RES element 1 is given twice"),
    (replace_line(39, "1 *1:1 *4:A 0.016"), 39, r"\*RES element 1 is given twice"),
    (repeat_line(12), 13, r"\*C_UNIT is given twice \(first at line 12\)"),
    (repeat_line(2), 3, r"\*DESIGN is given twice"),
    (repeat_line(16), 17, r"\*NAME_MAP is given twice"),
    (swap_lines(3, 4), 4, r"\*DATE after \*VENDOR"),
    (lambda lines: lines[:25] + ["*GROUND_NETS VGND"] + lines[25:], 26, r"\*GROUND_NETS after \*PORTS"),
    (replace_line(3, ""), 27, r"\*DATE is missing"),
    (replace_line(14, ""), 27, r"\*L_UNIT is missing"),
    (repeat_line(29), 30, r"u1:Y is listed twice in the \*CONN of net mid"),
    (repeat_line(44), 45, r"y is listed twice in the \*CONN of net y"),
    (replace_line(30, ""), 35, r"node u2:A of \*CAP 3 is neither a pin in the \*CONN of net mid"),
    (replace_line(52, "1 *4:Y *1:3 0.02"), 52, r"node mid\\\[0\\\]:3 of \*RES 1 is neither a pin"),
    (repeat_line(32), 33, r"\*CAP is given twice in net mid"),
    (lambda lines: lines[:31] + lines[36:39] + lines[31:36] + lines[39:], 35, r"\*CAP after \*RES in net mid"),
    (lambda lines: lines + lines[41:], 56, r"net y is read twice \(first at line 42\)"),
    (lambda lines: lines[:22], 21, r"holds no \*D_NET"),
    (lambda lines: lines[:18], 18, r"holds no \*D_NET"),
], ids=["cap_line_repeated", "cap_index_reused", "res_line_repeated", "res_index_reused", "c_unit_twice",
        "design_twice", "name_map_twice", "date_after_vendor", "ground_nets_after_ports", "no_date", "no_l_unit",
        "pin_twice", "port_twice", "pin_not_in_conn", "node_of_other_net", "cap_section_twice",
        "cap_after_res", "net_twice", "cut_after_name_map", "cut_inside_name_map"])
def test_garbled_structure_names_file_and_line(tmp_path, edit, line, match):
    path = edited(tmp_path, edit)

    with pytest.raises(SpefError, match=match) as caught:
        read_spef(path)

    assert caught.value.line == line
    assert f"{path}:{line}:" in str(caught.value)


def test_legal_variants_of_the_sample_are_read(tmp_path):
    # the same element index in another net and in the other section, and a file cut after a whole net
    first = read_spef(edited(tmp_path, lambda lines: lines[:41]))
    assert [net.name for net in first.nets] == ["mid\\[0\\]"]
    assert [c.name for c in first.nets[0].capacitors] == ["1", "2", "3", "4"]
    assert [r.name for r in first.nets[0].resistors] == ["1", "2"]

    # a node with no capacitance, and resistors listed in another order
    spef = read_spef(edited(tmp_path, lambda lines: swap_lines(51, 52)(lines[:34] + lines[35:])))
    assert [c.name for c in spef.nets[0].capacitors] == ["1", "2", "4"]
    assert [r.name for r in spef.nets[1].resistors] == ["2", "1"]


def test_ground_node_is_left_to_the_builder(tmp_path):
    spef = read_spef(edited(tmp_path, replace_line(53, "2 *2:1 0 0.03")))
    assert (spef.nets[1].resistors[1].node1, spef.nets[1].resistors[1].node2) == ("y:1", "0")
