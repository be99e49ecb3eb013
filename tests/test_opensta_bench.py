import pytest

from benches.sta import (Measured, StaError, against_model, errors, hand_sdf_value, histogram, parse_session,
                          sdf_drivers, session_script, summary, wrapper)
from benches.stage import Row
from conftest import CASES
from pare.cases import load_case
from pare.liberty import kit_cells
from pare.reference import Edge, NetReference, Run
from pare.sdf import format_slews

CASE = load_case(CASES / "sky130_030.toml")

OUTPUT = """CASE 1e-11 sky130_030 ld1:A rise
   0.010000    0.000000    0.000000 ^ sky130_030_in (in)
   0.010000    0.000000    0.000000 ^ sky130_030_drv/A (sky130_fd_sc_hd__nor2_2)
   0.987179    0.925906    0.925906 v sky130_030_drv/Y (sky130_fd_sc_hd__nor2_2)
   0.987300    0.000400    0.926306 v sky130_030_ld1/A (sky130_fd_sc_hd__clkbuf_4)
   0.084027    0.515887    1.442193 v sky130_030_ld1/X (sky130_fd_sc_hd__clkbuf_4)
CASE 1e-11 sky130_030 ld1:A fall
   0.056729    0.056011    0.056011 ^ sky130_030_drv/Y (sky130_fd_sc_hd__nor2_2)
   0.056800    0.000300    0.056311 ^ sky130_030_ld1/A (sky130_fd_sc_hd__clkbuf_4)
   0.070000    0.500000    0.556311 ^ sky130_030_ld1/X (sky130_fd_sc_hd__clkbuf_4)
"""


def test_wrapper_ties_side_inputs_and_brings_each_receiver_out():
    text = wrapper("top", [CASE])
    assert "sky130_fd_sc_hd__nor2_2 sky130_030_drv (.A(sky130_030_in), .B(1'b0), .Y(sky130_030));" in text
    assert "sky130_fd_sc_hd__clkbuf_4 sky130_030_ld1 (.A(sky130_030), .X(sky130_030_ld1_out));" in text


def test_session_paths_and_a_missing_row():
    figures, annotated, messages = parse_session(OUTPUT, [CASE])
    rise = figures[(1e-11, "sky130_030", "ld1:A", "rise")]
    assert rise == Measured(pytest.approx(0.925906e-9, rel=1e-12), pytest.approx(0.987179e-9, rel=1e-12),
                            pytest.approx(0.0004e-9, rel=1e-9), pytest.approx(1.442193e-9, rel=1e-12))
    assert annotated == [] and messages == []
    with pytest.raises(StaError, match="no whole path for sky130_030 ld1:A"):
        parse_session(OUTPUT.replace("v sky130_030_ld1/X", "v sky130_030_ld1/Z"), [CASE])
    with pytest.raises(StaError, match="not a whole number"):
        parse_session("", [CASE])


def test_errors_follow_the_drivers_sense():
    figures, _, _ = parse_session(OUTPUT, [CASE])
    # a rising input to nor2_2 is the falling output's reference run
    runs = {("fall", 1e-11): Run(Edge(1.0e-9, 1.0e-9), {"ld1:A": Edge(1.0005e-9, 1e-9)}, {"ld1:A": Edge(1.4e-9, 1e-10)}),
            ("rise", 1e-11): Run(Edge(50e-12, 50e-12), {"ld1:A": Edge(50.5e-12, 5e-11)}, {"ld1:A": Edge(0.5e-9, 1e-10)})}
    found = errors(figures, {"sky130_030": NetReference("sky130_030", runs)}, {"sky130_030": CASE},
                   {CASE.driver_arc: "negative_unate"})
    assert found["driver"][0] == pytest.approx(-7.4094, rel=1e-6)
    assert found["wire"][0] == pytest.approx(-0.1, rel=1e-9)
    assert found["path"][1] == pytest.approx(11.2622, rel=1e-6)


def test_paths_against_pares_own_follow_the_drivers_sense():
    figures, _, _ = parse_session(OUTPUT, [CASE])
    # the rising input's path ends 1.442193 ns after it, and PARE's own falling-output path is 1.4 ns
    model = {(1e-11, "sky130_030", "ld1:A", "fall"): 1.4e-9, (1e-11, "sky130_030", "ld1:A", "rise"): 0.556311e-9}
    found = against_model(figures, model, {"sky130_030": CASE}, {CASE.driver_arc: "negative_unate"})
    assert found[0] == (pytest.approx(3.01379, rel=1e-5), "sky130_030 ld1:A, fall output, 0.01 ns")
    assert found[1][0] == pytest.approx(0.0, abs=1e-9)


