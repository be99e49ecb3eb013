import os
import re
from pathlib import Path

import pytest

from benches.flow import (FIXTURE_FILES, FIXTURES, PORT_LOAD, FlowError, bus_bit, grounded, hierarchy, netlist,
                          own_node, verilog_name)
from benches.reduce import FILES, flow_figures, parse_report, run_script, run_sta
from pare.cli import main as pare_main
from pare.liberty import kit_liberty
from pare.spef import Capacitor, parse_spef, read_spef, write_spef
from pare.sta import WriteRefusal, reduce_nets, sta_path

# the nets of each fixture that carry a port driver, an output port load, an escaped instance and hierarchy
NETS = {
    "sky130A": {"port_driven": "req_msg[9]", "port_load": "resp_msg[6]", "escaped": "_001_",
                "hierarchical": "_119_/_009_", "others": ["_100_"]},
    "ihp-sg13g2": {"port_driven": "req_msg[31]", "port_load": "resp_msg[1]", "escaped": "_118_",
                   "hierarchical": "_165_/_072_", "others": ["net145"]},
}
KITS = sorted(NETS)

HAND = """\
*SPEF "IEEE 1481-1998"
*DESIGN "names"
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

*PORTS
in I
out[3] O

*D_NET out[3] 4.0
*CONN
*I dpath\\.q\\[3\\]\\$_DFF_P_:Q O *D sky130_fd_sc_hd__dfxtp_1
*I esc\\/slash:A I *D sky130_fd_sc_hd__inv_1
*I sub/u1:A I *D sky130_fd_sc_hd__inv_1
*P out[3] O
*CAP
1 out[3]:1 1.0
2 esc\\/slash:A 1.0
3 sub/u1:A 1.0
4 out[3] 1.0
*RES
1 dpath\\.q\\[3\\]\\$_DFF_P_:Q out[3]:1 10.0
2 out[3]:1 esc\\/slash:A 20.0
3 out[3]:1 sub/u1:A 30.0
4 out[3]:1 out[3] 40.0
*END

*D_NET in 2.0
*CONN
*P in I
*I sub/u2:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 in 1.0
2 sub/u2:A 1.0
*RES
1 in sub/u2:A 25.0
*END
"""


def fixture(kit):
    return read_spef(FIXTURES / FIXTURE_FILES[kit])


def shipped_liberty(kit):
    assert "PDK_ROOT" in os.environ, "PDK_ROOT is not set"
    return kit_liberty(kit)[0].path


def ordered_copy(kit, tmp_path, first):
    """Grounded copy of the kit's fixture with the named net first or last."""
    spef = fixture(kit)
    names = [net.name for net in spef.nets if net.name != first]
    order = [first] + names if first else names
    return ordered_file(grounded(spef, order), tmp_path)


def ordered_file(spef, tmp_path):
    path = tmp_path / "flow.spef"
    write_spef(spef, path)
    return path


# FIXTURES

@pytest.mark.parametrize("kit", KITS)
def test_fixtures_are_flow_nets_with_coupling(kit):
    text = (FIXTURES / FIXTURE_FILES[kit]).read_text()
    assert text.startswith('*SPEF "ieee 1481-1999"\n// Five nets of gcd on ')
    assert '*PROGRAM "OpenROAD"' in text and '*DESIGN_FLOW "NAME_SCOPE LOCAL" "PIN_CAP NONE"' in text

    spef = fixture(kit)
    expected = NETS[kit]
    assert sorted(net.name for net in spef.nets) == sorted(
        [expected[key] for key in ("port_driven", "port_load", "escaped", "hierarchical")] + expected["others"])
    coupled = [net.name for net in spef.nets if any(c.node2 is not None for c in net.capacitors)]
    assert len(coupled) >= 3, coupled
    pins = {net.name: net.pins for net in spef.nets}
    assert any(pin.kind == "P" and pin.direction == "I" for pin in pins[expected["port_driven"]])
    assert any(pin.kind == "P" and pin.direction == "O" for pin in pins[expected["port_load"]])
    assert any("\\$" in pin.name and "\\[" in pin.name for pin in pins[expected["escaped"]])
    assert all("/" in pin.name for pin in pins[expected["hierarchical"]])


@pytest.mark.parametrize("kit", KITS)
def test_grounded_copy_keeps_every_capacitor_at_its_own_node(kit):
    spef = fixture(kit)
    copy = grounded(spef)
    for before, after in zip(spef.nets, copy.nets):
        assert [c.name for c in after.capacitors] == [c.name for c in before.capacitors]
        assert all(c.node2 is None for c in after.capacitors)
        nodes = {pin.name for pin in before.pins} | {r.node1 for r in before.resistors} | \
            {r.node2 for r in before.resistors}
        assert all(c.node1 in nodes for c in after.capacitors), before.name
        total = sum(c.value for c in after.capacitors)
        assert total == pytest.approx(before.total_cap, rel=1e-5), before.name
    assert any(c.node2 is not None for net in spef.nets for c in net.capacitors)


