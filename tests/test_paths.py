import math

import numpy as np
import pytest

from benches.path import read_left_out
from pare.drivers import LEVELS, Arc, PinCharge, Setup
from pare.paths import EQUIVALENT_SLEWS, PathError, equivalent_slew, output_edge, stage_paths
from pare.stage import Crossing, Stage

SETUP = Setup("sky130A", "header.spice", "cells.spice", (), {}, 1.28, 0.2, 0.8, 1.0, 0.5)
INVERTER = Arc("inv", "A", "Y")
BUFFER = Arc("buf", "A", "X")
SENSES = {INVERTER: "negative_unate", BUFFER: "positive_unate"}


def receiver(arc, delays):
    """A receiver whose output crosses 50% at delays[k] past its input at slews of 0.1, 1 and 10 ns, its
    other levels spread 0.6 of that either side of 50%."""
    crossings = np.array([[delay * (0.4 + 1.2 * level) for level in LEVELS] for delay in delays])
    slews = np.array([0.1e-9, 1e-9, 10e-9])
    return PinCharge(arc, "rise", slews, np.full(3, 1e-15), np.full(3, 2e-15), crossings)


def ramp_crossing(delay, slew):
    """A sink that rises as a straight ramp of the given 20/80 slew through its delay."""
    return Crossing(delay, slew, {level: delay + (level - 0.5) * slew / 0.6 for level in (0.2, 0.5, 0.6, 0.8, 0.9)})


def stage(sinks):
    return Stage("n", "fall", 1e-9, 1e-15, 1e-15, 1e-15, None, np.zeros(2), np.zeros(2), Crossing(10e-12, 50e-12),
                 {sink: ramp_crossing(delay, slew) for sink, (delay, slew) in sinks.items()})


def test_path_is_the_sink_delay_plus_the_receivers_table_at_the_sinks_slew():
    paths = stage_paths(stage({"a:A": (100e-12, 0.55e-9), "b:A": (150e-12, 5.5e-9)}),
                        {"a:A": INVERTER, "b:A": BUFFER},
                        {"a:A": receiver(INVERTER, [20e-12, 40e-12, 220e-12]),
                         "b:A": receiver(BUFFER, [20e-12, 40e-12, 220e-12])}, SENSES, SETUP)
    # 0.55 ns is halfway from 0.1 to 1 ns, so 30 ps; 5.5 ns halfway from 1 to 10 ns, so 130 ps
    assert paths["a:A"].delay == pytest.approx(130e-12, rel=1e-12)
    assert paths["b:A"].delay == pytest.approx(280e-12, rel=1e-12)
    # the receiver's own 20/80 slew is 0.72 of its delay in these made-up tables
    assert paths["a:A"].receiver_slew == pytest.approx(0.72 * 30e-12, rel=1e-12)
    assert (paths["a:A"].input_edge, paths["a:A"].output_edge) == ("fall", "rise")
    assert (paths["b:A"].input_edge, paths["b:A"].output_edge) == ("fall", "fall")


def test_a_sink_slew_past_the_receivers_table_names_the_net_and_sink():
    with pytest.raises(PathError, match=r"net n, sink a:A: inv A to Y pin A slew 10.01 ns is outside the table"):
        stage_paths(stage({"a:A": (100e-12, 10.01e-9)}), {"a:A": INVERTER},
                    {"a:A": receiver(INVERTER, [1e-12, 2e-12, 3e-12])}, SENSES, SETUP)


# EQUIVALENT SLEWS

@pytest.mark.parametrize("name", sorted(EQUIVALENT_SLEWS))
def test_every_candidate_gives_a_ramps_own_slew(name):
    assert equivalent_slew(ramp_crossing(1e-9, 0.3e-9), name, SETUP, "net n, sink a:A") == pytest.approx(0.3e-9,
                                                                                                     rel=1e-12)


