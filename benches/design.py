import argparse
import csv
import dataclasses
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from pare.characterise import library_name
from pare.design import COUPLING_REFUSED, DesignError, Options, read_net_list, report_lines, run_design, shown
from pare.liberty import LibertyError, kit_liberty
from pare.sdf import SdfError, write_sdf, write_slews
from pare.spef import SpefError

ROOT = Path(__file__).resolve().parent.parent
FIXTURES = ROOT / "tests" / "fixtures" / "flow"
PLATFORMS = {"sky130A": "sky130hd", "ihp-sg13g2": "ihp-sg13g2"}
COUPLING_FACTOR = 1.0
PORT_SLEW = 0.1e-9       # s, the ideal ramp at every input port, as OpenSTA's set_input_transition
PORT_LOAD = 5e-15        # F at every output port, as OpenSTA's set_load
REPEATS = 1
REAL_NETS = ROOT / "tests" / "cases" / "design"
REAL_LEFT_OUT = ROOT / "lib" / "real_left_out.csv"
WORST_SHOWN = 5
MESSAGE = re.compile(r"^(Warning|Error)\b.*", re.MULTILINE)
ANNOTATED = re.compile(r"^(cell arcs|internal net arcs|net arcs from primary inputs|net arcs to primary outputs)"
                       r"\s+(\d+)\s+(\d+)\s+(\d+)$", re.MULTILINE)
TIMED = re.compile(r"^TIMED_S (\S+)$", re.MULTILINE)

READBACK = """read_liberty {{{pare}}}
read_liberty {{{kit}}}
read_verilog {{{netlist}}}
link_design {top}
read_spef {{{spef}}}
read_sdc {{{sdc}}}
read_sdf {{{sdf}}}
source {{{slews}}}
report_annotated_delay
"""

TIMING = """set start [clock microseconds]
read_liberty {{{pare}}}
read_liberty {{{kit}}}
read_verilog {{{netlist}}}
link_design {top}
read_spef {{{spef}}}
read_sdc {{{sdc}}}
report_checks -digits 3
puts "TIMED_S [expr {{([clock microseconds] - $start) * 1e-6}}]"
"""


class BenchError(Exception):
    pass


# ONE NET IN NGSPICE

def timed_net(report, parsed, kit, folder):
    """The staged net of an instance driver with the most sinks (the first in the SPEF among equals), played
    in ngspice at its slowest rising arc, both output edges at the input slews that OpenSTA gave that arc's
    input on each edge. Returns the line, the stage time per run in pare design, the ngspice time per run
    and the session's figures."""
    from pare.drivers import Arc
    from pare.liberty import kit_cells
    from pare.netdeck import net_files, play_net, spef_loads
    from pare.receivers import receiver_state
    from pare.reference import STEP_LIMIT

    staged = [line for line in report.lines if line.staged and not line.driver.startswith("port ")]
    if not staged:
        raise BenchError("no net of an instance driver is staged")
    line = max(staged, key=lambda item: item.sinks)
    net = next(net for net in parsed.nets if net.name == line.net)
    arc = line.edges["rise"].arc
    slews = sorted({line.arcs[(arc, edge)].slew for edge in ("rise", "fall")})
    loads = {pin.name: pin.cell for pin in net.pins if pin.kind == "I" and pin.direction == "I"}
    cells = kit_cells(kit, list(dict.fromkeys([arc.cell, *loads.values()])))
    receivers = {}
    for sink, cell in loads.items():
        pin = sink.rsplit(parsed.delimiter, 1)[1]
        side, output = receiver_state(cells[cell], pin)
        receivers[sink] = Arc(cell, pin, output, side)
    setup, netlist_text = net_files(kit, list(cells), Path(folder) / "net")
    played = play_net(net, parsed, COUPLING_FACTOR, arc, receivers, spef_loads(parsed), setup, netlist_text,
                      PORT_LOAD, slews, STEP_LIMIT, cells)
    stage = line.seconds / len(line.arcs)
    batch = batch_check(net, parsed, arc, receivers, setup, netlist_text, cells, line, played, Path(folder) / "batch")
    return line, arc, stage, (played.seconds + played.deck_seconds) / len(played.runs), played, batch


BATCH_MEASURES = """.tran {step!r} {stop!r} 0 {step!r}
.meas tran t_in when v({input})={half!r} {input_edge}=1
.meas tran t_sink when v({sink})={half!r} {output_edge}=1
.end
"""
BATCH_VALUE = re.compile(r"^(t_in|t_sink)\s*=\s*(\S+)", re.MULTILINE)


