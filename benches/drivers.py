import dataclasses
import math
import os
import pickle
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from pare.characterise import cell_grid
from pare.drivers import RECEIVER_LOAD, arc_deck
from pare.liberty import kit_cells, kit_liberty, read_cells, read_header
from pare.library import max_transition, output_limits
from pare.ngspice import NgspiceError, Session, crossing
from pare.receivers import cell_deck, receivers, source

KITS = {"ss_n40C_1v28": "sky130A", "slow_1p08V_125C": "ihp-sg13g2"}
POINT = {"sky130A": ("sky130_fd_sc_hd__nor2_2", "A", 3, -3), "ihp-sg13g2": ("sg13g2_nand2b_1", "B", 3, -3)}
LIBRARY = {"sky130A": "lib/pare_sky130hd_ss_n40C_1v28.lib", "ihp-sg13g2": "lib/pare_sg13g2_slow_1p08V_125C.lib"}
CHARGING_RESISTANCE = 10e3       # ohm, so the pin charges over a few tens of ps
# a receiver pin whose C2 is more than 30% above its C1, on its rising input, at the grid slew nearest 1 ns
PARTS_POINT = {"sky130A": ("sky130_fd_sc_hd__inv_1 A to Y", 1e-9), "ihp-sg13g2": ("sg13g2_inv_1 A to Y", 1e-9)}
PARTS_STEPS = 4000               # time steps over the ramp and its settling
# a receiver pin of a cell outside the written library, on its rising input, at the slew nearest 1 ns
OUTSIDE_POINT = {"sky130A": ("sky130_fd_sc_hd__nand2_1", "A", 1e-9), "ihp-sg13g2": ("sg13g2_nor2_1", "A", 1e-9)}

PARTS = """* {cell} pin {pin} charge in two parts, a deck of its own
.include {header}
.include {netlist}
VVDD vdd 0 {vdd!r}
{sides}
VIN drive 0 pwl(0 0 {ramp!r} {vdd!r})
VSENSE drive in 0
X1 {ports} {cell}
CLOAD out 0 {load!r}
.tran {step!r} {stop!r} 0 {step!r}
.meas tran q_lower integ i(vsense) from=0 to={middle!r}
.meas tran q_upper integ i(vsense) from={middle!r} to={far!r}
.end
"""
MEASURE = re.compile(r"^(q_lower|q_upper)\s*=\s*(\S+)", re.MULTILINE)
MEASURES = """.tran {step!r} {stop!r} 0 {step!r}
.meas tran q_lower integ i({source}) from=0 to={middle!r}
.meas tran q_upper integ i({source}) from={middle!r} to={far!r}
.end
"""

WAVEFORM = """* {cell} {pin} into one load, a deck of its own
.include {header}
.include {netlist}
VVDD vdd 0 {vdd!r}
{sides}
VIN in 0 pwl(0 {start!r} {ramp!r} {end!r})
X1 {ports} {cell}
CLOAD out 0 {load!r}
.tran {step!r} {stop!r} 0 {step!r}
.end
"""


def direct_deck(arc, setup, netlist_text, **values):
    """The characterisation deck's circuit, with its input, load and transient written in."""
    lines = arc_deck(arc, setup, netlist_text).splitlines()
    sides = "\n".join(line for line in lines if line.startswith("V") and not line.startswith(("VVDD", "VIN")))
    ports = next(line for line in lines if line.startswith("X1 ")).split(None, 1)[1].rsplit(" ", 1)[0]
    return WAVEFORM.format(cell=arc.cell, pin=arc.pin, header=os.environ["SIGNOFF_HEADER"],
                           netlist=os.environ["SIGNOFF_NETLIST"], vdd=setup.vdd, sides=sides, ports=ports, **values)


