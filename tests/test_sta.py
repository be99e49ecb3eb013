import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from benches.reduce import BenchError, carried, dnet_rows, parse_report, pi_rows, run_script, sta_name
from pare.cli import main as pare_main
from pare.reduce import LoadModel, PiModel, Reduction, pi_network
from pare.spef import REDUCED_DIGITS, Pin, SpefError, format_reduced_dnet, format_reduced_spef, parse_spef
from pare.liberty import LibertyError, pin_loads
from pare.sta import (VIEWS, NetReductions, PinCapacitanceError, format_tcl, load_pin_capacitance, read_liberty_pins,
                      reduce_nets)

LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v28.lib"

# uniform line of 1 kohm and 1 pF
LINE_R, LINE_C = 1e3, 1e-12
LINE_PI = PiModel(LINE_C / 6, 12 * LINE_R / 25, 5 * LINE_C / 6)

# largest relative rounding of a value in a reduced file, and a margin for figures taken from several
WRITTEN = 0.5 * 10.0 ** (1 - REDUCED_DIGITS)
DERIVED = 10 * WRITTEN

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

    assert words(text, "*C2_R1_C1") == ["*C2_R1_C1", "166.666666667", "480", "833.333333333"]
    assert words(text, "*R_NET") == ["*R_NET", "n1", "1000"]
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
    assert words(text, "*RC") == ["*RC", "u1:A", "1", "*Q", "2", "-2", "-5", "*K", "2", "3", "-1"]


def test_pin_load_has_no_poles_and_a_net_without_loads_keeps_its_total():
    pin = Reduction("n1", "u0:Y", PiModel(2e-15, 0.0, 0.0), [LoadModel("u1:A", 0.0, "pin", (), ())])
    bare = Reduction("n2", "u3:Y", PiModel(1e-15, 0.0, 0.0), [])
    text = format_reduced_spef("d", [(pin, "drv"), (bare, None)])

    assert words(text, "*RC") == ["*RC", "u1:A", "0"]
    assert "*R_NET n2 1\n*END" in text


def test_driver_without_cell_is_named():
    with pytest.raises(ValueError, match="u0:Y"):
        format_reduced_spef("line", [(line_reduction(), None)])


# REDUCED NETWORK

PAIR_PINS = [Pin("u0:Y", "I", "O", None, "drv"), Pin("u1:A", "I", "I", 3e-15, "rcv"),
             Pin("u2:A", "I", "I", None, "rcv")]


def network_reduction(loads=(("u1:A", 8e-12), ("u2:A", 2e-12))):
    return Reduction("n1", "u0:Y", PiModel(1e-15, 1e3, 4e-15),
                     [LoadModel(name, elmore, "one_pole", (), ()) for name, elmore in loads])


def test_dnet_gives_back_the_pi_model_through_pare():
    text = format_reduced_dnet("pair", [(pi_network(network_reduction()), PAIR_PINS)])
    spef = parse_spef(text)
    (item,), refusals = reduce_nets(spef, pin_cap_included=True)
    model = item.spef_model

    assert not refusals and item.uniform
    assert [model.pi.c_near, model.pi.r_pi, model.pi.c_far] == pytest.approx([1e-15, 1e3, 4e-15], rel=DERIVED)
    assert [load.elmore for load in model.loads] == pytest.approx([8e-12, 2e-12], rel=DERIVED)
    net = spef.nets[0]
    assert [(pin.name, pin.load, pin.cell) for pin in net.pins] == [("u0:Y", None, "drv"), ("u1:A", None, "rcv"),
                                                                   ("u2:A", None, "rcv")]
    assert [(r.node1, r.node2) for r in net.resistors] == [("u0:Y", "n1:1"), ("n1:1", "u1:A"), ("u0:Y", "u2:A")]
    assert net.total_cap == pytest.approx(5e-15, rel=WRITTEN)


