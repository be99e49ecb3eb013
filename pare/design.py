import dataclasses
import math
import pickle
import re
import subprocess
import time
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from pare.drivers import CharacteriseError
from pare.paths import EQUIVALENT, PathError, equivalent_slew
from pare.reduce import ReduceError, reduce_tree
from pare.sdf import DriverDelays, arc_condition, sta_pin
from pare.spef import Capacitor, Spef, write_spef
from pare.sta import sta_path
from pare.stage import StageError, run_stage
from pare.tree import TreeRefusal, build_tree, find_driver

COUPLING_FACTORS = (0.0, 2.0)    # least and greatest switching factor of a folded coupling capacitor
PIN_RESISTANCE = 1.0             # ohm, any positive value, because every figure is taken at the driver pin
EDGES = ("rise", "fall")
STA_MESSAGE = re.compile(r"^(Warning|Error)\b.*", re.MULTILINE)
SLEW_LINE = re.compile(r"^SLEW (\S+) (rise|fall) (\S+)$", re.MULTILINE)
LINKED_LINE = re.compile(r"^LINKED (\S+) (\S+)$", re.MULTILINE)

# reasons a net is not staged, in the order the closing lines count them
NOT_CHARACTERISED = "driver cell not characterised"
TIE_CELL = "tie cell"
COUPLING_REFUSED = "coupling without a factor"
JOIN_MISMATCH = "join mismatch"
NO_LOADS = "no loads"
RECEIVER_FAILED = "receiver not measured"
REFUSED = "refused"


class DesignError(ValueError):
    pass


# COUPLING

def fold_coupling(net, factor):
    """Copy of the net with each coupling capacitor grounded at its own node, scaled by the switching
    factor, and the capacitance that was folded (before the factor).

    OpenRCX lists every coupling capacitor in the *CAP of both its nets, each time with the net's own
    node, so folding each net's own list folds every capacitor on both nets.
    """
    if not (math.isfinite(factor) and COUPLING_FACTORS[0] <= factor <= COUPLING_FACTORS[1]):
        raise DesignError(f"coupling factor {factor!r} is outside {COUPLING_FACTORS[0]:g} to "
                          f"{COUPLING_FACTORS[1]:g}")
    capacitors, folded = [], 0.0
    for capacitor in net.capacitors:
        if capacitor.node2 is None:
            capacitors.append(capacitor)
            continue
        if capacitor.coupled == capacitor.node2:
            own = capacitor.node1
        elif capacitor.coupled == capacitor.node1:
            own = capacitor.node2
        else:
            raise DesignError(f"net {net.name}: coupling capacitor {capacitor.name} ({capacitor.node1} "
                              f"{capacitor.node2}) has no node on another net")
        capacitors.append(Capacitor(capacitor.name, own, None, capacitor.value * factor))
        folded += capacitor.value
    return dataclasses.replace(net, pins=list(net.pins), capacitors=capacitors,
                               resistors=list(net.resistors)), folded


def coupling_of(net):
    return sum(capacitor.value for capacitor in net.capacitors if capacitor.node2 is not None)


def folded_spef(spef, factor):
    """The design with every net's coupling folded at the factor, as OpenSTA is to read it."""
    nets = [fold_coupling(net, factor)[0] for net in spef.nets]
    return Spef(spef.design, dict(spef.units), spef.divider, spef.delimiter, spef.bus_delimiter,
                dict(spef.ports), nets, dict(spef.header), spef.source)


# SOURCES AND LOADS

@dataclass(frozen=True)
class IdealRamp:
    """An input port's drive: a straight ramp of the port slew whatever the load, its 50% at time zero."""
    output_edge: str
    setup: object

    def pin_waveform(self, slew, load, where):
        length = self.setup.ramp(slew)
        middle = self.setup.delay_threshold
        return np.array([-middle * length, (1.0 - middle) * length]), np.array([0.0, 1.0])

    def transition_at(self, slew, load, setup, where):
        return slew


@dataclass(frozen=True)
class FixedLoad:
    """A top-level output port, loaded with the port load on both parts of the edge."""
    value: float          # F

    def capacitance(self, slew, setup, where):
        return self.value

    def capacitance2(self, slew, setup, where):
        return self.value


# STAGED FIGURES

@dataclass
class EdgeFigures:
    arc: object           # the driver Arc, None for a port
    input_edge: str
    slew: float           # s at the driver input
    pin: float            # s, driver input to driver pin
    pin_slew: float
    sinks: dict           # sink -> (delay s, slew s, equivalent slew s), driver input to sink

    @property
    def worst(self):
        """The sink with the largest delay, the first in sink order among equals."""
        return max(self.sinks.items(), key=lambda item: item[1][0])


