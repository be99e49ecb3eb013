import os
import re
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

from benches.compare import CASES, kit_cases
from benches.map import LogError, ToolError, run_tool
from benches.reduce import BenchError, written as reduced_forms
from benches.stage import run_nets
from pare.cases import load_case
from pare.characterise import library_name
from pare.liberty import LibertyError, kit_cells, kit_liberty, read_cells, read_header
from pare.sdf import DriverDelays, SdfError, arc_condition, write_sdf, write_slews
from pare.spef import Spef, read_spef, write_spef

ROOT = Path(__file__).resolve().parent.parent
RECEIVER_LOAD = 2.0       # fF on every receiver's output, as in the reference runs
LIBRARIES = ("kit", "pare")
SOURCES = ("reduced", "dnet", "tcl", "arnoldi", "sdf", "sdf_slews")
SDF_SOURCES = ("sdf", "sdf_slews")
ABOUT = {"reduced": "reduced SPEF (*R_NET)", "dnet": "reduced SPEF (*D_NET)", "tcl": "Tcl annotation",
         "arnoldi": "detailed SPEF, arnoldi",
         "sdf": "PARE's SDF, detailed SPEF for slews",
         "sdf_slews": "PARE's SDF and sink slews"}
FIGURES = ("driver", "pin_slew", "wire", "path")
BINS = (-50.0, -20.0, -10.0, -5.0, -2.0, 0.0, 2.0, 5.0, 10.0, 20.0, 50.0)    # % of ngspice's figure

CASE = re.compile(r"CASE (\S+) (\S+) (\S+) (rise|fall)")
ROW = re.compile(r"\s*(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+([\^v])\s+(\S+) \((\S+)\)")
MESSAGE = re.compile(r"(Warning|Error)\b.*")
ANNOTATED = re.compile(r"(cell arcs|internal net arcs)\s+(\d+)\s+(\d+)\s+(\d+)")
DCALC = re.compile(r"(\S+) ([\^v]) -> (\S+) ([\^v])")
VALUE = re.compile(r"Annotated value = (-?[\d.]+)")


class StaError(ValueError):
    pass


@dataclass(frozen=True)
class Measured:
    driver: float         # s, driver input to driver pin
    pin_slew: float       # s
    wire: float           # s, driver pin to the load pin
    path: float           # s, driver input to the receiver's output


# DESIGN

def instance_pins(net):
    """Pins of a case's net made unique in the shared design: drv:Y becomes NET_drv:Y."""
    return {pin.name: f"{net.name}_{pin.name}" for pin in net.pins}


def renamed_net(net):
    names = instance_pins(net)
    for pin in net.pins:
        pin.name = names[pin.name]
    for capacitor in net.capacitors:
        capacitor.node1 = names.get(capacitor.node1, capacitor.node1)
    for resistor in net.resistors:
        resistor.node1 = names.get(resistor.node1, resistor.node1)
        resistor.node2 = names.get(resistor.node2, resistor.node2)
    return net


def tied(arc):
    return [f".{pin}(1'b{level})" for pin, level in arc.side]


def wrapper(design, cases):
    """A Verilog module of every net: its driver from a port of its own, and each receiver out to a port."""
    ports, body = [], []
    for case in cases:
        arc = case.driver_arc
        ports.append(f"{case.name}_in")
        body += [f"  input {case.name}_in;", f"  wire {case.name};",
                 f"  {arc.cell} {case.name}_drv ({', '.join([f'.{arc.pin}({case.name}_in)'] + tied(arc) + [f'.{arc.output}({case.name})'])});"]
        for sink in case.sinks:
            receiver = case.receivers[sink]
            instance = sink.split(":")[0]
            output = f"{case.name}_{instance}_out"
            ports.append(output)
            body += [f"  output {output};",
                     f"  {receiver.cell} {case.name}_{instance} ({', '.join([f'.{receiver.pin}({case.name})'] + tied(receiver) + [f'.{receiver.output}({output})'])});"]
    return f"module {design} ({', '.join(ports)});\n" + "\n".join(body) + "\nendmodule\n"