def test_dnet_header_and_notes():
    text = format_reduced_dnet("pair", [(pi_network(network_reduction()), PAIR_PINS)])
    lines = text.splitlines()

    assert lines[0] == '*SPEF "IEEE 1481-1998"'
    assert '*DESIGN_FLOW "PIN_CAP INPUT_ONLY"' in lines
    assert "read_spef -pin_cap_included" in text and "rising edge and the max" in text
    assert "Tcl annotation" in text and "set no load on an output port" in text
    assert "rise_capacitance_range" in text
    assert words(text, "*D_NET") == ["*D_NET", "n1", "5"]
    assert len(words(text, "1")[2].replace(".", "").lstrip("0")) == REDUCED_DIGITS


def test_dnet_of_a_net_without_loads():
    text = format_reduced_dnet("pair", [(pi_network(network_reduction(())), PAIR_PINS[:1])])
    (item,), refusals = reduce_nets(parse_spef(text), pin_cap_included=True)

    assert not refusals and item.spef_model.loads == []
    assert [item.spef_model.pi.c_near, item.spef_model.pi.r_pi, item.spef_model.pi.c_far] == \
        pytest.approx([1e-15, 1e3, 4e-15], rel=DERIVED)


@pytest.mark.parametrize("pins", [PAIR_PINS[:2], PAIR_PINS + [PAIR_PINS[2]], PAIR_PINS[:2] + [Pin("u9:A", "I", "I")]])
def test_dnet_pins_that_are_not_the_loads_are_refused(pins):
    with pytest.raises(ValueError, match="net n1: the pins .* are not its driver u0:Y and its 2 loads"):
        format_reduced_dnet("pair", [(pi_network(network_reduction()), pins)])


def test_garbled_dnet_far_node_fails_to_read():
    text = format_reduced_dnet("pair", [(pi_network(network_reduction()), PAIR_PINS)])
    with pytest.raises(SpefError, match="node n1:far of \\*CAP 2 is neither a pin"):
        parse_spef(text.replace("n1:1", "n1:far"))


# TCL ANNOTATION

def edge_reductions(rise, fall, split):
    pins = {(edge, analysis): {"u1:A": 2.0 if split and edge == "fall" else 1.0} for edge, analysis in VIEWS}
    models = {(edge, analysis): rise if edge == "rise" else fall for edge, analysis in VIEWS}
    return NetReductions("n1", "drv", models, pins)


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


# READ-BACK FIGURES

def stored_models(models, views=VIEWS):
    """find_pi_elmore and find_elmore as parse_report keeps them, of the given model of each edge and analysis."""
    stored = {"pi": {}, "elmore": {}, "load": {}}
    for view in views:
        model = models[view]
        stored["pi"][("u0/Y",) + view] = (model.pi.c_near, model.pi.r_pi, model.pi.c_far)
        for load in model.loads:
            stored["elmore"][("u0/Y", sta_name(load.name)) + view] = load.elmore
    return stored


@pytest.mark.parametrize("off", ["rise", "fall"])
def test_dnet_rows_take_the_worse_edge(off):
    rise, fall = line_reduction(), line_reduction(PiModel(2e-13, 500.0, 9e-13))
    item = edge_reductions(rise, fall, True)
    wide = line_reduction(PiModel(LINE_PI.c_near, LINE_PI.r_pi, 1.1 * LINE_PI.c_far))
    rows = dnet_rows([item], stored_models({view: wide if view[0] == off else rise for view in VIEWS}))

    # wide is 10% off the written rise model in c_far, and either model is 1/6 off fall's c_near
    assert rows["dnet_pct"] == pytest.approx(10.0, rel=1e-9)
    assert rows["dnet_rise_pct"] == pytest.approx(10.0 if off == "rise" else 0.0, rel=1e-9, abs=1e-9)
    assert rows["dnet_fall_pct"] == pytest.approx(100 / 6, rel=1e-9)


