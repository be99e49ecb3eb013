import csv
import pickle
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from pare.cases import find_cases, load_case
from pare.drivers import ABSTOL, ARCS, GMIN, INVERTERS, CharacteriseError, Setup, characterise_arc
from pare.kits import cell_netlists, init_lines, kit, model_header
from pare.library import library_text, max_transition, output_limits
from pare.liberty import kit_cells, kit_liberty
from pare.ngspice import Job, run_pool

OPTIONS = f"gmin={GMIN:g} abstol={ABSTOL:g}"      # also [spice] options of the cells configurations
TOP_LOAD_FACTOR = 1.5         # driver tables reach this times the largest net capacitance of the cases
LOAD_RATIO = 1.5              # spacing of the loads above the Liberty grid
PREFIX = {"sky130A": "sky130hd", "ihp-sg13g2": "sg13g2"}
PROCESS_WORDS = {"ss": "ss", "slow": "ss", "tt": "tt", "typ": "tt", "ff": "ff", "fast": "ff"}


@dataclass(frozen=True)
class Plan:
    kit: str
    corner: str           # short name, as the signoff configurations give it
    process: str
    library: str          # name of the written library
    setup: Setup


def corner_name(kit_name, conditions):
    name = conditions.name
    for prefix in (kit(kit_name).library + "__", kit(kit_name).library + "_"):
        if name.startswith(prefix):
            return name[len(prefix):]
    return name


def library_name(kit_name):
    """Name of PARE's Liberty of a kit's driver cells at its lowest-voltage corner."""
    _, header = kit_liberty(kit_name)
    return f"pare_{PREFIX[kit_name]}_{corner_name(kit_name, header.conditions)}"


def process_word(corner):
    word = corner.split("_")[0]
    if word not in PROCESS_WORDS:
        raise CharacteriseError(f"corner {corner} does not start with a process word ({', '.join(PROCESS_WORDS)})")
    return PROCESS_WORDS[word]


def simulation_files(kit_name, folder):
    """Model header, cell netlists and start-up lines of the kit's lowest-voltage corner, written to folder."""
    _, header = kit_liberty(kit_name)
    corner = corner_name(kit_name, header.conditions)
    process = process_word(corner)
    conditions = header.conditions
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cells = list(dict.fromkeys(arc.cell for arc in ARCS[kit_name]))
    (folder / "header.spice").write_text(model_header(kit_name, corner, process, conditions.temperature,
                                                      conditions.voltage, OPTIONS))
    (folder / "cells.spice").write_text("".join(cell_netlists(kit_name, cells).values()))
    (folder / "spiceinit").write_text("\n".join(init_lines(kit_name)) + "\n")
    thresholds = header.thresholds
    for edge in ("rise", "fall"):
        if thresholds[f"input_threshold_pct_{edge}"] != thresholds[f"output_threshold_pct_{edge}"]:
            raise CharacteriseError(f"{header.path}: input and output thresholds differ on {edge}")
    if thresholds["slew_lower_threshold_pct_rise"] != thresholds["slew_lower_threshold_pct_fall"] or \
            thresholds["slew_upper_threshold_pct_rise"] != thresholds["slew_upper_threshold_pct_fall"]:
        raise CharacteriseError(f"{header.path}: slew thresholds differ between the edges")
    setup = Setup(kit_name, str((folder / "header.spice").resolve()), str((folder / "cells.spice").resolve()),
                  tuple(init_lines(kit_name)), dict(kit(kit_name).supplies), conditions.voltage,
                  thresholds["slew_lower_threshold_pct_rise"] / 100, thresholds["slew_upper_threshold_pct_rise"] / 100,
                  header.slew_derate_from_library, thresholds["input_threshold_pct_rise"] / 100)
    return Plan(kit_name, corner, process, f"pare_{PREFIX[kit_name]}_{corner}", setup), header


# GRIDS

def with_midpoints(values):
    """The grid with the geometric middle of every interval added."""
    values = np.asarray(values, dtype=float)
    middles = np.sqrt(values[:-1] * values[1:])
    return np.sort(np.concatenate([values, middles]))


