import csv
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from pare.drivers import ARCS, Arc
from pare.spef import Capacitor, Net, Pin, Resistor, Spef, write_spef
from pare.wires import ViaCut, Wire, cut_route


class CaseError(ValueError):
    pass


@dataclass
class Case:
    name: str
    path: Path               # the description
    spef: Path
    driver: str
    driver_resistance: float  # ohm
    sinks: list
    resistors: list          # [name, node1, node2, ohm], for the playback decks only
    capacitors: list         # [name, node, farad], for the playback decks only
    reference: dict = field(default_factory=dict)
    wires: list = field(default_factory=list)   # Wire, for the playback decks only
    vias: list = field(default_factory=list)    # ViaCut, for the playback decks only
    kit: str = ""
    role: str = ""
    driver_arc: object = None    # Arc of the driver cell, for the reference runs and stages
    receivers: dict = field(default_factory=dict)   # sink -> Arc of the receiver cell at it


REQUIRED = ("net", "spef", "driver", "driver_resistance", "sinks")


def load_case(path):
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise CaseError(f"{path}: {error}") from None
    missing = [key for key in REQUIRED if key not in data]
    if not any(key in data for key in ("resistors", "wires")):
        missing.append("resistors or wires")
    if missing:
        raise CaseError(f"{path}: missing {', '.join(missing)}")
    for row in data.get("resistors", []):
        if len(row) != 4:
            raise CaseError(f"{path}: resistor {row} is not [name, node1, node2, ohm]")
    for row in data.get("capacitors", []):
        if len(row) != 3:
            raise CaseError(f"{path}: capacitor {row} is not [name, node, farad]")
    wires = []
    for row in data.get("wires", []):
        if len(row) != 6:
            raise CaseError(f"{path}: wire {row} is not [start, end, layer, um, ohm/um, F/um]")
        wires.append(Wire(row[0], row[1], row[2], float(row[3]), float(row[4]), float(row[5])))
    vias = []
    for row in data.get("vias", []):
        if len(row) != 4:
            raise CaseError(f"{path}: via {row} is not [below, above, name, ohm]")
        vias.append(ViaCut(row[0], row[1], row[2], float(row[3])))
    driver_arc = arc_of(path, data["driver_arc"]) if "driver_arc" in data else None
    receivers = {}
    for row in data.get("receivers", []):
        if not isinstance(row, list) or len(row) != 2 or row[0] not in data["sinks"]:
            raise CaseError(f"{path}: receiver {row} is not [sink, arc] at a sink of the net")
        receivers[row[0]] = arc_of(path, row[1])
    if (receivers or driver_arc) and set(receivers) != set(data["sinks"]):
        raise CaseError(f"{path}: sinks {sorted(set(data['sinks']) - set(receivers))} have no receiver")
    return Case(data["net"], path, path.parent / data["spef"], data["driver"], float(data["driver_resistance"]),
                list(data["sinks"]), data.get("resistors", []), data.get("capacitors", []),
                data.get("reference", {}), wires, vias, data.get("kit", ""), data.get("role", ""),
                driver_arc, receivers)


def arc_of(path, row):
    """Arc from [cell, pin, output, [[side pin, level], ...]]."""
    if not (isinstance(row, list) and len(row) == 4 and all(isinstance(word, str) for word in row[:3])
            and isinstance(row[3], list) and all(isinstance(side, list) and len(side) == 2 and side[1] in (0, 1)
                                                 for side in row[3])):
        raise CaseError(f"{path}: arc {row} is not [cell, pin, output, [[pin, 0 or 1], ...]]")
    return Arc(row[0], row[1], row[2], tuple((pin, level) for pin, level in row[3]))


def find_cases(folder):
    return sorted(Path(folder).glob("*.toml"))


# GENERATED NETS

