import numpy as np
import pytest

from pare.characterise import driver_slews
from pare.drivers import (ARCS, LEVELS, Arc, CharacteriseError, EdgeTable, PinCharge, Setup, arc_sense, bracket,
                          ended_transient, evaluate, input_charges, integral, interpolate, kit_arcs, number,
                          state_currents)
from pare.ngspice import NgspiceError

SETUP = Setup("sky130A", "header.spice", "cells.spice", (), {}, 1.28, 0.2, 0.8, 1.0, 0.5)


# LIBERTY FUNCTIONS

@pytest.mark.parametrize("function, values, expected", [
    ("(!A&!B)", {"A": 0, "B": 0}, 1),
    ("(!A&!B)", {"A": 1, "B": 0}, 0),
    ("(!A1&!A2) | (!B1)", {"A1": 1, "A2": 0, "B1": 1}, 0),
    ("(!A1&!A2) | (!B1)", {"A1": 0, "A2": 0, "B1": 1}, 1),
    ("(!S*A0)+(S*A1)", {"S": 1, "A0": 0, "A1": 1}, 1),
    ("(!S*A0)+(S*A1)", {"S": 1, "A0": 1, "A1": 0}, 0),
    ("!(!A_N & B)", {"A_N": 0, "B": 1}, 0),
    ("A B'", {"A": 1, "B": 0}, 1),
    ("A ^ B", {"A": 1, "B": 1}, 0),
])
def test_evaluate(function, values, expected):
    assert evaluate(function, values) == expected


@pytest.mark.parametrize("function, match", [("(A&B", "unclosed"), ("A&C", "pin 'C'"), ("A&", "ends early"),
                                             ("A % B", "cannot read '% B'"), ("A # B", "cannot read '# B'")])
def test_garbled_function(function, match):
    with pytest.raises(CharacteriseError, match=match):
        evaluate(function, {"A": 1, "B": 0})


def test_arc_senses_of_both_kits():
    functions = {"sky130_fd_sc_hd__clkbuf_4": "(A)", "sky130_fd_sc_hd__nor2_2": "(!A&!B)",
                 "sky130_fd_sc_hd__o21ai_1": "(!A1&!A2) | (!B1)", "sky130_fd_sc_hd__inv_1": "(!A)",
                 "sg13g2_buf_8": "A", "sg13g2_nand2b_1": "!(!A_N&B)", "sg13g2_mux2_1": "(!S*A0)+(S*A1)",
                 "sg13g2_inv_1": "!A", "sg13g2_nand2_1": "!(A&B)"}
    senses = [arc_sense(arc, functions[arc.cell]) for kit in ARCS for arc in ARCS[kit]]
    positive, negative = "positive_unate", "negative_unate"
    sky130 = [positive] + [negative] * 8
    ihp = [positive, positive, negative] + [positive] * 5 + [negative] * 4
    assert senses == sky130 + ihp


def test_side_state_that_blocks_the_arc_is_refused():
    with pytest.raises(CharacteriseError, match="holds Y at 0"):
        arc_sense(Arc("nor", "A", "Y", (("B", 1),)), "(!A&!B)")
    with pytest.raises(CharacteriseError, match="nokit"):
        kit_arcs("nokit")


def test_ngspice_numbers():
    assert number(np.float64(1.6666666666666667e-11)) == "1.66666666667e-11"
    with pytest.raises(CharacteriseError):
        number(float("nan"))


# INTERPOLATION

# a 3 by 3 table whose corners all differ: value = 1 + 2 s + 3 l + 4 s l, with s and l in units
SLEWS = np.array([1.0, 2.0, 4.0])
LOADS = np.array([10.0, 20.0, 50.0])
TABLE = np.array([[1 + 2 * s + 3 * l + 4 * s * l for l in LOADS] for s in SLEWS])


def test_interpolation_on_the_grid():
    assert interpolate(SLEWS, LOADS, TABLE, 2.0, 20.0) == pytest.approx(1 + 4 + 60 + 160)


def test_interpolation_off_the_grid_in_both_axes():
    # s = 1.5 and l = 15, halfway in both: the mean of the corners 73, 115, 143 and 225 is 139,
    # which the bilinear form gives at the point (1 + 3 + 45 + 90)
    corners = [TABLE[0, 0], TABLE[1, 0], TABLE[0, 1], TABLE[1, 1]]
    assert len(set(corners)) == 4
    assert interpolate(SLEWS, LOADS, TABLE, 1.5, 15.0) == pytest.approx(np.mean(corners))
    assert interpolate(SLEWS, LOADS, TABLE, 1.5, 15.0) == pytest.approx(1 + 3 + 45 + 90)