def test_dnet_rows_need_every_edge_and_analysis():
    item = edge_reductions(line_reduction(), line_reduction(), False)
    stored = stored_models(dict.fromkeys(VIEWS, line_reduction()), VIEWS[:3])
    with pytest.raises(BenchError, match="no PI line for u0/Y fall min"):
        dnet_rows([item], stored)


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
    for analysis in ("max", "min"):
        assert pins[("rise", analysis)] == pytest.approx({"u1:A": 3.25e-15, "u2:A": 7e-15}, rel=1e-12)
        assert pins[("fall", analysis)] == pytest.approx({"u1:A": 2.75e-15, "u2:A": 7e-15}, rel=1e-12)
    assert load_pin_capacitance(net, pin_cap_included=True) == {view: {} for view in VIEWS}


def test_pin_capacitance_is_added_once():
    spef = parse_spef(net_text(first=" *L 5.0", second=" *L 5.0"))
    (item,), refusals = reduce_nets(spef)

    assert not refusals and item.uniform
    assert item.spef_model.pi.total == pytest.approx(22e-15, rel=1e-12)


# PARE REDUCE

def reduce_command(tmp_path, name, options=()):
    return pare_main(["reduce", str(tmp_path / name), "-o", str(tmp_path / "out.spef"),
                      "--tcl", str(tmp_path / "out.tcl")] + list(options))


def test_reduce_names_a_pin_without_capacitance(tmp_path, capsys):
    (tmp_path / "pair.spef").write_text(net_text(first=" *L 1.0", second=""))
    status = reduce_command(tmp_path, "pair.spef")

    out = capsys.readouterr().out
    assert status == 1
    assert "refused: net n1: load pin u2:A has no *L and no *D cell" in out
    assert out.splitlines()[-1].startswith("0 nets reduced, 1 refused; nothing written")
    assert not (tmp_path / "out.spef").exists() and not (tmp_path / "out.tcl").exists()


@pytest.mark.parametrize("refused_first", [True, False])
def test_reduce_reports_a_refused_net_and_writes_the_others(tmp_path, capsys, refused_first):
    text = net_text(first=" *L 1.0", second=" *L 1.0")
    head, good = text.split("\n\n", 1)
    refused = good.replace("n1", "n9").replace("4 n9:1 u2:A 30.0", "4 n9:1 u2:A 0.0")
    nets = [refused, good] if refused_first else [good, refused]
    (tmp_path / "pair.spef").write_text(head + "\n\n" + "\n".join(nets))
    status = reduce_command(tmp_path, "pair.spef")

    out = capsys.readouterr().out
    assert status == 1
    assert "refused: net n9: resistor 4 (n9:1 u2:A) has resistance 0.0 ohm" in out
    assert out.splitlines()[-1].startswith("1 nets reduced, 1 refused")
    assert "*R_NET n1 " in (tmp_path / "out.spef").read_text()
    assert "*R_NET n9" not in (tmp_path / "out.spef").read_text()
    assert "# n1" in (tmp_path / "out.tcl").read_text() and "# n9" not in (tmp_path / "out.tcl").read_text()


DEGENERATE = """\
*D_NET n9 1.0
*CONN
*I u3:Y O *D drv
*I u4:A I *D rcv
*CAP
1 n9:1 1.0
*RES
1 u3:Y u4:A 100.0
2 u4:A n9:1 300.0
*END
"""


@pytest.mark.parametrize("dnet", [True, False])
def test_reduce_leaves_out_of_every_file_a_net_that_the_dnet_cannot_hold(tmp_path, capsys, dnet):
    # all of n9's capacitance sits behind its load, so the pi model has no near capacitance for a branch
    (tmp_path / "pair.spef").write_text(net_text() + "\n" + DEGENERATE)
    options = ["--pin-cap-included"] + (["--dnet", str(tmp_path / "out_dnet.spef")] if dnet else [])
    status = reduce_command(tmp_path, "pair.spef", options)

    out = capsys.readouterr().out
    reduced, annotation = (tmp_path / "out.spef").read_text(), (tmp_path / "out.tcl").read_text()
    if not dnet:
        assert status == 0 and "*R_NET n9 " in reduced and "# n9" in annotation
        return
    assert status == 1
    assert "refused: net n9: load u4:A has an Elmore delay of 1e-13 s, while the pi model" in out
    assert out.splitlines()[-1].startswith("1 nets reduced, 1 refused; wrote ")
    assert out.splitlines()[-1].endswith(f"and {tmp_path / 'out_dnet.spef'}")
    network = (tmp_path / "out_dnet.spef").read_text()
    assert "*D_NET n1 " in network and "*R_NET n1 " in reduced and "# n1" in annotation
    assert "n9" not in network + reduced + annotation


