import math
import re
import time
from dataclasses import dataclass, field, replace
from pathlib import Path

from pare.characterise import simulation_files, written
from pare.drivers import CharacteriseError, arc_sense, number, subckt_ports
from pare.kits import cell_netlists
from pare.liberty import LibertyError, kit_cells
from pare.ngspice import Circuit, NgspiceError
from pare.reference import FIRST_STOP, SETTLED, TAIL, TRIES, edge_of
from pare.tree import GROUND_NODES, TreeRefusal, find_driver

FACTORS = (0.0, 2.0)      # least and greatest switching factor of a folded coupling capacitor
EDGES = ("rise", "fall")
INPUT = "in"              # node of the driver cell's input

# the time-step tolerances of the reference decks, so that a net of a design is measured as a generated net is
DECK = """* {net} net deck
{includes}.options trtol=1 reltol=1e-5
{body}
.end
"""


class NetDeckError(ValueError):
    pass


# NODE NAMES

# ngspice folds case and reads [ ] . : in a vector name, so a SPEF name is spelt in lower-case letters,
# digits and underscores, with an underscore starting every escape so that the spelling can be read back
ESCAPES = {"_": "_", ":": "0", "/": "1", "\\": "2", "[": "3", "]": "4", "$": "5", ".": "6"}
UNESCAPES = {code: character for character, code in ESCAPES.items()}
PLAIN = re.compile(r"[a-z0-9]")


def spice_node(name):
    """The SPICE node of a SPEF node, "n" and the name spelt as ESCAPES gives, any other character as
    _9, its code point in hex and _."""
    if not name:
        raise NetDeckError("a SPEF node has an empty name")
    letters = ["n"]
    for character in name:
        if PLAIN.fullmatch(character):
            letters.append(character)
        elif character in ESCAPES:
            letters.append("_" + ESCAPES[character])
        elif "A" <= character <= "Z":
            letters.append("_" + character.lower())
        else:
            letters.append(f"_9{ord(character):x}_")
    return "".join(letters)


def spef_node(node):
    """The SPEF name that spice_node spelt as node."""
    if not node.startswith("n") or len(node) < 2:
        raise NetDeckError(f"{node!r} is not a SPICE node of a SPEF name")
    letters, k = [], 1
    while k < len(node):
        character = node[k]
        if character != "_":
            letters.append(character)
            k += 1
            continue
        code = node[k + 1:k + 2]
        if code in UNESCAPES:
            letters.append(UNESCAPES[code])
            k += 2
        elif "a" <= code <= "z":
            letters.append(code.upper())
            k += 2
        elif code == "9" and "_" in node[k + 2:]:
            end = node.index("_", k + 2)
            letters.append(chr(int(node[k + 2:end], 16)))
            k = end + 1
        else:
            raise NetDeckError(f"{node!r} has an escape {node[k:k + 2]!r} that spice_node never writes")
    return "".join(letters)


# CAPACITORS

def own_nodes(net):
    return ({pin.name for pin in net.pins} | {r.node1 for r in net.resistors} | {r.node2 for r in net.resistors}
            | {c.node1 for c in net.capacitors if c.node2 is None or c.node2 in GROUND_NODES})


def check_factor(factor):
    if not (isinstance(factor, (int, float)) and math.isfinite(factor) and FACTORS[0] <= factor <= FACTORS[1]):
        raise NetDeckError(f"coupling factor {factor!r} is outside {FACTORS[0]:g} to {FACTORS[1]:g}")


