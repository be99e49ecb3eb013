import pytest

from benches.sta import (Measured, StaError, errors, hand_sdf_value, histogram, parse_session, summary, wrapper)
from conftest import CASES
from pare.cases import load_case
from pare.reference import Edge, NetReference, Run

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
