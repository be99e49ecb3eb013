import os
import shutil
import subprocess
from pathlib import Path

import pytest

from benches.reduce import parse_report, pi_rows, run_script, sta_name
from pare.cli import main as pare_main
from pare.reduce import LoadModel, PiModel, Reduction
from pare.spef import format_reduced_spef, parse_spef
from pare.liberty import LibertyError, pin_loads
from pare.sta import EdgeReductions, PinCapacitanceError, format_tcl, load_pin_capacitance, read_liberty_pins, reduce_nets

LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v28.lib"

# uniform line of 1 kohm and 1 pF
LINE_R, LINE_C = 1e3, 1e-12
LINE_PI = PiModel(LINE_C / 6, 12 * LINE_R / 25, 5 * LINE_C / 6)

CELLS = """\
library (small) {
  capacitive_load_unit (1, ff);
  cell (drv) {
    pin (Y) { direction : output; }
    pin (A) { direction : input; capacitance : 2.0; }
  }
  cell ("rcv") {
    area : 1.5;
    pin ("A") {
      direction : input;
      capacitance : 3.0;
      rise_capacitance : 3.25;
      fall_capacitance : 2.75;
      internal_power () {
        rise_power ("scalar") { values ("0.1"); }
      }
    }
    pin (B, C) {
      direction : input;
      capacitance : 4.0;
    }
    test_cell () {
      pin (A) { direction : input; }
    }
  }
}
"""

NET = """\
*SPEF "IEEE 1481-1998"
*DESIGN "pair"
*DATE ""
*VENDOR ""
*PROGRAM ""
*VERSION ""
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET n1 12.0
*CONN
*I u0:Y O *D {driver}
*I u1:A I{first}
*I u2:A I{second}
*CAP
1 n1:1 2.0
2 n1:2 6.0
3 u1:A 1.0
4 u2:A 3.0
*RES
1 u0:Y n1:1 50.0
2 n1:1 n1:2 400.0
3 n1:2 u1:A 20.0
4 n1:1 u2:A 30.0
*END
"""

VERILOG = """\
module pair (in, b);
  input in, b;
  wire n1;
  sky130_fd_sc_hd__inv_2 u0 (.A(in), .Y(n1));
  sky130_fd_sc_hd__nor2_2 u1 (.A(n1), .B(b), .Y());
  sky130_fd_sc_hd__nor2_2 u2 (.A(n1), .B(b), .Y());
endmodule
"""


def net_text(first=" *D rcv", second=" *D rcv", driver="drv"):
    return NET.format(first=first, second=second, driver=driver)


def line_reduction(pi=LINE_PI):
    load = LoadModel("u1:A", 1e-9, "two_pole", (-2e9, -5e9), (3e9, -1e9))
    return Reduction("n1", "u0:Y", pi, [load])


def words(text, keyword):
    return next(line.split() for line in text.splitlines() if line.startswith(keyword + " "))


# REDUCED SPEF

def test_uniform_line_is_written_near_first():
    text = format_reduced_spef("line", [(line_reduction(), "drv")])

    keyword, near, resistance, far = words(text, "*C2_R1_C1")
    assert float(near) == pytest.approx(1e3 / 6, rel=1e-15)
    assert float(resistance) == pytest.approx(480.0, rel=1e-15)
    assert float(far) == pytest.approx(5e3 / 6, rel=1e-15)
    assert float(words(text, "*R_NET")[2]) == pytest.approx(1e3, rel=1e-15)
    assert words(text, "*DRIVER") == ["*DRIVER", "u0:Y"]
    assert words(text, "*CELL") == ["*CELL", "drv"]


def test_swap_of_near_and_far_is_visible():
    swapped = PiModel(LINE_PI.c_far, LINE_PI.r_pi, LINE_PI.c_near)
    right = words(format_reduced_spef("line", [(line_reduction(), "drv")]), "*C2_R1_C1")
    wrong = words(format_reduced_spef("line", [(line_reduction(swapped), "drv")]), "*C2_R1_C1")

    assert float(wrong[1]) / float(right[1]) == pytest.approx(5.0)
    assert float(wrong[3]) / float(right[3]) == pytest.approx(0.2)


def test_units_header_and_notes():
    text = format_reduced_spef("line", [(line_reduction(), "drv")])
    lines = text.splitlines()

    assert lines[0] == '*SPEF "IEEE 1481-1998"'
    assert '*DESIGN_FLOW "PIN_CAP INPUT_ONLY"' in lines
    for unit in ("*T_UNIT 1 NS", "*C_UNIT 1 FF", "*R_UNIT 1 OHM", "*L_UNIT 1 HENRY"):
        assert unit in lines
    assert "rising edge and the max analysis only" in text and "falling edge" in text
    assert words(text, "*RC") == ["*RC", "u1:A", "1.0", "*Q", "2", "-2.0", "-5.0", "*K", "2", "3.0", "-1.0"]


