import copy
from dataclasses import dataclass, field

import numpy as np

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
LOAD_SAMPLES = 64         # points on which the loads' models are searched, each a sum of rising exponentials
CROSSING_TOL = 1e-16      # s, each crossing is refined to this
CROSSING_STEPS = 100
EQUIVALENT_LEVELS = (0.6, 0.9)   # sink levels that the paths' equivalent slews read beside the thresholds


class StageError(ValueError):
    pass


@dataclass(frozen=True)
class Crossing:
    delay: float          # s, from the driver input's delay threshold
    slew: float           # s, between the slew thresholds, over the derate
    levels: dict = field(default_factory=dict, compare=False)   # share of the swing -> s, as delay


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
    receivers: dict = field(default_factory=dict)   # sink -> C1 in F at its own slew
    receivers2: dict = field(default_factory=dict)  # sink -> C2 in F at its own slew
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
    """First time each level is reached by a rising response, searched on a grid to end and refined by
    the Illinois method, every level of the response at once."""
    times = np.linspace(0.0, end, SAMPLES)
    sampled = response(times) if sampled is None else np.asarray(sampled, dtype=float)
    found = row_crossings(lambda guess, rows: response(guess), times, sampled[None, :], levels,
                          lambda row: where)
    return list(found[0])


def row_crossings(response, times, sampled, levels, where):
    """First time each level is reached by each row of rising responses sampled on a shared grid, refined
    by the Illinois method for every row and level at once.

    response(guess, rows) gives row rows[i] at time guess[i], and where(row) names a row in an error.
    Returns an array of (rows, levels).
    """
    levels = np.asarray(levels, dtype=float)
    count = sampled.shape[0]
    rows, targets = np.repeat(np.arange(count), levels.size), np.tile(levels, count)
    above = sampled[rows] >= targets[:, None]
    missing = np.flatnonzero(~above.any(axis=1))
    if missing.size:
        raise StageError(f"{where(rows[missing[0]])} does not reach {targets[missing[0]]:.3g} of the swing by "
                         f"{times[-1] * 1e9:.4g} ns")
    first = above.argmax(axis=1)
    found = times[first].copy()
    todo = np.flatnonzero(first > 0)
    low, high = times[first[todo] - 1], times[first[todo]]
    f_low = sampled[rows[todo], first[todo] - 1] - targets[todo]
    f_high = sampled[rows[todo], first[todo]] - targets[todo]
    last_side = np.zeros(todo.size, dtype=int)
    previous = high.copy()
    for _ in range(CROSSING_STEPS):
        if todo.size == 0:
            return found.reshape(count, levels.size)
        guess = np.clip(high - f_high * (high - low) / (f_high - f_low), low, high)
        value = response(guess, rows[todo]) - targets[todo]
        below = value < 0.0

        # Illinois: the end that stays twice running has its value halved
        f_high = np.where(below & (last_side == -1), 0.5 * f_high, f_high)
        f_low = np.where(~below & (last_side == 1), 0.5 * f_low, f_low)
        low, f_low = np.where(below, guess, low), np.where(below, value, f_low)
        high, f_high = np.where(below, high, guess), np.where(below, f_high, value)
        last_side = np.where(below, -1, 1)

        settled = (value == 0.0) | (np.abs(guess - previous) <= CROSSING_TOL + 1e-10 * guess) | \
            (high - low <= CROSSING_TOL + 1e-10 * guess)
        found[todo[settled]] = guess[settled]
        keep = ~settled
        todo, low, high, f_low, f_high = todo[keep], low[keep], high[keep], f_low[keep], f_high[keep]
        last_side, previous = last_side[keep], guess[keep]
    raise StageError(f"{where(rows[todo[0]])}: a crossing has not settled in {CROSSING_STEPS} steps")


