import math
import pickle

import numpy as np
import pytest

from pare.characterise import simulation_files
from pare.drivers import FIRST_STOP, SETTLED, Arc, CharacteriseError, PinCharge, Setup
from pare.liberty import Cell, Pin, Sequential, kit_cells, kit_liberty, pin_loads
from pare.ngspice import Circuit, NgspiceError
from pare.receivers import (NO_OUTPUT, cache_key, cell_deck, measure_cell, read_cached, receiver_slew_axis,
                            receiver_state, receivers, run_receiver, stored)

RESISTANCE = 200.0        # ohm, the stand-in's series resistor
CAPACITANCE = 3e-15       # F


def pin(name, direction="input", function=None):
    return Pin(name, direction, function, None, None, None, None, ())


def cell(name, inputs, outputs=(), sequential=None):
    pins = {name: pin(name) for name in inputs} | {name: pin(name, "output", function) for name, function in outputs}
    return Cell(name, 1.0, None, (), pins, (), sequential)


FLOP = Sequential("ff", ("IQ", "IQ_N"), clocked_on="CLK", next_state="D")
RESET_FLOP = Sequential("ff", ("IQ", "IQ_N"), clocked_on="CLK", next_state="D", clear="!RESET_B")
SCAN_FLOP = Sequential("ff", ("IQ", "IQ_N"), clocked_on="CLK", next_state="(D&!SCE) | (SCD&SCE)")
ENABLE_FLOP = Sequential("ff", ("IQ", "IQ_N"), clocked_on="CLK", next_state="(D&DE) | (IQ&!DE)")
LATCH = Sequential("latch", ("IQ", "IQ_N"), enable="!GATE_N", data_in="D")
CLOCK_GATE = Sequential("clock_gate", ("M0",), enable="!CLK", data_in="GATE+SCE")


# STATES

@pytest.mark.parametrize("facts, measured, side, output", [
    (cell("inv", ["A"], [("Y", "!A")]), "A", (), "Y"),
    (cell("nand2", ["A", "B"], [("Y", "!(A&B)")]), "A", (("B", 1),), "Y"),
    (cell("a21oi", ["A1", "A2", "B1"], [("Y", "!((A1&A2) | B1)")]), "A1", (("A2", 1), ("B1", 0)), "Y"),
    (cell("a21oi", ["A1", "A2", "B1"], [("Y", "!((A1&A2) | B1)")]), "B1", (("A1", 0), ("A2", 0)), "Y"),
    (cell("mux2", ["A0", "A1", "S"], [("X", "(A0&!S) | (A1&S)")]), "S", (("A0", 0), ("A1", 1)), "X"),
    (cell("mux2", ["A0", "A1", "S"], [("X", "(A0&!S) | (A1&S)")]), "A1", (("A0", 0), ("S", 1)), "X"),
    (cell("xor2", ["A", "B"], [("X", "(A^B)")]), "B", (("A", 0),), "X"),
])
def test_combinational_states(facts, measured, side, output):
    assert receiver_state(facts, measured) == (side, output)


def test_first_state_in_counting_order_in_either_pin_order():
    forward = cell("and_or", ["A", "B", "C"], [("Y", "A&(B|C)")])
    backward = cell("and_or", ["A", "C", "B"], [("Y", "A&(B|C)")])
    assert receiver_state(forward, "A") == ((("B", 0), ("C", 1)), "Y")
    assert receiver_state(backward, "A") == ((("C", 0), ("B", 1)), "Y")


def test_first_output_in_pin_order():
    and_first = cell("two", ["A", "B"], [("X", "A&B"), ("Y", "A|B")])
    or_first = cell("two", ["A", "B"], [("Y", "A|B"), ("X", "A&B")])
    assert receiver_state(and_first, "A") == ((("B", 1),), "X")
    assert receiver_state(or_first, "A") == ((("B", 0),), "Y")