COMMAND = "pare cases tests/cases"
DRIVER_INSTANCE = "drv"
DRIVER_RESISTANCE = 1000.0    # ohm, Release 1 nets only
PITCH = 5.0                   # um, section length of generated nets
LENGTHS = (10.0, 3000.0)      # um, total wire length, log-uniform
MAX_SINKS = 8
LARGE = 2800.0                # um, the large fit nets, whose eight receivers keep within clkbuf_4's max_capacitance
WIDE_SHARE = 0.2              # nets routed at twice the minimum width

# (horizontal, vertical) layer pairs of each kit, each pair adjacent in the stack
LAYER_PAIRS = {
    "sky130A": [("met1", "met2"), ("met3", "met2"), ("met3", "met4")],
    "ihp-sg13g2": [("Metal1", "Metal2"), ("Metal3", "Metal2"), ("Metal3", "Metal4"), ("Metal5", "Metal4")],
}
PREFIX = {"sky130A": "sky130", "ihp-sg13g2": "ihp"}


@dataclass(frozen=True)
class Plan:
    kit: str
    seed: int
    role: str
    sinks: int = 0            # 0: drawn from the seed
    length: float = 0.0       # um, 0: drawn from the seed
    pitch: float = PITCH

    @property
    def name(self):
        return f"{PREFIX[self.kit]}_{self.seed:03d}"


# DRIVERS AND RECEIVERS

@dataclass(frozen=True)
class KitCells:
    drivers: tuple        # (Arc, max_capacitance in F) of every arc that drives nets, in ARCS order
    receivers: tuple      # (Arc, pin capacitance in F) of every input pin of the kit's cells


def kit_cells(kit_name, folder):
    """Driver limits and receiver pin capacitances from PARE's own Liberty of the kit in folder."""
    from pare.characterise import library_name
    from pare.liberty import pin_loads, read_cells, read_header

    path = Path(folder) / f"{library_name(kit_name)}.lib"
    if not path.is_file():
        raise CaseError(f"{path} does not exist; the cases take their drivers' limits from it")
    header = read_header(path)
    arcs = ARCS[kit_name]
    names = list(dict.fromkeys(arc.cell for arc in arcs))
    cells = read_cells(path, names, header)
    loads = pin_loads(path, names)
    drivers = []
    for arc in arcs:
        if not arc.drives_nets:
            continue
        limit = cells[arc.cell].pins[arc.output].max_capacitance
        if limit is None:
            raise CaseError(f"{path}: {arc.cell} {arc.output} has no max_capacitance")
        drivers.append((arc, limit))
    receivers, seen = [], set()
    for arc in arcs:
        if (arc.cell, arc.pin) in seen:
            continue
        seen.add((arc.cell, arc.pin))
        pin = loads[(arc.cell, arc.pin)]
        values = [value for value in (pin.rise_capacitance, pin.fall_capacitance, pin.capacitance) if value is not None]
        if not values:
            raise CaseError(f"{path}: {arc.cell} pin {arc.pin} has no capacitance")
        receivers.append((arc, max(values)))
    return KitCells(tuple(drivers), tuple(receivers))


def assign_drivers(loads, drivers):
    """Driver arc of each net: among the arcs whose max_capacitance holds the net's load, the one that
    drives the fewest nets so far, the earlier arc on a tie. Loads are taken in the order given."""
    counts = [0] * len(drivers)
    chosen = []
    for name, load in loads:
        eligible = [k for k, (_, limit) in enumerate(drivers) if load <= limit]
        if not eligible:
            strongest = max(drivers, key=lambda driver: driver[1])
            raise CaseError(f"net {name}: its load of {load * 1e15:.4g} fF is above the max_capacitance of every "
                            f"arc, {strongest[1] * 1e15:.4g} fF at most ({strongest[0].name})")
        k = min(eligible, key=lambda index: (counts[index], index))
        counts[k] += 1
        chosen.append(drivers[k][0])
    return chosen