def test_grounded_order_must_name_each_net_once():
    spef = fixture("sky130A")
    names = [net.name for net in spef.nets]
    assert [net.name for net in grounded(spef, names[::-1]).nets] == names[::-1]
    with pytest.raises(FlowError, match="not in the file: nonet"):
        grounded(spef, names[:-1] + ["nonet"])
    with pytest.raises(FlowError, match="does not name each"):
        grounded(spef, names[:-1])
    with pytest.raises(FlowError, match="does not name each"):
        grounded(spef, names + names[:1])
    with pytest.raises(FlowError, match="does not name each"):
        grounded(spef, names[:1] + names[:-1])


def test_own_node_needs_a_placed_coupling():
    net = fixture("sky130A").nets[0]
    stray = Capacitor("9", "a:1", "b:1", 1e-15)
    with pytest.raises(FlowError, match="coupling capacitor 9"):
        own_node(stray, net)


# NETLIST FOR OPENSTA

@pytest.mark.parametrize("name, identifier", [
    ("u1", "u1"),
    ("_119_", "_119_"),
    ("net$1", "net$1"),
    ("dpath\\.a_reg\\.out\\[15\\]\\$_DFFE_PP_", "\\dpath.a_reg.out[15]$_DFFE_PP_ "),
    ("esc\\/slash", "\\esc/slash "),
    ("1u", "\\1u "),
    ("$u", "\\$u "),
])
def test_verilog_name(name, identifier):
    assert verilog_name(name) == identifier


def test_hierarchy_and_bus_bits():
    assert hierarchy("_119_/_184_", "/") == ["_119_", "_184_"]
    assert hierarchy("esc\\/slash", "/") == ["esc\\/slash"]
    assert hierarchy("a.b.c", ".") == ["a", "b", "c"]
    assert bus_bit("resp_msg[6]", "[ ]") == ("resp_msg", 6)
    assert bus_bit("resp_msg<6>", "< >") == ("resp_msg", 6)
    assert bus_bit("resp_msg", "[ ]") is None
    assert bus_bit("x\\[6\\]", "[ ]") is None
    assert bus_bit("x[a]", "[ ]") is None


def test_netlist_carries_a_net_down_the_hierarchy():
    text = netlist(parse_spef(HAND), "names")
    assert re.findall(r"^module (\S+) \(([^)]*)\);", text, re.M) == [("hier_sub", "pass_out_3_, pass_in"),
                                                                      ("names", "out, in")]
    assert "  output [3:3] out;" in text and "  input in;" in text
    assert "  sky130_fd_sc_hd__dfxtp_1 \\dpath.q[3]$_DFF_P_  (.Q(out[3]));" in text
    assert "  sky130_fd_sc_hd__inv_1 \\esc/slash  (.A(out[3]));" in text
    assert "  sky130_fd_sc_hd__inv_1 u1 (.A(pass_out_3_));" in text
    assert "  hier_sub sub (.pass_out_3_(out[3]), .pass_in(in));" in text


def test_netlist_refuses_what_it_cannot_write():
    spef = parse_spef(HAND.replace(" *D sky130_fd_sc_hd__inv_1\n*I sub/u1:A", "\n*I sub/u1:A"))
    with pytest.raises(FlowError, match="esc\\\\/slash:A has no \\*D cell"):
        netlist(spef, "names")
    spef = parse_spef(HAND.replace("*I sub/u2:A I *D sky130_fd_sc_hd__inv_1",
                                   "*I sub/u2:A I *D sky130_fd_sc_hd__inv_2").replace("sub/u2", "sub/u1"))
    with pytest.raises(FlowError, match="instance sub/u1 is sky130_fd_sc_hd__inv_1 and sky130_fd_sc_hd__inv_2"):
        netlist(spef, "names")
    spef = parse_spef(HAND.replace("*D_NET in ", "*D_NET sub/in ").replace("*P in I", "*I drv:Y O *D d")
                      .replace("1 in sub/u2:A", "1 drv:Y sub/u2:A").replace("1 in 1.0", "1 drv:Y 1.0"))
    with pytest.raises(FlowError, match="net sub/in lies in sub, but its pin drv:Y does not"):
        netlist(spef, "names")
    spef = parse_spef(HAND.replace("*D_NET in ", "*D_NET sub/pass_out_3_ ").replace("*P in I", "*I sub/d:Y O *D d")
                      .replace("1 in sub/u2:A", "1 sub/d:Y sub/u2:A").replace("1 in 1.0", "1 sub/d:Y 1.0"))
    with pytest.raises(FlowError, match="module hier_sub has wires and ports both named pass_out_3_"):
        netlist(spef, "names")


