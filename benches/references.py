import os
import pickle
import re
import subprocess
import sys
from pathlib import Path

from benches.compare import CASES, kit_cases
from pare.cases import load_case
from pare.ngspice import NgspiceError
from pare.reference import CHECK_STEP, STEP_LIMIT, ReferenceError, kit_references, reference_deck

WORKERS = 2
STEP_RELATIVE = 0.005     # the 50 ps runs within 0.5% or 0.2 ps of the 10 ps runs
STEP_ABSOLUTE = 0.2e-12   # s
HEADROOM = 1.5            # the receivers' slew axis over the largest sink slew
MEASURE = re.compile(r"^(t_in|t_sink)\s*=\s*([-+0-9.eE]+)", re.MULTILINE)

BATCH = """.tran {step!r} {stop!r} 0 {step!r}
.meas tran t_in when v(in)={level!r} {input_edge}=1
.meas tran t_sink when v({node})={level!r} {output_edge}=1
.end
"""


def nodes_of(run):
    """(name, Edge) of the driver pin, every sink and every receiver's output of one run."""
    return ([("pin", run.pin)] + list(run.sinks.items())
            + [(f"receiver at {sink}", edge) for sink, edge in run.receivers.items()])


def step_check(coarse, fine):
    """Worst ratio of |coarse - fine| delay to max(0.5% of fine, 0.2 ps) over every fit net, run and node."""
    by_net = {net.net: net for net in coarse}
    worst = (0.0, 0.0, 0.0, "", "", None)
    for net in fine:
        if net.net not in by_net:
            raise SystemExit(f"references: net {net.net} has a 10 ps run and no 50 ps run")
        for key, run in net.runs.items():
            other = dict(nodes_of(by_net[net.net].runs[key]))
            for name, edge in nodes_of(run):
                difference = abs(other[name].delay - edge.delay)
                ratio = difference / max(STEP_RELATIVE * abs(edge.delay), STEP_ABSOLUTE)
                if ratio > worst[0]:
                    worst = (ratio, difference, difference / abs(edge.delay) * 100.0, net.net, name, key)
    return worst