def sdf_drivers(cases, rows, slew, cells):
    """Stage figures of each net at one input slew as SDF delays and sink slews, keyed by output edge, with
    the conditions of the library whose cells are given."""
    pins = {(row.net, row.edge): row.model for row in rows["pin"] if row.slew == slew}
    sinks = {(row.net, row.node, row.edge): row for row in rows["two_pole"] if row.slew == slew}
    drivers = []
    for case in cases:
        arc = case.driver_arc
        loads = {sink: f"{case.name}_{sink.split(':')[0]}/{sink.split(':')[1]}" for sink in case.sinks}
        interconnect = {loads[sink]: {edge: sinks[(case.name, sink, edge)].model - pins[(case.name, edge)]
                                      for edge in ("rise", "fall")} for sink in case.sinks}
        slews = {loads[sink]: {edge: sinks[(case.name, sink, edge)].annotated_slew for edge in ("rise", "fall")}
                 for sink in case.sinks}
        drivers.append(DriverDelays(f"{case.name}_drv", arc.cell, arc.pin, arc.output, arc_condition(cells, arc),
                                    {edge: pins[(case.name, edge)] for edge in ("rise", "fall")}, interconnect,
                                    slews))
    return drivers


# OPENSTA

def session_script(liberty, design, source, slews, cases, files):
    """One OpenSTA session: the design read with one source, every path reported at every slew."""
    lines = [f"read_liberty {{{liberty}}}", "read_verilog design.v", f"link_design {design}",
             "set_cmd_units -time ns -capacitance fF", f"set_load {RECEIVER_LOAD} [all_outputs]"]
    if source == "reduced":
        lines.append(f"read_spef {{{files['reduced']}}}")
    elif source == "dnet":
        # its capacitances hold the receiver pins already
        lines.append(f"read_spef -pin_cap_included {{{files['dnet']}}}")
    elif source == "tcl":
        # the annotation leaves the command units at fF, ohm and ps
        lines += [f"source {{{files['tcl']}}}", "set_cmd_units -time ns -capacitance fF"]
    elif source == "arnoldi":
        lines += ["read_spef detailed.spef", "set_delay_calculator arnoldi"]
    elif source in SDF_SOURCES:
        # the SDF sets the delays, and the detailed net gives the slews that the SDF does not hold
        lines.append("read_spef detailed.spef")
    for slew in slews:
        if source in SDF_SOURCES:
            lines += [f"read_sdf {{{files['sdf'][slew]}}}", 'puts "ANNOTATED"', "report_annotated_delay"]
        if source == "sdf_slews":
            # the sink slews leave the command units at ps
            lines += [f"source {{{files['slews'][slew]}}}", "set_cmd_units -time ns -capacitance fF"]
        lines.append(f"set_input_transition {slew * 1e9!r} [all_inputs]")
        for case in cases:
            for sink in case.sinks:
                output = f"{case.name}_{sink.split(':')[0]}_out"
                for edge in ("rise", "fall"):
                    lines += [f'puts "CASE {slew!r} {case.name} {sink} {edge}"',
                              f"report_checks -unconstrained -{edge}_from [get_ports {case.name}_in] "
                              f"-to [get_ports {output}] -fields {{input_pin slew}} -digits 6"]
    return "\n".join(lines) + "\n"