# OPENSTA NAMES

@pytest.mark.parametrize("name, path", [
    ("u1:A", "u1/A"),
    ("dpath\\.a_reg\\.out\\[15\\]\\$_DFFE_PP_:Q", "{dpath.a_reg.out[15]$_DFFE_PP_/Q}"),
    ("esc\\/slash:A", "{esc\\/slash/A}"),
    ("_119_/_184_:A", "_119_/_184_/A"),
    ("resp_msg[6]", "{resp_msg[6]}"),
    ("req_msg[9]", "{req_msg[9]}"),
    ("a\\:b:A", "a:b/A"),
])
def test_sta_path(name, path):
    assert sta_path(name) == path


def test_sta_path_with_other_divider_and_delimiter():
    assert sta_path("top.u1|A", "|", ".") == "top/u1/A"
    assert sta_path("top\\.u1|A", "|", ".") == "top.u1/A"
    assert sta_path("a/b|A", "|", ".") == "{a\\/b/A}"


@pytest.mark.parametrize("name", ["u{1}:A", "u1}:A", "u1:A\\"])
def test_sta_path_refuses_what_tcl_braces_cannot_hold(name):
    with pytest.raises(WriteRefusal, match="cannot be written as an OpenSTA path"):
        sta_path(name)


def loaded_hand(text=HAND):
    for pin in ("esc\\/slash:A I", "sub/u1:A I", "sub/u2:A I"):
        text = text.replace(pin, pin + " *L 1.0")
    return text


@pytest.mark.parametrize("old, new, message", [
    ("esc\\/slash", "esc{1}", "net out[3]: esc{1}:A cannot be written as an OpenSTA path inside Tcl braces"),
    (" *D sky130_fd_sc_hd__dfxtp_1", "", "net out[3]: driver dpath\\.q\\[3\\]\\$_DFF_P_:Q has no cell (*D) for *CELL"),
])
def test_net_that_cannot_be_written_is_refused_by_name(old, new, message):
    reductions, refusals = reduce_nets(parse_spef(loaded_hand().replace(old, new)), port_load=PORT_LOAD)
    assert [item.net for item in reductions] == ["in"]
    assert refusals == [message]


# REFUSED NETS AND PORTS

def net_order(kit, name, first):
    names = [net.name for net in fixture(kit).nets if net.name != name]
    return [name] + names if first else names + [name]


def reduce_files(tmp_path, path, options):
    status = pare_main(["reduce", str(path), "-o", str(tmp_path / "out.spef"), "--tcl", str(tmp_path / "out.tcl")]
                       + options)
    return status, (tmp_path / "out.spef").read_text(), (tmp_path / "out.tcl").read_text()


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("refused_first", [True, False], ids=["refused_first", "refused_last"])
def test_output_port_load_is_refused_without_port_load(kit, refused_first, tmp_path, capsys):
    nets = NETS[kit]
    order = net_order(kit, nets["port_load"], refused_first)
    path = ordered_file(grounded(fixture(kit), order), tmp_path)
    liberty = ["--liberty", shipped_liberty(kit)]

    status, reduced, tcl = reduce_files(tmp_path, path, liberty)
    out = capsys.readouterr().out
    assert status == 1
    assert f"refused: net {nets['port_load']}: load {nets['port_load']} is a top-level port with no *L, and no " \
           f"port load (set_load) is given" in out
    assert out.splitlines()[-1].startswith("4 nets reduced, 1 refused")
    kept = [name for name in order if name != nets["port_load"]]
    assert re.findall(r"^\*R_NET (\S+) ", reduced, re.M) == kept
    assert re.findall(r"^# (\S+)$", tcl, re.M) == kept
    assert f"*DRIVER {nets['port_driven']}\n*CELL PORT\n" in reduced

    status, reduced, tcl = reduce_files(tmp_path, path, liberty + ["--port-load", repr(PORT_LOAD)])
    out = capsys.readouterr().out
    assert status == 0
    assert out.splitlines()[-1].startswith("5 nets reduced, 0 refused")
    assert re.findall(r"^\*R_NET (\S+) ", reduced, re.M) == order


@pytest.mark.parametrize("load, status", [("0", 0), ("1e-30", 0), ("-1e-30", 1), ("nan", 1), ("inf", 1)])
def test_port_load_limits(load, status, tmp_path, capsys):
    path = tmp_path / "names.spef"
    path.write_text(loaded_hand())
    assert pare_main(["reduce", str(path), "-o", str(tmp_path / "o.spef"), "--tcl", str(tmp_path / "o.tcl"),
                      f"--port-load={load}"]) == status
    assert ("pare: port load" in capsys.readouterr().err) == bool(status)
    assert (tmp_path / "o.spef").exists() == (not status)