def test_interpolation_in_the_last_interval():
    # s = 3 is halfway between 2 and 4, l = 35 halfway between 20 and 50
    value = interpolate(SLEWS, LOADS, TABLE, 3.0, 35.0)
    assert value == pytest.approx((TABLE[1, 1] + TABLE[2, 1] + TABLE[1, 2] + TABLE[2, 2]) / 4)
    assert interpolate(SLEWS, LOADS, TABLE, 4.0, 50.0) == pytest.approx(TABLE[2, 2])
    assert bracket(SLEWS, 4.0, "slew")[:2] == (1, 2)


def test_interpolation_uneven_fractions():
    # s = 1.25 (a quarter into the first interval), l = 44 (0.8 into the second)
    expected = 0.75 * 0.2 * TABLE[0, 1] + 0.25 * 0.2 * TABLE[1, 1] + 0.75 * 0.8 * TABLE[0, 2] + 0.25 * 0.8 * TABLE[1, 2]
    assert interpolate(SLEWS, LOADS, TABLE, 1.25, 44.0) == pytest.approx(expected)


def test_bracket_grids_in_both_orders():
    assert bracket(SLEWS, 3.0, "slew")[:2] == (1, 2)
    with pytest.raises(CharacteriseError, match="not increasing"):
        bracket(SLEWS[::-1], 3.0, "slew")
    with pytest.raises(CharacteriseError, match="not increasing"):
        bracket(np.array([1.0, 1.0, 2.0]), 1.5, "slew")


@pytest.mark.parametrize("slew, load", [(0.999, 20.0), (4.001, 20.0), (2.0, 9.99), (2.0, 50.01)])
def test_outside_the_table_is_an_error(slew, load):
    with pytest.raises(CharacteriseError, match="outside the table"):
        interpolate(SLEWS, LOADS, TABLE, slew, load)


def test_edge_table_waveform_and_figures():
    crossings = np.zeros((3, 3, len(LEVELS)))
    for k, level in enumerate(LEVELS):
        crossings[:, :, k] = TABLE * level
    table = EdgeTable(Arc("c", "A", "Y"), "rise", "fall", SLEWS, LOADS, crossings, np.zeros((3, 3)))
    wave = table.waveform(3.0, 35.0)
    assert wave[24] == pytest.approx(0.5 * interpolate(SLEWS, LOADS, TABLE, 3.0, 35.0))
    assert table.delay(SETUP) == pytest.approx(0.5 * TABLE)
    assert table.transition(SETUP) == pytest.approx(0.6 * TABLE)
    assert np.all(np.diff(wave) > 0)


def test_leakage_states_must_cover_the_cells_inputs():
    with pytest.raises(CharacteriseError, match="not the cell's inputs"):
        state_currents(None, Arc("nor", "A", "Y", (("B", 0),)), SETUP, ["A", "B", "C"])


# LOOK-UPS FOR A NET

def ramp_table(bottom, top):
    """A falling-output table whose 2% to 4% step is bottom and whose 96% to 98% step is top, in s."""
    steps = np.linspace(bottom, top, len(LEVELS) - 1)
    crossings = np.concatenate([[0.0], np.cumsum(steps)])
    grid = np.broadcast_to(crossings, (3, 3, len(LEVELS))).copy()
    return EdgeTable(Arc("c", "A", "Y"), "rise", "fall", SLEWS * 1e-9, LOADS * 1e-15, grid, np.zeros((3, 3)))


def test_pin_waveform_ends_on_a_table_whose_ends_differ():
    table = ramp_table(1e-12, 5e-12)
    times, shares = table.pin_waveform(2e-9, 20e-15, "net n")
    crossings = table.waveform(2e-9, 20e-15)
    # below 2%: the 2% to 4% slope, 0.02 of the swing in 1 ps, carried back to 0
    assert (times[0], shares[0]) == (pytest.approx(crossings[0] - 1e-12, rel=1e-12), 0.0)
    assert (shares[2] - shares[1]) / (times[2] - times[1]) == pytest.approx(0.02 / 1e-12, rel=1e-9)
    # above 98%: 1 - 0.02 exp(-(t - t98) / tau) with tau the 96% to 98% step, 5 ps
    assert times[49] == crossings[-1] and shares[49] == pytest.approx(0.98)
    k = np.flatnonzero(np.isclose(times, crossings[-1] + 5e-12, rtol=0, atol=1e-18))[0]
    assert shares[k] == pytest.approx(1.0 - 0.02 / np.e, rel=1e-12)
    assert 1.0 - shares[-1] < 1e-7 and np.all(np.diff(times) > 0) and np.all(np.diff(shares) > 0)