@dataclass
class NetLine:
    net: str
    nodes: int
    sinks: int
    driver: str           # instance/pin (cell), or "port NAME"
    coupling: float       # F, folded before the factor
    pi: object = None
    edges: dict = field(default_factory=dict)   # output edge -> EdgeFigures of the slowest arc
    arcs: dict = field(default_factory=dict)    # (driver Arc or None, output edge) -> EdgeFigures
    reason: str = ""      # why the net is not staged
    detail: str = ""
    seconds: float = 0.0  # spent in its stages

    @property
    def staged(self):
        return bool(self.edges)


def net_figures(tree, sources, charges_of, setup, where):
    """The stage of a net for each (arc, table, slew) source, keyed by the arc and its output edge; each
    sink with its delay, its slew and the equivalent slew at which a receiver reads its waveform."""
    found = {}
    for arc, table, slew in sources:
        stage = run_stage(tree, table, charges_of(table.output_edge), slew, setup, exact=False)
        sinks = {sink: (crossing.delay, crossing.slew,
                        equivalent_slew(crossing, EQUIVALENT, setup, f"{where}, sink {sink}"))
                 for sink, crossing in stage.sinks.items()}
        found[(arc, table.output_edge)] = EdgeFigures(arc, getattr(table, "input_edge", table.output_edge), slew,
                                                      stage.pin.delay, stage.pin.slew, sinks)
    return found


def slowest(figures):
    """Per output edge, the figures whose worst sink delay is largest, the first given among equals."""
    best = {}
    for (_, edge), item in figures.items():
        if edge not in best or item.worst[1][0] > best[edge].worst[1][0]:
            best[edge] = item
    return best


# OPENSTA

STA_SCRIPT = """read_liberty {{{pare}}}
read_liberty {{{kit}}}
read_verilog {{{netlist}}}
link_design {top}
read_spef {{{spef}}}
{sdc}set_cmd_units -time ns -capacitance pF
set_input_transition {port_slew!r} [all_inputs]
set_load {port_load!r} [all_outputs]
{queries}"""


def sta_queries(pins, instances):
    """Tcl that prints the max slew of each pin on both edges and the library of each instance's cell, each
    keyed by its place in the list, since a name can hold characters that Tcl would substitute."""
    lines = []
    for k, pin in enumerate(pins):
        name = sta_pin(pin, "driver input")
        for edge in EDGES:
            lines.append(f'puts "SLEW {k} {edge} [get_property [get_pins {name}] slew_max_{edge}]"')
    for k, instance in enumerate(instances):
        name = sta_pin(instance, "instance")
        lines.append(f'puts "LINKED {k} [get_name [get_property [get_property [get_cells {name}] liberty_cell] '
                     f'library]]"')
    return "\n".join(lines) + "\n"


def run_opensta(script, folder, what):
    """Output of an OpenSTA session, which must end cleanly; its warnings are returned for the report."""
    folder = Path(folder)
    (folder / "design.tcl").write_text(script)
    try:
        run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "design.tcl"], cwd=folder,
                             capture_output=True, text=True)
    except FileNotFoundError:
        raise DesignError(f"{what}: OpenSTA (sta) is not installed") from None
    output = run.stdout + run.stderr
    errors = [match.group(0) for match in STA_MESSAGE.finditer(output) if match.group(0).startswith("Error")]
    if run.returncode != 0 or errors:
        shown = errors[0] if errors else (output.strip().splitlines() or ["no output"])[-1]
        raise DesignError(f"{what}: OpenSTA ended with status {run.returncode}: {shown}")
    warnings = [match.group(0) for match in STA_MESSAGE.finditer(output) if match.group(0).startswith("Warning")]
    return output, warnings


def sta_slews(output, pins, instances, what):
    """Slews in s by (pin, input edge) and the library that each instance linked to, from the lines that
    sta_queries asked for."""
    slews, linked = {}, {}
    for index, edge, value in SLEW_LINE.findall(output):
        pin = listed(pins, index, what)
        try:
            slews[(pin, edge)] = float(value) * 1e-9
        except ValueError:
            raise DesignError(f"{what}: OpenSTA gave slew {value!r} at {pin} {edge}") from None
        if not (math.isfinite(slews[(pin, edge)]) and slews[(pin, edge)] >= 0.0):
            raise DesignError(f"{what}: OpenSTA gave slew {value!r} at {pin} {edge}")
    for index, library in LINKED_LINE.findall(output):
        linked[listed(instances, index, what)] = library
    missing = [f"{pin} {edge}" for pin in pins for edge in EDGES if (pin, edge) not in slews]
    if missing:
        raise DesignError(f"{what}: OpenSTA gave no slew at {', '.join(missing[:3])}")
    missing = [instance for instance in instances if instance not in linked]
    if missing:
        raise DesignError(f"{what}: OpenSTA gave no library of {', '.join(missing[:3])}")
    return slews, linked


