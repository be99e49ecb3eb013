import re
import shutil
import subprocess
from pathlib import Path

import pytest

from pare.liberty import kit_cells, kit_liberty
from pare.netlist import (JoinError, NetlistError, connection_name, flatten, join, kit_leaf_cells, parse_netlist,
                          read_netlist, spef_name)
from pare.spef import parse_spef, read_spef

ROOT = Path(__file__).parent
HAND = ROOT / "cases" / "netlist" / "two_levels.v"
HAND_SPEF = HAND.with_suffix(".spef")
FLOW = {
    "sky130A": ROOT / "fixtures" / "flow" / "gcd_sky130hd",
    "ihp-sg13g2": ROOT / "fixtures" / "flow" / "gcd_ihp-sg13g2",
}

HAND_NETS = {
    "in[0]": {"in[0]", "i2:A"},
    "in[1]": {"in[1]", "i1:A"},
    "in[2]": {"in[2]", "add/u3:A", "add/u4:A"},
    "in[3]": {"in[3]", "spare"},
    "w[3]": {"i1:Y", "add/u1:A"},
    "x\\[2\\]": {"i2:Y", "add/u1:B"},
    "add/n\\.1": {"add/u1:Y", "add/u2\\[0\\]:A"},
    "w[1]": {"add/u2\\[0\\]:Y", "i3:A"},
    "w[0]": {"add/u3:Y", "i4:A"},
    "out[1]": {"i3:X", "out[1]"},
    "out[0]": {"i4:X", "out[0]"},
    "carry": {"add/u4:X", "carry"},
}


# HELPERS

def design_of(verilog, kit, top=None):
    netlist = read_netlist(verilog)
    return flatten(netlist, kit_leaf_cells(kit, netlist.cell_names()), top)


def flow_design(kit):
    folder = FLOW[kit]
    spef = read_spef(folder / "6_final.spef")
    netlist = read_netlist(folder / "6_final.v", spef.divider, spef.bus_delimiter)
    return flatten(netlist, kit_leaf_cells(kit, netlist.cell_names()), spef.design), spef


def connections(design, net):
    return {connection_name(connection) for connection in design.nets[net]}


def edited(tmp_path, source, old, new, every=False):
    text = source.read_text()
    assert text.count(old) == 1 or every and old in text, old
    path = tmp_path / source.name
    path.write_text(text.replace(old, new))
    return path


def line_of(path, text):
    return next(number for number, line in enumerate(path.read_text().split("\n"), 1) if text in line)


# HAND CASE

def test_hand_case_flattens_to_its_written_connectivity():
    design = design_of(HAND, "sky130A")

    assert {net: connections(design, net) for net in design.nets} == HAND_NETS
    assert {value: [connection_name(c) for c in tied] for value, tied in design.constants.items()} == \
        {"1'b0": ["i2:B"]}
    assert design.aliases == {"spare": "in[3]"}
    assert design.instances["add/u2\\[0\\]"].pins == {"A": "add/n\\.1", "Y": "w[1]"}
    assert design.ports["in[3]"] == "input" and design.ports["spare"] == "output"


def test_hand_case_joins_its_spef():
    joined = join(design_of(HAND, "sky130A"), read_spef(HAND_SPEF))

    assert joined == {net: net for net in HAND_NETS}


# GARBLED NETLISTS

