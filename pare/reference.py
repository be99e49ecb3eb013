import hashlib
import inspect
import os
import pickle
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from pare.cases import load_case
from pare.drivers import RECEIVER_LOAD, CharacteriseError, number, port_nodes, subckt_ports
from pare.ngspice import Circuit, Job, NgspiceError, crossing, run_pool
from pare.playback import deck_elements, spice_nodes

STEP_LIMIT = 50e-12       # s, largest time step of a reference run
CHECK_STEP = 10e-12       # s, the finer step that the fit nets are checked at
SETTLED = 0.002           # share of the swing left at every measured node at the end of a run
TRIES = 8                 # run lengths, each twice the last
FIRST_STOP = 2e-9         # s past the input ramp, for the first run of a net
TAIL = 4.0                # the next run's length past its ramp, over the last one's latest 50% time

# With ngspice's default time-step control a 50 ps limit put a fast edge 3.4% off a 1 ps run
# (ihp_011), and with trtol=1 and reltol=1e-4 still 1% (sky130_014), so the decks tighten both
DECK = """* {net} reference
.include {header}
.include {netlist}
.options trtol=1 reltol=1e-5
VVDD vdd 0 {vdd!r}
VIN in 0 pwl(0 0 1e-09 0)
{driver}
{wires}
{receivers}
.end
"""


class ReferenceError(ValueError):
    pass


@dataclass(frozen=True)
class Edge:
    delay: float          # s, from the input's delay threshold to the node's
    slew: float           # s, between the slew thresholds, over the derate


@dataclass
class NetReference:
    net: str
    runs: dict = field(default_factory=dict)   # (output edge, input slew) -> Run
    transients: int = 0
    seconds: float = 0.0


@dataclass
class Run:
    pin: Edge
    sinks: dict           # sink -> Edge
    receivers: dict       # sink -> Edge at the receiver's output


# GATE SLEWS

def gate_slews(grid):
    """The fastest and slowest slews of the table, the geometric middle of its middle interval and the
    middle of its last interval, so that the two inner ones lie on no grid point."""
    grid = np.sort(np.asarray(grid, dtype=float))
    if grid.size < 3:
        raise ReferenceError(f"slew grid {list(grid)} has fewer than three points")
    k = grid.size // 2 - 1
    return (float(grid[0]), float(np.sqrt(grid[k] * grid[k + 1])), float(0.5 * (grid[-2] + grid[-1])),
            float(grid[-1]))


# DECK

def tied(arc, node):
    """Input nodes of a cell on an arc: the arc's pin on node and each side input on its rail."""
    return {arc.pin: node} | {pin: "vdd" if level else "0" for pin, level in arc.side}


def reference_deck(case, setup, netlist_text):
    """Deck of the driver cell, the net cut at the deck writer's own pitch and a receiver at each sink,
    with the SPICE node of the driver pin, of each sink and of each receiver's output."""
    if case.driver_arc is None or set(case.receivers) != set(case.sinks):
        raise ReferenceError(f"net {case.name}: the case names no driver arc or not a receiver at every sink")
    try:
        return cell_deck(case, setup, netlist_text)
    except CharacteriseError as error:
        raise ReferenceError(f"net {case.name}: {error}") from None


def cell_deck(case, setup, netlist_text):
    resistors, capacitors, _ = deck_elements(case)
    nodes = spice_nodes(case, resistors, capacitors)
    arc = case.driver_arc
    driver = (f"XDRV {port_nodes(subckt_ports(netlist_text, arc.cell), setup.supplies, tied(arc, 'in'), arc.output, nodes[case.driver])} "
              f"{arc.cell}")
    wires = [f"R{k} {nodes[a]} {nodes[b]} {value!r}" for k, (_, a, b, value) in enumerate(resistors, 1)]
    wires += [f"C{k} {nodes[a]} 0 {value!r}" for k, (_, a, value) in enumerate(capacitors, 1)]
    receivers, outputs = [], {}
    for k, sink in enumerate(case.sinks, 1):
        receiver = case.receivers[sink]
        outputs[sink] = f"rcv{k}"
        ports = port_nodes(subckt_ports(netlist_text, receiver.cell), setup.supplies, tied(receiver, nodes[sink]),
                           receiver.output, outputs[sink])
        receivers += [f"XRCV{k} {ports} {receiver.cell}", f"CRCV{k} rcv{k} 0 {RECEIVER_LOAD!r}"]
    deck = DECK.format(net=case.name, header=setup.header, netlist=setup.netlist, vdd=setup.vdd, driver=driver,
                       wires="\n".join(wires), receivers="\n".join(receivers))
    return deck, nodes[case.driver], {sink: nodes[sink] for sink in case.sinks}, outputs


# RUNS

def edge_of(node, values, setup, rising, start, net, name):
    """Delay from the input's delay threshold and 20/80 slew of one node."""
    def at(share):
        level = (share if rising else 1.0 - share) * setup.vdd
        return crossing(node, values, level, net, name, rising)
    low, middle, high = at(setup.slew_lower), at(setup.delay_threshold), at(setup.slew_upper)
    return Edge(middle - start, (high - low) / setup.slew_derate)


