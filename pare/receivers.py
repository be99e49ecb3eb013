import hashlib
import itertools
import os
import pickle
import sys
import tempfile
from pathlib import Path

import numpy as np

from pare.characterise import RECEIVER_SLEWS, cell_grid, driver_slews, receiver_slews, simulation_files
from pare.drivers import (EDGE_STEPS, FIRST_STOP, INVERTERS, RECEIVER_LOAD, SETTLED, STOP_MARGIN, TOKEN, TRIES, Arc,
                          CharacteriseError, PinCharge, ended_transient, evaluate, input_charges, integral, number,
                          subckt_ports)
from pare.kits import cell_netlists, pdk_root
from pare.liberty import kit_cells
from pare.ngspice import Circuit, Job, NgspiceError, run_pool

EDGES = ("rise", "fall")
RAMP_STEPS = 10           # least steps over the input ramp, which EDGE_STEPS over a fast ramp's whole run can miss
NO_OUTPUT = "no output"   # the arc's output where no state lets the pin switch anything
PICKLE_PROTOCOL = 4


# STATES

def input_pins(cell):
    return [name for name, pin in cell.pins.items() if pin.direction == "input"]


def function_names(function):
    return {match.group("name") for match in TOKEN.finditer(function) if match.group("name")}


def first_state(pins, holds):
    """The first levels of pins, counting in binary with the first pin as the top bit, for which holds is true."""
    for levels in itertools.product((0, 1), repeat=len(pins)):
        values = dict(zip(pins, levels))
        if holds(values):
            return values
    return None


def switches(function, pin, values):
    return evaluate(function, values | {pin: 0}) != evaluate(function, values | {pin: 1})


def combinational_state(cell, pin, others):
    for output, facts in cell.pins.items():
        if facts.direction != "output" or not facts.function:
            continue
        values = first_state(others, lambda values: switches(facts.function, pin, values))
        if values is not None:
            return values, output
    return None, NO_OUTPUT


def sequential_state(sequential, pin, inputs, others):
    """Levels of the other inputs of a flip-flop, latch or clock gate for its pin.

    A data pin is measured with the clock off an ff's active level, so that its master latch is open, or with
    a latch open; a clock pin with the data at 0; a clear or preset pin with the clock off its active level or
    the latch closed. Clear and preset stay inactive but for the pin measured, and the state variables are
    taken at IQ = 0 where the data function reads them.
    """
    flop = sequential.kind == "ff"
    clock = sequential.clocked_on if flop else sequential.enable
    data = sequential.next_state if flop else sequential.data_in
    resets = [function for function in (sequential.clear, sequential.preset) if function]
    held = dict(zip(sequential.variables, (0, 1)))
    clock_pins = function_names(clock) & set(inputs)
    reset_pins = set().union(*(function_names(function) for function in resets)) & set(inputs) - clock_pins
    data_pins = [name for name in inputs if name not in clock_pins | reset_pins]

    def quiet(values, but=None):
        return all(not evaluate(function, values) for function in resets
                   if but is None or but not in function_names(function))

    if pin in clock_pins:
        def holds(values):
            return (all(values[name] == 0 for name in data_pins if name != pin) and quiet(values | {pin: 0})
                    and switches(clock, pin, values))
    elif pin in reset_pins:
        def holds(values):
            values = values | {pin: 0}
            return (evaluate(clock, values) == 0 and quiet(values, but=pin)
                    and any(switches(function, pin, values) for function in resets if pin in function_names(function)))
    else:
        open_level = 0 if flop else 1

        def holds(values):
            values = held | values | {pin: 0}
            return evaluate(clock, values) == open_level and quiet(values) and switches(data, pin, values)
    return first_state(others, holds), sequential.variables[0]