def listed(names, index, what):
    if not index.isdigit() or int(index) >= len(names):
        raise DesignError(f"{what}: OpenSTA printed a line for entry {index}, which was not asked for")
    return names[int(index)]


def opensta_slews(pare_liberty, kit_liberty, netlist_path, spef, pins, instances, options, folder):
    """OpenSTA's max slews at the pins, the library of each instance and the session's warnings, with
    PARE's Liberty read first and the kit's after, the parasitics folded at the coupling factor."""
    folder = Path(folder)
    parasitics = folder / "design.spef"
    write_spef(folded_spef(spef, options.coupling_factor) if options.coupling_factor is not None else spef,
               parasitics)
    sdc = f"read_sdc {{{Path(options.sdc).resolve()}}}\n" if options.sdc else ""
    script = STA_SCRIPT.format(pare=Path(pare_liberty).resolve(), kit=Path(kit_liberty).resolve(),
                               netlist=Path(netlist_path).resolve(), top=spef.design, spef=parasitics.name, sdc=sdc,
                               port_slew=options.port_slew * 1e9, port_load=(options.port_load or 0.0) * 1e12,
                               queries=sta_queries(pins, instances))
    output, warnings = run_opensta(script, folder, f"design {spef.design}")
    slews, linked = sta_slews(output, pins, instances, f"design {spef.design}")
    return slews, linked, warnings


# DESIGN

@dataclass
class Options:
    coupling_factor: float | None = None
    slew: float | None = None         # s at every driver input, instead of OpenSTA's
    port_slew: float = 0.0            # s, of the ideal ramp at every input port
    port_load: float | None = None    # F at every output port
    sdc: str | None = None
    net: str | None = None
    workers: int = 2
    cache: str = "build"              # receivers are cached under its receivers/ folder
    spice: tuple = ()                 # nets to play in ngspice


@dataclass
class DesignReport:
    lines: list                       # NetLine of every net, in the SPEF's order
    library: str                      # PARE's library name
    linked: dict = field(default_factory=dict)    # characterised instance -> library OpenSTA linked it to
    warnings: list = field(default_factory=list)  # OpenSTA's, over the whole session
    receivers: list = field(default_factory=list)  # cell kinds measured for the loads
    seconds: dict = field(default_factory=dict)   # part -> s
    sdf: list = field(default_factory=list)       # DriverDelays written
    real: list = field(default_factory=list)      # RealRow of every played net, arc, edge, slew and sink
    paths: list = field(default_factory=list)     # RealRow of each path into a characterised receiver, or why not
    played: dict = field(default_factory=dict)    # (net, arc name) -> NetPlay, or the error of its session

    def counts(self):
        return Counter(line.reason for line in self.lines if not line.staged)


def instance_pin(name, delimiter):
    cut = name.rfind(delimiter)
    return (name[:cut], name[cut + 1:]) if cut > 0 else (None, name)


def characterised_arcs(results, cells):
    """The arcs that drive nets, by (cell, input pin), of every cell and pin that PARE's Liberty times."""
    arcs = {}
    for result in results:
        arc = result.arc
        cell = cells.get(arc.cell)
        if not arc.drives_nets or cell is None:
            continue
        output = cell.pins.get(arc.output)
        if output is None or not any(arc.pin in timing.related_pin.split() for timing in output.timing):
            continue
        arcs.setdefault((arc.cell, arc.pin), []).append(result)
    return arcs


LIBERTY_CELL = re.compile(r'^\s*cell\s*\(\s*"?([^"\s)]+)"?\s*\)', re.MULTILINE)


def liberty_cell_names(path):
    return LIBERTY_CELL.findall(Path(path).read_text(encoding="utf-8", errors="replace"))


def default_tables(pare_liberty, build):
    """build/drivers/KIT.pickle of the kit whose prefix names PARE's library."""
    from pare.characterise import PREFIX
    from pare.liberty import read_header

    library = read_header(pare_liberty).library
    kits = [kit for kit, prefix in PREFIX.items() if library.startswith(f"pare_{prefix}_")]
    if len(kits) != 1:
        raise DesignError(f"{pare_liberty}: library {library} names no kit of PARE; give --tables")
    return Path(build) / "drivers" / f"{kits[0]}.pickle"