def max_capacitance_point(kit, cell_name, results, setup, netlist_text, session):
    """The written max_capacitance of a cell's output, run again at the arc, edge and slew that set it."""
    _, header = kit_liberty(kit)
    cell = kit_cells(kit, [cell_name])[cell_name]
    output = next(name for name, pin in cell.pins.items() if pin.direction == "output")
    own = [result for result in results if result.arc.cell == cell_name]
    limit = output_limits(cell, own, setup, cell_grid(cell), max_transition(header))[output]
    if not limit.reached:
        raise SystemExit(f"drivers: {cell_name} {output} keeps its slew below the limit on the whole grid")
    written = read_cells(LIBRARY[kit], [cell_name], read_header(LIBRARY[kit]))[cell_name].pins[output]
    # the library writes six significant digits
    if abs(written.max_capacitance - limit.load) > 5e-6 * limit.load:
        raise SystemExit(f"drivers: {LIBRARY[kit]} gives {cell_name} {output} a max_capacitance of "
                         f"{written.max_capacitance * 1e15:.6g} fF, and these tables {limit.load * 1e15:.6g} fF")

    table = limit.table
    ramp = setup.ramp(limit.slew)
    start, end = (0.0, setup.vdd) if table.input_edge == "rise" else (setup.vdd, 0.0)
    stop = ramp + 4.0 * float(table.waveform(limit.slew, limit.load)[-1])
    deck = direct_deck(table.arc, setup, netlist_text, start=start, ramp=float(ramp), end=end,
                       load=float(limit.load), step=float(stop / 20000), stop=float(stop))
    wave = session.run(table.arc.name, deck, ["out"])
    rising = table.output_edge == "rise"
    low, high = (crossing(wave["time"], wave["out"], (share if rising else 1.0 - share) * setup.vdd,
                          table.arc.name, "out", rising) for share in (setup.slew_lower, setup.slew_upper))
    slew = abs(high - low) / setup.slew_derate
    target = max_transition(header)
    print(f"# max_capacitance of {cell_name} {output}: {limit.load * 1e15:.4f} fF, set by {limit.row}; "
          f"ngspice there {slew * 1e9:.4f} ns against the limit {target * 1e9:.4g} ns")
    return abs(slew - target) / target * 100.0


def receiver_parts(kit, results, setup, netlist_text, folder):
    """C1 and C2 of one receiver pin from ngspice's own integral of its current in a batch run of a deck
    of its own, against the charge table at the same grid slew."""
    name, near = PARTS_POINT[kit]
    result = next((r for r in results if r.arc.name == name), None)
    if result is None:
        raise SystemExit(f"drivers: the tables hold no arc {name}")
    charge = result.charges["rise"]
    slew = float(charge.slews[np.argmin(np.abs(np.log(charge.slews / near)))])
    ramp = setup.ramp(slew)
    lines = arc_deck(result.arc, setup, netlist_text).splitlines()
    sides = "\n".join(line for line in lines if line.startswith("V") and not line.startswith(("VVDD", "VIN")))
    ports = next(line for line in lines if line.startswith("X1 ")).split(None, 1)[1].rsplit(" ", 1)[0]
    stop = 3.0 * ramp
    deck = PARTS.format(cell=result.arc.cell, pin=result.arc.pin, header=os.environ["SIGNOFF_HEADER"],
                        netlist=os.environ["SIGNOFF_NETLIST"], vdd=setup.vdd, sides=sides, ramp=ramp, ports=ports,
                        load=RECEIVER_LOAD, step=stop / PARTS_STEPS, stop=stop, middle=ramp * setup.delay_threshold,
                        far=ramp * setup.slew_upper)
    batch = batch_parts(name, deck, setup, folder)
    table = (charge.capacitance(slew, setup, name), charge.capacitance2(slew, setup, name))
    print(f"# {name} pin {result.arc.pin}, rising at {slew * 1e9:.4g} ns: C1 table {table[0] * 1e15:.4f} fF, "
          f"ngspice -b {batch[0] * 1e15:.4f} fF; C2 table {table[1] * 1e15:.4f} fF, ngspice -b {batch[1] * 1e15:.4f} fF")
    return max(abs(ours - theirs) / theirs * 100.0 for ours, theirs in zip(table, batch)), table[1] / table[0]


