import math

import numpy as np
import pytest

from conftest import make_tree
from pare.drivers import LEVELS, Arc, CharacteriseError, EdgeTable, PinCharge, Setup
from pare.reduce import LoadModel, PiModel
import pare.stage
from pare.stage import (StageError, crossings_of, effective_capacitances, joined, joined_figures, one_pole,
                        pin_driven, run_stage, through_load)
from pare.step import dense_response

SETUP = Setup("sky130A", "header.spice", "cells.spice", (), {}, 1.28, 0.2, 0.8, 1.0, 0.5)
RD = 1e3                  # ohm, the linear driver of the made-up tables
RAMP = 100e-12            # s, its input ramp


def linear_table(loads, slews=(50e-12, 150e-12), resistance=RD):
    """Crossings of a ramp through a resistor into each lumped load, from the input's 50% point."""
    crossings = np.zeros((len(slews), len(loads), len(LEVELS)))
    for s, slew in enumerate(slews):
        ramp = slew / 0.6
        for c, load in enumerate(loads):
            tau = resistance * load
            times = np.linspace(0.0, ramp + 40 * tau, 400001)
            response = one_pole(np.array([0.0, ramp]), np.array([0.0, 1.0]), times, tau)
            crossings[s, c] = np.interp(LEVELS, response, times) - ramp / 2
    return EdgeTable(Arc("drv", "A", "Y"), "rise", "rise", np.array(slews), np.array(loads), crossings,
                     np.zeros(crossings.shape[:2]))


LOADS = np.geomspace(1e-15, 400e-15, 16)
TABLE = linear_table(LOADS)


# EFFECTIVE CAPACITANCE

def test_ceff_of_a_lone_capacitor_is_that_capacitor():
    ceff1, ceff2, _ = effective_capacitances(TABLE, 100e-12, PiModel(37e-15, 0.0, 0.0), "net one")
    assert ceff1 == pytest.approx(37e-15, rel=1e-3) and ceff2 == pytest.approx(37e-15, rel=1e-3)


def test_ceff_without_resistance_is_the_whole_pi():
    ceff1, ceff2, _ = effective_capacitances(TABLE, 100e-12, PiModel(20e-15, 0.0, 60e-15), "net pi")
    assert ceff1 == pytest.approx(80e-15, rel=1e-3) and ceff2 == pytest.approx(80e-15, rel=1e-3)


def test_ceff_tends_to_the_near_capacitance_as_the_resistance_grows():
    shares = []
    for resistance in (1e2, 1e4, 1e6, 1e8):
        ceff1, _, _ = effective_capacitances(TABLE, 100e-12, PiModel(20e-15, resistance, 60e-15), "net pi")
        shares.append(ceff1)
    assert shares[0] > shares[1] > shares[2] > shares[3]
    assert shares[0] == pytest.approx(80e-15, rel=0.05) and shares[3] == pytest.approx(20e-15, rel=1e-3)


def test_ceff_against_the_charge_into_the_pi_by_hand():
    # in a lumped load's table, Ceff1 is the load whose 50% charge the pi takes as well:
    # c_near / 2 + c_far v_far(t50) = Ceff1 / 2, with v_far the pin waveform through r_pi c_far
    pi = PiModel(20e-15, 5e3, 60e-15)
    ceff1, _, (corners, values) = effective_capacitances(TABLE, 100e-12, pi, "net pi")
    half = float(np.interp(0.5, values, corners))
    far = float(one_pole(corners, values, np.array([half]), pi.r_pi * pi.c_far)[0])
    assert 20e-15 < ceff1 < 80e-15
    assert (pi.c_near * 0.5 + pi.c_far * far) / 0.5 == pytest.approx(ceff1, rel=2e-3)


def test_joined_waveform_meets_at_half_the_swing():
    low = (np.array([0.0, 1.0, 2.0, 3.0]), np.array([0.0, 0.3, 0.6, 1.0]))
    high = (np.array([0.0, 5.0, 10.0, 15.0]), np.array([0.0, 0.4, 0.7, 1.0]))
    times, values = joined(low, high)
    # 50% at 1 + 2/3 below and at 6 + 2/3 above, which moves 5 earlier
    assert list(values) == [0.0, 0.3, 0.5, 0.7, 1.0]
    assert times == pytest.approx([0.0, 1.0, 5 / 3, 5.0, 10.0], rel=1e-12)


def test_interpolated_waveform_stays_monotone_between_tables_of_different_shape():
    slow = linear_table(LOADS, resistance=20e3)
    mixed = EdgeTable(slow.arc, "rise", "rise", TABLE.slews, LOADS,
                      np.concatenate([TABLE.crossings[:1], slow.crossings[1:]]), TABLE.energy)
    for slew in np.linspace(50e-12, 150e-12, 7):
        times, shares = mixed.pin_waveform(slew, 33e-15, "net n")
        assert np.all(np.diff(times) > 0) and np.all(np.diff(shares) > 0)