def grounded(net, factor):
    """(name, node, node or "0", farads) of every *CAP of the net, a coupling capacitor grounded at the
    net's node and scaled by the factor.

    The net's nodes are those of its *CONN, its *RES and its capacitors to ground. A capacitor between
    two of them stays between them, and one that touches none of them is an error.
    """
    check_factor(factor)
    nodes = own_nodes(net)
    elements = []
    for capacitor in net.capacitors:
        if not (math.isfinite(capacitor.value) and capacitor.value >= 0.0):
            raise NetDeckError(f"net {net.name}: capacitor {capacitor.name} holds {capacitor.value!r} F")
        if capacitor.node2 is None or capacitor.node2 in GROUND_NODES:
            elements.append((capacitor.name, capacitor.node1, "0", capacitor.value))
            continue
        ours = [node for node in (capacitor.node1, capacitor.node2) if node in nodes]
        if len(ours) == 2:
            elements.append((capacitor.name, capacitor.node1, capacitor.node2, capacitor.value))
        elif len(ours) == 1:
            elements.append((capacitor.name, ours[0], "0", capacitor.value * factor))
        else:
            raise NetDeckError(f"net {net.name}: capacitor {capacitor.name} ({capacitor.node1} {capacitor.node2}) "
                               f"touches no node of the net")
    return elements


def check_joined(net, source):
    """Every node of the net must be reached from the driver pin through its *RES, because a node that
    hangs on capacitors alone has no DC path and ngspice would stop on it."""
    neighbours = {}
    for resistor in net.resistors:
        neighbours.setdefault(resistor.node1, []).append(resistor.node2)
        neighbours.setdefault(resistor.node2, []).append(resistor.node1)
    reached, stack = {source}, [source]
    while stack:
        for node in neighbours.get(stack.pop(), []):
            if node not in reached:
                reached.add(node)
                stack.append(node)
    apart = sorted(own_nodes(net) - reached)
    if apart:
        raise NetDeckError(f"net {net.name}: node {', '.join(apart[:3])} has no *RES path to the driver {source}")


# CELLS

def instance_pin(name, delimiter, net):
    cut = name.rfind(delimiter)
    if cut <= 0:
        raise NetDeckError(f"net {net}: pin {name} names no instance")
    return name[:cut], name[cut + 1:]


def liberty_outputs(kit_name, names, cells=None):
    """Output pins of each cell by its Liberty, from the given cells or else the kit's Liberty."""
    if cells is None:
        cells = kit_cells(kit_name, list(names)) if names else {}
    missing = [name for name in names if name not in cells]
    if missing:
        raise NetDeckError(f"no Liberty cell {', '.join(missing)}")
    return {name: [pin for pin, facts in cells[name].pins.items() if facts.direction == "output"] for name in names}


def load_value(value, what):
    if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0.0):
        raise NetDeckError(f"{what}: load {value!r} F is not a capacitance")
    return float(value)


def placed(label, instance, arc, inputs, node, outputs, loads_of, setup, netlist_text, where):
    """The X line of one instance and a capacitor on each output that is not on the net.

    inputs gives the node of each input pin other than the side inputs, which sit on their rails, and
    node is the net's node of the output on the net, if any.
    """
    ties = inputs | {pin: "vdd" if level else "0" for pin, level in arc.side}
    try:
        ports = subckt_ports(netlist_text, arc.cell)
    except CharacteriseError as error:
        raise NetDeckError(f"{where}: {error}") from None
    nodes, lines, stray = [], [], []
    for port in ports:
        if port in setup.supplies:
            nodes.append("vdd" if setup.supplies[port] == "vdd" else "0")
        elif port in ties:
            nodes.append(ties[port])
        elif port in outputs and node is not None and port == arc.output:
            nodes.append(node)
        elif port in outputs:
            nodes.append(f"{label.lower()}_{spice_node(port)}")
            value = load_value(loads_of(instance, port), f"{where}, output {port}")
            lines.append(f"C{label}_{spice_node(port)} {nodes[-1]} 0 {number(value)}")
        else:
            stray.append(port)
    if stray:
        raise NetDeckError(f"{where}: {arc.cell} pin {', '.join(stray)} is neither the pin on the net, a side "
                           f"input, a supply nor an output")
    unknown = [pin for pin in ties if pin not in ports]
    if unknown:
        raise NetDeckError(f"{where}: {arc.cell} has no pin {', '.join(unknown)}")
    return [f"X{label} {' '.join(nodes)} {arc.cell}"] + lines