def read_tables(path):
    try:
        with open(path, "rb") as stream:
            saved = pickle.load(stream)
        return saved["plan"], saved["results"]
    except (OSError, pickle.UnpicklingError, KeyError, EOFError) as error:
        raise DesignError(f"driver tables {path}: {error}; run pare characterise for the kit first") from None


def driver_text(pin, cell, delimiter):
    if pin.kind == "P":
        return f"port {pin.name}"
    return f"{shown(pin.name)} ({cell})"


def prepare(spef, cells_of, input_pins, characterised, options, mismatches):
    """A NetLine of every net, with the folded tree of each net that can be staged."""
    lines, trees = [], {}
    for net in spef.nets:
        if options.net and options.net not in (net.name, shown(net.name)):
            continue
        coupling = coupling_of(net)
        nodes = len({pin.name for pin in net.pins} | {c.node1 for c in net.capacitors}
                    | {node for r in net.resistors for node in (r.node1, r.node2)})
        line = NetLine(net.name, nodes, max(len(net.pins) - 1, 0), "", coupling)
        lines.append(line)
        try:
            driver = find_driver(net)
        except TreeRefusal as refusal:
            line.reason, line.detail = REFUSED, str(refusal)
            continue
        cell = None
        if driver.kind == "I":
            cell = cells_of(instance_pin(driver.name, spef.delimiter)[0])
        line.driver = driver_text(driver, cell, spef.delimiter)
        if net.name in mismatches:
            line.reason, line.detail = JOIN_MISMATCH, mismatches[net.name]
            continue
        if coupling > 0.0 and options.coupling_factor is None:
            line.reason = COUPLING_REFUSED
            line.detail = f"net {net.name}: {coupling * 1e15:.4g} fF of coupling capacitors and no --coupling-factor"
            continue
        try:
            folded, _ = fold_coupling(net, options.coupling_factor or 0.0)
            tree = build_tree(folded, PIN_RESISTANCE)
            line.pi = reduce_tree(tree).pi
        except (DesignError, TreeRefusal, ReduceError) as refusal:
            line.reason, line.detail = REFUSED, str(refusal)
            continue
        if driver.kind == "I" and not input_pins(cell):
            line.reason, line.detail = TIE_CELL, f"{cell} has no input pin"
            continue
        if driver.kind == "I" and cell not in characterised:
            line.reason, line.detail = NOT_CHARACTERISED, cell
            continue
        if not tree.sinks:
            line.reason = NO_LOADS
            continue
        trees[net.name] = (tree, driver, cell)
    return lines, trees


def sink_charges(tree, edge, spef, cells_of, own, measured, port_load, where):
    """The receiver of every sink on an edge at its input: PARE's own charges of a characterised cell,
    the measured receivers of any other cell, and the port load at an output port."""
    charges = {}
    for index in tree.sinks:
        sink = tree.names[index]
        instance, pin = instance_pin(sink, spef.delimiter)
        if instance is None:
            if port_load is None:
                raise DesignError(f"{where}: load {sink} is an output port and no --port-load is given")
            charges[sink] = FixedLoad(port_load)
            continue
        cell = cells_of(instance)
        found = own.get((cell, pin), {}).get(edge) or measured.get(cell, {}).get((pin, edge))
        if found is None:
            raise DesignError(f"{where}: no receiver of {cell} pin {pin} on a {edge} input")
        charges[sink] = found
    return charges


def load_path(sink, delimiter):
    instance, pin = instance_pin(sink, delimiter)
    return sink if instance is None else f"{instance}/{pin}"