class LoadResponses:
    """The pin waveform through every load's model at once: a pin passes it, and a load of poles p with
    residues r gives the ramp response sum r / p ((exp(p t) - 1) / p - t) past each corner."""

    def __init__(self, loads, corners, values):
        self.corners = np.asarray(corners, dtype=float)
        self.slopes = ramp_slopes(corners, values)
        width = max([len(load.poles) for load in loads if load.kind != "pin"], default=1)
        self.poles = np.full((len(loads), width), -1.0)     # a pole with no residue adds nothing
        self.weights = np.zeros((len(loads), width))         # residue over pole
        self.direct = np.array([1.0 if load.kind == "pin" else 0.0 for load in loads])
        for i, load in enumerate(loads):
            if load.kind != "pin":
                poles = np.asarray(load.poles, dtype=float)
                self.poles[i, :poles.size] = poles
                self.weights[i, :poles.size] = np.asarray(load.residues, dtype=float) / poles

    def ramps(self, after, poles, weights, direct):
        terms = weights * (np.expm1(after[..., None] * poles) / poles - after[..., None])
        return direct * after + terms.sum(axis=-1)

    def sampled(self, times):
        """Every load at every time, as (loads, times)."""
        after = np.maximum(np.asarray(times, dtype=float)[:, None] - self.corners[None, :], 0.0)
        ramps = self.ramps(after[None], self.poles[:, None, None, :], self.weights[:, None, None, :],
                           self.direct[:, None, None])
        return ramps @ self.slopes

    def __call__(self, times, rows):
        """Load rows[i] at times[i]."""
        after = np.maximum(np.asarray(times, dtype=float)[:, None] - self.corners[None, :], 0.0)
        ramps = self.ramps(after, self.poles[rows][:, None, :], self.weights[rows][:, None, :],
                           self.direct[rows][:, None])
        return ramps @ self.slopes


def load_level_times(loads, corners, values, start, end, levels, where):
    """Time at which the pin waveform through each load first reaches each level, {load name: {level: s}}."""
    responses = LoadResponses(loads, corners, values)
    times = np.linspace(0.0, end - start, LOAD_SAMPLES)
    found = row_crossings(lambda guess, rows: responses(guess + start, rows), times,
                          responses.sampled(times + start), levels,
                          lambda row: f"{where}, sink {loads[row].name}")
    return {load.name: {level: start + time for level, time in zip(levels, row)}
            for load, row in zip(loads, found)}


def sink_levels(setup):
    """Shares of the swing at which a sink is measured: the thresholds of delay and slew and those that
    the equivalent slews of a path read."""
    return tuple(sorted({setup.slew_lower, setup.delay_threshold, setup.slew_upper, *EQUIVALENT_LEVELS}))


def level_times(response, start, end, levels, where, sampled=None):
    """Time at which a rising response first reaches each level, sampled beforehand on SAMPLES points from
    start to end if given."""
    found = crossings_of(lambda t: response(t + start), end - start, levels, where, sampled)
    return {level: start + time for level, time in zip(levels, found)}


def crossing_at(times, setup):
    """Delay and slew of an edge from the times of its levels."""
    return Crossing(times[setup.delay_threshold],
                    (times[setup.slew_upper] - times[setup.slew_lower]) / setup.slew_derate, dict(times))


def edge_figures(response, start, end, setup, where, sampled=None):
    """Delay and slew of a response, sampled beforehand on SAMPLES points from start to end if given."""
    return crossing_at(level_times(response, start, end, sink_levels(setup), where, sampled), setup)


def joined_figures(lower, upper, setup):
    """An edge that follows the lower level times up to the delay threshold and the upper ones above it,
    shifted so that the two meet there."""
    middle = setup.delay_threshold
    shift = lower[middle] - upper[middle]
    times = {level: time for level, time in lower.items() if level <= middle}
    times |= {level: time + shift for level, time in upper.items() if level > middle}
    return crossing_at(times, setup)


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