@pytest.mark.parametrize("old, new, at, match", [
    ("  /* in[3] drives no cell, and w[2] is left open */\nendmodule", "", "module top", "has no endmodule"),
    ("endmodule\n\nmodule top", "\nmodule top", "module adder", "no endmodule before the next module"),
    (".A(in[1]),", ".A(in[1],", ".A(in[1],", "expected '\\)' after the net on pin A"),
    (".A(in[1]),", "A(in[1]),", "A(in[1]),", "must connect its pins by name"),
    ("sky130_fd_sc_hd__inv_1 i1", "sky130_fd_sc_hd__nokit_1 i1", "nokit", "cell sky130_fd_sc_hd__nokit_1, which"),
    (".A(in[0]),", ".D(in[0]),", ".D(in[0])", "has no pin D"),
    (".A(w[1]),", ".A(v[1]),", ".A(v[1])", "net v is not declared"),
    (".A(w[1]),", ".A(w[4]),", ".A(w[4])", "outside w \\[3:0\\]"),
    (".y(w[1:0]),", ".y(w[2:0]),", ".y(w[2:0])", "takes 2 bit\\(s\\), but instance add connects 3"),
    (".A(w[1]),", ".A(w[0:1]),", ".A(w[0:1])", "runs against"),
    (".A(in[1]),", ".A(in[2:1]),", ".A(in[2:1])", "takes one bit, not 2"),
    (".b(\\x[2] ),", ".c(\\x[2] ),", ".c(", "module adder has no port c"),
    ("assign spare = in[3];", "assign spare = in[3:2];", "assign spare", "assign of 2 bit\\(s\\) to 1"),
    ("  wire [3:0] w;", "  wire [3:0] w;\n  wire w;", "wire w;", "declared twice"),
    ("  output spare;", "  output spare;\n  output stray;", "output stray", "not in the port list"),
    ("/* in[3] drives", "/ in[3] drives", "/ in[3] drives", "unexpected character '/'"),
    ("  /* in[3] drives no cell, and w[2] is left open */", "  /* in[3] drives no cell",
     "/* in[3]", "comment is not closed"),
    (".B(1'b0),", ".B(1'b2),", "1'b2", "digit 2 out of its base"),
    ("sky130_fd_sc_hd__nor2_1 i2", "sky130_fd_sc_hd__nor2_1 i1", "nor2_1 i1", "instance i1 is placed twice"),
])
def test_garbled_netlist_names_file_and_line(tmp_path, old, new, at, match):
    path = edited(tmp_path, HAND, old, new)

    with pytest.raises(NetlistError, match=match) as caught:
        design_of(path, "sky130A")
    assert caught.value.path == str(path)
    assert caught.value.line == line_of(path, at)
    assert str(caught.value).startswith(f"{path}:{caught.value.line}: ")


def test_missing_netlist(tmp_path):
    with pytest.raises(FileNotFoundError, match="absent.v"):
        read_netlist(tmp_path / "absent.v")


def test_constants_and_replication():
    netlist = parse_netlist("module m (a);\n  output [5:0] a;\n  wire [1:0] n;\n"
                            "  assign a = {2'b10, {2{n[1]}}, 2'h1};\nendmodule\n")
    assert netlist.modules["m"].assigns[0][0] == ("ref", "a", None, None, 4)
    design = flatten(netlist, {})

    assert {value: sorted(tied) for value, tied in design.constants.items()} == \
        {"1'b1": ["a[0]", "a[5]"], "1'b0": ["a[1]", "a[4]"]}
    assert design.nets == {"a[3]": ["a[3]", "a[2]"]}
    assert design.aliases == {"a[2]": "a[3]", "n[1]": "a[3]"}


def test_constant_past_its_width_fails():
    with pytest.raises(NetlistError, match="does not fit its width") as caught:
        parse_netlist("module m (a);\n  output [1:0] a;\n  assign a = 2'b100;\nendmodule\n", "m.v")
    assert caught.value.line == 3


def test_top_must_be_clear():
    netlist = parse_netlist("module a (x);\n  input x;\nendmodule\nmodule b (y);\n  input y;\nendmodule\n", "two.v")

    with pytest.raises(NetlistError, match="top module is not clear"):
        flatten(netlist, {})
    assert flatten(netlist, {}, "b").ports == {"y": "input"}


# JOIN

def test_renamed_spef_pin_names_net_and_pin(tmp_path):
    path = edited(tmp_path, HAND_SPEF, "add/u1:B", "add/u1:C", every=True)

    with pytest.raises(JoinError) as caught:
        join(design_of(HAND, "sky130A"), read_spef(path))
    text = str(caught.value)
    assert f"{path}:{line_of(path, '*D_NET x')}: net x\\[2\\]: pin add/u1:C of the *CONN" in text
    assert "pin add/u1:B of the netlist is missing from the *CONN" in text