def default_plan():
    plans = []
    for kit_name in LAYER_PAIRS:
        plans += [Plan(kit_name, seed, "fit") for seed in range(1, 21)]
        plans += [Plan(kit_name, seed, "unseen") for seed in range(21, 60)]
        plans.append(Plan(kit_name, 60, "unseen", sinks=8, length=10.0))    # eight receivers on 10 um
        plans.append(Plan(kit_name, 101, "fit", sinks=8, length=LARGE, pitch=1.0))      # about 3,000 nodes
        plans.append(Plan(kit_name, 102, "fit", sinks=8, length=LARGE, pitch=0.16))     # about 18,000 nodes
    return plans


def steiner_route(rng, sinks):
    """Points and axis-aligned segments joining the driver at (0, 0) to each sink in turn."""
    points = [(0.0, 0.0)] + [tuple(rng.uniform(-1.0, 1.0, 2)) for _ in range(sinks)]
    segments = []
    order = sorted(range(1, sinks + 1), key=lambda k: abs(points[k][0]) + abs(points[k][1]))
    for k in order:
        target = points[k]
        attach, index = 0, None
        best = abs(target[0]) + abs(target[1])
        for s, (a, b) in enumerate(segments):
            (ax, ay), (bx, by) = points[a], points[b]
            near = (min(max(target[0], min(ax, bx)), max(ax, bx)), min(max(target[1], min(ay, by)), max(ay, by)))
            distance = abs(target[0] - near[0]) + abs(target[1] - near[1])
            if distance < best:
                best, attach, index = distance, near, s
        if index is not None:
            a, b = segments[index]
            if attach in (points[a], points[b]):
                attach = a if attach == points[a] else b
            else:
                points.append(attach)
                attach = len(points) - 1
                segments[index:index + 1] = [(a, attach), (attach, b)]
        corner = (points[attach][0], target[1]) if rng.random() < 0.5 else (target[0], points[attach][1])
        path = [attach]
        if corner not in (points[attach], target):
            points.append(corner)
            path.append(len(points) - 1)
        segments += list(zip(path, path[1:] + [k]))
    return points, segments


def grid_steps(value, grid):
    """Count of manufacturing-grid steps nearest to a length in um."""
    return int(round(value / grid))


def on_grid(steps, grid):
    """Length in um of a count of grid steps, the nearest double to its decimal."""
    nanometres = round(grid * 1000.0, 6)
    if nanometres != int(nanometres):
        raise CaseError(f"manufacturing grid {grid} um is not a whole count of nm")
    return steps * int(nanometres) / 1000.0


def route_steps(points, segments, scale, grid):
    """Grid steps of each segment, with the route's points scaled and snapped to the grid.

    A segment that snaps to nothing is kept at one step, so no wire of the route vanishes.
    """
    snapped = [(grid_steps(x * scale, grid), grid_steps(y * scale, grid)) for x, y in points]
    return [max(1, abs(snapped[a][0] - snapped[b][0]) + abs(snapped[a][1] - snapped[b][1])) for a, b in segments]