def batch_check(net, parsed, arc, receivers, setup, netlist_text, cells, line, played, folder):
    """The worst sink's delay of the rising output in a plain ngspice batch run of the same deck, against
    the session's, in percent."""
    from pare.drivers import number
    from pare.netdeck import INPUT, net_deck, spef_loads
    from pare.reference import STEP_LIMIT

    figures = line.arcs[(arc, "rise")]
    sink = figures.worst[0]
    session = played.runs[("rise", float(figures.slew))].sinks[sink].delay
    deck, _, nodes = net_deck(net, parsed, COUPLING_FACTOR, arc, receivers, spef_loads(parsed), setup, netlist_text,
                              PORT_LOAD, cells)
    ramp = setup.ramp(figures.slew)
    start, end = (0.0, setup.vdd) if figures.input_edge == "rise" else (setup.vdd, 0.0)
    placeholder = f"VIN {INPUT} 0 pwl(0 0 1e-09 0)"
    if placeholder not in deck:
        raise BenchError(f"net {net.name}: the deck has no input source {placeholder!r}")
    deck = deck.replace(placeholder, f"VIN {INPUT} 0 pwl(0 {number(start)} {number(ramp)} {number(end)})")
    stop = ramp + 4.0 * session + 1e-9
    deck = deck[:deck.rindex(".end")] + BATCH_MEASURES.format(
        step=STEP_LIMIT, stop=stop, input=INPUT, sink=nodes[sink], half=setup.vdd * setup.delay_threshold,
        input_edge=figures.input_edge, output_edge="rise")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "net.sp").write_text(deck)
    (folder / ".spiceinit").write_text("\n".join(setup.init) + "\n")
    run = subprocess.run(["ngspice", "-b", "net.sp"], cwd=folder, capture_output=True, text=True,
                         env=os.environ | {"HOME": str(folder.resolve())})
    found = {key: float(value) for key, value in BATCH_VALUE.findall(run.stdout)}
    if run.returncode != 0 or set(found) != {"t_in", "t_sink"}:
        tail = "\n".join((run.stdout + run.stderr).splitlines()[-10:])
        raise BenchError(f"the batch run of net {net.name} failed or measured nothing:\n{tail}")
    batch = found["t_sink"] - found["t_in"]
    return sink, session, batch, (session - batch) / batch * 100.0


def against_ngspice(line, arc, played):
    """PARE's pin delay and worst sink delay of the played arc on each edge against ngspice's, in percent."""
    errors = {}
    for edge in ("rise", "fall"):
        figures = line.arcs[(arc, edge)]
        run = played.runs[(edge, float(figures.slew))]
        sink, (delay, _, _) = figures.worst
        errors[edge] = ((figures.pin - run.pin.delay) / run.pin.delay * 100.0,
                        (delay - run.sinks[sink].delay) / run.sinks[sink].delay * 100.0)
    return errors


def read_left_out(path, kit):
    """Driver arcs and output edges left out of the real-net gate, each with its measured error."""
    with open(path, newline="") as stream:
        rows = list(csv.DictReader(line for line in stream if not line.startswith("#")))
    if rows and set(rows[0]) != {"kit", "arc", "edge", "error", "source"}:
        raise BenchError(f"{path}: the columns are {', '.join(rows[0])}, not kit, arc, edge, error and source")
    return {(row["arc"], row["edge"]): row["error"] for row in rows if row["kit"] == kit}


