import re
import shutil
import subprocess
from pathlib import Path

import pytest

from benches.sta import annotated_counts, annotation_missing
from pare.drivers import Arc
from pare.liberty import Cell, Pin, Timing, kit_cells, kit_liberty, read_cells, read_header
from pare.sdf import (DriverDelays, SdfError, arc_condition, format_sdf, format_slews, identifier, sdf_path, sta_pin,
                      triple)

ROOT = Path(__file__).resolve().parent.parent
PARE_LIBRARIES = {"sky130A": ROOT / "lib/pare_sky130hd_ss_n40C_1v28.lib",
                  "ihp-sg13g2": ROOT / "lib/pare_sg13g2_slow_1p08V_125C.lib"}


def nor2(**changes):
    values = dict(instance="n1_drv", cell="sky130_fd_sc_hd__nor2_2", pin="A", output="Y",
                  iopath={"rise": 1.5e-9, "fall": 250e-12},
                  interconnect={"n1_ld1/A": {"rise": 0.4e-12, "fall": 0.3e-12}},
                  slews={"n1_ld1/A": {"rise": 120e-12, "fall": 80e-12}})
    return DriverDelays(**(values | changes))


def test_iopath_is_keyed_by_the_output_edge_in_all_three_fields():
    text = format_sdf("top", [nor2()])
    # nor2_2 inverts: the rising output is the first triple whatever the input did
    assert "(IOPATH A Y (1500.0000:1500.0000:1500.0000) (250.0000:250.0000:250.0000))" in text
    assert "(INTERCONNECT n1_drv/Y n1_ld1/A (0.4000:0.4000:0.4000) (0.3000:0.3000:0.3000))" in text
    assert "(TIMESCALE 1ps)" in text and not re.search(r"\(:[0-9.]+:\)", text)


def test_one_value_in_the_files_timescale_by_hand():
    # 1.234567 ns is 1234.567 ps; a unit slip would write 1.2346 or 1234567
    assert triple(1.234567e-9) == "(1234.5670:1234.5670:1234.5670)"


def test_a_conditional_arc_carries_its_sdf_condition():
    text = format_sdf("top", [nor2(cell="sg13g2_mux2_1", pin="S", output="X",
                                   condition="A0 == 1'b0 && A1 == 1'b1")])
    assert "(COND A0 == 1'b0 && A1 == 1'b1 (IOPATH S X " in text
    assert "COND" not in format_sdf("top", [nor2()])


def test_a_missing_edge_is_an_error():
    with pytest.raises(SdfError, match="iopath of n1_drv has no fall delay"):
        format_sdf("top", [nor2(iopath={"rise": 1e-9})])
    with pytest.raises(SdfError, match="interconnect n1_drv/Y to n1_ld1/A has no rise delay"):
        format_sdf("top", [nor2(interconnect={"n1_ld1/A": {"fall": 1e-12}})])


# NAMES

def test_escaped_names():
    assert identifier("a.b[3]") == "a\\.b\\[3\\]"
    assert sdf_path("u1.x/A") == "u1\\.x/A"
    with pytest.raises(SdfError, match="empty"):
        identifier("")


def test_the_divider_between_levels_is_kept():
    assert sdf_path("u_sub/u1/Y") == "u_sub/u1/Y"
    assert sdf_path("u_sub/u1.x/A") == "u_sub/u1\\.x/A"
    assert "(INSTANCE u_sub/u1)" in format_sdf("top", [nor2(instance="u_sub/u1")])
    assert "(INTERCONNECT u_sub/u1/Y n1_ld1/A " in format_sdf("top", [nor2(instance="u_sub/u1")])