def parse_session(output, cases):
    """Driver, pin slew, wire and path figures of every case, the annotated-arc counts and the messages."""
    names = {case.name: case for case in cases}
    figures, annotated, messages, current, rows = {}, [], [], None, []

    def close():
        if current is None:
            return
        slew, net, sink, edge = current
        case = names[net]
        instance = sink.split(":")[0]
        found = {name: row for row in rows for name in (row[4],)}
        driver = found.get(f"{net}_drv/{case.driver_arc.output}")
        load = found.get(f"{net}_{instance}/{case.receivers[sink].pin}")
        out = found.get(f"{net}_{instance}/{case.receivers[sink].output}")
        if not (driver and load and out):
            raise StaError(f"OpenSTA reported no whole path for {net} {sink} ({edge} input at {slew} s)")
        figures[(float(slew), net, sink, edge)] = Measured(driver[1] * 1e-9, driver[0] * 1e-9, load[1] * 1e-9,
                                                          out[2] * 1e-9)

    for line in output.splitlines():
        if match := CASE.fullmatch(line):
            close()
            current, rows = match.groups(), []
        elif MESSAGE.match(line):
            messages.append(line)
        elif line == "ANNOTATED":
            close()
            current = None
        elif current is not None and (match := ROW.match(line)):
            rows.append((float(match.group(1)), float(match.group(2)), float(match.group(3)), match.group(4),
                         match.group(5)))
    close()
    if "ANNOTATED" in output:
        annotated = annotated_counts(output)
    expected = sum(len(case.sinks) for case in cases) * 2
    if len(figures) % expected or not figures:
        raise StaError(f"OpenSTA gave {len(figures)} paths, not a whole number of {expected} per slew")
    return figures, annotated, messages


def annotated_counts(output):
    """Annotated cell arcs and internal net arcs of each report_annotated_delay in an OpenSTA output."""
    found = []
    for line in output.splitlines():
        if line.startswith("Delay type"):
            found.append({})
        elif found and (match := ANNOTATED.match(line.strip())):
            found[-1][match.group(1)] = int(match.group(3))
    if not found or any(set(counts) != {"cell arcs", "internal net arcs"} for counts in found):
        raise StaError("OpenSTA's report_annotated_delay is missing or incomplete")
    return found


def annotation_missing(annotation, iopaths, interconnects):
    """Worst count, over the reads, of written IOPATH and INTERCONNECT arcs that OpenSTA did not annotate,
    or annotated beyond them."""
    if not annotation:
        return iopaths + interconnects
    return max(abs(counts["cell arcs"] - iopaths) + abs(counts["internal net arcs"] - interconnects)
               for counts in annotation)


def inverting_check(liberty, design, files, case, written, run):
    """The annotated values of one inverting driver arc in report_dcalc, on both edges."""
    arc = case.driver_arc
    script = "\n".join([f"read_liberty {{{liberty}}}", "read_verilog design.v", f"link_design {design}",
                        f"read_sdf {{{files}}}",
                        f"report_dcalc -from {case.name}_drv/{arc.pin} -to {case.name}_drv/{arc.output} -digits 6"])
    (run / "inverting.tcl").write_text(script + "\n")
    output = run_tool(["sta", "-no_init", "-no_splash", "-exit", "-threads", "1", "inverting.tcl"], run)
    found, edge = {}, None
    for line in output.splitlines():
        if match := DCALC.fullmatch(line.strip()):
            edge = "rise" if match.group(4) == "^" else "fall"
        elif edge and (match := VALUE.search(line)):
            found[edge] = float(match.group(1)) * 1e-9
    if set(found) != {"rise", "fall"}:
        raise StaError(f"report_dcalc of {case.name}_drv shows annotated values for {sorted(found) or 'no'} edges")
    return max(abs(found[edge] - written[edge]) / written[edge] * 100.0 for edge in found), found


def hand_sdf_value(path, load, stage_seconds):
    """The INTERCONNECT rise value of one load read from the file and scaled by its TIMESCALE, against the
    stage figure it was written from, in percent."""
    text = Path(path).read_text()
    scale = re.search(r"\(TIMESCALE (\d+)(ps|ns)\)", text)
    if not scale:
        raise StaError(f"{path} has no TIMESCALE")
    unit = float(scale.group(1)) * {"ps": 1e-12, "ns": 1e-9}[scale.group(2)]
    match = re.search(r"\(INTERCONNECT \S+ " + re.escape(load) + r" \(([-\d.]+):", text)
    if not match:
        raise StaError(f"{path} holds no INTERCONNECT to {load}")
    return abs(float(match.group(1)) * unit - stage_seconds) / abs(stage_seconds) * 100.0