def real_gate(report, kit):
    """The worst sink-delay ratio of the played real nets over every arc and edge that is not left out, each
    miss and failed session by name, and the sink slews beside it."""
    left = read_left_out(REAL_LEFT_OUT, kit)
    failed = {key: outcome for key, outcome in report.played.items() if isinstance(outcome, str)}
    for (net, arc), outcome in failed.items():
        print(f"# failed: {net} ({arc}): {outcome}")
    judged = [row for row in report.real if (row.arc, row.edge) not in left]
    if not judged:
        raise BenchError(f"no sink delay of a real net of {kit} is judged")
    misses = sorted((row for row in judged if row.ratio > 1.0), key=lambda row: -row.ratio)
    for row in misses or sorted(judged, key=lambda row: -row.ratio)[:WORST_SHOWN]:
        print(f"# {'miss' if row.ratio > 1.0 else 'worst'}: {row.text()}")
    for arc, edge in sorted({(row.arc, row.edge) for row in report.real}):
        rows = [row for row in report.real if (row.arc, row.edge) == (arc, edge)]
        worst = max(rows, key=lambda row: row.ratio)
        slews = max(rows, key=lambda row: abs(row.model_slew - row.reference_slew) / row.reference_slew)
        state = "left out" if (arc, edge) in left else "judged"
        print(f"# arc {arc}, {edge} output ({state}): worst ratio {worst.ratio:.4f} ({worst.pct:+.2f}%) over "
              f"{len(rows)} sink delays; widest sink slew error "
              f"{(slews.model_slew - slews.reference_slew) / slews.reference_slew * 100:+.2f}%")
    stale = [key for key in left if all(row.ratio <= 1.0 for row in report.real if (row.arc, row.edge) == key)]
    for arc, edge in stale:
        print(f"# left out but within the bound: {arc}, {edge} output")
    worst = max(judged, key=lambda row: row.ratio)
    slew = max(report.real, key=lambda row: abs(row.model_slew - row.reference_slew) / row.reference_slew)
    print(f"real_nets = {len({row.net for row in report.real} | {net for net, _ in failed})}")
    print(f"real_sessions = {len(report.played)}")
    print(f"real_failed = {len(failed)}")
    print(f"real_sink_delays = {len(judged)}")
    print(f"real_worst_ratio = {worst.ratio:.6g}")
    print(f"real_misses = {len(misses)}")
    print(f"real_left_out = {len(left)}")
    print(f"real_left_out_within_bound = {len(stale)}")
    print(f"real_sink_slew_worst_pct = {(slew.model_slew - slew.reference_slew) / slew.reference_slew * 100:.6g}")

    # paths into characterised receivers, printed beside the gate
    paths = [row for row in report.paths if not isinstance(row, str)]
    untimed = [row for row in report.paths if isinstance(row, str)]
    if untimed:
        print(f"# {len(untimed)} paths not timed, the first: {untimed[0]}")
    print(f"real_paths_not_timed = {len(untimed)}")
    if paths:
        worst = max(paths, key=lambda row: abs(row.pct))
        print(f"# widest path, driver input to receiver output: {shown(worst.net)} {shown(worst.sink)} ({worst.arc}, "
              f"{worst.edge} output, {worst.slew * 1e9:.4g} ns input): PARE {worst.model * 1e12:.2f} ps, ngspice "
              f"{worst.reference * 1e12:.2f} ps, {worst.pct:+.2f}%")
        print(f"real_paths = {len(paths)}")
        print(f"real_path_worst_pct = {worst.pct:.6g}")
    else:
        print("# no path of a played net ends in a characterised receiver")
        print("real_paths = 0")


def fixture(kit):
    folder = FIXTURES / f"gcd_{PLATFORMS[kit]}"
    return folder / "6_final.spef", folder / "6_final.v", folder / "6_final.sdc"


def opensta(script, folder, name):
    path = Path(folder) / name
    path.write_text(script)
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "-threads", "1", path.name], cwd=folder,
                         capture_output=True, text=True)
    output = run.stdout + run.stderr
    if run.returncode != 0:
        raise BenchError(f"{name}: sta exited with status {run.returncode}:\n{output[-2000:]}")
    return output


def annotated(output):
    """Written-and-annotated counts of OpenSTA's report_annotated_delay, by kind of arc."""
    found = {kind: (int(total), int(done)) for kind, total, done, _ in ANNOTATED.findall(output)}
    if len(found) != 4:
        raise BenchError(f"report_annotated_delay gave {len(found)} of its 4 rows")
    return found