def test_a_divider_escaped_in_spef_stays_inside_its_level():
    # SPEF writes an instance named a/b as a\/b, and the SPEF escape of any other character is kept too
    assert sdf_path("a\\/b/A") == "a\\/b/A"
    assert sdf_path("u_sub/dpath\\.a_reg\\[3\\]/Q") == "u_sub/dpath\\.a_reg\\[3\\]/Q"
    assert sdf_path("u_sub/dpath\\.a_reg\\[3\\]/Q") == sdf_path("u_sub/dpath.a_reg[3]/Q")
    assert sta_pin("a\\/b/A") == "{a\\/b/A}"
    assert sta_pin("u_sub/u1.x/A") == "u_sub/u1.x/A"
    assert sta_pin("u_sub/r[3]/D") == "{u_sub/r[3]/D}"


@pytest.mark.parametrize("name, message", [
    ("", "load of n1_drv is empty"),
    ("u_sub//A", "load of n1_drv 'u_sub//A' has an empty level"),
    ("n1_ld1/", "load of n1_drv 'n1_ld1/' has an empty level"),
    ("n1_ld1/A\\", r"load of n1_drv 'n1_ld1/A\\\\' ends in a backslash"),
])
def test_a_garbled_load_name_is_named(name, message):
    delays = {"rise": 1e-12, "fall": 1e-12}
    with pytest.raises(SdfError, match=message):
        format_sdf("top", [nor2(interconnect={name: delays}, slews={name: delays})])
    with pytest.raises(SdfError, match=message):
        format_slews([nor2(interconnect={name: delays}, slews={name: delays})])


def test_an_empty_instance_is_named():
    with pytest.raises(SdfError, match="driver pin '/Y' has an empty level"):
        format_sdf("top", [nor2(instance="")])
    with pytest.raises(SdfError, match="driver pin 'u_sub//u1/Y' has an empty level"):
        format_sdf("top", [nor2(instance="u_sub//u1")])


# CONDITIONS

MUX_S = Arc("sg13g2_mux2_1", "S", "X", (("A0", 0), ("A1", 1)))
MUX_S_OTHER = Arc("sg13g2_mux2_1", "S", "X", (("A0", 1), ("A1", 0)))
MUX_A0 = Arc("sg13g2_mux2_1", "A0", "X", (("A1", 0), ("S", 0)))
O21AI_B1 = Arc("sky130_fd_sc_hd__o21ai_1", "B1", "Y", (("A1", 1), ("A2", 0)))


def hand_cell(*groups):
    timing = tuple(Timing(related, None, "combinational", when, {}, cond) for related, when, cond in groups)
    return {"sg13g2_mux2_1": Cell("sg13g2_mux2_1", 1.0, None, (), {"X": Pin("X", "output", None, None, None, None,
                                                                            None, timing)}, ())}


def test_the_condition_is_the_sdf_cond_whose_when_holds():
    cells = hand_cell(("A0", None, None), ("S", "(!A0 * A1)", "A0 == 1'b0 && A1 == 1'b1"),
                      ("S", None, None), ("S", "(A0 * !A1)", "A0 == 1'b1 && A1 == 1'b0"))
    assert arc_condition(cells, MUX_S) == "A0 == 1'b0 && A1 == 1'b1"
    assert arc_condition(cells, MUX_S_OTHER) == "A0 == 1'b1 && A1 == 1'b0"
    assert arc_condition(cells, MUX_A0) == ""


def test_a_when_without_sdf_cond_gives_no_condition():
    assert arc_condition(hand_cell(("S", "(!A0 * A1)", None), ("S", None, None)), MUX_S) == ""


def test_conditions_that_cannot_be_told_apart_are_an_error():
    with pytest.raises(SdfError, match="more than one sdf_cond"):
        arc_condition(hand_cell(("S", "!A0", "A0 == 1'b0"), ("S", "A1", "A1 == 1'b1")), MUX_S)
    with pytest.raises(SdfError, match="when 'B' of sg13g2_mux2_1 X: .*pin 'B' has no value"):
        arc_condition(hand_cell(("S", "B", "B == 1'b1")), MUX_S)
    with pytest.raises(SdfError, match="the library has no cell sky130_fd_sc_hd__o21ai_1"):
        arc_condition(hand_cell(), O21AI_B1)