def test_reduce_leaves_scipy_optimize_unloaded(tmp_path):
    # a fresh interpreter, because this one has loaded scipy for other tests
    (tmp_path / "pair.spef").write_text(net_text(first=" *L 1.0", second=" *L 1.0"))
    script = ("import sys\n"
              "from pare.cli import main\n"
              "status = main(['reduce', 'pair.spef', '-o', 'out.spef', '--tcl', 'out.tcl', '--dnet', 'out_dnet.spef'])\n"
              "print(status, [name for name in sys.modules if name.startswith('scipy.optimize')])\n")
    run = subprocess.run([sys.executable, "-c", script], cwd=tmp_path, capture_output=True, text=True, timeout=120)

    assert run.returncode == 0, run.stderr
    assert run.stdout.splitlines()[-1] == "0 []"
    assert "two_pole" in run.stdout


def test_driver_resistance_has_left_reduce(tmp_path, capsys):
    (tmp_path / "pair.spef").write_text(net_text(first=" *L 1.0", second=" *L 1.0"))
    with pytest.raises(SystemExit) as done:
        reduce_command(tmp_path, "pair.spef", ["--driver-resistance", "1000"])
    assert done.value.code == 2
    assert "--driver-resistance" in capsys.readouterr().err
    assert reduce_command(tmp_path, "pair.spef") == 0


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
                        "--tcl", str(tmp_path / "annotation.tcl"), "--dnet", str(tmp_path / "reduced_dnet.spef")]
                       + options)
    assert status == 0
    pins = read_liberty_pins(liberty, parse_spef(text)) if source == "liberty" else None
    (item,), _ = reduce_nets(parse_spef(text), pins)
    assert item.uniform == (source == "load")

    for form, path in (("reduced", "reduced.spef"), ("tcl", "annotation.tcl"), ("dnet", "reduced_dnet.spef")):
        stored = sta_report(tmp_path, form, run_script(form, path, liberty, ["n1"], "pair"))
        edges = ("rise",) if form == "reduced" else ("rise", "fall")
        analyses = ("max",) if form == "reduced" else ("max", "min")
        for edge in edges:
            # the *D_NET holds the pins of rise and max on every edge and analysis
            ours, theirs = pi_rows(carried([item]) if form == "dnet" else [item], stored, edge, analyses)
            for key in ours:
                assert theirs[key] == pytest.approx(ours[key], rel=1e-6), (form, edge, key)
        if form == "reduced":
            assert stored["pi"][(sta_name("u0:Y"), "fall", "max")] is None
        if form == "dnet" and source == "liberty":
            # the falling edge keeps the rise_capacitance of nor2_2 A, 7.9% above its fall_capacitance
            ours, theirs = pi_rows([item], stored, "fall", ("max",))
            assert theirs["c_far"][0] / ours["c_far"][0] > 1.02


def sta_report(folder, form, script):
    (folder / f"run_{form}.tcl").write_text(script)
    run = subprocess.run([shutil.which("sta"), "-no_init", "-no_splash", "-exit", "-threads", "1", f"run_{form}.tcl"],
                         cwd=folder, capture_output=True, text=True, timeout=120)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert "Warning" not in output and "Error" not in output, output
    return parse_report(form, output)