@pytest.mark.parametrize("sequential, inputs, measured, side", [
    (FLOP, ["CLK", "D"], "D", (("CLK", 0),)),
    (FLOP, ["CLK", "D"], "CLK", (("D", 0),)),
    (RESET_FLOP, ["CLK", "D", "RESET_B"], "D", (("CLK", 0), ("RESET_B", 1))),
    (RESET_FLOP, ["CLK", "D", "RESET_B"], "CLK", (("D", 0), ("RESET_B", 1))),
    (RESET_FLOP, ["CLK", "D", "RESET_B"], "RESET_B", (("CLK", 0), ("D", 0))),
    (SCAN_FLOP, ["CLK", "D", "SCD", "SCE"], "SCD", (("CLK", 0), ("D", 0), ("SCE", 1))),
    (SCAN_FLOP, ["CLK", "D", "SCD", "SCE"], "SCE", (("CLK", 0), ("D", 0), ("SCD", 1))),
    (ENABLE_FLOP, ["CLK", "D", "DE"], "DE", (("CLK", 0), ("D", 1))),
    (LATCH, ["D", "GATE_N"], "D", (("GATE_N", 0),)),
    (LATCH, ["D", "GATE_N"], "GATE_N", (("D", 0),)),
    (CLOCK_GATE, ["CLK", "GATE", "SCE"], "GATE", (("CLK", 0), ("SCE", 0))),
    (CLOCK_GATE, ["CLK", "GATE", "SCE"], "CLK", (("GATE", 0), ("SCE", 0))),
])
def test_sequential_states(sequential, inputs, measured, side):
    facts = cell("seq", inputs, [("Q", sequential.variables[0])], sequential)
    assert receiver_state(facts, measured) == (side, sequential.variables[0])


def test_pin_that_switches_nothing_is_held_at_0():
    assert receiver_state(cell("diode", ["DIODE"]), "DIODE") == ((), NO_OUTPUT)
    assert receiver_state(cell("buf", ["A", "B"], [("Y", "A")]), "B") == ((("A", 0),), NO_OUTPUT)


def test_unknown_pin_and_garbled_function_are_refused():
    with pytest.raises(CharacteriseError, match="no input pin C"):
        receiver_state(cell("nand2", ["A", "B"], [("Y", "!(A&B)")]), "C")
    with pytest.raises(CharacteriseError, match="nand2 pin A.*pin 'Z'"):
        receiver_state(cell("nand2", ["A", "B"], [("Y", "!(A&Z)")]), "A")


def test_shipped_sequential_cells():
    cells = kit_cells("sky130A", ["sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__dlclkp_1"])
    flop, gate = cells["sky130_fd_sc_hd__dfrtp_1"], cells["sky130_fd_sc_hd__dlclkp_1"]
    assert flop.sequential == RESET_FLOP
    assert gate.sequential == Sequential("clock_gate", ("M0",), enable="!CLK", data_in="GATE")
    assert receiver_state(gate, "GATE") == ((("CLK", 0),), "M0")


# A LINEAR STAND-IN

STAND_IN = f"""\
.subckt stand_in A VDD VSS
R1 A n {RESISTANCE!r}
C1 n VSS {CAPACITANCE!r}
.ends
"""


def charge(ramp, volts, until):
    """Charge of the series RC up to a time on a straight ramp, in closed form."""
    tau = RESISTANCE * CAPACITANCE
    return CAPACITANCE * volts / ramp * (until - tau * (1.0 - math.exp(-until / tau)))


def stand_in(resistance):
    return STAND_IN.replace(repr(RESISTANCE), repr(resistance))


def stand_in_setup(tmp_path):
    (tmp_path / "header.spice").write_text("* no models\n")
    return Setup("stand-in", str(tmp_path / "header.spice"), "", (), {"VDD": "vdd", "VSS": "0"}, 1.2, 0.2, 0.8,
                 1.0, 0.5)