def batch_parts(name, deck, setup, folder):
    """C1 and C2 from the .meas lines of a deck run by ngspice -b in a folder of its own."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "parts.sp").write_text(deck)
    (folder / ".spiceinit").write_text("\n".join(setup.init) + "\n")
    run = subprocess.run(["ngspice", "-b", "parts.sp"], cwd=folder, capture_output=True, text=True, timeout=600,
                         env=os.environ | {"HOME": str(folder.resolve())})
    found = {key: float(value) for key, value in MEASURE.findall(run.stdout)}
    if run.returncode != 0 or set(found) != {"q_lower", "q_upper"}:
        tail = "\n".join((run.stdout + run.stderr).splitlines()[-10:])
        raise SystemExit(f"drivers: the batch run of {name} failed or measured nothing:\n{tail}")
    return (abs(found["q_lower"]) / (setup.delay_threshold * setup.vdd),
            abs(found["q_upper"]) / ((setup.slew_upper - setup.delay_threshold) * setup.vdd))


def receiver_outside(kit, setup, folder):
    """C1 and C2 of one receiver pin of a cell outside the written library, as pare.receivers measures them,
    against ngspice's own integral of the pin current in a batch run of the same deck at the same slew."""
    cell_name, pin, near = OUTSIDE_POINT[kit]
    charge = receivers(kit, [cell_name])[cell_name][(pin, "rise")]
    slew = float(charge.slews[np.argmin(np.abs(np.log(charge.slews / near)))])
    ramp = setup.ramp(slew)
    levels = {name: (setup.vdd * level, 1e-9, setup.vdd * level) for name, level in charge.arc.side}
    levels[pin] = (0.0, ramp, setup.vdd)
    cell = kit_cells(kit, [cell_name])[cell_name]
    signoff = dataclasses.replace(setup, header=os.environ["SIGNOFF_HEADER"])
    deck = cell_deck(cell, signoff, Path(os.environ["SIGNOFF_NETLIST"]).read_text(), levels)
    stop = 3.0 * ramp
    deck = deck.removesuffix(".end\n") + MEASURES.format(step=stop / PARTS_STEPS, stop=stop, source=source(pin),
                                                         middle=ramp * setup.delay_threshold,
                                                         far=ramp * setup.slew_upper)
    batch = batch_parts(charge.arc.name, deck, setup, folder)
    ours = (charge.capacitance(slew, setup, charge.arc.name), charge.capacitance2(slew, setup, charge.arc.name))
    print(f"# {charge.arc.name} pin {pin}, rising at {slew * 1e9:.4g} ns: C1 pare.receivers {ours[0] * 1e15:.4f} fF, "
          f"ngspice -b {batch[0] * 1e15:.4f} fF; C2 pare.receivers {ours[1] * 1e15:.4f} fF, "
          f"ngspice -b {batch[1] * 1e15:.4f} fF")
    return max(abs(mine - theirs) / theirs * 100.0 for mine, theirs in zip(ours, batch))