def staged_drivers(lines, trees, spef, timing_cells):
    """SDF entries of the staged nets: for each input pin of a driver an IOPATH of each sdf_cond of the
    timing library among its states, at the slowest of those states on each output edge, and to each
    load the largest interconnect delay and equivalent slew over every state. An input port gets the
    interconnect alone."""
    drivers = []
    for line in lines:
        if not line.staged:
            continue
        _, driver, cell = trees[line.net]
        figures = line.arcs
        sinks = list(next(iter(figures.values())).sinks)
        interconnect = {load_path(sink, spef.delimiter): {
            edge: max(item.sinks[sink][0] - item.pin for (_, on), item in figures.items() if on == edge)
            for edge in EDGES} for sink in sinks}
        slews = {load_path(sink, spef.delimiter): {
            edge: max(item.sinks[sink][2] for (_, on), item in figures.items() if on == edge)
            for edge in EDGES} for sink in sinks}
        if driver.kind == "P":
            drivers.append(DriverDelays("", "", "", driver.name, "", {}, interconnect, slews))
            continue
        instance, output = instance_pin(driver.name, spef.delimiter)
        groups = {}
        for arc in dict.fromkeys(arc for arc, _ in figures):
            groups.setdefault((arc.pin, arc_condition(timing_cells, arc)), []).append(arc)
        for k, ((pin, condition), arcs) in enumerate(groups.items()):
            iopath = {edge: max(figures[(arc, edge)].pin for arc in arcs) for edge in EDGES}
            drivers.append(DriverDelays(instance, cell, pin, output, condition, iopath,
                                        interconnect if k == 0 else {}, slews if k == 0 else {}))
    return drivers


def measured_receivers(kit, names, options):
    """The receivers of every cell kind asked for, and the error of each kind that could not be measured,
    each kind then tried alone so that one kind never stops the others."""
    from pare.ngspice import NgspiceError
    from pare.receivers import receivers

    if not names:
        return {}, {}
    try:
        return receivers(kit, names, folder=options.cache, workers=options.workers), {}
    except (NgspiceError, CharacteriseError):
        found, failed = {}, {}
        for name in names:
            try:
                found |= receivers(kit, [name], folder=options.cache, workers=1)
            except (NgspiceError, CharacteriseError) as error:
                failed[name] = str(error)
        return found, failed


def run_design(spef_path, netlist_path, pare_liberty, kit_liberty, tables_path, options, folder):
    """Every net of a flow's design: joined to its netlist, folded, staged where its driver arc is PARE's,
    at OpenSTA's slews, with its SDF entries."""
    from pare.liberty import read_cells, read_header
    from pare.netlist import flatten, join_differences, read_netlist
    from pare.spef import read_spef

    seconds = {}
    started = time.perf_counter()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spef = read_spef(spef_path)
    plan, results = read_tables(tables_path or default_tables(pare_liberty, options.cache))
    setup = plan.setup

    # the netlist flattened and joined, with the cells of both libraries, PARE's first
    netlist = read_netlist(netlist_path, spef.divider, spef.bus_delimiter)
    cell_names = netlist.cell_names()
    in_pare = set(liberty_cell_names(pare_liberty))
    ours = [name for name in cell_names if name in in_pare]
    others = [name for name in cell_names if name not in in_pare]
    pare_cells = read_cells(pare_liberty, ours, read_header(pare_liberty))
    kit_cells = read_cells(kit_liberty, others, read_header(kit_liberty))
    cells = kit_cells | pare_cells
    design = flatten(netlist, cells, spef.design)
    _, differences = join_differences(design, spef)
    ports = [text for net, text in differences if net is None]
    if ports:
        raise DesignError(f"{len(ports)} port(s) differ between the netlist and the SPEF: {ports[0]}")
    mismatches = {}
    for net, text in differences:
        mismatches.setdefault(net, text)
    instance_cells = {name: leaf.cell for name, leaf in design.instances.items()}

    def cells_of(instance):
        return instance_cells[instance]

    def input_pins(cell):
        return [name for name, pin in cells[cell].pins.items() if pin.direction == "input"]

    arcs = characterised_arcs(results, pare_cells)
    characterised = {cell for cell, _ in arcs}
    lines, trees = prepare(spef, cells_of, input_pins, characterised, options, mismatches)
    seconds["read"] = time.perf_counter() - started

    # OpenSTA's slews at every driver input, and the library of every characterised instance
    started = time.perf_counter()
    wanted = sorted({f"{instance_pin(driver.name, spef.delimiter)[0]}/{pin}"
                     for tree, driver, cell in trees.values() if driver.kind == "I"
                     for (arc_cell, pin) in arcs if arc_cell == cell})
    instances = sorted({instance for instance, cell in instance_cells.items() if cell in characterised})
    report = DesignReport(lines, plan.library)
    slews, report.linked, report.warnings = opensta_slews(
        pare_liberty, kit_liberty, netlist_path, spef, wanted, instances, options, folder)
    if options.slew is not None:
        slews = {key: options.slew for key in slews}
    seconds["opensta"] = time.perf_counter() - started

    # receivers of every cell kind that loads a staged net
    started = time.perf_counter()
    loading = sorted({cells_of(instance) for tree, _, _ in trees.values() for index in tree.sinks
                      for instance in [instance_pin(tree.names[index], spef.delimiter)[0]] if instance is not None}
                     - characterised)
    own = {}
    for (cell, pin), found in arcs.items():
        own[(cell, pin)] = found[0].charges
    measured, failed = measured_receivers(setup.kit, loading, options)
    report.receivers = loading
    seconds["receivers"] = time.perf_counter() - started

    # stages
    started = time.perf_counter()
    for line in lines:
        if line.net not in trees:
            continue
        tree, driver, cell = trees[line.net]
        where = f"net {line.net}"
        lacking = sorted({cells_of(instance) for index in tree.sinks
                          for instance in [instance_pin(tree.names[index], spef.delimiter)[0]]
                          if instance is not None and cells_of(instance) in failed})
        if lacking:
            line.reason, line.detail = RECEIVER_FAILED, f"{lacking[0]}: {failed[lacking[0]]}"
            continue
        if driver.kind == "P":
            sources = [(None, IdealRamp(edge, setup), options.port_slew) for edge in EDGES]
        else:
            instance = instance_pin(driver.name, spef.delimiter)[0]
            sources = [(result.arc, result.tables[edge], slews[(f"{instance}/{pin}", result.tables[edge].input_edge)])
                       for (arc_cell, pin), found in arcs.items() if arc_cell == cell
                       for result in found for edge in EDGES]
        begun = time.perf_counter()
        try:
            figures = net_figures(tree, sources, lambda edge: sink_charges(
                tree, edge, spef, cells_of, own, measured, options.port_load, where), setup, where)
        except (StageError, PathError, CharacteriseError, DesignError) as error:
            line.reason, line.detail = REFUSED, str(error)
            continue
        line.seconds = time.perf_counter() - begun
        line.edges = slowest(figures)
        line.arcs = figures
    seconds["stages"] = time.perf_counter() - started

    report.sdf = staged_drivers(lines, trees, spef, pare_cells | kit_cells)
    if options.spice:
        started = time.perf_counter()
        charges_of = {name: (lambda edge, name=name: sink_charges(trees[name][0], edge, spef, cells_of, own,
                                                                  measured, options.port_load, f"net {name}"))
                      for name in trees}
        report.real, report.played, report.paths = play_real_nets(options.spice, lines, trees, spef, cells, cells_of, arcs, setup,
                                                    charges_of, options, folder)
        seconds["ngspice"] = time.perf_counter() - started
    report.seconds = seconds
    return report, spef


