import itertools
import re
from dataclasses import dataclass, field

import numpy as np

from pare.ngspice import Circuit, NgspiceError, crossing

LEVELS = np.arange(1, 50) / 50.0      # 2%, 4% ... 98% of the swing
RECEIVER_LOAD = 2e-15                 # F at a receiver's output, as in the reference runs
GMIN = 1e-16                         # S, also in the cells configurations' [spice] options
ABSTOL = 1e-16                       # A
EDGE_STEPS = 300                      # least steps over the input ramp and the output's 2% to 98% edge
OUTPUT_STEPS = 70                     # least steps over the output's 2% to 98% edge alone
STOP_MARGIN = 1.2                     # run length over the last settling time, scaled by the loads' ratio
SETTLED = 0.002                       # share of the swing left at the end of a run
TRIES = 8                             # run lengths, each twice the last
FIRST_STOP = 0.2e-9                   # s past the input ramp for the first load of a sweep


class CharacteriseError(ValueError):
    pass


# ARCS

@dataclass(frozen=True)
class Arc:
    cell: str
    pin: str
    output: str
    side: tuple = ()      # (pin, 0 or 1) held on the other inputs
    drives_nets: bool = field(default=True, compare=False)   # False: a side state for the Liberty alone

    @property
    def state(self):
        return " ".join(f"{pin}={level}" for pin, level in self.side)

    @property
    def name(self):
        return f"{self.cell} {self.pin} to {self.output}" + (f" ({self.state})" if self.side else "")

    def when(self):
        return when_text(self.side)


def when_text(side):
    """Liberty's form of a side state, as when wants it."""
    return "&".join(pin if level else f"!{pin}" for pin, level in side)


ARCS = {
    "sky130A": [
        Arc("sky130_fd_sc_hd__clkbuf_4", "A", "X"),
        Arc("sky130_fd_sc_hd__nor2_2", "A", "Y", (("B", 0),)),
        Arc("sky130_fd_sc_hd__nor2_2", "B", "Y", (("A", 0),)),
        Arc("sky130_fd_sc_hd__o21ai_1", "A1", "Y", (("A2", 0), ("B1", 1))),
        Arc("sky130_fd_sc_hd__o21ai_1", "A2", "Y", (("A1", 0), ("B1", 1))),
        Arc("sky130_fd_sc_hd__o21ai_1", "B1", "Y", (("A1", 1), ("A2", 0))),
        Arc("sky130_fd_sc_hd__o21ai_1", "B1", "Y", (("A1", 0), ("A2", 1))),
        Arc("sky130_fd_sc_hd__o21ai_1", "B1", "Y", (("A1", 1), ("A2", 1)), drives_nets=False),
        Arc("sky130_fd_sc_hd__inv_1", "A", "Y"),
    ],
    "ihp-sg13g2": [
        Arc("sg13g2_buf_8", "A", "X"),
        Arc("sg13g2_nand2b_1", "A_N", "Y", (("B", 1),)),
        Arc("sg13g2_nand2b_1", "B", "Y", (("A_N", 0),)),
        Arc("sg13g2_mux2_1", "A0", "X", (("A1", 0), ("S", 0))),
        Arc("sg13g2_mux2_1", "A0", "X", (("A1", 1), ("S", 0)), drives_nets=False),
        Arc("sg13g2_mux2_1", "A1", "X", (("A0", 0), ("S", 1))),
        Arc("sg13g2_mux2_1", "A1", "X", (("A0", 1), ("S", 1)), drives_nets=False),
        Arc("sg13g2_mux2_1", "S", "X", (("A0", 0), ("A1", 1))),
        Arc("sg13g2_mux2_1", "S", "X", (("A0", 1), ("A1", 0))),
        Arc("sg13g2_inv_1", "A", "Y"),
        Arc("sg13g2_nand2_1", "A", "Y", (("B", 1),)),
        Arc("sg13g2_nand2_1", "B", "Y", (("A", 1),)),
    ],
}
INVERTERS = {"sky130A": "sky130_fd_sc_hd__inv_1", "ihp-sg13g2": "sg13g2_inv_1"}


def kit_arcs(kit_name):
    if kit_name not in ARCS:
        raise CharacteriseError(f"kit {kit_name!r} has no arcs; kits are {', '.join(ARCS)}")
    return ARCS[kit_name]