def test_opensta_adds_liberty_pins_to_a_dnet_read_without_pin_cap_included(tmp_path):
    # OpenSTA 3.1.0 ignores *DESIGN_FLOW "PIN_CAP INPUT_ONLY", so the file's note asks for the flag
    assert shutil.which("sta"), "OpenSTA (sta) is not on PATH"
    assert "PDK_ROOT" in os.environ, "PDK_ROOT is not set"
    liberty = Path(os.environ["PDK_ROOT"]) / LIBERTY
    receiver = " *D sky130_fd_sc_hd__nor2_2"
    text = net_text(receiver, receiver, "sky130_fd_sc_hd__inv_2")
    (tmp_path / "pair.spef").write_text(text)
    (tmp_path / "design.v").write_text(VERILOG)
    assert pare_main(["reduce", str(tmp_path / "pair.spef"), "-o", str(tmp_path / "reduced.spef"),
                      "--tcl", str(tmp_path / "annotation.tcl"), "--dnet", str(tmp_path / "reduced_dnet.spef"),
                      "--liberty", str(liberty)]) == 0
    (item,), _ = reduce_nets(parse_spef(text), read_liberty_pins(liberty, parse_spef(text)))

    script = run_script("dnet", "reduced_dnet.spef", liberty, ["n1"], "pair")
    stored = sta_report(tmp_path, "dnet", script.replace(" -pin_cap_included", ""))
    ours, theirs = pi_rows(carried([item]), stored, "rise", ("max",))
    assert theirs["r_pi"][0] > 1.1 * ours["r_pi"][0]


# CAPACITANCE RANGES

RANGE_CELLS = """\
library (ranges) {
  capacitive_load_unit (1, ff);
  cell (drv) {
    pin (Y) { direction : output; }
  }
  cell (rng) {
    pin (A) {
      direction : input;
      capacitance : 2.0;
      rise_capacitance : 2.0;
      rise_capacitance_range (1.0, 3.0);
      fall_capacitance : 2.0;
    }
  }
}
"""

RANGE_NET = NET.split("*D_NET", 1)[0] + """\
*D_NET n1 2.0
*CONN
*I u0:Y O *D drv
*I u1:A I *D rng
*CAP
1 n1:1 1.0
2 u1:A 1.0
*RES
1 u0:Y n1:1 100.0
2 n1:1 u1:A 100.0
*END
"""

# Two sections of 100 ohm with 1 fF at the middle node and 1 fF of wire at the load, which adds its pin:
# near, pi resistance, far (fF, ohm, fF) and the load's Elmore delay (ps), in closed form from y1, y2 and y3.
RANGE_HAND = {
    ("rise", "min"): (8 / 59, 3481 / 2197 * 100, 169 / 59, 0.5),             # pin 1 fF, bottom of the range
    ("rise", "max"): (64 / 349, 121801 / 68921 * 100, 1681 / 349, 0.9),      # pin 3 fF, top of the range
    ("fall", "min"): (27 / 163, 26569 / 15625 * 100, 625 / 163, 0.7),        # fall_capacitance 2 fF
    ("fall", "max"): (27 / 163, 26569 / 15625 * 100, 625 / 163, 0.7),
}


def range_pins(text, path):
    path.write_text(text)
    return pin_loads(path, ["drv", "rng"])


def range_reduction(tmp_path):
    liberty = range_pins(RANGE_CELLS, tmp_path / "ranges.lib")
    (item,), refusals = reduce_nets(parse_spef(RANGE_NET), liberty)
    assert not refusals
    return item


def test_capacitance_range_by_hand(tmp_path):
    item = range_reduction(tmp_path)

    for view, (near, resistance, far, elmore) in RANGE_HAND.items():
        model = item.model(*view)
        assert model.pi.c_near == pytest.approx(near * 1e-15, rel=1e-12), view
        assert model.pi.r_pi == pytest.approx(resistance, rel=1e-12), view
        assert model.pi.c_far == pytest.approx(far * 1e-15, rel=1e-12), view
        assert model.loads[0].elmore == pytest.approx(elmore * 1e-12, rel=1e-12), view
    assert item.model("fall", "max") is item.model("fall", "min")
    assert not item.uniform