# RESPONSES

def test_every_load_at_once_matches_each_load_alone():
    from pare.stage import LoadResponses

    loads = [LoadModel("pin", 0.0, "pin", (), ()),
             LoadModel("one", 40e-12, "one_pole", (-1 / 40e-12,), (1 / 40e-12,)),
             LoadModel("two", 70e-12, "two_pole", (-1 / 20e-12, -1 / 50e-12), (-1 / 30e-12 * 2 / 3, 1 / 30e-12 * 5 / 3))]
    corners, values = np.array([0.0, 30e-12, 90e-12, 200e-12]), np.array([0.0, 0.2, 0.9, 1.0])
    times = np.array([10e-12, 55e-12, 133e-12, 260e-12, 1e-9])
    responses = LoadResponses(loads, corners, values)
    alone = np.array([through_load(load, corners, values, times) for load in loads])
    assert responses.sampled(times) == pytest.approx(alone, rel=1e-12, abs=1e-15)
    rows = np.array([2, 0, 1, 2, 1])
    assert responses(times, rows) == pytest.approx(alone[rows, np.arange(times.size)], rel=1e-12, abs=1e-15)


def test_a_load_that_never_reaches_a_level_is_named():
    from pare.stage import load_level_times

    loads = [LoadModel("near", 1e-12, "one_pole", (-1e12,), (1e12,)),
             LoadModel("far", 1e-9, "one_pole", (-1e9,), (1e9,))]
    corners, values = np.array([0.0, 10e-12]), np.array([0.0, 1.0])
    found = load_level_times(loads[:1], corners, values, 0.0, 50e-12, (0.5, 0.9), "net n")
    assert found["near"][0.5] == pytest.approx(5e-12 + 1e-12, rel=0.05) and found["near"][0.9] > found["near"][0.5]
    for order in (loads, loads[::-1]):
        with pytest.raises(StageError, match="net n, sink far does not reach 0.5"):
            load_level_times(order, corners, values, 0.0, 50e-12, (0.5,), "net n")


def test_ramp_through_one_rc_section_in_closed_form():
    tau, ramp = 50e-12, 100e-12
    times = np.array([20e-12, 100e-12, 180e-12, 1e-9])
    closed = [(t - tau * (1 - math.exp(-t / tau)) - (t > ramp) * (t - ramp - tau * (1 - math.exp(-(t - ramp) / tau))))
              / ramp for t in times]
    corners, values = np.array([0.0, ramp]), np.array([0.0, 1.0])
    assert one_pole(corners, values, times, tau) == pytest.approx(closed, rel=1e-12)
    load = LoadModel("ld", tau, "one_pole", (-1 / tau,), (1 / tau,))
    assert through_load(load, corners, values, times) == pytest.approx(closed, rel=1e-9)
    tree = make_tree([-1, 0, 1], [0, 1.0, 50.0], [0, 0.0, 1e-12])
    response = dense_response(pin_driven(tree))
    assert response.pwl_voltage(corners, values, times, [2])[0] == pytest.approx(closed, rel=1e-6)


# ERRORS

def test_a_ceff_past_the_table_names_the_net():
    with pytest.raises(CharacteriseError, match=r"net big: drv A to Y load 500 fF is outside the table"):
        effective_capacitances(TABLE, 100e-12, PiModel(500e-15, 0.0, 0.0), "net big")


def test_garbled_table_fails():
    garbled = EdgeTable(TABLE.arc, "rise", "rise", TABLE.slews, LOADS, TABLE.crossings[:, :, ::-1].copy(),
                        TABLE.energy)
    with pytest.raises(CharacteriseError, match="must rise through every stored level"):
        garbled.pin_waveform(100e-12, 33e-15, "net n")


def test_receivers_must_match_the_sinks():
    tree = make_tree([-1, 0, 1], [0, 1.0, 50.0], [0, 1e-15, 10e-15])
    charge = PinCharge(Arc("rcv", "A", "Y"), "rise", np.array([10e-12, 1e-9]), np.array([1e-15, 1e-15]),
                       np.zeros(2), np.zeros((2, len(LEVELS))))
    with pytest.raises(StageError, match="do not match the sinks"):
        run_stage(tree, TABLE, {"t:9": charge}, 100e-12, SETUP)


# RECEIVERS IN TWO PARTS

def receiver(c1, c2):
    """A receiver whose C1 and C2 hold at every slew from 1 ps to 100 ns."""
    slews = np.array([1e-12, 100e-9])
    return PinCharge(Arc("rcv", "A", "Y"), "rise", slews, np.full(2, c1 * 0.5 * SETUP.vdd), np.zeros(2), None,
                     np.full(2, c2 * 0.3 * SETUP.vdd))