def effective_capacitances(table, slew, pi, where, upper_pi=None):
    """Ceff1 by the charge into pi to the 50% crossing and Ceff2 by the charge into upper_pi (pi if not
    given) from 50% to 90%, each to 0.1%, and the pin waveform that joins the two tables' edges at 50%."""
    upper_pi = pi if upper_pi is None else upper_pi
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
        far = far_voltage(upper_pi, corners, values, np.array([half, upper]))
        charge = upper_pi.c_near * (UPPER - 0.5) + upper_pi.c_far * float(far[1] - far[0])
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
    edge, and charges the PinCharge of each sink's receiver on that edge. Each receiver loads its sink
    with C1 up to the sink's delay threshold and with C2 past it, both taken at the sink's own slew,
    found by iteration. The lower part of every waveform comes from the net loaded with C1 at every sink
    and the upper part from the net loaded with C2, joined at the delay threshold.
    """
    where = f"net {tree.net}"
    sinks = [tree.names[i] for i in tree.sinks]
    if set(charges) != set(sinks):
        raise StageError(f"{where}: receivers {sorted(charges)} do not match the sinks {sorted(sinks)}")
    # the first guess of the sink slews takes the wire alone, or the table's least load where the wire is less
    first = max(tree.capacitance.sum(), float(np.min(getattr(table, "loads", [0.0]))))
    try:
        slews = dict.fromkeys(sinks, float(table.transition_at(slew, first, setup, where)))
    except CharacteriseError as error:
        raise StageError(str(error)) from None
    levels = sink_levels(setup)
    below = tuple(level for level in levels if level <= setup.delay_threshold)
    above = tuple(level for level in levels if level >= setup.delay_threshold)
    caps = {}
    for count in range(1, ITERATIONS + 1):
        try:
            new = {sink: (charges[sink].capacitance(slews[sink], setup, f"{where}, sink {sink}"),
                          charges[sink].capacitance2(slews[sink], setup, f"{where}, sink {sink}")) for sink in sinks}
        except CharacteriseError as error:
            raise StageError(str(error)) from None
        settled = caps and all(abs(new[sink][k] - caps[sink][k]) <= RECEIVER_RTOL * new[sink][k]
                               for sink in sinks for k in (0, 1))
        caps = new
        lower_tree = with_pin_capacitance(tree, {sink: pair[0] for sink, pair in caps.items()})
        upper_tree = with_pin_capacitance(tree, {sink: pair[1] for sink, pair in caps.items()})
        lower, upper = reduce_tree(lower_tree), reduce_tree(upper_tree)
        try:
            ceff1, ceff2, (corners, values) = effective_capacitances(table, slew, lower.pi, where, upper.pi)
        except CharacteriseError as error:
            raise StageError(str(error)) from None
        # every sink reaches 90% well within ten times its Elmore delay past the pin's 98%
        end = float(np.interp(LAST, values, corners)) + 10.0 * max(load.elmore for load in upper.loads)
        start = corners[0]
        lower_times = load_level_times(lower.loads, corners, values, start, end, below, where)
        upper_times = load_level_times(upper.loads, corners, values, start, end, above, where)
        figures = {name: joined_figures(lower_times[name], upper_times[name], setup) for name in lower_times}
        slews = {sink: figures[sink].slew for sink in sinks}
        if settled:
            break
    else:
        raise StageError(f"{where}: the receiver capacitances have not settled in {ITERATIONS} steps")

    pin = edge_figures(lambda t: pwl(corners, values, t), start, end, setup, f"{where}, driver pin")
    stage = Stage(tree.net, table.output_edge, slew, ceff1, ceff2, lower.pi.total, lower.pi, corners, values,
                  pin, figures, {}, {sink: pair[0] for sink, pair in caps.items()},
                  {sink: pair[1] for sink, pair in caps.items()}, count)
    if exact:
        found = []
        for loaded, part in ((lower_tree, below), (upper_tree, above)):
            response = step_response(pin_driven(loaded))
            nodes = [loaded.names.index(sink) for sink in sinks]
            sampled = response.pwl_voltage(corners, values, np.linspace(start, end, SAMPLES), nodes)
            found.append({sink: level_times(lambda t, node=node: response.pwl_voltage(corners, values, t, [node])[0],
                                            start, end, part, f"{where}, sink {sink} through the tree", row)
                          for sink, node, row in zip(sinks, nodes, sampled)})
        stage.exact = {sink: joined_figures(found[0][sink], found[1][sink], setup) for sink in sinks}
    return stage