# TABLES

def output_edge(case, edge, senses):
    """The driver's output edge for an edge at its input."""
    if senses[case.driver_arc] == "positive_unate":
        return edge
    return "fall" if edge == "rise" else "rise"


def errors(figures, references, cases, senses):
    """Errors of every compared value by figure: percent for delays and slews, ps for wires."""
    found = {name: [] for name in FIGURES}
    for (slew, net, sink, edge), measured in figures.items():
        run = references[net].runs[(output_edge(cases[net], edge, senses), slew)]
        found["driver"].append((measured.driver - run.pin.delay) / run.pin.delay * 100.0)
        found["pin_slew"].append((measured.pin_slew - run.pin.slew) / run.pin.slew * 100.0)
        found["wire"].append((measured.wire - (run.sinks[sink].delay - run.pin.delay)) * 1e12)
        found["path"].append((measured.path - run.receivers[sink].delay) / run.receivers[sink].delay * 100.0)
    return found


def worst_path(figures, references, cases, senses):
    """The path error of largest magnitude against ngspice, in percent, and its sink."""
    found = []
    for (slew, net, sink, edge), measured in figures.items():
        output = output_edge(cases[net], edge, senses)
        reference = references[net].runs[(output, slew)].receivers[sink].delay
        found.append(((measured.path - reference) / reference * 100.0,
                      f"{net} {sink}, {output} output, {slew * 1e9:.4g} ns"))
    return max(found, key=lambda item: abs(item[0]))


def against_model(figures, model_paths, cases, senses):
    """OpenSTA's path against PARE's own path figure of the same sink, edge and slew, in percent, with the
    sink of each."""
    found = []
    for (slew, net, sink, edge), measured in figures.items():
        output = output_edge(cases[net], edge, senses)
        model = model_paths[(slew, net, sink, output)]
        found.append(((measured.path - model) / model * 100.0, f"{net} {sink}, {output} output, {slew * 1e9:.4g} ns"))
    return found


def histogram(values, bins=BINS):
    """Counts of values in each bin, the open ends included."""
    edges = (-float("inf"),) + tuple(bins) + (float("inf"),)
    counts = [sum(1 for value in values if low <= value < high) for low, high in zip(edges, edges[1:])]
    labels = [f"<{bins[0]:g}"] + [f"{low:g}..{high:g}" for low, high in zip(bins, bins[1:])] + [f">={bins[-1]:g}"]
    return list(zip(labels, counts))


def summary(values):
    """Count, median of the magnitude and the worst signed value."""
    worst = max(values, key=abs)
    return len(values), statistics.median(abs(value) for value in values), worst


UNITS = {"driver": "%", "pin_slew": "%", "wire": "ps", "path": "%"}
TITLES = {"driver": "driver input to driver pin", "pin_slew": "driver pin slew", "wire": "driver pin to load pin",
          "path": "driver input to receiver output"}


def report_lines(kit, tables):
    """Markdown tables and text histograms of one kit's errors, by library and source."""
    lines = [f"### {kit}", "", "| Library | Source | Figure | Count | Median of magnitude | Worst |",
             "|---|---|---|---|---|---|"]
    for (library, source), found in tables.items():
        for figure in FIGURES:
            count, median, worst = summary(found[figure])
            unit = UNITS[figure]
            lines.append(f"| {library} | {ABOUT[source]} | {TITLES[figure]} | {count} | {median:.3g} {unit} | "
                         f"{worst:+.3g} {unit} |")
    lines += ["", "Histograms of the path error, driver input to receiver output, in % of ngspice's figure:", "",
              "```"]
    width = max(len(source) for _, source in tables)
    for (library, source), found in tables.items():
        bins = histogram(found["path"])
        lines.append(f"{library:>6} {source:<{width}} " + " ".join(f"{label}:{count}" for label, count in bins))
    return lines + ["```", ""]