def test_port_load_and_included_pin_capacitance_exclude_each_other(tmp_path, capsys):
    path = tmp_path / "names.spef"
    path.write_text(HAND)
    assert pare_main(["reduce", str(path), "-o", str(tmp_path / "o.spef"), "--tcl", str(tmp_path / "o.tcl"),
                      "--port-load", "1e-15", "--pin-cap-included"]) == 2
    assert "exclude each other" in capsys.readouterr().err
    status, reduced, _ = reduce_files(tmp_path, path, ["--pin-cap-included"])
    assert status == 0 and "*R_NET out[3] 4\n" in reduced


@pytest.mark.parametrize("refused_first", [True, False], ids=["refused_first", "refused_last"])
def test_elmore_reports_refused_nets_and_goes_on(refused_first, tmp_path, capsys):
    spef = fixture("sky130A")
    refused = NETS["sky130A"]["escaped"]
    copy = grounded(spef, net_order("sky130A", refused, refused_first))
    copy.nets[0 if refused_first else -1] = next(net for net in spef.nets if net.name == refused)
    path = ordered_file(copy, tmp_path)

    status = pare_main(["elmore", str(path), "--driver-resistance", "1000"])
    out = capsys.readouterr().out
    assert status == 1
    assert f"{refused}: refused: net {refused}: coupling capacitor 5 joins" in out
    assert out.splitlines()[-1] == "4 nets, 1 refused"
    assert sum(1 for line in out.splitlines() if line.startswith("node ")) == 4

    assert pare_main(["elmore", str(path), "--driver-resistance", "1000", "--net", "_100_"]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "1 nets, 0 refused"
    assert pare_main(["elmore", str(path), "--driver-resistance", "1000", "--net", "nonet"]) == 2
    assert "has no net nonet" in capsys.readouterr().err


# OPENSTA ON THE FLOW NETS

FLOW_FIGURES = ("flow_c_near_pct", "flow_r_pi_pct", "flow_c_far_pct", "flow_elmore_pct", "flow_readback_tcl_pct",
                "flow_readback_spef_rise_pct", "flow_readback_dnet_pct")


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("port_driven_first", [True, False], ids=["port_driven_first", "port_driven_last"])
def test_opensta_reduction_and_annotation_of_the_flow_nets(kit, port_driven_first, tmp_path):
    shipped_liberty(kit)
    order = net_order(kit, NETS[kit]["port_driven"], port_driven_first)
    rows, messages, _ = flow_figures(kit, tmp_path / "run", order=order)

    assert messages == []
    assert rows["flow_nets"] == 5
    for key in FLOW_FIGURES:
        assert rows[key] < 1e-4, key
    assert (rows["flow_range_pins"] > 0) == (kit == "ihp-sg13g2")


@pytest.mark.parametrize("order", [["out[3]", "in"], ["in", "out[3]"]])
def test_opensta_finds_every_escaped_pin(order, tmp_path):
    shipped_liberty("sky130A")
    path = tmp_path / "names.spef"
    path.write_text(HAND)
    rows, messages, _ = flow_figures("sky130A", tmp_path / "run", source=path, order=order)

    assert messages == []
    assert rows["flow_nets"] == 2
    for key in FLOW_FIGURES:
        assert rows[key] < 1e-4, key
    tcl = (tmp_path / "run" / "annotation.tcl").read_text()
    for path in ("{dpath.q[3]$_DFF_P_/Q}", "{esc\\/slash/A}", "sub/u1/A", "{out[3]}", "drvr_pin in]"):
        assert path in tcl



def test_opensta_adds_set_load_to_a_dnet_read_with_pin_cap_included(tmp_path):
    # the *D_NET holds the output port's load already, so the file's note asks for no set_load on the port
    shipped_liberty("sky130A")
    path = tmp_path / "names.spef"
    path.write_text(HAND)
    folder = tmp_path / "run"
    rows, messages, _ = flow_figures("sky130A", folder, source=path, order=["out[3]", "in"])
    assert messages == [] and rows["flow_readback_dnet_pct"] < 1e-4

    written = parse_report("dnet", (folder / "dnet.log").read_text())
    liberty = kit_liberty("sky130A")[0].path
    script = run_script("dnet", FILES["dnet"], liberty, ["out[3]", "in"], "names", port_load=PORT_LOAD)
    (folder / "run_dnet.tcl").write_text(script)
    loaded = parse_report("dnet", run_sta(folder, ["dnet"])["dnet"])
    key = ("dpath.q[3]$_DFF_P_/Q", "rise", "max")
    assert loaded["pi"][key][1] > 1.1 * written["pi"][key][1]