import dataclasses
import os
import sys
from pathlib import Path

import numpy as np

from pare.characterise import cell_grid, driver_loads, driver_slews, simulation_files
from pare.drivers import ARCS, EDGE_STEPS, characterise_arc
from pare.liberty import kit_cells
from pare.ngspice import Job, NgspiceError, run_pool

KITS = {"ss_n40C_1v28": "sky130A", "slow_1p08V_125C": "ihp-sg13g2"}
ARC_NAMES = {"sky130A": ("sky130_fd_sc_hd__inv_1 A to Y", "sky130_fd_sc_hd__o21ai_1 B1 to Y (A1=1 A2=0)"),
             "ihp-sg13g2": ("sg13g2_buf_8 A to X", "sg13g2_mux2_1 A0 to X (A1=0 S=0)")}
FINER = 4                 # the check runs at a quarter of the step limit
RELATIVE = 0.005          # bound of the difference, 0.5% of the finer run's figure
ABSOLUTE = 0.2e-12        # s, or 0.2 ps, whichever is larger


class StepsError(ValueError):
    pass


def step_ratio(coarse, fine):
    """Worst difference of a figure table against the finer run's, as a ratio to 0.5% or 0.2 ps,
    with the index of the entry that sets it."""
    coarse, fine = np.asarray(coarse, dtype=float), np.asarray(fine, dtype=float)
    if coarse.shape != fine.shape or coarse.size == 0:
        raise StepsError(f"tables of shapes {coarse.shape} and {fine.shape} can't be compared")
    if not (np.all(np.isfinite(coarse)) and np.all(np.isfinite(fine))):
        raise StepsError("a table holds a value that is not finite")
    ratios = np.abs(coarse - fine) / np.maximum(RELATIVE * np.abs(fine), ABSOLUTE)
    where = np.unravel_index(int(np.argmax(ratios)), ratios.shape)
    return float(ratios[where]), where


def check_points(grid):
    """Input slews and loads of the check: the driver tables' first slew, the Liberty grid's first, middle
    and last, and four loads spread over the driver tables' sweep."""
    slews, loads = grid
    every_slew, every_load = driver_slews(slews), driver_loads(loads)
    picked = np.linspace(0, len(every_load) - 1, 4).round().astype(int)
    return np.array([every_slew[0], slews[0], slews[len(slews) // 2], slews[-1]]), every_load[picked]


def main():
    corner = os.environ.get("SIGNOFF_CORNER")
    if corner not in KITS:
        raise SystemExit(f"steps: corner {corner!r} is not one of {', '.join(KITS)}")
    kit = KITS[corner]
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/steps")) / "steps"
    plan, _ = simulation_files(kit, folder / "kit")
    setup = dataclasses.replace(plan.setup, header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"])
    netlist_text = Path(setup.netlist).read_text()

    arcs = {arc.name: arc for arc in ARCS[kit]}
    missing = [name for name in ARC_NAMES[kit] if name not in arcs]
    if missing:
        raise SystemExit(f"steps: {', '.join(missing)} is not an arc of {kit}")
    cells = kit_cells(kit, list(dict.fromkeys(arcs[name].cell for name in ARC_NAMES[kit])))
    jobs, points = [], {}
    for name in ARC_NAMES[kit]:
        arc = arcs[name]
        cell = cells[arc.cell]
        slews, loads = check_points(cell_grid(cell))
        points[name] = (slews, loads)
        inputs = [pin for pin, facts in cell.pins.items() if facts.direction == "input"]
        for steps in (EDGE_STEPS * FINER, EDGE_STEPS):
            jobs.append(Job(name, characterise_arc, (arc, cell.pins[arc.output].function, setup, netlist_text,
                                                     slews, loads, inputs, (), steps)))
    outcomes = run_pool(jobs, 2, folder / "runs")

    worst = (-1.0, "", 0.0, 0.0)
    for k, name in enumerate(ARC_NAMES[kit]):
        fine, coarse = outcomes[2 * k], outcomes[2 * k + 1]
        slews, loads = points[name]
        arc_worst = 0.0
        for edge, table in coarse.tables.items():
            for figure in ("delay", "transition"):
                ours, theirs = getattr(table, figure)(setup), getattr(fine.tables[edge], figure)(setup)
                ratio, (i, j) = step_ratio(ours, theirs)
                arc_worst = max(arc_worst, ratio)
                where = (f"{name}, {edge} output {figure}, slew {slews[i] * 1e12:.4g} ps, load "
                         f"{loads[j] * 1e15:.4g} fF: {ours[i, j] * 1e12:.4f} ps against {theirs[i, j] * 1e12:.4f} ps")
                print(f"# {where}, ratio {ratio:.4f}")
                if ratio > worst[0]:
                    worst = (ratio, where, abs(ours[i, j] - theirs[i, j]) / abs(theirs[i, j]) * 100.0,
                             abs(ours[i, j] - theirs[i, j]) * 1e12)
        print(f"# worst of {name}: {arc_worst:.4f}")
    print(f"# worst at {worst[1]}")
    print(f"worst_ratio = {worst[0]:.6g}")
    print(f"worst_pct = {worst[2]:.6g}")
    print(f"worst_ps = {worst[3]:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (NgspiceError, StepsError) as error:
        raise SystemExit(f"steps: {error}")