def test_capacitance_range_in_the_written_files(tmp_path):
    item = range_reduction(tmp_path)

    commands = [line.split() for line in format_tcl([item]).splitlines() if line.startswith("sta::set_pi_model_cmd")]
    assert [command[3:6] for command in commands] == [["u0/Y]", "rise", "max"], ["u0/Y]", "rise", "min"],
                                                      ["u0/Y]", "fall", "min_max"]]
    for command, view in zip(commands, [("rise", "max"), ("rise", "min"), ("fall", "max")]):
        near, resistance, far, _ = RANGE_HAND[view]
        assert [float(value) for value in command[6:]] == pytest.approx([near * 1e-15, resistance, far * 1e-15],
                                                                         rel=1e-12)

    text = format_reduced_spef("ranges", [(item.spef_model, item.cell)])
    near, resistance, far, elmore = RANGE_HAND[("rise", "max")]
    assert [float(value) for value in words(text, "*C2_R1_C1")[1:]] == pytest.approx([near, resistance, far],
                                                                                      rel=WRITTEN)
    assert float(words(text, "*RC")[2]) == pytest.approx(elmore * 1e-3, rel=WRITTEN)
    assert "the max analysis, with the top of rise_capacitance_range" in text


@pytest.mark.parametrize("attribute, words", [
    ("rise_capacitance_range (3.0, 1.0);", ["rise_capacitance_range", "low <= high"]),
    ("rise_capacitance_range (1.0);", ["rise_capacitance_range", "low and a high"]),
    ("rise_capacitance_range (1.0, 2.0, 3.0);", ["rise_capacitance_range"]),
    ("rise_capacitance_range (-1.0e-9, 2.0);", ["rise_capacitance_range", "0 <= low"]),
    ("rise_capacitance_range (1.0, x);", ["rise_capacitance_range", "not a list of numbers"]),
    ("fall_capacitance_range (1.0, 2.0);\n      fall_capacitance_range (1.0, 2.0);", ["given twice"]),
])
def test_garbled_capacitance_range_names_line(tmp_path, attribute, words):
    text = RANGE_CELLS.replace("rise_capacitance_range (1.0, 3.0);", attribute)
    with pytest.raises(LibertyError) as caught:
        range_pins(text, tmp_path / "ranges.lib")
    assert str(caught.value).startswith(f"{tmp_path / 'ranges.lib'}:")
    for word in words:
        assert word in str(caught.value)


def test_range_of_one_value_is_both_ends(tmp_path):
    pins = range_pins(RANGE_CELLS.replace("(1.0, 3.0)", "(2.5, 2.5)"), tmp_path / "ranges.lib")
    found = pins[("rng", "A")]
    assert found.analysis_capacitance("rise", "max") == found.analysis_capacitance("rise", "min")
    assert found.analysis_capacitance("rise", "max") == pytest.approx(2.5e-15, rel=1e-12)
    assert found.analysis_capacitance("fall", "min") == pytest.approx(2e-15, rel=1e-12)


# BENCH NAMES AND SCRIPTS

@pytest.mark.parametrize("node, name", [
    ("u1:A", "u1/A"),
    ("dpath\\.a_reg\\.out\\[15\\]\\$_DFFE_PP_:Q", "dpath.a_reg.out[15]$_DFFE_PP_/Q"),
    ("esc\\/slash:A", "esc/slash/A"),
    ("_119_/_184_:A", "_119_/_184_/A"),
    ("resp_msg[6]", "resp_msg[6]"),
])
def test_report_names_are_those_opensta_prints(node, name):
    assert sta_name(node) == name


def test_flow_script_sets_the_port_load_before_the_read():
    script = run_script("flow", "detailed.spef", "/lib/x.lib", ["req_msg[9]", "_119_/_009_"], "gcd",
                        port_load=5e-15).splitlines()
    assert "set nets {{req_msg[9]} {_119_/_009_}}" in script
    assert script.index("set_load -pin_load 5.0 [all_outputs]") < script.index("read_spef -reduce {detailed.spef}")
    assert not any(line.startswith("set_load") for line in run_script("tcl", "a.tcl", "/lib/x.lib", ["n1"]).split("\n"))
