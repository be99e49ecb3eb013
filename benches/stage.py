import multiprocessing
import os
import pickle
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from benches.compare import CASES, kit_cases
from pare.cases import load_case
from pare.ngspice import NgspiceError
from pare.paths import EQUIVALENT, EQUIVALENT_SLEWS, PathError, equivalent_slew, stage_paths
from pare.reference import STEP_LIMIT, ReferenceError, kit_gate, kit_references
from pare.spef import read_spef
from pare.stage import StageError, run_stage
from pare.tree import build_tree

WORKERS = 2
RELATIVE_BOUND = 0.05
ABSOLUTE_BOUND = 2e-12    # s
PATH_BOUND = 0.10         # of the path delay, driver input to receiver output
WORST_SHOWN = 5
KINDS = ("two_pole", "exact", "pin", "sink_slew", "path") + tuple(f"path {name}" for name in EQUIVALENT_SLEWS)


@dataclass(frozen=True)
class Row:
    net: str
    role: str
    arc: str
    node: str             # a sink, or "driver pin"
    edge: str
    slew: float           # s at the driver input
    model: float          # s, PARE's delay
    reference: float      # s, ngspice's
    receiver: str = ""    # the receiver arc, on a path
    relative: float = RELATIVE_BOUND
    absolute: float = ABSOLUTE_BOUND
    annotated_slew: float | None = None    # s, the equivalent slew of the sink waveform, at which a receiver is read

    @property
    def error(self):
        return self.model - self.reference

    @property
    def ratio(self):
        return abs(self.error) / max(self.relative * abs(self.reference), self.absolute)

    @property
    def pct(self):
        return self.error / self.reference * 100.0

    def text(self):
        receiver = f" into {self.receiver}" if self.receiver else ""
        return (f"{self.net} {self.node}{receiver} ({self.arc}, {self.edge} output, {self.slew * 1e9:.4g} ns input): "
                f"PARE {self.model * 1e12:.2f} ps, ngspice {self.reference * 1e12:.2f} ps, "
                f"{self.pct:+.2f}% ({self.error * 1e12:+.2f} ps), ratio {self.ratio:.3f}")


def net_stages(name, tables_path, runs, role, senses=None, exact=True):
    """Rows of one net, by both load models, at the driver pin and, given the arcs' senses, on each
    driver-wire-receiver path, and the stage model's time."""
    with open(tables_path, "rb") as stream:
        saved = pickle.load(stream)
    setup = saved["plan"].setup
    results = {result.arc: result for result in saved["results"]}
    case = load_case(CASES / f"{name}.toml")
    tree = build_tree(read_spef(case.spef).nets[0], 1.0)
    arc = case.driver_arc.name
    rows = {kind: [] for kind in KINDS}
    started = time.perf_counter()
    for (edge, slew), reference in runs.items():
        table = results[case.driver_arc].tables[edge]
        charges = {sink: results[receiver].charges[edge] for sink, receiver in case.receivers.items()}
        stage = run_stage(tree, table, charges, slew, setup, exact)
        for sink, measured in reference.sinks.items():
            annotated = equivalent_slew(stage.sinks[sink], EQUIVALENT, setup, f"net {name}, sink {sink}")
            rows["two_pole"].append(Row(name, role, arc, sink, edge, slew, stage.sinks[sink].delay, measured.delay,
                                        annotated_slew=annotated))
            rows["sink_slew"].append(Row(name, role, arc, sink, edge, slew, stage.sinks[sink].slew, measured.slew))
            if exact:
                rows["exact"].append(Row(name, role, arc, sink, edge, slew, stage.exact[sink].delay, measured.delay))
        rows["pin"].append(Row(name, role, arc, "driver pin", edge, slew, stage.pin.delay, reference.pin.delay))
        if senses is not None:
            for candidate in EQUIVALENT_SLEWS:
                for sink, path in stage_paths(stage, case.receivers, charges, senses, setup, candidate).items():
                    rows[f"path {candidate}"].append(Row(name, role, arc, sink, edge, slew, path.delay,
                                                         reference.receivers[sink].delay, path.receiver.name,
                                                         PATH_BOUND, 0.0))
            rows["path"] = rows[f"path {EQUIVALENT}"]
    return rows, time.perf_counter() - started


def run_nets(kit, exact=True, paths=False):
    """Rows of every net of the kit at the gate's slews, with the reference runs and the time taken."""
    build = Path("build")
    tables = build / "drivers" / f"{kit}.pickle"
    if not tables.is_file():
        raise SystemExit(f"{kit}: {tables} is missing; run pare characterise --kit {kit} first")
    try:
        _, _, slews, nets = kit_references(kit, CASES, build, WORKERS, STEP_LIMIT)
    except (NgspiceError, ReferenceError) as error:
        raise SystemExit(f"{kit}: {error}") from None
    roles = {row["name"]: row["role"] for row in kit_cases([kit], "stage")}
    senses = kit_gate(kit)[0] if paths else None

    started = time.perf_counter()
    os.environ["OMP_NUM_THREADS"] = "1"
    with ProcessPoolExecutor(WORKERS, mp_context=multiprocessing.get_context("spawn")) as pool:
        # the full tree is printed for the unseen nets alone, so the fit nets (the 17,530-node ones among
        # them) are staged by their load models only
        futures = [pool.submit(net_stages, net.net, tables, net.runs, roles[net.net], senses,
                               exact and roles[net.net] == "unseen") for net in nets]
        try:
            outcomes = [future.result() for future in futures]
        except (StageError, PathError, KeyError) as error:
            raise SystemExit(f"{kit}: {error}") from None
    seconds = time.perf_counter() - started
    rows = {kind: [row for outcome, _ in outcomes for row in outcome[kind]] for kind in KINDS}
    return rows, slews, nets, outcomes, seconds


