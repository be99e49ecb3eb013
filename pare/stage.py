import copy
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import brentq

from pare.drivers import CharacteriseError, whole_edge
from pare.reduce import reduce_tree, with_pin_capacitance
from pare.step import ramp_slopes, step_response

CEFF_RTOL = 1e-3          # each effective capacitance to 0.1%
RECEIVER_RTOL = 1e-3      # receiver capacitances at their sinks' slews to 0.1%
ITERATIONS = 50
UPPER = 0.9               # Ceff2 matches the charge from 50% to 90% of the swing
LAST = 0.98               # share of the swing past which the pin waveform is an exponential
PIN_RESISTANCE = 1e-9     # ohm, the driver pin's link to the ideal source when the pin waveform drives the tree
SAMPLES = 256             # points on which a response is searched for its crossings
CROSSING_TOL = 1e-16      # s, each crossing is refined to this


class StageError(ValueError):
    pass


@dataclass(frozen=True)
class Crossing:
    delay: float          # s, from the driver input's delay threshold
    slew: float           # s, between the slew thresholds, over the derate


@dataclass
class Stage:
    net: str
    output_edge: str
    slew: float           # s, at the driver input
    ceff1: float          # F, charge to the 50% crossing
    ceff2: float          # F, charge from 50% to 90%
    total: float          # F, wire and receivers
    pi: object
    corners: np.ndarray   # s, the driver pin's waveform
    values: np.ndarray    # share of the swing
    pin: Crossing
    sinks: dict = field(default_factory=dict)       # sink -> Crossing through its two-pole model
    exact: dict = field(default_factory=dict)       # sink -> Crossing through the full tree
    receivers: dict = field(default_factory=dict)   # sink -> F at its own slew
    iterations: int = 0


# WAVEFORMS

def ramp_sum(corners, values, times, lag):
    """Response to a piecewise-linear waveform of a system whose ramp response, past its lag, is
    t - lag(t): sum over the corners of slope change times that ramp response."""
    slopes = ramp_slopes(corners, values)
    after = np.maximum(np.atleast_1d(times)[:, None] - np.asarray(corners)[None, :], 0.0)
    return (after - lag(after)) @ slopes


def pwl(corners, values, times):
    return np.interp(times, corners, values, left=0.0, right=values[-1])


def one_pole(corners, values, times, tau):
    """The waveform through a single pole of time constant tau (the far capacitor behind r_pi)."""
    if tau == 0.0:
        return pwl(corners, values, times)
    return ramp_sum(corners, values, times, lambda after: -tau * np.expm1(-after / tau))


def through_load(load, corners, values, times):
    """The pin waveform through a load's model: the pin itself, one pole or two poles."""
    if load.kind == "pin":
        return pwl(corners, values, times)
    poles, residues = np.array(load.poles), np.array(load.residues)

    # ramp response t - lag(t), with lag = t - sum r / p ((exp(p t) - 1) / p - t) and sum r / p = -1
    def lag(after):
        terms = (residues / poles)[None, None, :] * (np.expm1(after[:, :, None] * poles) / poles - after[:, :, None])
        return after - terms.sum(axis=2)
    return ramp_sum(corners, values, times, lag)


def crossings_of(response, end, levels, where, sampled=None):
    """First time each level is reached by a rising response, searched on a grid to end and refined."""
    times = np.linspace(0.0, end, SAMPLES)
    sampled = response(times) if sampled is None else sampled
    found = []
    for level in levels:
        above = np.flatnonzero(sampled >= level)
        if above.size == 0:
            raise StageError(f"{where} does not reach {level:.3g} of the swing by {end * 1e9:.4g} ns")
        k = int(above[0])
        if k == 0:
            found.append(times[0])
            continue
        found.append(brentq(lambda t: float(response(np.array([t]))[0]) - level, times[k - 1], times[k],
                            xtol=CROSSING_TOL, rtol=1e-10))
    return found


def edge_figures(response, start, end, setup, where, sampled=None):
    """Delay and slew of a response, sampled beforehand on SAMPLES points from start to end if given."""
    low, middle, high = crossings_of(lambda t: response(t + start), end - start,
                                     (setup.slew_lower, setup.delay_threshold, setup.slew_upper), where, sampled)
    return Crossing(start + middle, (high - low) / setup.slew_derate)


# EFFECTIVE CAPACITANCE

def far_voltage(pi, corners, values, times):
    return one_pole(corners, values, np.atleast_1d(times), pi.r_pi * pi.c_far)


def joined(lower, upper):
    """The waveform of the lower table up to 50% and of the upper table above it, shifted to join at 50%."""
    (low_t, low_v), (high_t, high_v) = lower, upper
    half_low = np.interp(0.5, low_v, low_t)
    half_high = np.interp(0.5, high_v, high_t)
    below = low_v < 0.5
    above = high_v > 0.5
    return (np.concatenate([low_t[below], [half_low], high_t[above] - half_high + half_low]),
            np.concatenate([low_v[below], [0.5], high_v[above]]))