@pytest.mark.parametrize("name", sorted(EQUIVALENT_SLEWS))
def test_each_candidate_on_an_exponential_gives_its_closed_form(name):
    tau = 0.2e-9
    levels = {level: -tau * math.log(1.0 - level) for level in (0.2, 0.5, 0.6, 0.8, 0.9)}
    crossing = Crossing(levels[0.5], levels[0.8] - levels[0.2], levels)
    low, high = EQUIVALENT_SLEWS[name]
    # a ramp of the slope between the two levels covers 20% to 80% in 0.6 of the time it takes per swing
    closed = tau * math.log((1.0 - low) / (1.0 - high)) / (high - low) * 0.6
    assert equivalent_slew(crossing, name, SETUP, "net n, sink a:A") == pytest.approx(closed, rel=1e-12)
    # the exponential's tail is slower than its start, so the later candidates give longer slews
    assert equivalent_slew(crossing, "50-90", SETUP, "w") > equivalent_slew(crossing, "20-80", SETUP, "w")


def test_a_waveform_that_never_reaches_ninety_percent_names_the_net_and_sink():
    crossing = Crossing(1e-9, 0.3e-9, {0.2: 0.8e-9, 0.5: 1e-9, 0.6: 1.1e-9, 0.8: 1.3e-9})
    with pytest.raises(PathError, match=r"net n, sink a:A: the sink waveform has no crossing of 0.9 of the swing"):
        equivalent_slew(crossing, "50-90", SETUP, "net n, sink a:A")
    with pytest.raises(PathError, match=r"net n, sink a:A: no equivalent slew '40-90'"):
        equivalent_slew(crossing, "40-90", SETUP, "net n, sink a:A")
    flat = Crossing(1e-9, 0.3e-9, {0.2: 0.8e-9, 0.5: 1e-9, 0.6: 1e-9, 0.8: 1.3e-9, 0.9: 1e-9})
    with pytest.raises(PathError, match="does not rise from 0.6 to 0.9"):
        equivalent_slew(flat, "60-90", SETUP, "net n, sink a:A")


def test_output_edge_follows_the_sense():
    assert output_edge("positive_unate", "rise") == "rise" and output_edge("negative_unate", "rise") == "fall"
    assert output_edge("negative_unate", "fall") == "rise"
    with pytest.raises(PathError, match="non_unate"):
        output_edge("non_unate", "rise")


def test_left_out_list(tmp_path):
    path = tmp_path / "left.csv"
    path.write_text("# note\nkit,receiver,edge,error,source\nsky130A,inv A to Y,fall,-12%,run\n"
                    "ihp-sg13g2,buf A to X,rise,-11%,run\n")
    assert read_left_out(path, "sky130A") == {("inv A to Y", "fall")}
    path.write_text("kit,receiver,edge,error,source\nsky130A,inv A to Y,falling,-12%,run\n")
    with pytest.raises(SystemExit, match="is not kit, receiver, edge"):
        read_left_out(path, "sky130A")
    with pytest.raises(SystemExit, match="does not exist"):
        read_left_out(tmp_path / "none.csv", "sky130A")


# BENCH ROWS

def test_rows_take_the_larger_bound_and_the_worst_in_both_orders():
    from benches.stage import PATH_BOUND, Row, summary
    # 5% of 100 ps is 5 ps; of 10 ps, the 2 ps floor
    just_past = Row("a", "unseen", "arc", "s", "rise", 1e-9, 105.001e-12, 100e-12)
    floor = Row("b", "unseen", "arc", "s", "rise", 1e-9, 11.999e-12, 10e-12)
    assert just_past.ratio == pytest.approx(1.0002, rel=1e-6) and floor.ratio == pytest.approx(0.9995, rel=1e-6)
    assert summary("x", [just_past, floor]) is just_past and summary("x", [floor, just_past]) is just_past
    path = Row("c", "unseen", "arc", "s", "fall", 1e-9, 89.9e-12, 100e-12, "inv A to Y", PATH_BOUND, 0.0)
    assert path.ratio == pytest.approx(1.01, rel=1e-9)
