import numpy as np
import pytest

from benches.compare import worst_pct
from pare.check import pare_figures
from pare.playback import deck_elements, playback_deck, slowest_time_constant
from benches.tree import figures
from conftest import CASES
from pare.cases import CaseError, load_case
from pare.cli import main as pare_main


# WORST ERROR

def test_worst_pct_in_both_orders():
    assert worst_pct([1.01, 2.0], [1.0, 2.0]) == pytest.approx(1.0)
    assert worst_pct([1.0, 2.04], [1.0, 2.0]) == pytest.approx(2.0)
    assert worst_pct([1.0, 2.04, 1.01], [1.0, 2.0, 1.0]) == pytest.approx(2.0)
    assert worst_pct([1.01, 2.04], [1.0, 2.0]) == worst_pct([2.04, 1.01], [2.0, 1.0])


def test_worst_pct_skips_zero_references_only():
    assert worst_pct([0.0, 1.1], [0.0, 1.0]) == pytest.approx(10.0)


@pytest.mark.parametrize("values, reference", [([1.0], [1.0, 2.0]), ([], []), ([np.nan], [1.0]),
                                               ([1.0], [np.inf]), ([1.0], [0.0])])
def test_worst_pct_refuses_garbled_input(values, reference):
    with pytest.raises(ValueError):
        worst_pct(values, reference)


# PLAYBACK DECKS

def test_deck_is_written_from_the_description():
    case = load_case(CASES / "ladder3.toml")
    deck, nodes = playback_deck(case)
    assert deck.splitlines()[0] == "* ladder3 playback"
    assert nodes == {"drv:Y": "n1", "ladder3:1": "n2", "ld:A": "n3"}
    assert "RD src n1 1000.0" in deck
    assert "R1 n1 n2 1000.0" in deck and "R2 n2 n3 1000.0" in deck
    assert "C3 n3 0 1e-12" in deck
    assert deck.rstrip().endswith(".end")


def test_slowest_time_constant_bounds_every_elmore_delay():
    for name in ("ladder3", "branch3", "via_junction"):
        case = load_case(CASES / f"{name}.toml")
        result = pare_figures(case)
        resistors, capacitors, _ = deck_elements(case)
        assert max(result.column("elmore_ds")) <= slowest_time_constant(resistors, capacitors,
                                                                         case.driver_resistance)


def test_kohm_description_holds_ohms():
    # the description is in SI whatever units its SPEF uses, so a SPEF unit fault shows against ngspice
    assert playback_deck(load_case(CASES / "ladder3_kohm.toml"))[0].count(" 1000.0") == 3


def test_every_described_node_is_in_the_tree():
    for name in ("ladder3", "ladder3_kohm", "branch3", "via_junction"):
        case = load_case(CASES / f"{name}.toml")
        assert sorted(playback_deck(case)[1]) == sorted(node.name for node in pare_figures(case).nodes)


def test_garbled_description_fails(tmp_path):
    text = (CASES / "ladder3.toml").read_text()
    broken = tmp_path / "broken.toml"
    broken.write_text(text.replace('["R3", "ladder3:1", "ld:A", 1000.0]', '["R3", "ladder3:1", 1000.0]'))
    with pytest.raises(CaseError, match="R3"):
        load_case(broken)
    missing = tmp_path / "missing.toml"
    missing.write_text(text.replace("driver_resistance = 1000.0", ""))
    with pytest.raises(CaseError, match="driver_resistance"):
        load_case(missing)
    with pytest.raises(FileNotFoundError):
        load_case(tmp_path / "none.toml")


# BENCH FIGURES AND THE MAIN JOB

def test_refused_net_stops_the_bench(tmp_path):
    text = (CASES / "ladder3.toml").read_text().replace("driver_resistance = 1000.0", "driver_resistance = 0.0")
    path = tmp_path / "ladder3.toml"
    path.write_text(text.replace('spef = "ladder3.spef"', f'spef = "{CASES / "ladder3.spef"}"'))
    result = pare_figures(load_case(path))
    assert "driver resistance" in result.refused
    with pytest.raises(SystemExit, match="refused"):
        figures(result)


def test_main_job_reports_refusals(capsys):
    assert pare_main(["elmore", str(CASES / "refusal" / "loop.spef"), "--driver-resistance", "1000"]) == 1
    assert "resistor 4" in capsys.readouterr().out