def test_linear_stand_in_gives_its_capacitance(tmp_path):
    setup = stand_in_setup(tmp_path)
    slews = np.array([20e-12, 200e-12])
    charges, transients = measure_cell("stand_in", cell("stand_in", ["A"]), setup, STAND_IN, slews)
    assert set(charges) == {("A", "rise"), ("A", "fall")} and transients >= 4
    for edge in ("rise", "fall"):
        for slew in slews:
            ramp = setup.ramp(slew)
            first = charge(ramp, 1.2, 0.5 * ramp) / 0.6
            second = (charge(ramp, 1.2, 0.8 * ramp) - charge(ramp, 1.2, 0.5 * ramp)) / 0.36
            assert charges[("A", edge)].capacitance(slew, setup, "stand-in") == pytest.approx(first, rel=2e-3)
            assert charges[("A", edge)].capacitance2(slew, setup, "stand-in") == pytest.approx(second, rel=2e-3)
    assert charges[("A", "rise")].capacitance2(200e-12, setup, "") == pytest.approx(CAPACITANCE, rel=0.01)


def settling_limit(setup, slew):
    """The stand-in's tau at which its mean current over the second half of FIRST_STOP past the ramp is
    exactly SETTLED of its peak, by bisection on the closed form."""
    ramp, volts = setup.ramp(slew), setup.vdd

    def excess(tau):
        peak = CAPACITANCE * volts / ramp * (1.0 - math.exp(-ramp / tau))
        late = peak * tau * (math.exp(-FIRST_STOP / (2.0 * tau)) - math.exp(-FIRST_STOP / tau))
        return late / (FIRST_STOP / 2.0) - SETTLED * peak

    low, high = 1e-12, FIRST_STOP
    for _ in range(100):
        middle = (low + high) / 2.0
        low, high = (middle, high) if excess(middle) < 0 else (low, middle)
    return low


@pytest.mark.parametrize("share, transients", [(0.95, 1), (1.05, 2)])
def test_run_is_doubled_just_past_the_settling_limit(tmp_path, share, transients):
    setup = stand_in_setup(tmp_path)
    tau = share * settling_limit(setup, 20e-12)
    facts = cell("stand_in", ["A"])
    with Circuit("stand_in", cell_deck(facts, setup, stand_in(tau / CAPACITANCE))) as circuit:
        *_, runs = run_receiver(circuit, "A", [], setup, "rise", 20e-12, FIRST_STOP, "stand_in")
    assert runs == transients


def test_run_that_never_settles_names_the_pin_and_edge(tmp_path):
    with pytest.raises(NgspiceError, match="stand_in A to no output, rise input, slew 0.02 ns: the input current .*not settled"):
        measure_cell("stand_in", cell("stand_in", ["A"]), stand_in_setup(tmp_path), stand_in(1e9), [20e-12, 40e-12])


def test_too_few_slews_and_a_tie_cell_are_refused():
    setup = Setup("stand-in", "header.spice", "", (), {"VDD": "vdd", "VSS": "0"}, 1.2, 0.2, 0.8, 1.0, 0.5)
    with pytest.raises(CharacteriseError, match="not two or more rising"):
        measure_cell("stand_in", cell("stand_in", ["A"]), setup, STAND_IN, [1e-10])
    with pytest.raises(CharacteriseError, match="not two or more rising"):
        measure_cell("stand_in", cell("stand_in", ["A"]), setup, STAND_IN, [2e-10, 1e-10])
    with pytest.raises(CharacteriseError, match="no input pin"):
        measure_cell("tie", cell("tie", [], [("HI", "1")]), setup, STAND_IN, [1e-10, 2e-10])


# CACHE