def test_swapped_netlist_pins_name_net_and_pin(tmp_path):
    path = edited(tmp_path, HAND, ".A(a[1]),\n    .B(b),", ".A(b),\n    .B(a[1]),")

    with pytest.raises(JoinError) as caught:
        join(design_of(path, "sky130A"), read_spef(HAND_SPEF))
    differences = caught.value.differences
    assert any("net w[3]: pin add/u1:A of the *CONN is not on this net in the netlist, where the netlist has it "
               "on x\\[2\\]" in difference for difference in differences), differences
    assert any("net w[3]: pin add/u1:B of the netlist is missing" in difference for difference in differences)


def test_spef_net_missing_from_netlist_and_wrong_cell():
    text = HAND_SPEF.read_text().replace("*D_NET carry", "*D_NET cary").replace("carry:1", "cary:1").replace(
        "*I i1:Y O *D sky130_fd_sc_hd__inv_1", "*I i1:Y O *D sky130_fd_sc_hd__inv_2")

    with pytest.raises(JoinError) as caught:
        join(design_of(HAND, "sky130A"), parse_spef(text, "hand.spef"))
    differences = caught.value.differences
    assert any(re.match(r"hand\.spef:\d+: net cary is not a net of the netlist", d) for d in differences)
    assert any("pin i1:Y is of cell sky130_fd_sc_hd__inv_1 in the netlist but *D sky130_fd_sc_hd__inv_2" in d
               for d in differences)


def test_spef_port_missing_from_netlist():
    text = HAND_SPEF.read_text().replace("spare O\n", "spare O\nspore O\n", 1)

    with pytest.raises(JoinError, match="hand.spef: port spore of the \\*PORTS is not a port of the netlist"):
        join(design_of(HAND, "sky130A"), parse_spef(text, "hand.spef"))


def test_liberty_cells_serve_as_well():
    netlist = read_netlist(HAND)

    design = flatten(netlist, kit_cells("sky130A", netlist.cell_names()))

    assert {net: connections(design, net) for net in design.nets} == HAND_NETS
    assert design.cells["sky130_fd_sc_hd__nor2_1"] == {"A": "input", "B": "input", "Y": "output"}


# FLOW FIXTURES

@pytest.mark.parametrize("kit", FLOW)
def test_every_conn_pin_of_the_flow_joins(kit):
    design, spef = flow_design(kit)

    joined = join(design, spef)

    assert len(joined) == len(spef.nets) == len(design.nets)
    assert any("/" in name for name in design.instances)
    assert any("\\" in name for name in design.instances)


@pytest.mark.parametrize("kit", FLOW)
def test_renamed_flow_pin_names_net_and_pin(tmp_path, kit):
    source = FLOW[kit] / "6_final.spef"
    net = next(net for net in read_spef(source).nets if sum(pin.kind == "I" for pin in net.pins) > 1)
    pin = next(pin for pin in net.pins if pin.kind == "I")

    # the written name may be a *NAME_MAP index, so the token of the first *I is renamed in every line of its net
    lines = source.read_text().split("\n")
    end = lines.index("*END", net.line)
    written = next(line.split()[1] for line in lines[net.line:end] if line.startswith("*I "))
    for i in range(net.line, end):
        lines[i] = " ".join(token + "x" if token == written else token for token in lines[i].split())
    path = tmp_path / "renamed.spef"
    path.write_text("\n".join(lines))
    design, _ = flow_design(kit)

    with pytest.raises(JoinError) as caught:
        join(design, read_spef(path))
    assert caught.value.differences == [
        f"{path}:{net.line}: net {net.name}: pin {pin.name}x of the *CONN is not on this net in the netlist, "
        f"which the netlist lacks",
        f"{path}:{net.line}: net {net.name}: pin {pin.name} of the netlist is missing from the *CONN"]


# OPENSTA