def generate(plan, technology, receivers=()):
    # Every value from exp or log is snapped to the manufacturing grid before use, because numpy picks
    # its kernels by processor and their last bit differs between hosts.
    grid = technology.manufacturing_grid()
    rng = np.random.default_rng(plan.seed + 1000 * list(LAYER_PAIRS).index(plan.kit))
    sinks = plan.sinks or int(rng.integers(1, MAX_SINKS + 1))
    drawn = on_grid(grid_steps(plan.length or float(np.exp(rng.uniform(*np.log(LENGTHS)))), grid), grid)
    horizontal, vertical = LAYER_PAIRS[plan.kit][int(rng.integers(len(LAYER_PAIRS[plan.kit])))]
    widen = 2.0 if rng.random() < WIDE_SHARE else 1.0
    points, segments = steiner_route(rng, sinks)

    # scale to the drawn total length, on the grid
    spans = [abs(points[a][0] - points[b][0]) + abs(points[a][1] - points[b][1]) for a, b in segments]
    steps = route_steps(points, segments, drawn / sum(spans), grid)
    # receivers, drawn after the route so that the route keeps its draws
    chosen = [receivers[int(rng.integers(len(receivers)))] for _ in range(sinks)] if receivers else []
    pins = {0: f"{DRIVER_INSTANCE}:Y"} | {k: f"ld{k}:{chosen[k - 1][0].pin if chosen else 'A'}"
                                           for k in range(1, sinks + 1)}

    # a node for each point on each layer it uses, joined by via stacks from the lowest layer
    stack = [layer for layer in technology.layers if layer in {l for pair in LAYER_PAIRS[plan.kit] for l in pair}]
    nodes, inner = {}, iter(range(1, 10 ** 9))

    def node(point, layer):
        if (point, layer) not in nodes:
            pin = pins.get(point)
            nodes[(point, layer)] = pin if pin and layer == stack[0] else f"{plan.name}:{next(inner)}"
        return nodes[(point, layer)]

    wires = []
    for (a, b), count in zip(segments, steps):
        layer = horizontal if points[a][1] == points[b][1] else vertical
        info = technology.layer(layer)
        width = info.width * widen
        wires.append(Wire(node(a, layer), node(b, layer), layer, on_grid(count, grid),
                          info.resistance_per_um(width), info.capacitance_per_um(width)))
    used = {}
    for (point, layer) in list(nodes):
        used.setdefault(point, set()).add(layer)
    for point in pins:
        used.setdefault(point, set()).add(stack[0])
    vias = []
    for point, layers in sorted(used.items()):
        top = max(stack.index(layer) for layer in layers)
        low = 0 if point in pins else min(stack.index(layer) for layer in layers)
        for k in range(low, top):
            via = technology.via(stack[k], stack[k + 1])
            vias.append(ViaCut(node(point, stack[k]), node(point, stack[k + 1]), via.name, via.resistance))
    wire_capacitance = sum(wire.capacitance * wire.length for wire in wires)
    return {
        "net": plan.name, "kit": plan.kit, "seed": plan.seed, "role": plan.role, "pitch": plan.pitch,
        "length": on_grid(sum(steps), grid), "driver": pins[0], "driver_resistance": DRIVER_RESISTANCE,
        "sinks": [pins[k] for k in range(1, sinks + 1)], "wires": wires, "vias": vias,
        "inner_start": next(inner), "driver_arc": None,
        "receivers": [(pins[k], arc) for k, (arc, _) in enumerate(chosen, 1)],
        "load": wire_capacitance + sum(capacitance for _, capacitance in chosen),
    }


def with_driver(description, arc):
    """The description with its driver arc, the driver pin named after the arc's output."""
    old, new = description["driver"], f"{DRIVER_INSTANCE}:{arc.output}"
    rename = (lambda node: new if node == old else node)
    wires = [Wire(rename(w.start), rename(w.end), w.layer, w.length, w.resistance, w.capacitance)
             for w in description["wires"]]
    vias = [ViaCut(rename(v.below), rename(v.above), v.name, v.resistance) for v in description["vias"]]
    return description | {"driver": new, "driver_arc": arc, "wires": wires, "vias": vias}


def case_spef(description):
    net_name = description["net"]
    counter = iter(range(description["inner_start"], 10 ** 9))
    resistors, capacitors = cut_route(description["wires"], description["vias"], description["pitch"],
                                      lambda k: f"{net_name}:{next(counter)}")
    driver_arc, receivers = description["driver_arc"], dict(description["receivers"])
    pins = [Pin(description["driver"], "I", "O", cell=driver_arc.cell if driver_arc else None)]
    pins += [Pin(sink, "I", "I", cell=receivers[sink].cell if sink in receivers else None)
             for sink in description["sinks"]]
    net = Net(net_name, sum(c[2] for c in capacitors), pins,
              [Capacitor(str(k), node, None, value) for k, (_, node, value) in enumerate(capacitors, 1)],
              [Resistor(str(k), a, b, value) for k, (_, a, b, value) in enumerate(resistors, 1)])
    nodes = {node for row in resistors for node in row[1:3]}
    return Spef(net_name, {"T": 1e-9, "C": 1e-15, "R": 1.0}, nets=[net],
                header={"*DESIGN_FLOW": ["PIN_CAP NONE"]}), len(nodes)


