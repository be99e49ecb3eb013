import csv
import pickle
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from pare.drivers import ABSTOL, ARCS, GMIN, CharacteriseError, Setup, characterise_arc
from pare.kits import cell_netlists, init_lines, kit, model_header
from pare.library import library_text, max_transition, output_limits
from pare.liberty import kit_cells, kit_liberty
from pare.ngspice import Job, run_pool

OPTIONS = f"gmin={GMIN:g} abstol={ABSTOL:g}"      # also [spice] options of the cells configurations
LOAD_RATIO = 1.5              # largest ratio of neighbouring loads of a driver table
BOTTOM_LOAD = 0.5e-15         # F, the driver tables start here or at the Liberty grid's first load if lower
TOP_LOAD = 1.5                # the driver tables end at this times the Liberty grid's last load, which holds
                              # every net a driver may take; Ceff2 can pass the net's whole capacitance
SLEW_RATIO = 2 ** 0.5         # largest ratio of neighbouring slews past the Liberty grid
BOTTOM_SLEW = 1e-12           # s, the driver tables start here, so that a fast port ramp needs no default
BOTTOM_SLEW_RATIO = 10 ** 0.5 # largest ratio of neighbouring driver-table slews below the Liberty grid

# s, the ends of the receivers' slew axis, at least 1.5 times past the smallest and largest sink slews of
# the reference runs (39.2 ps and 4.99 ns on sky130A, 20.7 ps and 1.90 ns on ihp-sg13g2), which the
# references bench holds them to; the Liberty grid's own first slew serves where it is low enough
RECEIVER_SLEWS = {"sky130A": (10e-12, 10e-9), "ihp-sg13g2": (10e-12, 3.6e-9)}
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


def written(path, text):
    """Write a file only where its text changes, so that a run reading it at the time is not disturbed."""
    if not path.is_file() or path.read_text() != text:
        path.write_text(text)


def simulation_files(kit_name, folder):
    """Model header, cell netlists and start-up lines of the kit's lowest-voltage corner, written to folder."""
    _, header = kit_liberty(kit_name)
    corner = corner_name(kit_name, header.conditions)
    process = process_word(corner)
    conditions = header.conditions
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cells = list(dict.fromkeys(arc.cell for arc in ARCS[kit_name]))
    written(folder / "header.spice", model_header(kit_name, corner, process, conditions.temperature,
                                                  conditions.voltage, OPTIONS))
    written(folder / "cells.spice", "".join(cell_netlists(kit_name, cells).values()))
    written(folder / "spiceinit", "\n".join(init_lines(kit_name)) + "\n")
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


def cell_grid(cell):
    """The shipped index grid of a cell's delay tables, with middles added, and the Liberty grid itself."""
    grids = {(tuple(t.tables["cell_rise"].indexes[0]), tuple(t.tables["cell_rise"].indexes[1]))
             for pin in cell.pins.values() for t in pin.timing if "cell_rise" in t.tables}
    if len(grids) != 1:
        raise CharacteriseError(f"{cell.name}: its delay tables have {len(grids)} different grids")
    slews, loads = grids.pop()
    return with_midpoints(slews), with_midpoints(loads)


def filled(values, ratio, bottom=None):
    """The increasing grid with points spaced evenly in log between any two that are more than ratio
    apart, from bottom when that is below its first point."""
    values = list(np.asarray(values, dtype=float))
    if bottom is not None and bottom < values[0]:
        values.insert(0, bottom)
    grid = [values[0]]
    for low, high in zip(values, values[1:]):
        count = int(np.ceil(np.log(high / low) / np.log(ratio) - 1e-9))
        grid += [low * (high / low) ** (k / count) for k in range(1, count)] + [high]
    return np.array(grid)


def driver_loads(liberty_loads):
    """The Liberty grid's loads up to TOP_LOAD times its last, filled so that no two neighbours are more
    than LOAD_RATIO apart."""
    return filled(list(liberty_loads) + [TOP_LOAD * liberty_loads[-1]], LOAD_RATIO, BOTTOM_LOAD)


def driver_slews(liberty_slews):
    """The Liberty grid's slews with slews below it down to BOTTOM_SLEW, no two neighbours there more than
    BOTTOM_SLEW_RATIO apart."""
    if BOTTOM_SLEW >= liberty_slews[0]:
        return np.asarray(liberty_slews, dtype=float)
    return np.concatenate([filled([BOTTOM_SLEW, liberty_slews[0]], BOTTOM_SLEW_RATIO)[:-1], liberty_slews])


def receiver_slews(liberty_slews, bottom, top):
    """Slews outside the Liberty grid down to bottom and up to top, no two neighbours more than SLEW_RATIO
    apart."""
    if top <= liberty_slews[-1] or bottom > liberty_slews[0]:
        raise CharacteriseError(f"receiver slews {bottom * 1e9:g} to {top * 1e9:g} ns do not reach past the grid's "
                                f"{liberty_slews[0] * 1e9:g} to {liberty_slews[-1] * 1e9:g} ns")
    below = filled([bottom, liberty_slews[0]], SLEW_RATIO)[:-1] if bottom < liberty_slews[0] else []
    return np.concatenate([below, filled([liberty_slews[-1], top], SLEW_RATIO)[1:]])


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


def characterise(kit_name, liberty_path, tables_path, folder, workers, left_out_path, command):
    left = [row for row in read_left_out(left_out_path) if row["kit"] == kit_name]
    plan, header = simulation_files(kit_name, folder)
    setup = plan.setup
    arcs = ARCS[kit_name]
    cells = kit_cells(kit_name, list(dict.fromkeys(arc.cell for arc in arcs)))
    netlist_text = Path(setup.netlist).read_text()

    jobs, grids = [], {}
    for arc in arcs:
        cell = cells[arc.cell]
        slews, loads = cell_grid(cell)
        grids[arc.cell] = (slews, loads)
        sweep = driver_loads(loads) if arc.drives_nets else loads
        table_slews = driver_slews(slews) if arc.drives_nets else slews
        inputs = [name for name, pin in cell.pins.items() if pin.direction == "input"]
        function = cell.pins[arc.output].function
        jobs.append(Job(arc.name, characterise_arc, (arc, function, setup, netlist_text, table_slews, sweep, inputs,
                                                     receiver_slews(slews, *RECEIVER_SLEWS[kit_name]))))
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