def checked_cell(pin, arc, name, where):
    if pin.cell is not None and pin.cell != arc.cell:
        raise NetDeckError(f"{where}: the SPEF gives {pin.name} cell {pin.cell}, not {arc.cell}")
    if name != (arc.output if pin.direction == "O" else arc.pin):
        raise NetDeckError(f"{where}: the arc of {arc.cell} is on pin "
                           f"{arc.output if pin.direction == 'O' else arc.pin}, not {name}")


# DECK

def net_deck(net, spef, factor, driver, receivers, loads_of, setup, netlist_text, port_load, cells=None):
    """The deck of a SPEF net, its own *RES and *CAP with the coupling folded at the factor, driven by
    the driver cell's arc or by a ramp on its input port, each instance pin loaded by its cell held in
    the receiver's state and each output port by port_load.

    Returns the deck, the SPICE node of the driver pin and that of each sink.
    """
    where = f"net {net.name}"
    try:
        source = find_driver(net)
    except TreeRefusal as refusal:
        raise NetDeckError(str(refusal)) from None

    # wires
    check_joined(net, source.name)
    wires = []
    for k, resistor in enumerate(net.resistors, 1):
        if resistor.node1 in GROUND_NODES or resistor.node2 in GROUND_NODES:
            raise NetDeckError(f"{where}: resistor {resistor.name} ({resistor.node1} {resistor.node2}) runs to ground")
        if not (math.isfinite(resistor.value) and resistor.value > 0.0):
            raise NetDeckError(f"{where}: resistor {resistor.name} holds {resistor.value!r} ohm")
        wires.append(f"R{k} {spice_node(resistor.node1)} {spice_node(resistor.node2)} {number(resistor.value)}")
    for k, (_, node, other, value) in enumerate(grounded(net, factor), 1):
        wires.append(f"C{k} {spice_node(node)} {other if other == '0' else spice_node(other)} {number(value)}")

    # cells of the deck
    sinks = [pin for pin in net.pins if pin is not source]
    instances = [instance_pin(pin.name, spef.delimiter, net.name)[0] for pin in net.pins if pin.kind == "I"]
    twice = sorted({instance for instance in instances if instances.count(instance) > 1})
    if twice:
        raise NetDeckError(f"{where}: instance {', '.join(twice)} has two pins on the net")
    if source.kind == "I" and driver is None:
        raise NetDeckError(f"{where}: driver {source.name} is an instance pin and no driver arc is given")
    if source.kind == "P" and driver is not None:
        raise NetDeckError(f"{where}: the net is driven by input port {source.name}, not by {driver.name}")
    arcs = []
    if source.kind == "I":
        checked_cell(source, driver, instance_pin(source.name, spef.delimiter, net.name)[1],
                     f"{where}, driver {source.name}")
        arcs.append(driver)
    for pin in sinks:
        if pin.kind == "I":
            if pin.name not in receivers:
                raise NetDeckError(f"{where}: sink {pin.name} has no receiver state")
            checked_cell(pin, receivers[pin.name], instance_pin(pin.name, spef.delimiter, net.name)[1],
                         f"{where}, sink {pin.name}")
            arcs.append(receivers[pin.name])
    names = list(dict.fromkeys(arc.cell for arc in arcs))
    try:
        outputs = liberty_outputs(setup.kit, names, cells)
    except (NetDeckError, LibertyError) as error:
        raise NetDeckError(f"{where}: {error}") from None

    # driver
    pin_node = spice_node(source.name)
    if source.kind == "P":
        drive = []
        input_node = pin_node
    else:
        instance = instance_pin(source.name, spef.delimiter, net.name)[0]
        drive = placed("DRV", instance, driver, {driver.pin: INPUT}, pin_node, outputs[driver.cell], loads_of,
                       setup, netlist_text, f"{where}, driver {source.name}")
        input_node = INPUT

    # loads
    loads, nodes = [], {}
    for k, pin in enumerate(sinks, 1):
        node = spice_node(pin.name)
        nodes[pin.name] = node
        what = f"{where}, sink {pin.name}"
        if pin.kind == "P":
            if port_load is None:
                raise NetDeckError(f"{what}: an output port and no port load")
            loads.append(f"CPORT{k} {node} 0 {number(load_value(port_load, what))}")
            continue
        instance = instance_pin(pin.name, spef.delimiter, net.name)[0]
        receiver = receivers[pin.name]
        loads += placed(f"RCV{k}", instance, receiver, {receiver.pin: node}, None, outputs[receiver.cell],
                        loads_of, setup, netlist_text, what)

    includes = f".include {setup.header}\n.include {setup.netlist}\n" if names else ""
    supply = [f"VVDD vdd 0 {setup.vdd!r}"] if names else []
    body = supply + [f"VIN {input_node} 0 pwl(0 0 1e-09 0)"] + drive + wires + loads
    deck = DECK.format(net=net.name, includes=includes, body="\n".join(body))
    return deck, pin_node, nodes