def receiver_state(cell, pin):
    """(side, output): levels of the cell's other inputs, in its Liberty pin order, that let pin switch an
    output, and that output; the state variable for a flip-flop, latch or clock gate.

    A combinational pin takes the first output in pin order that some state lets it switch, and for that
    output the first such state counting in binary with the first other pin as the top bit. A pin that no
    state lets switch anything is measured with every other input held at 0 and NO_OUTPUT.
    """
    inputs = input_pins(cell)
    if pin not in inputs:
        raise CharacteriseError(f"{cell.name} has no input pin {pin}; its inputs are {', '.join(inputs) or 'none'}")
    others = [name for name in inputs if name != pin]
    try:
        if cell.sequential is not None:
            values, output = sequential_state(cell.sequential, pin, inputs, others)
        else:
            values, output = combinational_state(cell, pin, others)
    except CharacteriseError as error:
        raise CharacteriseError(f"{cell.name} pin {pin}: {error}") from None
    if values is None:
        values, output = dict.fromkeys(others, 0), NO_OUTPUT
    return tuple(values.items()), output


# DECKS

DECK = """* {cell} receivers
.include {header}
{netlist}VVDD vdd 0 {vdd!r}
{sources}
X1 {ports} {cell}
{loads}
.end
"""


def source(pin):
    return f"vin_{pin.lower()}"


def cell_deck(cell, setup, netlist_text, levels=None):
    """Every input driven by its own pwl source, held at 0 unless levels gives (start, ramp, end) in V and s,
    and every output loaded by RECEIVER_LOAD."""
    inputs = input_pins(cell)
    outputs = [name for name, pin in cell.pins.items() if pin.direction == "output"]
    levels = levels or {}
    nodes = []
    for port in subckt_ports(netlist_text, cell.name):
        if port in setup.supplies:
            nodes.append("vdd" if setup.supplies[port] == "vdd" else "0")
        elif port in inputs:
            nodes.append(f"in_{port.lower()}")
        elif port in outputs:
            nodes.append(f"out_{port.lower()}")
        else:
            raise CharacteriseError(f"{cell.name}: port {port} is neither a supply nor a Liberty input or output")
    sources = []
    for pin in inputs:
        start, ramp, end = levels.get(pin, (0.0, 1e-9, 0.0))
        sources.append(f"{source(pin).upper()} in_{pin.lower()} 0 pwl(0 {number(start)} {number(ramp)} {number(end)})")
    loads = [f"CLOAD_{name} out_{name.lower()} 0 {RECEIVER_LOAD!r}" for name in outputs]
    return DECK.format(cell=cell.name, header=setup.header, netlist=netlist_text, vdd=setup.vdd,
                       sources="\n".join(sources), ports=" ".join(nodes), loads="\n".join(loads))


# MEASUREMENT

def set_source(circuit, pin, start, ramp, end, what):
    circuit.command(f"alter @{source(pin)}[pwl] = [ 0 {number(start)} {number(ramp)} {number(end)} ]", what)


def cumulative(time, values):
    return np.concatenate([[0.0], np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2.0)])


def run_receiver(circuit, pin, outputs, setup, input_edge, slew, tail, what, edge_steps=EDGE_STEPS):
    """One input edge, lengthened by doubling the time past the ramp until the mean current into the pin over
    the last half of that time is at most SETTLED of its peak and every output ends within SETTLED of a rail.

    The mean is judged rather than the last sample, because the trapezoidal steps of a long run leave the
    current of the source ringing about zero by more than SETTLED of a slow ramp's peak. Returns the time,
    the current into the pin, the time after which the run stays settled and the count of transient runs.
    """
    ramp = setup.ramp(slew)
    start, end = (0.0, setup.vdd) if input_edge == "rise" else (setup.vdd, 0.0)
    set_source(circuit, pin, start, ramp, end, what)
    vectors = [f"{source(pin)}#branch"] + [f"out_{name.lower()}" for name in outputs]
    runs = 0
    for _ in range(TRIES):
        stop = ramp + tail
        step = min(stop / edge_steps, ramp / RAMP_STEPS)
        wave = ended_transient(circuit, step, stop, what, vectors)
        runs += 1
        time, current = wave["time"], -wave[vectors[0]]
        late = integral(time, current) - integral(time, current, until=ramp + tail / 2.0)
        away = np.zeros(time.size, dtype=bool)
        for name in vectors[1:]:
            away |= np.minimum(np.abs(wave[name]), np.abs(wave[name] - setup.vdd)) > SETTLED * setup.vdd
        if not away[-1] and abs(late) / (tail / 2.0) <= SETTLED * np.max(np.abs(current)):
            break
        tail *= 2.0
    else:
        raise NgspiceError(f"the input current or an output has not settled after {stop:.3g} s", what)
    away |= np.abs(current) > SETTLED * np.max(np.abs(current))
    last = np.flatnonzero(away)
    settle = time[min(last[-1] + 1, time.size - 1)] if last.size else time[0]
    return time, current, settle, runs


