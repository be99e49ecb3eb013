import contextlib
import io
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from benches.compare import kit_cases, worst_pct
from benches.flow import FIXTURE_FILES, FIXTURES, PORT_LOAD, FlowError, grounded, netlist
from pare.cli import main as pare_main
from pare.kits import KitError
from pare.liberty import LibertyError, kit_liberty, pin_loads
from pare.spef import Capacitor, Net, Spef, SpefError, last_delimiter, read_spef, write_spef
from pare.sta import ANALYSES, EDGES, VIEWS, NetReductions, read_liberty_pins, reduce_nets

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
TEMPLATES = ROOT / "sta"
DESIGN = "reduce_bench"
LOAD_PIN = "A"
ASYMMETRIC_FLOOR = 50      # nets of a kit whose pi capacitances differ by more than a factor of 2

# PARE's own library of each kit: the driver's A from port in, its Y on the net, and each load's A
# on the net with its B on port b
KITS = {
    "sky130A": ("lib/pare_sky130hd_ss_n40C_1v28.lib", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nor2_2"),
    "ihp-sg13g2": ("lib/pare_sg13g2_slow_1p08V_125C.lib", "sg13g2_inv_1", "sg13g2_nand2_1"),
}
STA_TIMEOUT = 600          # s

READS = {
    "detailed": "read_spef -reduce -pin_cap_included {path}",
    "reduced": "read_spef {path}",
    "tcl": "source {path}",
    "flow": "read_spef -reduce {path}",
    "dnet": "read_spef -reduce -pin_cap_included {path}",
}
FILES = {"detailed": "pins.spef", "reduced": "reduced.spef", "tcl": "annotation.tcl", "dnet": "reduced_dnet.spef"}


class BenchError(Exception):
    pass


# NETS

def renamed(net, driver_cell, load_cell):
    """The net with its instances made unique in the shared design (drv becomes NET_drv), driven by the
    bench's own driver cell at its Y and loaded by its own load cell at each A."""
    ports = {pin.name: "Y" if pin.direction == "O" else LOAD_PIN for pin in net.pins}

    def rename(node):
        instance, delimiter, pin = node.rpartition(":")
        if not delimiter or instance == net.name:
            return node
        return f"{net.name}_{instance}:{ports.get(node, pin)}"

    for pin in net.pins:
        pin.name = rename(pin.name)
        pin.cell = driver_cell if pin.direction == "O" else load_cell
    for capacitor in net.capacitors:
        capacitor.node1 = rename(capacitor.node1)
    for resistor in net.resistors:
        resistor.node1, resistor.node2 = rename(resistor.node1), rename(resistor.node2)
    return net


def with_pins(net, pins):
    """Copy of the net with each load pin's capacitance as one more grounded capacitor."""
    capacitors = list(net.capacitors)
    for pin, value in pins.items():
        capacitors.append(Capacitor(str(len(capacitors) + 1), pin, None, value))
    return Net(net.name, net.total_cap + sum(pins.values()), net.pins, capacitors, net.resistors)


def sta_name(node, delimiter=":"):
    """OpenSTA's full name of a SPEF pin, as get_full_name prints it (no escapes, inst/pin)."""
    cut = last_delimiter(node, delimiter)
    path = node if cut < 0 else node[:cut] + "/" + node[cut + 1:]
    return re.sub(r"\\(.)", r"\1", path)


def wrapper(nets, driver_cell, load_cell):
    body = []
    for net in nets:
        body.append(f"  wire {net.name};")
        for pin in net.pins:
            instance, _, port = pin.name.rpartition(":")
            if pin.direction == "O":
                body.append(f"  {driver_cell} {instance} (.A(in), .{port}({net.name}));")
            else:
                body.append(f"  {load_cell} {instance} (.{port}({net.name}), .B(b), .Y());")
    template = (TEMPLATES / "wrapper.v").read_text()
    return template.format(design=DESIGN, nets="\n".join(body))


# OPENSTA RUNS

def written(source, files, liberty, options=()):
    """The reduced SPEF, the Tcl annotation and the *D_NET of a detailed SPEF, through pare reduce."""
    log = io.StringIO()
    with contextlib.redirect_stdout(log):
        status = pare_main(["reduce", str(source), "-o", str(files["reduced"]), "--tcl", str(files["tcl"]),
                            "--dnet", str(files["dnet"]), "--liberty", str(liberty), *options])
    if status != 0:
        raise BenchError(f"pare reduce of {source} exited with status {status}:\n{log.getvalue()}")


def tcl_word(text):
    return "{" + str(text) + "}"


def run_script(form, path, liberty, names, design=DESIGN, verilog="design.v", port_load=None):
    lines = [f"set liberty {tcl_word(liberty)}",
             f"set verilog {tcl_word(verilog)}",
             f"set design {design}",
             f"set nets {{{' '.join(tcl_word(name) for name in names)}}}",
             f"source {tcl_word(TEMPLATES / 'design.tcl')}"]
    if port_load is not None:
        lines += ["set_cmd_units -capacitance fF",
                  f"set_load -pin_load {port_load * 1e15!r} [all_outputs]"]
    lines += [READS[form].format(path=tcl_word(path)),
              f"source {tcl_word(TEMPLATES / 'readback.tcl')}"]
    return "\n".join(lines) + "\n"


def run_sta(folder, forms):
    sta = shutil.which("sta")
    if not sta:
        raise BenchError("OpenSTA (sta) is not on PATH")
    runs = {}
    for form in forms:
        log = open(folder / f"{form}.log", "w")
        command = [sta, "-no_init", "-no_splash", "-exit", "-threads", "1", f"run_{form}.tcl"]
        runs[form] = (subprocess.Popen(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT), log)

    outputs = {}
    for form, (process, log) in runs.items():
        try:
            code = process.wait(timeout=STA_TIMEOUT)
        finally:
            log.close()
        outputs[form] = (folder / f"{form}.log").read_text()
        if code != 0:
            tail = "\n".join(outputs[form].splitlines()[-20:])
            raise BenchError(f"sta run {form} exited with status {code}:\n{tail}")
    return outputs


REPORT_LINES = {
    "PI": re.compile(r"PI (\S+) (rise|fall) (max|min) (?:none|(\S+) (\S+) (\S+))$"),
    "ELMORE": re.compile(r"ELMORE (\S+) (\S+) (rise|fall) (max|min) (\S+)$"),
    "LOAD": re.compile(r"LOAD (\S+) ([0-9.eE+]+)(?:-([0-9.eE+]+))?$"),
}
MESSAGE = re.compile(r"^(Warning|Error)\b")


def parse_report(form, text):
    stored = {"pi": {}, "elmore": {}, "load": {}}
    for line in text.splitlines():
        kind = line.split(" ", 1)[0]
        if kind not in REPORT_LINES:
            continue
        match = REPORT_LINES[kind].match(line)
        if not match:
            raise BenchError(f"sta run {form}: report line does not parse: {line!r}")
        groups = match.groups()
        if kind == "PI":
            values = groups[3:]
            stored["pi"][groups[:3]] = None if values[0] is None else tuple(float(v) for v in values)
        elif kind == "ELMORE":
            stored["elmore"][groups[:4]] = float(groups[4])
        else:
            low = float(groups[1])
            stored["load"][groups[0]] = (low, float(groups[2]) if groups[2] else low)
    return stored


# FIGURES

def pi_rows(reductions, stored, edge, analyses, delimiter=":"):
    """PARE's and OpenSTA's c_near, r_pi, c_far and Elmore delays; a model OpenSTA lacks reads as zero."""
    ours = {key: [] for key in ("c_near", "r_pi", "c_far", "elmore")}
    theirs = {key: [] for key in ours}
    for item in reductions:
        for analysis in analyses:
            reduction = item.model(edge, analysis)
            driver = sta_name(reduction.driver, delimiter)
            key = (driver, edge, analysis)
            if key not in stored["pi"]:
                raise BenchError(f"no PI line for {' '.join(key)}")
            found = stored["pi"][key] or (0.0, 0.0, 0.0)
            pi = reduction.pi
            for name, mine, other in zip(("c_near", "r_pi", "c_far"), (pi.c_near, pi.r_pi, pi.c_far), found):
                ours[name].append(mine)
                theirs[name].append(other)
            for load in reduction.loads:
                elmore_key = (driver, sta_name(load.name, delimiter), edge, analysis)
                if elmore_key not in stored["elmore"]:
                    raise BenchError(f"no ELMORE line for {' '.join(elmore_key)}")
                ours["elmore"].append(load.elmore)
                theirs["elmore"].append(stored["elmore"][elmore_key])
    return ours, theirs


def readback_pct(reductions, stored, edge, analyses, delimiter=":"):
    ours, theirs = pi_rows(reductions, stored, edge, analyses, delimiter)
    return max(worst_pct(theirs[key], ours[key]) for key in ours)


def carried(reductions):
    """The reductions with the one model that a reduced SPEF holds under every edge and analysis."""
    return [NetReductions(item.net, item.cell, dict.fromkeys(VIEWS, item.spef_model), item.pins)
            for item in reductions]


def dnet_rows(reductions, stored, delimiter=":"):
    """The *D_NET read back against the model it holds, and against PARE's model of each edge."""
    rows = {"dnet_pct": max(readback_pct(carried(reductions), stored, edge, ANALYSES, delimiter) for edge in EDGES)}
    for edge in EDGES:
        rows[f"dnet_{edge}_pct"] = readback_pct(reductions, stored, edge, ANALYSES, delimiter)
    return rows


def spread(reduction):
    """Ratio of the larger pi capacitance to the smaller."""
    low, high = sorted((reduction.pi.c_near, reduction.pi.c_far))
    return high / low if low > 0.0 else float("inf")


def figures(nets, pins, reductions, stored):
    rows = {}

    # OpenSTA's reduction, near with near
    ours, theirs = pi_rows(reductions, stored["detailed"], "rise", ["max"])
    for key in ("c_near", "r_pi", "c_far", "elmore"):
        rows[f"opensta_{key}_pct"] = worst_pct(theirs[key], ours[key])

    # written files read back
    rows["readback_tcl_rise_pct"] = readback_pct(reductions, stored["tcl"], "rise", ["max", "min"])
    rows["readback_tcl_fall_pct"] = readback_pct(reductions, stored["tcl"], "fall", ["max", "min"])
    rows["readback_spef_rise_pct"] = readback_pct(reductions, stored["reduced"], "rise", ["max"])
    rows.update({f"readback_{key}": value for key, value in dnet_rows(reductions, stored["dnet"]).items()})
    rows["asymmetric_nets"] = sum(1 for item in reductions if spread(item.spef_model) > 2.0)

    # total load at each driver, both edges
    pare_loads, sta_loads = [], []
    for net, values in zip(nets, pins):
        wire = sum(capacitor.value for capacitor in net.capacitors)
        pare_loads += sorted(wire + sum(values[edge].values()) for edge in EDGES)
        sta_loads += [value * 1e-15 for value in stored["tcl"]["load"][net.name]]
    rows["tcl_total_load_pct"] = worst_pct(sta_loads, pare_loads)
    return rows


# FLOW NETS

def flow_figures(kit, folder, source=None, order=None, port_load=PORT_LOAD):
    """PARE against OpenSTA's own reduction of the kit's flow nets, coupling grounded, with the shipped Liberty
    of the kit's corner, so that pin capacitance ranges count, and the Tcl annotation read back."""
    source = FIXTURES / FIXTURE_FILES[kit] if source is None else Path(source)
    folder.mkdir(parents=True, exist_ok=True)
    spef = grounded(read_spef(source), order)
    write_spef(spef, folder / "detailed.spef")
    (folder / "design.v").write_text(netlist(spef, spef.design))
    liberty_path = Path(kit_liberty(kit)[0].path)
    liberty = read_liberty_pins(liberty_path, spef)

    reductions, refusals = reduce_nets(spef, liberty, port_load=port_load)
    if refusals:
        raise BenchError("flow nets refused: " + "; ".join(refusals))
    written(folder / "detailed.spef", {form: folder / name for form, name in FILES.items()}, liberty_path,
            ["--port-load", repr(port_load)])

    names = [net.name for net in spef.nets]
    (folder / "run_flow.tcl").write_text(run_script("flow", "detailed.spef", liberty_path, names, spef.design,
                                                    port_load=port_load))
    for form in ("tcl", "reduced", "dnet"):
        (folder / f"run_{form}.tcl").write_text(run_script(form, FILES[form], liberty_path, names, spef.design))
    outputs = run_sta(folder, ["flow", "tcl", "reduced", "dnet"])
    stored = {form: parse_report(form, text) for form, text in outputs.items()}

    rows = {}
    ours = {key: [] for key in ("c_near", "r_pi", "c_far", "elmore")}
    theirs = {key: [] for key in ours}
    for edge in EDGES:
        mine, other = pi_rows(reductions, stored["flow"], edge, ANALYSES, spef.delimiter)
        for key in ours:
            ours[key] += mine[key]
            theirs[key] += other[key]
    for key in ours:
        rows[f"flow_{key}_pct"] = worst_pct(theirs[key], ours[key])
    rows["flow_readback_tcl_pct"] = max(readback_pct(reductions, stored["tcl"], edge, ANALYSES, spef.delimiter)
                                        for edge in EDGES)
    rows["flow_readback_spef_rise_pct"] = readback_pct(reductions, stored["reduced"], "rise", ["max"],
                                                       spef.delimiter)
    rows.update({f"flow_readback_{key}": value
                 for key, value in dnet_rows(reductions, stored["dnet"], spef.delimiter).items()})
    rows["flow_nets"] = len(reductions)
    rows["flow_range_pins"] = sum(1 for item in reductions for pin in item.pins[VIEWS[0]]
                                  if any(item.pins[(edge, "max")][pin] != item.pins[(edge, "min")][pin]
                                         for edge in EDGES))
    messages = [(f"flow {form}", line) for form, text in outputs.items() for line in text.splitlines()
                if MESSAGE.match(line)]
    views = [f"{edge} {analysis} {readback_pct(reductions, stored['dnet'], edge, [analysis], spef.delimiter):.3g}%"
             for edge, analysis in VIEWS]
    notes = [f"# flow nets of {source.name}, coupling grounded at each net's own node, {liberty_path.name}, "
             f"set_load {port_load * 1e15:g} fF at every output port",
             "# flow nets: " + ", ".join(f"{item.net} ({item.cell})" for item in reductions),
             "# flow nets, reduced *D_NET read back: " + ", ".join(views)]
    return rows, messages, notes


def main(argv=None):
    rows = kit_cases(sys.argv[1:] if argv is None else argv, "reduce")
    kit = rows[0]["kit"]
    started = time.perf_counter()
    folder = Path(os.environ.get("SIGNOFF_DIR", "build")) / "runs" / "reduce"
    folder.mkdir(parents=True, exist_ok=True)
    library, driver_cell, load_cell = KITS[kit]
    liberty_path = (ROOT / library).resolve()
    liberty = pin_loads(liberty_path, [driver_cell, load_cell])
    receiver = liberty[(load_cell, LOAD_PIN)]

    # detailed nets, wire alone and with the pins
    nets = [renamed(read_spef(CASES / f"{name}.spef").nets[0], driver_cell, load_cell) for name in (row["name"] for row in rows)]
    pins = [{edge: {pin.name: receiver.edge_capacitance(edge) for pin in net.pins if pin.direction == "I"}
             for edge in EDGES} for net in nets]
    spef = Spef(DESIGN, {}, nets=nets, header={"*DESIGN_FLOW": ["PIN_CAP NONE"]})
    write_spef(spef, folder / "wire.spef")
    loaded = [with_pins(net, values["rise"]) for net, values in zip(nets, pins)]
    write_spef(Spef(DESIGN, {}, nets=loaded, header={"*DESIGN_FLOW": ["PIN_CAP INPUT_ONLY"]}), folder / "pins.spef")
    (folder / "design.v").write_text(wrapper(nets, driver_cell, load_cell))

    # PARE's figures, and its files through the command
    reductions, refusals = reduce_nets(spef, liberty)
    if refusals:
        raise BenchError("refused: " + "; ".join(refusals))
    written(folder / "wire.spef", {form: folder / name for form, name in FILES.items()}, liberty_path)

    # one OpenSTA process per form
    names = [net.name for net in nets]
    for form, path in FILES.items():
        (folder / f"run_{form}.tcl").write_text(run_script(form, path, liberty_path, names))
    sta_started = time.perf_counter()
    outputs = run_sta(folder, FILES)
    sta_seconds = time.perf_counter() - sta_started
    stored = {form: parse_report(form, text) for form, text in outputs.items()}
    rows = figures(nets, pins, reductions, stored)
    messages = [(form, line) for form, text in outputs.items() for line in text.splitlines() if MESSAGE.match(line)]

    # nets from the flow
    flow_rows, flow_messages, flow_notes = flow_figures(kit, folder / "flow")
    rows.update(flow_rows)
    messages += flow_messages
    rows["opensta_messages"] = len(messages)

    # comments
    counts = {}
    for item in reductions:
        for edge in EDGES:
            for kind, count in item.model(edge).counts().items():
                counts[kind] = counts.get(kind, 0) + count
    spreads = [spread(item.spef_model) for item in reductions]
    split = sum(1 for item in reductions if not item.uniform)
    print(f"# {len(reductions)} nets in one design, {split} with separate rise and fall models "
          f"({load_cell} {LOAD_PIN} in {library}, rise_capacitance {receiver.rise_capacitance * 1e15:.4g} fF, "
          f"fall_capacitance {receiver.fall_capacitance * 1e15:.4g} fF)")
    print("# load models over both edges: " + ", ".join(f"{kind} {count}" for kind, count in counts.items()))
    print(f"# the larger pi capacitance is {min(spreads):.3g} to {max(spreads):.3g} times the smaller")
    print("# OpenSTA's reduction is read with read_spef -reduce -pin_cap_included and compared on rise and max")
    print("# OpenSTA stores the *R_NET under rise and max only, so it is read back there alone")
    print("# the *D_NET holds the pins of rise and max, and OpenSTA reduces it with read_spef -reduce "
          "-pin_cap_included for both edges and both analyses")
    for line in flow_notes:
        print(line)
    print("# the flow nets are compared on both edges and both analyses, OpenSTA reading them with read_spef -reduce")
    for form, line in messages:
        print(f"# sta {form}: {line}")
    print(f"# the {len(FILES)} sta runs took {sta_seconds:.1f} s in parallel with one thread each, "
          f"and the bench {time.perf_counter() - started:.1f} s")
    for key, value in rows.items():
        print(f"{key} = {value:.6g}")

    if rows["asymmetric_nets"] < ASYMMETRIC_FLOOR:
        print(f"reduce: {rows['asymmetric_nets']} nets have pi capacitances more than a factor of 2 apart, "
              f"fewer than {ASYMMETRIC_FLOOR}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, FlowError, KitError, LibertyError, SpefError, OSError) as error:
        print(f"reduce: {error}", file=sys.stderr)
        sys.exit(1)