def reference_net(case_path, setup, netlist_text, senses, slews, step=STEP_LIMIT):
    """Both output edges of a net at each input slew, in one ngspice session swept with alter.

    senses gives positive_unate or negative_unate of the driver arc and of every receiver arc, by arc.
    """
    case = load_case(case_path)
    started = time.perf_counter()
    deck, pin, sinks, outputs = reference_deck(case, setup, netlist_text)
    result = NetReference(case.name)
    vectors = [pin] + list(sinks.values()) + list(outputs.values())
    with Circuit(case.name, deck, setup.init) as circuit:
        tail = FIRST_STOP
        for output_edge in ("rise", "fall"):
            positive = senses[case.driver_arc] == "positive_unate"
            input_edge = output_edge if positive else ("fall" if output_edge == "rise" else "rise")
            finals = {node: output_edge == "rise" for node in [pin] + list(sinks.values())}
            for sink, node in outputs.items():
                finals[node] = finals[pin] == (senses[case.receivers[sink]] == "positive_unate")
            for slew in slews:
                ramp = setup.ramp(slew)
                stop = ramp + tail
                start, end = (0.0, setup.vdd) if input_edge == "rise" else (setup.vdd, 0.0)
                what = f"{case.name}, {output_edge} output, input slew {slew * 1e9:.6g} ns"
                circuit.command(f"alter @vin[pwl] = [ 0 {number(start)} {number(ramp)} {number(end)} ]", what)
                for _ in range(TRIES):
                    wave = circuit.transient(step, stop, vectors, what)
                    result.transients += 1
                    late = [node for node, high in finals.items()
                            if abs(wave[node][-1] - (setup.vdd if high else 0.0)) > SETTLED * setup.vdd]
                    if not late:
                        break
                    stop *= 2.0
                else:
                    raise NgspiceError(f"{what}: node {late[0]} has not settled after {stop:.3g} s", case.name)
                time_axis = wave["time"]
                middle = ramp * setup.delay_threshold
                rising = output_edge == "rise"
                run = Run(edge_of(time_axis, wave[pin], setup, rising, middle, what, case.driver),
                          {sink: edge_of(time_axis, wave[node], setup, rising, middle, what, sink)
                           for sink, node in sinks.items()},
                          {sink: edge_of(time_axis, wave[node], setup, finals[node], middle, what, f"receiver at {sink}")
                           for sink, node in outputs.items()})
                result.runs[(output_edge, float(slew))] = run

                # the next run takes four times as long past its ramp as the last receiver took to its 50%
                latest = max(run.receivers[sink].delay for sink in outputs) + middle - ramp
                tail = max(FIRST_STOP, TAIL * latest, 0.5 * (stop - ramp))
    result.seconds = time.perf_counter() - started
    return result


# CACHE

def cache_key(paths, setup, slews, step):
    digest = hashlib.sha256()
    for path in paths:
        case = load_case(path)
        digest.update(Path(path).read_bytes())
        digest.update(case.spef.read_bytes())
    for name in (setup.header, setup.netlist):
        digest.update(Path(name).read_bytes())
    # the code that writes, runs and measures the decks
    for module in ("reference.py", "playback.py", "ngspice.py"):
        digest.update((Path(__file__).parent / module).read_bytes())
    for function in (port_nodes, subckt_ports, number):
        digest.update(inspect.getsource(function).encode())
    digest.update(repr((setup.init, setup.vdd, [float(s) for s in slews], step)).encode())
    return digest.hexdigest()


def reference_runs(kit_name, paths, setup, senses, slews, step, folder, workers, progress=None):
    """Reference runs of the nets, from the cache in folder when it was made from the same case,
    simulation and slew files, else run and cached."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    roles = "_".join(sorted({load_case(path).role for path in paths}))
    cache = folder / f"{kit_name}_{roles}_{step * 1e12:g}ps.pickle"
    key = cache_key(paths, setup, slews, step)
    if cache.is_file():
        with open(cache, "rb") as stream:
            saved = pickle.load(stream)
        if saved.get("key") == key:
            return saved["nets"]
    netlist_text = Path(setup.netlist).read_text()
    jobs = [Job(Path(path).stem, reference_net, (os.path.abspath(path), setup, netlist_text, senses, slews, step))
            for path in paths]
    nets = run_pool(jobs, workers, folder / "runs", progress)
    with open(cache, "wb") as stream:
        pickle.dump({"key": key, "kit": kit_name, "slews": list(slews), "step": step,
                     "cases": [str(path) for path in paths], "nets": nets}, stream)
    return nets


# KIT

def kit_gate(kit_name):
    """Sense of every arc of the kit and the gate's input slews, from the kit's Liberty."""
    from pare.characterise import cell_grid
    from pare.drivers import ARCS, arc_sense
    from pare.liberty import kit_cells

    names = list(dict.fromkeys(arc.cell for arc in ARCS[kit_name]))
    cells = kit_cells(kit_name, names)
    senses = {arc: arc_sense(arc, cells[arc.cell].pins[arc.output].function) for arc in ARCS[kit_name]}
    grids = {tuple(cell_grid(cells[name])[0]) for name in names}
    if len(grids) != 1:
        raise ReferenceError(f"kit {kit_name}: its cells have {len(grids)} different slew grids")
    return senses, gate_slews(grids.pop())


def kit_references(kit_name, cases_folder, folder, workers, step=STEP_LIMIT, roles=("fit", "unseen"), progress=None):
    """Reference runs of the kit's generated nets of the given roles, at the gate's slews."""
    from pare.cases import read_index
    from pare.characterise import simulation_files

    plan, _ = simulation_files(kit_name, Path(folder) / "kits" / kit_name)
    senses, slews = kit_gate(kit_name)
    rows = [row for row in read_index(Path(cases_folder) / "index.csv")
            if row["kit"] == kit_name and row["role"] in roles]
    if not rows:
        raise ReferenceError(f"{cases_folder}: no {' or '.join(roles)} net of kit {kit_name}")
    paths = [Path(cases_folder) / f"{row['name']}.toml" for row in rows]
    nets = reference_runs(kit_name, paths, plan.setup, senses, slews, step, Path(folder) / "references", workers,
                          progress)
    return plan.setup, senses, slews, nets