def measure_cell(cell_name, cell, setup, netlist_text, slews, edge_steps=EDGE_STEPS):
    """Input charges of every pin of one cell kind, both edges and every slew, in one ngspice session.

    Returns ({(pin, input edge): PinCharge}, transient runs). Each pin is measured with the other inputs
    held at its receiver_state, and each edge's slews run in rising order, each run as long past its ramp
    as the last one took to settle.
    """
    if cell.name != cell_name:
        raise CharacteriseError(f"{cell_name}: the Liberty facts are those of {cell.name}")
    inputs = input_pins(cell)
    if not inputs:
        raise CharacteriseError(f"{cell_name} has no input pin, so it is not a receiver")
    outputs = [name for name, pin in cell.pins.items() if pin.direction == "output"]
    slews = np.asarray(slews, dtype=float)
    if slews.ndim != 1 or slews.size < 2 or np.any(np.diff(slews) <= 0) or slews[0] <= 0:
        raise CharacteriseError(f"{cell_name}: receiver slews {list(slews)} are not two or more rising values")
    states = {pin: receiver_state(cell, pin) for pin in inputs}

    charges, transients = {}, 0
    with Circuit(f"{cell_name} receivers", cell_deck(cell, setup, netlist_text), setup.init) as circuit:
        for pin in inputs:
            side, output = states[pin]
            arc = Arc(cell_name, pin, output, side, drives_nets=False)
            for name, level in side:
                volts = setup.vdd * level
                set_source(circuit, name, volts, 1e-9, volts, arc.name)
            for input_edge in EDGES:
                threshold, upper, full = np.zeros(slews.size), np.zeros(slews.size), np.zeros(slews.size)
                tail = FIRST_STOP
                for k, slew in enumerate(slews):
                    what = f"{arc.name}, {input_edge} input, slew {slew * 1e9:.6g} ns"
                    time, current, settle, runs = run_receiver(circuit, pin, outputs, setup, input_edge, slew,
                                                               tail, what, edge_steps)
                    transients += runs
                    threshold[k], upper[k], full[k] = input_charges(time, current, setup, slew)
                    tail = max(FIRST_STOP, STOP_MARGIN * (settle - setup.ramp(slew)))
                charges[(pin, input_edge)] = PinCharge(arc, input_edge, slews, threshold, full, None, upper)
    return charges, transients


def receiver_slew_axis(kit_name):
    """The slews of the characterised cells' receivers: the kit inverter's Liberty grid with its middles, the
    driver slews below it and the receiver slews past it."""
    inverter = INVERTERS[kit_name]
    slews, _ = cell_grid(kit_cells(kit_name, [inverter])[inverter])
    return np.sort(np.concatenate([driver_slews(slews), receiver_slews(slews, *RECEIVER_SLEWS[kit_name])]))


# CACHE

def cache_key(netlist_text, header_text, init, slews):
    """Hash of what a cell's charges depend on, with the PDK root written as $PDK_ROOT so that it is the same
    on every host."""
    root = str(pdk_root())
    digest = hashlib.sha256()
    for part in (netlist_text, header_text, "\n".join(init), repr(RECEIVER_LOAD), repr((EDGE_STEPS, RAMP_STEPS)),
                 " ".join(number(slew) for slew in slews)):
        digest.update(part.replace(root, "$PDK_ROOT").encode() + b"\0")
    return digest.hexdigest()


def cache_path(folder, kit_name, corner, cell_name, key):
    return Path(folder) / "receivers" / kit_name / corner / f"{cell_name}.{key[:16]}.pickle"


