import csv
import pickle
import sys
from pathlib import Path

import numpy as np

from benches.compare import CASES, kit_cases
from benches.stage import run_nets, summary
from pare.cases import load_case
from pare.drivers import RECEIVER_LOAD, number, port_nodes, subckt_ports
from pare.ngspice import NgspiceError, Session, crossing
from pare.paths import EQUIVALENT, EQUIVALENT_SLEWS, equivalent_slew, stage_paths
from pare.reduce import reduce_tree, with_pin_capacitance
from pare.reference import kit_gate, tied
from pare.spef import read_spef
from pare.stage import run_stage, through_load
from pare.tree import build_tree

ROOT = Path(__file__).resolve().parent.parent
LEFT_OUT = ROOT / "lib" / "path_left_out.csv"
WAVEFORM_PATHS = 3        # worst paths of a kit run again with the sink's own waveform
WAVEFORM_POINTS = 400
SHORT_NET = {"sky130A": "sky130_060", "ihp-sg13g2": "ihp_060"}     # eight receivers on 10 um of wire

DECK = """* {cell} {pin} driven by a sink's own waveform
.include {header}
.include {netlist}
.options trtol=1 reltol=1e-5
VVDD vdd 0 {vdd!r}
VIN in 0 pwl({points})
X1 {ports} {cell}
CLOAD out 0 {load!r}
.tran {step!r} {stop!r} 0 {step!r}
.end
"""


def read_left_out(path, kit):
    """Receiver arcs and edges left out of the path gate, each with its measured error."""
    if not path.is_file():
        raise SystemExit(f"path: {path} does not exist; an empty list needs its header line")
    with open(path, newline="") as stream:
        rows = list(csv.DictReader(line for line in stream if not line.startswith("#")))
    for row in rows:
        if set(row) != {"kit", "receiver", "edge", "error", "source"} or row["edge"] not in ("rise", "fall"):
            raise SystemExit(f"path: {path}: row {row} is not kit, receiver, edge (rise or fall), error, source")
    return {(row["receiver"], row["edge"]) for row in rows if row["kit"] == kit}


def sink_waveform_delay(kit, row, saved, senses):
    """The receiver's delay, sink to output, with the stage's own sink waveform in a one-cell ngspice run."""
    setup = saved["plan"].setup
    results = {result.arc: result for result in saved["results"]}
    case = load_case(CASES / f"{row.net}.toml")
    tree = build_tree(read_spef(case.spef).nets[0], 1.0)
    charges = {sink: results[arc].charges[row.edge] for sink, arc in case.receivers.items()}
    stage = run_stage(tree, results[case.driver_arc].tables[row.edge], charges, row.slew, setup, exact=False)
    path = stage_paths(stage, case.receivers, charges, senses, setup)[row.node]
    lower, upper = (next(load for load in reduce_tree(with_pin_capacitance(tree, caps)).loads if load.name == row.node)
                    for caps in (stage.receivers, stage.receivers2))

    # the sink's waveform from the start of the pin's edge to ten Elmore delays past its end, through the
    # net loaded with C1 up to the sink's delay threshold and with C2 after it, joined there
    times = np.linspace(stage.corners[0], stage.corners[-1] + 10.0 * upper.elmore, WAVEFORM_POINTS)
    dense = np.linspace(times[0], times[-1], 50 * WAVEFORM_POINTS)
    above = through_load(upper, stage.corners, stage.values, dense)
    middle = stage.sinks[row.node].delay
    shift = float(np.interp(setup.delay_threshold, above, dense)) - middle
    shares = np.where(times <= middle, through_load(lower, stage.corners, stage.values, times),
                      np.interp(times + shift, dense, above))
    shares = np.clip(shares, 0.0, 1.0)
    volts = setup.vdd * (shares if row.edge == "rise" else 1.0 - shares)
    start = 1e-12 - times[0]
    points = " ".join(f"{number(t + start)} {number(v)}" for t, v in zip(np.concatenate([[-start], times]),
                                                                      np.concatenate([volts[:1], volts])))
    arc = path.receiver
    netlist_text = Path(setup.netlist).read_text()
    ports = port_nodes(subckt_ports(netlist_text, arc.cell), setup.supplies, tied(arc, "in"), arc.output, "out")
    stop = times[-1] + start + 4.0 * path.receiver_delay
    deck = DECK.format(cell=arc.cell, pin=arc.pin, header=setup.header, netlist=setup.netlist, vdd=setup.vdd,
                       points=points, ports=ports, load=RECEIVER_LOAD, step=1e-12, stop=float(stop))
    wave = Session(setup.init).run(f"{row.net} {row.node}", deck, ["in", "out"])
    level = setup.delay_threshold * setup.vdd
    entered = crossing(wave["time"], wave["in"], level, row.net, row.node, row.edge == "rise")
    left = crossing(wave["time"], wave["out"], level, row.net, f"receiver at {row.node}", path.output_edge == "rise")
    return path, left - entered