def library_cells(kit, library, names):
    if library == "kit":
        return kit_cells(kit, names)
    path = PARE_LIBRARIES[kit]
    return read_cells(path, names, read_header(path))


def liberty_path(kit, library):
    return kit_liberty(kit)[0].path if library == "kit" else PARE_LIBRARIES[kit]


def test_conditions_of_the_kit_libraries():
    mux = kit_cells("ihp-sg13g2", ["sg13g2_mux2_1"])
    assert arc_condition(mux, MUX_S) == "A0 == 1'b0 && A1 == 1'b1"
    assert arc_condition(mux, MUX_S_OTHER) == "A0 == 1'b1 && A1 == 1'b0"
    assert arc_condition(mux, MUX_A0) == ""
    # sky130_fd_sc_hd has no sdf_cond, so an o21ai_1 arc has none with the kit's Liberty
    assert arc_condition(kit_cells("sky130A", ["sky130_fd_sc_hd__o21ai_1"]), O21AI_B1) == ""


@pytest.mark.parametrize("kit, arc", [("sky130A", O21AI_B1), ("ihp-sg13g2", MUX_S), ("ihp-sg13g2", MUX_A0)])
def test_pares_library_gives_the_sdf_cond_of_its_own_when(kit, arc):
    cells = library_cells(kit, "pare", [arc.cell])
    side = dict(arc.side)
    held = {timing.sdf_cond for timing in cells[arc.cell].pins[arc.output].timing
            if timing.related_pin == arc.pin and timing.sdf_cond
            and all(f"{pin} == 1'b{level}" in timing.sdf_cond for pin, level in side.items())}
    assert arc_condition(cells, arc) == (held.pop() if held else "")


# SINK SLEWS

def test_slews_of_every_load_on_both_edges():
    text = format_slews([nor2(instance="u_sub/u1", interconnect={"u_sub/u2.x/A": {"rise": 1e-12, "fall": 1e-12}},
                              slews={"u_sub/u2.x/A": {"rise": 123.4567e-12, "fall": 80e-12}})])
    assert text.splitlines()[0] == "set_cmd_units -time ps"
    assert "set_assigned_transition -rise 123.4567 u_sub/u2.x/A" in text
    assert "set_assigned_transition -fall 80.0000 u_sub/u2.x/A" in text


def test_a_load_with_no_slew_is_named():
    with pytest.raises(SdfError, match="load n1_ld1/A of n1_drv/Y has no rise or fall slew"):
        format_slews([nor2(slews={})])
    with pytest.raises(SdfError, match="load n1_ld1/A of n1_drv/Y has no fall slew"):
        format_slews([nor2(slews={"n1_ld1/A": {"rise": 1e-12}})])
    with pytest.raises(SdfError, match="load n1_ld1/A of n1_drv/Y has a rise slew of None s"):
        format_slews([nor2(slews={"n1_ld1/A": {"rise": None, "fall": 1e-12}})])
    with pytest.raises(SdfError, match="n1_drv/Y has slews for n1_ld9/A, which are none of its loads"):
        format_slews([nor2(slews={"n1_ld1/A": {"rise": 1e-12, "fall": 1e-12},
                                  "n1_ld9/A": {"rise": 1e-12, "fall": 1e-12}})])


# READ BACK BY OPENSTA

DESIGN = """module top (in_1, out_1);
  input in_1;
  output out_1;
  wire n1;
  sky130_fd_sc_hd__nor2_2 n1_drv (.A(in_1), .B(1'b0), .Y(n1));
  sky130_fd_sc_hd__inv_1 n1_ld1 (.A(n1), .Y(out_1));
endmodule
"""