def test_summary_and_histogram_in_both_orders():
    assert summary([1.0, -3.0, 2.0]) == (3, 2.0, -3.0) == summary([2.0, -3.0, 1.0])
    assert histogram([-60.0, -1.0, 0.0, 49.9, 50.0], bins=(-50.0, 0.0, 50.0)) == [
        ("<-50", 1), ("-50..0", 1), ("0..50", 2), (">=50", 1)]


def test_hand_value_in_the_files_timescale(tmp_path):
    path = tmp_path / "a.sdf"
    path.write_text("(DELAYFILE\n (TIMESCALE 1ps)\n (INTERCONNECT d/Y l/A (0.4000:0.4000:0.4000) (0.3:0.3:0.3))\n)\n")
    assert hand_sdf_value(path, "l/A", 0.4e-12) == pytest.approx(0.0, abs=1e-9)
    assert hand_sdf_value(path, "l/A", 0.4e-9) > 99.0
    path.write_text("(DELAYFILE\n (INTERCONNECT d/Y l/A (0.4:0.4:0.4) (0.3:0.3:0.3))\n)\n")
    with pytest.raises(StaError, match="no TIMESCALE"):
        hand_sdf_value(path, "l/A", 0.4e-12)


MUX = load_case(CASES / "ihp_006.toml")


def stage_rows(case, slew):
    """Pin and sink rows of one net at one slew, each sink 10 ps past the pin and its slew 50 ps plus 1 ps
    for each sink in turn, falling 5 ps slower."""
    rows = {"pin": [], "two_pole": []}
    for edge, extra in (("rise", 0.0), ("fall", 5e-12)):
        rows["pin"].append(Row(case.name, "fit", "", "driver pin", edge, slew, 100e-12 + extra, 0.0))
        for k, sink in enumerate(case.sinks):
            rows["two_pole"].append(Row(case.name, "fit", "", sink, edge, slew, 110e-12 + extra, 0.0,
                                        annotated_slew=50e-12 + k * 1e-12 + extra))
    return rows


def test_sdf_drivers_take_the_condition_and_sink_slews_of_the_stage():
    cells = kit_cells("ihp-sg13g2", ["sg13g2_mux2_1"])
    driver, = sdf_drivers([MUX], stage_rows(MUX, 1e-10), 1e-10, cells)
    assert (driver.instance, driver.pin, driver.output) == ("ihp_006_drv", "S", "X")
    assert driver.condition == "A0 == 1'b0 && A1 == 1'b1"
    assert driver.iopath == {"rise": pytest.approx(100e-12), "fall": pytest.approx(105e-12)}
    assert driver.interconnect["ihp_006_ld2/A1"] == {"rise": pytest.approx(10e-12), "fall": pytest.approx(10e-12)}
    assert driver.slews["ihp_006_ld5/A"] == {"rise": pytest.approx(54e-12), "fall": pytest.approx(59e-12)}
    assert "set_assigned_transition -fall 59.0000 ihp_006_ld5/A" in format_slews([driver])


def test_a_sink_without_its_slew_fails_the_slews():
    rows = stage_rows(MUX, 1e-10)
    rows["two_pole"][0] = Row(MUX.name, "fit", "", MUX.sinks[0], "rise", 1e-10, 110e-12, 0.0)
    driver, = sdf_drivers([MUX], rows, 1e-10, kit_cells("ihp-sg13g2", ["sg13g2_mux2_1"]))
    with pytest.raises(ValueError, match="load ihp_006_ld1/B of ihp_006_drv/X has a rise slew of None s"):
        format_slews([driver])


def test_the_slews_session_sources_the_slews_after_each_sdf():
    files = {"sdf": {1e-10: "a.sdf"}, "slews": {1e-10: "a.tcl"}}
    lines = session_script("x.lib", "top", "sdf_slews", [1e-10], [CASE], files).splitlines()
    read = lines.index("read_sdf {a.sdf}")
    assert lines[read + 3:read + 6] == ["source {a.tcl}", "set_cmd_units -time ns -capacitance fF",
                                        "set_input_transition 0.1 [all_inputs]"]
    assert "source {a.tcl}" not in session_script("x.lib", "top", "sdf", [1e-10], [CASE], files)