def batch_check(kit, setup, senses, nets, run_folder):
    """One sink delay of the first unseen net, from a plain ngspice batch run of the same deck in a file."""
    row = next(row for row in kit_cases([kit], "references") if row["role"] == "unseen")
    case = load_case(CASES / f"{row['name']}.toml")
    reference = next(net for net in nets if net.net == case.name)
    (output_edge, slew), run = next(iter(reference.runs.items()))
    sink = case.sinks[-1]
    deck, _, sinks, _ = reference_deck(case, setup, Path(setup.netlist).read_text())
    ramp = setup.ramp(slew)
    positive = senses[case.driver_arc] == "positive_unate"
    input_rising = output_edge if positive else ("fall" if output_edge == "rise" else "rise")
    start, end = (0.0, setup.vdd) if input_rising == "rise" else (setup.vdd, 0.0)
    deck = deck.replace("VIN in 0 pwl(0 0 1e-09 0)", f"VIN in 0 pwl(0 {start!r} {ramp!r} {end!r})")
    stop = ramp + 4.0 * max(edge.delay for edge in run.receivers.values())
    deck = deck.replace(".end\n", BATCH.format(step=STEP_LIMIT, stop=stop, level=setup.delay_threshold * setup.vdd,
                                               input_edge=input_rising, node=sinks[sink], output_edge=output_edge))
    run_folder.mkdir(parents=True, exist_ok=True)
    (run_folder / "batch.sp").write_text(deck)
    (run_folder / ".spiceinit").write_text("\n".join(setup.init) + "\n")
    result = subprocess.run(["ngspice", "-b", "batch.sp"], cwd=run_folder, capture_output=True, text=True,
                            timeout=600, env=os.environ | {"HOME": str(run_folder.resolve())})
    found = dict(MEASURE.findall(result.stdout))
    if result.returncode != 0 or set(found) != {"t_in", "t_sink"}:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-10:])
        raise SystemExit(f"references: the batch run of {case.name} failed or measured nothing:\n{tail}")
    batch = float(found["t_sink"]) - float(found["t_in"])
    session = run.sinks[sink].delay
    print(f"# second simulation: {case.name} {sink}, {output_edge} output at {slew * 1e9:.4g} ns, "
          f"session {session * 1e12:.4f} ps, ngspice -b {batch * 1e12:.4f} ps")
    return abs(batch - session) / abs(session) * 100.0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    rows = kit_cases(argv, "references")
    kit = rows[0]["kit"]
    build = Path("build")
    try:
        setup, senses, slews, nets = kit_references(kit, CASES, build, WORKERS, STEP_LIMIT)
        _, _, _, fine = kit_references(kit, CASES, build, WORKERS, CHECK_STEP, ("fit",))
    except (NgspiceError, ReferenceError) as error:
        raise SystemExit(f"references: {error}") from None
    tables = build / "drivers" / f"{kit}.pickle"
    if not tables.is_file():
        raise SystemExit(f"references: {tables} is missing; run pare characterise --kit {kit} first")
    with open(tables, "rb") as stream:
        results = pickle.load(stream)["results"]
    top = min(max(charge.slews) for result in results for charge in result.charges.values())
    bottom = max(min(charge.slews) for result in results for charge in result.charges.values())

    # RANGES
    runs = [(net.net, key, run) for net in nets for key, run in net.runs.items()]
    pins = [run.pin.delay for _, _, run in runs]
    sinks = [(edge.delay, edge.slew, net, sink, key) for net, key, run in runs for sink, edge in run.sinks.items()]
    largest = max(sinks, key=lambda item: item[1])
    smallest = min(sinks, key=lambda item: item[1])
    print(f"# {kit}: {len(nets)} nets, gate slews {', '.join(f'{slew * 1e9:.4g}' for slew in slews)} ns")
    print(f"# driver pin delay {min(pins) * 1e12:.2f} ps to {max(pins) * 1e12:.2f} ps, sink delay "
          f"{min(s[0] for s in sinks) * 1e12:.2f} ps to {max(s[0] for s in sinks) * 1e12:.2f} ps")
    print(f"# largest sink slew {largest[1] * 1e9:.4f} ns at {largest[2]} {largest[3]} ({largest[4][0]} output, "
          f"{largest[4][1] * 1e9:.4g} ns input), smallest {smallest[1] * 1e12:.2f} ps at {smallest[2]} {smallest[3]}; "
          f"receivers' slew axis from {bottom * 1e12:.4g} ps to {top * 1e9:.4g} ns")
    worst = step_check(nets, fine)
    print(f"# step check: worst {worst[2]:.4f}% ({worst[1] * 1e12:.4f} ps) at {worst[3]} {worst[4]}, "
          f"{worst[5][0]} output, {worst[5][1] * 1e9:.4g} ns input")
    slowest = max(nets, key=lambda net: net.seconds)
    print(f"# sessions: {sum(net.seconds for net in nets):.1f} s at 50 ps, {sum(net.seconds for net in fine):.1f} s "
          f"at 10 ps, slowest {slowest.net} {slowest.seconds:.1f} s")
    batch = batch_check(kit, setup, senses, nets, Path(os.environ.get("SIGNOFF_DIR", "build")) / "runs" / "batch" / kit)

    # FIGURES
    print(f"nets_run = {len(nets)}")
    print(f"sessions = {len(nets) + len(fine)}")
    print(f"transients = {sum(net.transients for net in nets) + sum(net.transients for net in fine)}")
    print(f"step_check_ratio = {worst[0]:.6g}")
    print(f"step_check_pct = {worst[2]:.6g}")
    print(f"pin_delay_min_ps = {min(pins) * 1e12:.6g}")
    print(f"pin_delay_max_ps = {max(pins) * 1e12:.6g}")
    print(f"sink_delay_min_ps = {min(s[0] for s in sinks) * 1e12:.6g}")
    print(f"sink_delay_max_ps = {max(s[0] for s in sinks) * 1e12:.6g}")
    print(f"largest_sink_slew_ns = {largest[1] * 1e9:.6g}")
    print(f"smallest_sink_slew_ps = {smallest[1] * 1e12:.6g}")
    print(f"slew_headroom = {min(top / (HEADROOM * largest[1]), smallest[1] / (HEADROOM * bottom)):.6g}")
    print(f"batch_pct = {batch:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