def net_files(kit_name, cell_names, folder):
    """The kit's model header and start-up lines and the netlists of the given cells in folder, with the
    Setup whose netlist is that file, and its text."""
    plan, _ = simulation_files(kit_name, folder)
    path = Path(folder) / "net_cells.spice"
    text = "".join(cell_netlists(kit_name, list(dict.fromkeys(cell_names))).values())
    written(path, text)
    return replace(plan.setup, netlist=str(path.resolve())), text


class NetTotals:
    """loads_of(instance, output) of a design: the *D_NET total of the net on that pin, a plain object so
    that it goes to a worker. An output on no net of the SPEF (a clock tree's load cell, say) drives
    nothing and is left unloaded."""

    def __init__(self, spef):
        self.delimiter = spef.delimiter
        self.totals = {pin.name: net.total_cap for net in spef.nets for pin in net.pins if pin.kind == "I"}

    def __call__(self, instance, output):
        return self.totals.get(f"{instance}{self.delimiter}{output}", 0.0)


def spef_loads(spef):
    """loads_of(instance, output) of a design: the *D_NET total of the net on that pin."""
    return NetTotals(spef)


# RUNS

@dataclass
class NetPlay:
    net: str
    runs: dict = field(default_factory=dict)   # (output edge, input slew) -> Play
    transients: int = 0
    seconds: float = 0.0  # wall time of the ngspice session, deck loaded to the last run read
    deck_seconds: float = 0.0   # wall time of the deck, the Liberty read included


@dataclass
class Play:
    pin: object           # Edge at the driver pin
    sinks: dict           # sink -> Edge
    receivers: dict = field(default_factory=dict)   # sink -> Edge at its receiver's output, where it switches


def receiver_outputs(net, receivers, cells):
    """The SPICE node of each sink's receiver output that its combinational function switches, named as
    net_deck places it (RCVk, k counting the sinks from 1), with the receiver's sense."""
    source = find_driver(net)
    found = {}
    for k, pin in enumerate((pin for pin in net.pins if pin is not source), 1):
        receiver = receivers.get(pin.name)
        cell = cells.get(receiver.cell) if receiver else None
        facts = cell.pins.get(receiver.output) if cell else None
        if facts is None or facts.direction != "output" or not facts.function or cell.sequential is not None:
            continue
        try:
            sense = arc_sense(receiver, facts.function)
        except CharacteriseError:
            continue
        found[pin.name] = (f"rcv{k}_{spice_node(receiver.output)}", sense == "positive_unate")
    return found