def test_the_join_at_the_delay_threshold_on_edges_whose_ends_differ():
    lower = {0.2: 1.0, 0.5: 2.0, 0.6: 2.5, 0.8: 3.5, 0.9: 4.0}
    upper = {0.2: 7.0, 0.5: 10.0, 0.6: 11.0, 0.8: 13.0, 0.9: 14.5}
    joined_edge = joined_figures(lower, upper, SETUP)
    # below 50% the lower edge, above it the upper one moved 8 earlier
    assert joined_edge.levels == {0.2: 1.0, 0.5: 2.0, 0.6: 3.0, 0.8: 5.0, 0.9: 6.5}
    assert (joined_edge.delay, joined_edge.slew) == (2.0, 4.0)
    assert joined_figures(upper, lower, SETUP).levels == {0.2: 7.0, 0.5: 10.0, 0.6: 10.5, 0.8: 11.5, 0.9: 12.0}


def test_equal_parts_give_the_stage_of_one_capacitance():
    tree = make_tree([-1, 0, 1, 2, 1], [0, 1.0, 2e3, 2e3, 5e3], [0, 0.0, 20e-15, 10e-15, 15e-15])
    charges = {"t:3": receiver(3e-15, 3e-15), "t:4": receiver(3e-15, 3e-15)}
    stage = run_stage(tree, TABLE, charges, 100e-12, SETUP)
    loaded = make_tree([-1, 0, 1, 2, 1], [0, 1.0, 2e3, 2e3, 5e3], [0, 0.0, 20e-15, 13e-15, 18e-15])
    response = dense_response(pin_driven(loaded))
    for sink, node in (("t:3", 3), ("t:4", 4)):
        shares = (0.2, 0.5, 0.8)
        times = np.linspace(stage.corners[0], stage.corners[-1] + 1e-9, 200001)
        wave = response.pwl_voltage(stage.corners, stage.values, times, [node])[0]
        found = np.interp(shares, wave, times)
        assert stage.exact[sink].delay == pytest.approx(found[1], rel=1e-6)
        assert stage.exact[sink].slew == pytest.approx(found[2] - found[0], rel=1e-5)
        assert stage.receivers[sink] == pytest.approx(3e-15) and stage.receivers2[sink] == pytest.approx(3e-15)


def test_a_larger_c2_slows_the_sink_past_its_delay_threshold_only():
    tree = make_tree([-1, 0, 1, 2], [0, 1.0, 5e3, 5e3], [0, 0.0, 20e-15, 20e-15])
    same = run_stage(tree, TABLE, {"t:3": receiver(5e-15, 5e-15)}, 100e-12, SETUP)
    more = run_stage(tree, TABLE, {"t:3": receiver(5e-15, 15e-15)}, 100e-12, SETUP)
    for model in ("sinks", "exact"):
        before, after = getattr(same, model)["t:3"], getattr(more, model)["t:3"]
        assert after.levels[0.2] == pytest.approx(before.levels[0.2], rel=0.02)
        assert after.delay == pytest.approx(before.delay, rel=0.03)
        assert after.levels[0.8] - after.delay > 1.2 * (before.levels[0.8] - before.delay)
        assert after.slew > 1.1 * before.slew
    assert more.ceff2 > same.ceff2 and more.ceff1 == pytest.approx(same.ceff1, rel=0.02)


def test_a_receiver_without_its_second_part_names_the_net_and_sink():
    tree = make_tree([-1, 0, 1], [0, 1.0, 50.0], [0, 1e-15, 10e-15])
    charge = PinCharge(Arc("rcv", "A", "Y"), "rise", np.array([10e-12, 1e-9]), np.full(2, 1e-15), np.zeros(2))
    with pytest.raises(StageError, match="net t, sink t:2: rcv A to Y pin A has no charge past the delay threshold"):
        run_stage(tree, TABLE, {"t:2": charge}, 100e-12, SETUP)


# CROSSING SEARCH

def test_crossings_of_an_exponential_in_closed_form():
    tau = 1e-10
    response = lambda t: -np.expm1(-np.asarray(t) / tau)
    levels = (0.2, 0.5, 0.6, 0.8, 0.9)
    found = crossings_of(response, 20 * tau, levels, "net n")
    assert found == pytest.approx([-tau * math.log(1 - level) for level in levels], rel=1e-10)
    # a level reached at the first sample is that sample's time
    assert crossings_of(lambda t: 0.5 + 0.5 * response(t), 20 * tau, (0.5, 0.9), "net n")[0] == 0.0


def test_a_level_never_reached_or_a_search_past_its_steps_is_an_error(monkeypatch):
    tau = 1e-10
    response = lambda t: 0.85 * -np.expm1(-np.asarray(t) / tau)
    with pytest.raises(StageError, match="net n does not reach 0.9 of the swing"):
        crossings_of(response, 20 * tau, (0.5, 0.9), "net n")
    monkeypatch.setattr(pare.stage, "CROSSING_STEPS", 1)
    with pytest.raises(StageError, match="net n: a crossing has not settled in 1 steps"):
        crossings_of(response, 20 * tau, (0.5,), "net n")