def effective_capacitances(table, slew, pi, where):
    """Ceff1 by the charge to the 50% crossing and Ceff2 by the charge from 50% to 90%, each to 0.1%,
    and the pin waveform that joins the two tables' edges at 50%."""
    ceff1 = pi.total
    for count in range(ITERATIONS):
        corners, values = table.pin_waveform(slew, ceff1, where)
        half = float(np.interp(0.5, values, corners))
        charge = pi.c_near * 0.5 + pi.c_far * float(far_voltage(pi, corners, values, half)[0])
        moved, ceff1 = abs(charge / 0.5 - ceff1), charge / 0.5
        if moved <= CEFF_RTOL * ceff1:
            break
    else:
        raise StageError(f"{where}: Ceff1 has not settled in {ITERATIONS} steps")
    lower = table.pin_waveform(slew, ceff1, where)

    ceff2 = ceff1
    for _ in range(ITERATIONS):
        corners, values = joined(lower, table.pin_waveform(slew, ceff2, where))
        half, upper = (float(np.interp(level, values, corners)) for level in (0.5, UPPER))
        far = far_voltage(pi, corners, values, np.array([half, upper]))
        charge = pi.c_near * (UPPER - 0.5) + pi.c_far * float(far[1] - far[0])
        moved, ceff2 = abs(charge / (UPPER - 0.5) - ceff2), charge / (UPPER - 0.5)
        if moved <= CEFF_RTOL * ceff2:
            break
    else:
        raise StageError(f"{where}: Ceff2 has not settled in {ITERATIONS} steps")
    return ceff1, ceff2, joined(lower, table.pin_waveform(slew, ceff2, where))


# STAGE

def pin_driven(tree):
    """The tree with its driver pin held by the source: no charge on the pin, a negligible link to it."""
    driven = copy.copy(tree)
    driven.resistance = np.array(tree.resistance, dtype=float)
    driven.capacitance = np.array(tree.capacitance, dtype=float)
    driven.resistance[1] = PIN_RESISTANCE
    driven.capacitance[1] = 0.0
    return driven


def run_stage(tree, table, charges, slew, setup, exact=True):
    """The stage of a net at one input slew and output edge.

    tree is the net's RC tree with no receiver on it, table the driver arc's edge table of that output
    edge, and charges the PinCharge of each sink's receiver on that edge. Each receiver's capacitance
    is taken at its sink's own slew, found by iteration.
    """
    where = f"net {tree.net}"
    sinks = [tree.names[i] for i in tree.sinks]
    if set(charges) != set(sinks):
        raise StageError(f"{where}: receivers {sorted(charges)} do not match the sinks {sorted(sinks)}")
    try:
        slews = dict.fromkeys(sinks, float(table.transition_at(slew, tree.capacitance.sum(), setup, where)))
    except CharacteriseError as error:
        raise StageError(str(error)) from None
    caps = {}
    for count in range(1, ITERATIONS + 1):
        try:
            new = {sink: charges[sink].capacitance(slews[sink], setup, f"{where}, sink {sink}") for sink in sinks}
        except CharacteriseError as error:
            raise StageError(str(error)) from None
        settled = caps and all(abs(new[sink] - caps[sink]) <= RECEIVER_RTOL * new[sink] for sink in sinks)
        caps = new
        loaded = with_pin_capacitance(tree, caps)
        reduction = reduce_tree(loaded)
        try:
            ceff1, ceff2, (corners, values) = effective_capacitances(table, slew, reduction.pi, where)
        except CharacteriseError as error:
            raise StageError(str(error)) from None
        # every sink reaches 80% well within ten times its Elmore delay past the pin's 98%
        end = float(np.interp(LAST, values, corners)) + 10.0 * max(load.elmore for load in reduction.loads)
        start = corners[0]
        figures = {load.name: edge_figures(lambda t, load=load: through_load(load, corners, values, t), start, end,
                                           setup, f"{where}, sink {load.name}")
                   for load in reduction.loads}
        slews = {sink: figures[sink].slew for sink in sinks}
        if settled:
            break
    else:
        raise StageError(f"{where}: the receiver capacitances have not settled in {ITERATIONS} steps")

    pin = edge_figures(lambda t: pwl(corners, values, t), start, end, setup, f"{where}, driver pin")
    stage = Stage(tree.net, table.output_edge, slew, ceff1, ceff2, reduction.pi.total, reduction.pi, corners, values,
                  pin, figures, {}, caps, count)
    if exact:
        response = step_response(pin_driven(loaded))
        nodes = [loaded.names.index(sink) for sink in sinks]
        sampled = response.pwl_voltage(corners, values, np.linspace(start, end, SAMPLES), nodes)
        for sink, node, row in zip(sinks, nodes, sampled):
            stage.exact[sink] = edge_figures(
                lambda t, node=node: response.pwl_voltage(corners, values, t, [node])[0], start, end, setup,
                f"{where}, sink {sink} through the tree", row)
    return stage