# REAL NETS IN NGSPICE

def real_lines(report):
    """A line for each played net and arc with its worst sink against ngspice, each failed session, and
    the worst ratio over all."""
    if not report.played:
        return []
    found = []
    for (name, arc), outcome in report.played.items():
        if isinstance(outcome, str):
            found.append(f"ngspice {shown(name)} ({arc}): failed: {outcome}")
            continue
        rows = [row for row in report.real if row.net == name and row.arc == arc]
        worst = max(rows, key=lambda row: row.ratio)
        found.append(f"ngspice {shown(name)} ({arc}): {len(rows)} sink delays, worst {worst.pct:+.2f}% "
                     f"({(worst.model - worst.reference) * 1e12:+.2f} ps) at {shown(worst.sink)}, {worst.edge} output, "
                     f"{worst.slew * 1e9:.4g} ns input, ratio {worst.ratio:.3f}")
    nets = len({name for name, _ in report.played})
    failed = sum(1 for outcome in report.played.values() if isinstance(outcome, str))
    worst = max(report.real, key=lambda row: row.ratio, default=None)
    found.append(f"{nets} nets played in ngspice, {len(report.played)} sessions, {failed} failed; worst ratio to "
                 f"{RELATIVE_BOUND * 100:g}% or {ABSOLUTE_BOUND * 1e12:g} ps "
                 + (f"{worst.ratio:.3f}" if worst else "none"))
    return found


RELATIVE_BOUND = 0.05
ABSOLUTE_BOUND = 2e-12    # s


@dataclass(frozen=True)
class RealRow:
    net: str
    arc: str
    edge: str             # at the driver's output
    slew: float           # s at the driver input
    sink: str
    model: float          # s, PARE's sink delay from the driver input
    reference: float      # s, ngspice's
    model_slew: float     # s, the sink's 20/80 slew
    reference_slew: float

    @property
    def ratio(self):
        return abs(self.model - self.reference) / max(RELATIVE_BOUND * abs(self.reference), ABSOLUTE_BOUND)

    @property
    def pct(self):
        return (self.model - self.reference) / self.reference * 100.0

    def text(self):
        return (f"{shown(self.net)} {shown(self.sink)} ({self.arc}, {self.edge} output, {self.slew * 1e9:.4g} ns "
                f"input): PARE {self.model * 1e12:.2f} ps, ngspice {self.reference * 1e12:.2f} ps, {self.pct:+.2f}% "
                f"({(self.model - self.reference) * 1e12:+.2f} ps), ratio {self.ratio:.3f}")