def plot(kit, tables, path):
    """The path-error histograms of one kit, a panel per source with both libraries in each."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(1, len(SOURCES), figsize=(4 * len(SOURCES), 3), squeeze=False)
    edges = [2.0 * k for k in range(-30, 31)]
    for column, source in enumerate(SOURCES):
        axis = axes[0][column]
        for library in LIBRARIES:
            if (library, source) in tables:
                values = [max(-59.9, min(59.9, value)) for value in tables[(library, source)]["path"]]
                axis.hist(values, bins=edges, histtype="step", label=f"{library} Liberty")
        axis.set_title(f"{kit}, {ABOUT[source]}", fontsize=9)
        axis.set_xlabel("path error, % of ngspice (ends gathered at 60)", fontsize=8)
        axis.set_ylabel("paths in 2% bins", fontsize=8)
        axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=80, metadata={"Software": None})
    pyplot.close(figure)


# BENCH

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    rows = [row for row in kit_cases(argv, "sta") if row["role"] == "unseen"]
    kit = rows[0]["kit"]
    run = (Path(os.environ.get("SIGNOFF_DIR", "build")) / "runs" / "sta" / kit).resolve()
    run.mkdir(parents=True, exist_ok=True)
    design = f"sta_{kit.replace('-', '_')}"
    cases = [load_case(CASES / f"{row['name']}.toml") for row in rows]
    by_name = {case.name: case for case in cases}

    # the design, its detailed SPEF and PARE's files from each library
    nets = [renamed_net(read_spef(case.spef).nets[0]) for case in cases]
    write_spef(Spef(design, {}, nets=nets, header={"*DESIGN_FLOW": ["PIN_CAP NONE"]}), run / "detailed.spef")
    (run / "design.v").write_text(wrapper(design, cases))
    corner, _ = kit_liberty(kit)
    libraries = {"kit": Path(corner.path), "pare": ROOT / "lib" / f"{library_name(kit)}.lib"}
    files = {}
    for library, liberty in libraries.items():
        files[library] = {"reduced": run / f"reduced_{library}.spef", "tcl": run / f"annotation_{library}.tcl",
                          "dnet": run / f"dnet_{library}.spef"}
        try:
            reduced_forms(run / "detailed.spef", files[library], liberty)
        except BenchError as error:
            raise SystemExit(f"sta: {error}") from None

    # stage figures, the SDF of each slew with each library's conditions, and the sink slews
    stage_rows, slews, references, _, _ = run_nets(kit, exact=False, paths=True)
    references = {net.net: net for net in references}
    model_paths = {(row.slew, row.net, row.node, row.edge): row.model for row in stage_rows["path"]}
    names = sorted({case.driver_arc.cell for case in cases})
    written = {}
    sink_slews = {slew: run / f"slews_{slew * 1e12:.4g}ps.tcl" for slew in slews}
    for library, liberty in libraries.items():
        try:
            cells = kit_cells(kit, names) if library == "kit" else read_cells(liberty, names, read_header(liberty))
            files[library]["sdf"] = {slew: run / f"sdf_{library}_{slew * 1e12:.4g}ps.sdf" for slew in slews}
            files[library]["slews"] = sink_slews
            for slew in slews:
                written[(library, slew)] = sdf_drivers(cases, stage_rows, slew, cells)
                write_sdf(design, written[(library, slew)], files[library]["sdf"][slew])
        except (LibertyError, SdfError) as error:
            raise SystemExit(f"sta: {library} SDF: {error}") from None
    try:
        for slew in slews:
            write_slews(written[(LIBRARIES[0], slew)], sink_slews[slew])
    except SdfError as error:
        raise SystemExit(f"sta: sink slews: {error}") from None

    # OpenSTA with each library and source
    from pare.reference import kit_gate
    senses = kit_gate(kit)[0]
    tables, messages, annotation, model, worst = {}, [], {library: [] for library in LIBRARIES}, {}, {}
    for library, liberty in libraries.items():
        for source in SOURCES:
            script = run / f"{library}_{source}.tcl"
            script.write_text(session_script(liberty, design, source, slews, cases, files[library]))
            try:
                output = run_tool(["sta", "-no_init", "-no_splash", "-exit", "-threads", "1", script.name], run)
                figures, annotated, found = parse_session(output, cases)
            except (LogError, ToolError, StaError) as error:
                raise SystemExit(f"sta: {library} {source}: {error}") from None
            messages += [(library, source, line) for line in found]
            annotation[library] += annotated
            tables[(library, source)] = errors(figures, references, by_name, senses)
            if source in SDF_SOURCES:
                worst[(library, source)] = worst_path(figures, references, by_name, senses)
            if source == "sdf_slews":
                model[library] = against_model(figures, model_paths, by_name, senses)

    # SDF read back
    iopaths = len(cases)
    interconnects = sum(len(case.sinks) for case in cases)
    missing = {library: annotation_missing(annotation[library], iopaths, interconnects) for library in LIBRARIES}
    inverting = next(case for case in cases if senses[case.driver_arc] == "negative_unate")
    checked = {}
    try:
        for library, liberty in libraries.items():
            sdf = files[library]["sdf"][slews[0]]
            driver = next(driver for driver in written[(library, slews[0])]
                          if driver.instance == f"{inverting.name}_drv")
            checked[library] = inverting_check(liberty, design, sdf, inverting, driver.iopath, run)
        load = next(iter(driver.interconnect))
        hand_pct = hand_sdf_value(sdf, load, driver.interconnect[load]["rise"])
    except (LogError, ToolError, StaError) as error:
        raise SystemExit(f"sta: {error}") from None

    # REPORT
    report = report_lines(kit, tables)
    (run / "report.md").write_text("\n".join(report))
    plot(kit, tables, run / f"opensta_{kit}.png")
    for line in report:
        print(f"# {line}")
    for library, (_, found) in checked.items():
        conditions = sum(1 for driver in written[(library, slews[0])] if driver.condition)
        print(f"# SDF read back with the {library} Liberty: {iopaths} IOPATH ({conditions} with a COND) and "
              f"{interconnects} INTERCONNECT written per file, {missing[library]} not annotated; report_dcalc of "
              f"{inverting.name}_drv ({inverting.driver_arc.name}) annotates rise {found['rise'] * 1e12:.4f} ps "
              f"and fall {found['fall'] * 1e12:.4f} ps")
    for (library, source), (pct, where) in worst.items():
        print(f"# worst path against ngspice, {library} Liberty, {ABOUT[source]}: {pct:+.3g}% at {where}")
    for library, found in model.items():
        _, median, _ = summary([pct for pct, _ in found])
        worst, where = max(found, key=lambda item: abs(item[0]))
        print(f"# OpenSTA with PARE's SDF and sink slews against PARE's own path figure, {library} Liberty: "
              f"median of magnitude {median:.3g}%, worst {worst:+.3g}% at {where}")
    for library, source, line in messages:
        print(f"# sta: {library} {source}: {line}")

    # FIGURES
    print(f"sta_messages = {len(messages)}")
    print(f"annotated_missing = {max(missing.values())}")
    for library in LIBRARIES:
        read = [line for found, source, line in messages if found == library and source in SDF_SOURCES]
        print(f"{library}_sdf_messages = {len(read)}")
        print(f"{library}_annotated_missing = {missing[library]}")
    print(f"sdf_inverting_pct = {max(pct for pct, _ in checked.values()):.6g}")
    print(f"sdf_hand_pct = {hand_pct:.6g}")
    for library, found in model.items():
        print(f"{library}_sdf_slews_model_worst_pct = {max(abs(pct) for pct, _ in found):.6g}")
    for (library, source), found_errors in tables.items():
        _, median, worst = summary(found_errors["path"])
        print(f"{library}_{source}_path_median_pct = {median:.6g}")
        print(f"{library}_{source}_path_worst_pct = {worst:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