WALK = r"""
read_liberty {%s}
read_verilog {%s}
link_design %s
set top [sta::top_instance]
set levels($top) {}
proc path_of {inst} { return [join $::levels($inst) "\x1f"] }
proc net_of {net} {
  if {$net eq "NULL"} { return "-" }
  set high [$net highest_connected_net]
  return "[path_of [$high instance]]\x1e[get_name $high]"
}
proc walk {inst} {
  set children [$inst child_iterator]
  while {[$children has_next]} {
    set child [$children next]
    set ::levels($child) [concat $::levels($inst) [list [get_name $child]]]
    if {[$child is_leaf]} {
      set pins [$child pin_iterator]
      while {[$pins has_next]} {
        set pin [$pins next]
        puts "PIN\t[path_of $child]\t[get_name [$pin port]]\t[net_of [$pin net]]"
      }
      $pins finish
    } else {
      walk $child
    }
  }
  $children finish
}
walk $top
set ports [[$top cell] port_iterator]
while {[$ports has_next]} {
  set port [$ports next]
  if {[$port is_bus]} {
    set members [$port member_iterator]
    while {[$members has_next]} {
      set member [$members next]
      set pin [$top find_pin [get_name $member]]
      puts "PORT\t[get_name $port]\t[get_name $member]\t[net_of [[$pin term] net]]"
    }
    $members finish
  } else {
    set pin [$top find_pin [get_name $port]]
    puts "PORT\t\t[get_name $port]\t[net_of [[$pin term] net]]"
  }
}
$ports finish
"""
CONSTANT_NETS = {"zero_": "1'b0", "one_": "1'b1"}


def sta_nets(tmp_path, kit, verilog, top):
    """Leaf pins and ports of every net as OpenSTA links the netlist, by the levels of its highest net."""
    sta = shutil.which("sta")
    assert sta, "OpenSTA (sta) is not on PATH"
    corner, _ = kit_liberty(kit)
    (tmp_path / "walk.tcl").write_text(WALK % (corner.path, verilog, top))
    run = subprocess.run([sta, "-no_init", "-no_splash", "-exit", "-threads", "1", "walk.tcl"], cwd=tmp_path,
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0 and "Error" not in run.stdout + run.stderr, run.stdout + run.stderr

    nets = {}
    for line in run.stdout.split("\n"):
        if not line.startswith(("PIN\t", "PORT\t")):
            continue
        kind, first, second, net = line.split("\t")
        if kind == "PIN":
            name = "/".join(spef_name(level) for level in first.split("\x1f")) + ":" + second
        else:
            bit = re.fullmatch(r".*\[(\d+)\]", second)
            name = spef_name(first, int(bit[1])) if first else spef_name(second)
        if net != "-":
            nets.setdefault(net, set()).add(name)
    assert nets, run.stdout
    return nets


def sta_names(key):
    """The names in SPEF form that a net of OpenSTA can have, a bit of a vector or the whole name escaped."""
    path, _, name = key.partition("\x1e")
    prefix = "".join(spef_name(level) + "/" for level in path.split("\x1f") if level)
    names = {prefix + spef_name(name)}
    bit = re.fullmatch(r"(.*)\[(\d+)\]", name)
    if bit:
        names.add(prefix + spef_name(bit[1], int(bit[2])))
    return names


def opensta_differences(design, nets):
    ours = {frozenset(connection_name(c) for c in tied): net for net, tied in design.nets.items()}
    constants = {}
    differences = []
    for key, pins in nets.items():
        name = key.partition("\x1e")[2]
        if name in CONSTANT_NETS:
            constants.setdefault(CONSTANT_NETS[name], set()).update(pins)
            continue
        found = ours.pop(frozenset(pins), None)
        if found is None:
            differences.append(f"OpenSTA net {key!r} with {sorted(pins)} is no net of the design")
        elif found not in sta_names(key):
            differences.append(f"OpenSTA net {key!r} is {found} in the design")
    differences += [f"design net {net} with {sorted(pins)} is no net of OpenSTA" for pins, net in ours.items()]
    tied = {value: {connection_name(c) for c in pins} for value, pins in design.constants.items()}
    if tied != constants:
        differences.append(f"constants {tied} in the design and {constants} in OpenSTA")
    return differences


def test_hand_case_matches_opensta(tmp_path):
    design = design_of(HAND, "sky130A")

    assert opensta_differences(design, sta_nets(tmp_path, "sky130A", HAND, "top")) == []


@pytest.mark.parametrize("kit", FLOW)
def test_flow_connectivity_matches_opensta(tmp_path, kit):
    design, spef = flow_design(kit)

    nets = sta_nets(tmp_path, kit, FLOW[kit] / "6_final.v", spef.design)

    assert opensta_differences(design, nets) == []
    assert len(nets) >= len(design.nets)