# a module instantiated in the top, an escaped name inside it and a top-level name holding a slash
TWO_LEVELS = """module sub (a, y);
  input a;
  output y;
  wire n1;
  sky130_fd_sc_hd__nor2_2 u1 (.A(a), .B(1'b0), .Y(n1));
  sky130_fd_sc_hd__inv_1 \\u2.x  (.A(n1), .Y(y));
endmodule
module top (in_1, out_1);
  input in_1;
  output out_1;
  wire m;
  sub u_sub (.a(in_1), .y(m));
  sky130_fd_sc_hd__inv_1 \\a/b  (.A(m), .Y(out_1));
endmodule
"""


def run_sta(tmp_path, liberty, verilog, lines):
    sta = shutil.which("sta")
    assert sta, "OpenSTA (sta) is not on PATH"
    (tmp_path / "top.v").write_text(verilog)
    (tmp_path / "read.tcl").write_text("\n".join([f"read_liberty {liberty}", "read_verilog top.v",
                                                  "link_design top"] + lines) + "\n")
    run = subprocess.run([sta, "-no_init", "-no_splash", "-exit", "-threads", "1", "read.tcl"], cwd=tmp_path,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    return run.stdout + run.stderr


def annotated(tmp_path, text, verilog=DESIGN, liberty=PARE_LIBRARIES["sky130A"]):
    (tmp_path / "top.sdf").write_text(text)
    output = run_sta(tmp_path, liberty, verilog, ["read_sdf top.sdf", "report_annotated_delay"])
    return annotated_counts(output), output


def test_opensta_annotates_every_written_arc(tmp_path):
    counts, output = annotated(tmp_path, format_sdf("top", [nor2(interconnect={"n1_ld1/A": {"rise": 1e-12,
                                                                                             "fall": 2e-12}})]))
    assert "Warning" not in output
    assert annotation_missing(counts, 1, 1) == 0


def test_opensta_annotates_a_two_level_netlist_in_full(tmp_path):
    delays = {"rise": 1e-12, "fall": 2e-12}
    drivers = [nor2(instance="u_sub/u1", interconnect={"u_sub/u2.x/A": delays}),
               DriverDelays("u_sub/u2.x", "sky130_fd_sc_hd__inv_1", "A", "Y", "", {"rise": 30e-12, "fall": 20e-12},
                            {"a\\/b/A": delays}),
               DriverDelays("a\\/b", "sky130_fd_sc_hd__inv_1", "A", "Y", "", {"rise": 10e-12, "fall": 5e-12})]
    text = format_sdf("top", drivers)
    assert "(INSTANCE u_sub/u2\\.x)" in text and "(INSTANCE a\\/b)" in text
    counts, output = annotated(tmp_path, text, TWO_LEVELS)
    assert "Warning" not in output and "Error" not in output, output
    assert counts[0] == {"cell arcs": 3, "internal net arcs": 2}


MUX_DESIGN = """module top (in_1, out_1);
  input in_1;
  output out_1;
  sg13g2_mux2_1 u1 ({pins}, .X(out_1));
endmodule
"""
O21AI_DESIGN = """module top (in_1, out_1);
  input in_1;
  output out_1;
  sky130_fd_sc_hd__o21ai_1 u1 ({pins}, .Y(out_1));
endmodule
"""


@pytest.mark.parametrize("library", ["kit", "pare"])
@pytest.mark.parametrize("kit, arc, design", [("sky130A", O21AI_B1, O21AI_DESIGN), ("ihp-sg13g2", MUX_S, MUX_DESIGN),
                                              ("ihp-sg13g2", MUX_S_OTHER, MUX_DESIGN)])
def test_the_iopath_of_a_side_state_annotates_with_its_library(tmp_path, library, kit, arc, design):
    condition = arc_condition(library_cells(kit, library, [arc.cell]), arc)
    pins = ", ".join([f".{arc.pin}(in_1)"] + [f".{pin}(1'b{level})" for pin, level in arc.side])
    driver = DriverDelays("u1", arc.cell, arc.pin, arc.output, condition, {"rise": 30e-12, "fall": 20e-12})
    counts, output = annotated(tmp_path, format_sdf("top", [driver]), design.format(pins=pins),
                               liberty_path(kit, library))
    assert "Warning" not in output and "Error" not in output, output
    assert counts[0] == {"cell arcs": 1, "internal net arcs": 0}


def test_a_typ_only_triple_annotates_nothing_and_fails_the_row(tmp_path):
    text = format_sdf("top", [nor2(interconnect={"n1_ld1/A": {"rise": 1e-12, "fall": 2e-12}})])
    typ_only = re.sub(r"\(([-\d.]+):\1:\1\)", r"(:\1:)", text)
    assert "(:1500.0000:)" in typ_only
    counts, output = annotated(tmp_path, typ_only)
    assert "Warning" not in output
    assert counts[0] == {"cell arcs": 0, "internal net arcs": 0}
    assert annotation_missing(counts, 1, 1) == 2


def test_annotation_counts_need_the_report():
    with pytest.raises(Exception, match="report_annotated_delay is missing"):
        annotated_counts("nothing here")
    assert annotation_missing([], 3, 4) == 7
    assert annotation_missing([{"cell arcs": 3, "internal net arcs": 4}, {"cell arcs": 1, "internal net arcs": 4}],
                              3, 4) == 2


def test_opensta_reads_back_the_sink_slews_on_both_edges(tmp_path):
    slews = {"rise": 123.4567e-12, "fall": 234.5e-12}
    drivers = [nor2(instance="u_sub/u1", interconnect={"u_sub/u2.x/A": {"rise": 1e-12, "fall": 2e-12}},
                    slews={"u_sub/u2.x/A": slews}),
               DriverDelays("u_sub/u2.x", "sky130_fd_sc_hd__inv_1", "A", "Y", "", {"rise": 30e-12, "fall": 20e-12},
                            {"a\\/b/A": {"rise": 1e-12, "fall": 2e-12}}, {"a\\/b/A": {"rise": 50e-12, "fall": 60e-12}})]
    (tmp_path / "slews.tcl").write_text(format_slews(drivers))
    lines = ["source slews.tcl", "set_cmd_units -time ns", "report_slews -digits 8 u_sub/u2.x/A",
             "report_slews -digits 8 {a\\/b/A}"]
    output = run_sta(tmp_path, PARE_LIBRARIES["sky130A"], TWO_LEVELS, lines)
    assert "Warning" not in output and "Error" not in output, output
    # each edge as min:max, in ns
    found = {pin: values for pin, *values in
             re.findall(r"^(\S+) \^ ([\d.]+):([\d.]+) v ([\d.]+):([\d.]+)$", output, re.MULTILINE)}
    expected = {"u_sub/u2.x/A": slews, "a/b/A": {"rise": 50e-12, "fall": 60e-12}}
    assert set(found) == set(expected), output
    for pin, values in found.items():
        written = [expected[pin]["rise"]] * 2 + [expected[pin]["fall"]] * 2
        # OpenSTA keeps a slew in single precision
        assert [float(value) * 1e-9 for value in values] == pytest.approx(written, rel=1e-6), pin


def test_an_input_port_drives_its_loads_with_no_cell():
    port = nor2(instance="", cell="", pin="", output="req_val", iopath={})
    text = format_sdf("top", [port])
    assert "(INTERCONNECT req_val n1_ld1/A (0.4000:0.4000:0.4000) (0.3000:0.3000:0.3000))" in text
    assert "CELLTYPE \"sky130" not in text and "IOPATH" not in text
    assert "set_assigned_transition -rise 120.0000 n1_ld1/A" in format_slews([port])


@pytest.mark.parametrize("name, written", [
    ("req_msg[9]", "req_msg[9]"),            # a bit of a bus port
    ("req_msg\\[9\\]", "req_msg\\[9\\]"),    # a port named with brackets
    ("a\\.b[31]", "a\\.b[31]"),
    ("x[3]/A", "x\\[3\\]/A"),                # an instance is never a bus bit
])
def test_a_port_keeps_its_bus_bit(name, written):
    assert sdf_path(name) == written