def toml_value(value):
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, float):
        return repr(value)
    return str(value)


def arc_text(arc):
    sides = ", ".join(f"[{toml_value(pin)}, {level}]" for pin, level in arc.side)
    return f"[{toml_value(arc.cell)}, {toml_value(arc.pin)}, {toml_value(arc.output)}, [{sides}]]"


def description_text(description, spef_name):
    lines = [f"# Generated by `{COMMAND}` (pare/cases.py). Do not edit, run the command again.",
             "# Wires are [start, end, layer, um, ohm/um, F/um] and vias [below, above, cut, ohm].",
             "# The playback decks cut the wires at their own pitch, the SPEF holds PARE's cut."]
    for key in ("net", "kit", "seed", "role", "pitch", "length", "driver", "driver_resistance"):
        lines.append(f"{key} = {toml_value(description[key])}")
    lines.append(f'spef = "{spef_name}"')
    lines.append("sinks = [" + ", ".join(toml_value(s) for s in description["sinks"]) + "]")
    if description["driver_arc"]:
        lines.append(f"driver_arc = {arc_text(description['driver_arc'])}")
        lines.append("receivers = [")
        lines += [f"    [{toml_value(sink)}, {arc_text(arc)}]," for sink, arc in description["receivers"]]
        lines.append("]")
    lines.append("wires = [")
    lines += [f"    [{', '.join(toml_value(v) for v in (w.start, w.end, w.layer, w.length, w.resistance, w.capacitance))}],"
              for w in description["wires"]]
    lines.append("]")
    lines.append("vias = [")
    lines += [f"    [{', '.join(toml_value(v) for v in (v.below, v.above, v.name, v.resistance))}],"
              for v in description["vias"]]
    lines.append("]")
    return "\n".join(lines) + "\n"


INDEX_COLUMNS = ["name", "kit", "seed", "role", "sinks", "length_um", "pitch_um", "nodes", "load_ff", "driver"]


def write_cases(folder, plans, technologies, cells=None):
    """Descriptions, SPEF files and the index of the planned nets; cells (KitCells by kit) give each
    net its receivers and driver arc, taken in turn within each kit and role."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    descriptions = [generate(plan, technologies[plan.kit], cells[plan.kit].receivers if cells else ())
                    for plan in plans]
    if cells:
        for kit_name in dict.fromkeys(plan.kit for plan in plans):
            for role in ("unseen", "fit"):
                chosen = [k for k, plan in enumerate(plans) if (plan.kit, plan.role) == (kit_name, role)]
                arcs = assign_drivers([(descriptions[k]["net"], descriptions[k]["load"]) for k in chosen],
                                      cells[kit_name].drivers)
                for k, arc in zip(chosen, arcs):
                    descriptions[k] = with_driver(descriptions[k], arc)
    rows = []
    for plan, description in zip(plans, descriptions):
        spef, nodes = case_spef(description)
        write_spef(spef, folder / f"{plan.name}.spef")
        (folder / f"{plan.name}.toml").write_text(description_text(description, f"{plan.name}.spef"))
        arc = description["driver_arc"]
        rows.append([plan.name, plan.kit, plan.seed, plan.role, len(description["sinks"]),
                     f"{description['length']:.3f}", f"{plan.pitch:g}", nodes, f"{description['load'] * 1e15:.3f}",
                     arc.name if arc else ""])
    with open(folder / "index.csv", "w", newline="") as stream:
        stream.write(f"# Generated by `{COMMAND}` (pare/cases.py). Do not edit, run the command again.\n")
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(INDEX_COLUMNS)
        writer.writerows(rows)
    return rows


def read_index(path):
    path = Path(path)
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    if not rows or list(rows[0]) != INDEX_COLUMNS:
        raise CaseError(f"{path}: not a case index")
    for row in rows:
        if row["role"] not in ("fit", "unseen"):
            raise CaseError(f"{path}: case {row['name']} has role {row['role']!r}, not fit or unseen")
    return rows