def test_cache_file_must_match(tmp_path):
    slews = np.array([1e-11, 1e-10])
    key = cache_key(STAND_IN, "* header\n", (), slews)
    good = {("A", edge): PinCharge(Arc("stand_in", "A", NO_OUTPUT), edge, slews, np.ones(2), np.ones(2), None,
                                   np.ones(2)) for edge in ("rise", "fall")}
    path = tmp_path / "stand_in.pickle"
    path.write_bytes(stored("stand_in", key, good, 4))
    assert set(read_cached(path, "stand_in", key, ["A"], slews)) == set(good)
    with pytest.raises(CharacteriseError, match="another key"):
        read_cached(path, "stand_in", "0" * 64, ["A"], slews)
    with pytest.raises(CharacteriseError, match="both edges"):
        read_cached(path, "stand_in", key, ["A", "B"], slews)
    with pytest.raises(CharacteriseError, match="garbled"):
        read_cached(path, "stand_in", key, ["A"], np.array([1e-11, 2e-10]))
    short = dict(good)
    short[("A", "fall")] = PinCharge(Arc("stand_in", "A", NO_OUTPUT), "fall", slews, np.ones(2), np.ones(2), None,
                                     np.array([1.0, np.nan]))
    path.write_bytes(stored("stand_in", key, short, 4))
    with pytest.raises(CharacteriseError, match="A fall is garbled"):
        read_cached(path, "stand_in", key, ["A"], slews)
    path.write_bytes(pickle.dumps({"cell": "stand_in"})[:-3])
    with pytest.raises(CharacteriseError, match="cannot be read"):
        read_cached(path, "stand_in", key, ["A"], slews)
    assert cache_key(STAND_IN + "* changed\n", "* header\n", (), slews) != key


# KIT CELLS

def check_sane(kit, charges, cell_name, pin_name, slews, setup):
    """C1 and C2 positive and within a factor of three of the kit Liberty's capacitance of the pin."""
    corner, _ = kit_liberty(kit)
    shipped = pin_loads(corner.path, [cell_name])[(cell_name, pin_name)].capacitance
    for edge in ("rise", "fall"):
        for values in (charges[(pin_name, edge)].threshold, charges[(pin_name, edge)].upper):
            assert np.all(np.sign(values) == (1 if edge == "rise" else -1))
        for slew in slews:
            for part in ("capacitance", "capacitance2"):
                value = getattr(charges[(pin_name, edge)], part)(slew, setup, cell_name)
                assert shipped / 3 < value < shipped * 3, (cell_name, pin_name, edge, slew, part, value, shipped)


@pytest.mark.parametrize("kit, cell_names", [
    ("sky130A", ["sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__conb_1"]),
    ("ihp-sg13g2", ["sg13g2_nor2_1"]),
])
def test_kit_cells_at_two_slews(tmp_path, kit, cell_names):
    slews = np.array([50e-12, 500e-12])
    messages = []
    found = receivers(kit, cell_names, folder=tmp_path, workers=2, slews=slews, log=messages.append)
    assert len(messages) == 1 and "measured" in messages[0]
    setup = simulation_files(kit, tmp_path / "receivers" / kit)[0].setup
    first = cell_names[0]
    check_sane(kit, found[first], first, "A", slews, setup)
    assert receiver_state(kit_cells(kit, [first])[first], "A")[0] == (("B", 1 if "nand" in first else 0),)
    if kit == "sky130A":
        flop = "sky130_fd_sc_hd__dfxtp_1"
        check_sane(kit, found[flop], flop, "D", slews, setup)
        assert found[flop][("D", "rise")].arc.side == (("CLK", 0),)
        assert found["sky130_fd_sc_hd__conb_1"] == {}

    # a second call reads the cache, and a garbled file is measured afresh
    messages.clear()
    again = receivers(kit, [first], folder=tmp_path, workers=1, slews=slews, log=messages.append)
    assert messages == []
    assert np.array_equal(again[first][("A", "rise")].threshold, found[first][("A", "rise")].threshold)
    path = next((tmp_path / "receivers" / kit).glob(f"*/{first}.*.pickle"))
    path.write_bytes(b"garbled")
    again = receivers(kit, [first], folder=tmp_path, workers=1, slews=slews, log=messages.append)
    assert "cannot be read" in messages[0] and "measured afresh" in messages[0]
    assert np.array_equal(again[first][("A", "fall")].upper, found[first][("A", "fall")].upper)


def test_slew_axis_follows_the_liberty_grid():
    axis = receiver_slew_axis("sky130A")
    assert axis[0] == pytest.approx(1e-12) and axis[-1] == pytest.approx(10e-9)
    assert np.all(np.diff(np.log(axis)) <= np.log(10 ** 0.5) + 1e-9)