@pytest.mark.parametrize("slew, load, match", [
    (4.0001e-9, 20e-15, r"net n: c A to Y slew 4.0001 ns is outside the table, 1 to 4 ns"),
    (2e-9, 50.001e-15, r"net n: c A to Y load 50.001 fF is outside the table, 10 to 50 fF"),
    (2e-9, 9.999e-15, r"net n: c A to Y load 9.999 fF is outside the table, 10 to 50 fF"),
])
def test_a_look_up_just_past_a_table_names_the_net_and_value(slew, load, match):
    table = ramp_table(1e-12, 1e-12)
    table.pin_waveform(4e-9, 50e-15, "net n")
    with pytest.raises(CharacteriseError, match=match):
        table.pin_waveform(slew, load, "net n")


def test_receiver_look_ups_at_a_sink_slew():
    slews = np.array([1e-9, 2e-9, 10e-9])
    charge = PinCharge(Arc("c", "B", "Y"), "rise", slews, np.array([1e-15, 2e-15, 4e-15]), np.zeros(3),
                       np.outer([10e-12, 20e-12, 60e-12], LEVELS / 0.5))
    # 6 ns is halfway from 2 to 10 ns: 3 fC over half of 1.28 V
    assert charge.capacitance(6e-9, SETUP, "net n, sink ld1:B") == pytest.approx(3e-15 / 0.64, rel=1e-12)
    assert charge.receiver_crossings(6e-9, "net n, sink ld1:B")[24] == pytest.approx(40e-12, rel=1e-12)
    assert charge.capacitance(10e-9, SETUP, "net n, sink ld1:B") == pytest.approx(4e-15 / 0.64, rel=1e-12)
    with pytest.raises(CharacteriseError, match=r"net n, sink ld1:B: c B to Y pin B slew 10.001 ns is outside "
                                                r"the table, 1 to 10 ns"):
        charge.capacitance(10.001e-9, SETUP, "net n, sink ld1:B")
    with pytest.raises(CharacteriseError, match="slew 10.001 ns is outside"):
        charge.receiver_crossings(10.001e-9, "net n, sink ld1:B")


def test_a_driver_table_from_one_picosecond_takes_a_port_ramp_and_refuses_one_just_below():
    slews = driver_slews(np.array([10e-12, 100e-12, 5e-9]))
    crossings = np.broadcast_to(np.arange(1, 50) * 1e-12, (len(slews), 3, len(LEVELS))).copy()
    table = EdgeTable(Arc("c", "A", "Y"), "rise", "fall", slews, LOADS * 1e-15, crossings, np.zeros((len(slews), 3)))
    assert table.pin_waveform(1e-12, 20e-15, "net n")[0][1] == pytest.approx(1e-12)
    assert table.pin_waveform(9.9e-12, 20e-15, "net n")[0][1] == pytest.approx(1e-12)
    with pytest.raises(CharacteriseError, match=r"net n: c A to Y slew 0.000999 ns is outside the table, 0.001 to 5 ns"):
        table.pin_waveform(0.999e-12, 20e-15, "net n")
    with pytest.raises(CharacteriseError, match=r"net n: c A to Y slew 5.001 ns is outside the table, 0.001 to 5 ns"):
        table.pin_waveform(5.001e-9, 20e-15, "net n")


class LastStepFailures:
    """A stand-in circuit whose first runs fail with ngspice's message at the given times."""

    def __init__(self, times):
        self.times = list(times)
        self.stops = []

    def transient(self, step, stop, vectors, what=None):
        self.stops.append(stop)
        if self.times:
            time = self.times.pop(0)
            raise NgspiceError("tran failed", what, lines=[
                f"doAnalyses: TRAN:  Timestep too small; time = {time(stop):.6g}, timestep = 1.31224e-25: trouble"])
        return {"time": np.array([0.0, stop])}


def test_a_run_that_fails_on_its_last_step_is_made_again_a_little_longer():
    circuit = LastStepFailures([lambda stop: stop])
    assert ended_transient(circuit, 1e-13, 2.47475e-10, "arc")["time"][-1] == pytest.approx(2.47475e-10 + 1e-13 / 3)
    circuit = LastStepFailures([lambda stop: stop, lambda stop: stop])
    ended_transient(circuit, 1e-13, 2.47475e-10, "arc")
    assert len(circuit.stops) == 3