def test_pin_load_has_no_poles_and_a_net_without_loads_keeps_its_total():
    pin = Reduction("n1", "u0:Y", PiModel(2e-15, 0.0, 0.0), [LoadModel("u1:A", 0.0, "pin", (), ())])
    bare = Reduction("n2", "u3:Y", PiModel(1e-15, 0.0, 0.0), [])
    text = format_reduced_spef("d", [(pin, "drv"), (bare, None)])

    assert words(text, "*RC") == ["*RC", "u1:A", "0.0"]
    assert "*R_NET n2 1.0\n*END" in text


def test_driver_without_cell_is_named():
    with pytest.raises(ValueError, match="u0:Y"):
        format_reduced_spef("line", [(line_reduction(), None)])


# TCL ANNOTATION

def edge_reductions(rise, fall, split):
    pins = {"rise": {"u1:A": 1.0}, "fall": {"u1:A": 2.0 if split else 1.0}}
    return EdgeReductions("n1", "drv", rise, fall, pins)


def test_tcl_sets_units_first_and_near_capacitance_as_c2():
    lines = format_tcl([edge_reductions(line_reduction(), line_reduction(), False)]).splitlines()

    assert lines[0] == "set_cmd_units -capacitance fF -resistance ohm -time ps"
    command, driver, c2, rpi, c1 = next(line for line in lines if line.startswith("sta::set_pi_model ")).split()
    assert driver == "u0/Y"
    assert (float(c2), float(rpi), float(c1)) == pytest.approx((1e3 / 6, 480.0, 5e3 / 6), rel=1e-15)
    command, driver, load, elmore = next(line for line in lines if line.startswith("sta::set_elmore ")).split()
    assert (driver, load, float(elmore)) == ("u0/Y", "u1/A", pytest.approx(1000.0, rel=1e-15))


def test_tcl_writes_each_edge_in_si_units_when_the_pins_differ():
    fall = line_reduction(PiModel(2e-13, 500.0, 9e-13))
    text = format_tcl([edge_reductions(line_reduction(), fall, True)])
    models = [line.split() for line in text.splitlines() if line.startswith("sta::set_pi_model_cmd")]

    assert [model[3:6] for model in models] == [["u0/Y]", "rise", "min_max"], ["u0/Y]", "fall", "min_max"]]
    assert [float(value) for value in models[0][6:]] == pytest.approx([1e-12 / 6, 480.0, 5e-12 / 6], rel=1e-15)
    assert [float(value) for value in models[1][6:]] == [2e-13, 500.0, 9e-13]
    assert "sta::set_pi_model " not in text


# LIBERTY PINS

def parse_liberty_pins(text, path):
    path.write_text(text)
    return pin_loads(path, ["drv", "rcv"])


def test_liberty_pins_in_farad_with_both_edges(tmp_path):
    pins = parse_liberty_pins(CELLS, tmp_path / "cells.lib")

    receiver = pins[("rcv", "A")]
    assert receiver.direction == "input"
    assert receiver.capacitance == pytest.approx(3e-15, rel=1e-12)
    assert receiver.edge_capacitance("rise") == pytest.approx(3.25e-15, rel=1e-12)
    assert receiver.edge_capacitance("fall") == pytest.approx(2.75e-15, rel=1e-12)
    assert pins[("rcv", "B")].edge_capacitance("fall") == pytest.approx(4e-15, rel=1e-12)
    assert pins[("rcv", "C")].capacitance == pytest.approx(4e-15, rel=1e-12)
    assert pins[("drv", "Y")].capacitance is None


@pytest.mark.parametrize("old, new, line, words", [
    ('    pin ("A") {', '    pin ("A" {', 9, ["pin", "'{'"]),
    ("    area : 1.5;", "    area : ;", 8, ["area", "no value"]),
    ("output; }", "output;", 1, ["library", "not closed"]),
    ("      capacitance : 3.0;", "      capacitance : 3.0x;", 11, ["capacitance", "3.0x"]),
    ("  capacitive_load_unit (1, ff);", "  capacitive_load_unit (1, farad);", 2, ["capacitive_load_unit"]),
])
def test_garbled_liberty_names_line(tmp_path, old, new, line, words):
    text = CELLS.replace(old, new, 1)
    with pytest.raises(LibertyError) as caught:
        parse_liberty_pins(text, tmp_path / "cells.lib")
    assert f"cells.lib:{line}:" in str(caught.value)
    for word in words:
        assert word in str(caught.value)


def test_missing_liberty_pin_is_named(tmp_path):
    net = parse_spef(net_text()).nets[0]
    liberty = parse_liberty_pins(CELLS.replace('pin ("A")', 'pin ("D")'), tmp_path / "cells.lib")
    with pytest.raises(PinCapacitanceError, match="u1:A.*no pin A in cell rcv"):
        load_pin_capacitance(net, liberty=liberty)