def chosen_nets(lines, spef, count):
    """The staged nets of a characterised cell driver, the most wire capacitance (the *D_NET total) first
    and by name among equals, at most count of them."""
    totals = {net.name: net.total_cap for net in spef.nets}
    staged = [line.net for line in lines if line.staged and not line.driver.startswith("port ")]
    return sorted(staged, key=lambda name: (-totals[name], name))[:count]


def read_net_list(path):
    """Net names of a list file, one a line, # comments left out; an empty list or a name given twice fails."""
    names = []
    for number, text in enumerate(Path(path).read_text().splitlines(), 1):
        text = text.strip()
        if not text or text.startswith("#"):
            continue
        if len(text.split()) != 1:
            raise DesignError(f"{path}:{number}: a line holds one net name, not {text!r}")
        if text in names:
            raise DesignError(f"{path}:{number}: net {text} is listed twice")
        names.append(text)
    if not names:
        raise DesignError(f"{path}: the list holds no net")
    return tuple(names)


def guarded_play(*args):
    """play_net, or the text of its error, so that one net's failure is reported by name and the others go on."""
    from pare.netdeck import NetDeckError, play_net
    from pare.ngspice import NgspiceError

    try:
        return play_net(*args)
    except (NgspiceError, NetDeckError, CharacteriseError) as error:
        return str(error)


def receiver_path(receiver, results, edge, equivalent, sink, loads, delimiter, setup, where):
    """Delay and slew of a characterised receiver's arc at the sink's equivalent slew into the whole of the
    net that it drives, or None where PARE has no table of that arc."""
    result = results.get(receiver) if receiver is not None else None
    if result is None:
        return None
    output_edge = edge if result.sense == "positive_unate" else ("fall" if edge == "rise" else "rise")
    table = result.tables[output_edge]
    load = loads(instance_pin(sink, delimiter)[0], receiver.output)
    try:
        crossings = table.waveform(equivalent, load)
    except CharacteriseError as error:
        raise DesignError(f"{where}, receiver at {sink}: {error}") from None
    return (crossings[setup.level_index(setup.delay_threshold)],
            (crossings[setup.level_index(setup.slew_upper)] - crossings[setup.level_index(setup.slew_lower)])
            / setup.slew_derate)


def play_real_nets(names, lines, trees, spef, cells, cells_of, arcs, setup, charges_of, options, folder):
    """Every listed net in ngspice, one session for each arc of its driver, both edges at the gate's slews,
    against the stage at the same arc, edge and slew."""
    from pare.drivers import Arc
    from pare.netdeck import NetTotals, net_files
    from pare.ngspice import Job, run_pool
    from pare.receivers import receiver_state
    from pare.reference import STEP_LIMIT, kit_gate

    _, gate = kit_gate(setup.kit)
    by_name = {line.net: line for line in lines}
    nets = {net.name: net for net in spef.nets}
    header = Spef(spef.design, dict(spef.units), spef.divider, spef.delimiter, spef.bus_delimiter)
    plan = []
    for name in names:
        line = by_name.get(name)
        if line is None:
            raise DesignError(f"listed net {name} is not a net of the design")
        if not line.staged or name not in trees or trees[name][1].kind != "I":
            raise DesignError(f"listed net {name} is not staged from a cell driver"
                              + (f": {line.reason}" if line.reason else ""))
        tree, driver, cell = trees[name]
        receivers = {}
        for index in tree.sinks:
            sink = tree.names[index]
            instance, pin = instance_pin(sink, spef.delimiter)
            if instance is not None:
                side, output = receiver_state(cells[cells_of(instance)], pin)
                receivers[sink] = Arc(cells_of(instance), pin, output, side)
        for arc in dict.fromkeys(arc for arc, _ in line.arcs):
            plan.append((name, arc, receivers))
    kinds = sorted({arc.cell for _, arc, _ in plan} | {receiver.cell for *_, found in plan for receiver in found.values()})
    net_setup, netlist_text = net_files(setup.kit, kinds, Path(folder) / "net")
    loads = NetTotals(spef)
    wanted = {kind: cells[kind] for kind in kinds}
    jobs = [Job(f"{name} {arc.name}", guarded_play,
                (nets[name], header, options.coupling_factor, arc, receivers, loads, net_setup, netlist_text,
                 options.port_load, list(gate), STEP_LIMIT, wanted)) for name, arc, receivers in plan]
    outcomes = run_pool(jobs, options.workers, Path(folder) / "ngspice")

    results = {result.arc: result for found in arcs.values() for result in found}
    plan_receivers = {name: receivers for name, _, receivers in plan}
    rows, played, paths = [], {}, []
    for (name, arc, _), outcome in zip(plan, outcomes):
        played[(name, arc.name)] = outcome
        if isinstance(outcome, str):
            continue
        tree = trees[name][0]
        for edge in EDGES:
            for slew in gate:
                where = f"net {name}, {arc.name}, {edge} output, {slew * 1e9:.4g} ns"
                try:
                    figures = net_figures(tree, [(arc, results[arc].tables[edge], slew)], charges_of[name], setup,
                                          where)[(arc, edge)]
                except (StageError, PathError, CharacteriseError, DesignError) as error:
                    played[(name, arc.name)] = f"PARE's stage: {error}"
                    continue
                run = outcome.runs[(edge, float(slew))]
                for sink, (delay, sink_slew, equivalent) in figures.sinks.items():
                    rows.append(RealRow(name, arc.name, edge, slew, sink, delay, run.sinks[sink].delay, sink_slew,
                                        run.sinks[sink].slew))
                    try:
                        path = receiver_path(plan_receivers[name].get(sink), results, edge, equivalent, sink, loads,
                                             spef.delimiter, setup, where)
                    except DesignError as error:
                        paths.append(str(error))
                        continue
                    if path is not None and sink in run.receivers:
                        paths.append(RealRow(name, arc.name, edge, slew, sink, delay + path[0],
                                             run.receivers[sink].delay, path[1], run.receivers[sink].slew))
    return rows, played, paths