def largest_net_capacitance(folder):
    totals = [sum(wire.capacitance * wire.length for wire in case.wires)
              for case in map(load_case, find_cases(folder)) if case.wires]
    if not totals:
        raise CharacteriseError(f"{folder}: no generated net to size the driver tables by")
    return max(totals)


def cell_grid(cell):
    """The shipped index grid of a cell's delay tables, with middles added, and the Liberty grid itself."""
    grids = {(tuple(t.tables["cell_rise"].indexes[0]), tuple(t.tables["cell_rise"].indexes[1]))
             for pin in cell.pins.values() for t in pin.timing if "cell_rise" in t.tables}
    if len(grids) != 1:
        raise CharacteriseError(f"{cell.name}: its delay tables have {len(grids)} different grids")
    slews, loads = grids.pop()
    return with_midpoints(slews), with_midpoints(loads)


def driver_loads(liberty_loads, top):
    """The Liberty grid's loads, then loads spaced by LOAD_RATIO up to the top load."""
    loads = list(liberty_loads)
    while loads[-1] < top:
        loads.append(min(loads[-1] * LOAD_RATIO, top) if top / loads[-1] > 1.1 else top)
    return np.array(loads)


# RUNS

def read_left_out(path):
    """Left-out cells and arcs: (cell, arc name or empty for the whole cell) with the measured error."""
    if not Path(path).exists():
        raise CharacteriseError(f"{path} does not exist; an empty list needs its header line")
    with open(path, newline="") as stream:
        rows = [row for row in csv.DictReader(line for line in stream if not line.startswith("#"))]
    for row in rows:
        if set(row) != {"kit", "cell", "arc", "error", "source"} or not row["cell"]:
            raise CharacteriseError(f"{path}: row {row} is not kit, cell, arc, error, source")
    return rows


def characterise(kit_name, liberty_path, tables_path, folder, workers, left_out_path, cases, command):
    left = [row for row in read_left_out(left_out_path) if row["kit"] == kit_name]
    plan, header = simulation_files(kit_name, folder)
    setup = plan.setup
    arcs = ARCS[kit_name]
    cells = kit_cells(kit_name, list(dict.fromkeys(arc.cell for arc in arcs)))
    netlist_text = Path(setup.netlist).read_text()
    top = TOP_LOAD_FACTOR * largest_net_capacitance(cases)

    jobs, grids = [], {}
    for arc in arcs:
        cell = cells[arc.cell]
        slews, loads = cell_grid(cell)
        grids[arc.cell] = (slews, loads)
        sweep = loads if arc.cell == INVERTERS[kit_name] else driver_loads(loads, top)
        inputs = [name for name, pin in cell.pins.items() if pin.direction == "input"]
        function = cell.pins[arc.output].function
        jobs.append(Job(arc.name, characterise_arc, (arc, function, setup, netlist_text, slews, sweep, inputs)))
    outcomes = run_pool(jobs, workers, Path(folder) / "runs")

    # left out by the committed list
    dropped_cells = {row["cell"] for row in left if not row["arc"]}
    dropped_arcs = {(row["cell"], row["arc"]) for row in left if row["arc"]}
    entries = []
    for cell_name in dict.fromkeys(arc.cell for arc in arcs):
        if cell_name in dropped_cells:
            continue
        results = [result for result in outcomes if result.arc.cell == cell_name
                   and (cell_name, result.arc.name) not in dropped_arcs]
        leakage = next(result.leakage for result in outcomes if result.arc.cell == cell_name)
        entries.append((cells[cell_name], results, leakage, grids[cell_name]))

    Path(tables_path).parent.mkdir(parents=True, exist_ok=True)
    with open(tables_path, "wb") as stream:
        pickle.dump({"plan": plan, "results": outcomes}, stream)
    text = library_text(plan.library, header, setup, entries, command)
    Path(liberty_path).parent.mkdir(parents=True, exist_ok=True)
    Path(liberty_path).write_text(text)
    limits = {(cell.name, pin): limit for cell, results, _, grid in entries
              for pin, limit in output_limits(cell, results, setup, grid, max_transition(header)).items()}
    return plan, outcomes, limits