def test_a_step_failure_before_the_stop_or_a_third_at_it_is_an_error():
    with pytest.raises(NgspiceError, match="time = 1e-10"):
        ended_transient(LastStepFailures([lambda stop: 1e-10]), 1e-13, 2.47475e-10, "arc")
    with pytest.raises(NgspiceError, match="Timestep too small"):
        ended_transient(LastStepFailures([lambda stop: stop] * 3), 1e-13, 2.47475e-10, "arc")


# RECEIVER CHARGES

def linear_pin(capacitance, edge, slew, steps=20001):
    """Time and input current of a linear capacitor on the ramp of an input slew."""
    ramp = SETUP.ramp(slew)
    time = np.linspace(0.0, 2.0 * ramp, steps)
    current = np.where(time <= ramp, capacitance * SETUP.vdd / ramp, 0.0)
    return time, current if edge == "rise" else -current


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_a_linear_capacitor_gives_c1_equal_to_c2(edge):
    threshold, upper, full = input_charges(*linear_pin(2e-15, edge, 0.3e-9), SETUP, 0.3e-9)
    assert abs(threshold) / (0.5 * SETUP.vdd) == pytest.approx(2e-15, rel=1e-9)
    assert abs(upper) / (0.3 * SETUP.vdd) == pytest.approx(2e-15, rel=1e-9)
    assert abs(full) / SETUP.vdd == pytest.approx(2e-15, rel=1e-9)
    assert np.sign(threshold) == np.sign(upper) == (1 if edge == "rise" else -1)


@pytest.mark.parametrize("progress, part", [(0.35, 0), (0.65, 1), (0.85, None)])
def test_each_charge_falls_in_the_window_of_the_inputs_own_progress(progress, part):
    # a falling input's 50% to 80% of its own swing is 50% down to 20% of the supply, so a pulse of charge
    # at 65% of the ramp belongs to C2, while the window from 80% to 50% of the supply would hold 35%
    ramp = SETUP.ramp(0.3e-9)
    time = np.linspace(0.0, 2.0 * ramp, 40001)
    current = -1e-3 * (np.abs(time - progress * ramp) < ramp / 1000)
    charges = input_charges(time, current, SETUP, 0.3e-9)
    pulse = integral(time, current)
    for k, charge in enumerate(charges[:2]):
        assert charge == pytest.approx(pulse if k == part else 0.0, rel=1e-6, abs=1e-25)


@pytest.mark.parametrize("time, current, match", [
    ([0.0, 1e-9, 1e-9], [0.0, 1.0, 1.0], "increasing times"),
    ([0.0, 1e-9], [0.0], "increasing times"),
    ([0.0, 1e-10], [0.0, 1.0], "before the input ramp's end"),
])
def test_a_garbled_input_current_fails(time, current, match):
    with pytest.raises(CharacteriseError, match=match):
        input_charges(time, current, SETUP, 0.3e-9)


def test_c1_and_c2_of_a_charge_table_and_a_missing_or_garbled_one():
    slews = np.array([1e-10, 1e-9])
    charge = PinCharge(Arc("c", "A", "Y"), "fall", slews, np.array([-1e-15, -2e-15]), np.zeros(2), None,
                       np.array([-0.9e-15, -1.2e-15]))
    # 1.28 V: C1 is the charge over 0.64 V, C2 over 0.384 V
    assert charge.capacitance(1e-9, SETUP, "n") == pytest.approx(2e-15 / 0.64, rel=1e-12)
    assert charge.capacitance2(1e-10, SETUP, "n") == pytest.approx(0.9e-15 / 0.384, rel=1e-12)
    assert charge.capacitance2(5.5e-10, SETUP, "n") == pytest.approx(1.05e-15 / 0.384, rel=1e-12)
    with pytest.raises(CharacteriseError, match="net n: c A to Y pin A has no charge past the delay threshold"):
        PinCharge(charge.arc, "fall", slews, charge.threshold, charge.full).capacitance2(1e-9, SETUP, "net n")
    with pytest.raises(CharacteriseError, match="garbled"):
        PinCharge(charge.arc, "fall", slews, charge.threshold, charge.full, None,
                  np.array([-1e-15])).capacitance2(1e-9, SETUP, "net n")
    with pytest.raises(CharacteriseError, match="garbled"):
        PinCharge(charge.arc, "fall", slews, np.array([np.nan, 1.0]), charge.full).capacitance(1e-9, SETUP, "net n")
