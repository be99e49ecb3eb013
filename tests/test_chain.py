from pathlib import Path

import pytest

from benches.chain import CHAINS, main as chain_main, report, verilog
from benches.map import LogError
from benches.plain import kit_rise_transition, pull_up
from pare.kits import cell_netlists
from pare.liberty import kit_liberty

OUTPUT = """\
CASE in1 0.05 10.0 rise
Startpoint: in1 (input port)
   0.000000    0.000000 ^ in1 (in)
   0.089719    0.089719 v u1_1/Y (sky130_fd_sc_hd__inv_1)
   0.513880    0.603599 ^ u1_2/Y (sky130_fd_sc_hd__nor2_2)
               0.603599   data arrival time
CASE in1 0.05 10.0 fall
Warning: something
   0.214796    0.214796 ^ u1_1/Y (sky130_fd_sc_hd__inv_1)
               0.214796   data arrival time
"""


def test_report_takes_each_case_and_its_stages():
    cases, messages = report(OUTPUT)
    rise = cases[("in1", "0.05", "10.0", "rise")]
    assert rise["arrival"] == 0.603599
    assert rise["stages"] == [("sky130_fd_sc_hd__inv_1", "v", 0.089719), ("sky130_fd_sc_hd__nor2_2", "^", 0.51388)]
    assert cases[("in1", "0.05", "10.0", "fall")]["arrival"] == 0.214796
    assert messages == ["Warning: something"]


def test_report_without_an_arrival_fails():
    with pytest.raises(LogError, match="in1 0.05 10.0 fall"):
        report(OUTPUT.replace("               0.214796   data arrival time\n", ""))
    with pytest.raises(LogError, match="any case"):
        report("")


def test_chain_netlist_ties_the_side_inputs():
    text = verilog(CHAINS["sky130A"][:1])
    assert "sky130_fd_sc_hd__o21ai_1 u1_3 (.A1(c1_2), .A2(1'b0), .B1(1'b1), .Y(c1_3));" in text
    assert "sky130_fd_sc_hd__clkbuf_4 u1_4 (.A(c1_3), .X(out1));" in text


@pytest.mark.parametrize("kit, library", [("sky130A", "lib/pare_sky130hd_ss_n40C_1v28.lib"),
                                          ("ihp-sg13g2", "lib/pare_sg13g2_slow_1p08V_125C.lib")])
def test_chains_time_with_no_warning(kit, library, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    root = Path(__file__).resolve().parent.parent
    assert chain_main([kit, str(root / library)]) == 0
    out = capsys.readouterr().out
    assert "paths = 8" in out and "sta_warnings = 0" in out and "kit_sta_warnings = 0" in out
    with pytest.raises(SystemExit, match="usage"):
        chain_main(["nokit", str(root / library)])


def test_kit_table_and_pull_up_of_the_plain_bench():
    corner, _ = kit_liberty("sky130A")
    text = Path(corner.path).read_text()
    # the kit's inv_1 rise_transition at 0.01 ns and its last load, 0.1197910 pF
    assert kit_rise_transition(text, "sky130_fd_sc_hd__inv_1", "A", 0.1197910e-12) == pytest.approx(4.9766316e-9, rel=1e-9)
    with pytest.raises(SystemExit, match="no table point"):
        kit_rise_transition(text, "sky130_fd_sc_hd__inv_1", "A", 0.1e-12)
    netlist = "".join(cell_netlists("sky130A", ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nor2_2"]).values())
    assert pull_up(netlist, "sky130_fd_sc_hd__inv_1") == [1.0]
    assert pull_up(netlist, "sky130_fd_sc_hd__nor2_2") == [1.0] * 4
