import re

import pytest

from pare.sdf import DriverDelays, SdfError, format_sdf, identifier, sdf_path, triple


def nor2(**changes):
    values = dict(instance="n1_drv", cell="sky130_fd_sc_hd__nor2_2", pin="A", output="Y",
                  iopath={"rise": 1.5e-9, "fall": 250e-12},
                  interconnect={"n1_ld1/A": {"rise": 0.4e-12, "fall": 0.3e-12}})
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
    text = format_sdf("top", [nor2(cell="sky130_fd_sc_hd__o21ai_1", pin="B1",
                                   condition="A1 == 1'b1 && A2 == 1'b0")])
    assert "(COND A1 == 1'b1 && A2 == 1'b0 (IOPATH B1 Y " in text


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


@pytest.mark.parametrize("name, message", [
    ("", "load of n1_drv is empty"),
    ("u_sub//A", "load of n1_drv 'u_sub//A' has an empty level"),
    ("n1_ld1/", "load of n1_drv 'n1_ld1/' has an empty level"),
    ("n1_ld1/A\\", r"load of n1_drv 'n1_ld1/A\\\\' ends in a backslash"),
])
def test_a_garbled_load_name_is_named(name, message):
    delays = {"rise": 1e-12, "fall": 1e-12}
    with pytest.raises(SdfError, match=message):
        format_sdf("top", [nor2(interconnect={name: delays})])


def test_an_empty_instance_is_named():
    with pytest.raises(SdfError, match="driver pin '/Y' has an empty level"):
        format_sdf("top", [nor2(instance="")])
    with pytest.raises(SdfError, match="driver pin 'u_sub//u1/Y' has an empty level"):
        format_sdf("top", [nor2(instance="u_sub//u1")])


# READ BACK BY OPENSTA

import shutil
import subprocess
from pathlib import Path

from benches.sta import annotated_counts, annotation_missing

ROOT = Path(__file__).resolve().parent.parent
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


def annotated(tmp_path, text, verilog=DESIGN):
    sta = shutil.which("sta")
    assert sta, "OpenSTA (sta) is not on PATH"
    (tmp_path / "top.v").write_text(verilog)
    (tmp_path / "top.sdf").write_text(text)
    (tmp_path / "read.tcl").write_text(f"read_liberty {ROOT / 'lib/pare_sky130hd_ss_n40C_1v28.lib'}\n"
                                       "read_verilog top.v\nlink_design top\nread_sdf top.sdf\nreport_annotated_delay\n")
    run = subprocess.run([sta, "-no_init", "-no_splash", "-exit", "-threads", "1", "read.tcl"], cwd=tmp_path,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    return annotated_counts(run.stdout), run.stdout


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