def test_load_pin_capacitance_sources(tmp_path):
    liberty = parse_liberty_pins(CELLS, tmp_path / "cells.lib")
    net = parse_spef(net_text(second=" *L 7.0")).nets[0]

    pins = load_pin_capacitance(net, liberty=liberty)
    assert pins["rise"] == pytest.approx({"u1:A": 3.25e-15, "u2:A": 7e-15}, rel=1e-12)
    assert pins["fall"] == pytest.approx({"u1:A": 2.75e-15, "u2:A": 7e-15}, rel=1e-12)
    assert load_pin_capacitance(net, pin_cap_included=True) == {"rise": {}, "fall": {}}


def test_pin_capacitance_is_added_once():
    spef = parse_spef(net_text(first=" *L 5.0", second=" *L 5.0"))
    (item,), refusals = reduce_nets(spef, 1e3)

    assert not refusals and not item.split
    assert item.rise.pi.total == pytest.approx(22e-15, rel=1e-12)


# PARE REDUCE

def test_reduce_names_a_pin_without_capacitance(tmp_path, capsys):
    (tmp_path / "pair.spef").write_text(net_text(first=" *L 1.0", second=""))
    status = pare_main(["reduce", str(tmp_path / "pair.spef"), "-o", str(tmp_path / "out.spef"),
                        "--tcl", str(tmp_path / "out.tcl"), "--driver-resistance", "1000"])

    assert status == 1
    assert "load pin u2:A" in capsys.readouterr().err
    assert not (tmp_path / "out.spef").exists()


def test_reduce_reports_a_refused_net_and_writes_the_others(tmp_path, capsys):
    text = net_text(first=" *L 1.0", second=" *L 1.0")
    refused = text.split("\n\n", 1)[1].replace("n1", "n9").replace("4 n9:1 u2:A 30.0", "4 n9:1 u2:A 0.0")
    (tmp_path / "pair.spef").write_text(text + "\n" + refused)
    status = pare_main(["reduce", str(tmp_path / "pair.spef"), "-o", str(tmp_path / "out.spef"),
                        "--tcl", str(tmp_path / "out.tcl"), "--driver-resistance", "1000"])

    assert status == 1
    assert "refused: net n9" in capsys.readouterr().out
    assert "*R_NET n1 " in (tmp_path / "out.spef").read_text()
    assert "*R_NET n9" not in (tmp_path / "out.spef").read_text()


# OPENSTA READ-BACK

@pytest.mark.parametrize("source", ["liberty", "load"])
def test_opensta_reads_back_the_written_files(tmp_path, source):
    sta = shutil.which("sta")
    assert sta, "OpenSTA (sta) is not on PATH"
    assert "PDK_ROOT" in os.environ, "PDK_ROOT is not set"
    liberty = Path(os.environ["PDK_ROOT"]) / LIBERTY
    assert liberty.is_file()

    receiver = " *D sky130_fd_sc_hd__nor2_2" if source == "liberty" else " *L 3.617"
    text = net_text(receiver, receiver, "sky130_fd_sc_hd__inv_2")
    (tmp_path / "pair.spef").write_text(text)
    (tmp_path / "design.v").write_text(VERILOG)
    options = ["--liberty", str(liberty)] if source == "liberty" else []
    status = pare_main(["reduce", str(tmp_path / "pair.spef"), "-o", str(tmp_path / "reduced.spef"),
                        "--tcl", str(tmp_path / "annotation.tcl"), "--driver-resistance", "1000"] + options)
    assert status == 0
    pins = read_liberty_pins(liberty, parse_spef(text)) if source == "liberty" else None
    (item,), _ = reduce_nets(parse_spef(text), 1e3, pins)
    assert item.split == (source == "liberty")

    for form, path in (("reduced", "reduced.spef"), ("tcl", "annotation.tcl")):
        (tmp_path / f"run_{form}.tcl").write_text(run_script(form, path, liberty, ["n1"], "pair"))
        run = subprocess.run([sta, "-no_init", "-no_splash", "-exit", "-threads", "1", f"run_{form}.tcl"],
                             cwd=tmp_path, capture_output=True, text=True, timeout=120)
        output = run.stdout + run.stderr
        assert run.returncode == 0, output
        assert "Warning" not in output and "Error" not in output, output

        stored = parse_report(form, output)
        edges = ("rise", "fall") if form == "tcl" else ("rise",)
        analyses = ("max", "min") if form == "tcl" else ("max",)
        for edge in edges:
            ours, theirs = pi_rows([item], stored, edge, analyses)
            for key in ours:
                assert theirs[key] == pytest.approx(ours[key], rel=1e-6), (form, edge, key)
        if form == "reduced":
            assert stored["pi"][(sta_name("u0:Y"), "fall", "max")] is None