# REPORT

HEADING = (f"{'net':<28} {'nodes':>5} {'sinks':>5} {'driver':<40} {'coupling_fF':>11} {'c_near_fF':>9} "
           f"{'r_pi_ohm':>9} {'c_far_fF':>9}  {'edge':<4} {'pin_ps':>8} {'worst_ps':>8} worst sink")


def shown(name):
    """A SPEF pin as OpenSTA prints it: instance/pin, escapes dropped."""
    return sta_path(name).strip("{}")


def line_text(line):
    pi = (f"{line.pi.c_near * 1e15:9.4g} {line.pi.r_pi:9.4g} {line.pi.c_far * 1e15:9.4g}" if line.pi
          else f"{'-':>9} {'-':>9} {'-':>9}")
    head = (f"{shown(line.net):<28} {line.nodes:5d} {line.sinks:5d} {line.driver or '-':<40} "
            f"{line.coupling * 1e15:11.4g} {pi}")
    if not line.staged:
        return f"{head}  not staged: {line.reason}" + (f" ({line.detail})" if line.detail else "")
    edges = []
    for edge in EDGES:
        figures = line.edges[edge]
        sink, (delay, _, _) = figures.worst
        edges.append(f"{edge:<4} {figures.pin * 1e12:8.2f} {delay * 1e12:8.2f} {shown(sink)}")
    return f"{head}  " + "  ".join(edges)


def report_lines(report, options):
    lines = [HEADING] + [line_text(line) for line in report.lines]
    staged = sum(1 for line in report.lines if line.staged)
    counts = report.counts()
    left = ", ".join(f"{reason} {counts[reason]}" for reason in
                     (NOT_CHARACTERISED, TIE_CELL, COUPLING_REFUSED, JOIN_MISMATCH, NO_LOADS,
                      RECEIVER_FAILED, REFUSED) if counts[reason])
    factor = ("not given, so nets with coupling are refused" if options.coupling_factor is None
              else f"{options.coupling_factor:g}")
    linked = Counter(report.linked.values())
    lines += [f"{staged} of {len(report.lines)} nets staged; not staged: {left or 'none'}",
              f"coupling factor {factor}",
              f"OpenSTA: {len(report.warnings)} warnings; characterised instances linked: "
              + (", ".join(f"{count} to {library}" for library, count in sorted(linked.items())) or "none"),
              f"receivers measured: {len(report.receivers)} cell kinds"]
    lines += real_lines(report)
    if report.seconds:
        lines.append("seconds: " + ", ".join(f"{part} {value:.2f}" for part, value in report.seconds.items()))
    lines += [f"OpenSTA {warning}" for warning in report.warnings]
    return lines