def play_net(net, spef, factor, driver, receivers, loads_of, setup, netlist_text, port_load, slews, step,
             cells=None):
    """Both output edges of a SPEF net at each input slew in one ngspice session, the input swept with
    alter and each run doubled in length until the driver pin and every sink have settled."""
    started = time.perf_counter()
    if not slews:
        raise NetDeckError(f"net {net.name}: no input slew to play")
    positive = True
    if driver is not None:
        if cells is None:
            names = [driver.cell] + [receivers[pin.name].cell for pin in net.pins if pin.name in receivers]
            try:
                cells = kit_cells(setup.kit, list(dict.fromkeys(names)))
            except LibertyError as error:
                raise NetDeckError(f"net {net.name}: {error}") from None
        if driver.cell not in cells or driver.output not in cells[driver.cell].pins:
            raise NetDeckError(f"net {net.name}: no Liberty cell {driver.cell} with pin {driver.output}")
        try:
            positive = arc_sense(driver, cells[driver.cell].pins[driver.output].function) == "positive_unate"
        except CharacteriseError as error:
            raise NetDeckError(f"net {net.name}: driver {driver.name}: {error}") from None
    deck, pin, sinks = net_deck(net, spef, factor, driver, receivers, loads_of, setup, netlist_text, port_load,
                                cells)
    outputs = receiver_outputs(net, receivers, cells) if cells is not None else {}
    result = NetPlay(net.name, deck_seconds=time.perf_counter() - started)
    names = {pin: find_driver(net).name} | {node: sink for sink, node in sinks.items()}
    switched = {node: (sink, positive) for sink, (node, positive) in outputs.items()}
    started = time.perf_counter()
    with Circuit(net.name, deck, setup.init) as circuit:
        tail = FIRST_STOP
        for output_edge in EDGES:
            rising = output_edge == "rise"
            input_edge = output_edge if positive else ("fall" if rising else "rise")
            for slew in slews:
                ramp = setup.ramp(slew)
                stop = ramp + tail
                start, end = (0.0, setup.vdd) if input_edge == "rise" else (setup.vdd, 0.0)
                what = f"{net.name}, {output_edge} output, input slew {slew * 1e9:.6g} ns"
                circuit.command(f"alter @vin[pwl] = [ 0 {number(start)} {number(ramp)} {number(end)} ]", what)
                rail = setup.vdd if rising else 0.0
                finals = {node: rail for node in names}
                finals |= {node: setup.vdd if rising == positive else 0.0 for node, (_, positive) in switched.items()}
                for _ in range(TRIES):
                    wave = circuit.transient(step, stop, list(finals), what)
                    result.transients += 1
                    late = [node for node, final in finals.items()
                            if abs(wave[node][-1] - final) > SETTLED * setup.vdd]
                    if not late:
                        break
                    stop *= 2.0
                else:
                    late = names.get(late[0]) or f"receiver at {switched[late[0]][0]}"
                    raise NgspiceError(f"has not settled after {stop / 2.0:.3g} s", what, late)
                middle = ramp * setup.delay_threshold
                play = Play(edge_of(wave["time"], wave[pin], setup, rising, middle, what, names[pin]),
                            {sink: edge_of(wave["time"], wave[node], setup, rising, middle, what, sink)
                             for sink, node in sinks.items()},
                            {sink: edge_of(wave["time"], wave[node], setup, finals[node] > 0.0, middle, what,
                                           f"receiver at {sink}") for node, (sink, _) in switched.items()})
                result.runs[(output_edge, float(slew))] = play

                # the next run goes on past its ramp four times as long as the latest node took to its 50%
                latest = max([play.pin.delay] + [edge.delay for edge in play.sinks.values()]
                             + [edge.delay for edge in play.receivers.values()]) + middle - ramp
                tail = max(FIRST_STOP, TAIL * latest, 0.5 * (stop - ramp))
    result.seconds = time.perf_counter() - started
    return result
