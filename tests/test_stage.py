import math

import numpy as np
import pytest

from conftest import make_tree
from pare.drivers import LEVELS, Arc, CharacteriseError, EdgeTable, PinCharge, Setup
from pare.reduce import LoadModel, PiModel
from pare.stage import (StageError, effective_capacitances, joined, one_pole, pin_driven, run_stage,
                        through_load)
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