def summary(label, rows):
    worst = max(rows, key=lambda row: row.ratio)
    widest = max(rows, key=lambda row: abs(row.pct))
    print(f"# {label}: worst ratio {worst.ratio:.4f} at {worst.text()}")
    print(f"# {label}: widest error {widest.pct:+.3f}% at {widest.net} {widest.node}")
    return worst


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    kit = kit_cases(argv, "stage")[0]["kit"]
    rows, slews, nets, outcomes, seconds = run_nets(kit)
    session = {net.net: net.seconds / max(1, len(net.runs)) for net in nets}

    unseen = {kind: [row for row in rows[kind] if row.role == "unseen"] for kind in rows}
    fit = {kind: [row for row in rows[kind] if row.role == "fit"] for kind in rows}

    # GATE AND ITS NEIGHBOURS
    print(f"# {kit}: {len(nets)} nets, {len(rows['two_pole'])} sink delays at the gate's slews "
          f"{', '.join(f'{slew * 1e9:.4g}' for slew in slews)} ns, both edges")
    gate = summary("unseen, two-pole loads (the gate)", unseen["two_pole"])
    exact = summary("unseen, the full tree", unseen["exact"])
    pin = summary("unseen, driver pin (printed, not gated)", unseen["pin"])
    fitted = summary("fit, two-pole loads", fit["two_pole"])
    for row in sorted(unseen["two_pole"], key=lambda row: -row.ratio)[:WORST_SHOWN]:
        print(f"# worst: {row.text()}")
    arcs = sorted({row.arc for row in unseen["two_pole"]})
    for arc in arcs:
        for edge in ("rise", "fall"):
            picked = [row for row in unseen["two_pole"] if row.arc == arc and row.edge == edge]
            through = [row for row in unseen["exact"] if row.arc == arc and row.edge == edge]
            print(f"# arc {arc}, {edge} output: worst ratio {max(row.ratio for row in picked):.4f} by two-pole loads, "
                  f"{max(row.ratio for row in through):.4f} through the tree, over {len(picked)} sink delays")
    misses = [row for row in unseen["two_pole"] if row.ratio > 1.0]
    for row in sorted(misses, key=lambda row: -row.ratio):
        print(f"# MISS {row.text()}")
    for row in sorted((row for row in fit["two_pole"] if row.ratio > 1.0), key=lambda row: -row.ratio):
        print(f"# fit miss {row.text()}")

    # SINK SLEWS
    slew_rows = unseen["sink_slew"]
    widest = max(slew_rows, key=lambda row: abs(row.pct))
    furthest = max(slew_rows, key=lambda row: abs(row.error))
    print(f"# sink slews against ngspice (printed, not gated), unseen: widest {widest.pct:+.2f}% at {widest.text()}")
    print(f"# sink slews, unseen: furthest {furthest.error * 1e12:+.2f} ps at {furthest.text()}")
    for arc in arcs:
        for edge in ("rise", "fall"):
            picked = [row for row in slew_rows if row.arc == arc and row.edge == edge]
            worst = max(picked, key=lambda row: abs(row.pct))
            print(f"# sink slews of arc {arc}, {edge} output: widest {worst.pct:+.2f}% ({worst.error * 1e12:+.2f} ps) "
                  f"at {worst.net} {worst.node}, furthest {max(abs(row.error) for row in picked) * 1e12:.2f} ps")

    # TIME
    model = {net.net: spent / max(1, len(net.runs)) for net, (_, spent) in zip(nets, outcomes)}
    slowest = max(model, key=model.get)
    print(f"# stage model {sum(model.values()) / len(model):.3f} s per run of a net on average, "
          f"{model[slowest]:.3f} s at most ({slowest}); reference session {sum(session.values()) / len(session):.3f} s "
          f"per run; {seconds:.1f} s on {WORKERS} workers in all")

    # FIGURES
    print(f"worst_ratio = {gate.ratio:.6g}")
    print(f"worst_pct = {max(abs(row.pct) for row in unseen['two_pole']):.6g}")
    print(f"worst_ps = {max(abs(row.error) for row in unseen['two_pole']) * 1e12:.6g}")
    print(f"misses = {len(misses)}")
    print(f"exact_worst_ratio = {exact.ratio:.6g}")
    print(f"pin_worst_ratio = {pin.ratio:.6g}")
    print(f"fit_worst_ratio = {fitted.ratio:.6g}")
    print(f"sink_delays = {len(unseen['two_pole'])}")
    print(f"arcs = {len(arcs)}")
    print(f"sink_slew_worst_pct = {abs(widest.pct):.6g}")
    print(f"sink_slew_worst_ps = {abs(furthest.error) * 1e12:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