# LIBERTY FUNCTIONS

TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_][A-Za-z0-9_]*)|(?P<op>[!()&|+^*'])|(?P<const>[01]))")


def evaluate(function, values):
    """Value (0 or 1) of a Liberty function such as "!((A1|A2)&B1)" at the given pin values."""
    tokens, position, text = [], 0, function.strip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            raise CharacteriseError(f"function {function!r}: cannot read {text[position:]!r}")
        tokens.append(match.group("name") or match.group("op") or match.group("const"))
        position = match.end()
        while position < len(text) and text[position].isspace():
            position += 1

    def expression(k):      # or, xor
        left, k = term(k)
        while k < len(tokens) and tokens[k] in "|+^":
            op = tokens[k]
            right, k = term(k + 1)
            left = left ^ right if op == "^" else left | right
        return left, k

    def term(k):            # and, written as &, * or juxtaposition
        left, k = factor(k)
        while k < len(tokens) and (tokens[k] in "&*" or tokens[k] not in "|+^)'"):
            k += tokens[k] in "&*"
            right, k = factor(k)
            left &= right
        return left, k

    def factor(k):
        if k >= len(tokens):
            raise CharacteriseError(f"function {function!r} ends early")
        token = tokens[k]
        if token == "!":
            value, k = factor(k + 1)
            value ^= 1
        elif token == "(":
            value, k = expression(k + 1)
            if k >= len(tokens) or tokens[k] != ")":
                raise CharacteriseError(f"function {function!r} has an unclosed parenthesis")
            k += 1
        elif token in ("0", "1"):
            value, k = int(token), k + 1
        elif token in values:
            value, k = int(values[token]), k + 1
        else:
            raise CharacteriseError(f"function {function!r}: pin {token!r} has no value")
        while k < len(tokens) and tokens[k] == "'":
            value, k = value ^ 1, k + 1
        return value, k

    value, end = expression(0)
    if end != len(tokens):
        raise CharacteriseError(f"function {function!r}: unexpected {tokens[end]!r}")
    return value


def arc_sense(arc, function):
    """positive_unate or negative_unate; an arc whose side state does not pass the pin is an error."""
    side = dict(arc.side)
    low, high = evaluate(function, side | {arc.pin: 0}), evaluate(function, side | {arc.pin: 1})
    if low == high:
        raise CharacteriseError(f"{arc.name}: the side state holds {arc.output} at {low}")
    return "positive_unate" if high else "negative_unate"


# DECKS

DECK = """* {cell} {pin} to {output}
.include {header}
.include {netlist}
VVDD vdd 0 {vdd!r}
{sides}
VIN in 0 pwl(0 0 1e-09 0)
X1 {ports} {cell}
CLOAD out 0 1e-15
.end
"""

def subckt_ports(netlist_text, cell):
    for line in netlist_text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            return words[2:]
    raise CharacteriseError(f"the netlist has no .subckt {cell}")


def port_nodes(ports, supplies, inputs, output, out="out"):
    nodes = []
    for port in ports:
        if port in supplies:
            nodes.append("vdd" if supplies[port] == "vdd" else "0")
        elif port == output:
            nodes.append(out)
        elif port in inputs:
            nodes.append(inputs[port])
        else:
            raise CharacteriseError(f"port {port} is neither a supply, an input nor the output {output}")
    return " ".join(nodes)


def arc_deck(arc, setup, netlist_text):
    ports = subckt_ports(netlist_text, arc.cell)
    inputs = {arc.pin: "in"} | {pin: f"side_{pin.lower()}" for pin, _ in arc.side}
    sides = "\n".join(f"V{pin} side_{pin.lower()} 0 {setup.vdd if level else 0.0!r}" for pin, level in arc.side)
    return DECK.format(cell=arc.cell, pin=arc.pin, output=arc.output, header=setup.header, netlist=setup.netlist,
                       vdd=setup.vdd, sides=sides, ports=port_nodes(ports, setup.supplies, inputs, arc.output))


# SETUP

@dataclass(frozen=True)
class Setup:
    kit: str
    header: str           # path of the model header
    netlist: str          # path of the cells' netlists
    init: tuple           # ngspice start-up lines
    supplies: dict        # supply port -> "vdd" or "0"
    vdd: float            # V
    slew_lower: float     # share of the swing, 0.2
    slew_upper: float
    slew_derate: float
    delay_threshold: float     # share of the swing at which delays are taken, 0.5

    def ramp(self, slew):
        """Full length of a straight input ramp whose slew, between the thresholds, is `slew`."""
        return slew * self.slew_derate / (self.slew_upper - self.slew_lower)

    def level_index(self, share):
        index = int(round(share * 50)) - 1
        if not 0 <= index < len(LEVELS) or abs(LEVELS[index] - share) > 1e-12:
            raise CharacteriseError(f"threshold {share * 100:g}% is not one of the stored 2% levels")
        return index


# RESULTS

# INTERPOLATION

UNITS = {"slew": (1e-9, "ns"), "load": (1e-15, "fF")}


def bracket(grid, value, what):
    """(low, high, fraction) of the interval of an increasing grid that holds value.

    A value on the last point falls in the last interval. A value outside the grid is an error,
    never an extrapolation.
    """
    grid = np.asarray(grid, dtype=float)
    if grid.ndim != 1 or grid.size < 2 or np.any(np.diff(grid) <= 0):
        raise CharacteriseError(f"{what} grid {list(grid)} is not increasing")
    if not grid[0] <= value <= grid[-1]:
        scale, unit = UNITS.get(what.split()[-1], (1.0, ""))
        raise CharacteriseError(f"{what} {value / scale:.6g}{' ' + unit if unit else ''} is outside the table, "
                                f"{grid[0] / scale:.6g} to {grid[-1] / scale:.6g}{' ' + unit if unit else ''}")
    high = min(int(np.searchsorted(grid, value, side="right")), grid.size - 1)
    return high - 1, high, (value - grid[high - 1]) / (grid[high] - grid[high - 1])


def interpolate(slews, loads, values, slew, load, what=""):
    """Bilinear in slew and load over values[slew, load, ...]."""
    i, k, u = bracket(slews, slew, f"{what} slew")
    j, m, w = bracket(loads, load, f"{what} load")
    return ((1 - u) * (1 - w) * values[i, j] + u * (1 - w) * values[k, j]
            + (1 - u) * w * values[i, m] + u * w * values[k, m])


@dataclass
class EdgeTable:
    arc: Arc
    input_edge: str       # "rise" or "fall" at the input pin
    output_edge: str
    slews: np.ndarray     # s, input slew between the thresholds
    loads: np.ndarray     # F
    crossings: np.ndarray  # s, (slews, loads, levels) from the input's delay threshold
    energy: np.ndarray    # J, (slews, loads) from the supply, less leakage and the load's C V^2
    runs: int = 0

    def delay(self, setup):
        return self.crossings[:, :, setup.level_index(setup.delay_threshold)]

    def transition(self, setup):
        lower = self.crossings[:, :, setup.level_index(setup.slew_lower)]
        upper = self.crossings[:, :, setup.level_index(setup.slew_upper)]
        return (upper - lower) / setup.slew_derate

    def waveform(self, slew, load):
        """Crossing times of the 2% ... 98% levels from the input's delay threshold, between grid points."""
        return interpolate(self.slews, self.loads, self.crossings, slew, load, self.arc.name)

    def transition_at(self, slew, load, setup, where):
        """20/80 output slew at a slew and load between grid points."""
        try:
            crossings = self.waveform(slew, load)
        except CharacteriseError as error:
            raise CharacteriseError(f"{where}: {error}") from None
        return (crossings[setup.level_index(setup.slew_upper)]
                - crossings[setup.level_index(setup.slew_lower)]) / setup.slew_derate

    def pin_waveform(self, slew, load, where):
        """The output edge at a slew and load as (times, shares of the swing), from 0 to 1 - 1e-6."""
        try:
            return whole_edge(self.waveform(slew, load))
        except CharacteriseError as error:
            raise CharacteriseError(f"{where}: {error}") from None


TAIL_POINTS = 28          # above 98%, points every half time constant, to 0.02 exp(-14) of the swing


def whole_edge(crossings):
    """The stored 2% ... 98% crossings with both ends: below 2% the 2% to 4% slope carried back to 0,
    above 98% an exponential whose time constant is the 96% to 98% segment's."""
    crossings = np.asarray(crossings, dtype=float)
    if crossings.shape != LEVELS.shape or np.any(np.diff(crossings) <= 0):
        raise CharacteriseError("an edge's crossings must rise through every stored level")
    step = crossings[1] - crossings[0]
    tau = crossings[-1] - crossings[-2]
    tail = np.arange(1, TAIL_POINTS + 1) * 0.5
    times = np.concatenate([[crossings[0] - step], crossings, crossings[-1] + tau * tail])
    shares = np.concatenate([[0.0], LEVELS, 1.0 - (1.0 - LEVELS[-1]) * np.exp(-tail)])
    return times, shares


@dataclass
class PinCharge:
    arc: Arc
    input_edge: str
    slews: np.ndarray      # s, the table's slews and those past them that receivers need
    threshold: np.ndarray  # C delivered until the input reaches the delay threshold
    full: np.ndarray       # C delivered over the whole run
    crossings: np.ndarray = None   # s, (slews, levels) of the output into RECEIVER_LOAD, from the input's threshold
    upper: np.ndarray = None       # C delivered from the delay threshold to the slew's far threshold

    def capacitance(self, slew, setup, where):
        """C1: charge up to the delay threshold over the threshold voltage at an input slew, linear between
        slews."""
        return abs(self.at(self.threshold, slew, where, "charge to the delay threshold")) / \
            (setup.delay_threshold * setup.vdd)

    def capacitance2(self, slew, setup, where):
        """C2: charge from the delay threshold to the slew's far threshold over that part of the swing, both
        counted in the transition's own progress (50% to 80% of the swing from where it starts)."""
        return abs(self.at(self.upper, slew, where, "charge past the delay threshold")) / \
            ((setup.slew_upper - setup.delay_threshold) * setup.vdd)

    def receiver_crossings(self, slew, where):
        """Output crossings of the 2% ... 98% levels into RECEIVER_LOAD at an input slew."""
        return self.at(self.crossings, slew, where, "receiver's output crossings")

    def at(self, values, slew, where, what="charge"):
        name = f"{self.arc.name} pin {self.arc.pin}"
        if values is None:
            raise CharacteriseError(f"{where}: {name} has no {what}")
        values = np.asarray(values, dtype=float)
        if values.shape[:1] != np.shape(self.slews) or not np.all(np.isfinite(values)):
            raise CharacteriseError(f"{where}: {name} {what} is garbled, {values.shape[:1]} entries for "
                                    f"{np.size(self.slews)} slews or a value that is not finite")
        try:
            i, k, u = bracket(self.slews, slew, f"{name} slew")
        except CharacteriseError as error:
            raise CharacteriseError(f"{where}: {error}") from None
        return (1 - u) * values[i] + u * values[k]


@dataclass
class ArcResult:
    arc: Arc
    sense: str
    tables: dict = field(default_factory=dict)    # output edge -> EdgeTable
    charges: dict = field(default_factory=dict)   # input edge -> PinCharge
    leakage: dict = field(default_factory=dict)   # supply current by input state


# MEASUREMENT

def number(value):
    """A value for an ngspice command line, which takes a misspelt number without a word."""
    value = float(value)
    if not np.isfinite(value):
        raise CharacteriseError(f"{value} cannot go into an ngspice command")
    return format(value, ".12g")


def integral(time, values, until=None):
    if until is not None:
        inside = time <= until
        last = np.interp(until, time, values)
        time, values = np.append(time[inside], until), np.append(values[inside], last)
    return float(np.sum(np.diff(time) * (values[1:] + values[:-1])) / 2.0)


def edge_step(setup, slew, transition, edge_steps=EDGE_STEPS):
    """Step limit of a run from the input ramp and the expected 2% to 98% output edge: edge_steps over
    both, and at least OUTPUT_STEPS * edge_steps / EDGE_STEPS over the output edge, which a slow input
    ramp can hold in a small part of its length."""
    return min(setup.ramp(slew) + transition, transition * EDGE_STEPS / OUTPUT_STEPS) / edge_steps


def ended_transient(circuit, step, stop, what, vectors=("out", "vvdd#branch", "vin#branch")):
    """A transient run to stop, or a little past it where ngspice fails on its very last step.

    ngspice can close a run with a step of 1e-25 s and stop with "Timestep too small" exactly at the
    stop time, which hangs on how the stop falls among its time points; the run is then made again a
    third of a step longer, at most twice.
    """
    for attempt in range(3):
        try:
            return circuit.transient(step, stop, list(vectors), what)
        except NgspiceError as error:
            if attempt == 2 or "Timestep too small" not in str(error) or f"time = {stop:.6g}," not in str(error):
                raise
        stop += step / 3.0


def input_charges(time, current, setup, slew):
    """Charge into the input pin up to the delay threshold, from there to the slew's far threshold, and over
    the whole run, the thresholds counted in the input ramp's own progress on either edge."""
    time, current = np.asarray(time, dtype=float), np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or time.size < 2 or np.any(np.diff(time) <= 0):
        raise CharacteriseError("an input current needs increasing times, one value each")
    ramp = setup.ramp(slew)
    if time[-1] < ramp:
        raise CharacteriseError(f"the run ends at {time[-1]:.4g} s, before the input ramp's end at {ramp:.4g} s")
    threshold = integral(time, current, until=ramp * setup.delay_threshold)
    upper = integral(time, current, until=ramp * setup.slew_upper) - threshold
    return threshold, upper, integral(time, current)


def run_edge(circuit, arc, setup, input_edge, output_edge, slew, load, stop, transition, what,
             edge_steps=EDGE_STEPS):
    """One edge into one load, at the step limit of the expected output edge; the run is doubled in
    length until the output settles, and run again at a finer limit when its edge came out shorter than
    half the expected one.

    Returns the output crossings from the input's delay threshold, the energy drawn from the supply,
    the time, the input current, the time after which the output stays settled and the output's
    2% to 98% edge.
    """
    ramp = setup.ramp(slew)
    start, end = (0.0, setup.vdd) if input_edge == "rise" else (setup.vdd, 0.0)
    circuit.command(f"alter @vin[pwl] = [ 0 {number(start)} {number(ramp)} {number(end)} ]", what)
    circuit.command(f"alter cload = {number(load)}", what)
    rail = setup.vdd if output_edge == "rise" else 0.0
    rising = output_edge == "rise"
    shares = LEVELS if rising else 1.0 - LEVELS
    while True:
        step = edge_step(setup, slew, transition, edge_steps)
        for _ in range(TRIES):
            wave = ended_transient(circuit, step, stop, what)
            away = np.abs(wave["out"] - rail) > SETTLED * setup.vdd
            if not away[-1]:
                break
            stop *= 2.0
        else:
            raise NgspiceError(f"output has not settled to {rail:g} V after {stop:.3g} s", what)
        time = wave["time"]
        times = np.array([crossing(time, wave["out"], share * setup.vdd, what, arc.output, rising)
                          for share in shares])
        measured = float(times[-1] - times[0])
        if edge_step(setup, slew, measured, edge_steps) >= 0.5 * step:
            break
        transition = measured

    supplied = integral(time, -setup.vdd * wave["vvdd#branch"])
    settle = time[np.flatnonzero(away)[-1] + 1] if away.any() else time[0]
    return times - ramp * setup.delay_threshold, supplied, time, -wave["vin#branch"], settle, measured


def state_currents(circuit, arc, setup, inputs):
    """Supply current in every input state, by operating point in the arc's own session.

    inputs names every input pin of the cell in its Liberty order, which keys the states.
    """
    if sorted(inputs) != sorted([arc.pin] + [pin for pin, _ in arc.side]):
        raise CharacteriseError(f"{arc.name}: the arc drives {arc.pin} and holds "
                                f"{[pin for pin, _ in arc.side]}, not the cell's inputs {inputs}")
    currents = {}
    for levels in itertools.product((0, 1), repeat=len(inputs)):
        state = tuple(zip(inputs, levels))
        label = f"{arc.name}, state {' '.join(f'{pin}={level}' for pin, level in state)}"
        for pin, level in state:
            volts = number(setup.vdd * level)
            if pin == arc.pin:
                circuit.command(f"alter @vin[pwl] = [ 0 {volts} 1e-09 {volts} ]", label)
            else:
                circuit.command(f"alter @v{pin.lower()}[dc] = {volts}", label)
        currents[state] = -circuit.operating_point(["vvdd#branch"], label)["vvdd#branch"]
    for pin, level in arc.side:
        circuit.command(f"alter @v{pin.lower()}[dc] = {number(setup.vdd * level)}", arc.name)
    return currents


def next_stop(setup, slew, settle, load, following):
    """Run length for the next load, from the time the last one took to settle."""
    ramp = setup.ramp(slew)
    return ramp + max(FIRST_STOP, STOP_MARGIN * (settle - ramp) * max(1.0, following / load))


def characterise_arc(arc, function, setup, netlist_text, slews, loads, inputs, receiver_slews=(),
                     edge_steps=EDGE_STEPS):
    """Every edge, slew and load of one arc in one ngspice session, loads swept in rising order.

    The first run of each slew drives the receiver load and gives the input pin's charge and the
    receiver's own output, and operating points first give the supply current of every input state.
    Past the table's slews, receiver_slews are run into the receiver load alone. Each run's step limit
    follows the edge that the run before it gave, scaled by the ratio of the loads.
    """
    sense = arc_sense(arc, function)
    result = ArcResult(arc, sense)
    slews = np.asarray(slews, dtype=float)
    loads = np.sort(np.asarray(loads, dtype=float))
    sweep = [RECEIVER_LOAD] + list(loads)

    def state_current(level):
        levels = dict(arc.side) | {arc.pin: level}
        return next(current for state, current in result.leakage.items() if dict(state) == levels)

    with Circuit(arc.name, arc_deck(arc, setup, netlist_text), setup.init) as circuit:
        result.leakage = state_currents(circuit, arc, setup, inputs)
        for input_edge in ("rise", "fall"):
            output_edge = input_edge if sense == "positive_unate" else ("fall" if input_edge == "rise" else "rise")
            rises = input_edge == "rise"
            before, after = state_current(int(not rises)), state_current(int(rises))
            crossings = np.zeros((len(slews), len(loads), len(LEVELS)))
            energy = np.zeros((len(slews), len(loads)))
            every = np.sort(np.concatenate([slews, np.asarray(receiver_slews, dtype=float)]))
            rows = {float(slew): row for row, slew in enumerate(slews)}
            threshold, upper, full = np.zeros(len(every)), np.zeros(len(every)), np.zeros(len(every))
            received = np.zeros((len(every), len(LEVELS)))
            first_edge = FIRST_STOP
            for e, slew in enumerate(every):
                row = rows.get(float(slew))
                middle = setup.ramp(slew) * setup.delay_threshold
                stop = setup.ramp(slew) + FIRST_STOP
                transition = first_edge
                for c, load in enumerate(sweep if row is not None else sweep[:1]):
                    what = (f"{arc.name}, {output_edge} output, slew {slew * 1e9:.6g} ns, "
                            f"load {load * 1e15:.6g} fF")
                    times, supplied, time, current, settle, edge = run_edge(
                        circuit, arc, setup, input_edge, output_edge, slew, load, stop, transition, what,
                        edge_steps)
                    if c + 1 < len(sweep):
                        stop = next_stop(setup, slew, settle, load, sweep[c + 1])
                        transition = edge * max(1.0, sweep[c + 1] / load)
                    if c == 0:
                        first_edge = edge
                        threshold[e], upper[e], full[e] = input_charges(time, current, setup, slew)
                        received[e] = times
                        continue

                    crossed = middle + times[setup.level_index(setup.delay_threshold)]
                    leakage = setup.vdd * (before * crossed + after * (time[-1] - crossed))
                    stored = load * setup.vdd ** 2 if output_edge == "rise" else 0.0
                    crossings[row, c - 1] = times
                    energy[row, c - 1] = supplied - leakage - stored
            runs = len(slews) * len(sweep) + len(receiver_slews)
            result.tables[output_edge] = EdgeTable(arc, input_edge, output_edge, slews, loads, crossings, energy, runs)
            result.charges[input_edge] = PinCharge(arc, input_edge, every, threshold, full, received, upper)
    return result