def main():
    corner = os.environ.get("SIGNOFF_CORNER")
    if corner not in KITS:
        raise SystemExit(f"drivers: corner {corner!r} is not one of {', '.join(KITS)}")
    kit = KITS[corner]
    path = Path("build/drivers") / f"{kit}.pickle"
    if not path.is_file():
        raise SystemExit(f"drivers: {path} is missing; run pare characterise --kit {kit} first")
    with open(path, "rb") as stream:
        saved = pickle.load(stream)
    setup = saved["plan"].setup
    cell, pin, slew_index, load_index = POINT[kit]
    result = next(r for r in saved["results"] if r.arc.cell == cell and r.arc.pin == pin)
    netlist_text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    session = Session(setup.init)

    # one point of the waveform table, output falling on a rising input
    table = next(t for t in result.tables.values() if t.input_edge == "rise")
    slew, load = table.slews[slew_index], table.loads[load_index]
    ramp = setup.ramp(slew)
    stored = table.waveform(slew, load)
    stop = ramp + 3.0 * stored[-1]
    deck = direct_deck(result.arc, setup, netlist_text, start=0.0, ramp=float(ramp), end=setup.vdd,
                       load=float(load), step=float(stop / 20000), stop=float(stop))
    wave = session.run(result.arc.name, deck, ["out"])
    errors = []
    rising = table.output_edge == "rise"
    for share in (setup.slew_lower, setup.delay_threshold, setup.slew_upper):
        level = share if rising else 1.0 - share
        measured = crossing(wave["time"], wave["out"], level * setup.vdd, result.arc.name, "out", rising)
        measured -= ramp * setup.delay_threshold
        kept = stored[setup.level_index(share)]
        errors.append(abs(kept - measured) / measured * 100.0)
        print(f"# {result.arc.name}, {table.output_edge} output at {share * 100:g}% of the swing, slew "
              f"{slew * 1e12:.4g} ps, load {load * 1e15:.4g} fF: table {kept * 1e12:.4f} ps, "
              f"ngspice {measured * 1e12:.4f} ps")

    # the receiver capacitance against a resistor charging the pin from a step, taken from the
    # table at the slew that the resistor gives, because the Miller charge grows with the slew
    charge = result.charges["rise"]
    guess = abs(charge.threshold[0]) / (setup.delay_threshold * setup.vdd)
    tau = CHARGING_RESISTANCE * guess
    deck = direct_deck(result.arc, setup, netlist_text, start=0.0, ramp=1e-14, end=setup.vdd,
                       load=RECEIVER_LOAD, step=float(tau / 2000), stop=float(20 * tau))
    deck = deck.replace("VIN in 0", "VIN drive 0").replace("X1 ", f"RCHARGE drive in {CHARGING_RESISTANCE!r}\nX1 ", 1)
    wave = session.run(result.arc.name, deck, ["in"])
    edge = {share: crossing(wave["time"], wave["in"], share * setup.vdd, result.arc.name, pin)
            for share in (setup.slew_lower, setup.delay_threshold, setup.slew_upper)}
    slew = (edge[setup.slew_upper] - edge[setup.slew_lower]) / setup.slew_derate
    if not charge.slews[0] <= slew <= charge.slews[-1]:
        raise SystemExit(f"drivers: the charging edge's slew {slew * 1e12:.4g} ps is outside the table")
    receiver = np.interp(slew, charge.slews, np.abs(charge.threshold)) / (setup.delay_threshold * setup.vdd)
    charged = edge[setup.delay_threshold] / (CHARGING_RESISTANCE * math.log(1.0 / (1.0 - setup.delay_threshold)))
    print(f"# receiver capacitance of {cell} pin {pin}, rising, at the charging edge's slew {slew * 1e12:.4g} ps: "
          f"table {receiver * 1e15:.4f} fF, from the {CHARGING_RESISTANCE / 1e3:g} kohm charging delay "
          f"{charged * 1e15:.4f} fF")

    limit_pct = max_capacitance_point(kit, cell, saved["results"], setup, netlist_text, session)
    parts_pct, parts_ratio = receiver_parts(kit, saved["results"], setup, netlist_text,
                                            Path(os.environ.get("SIGNOFF_DIR", "build/drivers")) / "parts")
    outside_pct = receiver_outside(kit, setup, Path(os.environ.get("SIGNOFF_DIR", "build/drivers")) / "outside")

    print(f"waveform_point_pct = {max(errors):.6g}")
    print(f"max_capacitance_slew_pct = {limit_pct:.6g}")
    print(f"receiver_capacitance_pct = {abs(charged - receiver) / receiver * 100.0:.6g}")
    print(f"receiver_parts_pct = {parts_pct:.6g}")
    print(f"receiver_parts_ratio = {parts_ratio:.6g}")
    print(f"receiver_outside_pct = {outside_pct:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except NgspiceError as error:
        raise SystemExit(f"drivers: {error}")