def timed(output):
    found = TIMED.findall(output)
    if len(found) != 1:
        raise BenchError(f"the OpenSTA log holds {len(found)} TIMED_S lines, not one")
    seconds = float(found[0])
    if not seconds > 0.0:
        raise BenchError(f"TIMED_S {found[0]} is not a positive time")
    return seconds


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m benches.design")
    parser.add_argument("kit", choices=sorted(PLATFORMS))
    parser.add_argument("--build", default="build")
    parser.add_argument("--repeats", type=int, default=REPEATS)
    args = parser.parse_args(argv)

    spef, netlist, sdc = fixture(args.kit)
    pare = ROOT / "lib" / f"{library_name(args.kit)}.lib"
    kit = kit_liberty(args.kit)[0].path
    folder = Path(args.build) / "runs" / "design" / args.kit
    folder.mkdir(parents=True, exist_ok=True)
    options = Options(COUPLING_FACTOR, None, PORT_SLEW, PORT_LOAD, str(sdc), None, 2, args.build)

    # first use measures the receivers and plays the listed nets, then the design is timed with them cached
    started = time.perf_counter()
    played = dataclasses.replace(options, spice=read_net_list(REAL_NETS / f"real_nets_{args.kit}.txt"))
    real, _ = run_design(spef, netlist, pare, kit, None, played, folder / "first")
    first = time.perf_counter() - started
    best = None
    for _ in range(args.repeats):
        started = time.perf_counter()
        report, parsed = run_design(spef, netlist, pare, kit, None, options, folder / "pare")
        seconds = time.perf_counter() - started
        best = seconds if best is None else min(best, seconds)
    for line in report_lines(report, options)[len(report.lines) + 1:]:
        print(f"# {line}")

    # OpenSTA times the same design
    values = dict(pare=pare.resolve(), kit=kit, netlist=netlist.resolve(), top=parsed.design, spef=spef.resolve(),
                  sdc=sdc.resolve())
    sta = min(timed(opensta(TIMING.format(**values), folder, "timing.tcl")) for _ in range(args.repeats))

    # the SDF read back
    sdf = folder / "design.sdf"
    write_sdf(parsed.design, report.sdf, sdf)
    write_slews(report.sdf, folder / "design_slews.tcl")
    output = opensta(READBACK.format(**values | dict(spef=(folder / "pare" / "design.spef").resolve(),
                                                     sdf=sdf.resolve(),
                                                     slews=(folder / "design_slews.tcl").resolve())),
                     folder, "readback.tcl")
    counts = annotated(output)
    iopaths = sum(1 for driver in report.sdf if driver.pin)
    interconnects = sum(len(driver.interconnect) for driver in report.sdf)
    annotated_interconnects = sum(counts[kind][1] for kind in counts if kind != "cell arcs")

    staged = sum(1 for line in report.lines if line.staged)
    reasons = report.counts()
    unlinked = sum(1 for library in report.linked.values() if library != report.library)
    print(f"# gcd on {PLATFORMS[args.kit]}, coupling factor {COUPLING_FACTOR:g}, port slew {PORT_SLEW * 1e12:g} ps, "
          f"port load {PORT_LOAD * 1e15:g} fF; first run, measuring the receivers that the cache lacks, {first:.1f} s")
    print(f"design_nets = {len(report.lines)}")
    print(f"design_staged = {staged}")
    for reason, count in sorted(reasons.items()):
        print(f"design_left_{reason.replace(' ', '_')} = {count}")
    print(f"design_coupling_refused = {reasons.get(COUPLING_REFUSED, 0)}")
    print(f"design_sta_warnings = {len(report.warnings)}")
    print(f"design_linked = {len(report.linked) - unlinked}")
    print(f"design_unlinked = {unlinked}")
    print(f"design_sdf_warnings = {len(MESSAGE.findall(output))}")
    print(f"design_sdf_iopath = {iopaths}")
    print(f"design_sdf_iopath_missing = {iopaths - counts['cell arcs'][1]}")
    print(f"design_sdf_interconnect = {interconnects}")
    print(f"design_sdf_interconnect_missing = {interconnects - annotated_interconnects}")
    print(f"design_receiver_kinds = {len(report.receivers)}")
    for part, value in report.seconds.items():
        print(f"design_pare_{part}_s = {value:.4g}")
    print(f"design_pare_s = {best:.4g}")
    print(f"design_opensta_timing_s = {sta:.4g}")
    print(f"design_vs_opensta = {best / sta:.4g}")

    real_gate(real, args.kit)

    line, arc, stage, session, played, (sink, ours, batch, batch_pct) = timed_net(report, parsed, args.kit, folder)
    print(f"# net {line.net} ({line.driver}, {line.sinks} sinks): {len(line.arcs)} stage runs in "
          f"{line.seconds:.3f} s; ngspice {len(played.runs)} runs of {arc.name}, {played.transients} transients, "
          f"deck {played.deck_seconds:.3f} s and session {played.seconds:.3f} s")
    errors = against_ngspice(line, arc, played)
    for edge, (pin_error, sink_error) in errors.items():
        print(f"# {edge} output: PARE's pin delay {pin_error:+.2f}% and worst sink delay {sink_error:+.2f}% from "
              f"ngspice")
    print(f"# {line.net} {sink}, rising output: {ours * 1e12:.2f} ps in PARE's session, {batch * 1e12:.2f} ps in ngspice -b of the "
          f"same deck")
    print(f"real_batch_pct = {abs(batch_pct):.4g}")
    print(f"design_ngspice_pct = {max(abs(value) for pair in errors.values() for value in pair):.4g}")
    print(f"design_stage_run_s = {stage:.4g}")
    print(f"design_ngspice_run_s = {session:.4g}")
    print(f"design_stage_vs_ngspice = {stage / session:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, DesignError, SdfError, SpefError, LibertyError, OSError) as error:
        print(f"design: {error}", file=sys.stderr)
        sys.exit(1)