def hand_check(kit, saved, senses):
    """One path of the short net against the driver pin's delay plus the receiver's table delay at the pin's
    slew; the wire between them is too short to move either by more than a few ps."""
    setup = saved["plan"].setup
    results = {result.arc: result for result in saved["results"]}
    case = load_case(CASES / f"{SHORT_NET[kit]}.toml")
    tree = build_tree(read_spef(case.spef).nets[0], 1.0)
    edge, sink = "rise", case.sinks[0]
    table = results[case.driver_arc].tables[edge]
    slew = float(table.slews[len(table.slews) // 2])
    charges = {name: results[arc].charges[edge] for name, arc in case.receivers.items()}
    stage = run_stage(tree, table, charges, slew, setup, exact=False)
    path = stage_paths(stage, case.receivers, charges, senses, setup)[sink]
    where = f"net {case.name}, sink {sink}"
    at = equivalent_slew(stage.pin, EQUIVALENT, setup, where)
    at_pin = charges[sink].receiver_crossings(at, where)
    hand = stage.pin.delay + at_pin[setup.level_index(setup.delay_threshold)]
    print(f"# hand check on {case.name} {sink}, rising at {slew * 1e9:.4g} ns: wire delay "
          f"{(stage.sinks[sink].delay - stage.pin.delay) * 1e12:.3f} ps; path {path.delay * 1e12:.3f} ps, driver pin "
          f"{stage.pin.delay * 1e12:.3f} ps plus the receiver's table at the pin's own {EQUIVALENT} equivalent slew "
          f"{at * 1e12:.2f} ps {hand * 1e12:.3f} ps")
    return abs(path.delay - hand)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    kit = kit_cases(argv, "path")[0]["kit"]
    left = read_left_out(LEFT_OUT, kit)
    rows, slews, nets, _, seconds = run_nets(kit, exact=False, paths=True)
    unseen = [row for row in rows["path"] if row.role == "unseen"]
    judged = [row for row in unseen if (row.receiver, row.edge) not in left]
    fit = [row for row in rows["path"] if row.role == "fit"]
    if not judged:
        raise SystemExit(f"path: every path of {kit} is left out")

    # GATE
    print(f"# {kit}: {len(unseen)} paths of unseen nets at the gate's slews "
          f"{', '.join(f'{slew * 1e9:.4g}' for slew in slews)} ns, {len(judged)} judged, in {seconds:.1f} s")
    gate = summary("unseen paths judged (the gate)", judged)
    summary("every unseen path", unseen)
    fitted = summary("fit paths", fit)

    # EQUIVALENT SLEWS
    candidates = {}
    for name in EQUIVALENT_SLEWS:
        chosen = rows[f"path {name}"]
        fit_worst = max(row.ratio for row in chosen if row.role == "fit")
        unseen_worst = max(row.ratio for row in chosen if row.role == "unseen")
        candidates[name] = fit_worst
        print(f"# equivalent slew {name}{' (chosen)' if name == EQUIVALENT else ''}: worst path ratio {fit_worst:.4f} "
              f"on fit nets, {unseen_worst:.4f} on every unseen path")
    receivers = sorted({(row.receiver, row.edge) for row in unseen})
    for receiver, edge in receivers:
        picked = [row for row in unseen if (row.receiver, row.edge) == (receiver, edge)]
        worst = max(picked, key=lambda row: row.ratio)
        state = "left out" if (receiver, edge) in left else "judged"
        print(f"# receiver {receiver}, {edge} input ({state}): worst ratio {worst.ratio:.4f}, {worst.pct:+.2f}% at "
              f"{worst.net} {worst.node}, over {len(picked)} paths")
    misses = [row for row in judged if row.ratio > 1.0]
    for row in sorted(misses, key=lambda row: -row.ratio):
        print(f"# MISS {row.text()}")
    stale = [key for key in left if all(row.ratio <= 1.0 for row in unseen if (row.receiver, row.edge) == key)]
    for receiver, edge in stale:
        print(f"# left out but within the bound: {receiver}, {edge} input")

    # THE RAMP AGAINST THE SINK'S OWN WAVEFORM
    with open(Path("build") / "drivers" / f"{kit}.pickle", "rb") as stream:
        saved = pickle.load(stream)
    senses = kit_gate(kit)[0]
    try:
        for row in sorted(unseen, key=lambda row: -row.ratio)[:WAVEFORM_PATHS]:
            path, delay = sink_waveform_delay(kit, row, saved, senses)
            print(f"# {row.net} {row.node} into {row.receiver}, {row.edge} at the sink, {row.slew * 1e9:.4g} ns input: "
                  f"path {row.model * 1e12:.1f} ps with a ramp at the {EQUIVALENT} equivalent slew, "
                  f"{(path.sink_delay + delay) * 1e12:.1f} ps with the "
                  f"sink's own waveform in ngspice, reference {row.reference * 1e12:.1f} ps")
        hand = hand_check(kit, saved, senses)
    except NgspiceError as error:
        raise SystemExit(f"path: {error}") from None

    # FIGURES
    print(f"worst_ratio = {gate.ratio:.6g}")
    print(f"worst_pct = {max(abs(row.pct) for row in judged):.6g}")
    print(f"misses = {len(misses)}")
    print(f"left_out = {len(left)}")
    print(f"left_out_within_bound = {len(stale)}")
    print(f"every_path_worst_ratio = {max(row.ratio for row in unseen):.6g}")
    print(f"fit_worst_ratio = {fitted.ratio:.6g}")
    print(f"paths = {len(judged)}")
    print(f"hand_check_ps = {hand * 1e12:.6g}")
    for name, ratio in candidates.items():
        print(f"fit_worst_ratio_{name.replace('-', '_')} = {ratio:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