def write_atomic(path, data):
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    try:
        with os.fdopen(handle, "wb") as stream:
            stream.write(data)
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise


def stored(cell_name, key, charges, transients):
    return pickle.dumps({"cell": cell_name, "key": key, "charges": charges, "transients": transients},
                        protocol=PICKLE_PROTOCOL)


def read_cached(path, cell_name, key, inputs, slews):
    """The charges a cache file holds, checked against the cell, the key, its pins and the slews."""
    try:
        with open(path, "rb") as stream:
            saved = pickle.load(stream)
    except Exception as error:
        raise CharacteriseError(f"{path} cannot be read: {error}") from None
    if not isinstance(saved, dict) or set(saved) != {"cell", "key", "charges", "transients"}:
        raise CharacteriseError(f"{path} is not a receiver cache file")
    if saved["cell"] != cell_name or saved["key"] != key:
        raise CharacteriseError(f"{path} holds {saved['cell']} under another key")
    charges = saved["charges"]
    wanted = {(pin, edge) for pin in inputs for edge in EDGES}
    if not isinstance(charges, dict) or set(charges) != wanted:
        raise CharacteriseError(f"{path} does not hold both edges of every input pin of {cell_name}")
    for (pin, edge), charge in charges.items():
        arrays = [np.asarray(getattr(charge, name, None), dtype=float) for name in ("slews", "threshold", "upper")]
        if (not isinstance(charge, PinCharge) or charge.input_edge != edge or charge.arc.pin != pin
                or arrays[0].shape != np.shape(slews) or not np.array_equal(arrays[0], slews)
                or any(array.shape != arrays[0].shape or not np.all(np.isfinite(array)) for array in arrays)):
            raise CharacteriseError(f"{path}: the charge of {cell_name} pin {pin} {edge} is garbled")
    return charges


def measure_and_store(path, key, cell_name, cell, setup, netlist_text, slews):
    charges, transients = measure_cell(cell_name, cell, setup, netlist_text, slews)
    write_atomic(Path(path), stored(cell_name, key, charges, transients))
    return charges, transients


def say(text):
    print(f"receivers: {text}", file=sys.stderr)


def receivers(kit_name, cell_names, folder="build", workers=2, slews=None, log=say):
    """{cell: {(pin, input edge): PinCharge}} for every asked cell, measured where the cache has none.

    The cache holds a pickle per cell kind under FOLDER/receivers/KIT/CORNER, named by the cell and a hash of
    its netlist, the model header and the slews. A file that cannot be read or does not match is measured
    afresh and replaced, and log says so. A cell with no input pin (a tie cell) is not a receiver and
    gets an empty entry.
    """
    names = list(dict.fromkeys(cell_names))
    folder = Path(folder).resolve()      # the workers run in folders of their own
    plan, _ = simulation_files(kit_name, Path(folder) / "receivers" / kit_name)
    setup = plan.setup
    header_text = Path(setup.header).read_text()
    slews = receiver_slew_axis(kit_name) if slews is None else np.asarray(slews, dtype=float)
    cells = kit_cells(kit_name, names)
    found = {name: {} for name in names if not input_pins(cells[name])}
    netlists = cell_netlists(kit_name, [name for name in names if name not in found])

    jobs = []
    for name in netlists:
        inputs = input_pins(cells[name])
        key = cache_key(netlists[name], header_text, setup.init, slews)
        path = cache_path(folder, kit_name, plan.corner, name, key)
        if path.is_file():
            try:
                found[name] = read_cached(path, name, key, inputs, slews)
                continue
            except CharacteriseError as error:
                log(f"{error}; measured afresh")
        jobs.append(Job(name, measure_and_store, (str(path), key, name, cells[name], setup, netlists[name], slews)))

    if jobs:
        outcomes = run_pool(jobs, workers, Path(folder) / "receivers" / kit_name / "runs")
        for job, (charges, transients) in zip(jobs, outcomes):
            found[job.net] = charges
        log(f"{kit_name}: measured {len(jobs)} cell kinds in {sum(runs for _, runs in outcomes)} transient runs")
    return {name: found[name] for name in names}
