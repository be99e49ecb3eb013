import argparse
import os
import sys
from pathlib import Path

from pare.ngspice import NgspiceError
from pare.spef import SpefError, read_spef
from pare.tree import TreeRefusal, build_tree, find_driver


def check(args):
    from pare.check import SUMMARY, run_cases, summary_line, table, worst_line
    from pare.cases import find_cases

    paths = []
    for item in args.cases:
        paths += find_cases(item) if Path(item).is_dir() else [Path(item)]
    if args.net:
        paths = [path for path in paths if path.stem == args.net]
        if not paths:
            print(f"pare check: no case named {args.net}", file=sys.stderr)
            return 2
    if not paths:
        print("pare check: no case descriptions given", file=sys.stderr)
        return 2
    results = run_cases(paths, args.workers, args.run_root, progress_counter())
    print(SUMMARY)
    failed = 0
    for result in results:
        print(summary_line(result))
        if result.refused or not (result.monotone.passed and result.bound.passed):
            failed += 1
    if args.nodes or args.net:
        for result in results:
            print()
            print(table(result), end="")
    if not args.net:
        for item in args.cases:
            for path in sorted(Path(item, "refusal").glob("*.spef")) if Path(item).is_dir() else []:
                print(refusal_lines(path))
    print(f"{len(results)} nets, {sum(1 for r in results if r.refused)} refused, {failed} with a refusal or a failed proof")
    print(worst_line(results))
    return 1 if failed else 0


def progress_counter():
    """Count of nets back from ngspice on stderr, on one line at a terminal and every tenth otherwise."""
    terminal = sys.stderr.isatty()

    def report(done, jobs):
        if terminal:
            print(f"\rngspice: {done} of {jobs} nets", end="\n" if done == jobs else "", file=sys.stderr, flush=True)
        elif done % max(1, jobs // 10) == 0 or done == jobs:
            print(f"ngspice: {done} of {jobs} nets", file=sys.stderr, flush=True)
    return report


def refusal_lines(path):
    """The builder's refusal of each net of a SPEF, and G^-1 beside the root paths where a loop was refused."""
    from pare.mesh import mesh_inverse, root_paths

    lines = []
    for net in read_spef(path).nets:
        try:
            build_tree(net, 1.0)
            lines.append(f"{path.name}: net {net.name} was not refused")
            continue
        except TreeRefusal as refusal:
            lines.append(f"{path.name}: refused: {refusal}")
            if not refusal.loop:
                continue
        source = find_driver(net).name
        resistors = [[r.name, r.node1, r.node2, r.value] for r in net.resistors]
        inverse = mesh_inverse(resistors, source)
        for pin in net.pins:
            if pin.name != source:
                paths = ", ".join(f"{value:g}" for value in root_paths(resistors, source, pin.name))
                lines.append(f"{path.name}: {pin.name}: G^-1 {inverse[(pin.name, pin.name)]:g} ohm, "
                             f"root paths {paths} ohm")
    return "\n".join(lines)


def elmore(args):
    from pare.elmore import elmore_downstream, elmore_matrix
    from pare.step import StepError, step_response

    spef = read_spef(args.spef)
    done, refused = 0, 0
    for net in spef.nets:
        if args.net and net.name != args.net:
            continue
        try:
            tree = build_tree(net, args.driver_resistance)
            downstream, matrix = elmore_downstream(tree), elmore_matrix(tree)
            delay = step_response(tree).delay()
        except (TreeRefusal, StepError) as refusal:
            print(f"{net.name}: refused: {refusal}")
            refused += 1
            continue
        done += 1
        print(f"{net.name}")
        print(f"{'node':<24} {'elmore_ds_ns':>14} {'elmore_mx_ns':>14} {'delay_ns':>14}")
        for i in range(1, tree.size):
            print(f"{tree.names[i]:<24} {downstream[i] * 1e9:14.6f} {matrix[i] * 1e9:14.6f} {delay[i] * 1e9:14.6f}")
    if args.net and not done + refused:
        print(f"pare elmore: {args.spef} has no net {args.net}", file=sys.stderr)
        return 2
    print(f"{done} nets, {refused} refused")
    return 1 if refused else 0


def reduction(args):
    from pare.reduce import ReduceError, pi_network
    from pare.spef import write_reduced_dnet, write_reduced_spef
    from pare.sta import read_liberty_pins, reduce_nets, write_tcl

    if args.port_load is not None and args.pin_cap_included:
        print("pare reduce: --port-load and --pin-cap-included exclude each other, because the node "
              "capacitances already hold every load", file=sys.stderr)
        return 2
    spef = read_spef(args.spef)
    liberty = read_liberty_pins(args.liberty, spef) if args.liberty else None
    reductions, refusals = reduce_nets(spef, liberty, args.pin_cap_included, args.port_load)

    # a net that the *D_NET form can't hold is left out of every file
    networks = {}
    if args.dnet:
        kept = []
        for item in reductions:
            try:
                networks[item.net] = pi_network(item.spef_model)
                kept.append(item)
            except ReduceError as refusal:
                refusals.append(str(refusal))
        reductions = kept

    for refusal in refusals:
        print(f"refused: {refusal}")
    if not reductions:
        print(f"0 nets reduced, {len(refusals)} refused; nothing written, because a SPEF holds at least one net")
        return 1

    nets = [(item.spef_model, item.cell) for item in reductions]
    write_reduced_spef(spef.design, nets, args.output, spef.divider, spef.delimiter, spef.bus_delimiter)
    write_tcl(reductions, args.tcl, spef.delimiter, spef.divider)
    if args.dnet:
        pins = {net.name: net.pins for net in spef.nets}
        write_reduced_dnet(spef.design, [(networks[item.net], pins[item.net]) for item in reductions], args.dnet,
                           spef.divider, spef.delimiter, spef.bus_delimiter)

    print(f"{'net':<24} {'edge/analysis':<20} {'c_near_fF':>12} {'r_pi_ohm':>12} {'c_far_fF':>12} {'loads':>24}")
    for item in reductions:
        for views, reduced in item.distinct():
            served = "all" if item.uniform else ",".join(f"{edge}/{analysis}" for edge, analysis in views)
            pi = reduced.pi
            kinds = " ".join(f"{kind} {count}" for kind, count in reduced.counts().items() if count)
            print(f"{item.net:<24} {served:<20} {pi.c_near * 1e15:12.6g} {pi.r_pi:12.6g} {pi.c_far * 1e15:12.6g} "
                  f"{kinds:>24}")
    written = [args.output, args.tcl] + ([args.dnet] if args.dnet else [])
    print(f"{len(reductions)} nets reduced, {len(refusals)} refused; wrote {', '.join(written[:-1])} and {written[-1]}")
    return 1 if refusals else 0


def cases(args):
    from pare.cases import LAYER_PAIRS, default_plan, kit_cells, write_cases
    from pare.tech import kit_technology

    technologies = {name: kit_technology(name) for name in LAYER_PAIRS}
    cells = {name: kit_cells(name, args.liberty_folder) for name in LAYER_PAIRS}
    rows = write_cases(args.folder, default_plan(), technologies, cells)
    print(f"{len(rows)} nets written to {args.folder}, listed in {Path(args.folder) / 'index.csv'}")
    return 0


def characterise_command(args):
    from pare.characterise import characterise, library_name

    liberty = args.liberty or f"lib/{library_name(args.kit)}.lib"
    tables = args.tables or f"build/drivers/{args.kit}.pickle"
    folder = args.folder or f"build/kits/{args.kit}"
    plan, outcomes, limits = characterise(args.kit, liberty, tables, folder, args.workers, args.left_out,
                                          f"pare characterise --kit {args.kit}")
    runs = sum(table.runs for result in outcomes for table in result.tables.values())
    print(f"{len(outcomes)} arcs of kit {args.kit} at {plan.corner}: {runs} transients")
    for (cell, pin), limit in limits.items():
        reason = f"set by {limit.row}" if limit.reached else "the last load of the table, below the slew limit there"
        print(f"{cell} {pin}: max_capacitance {limit.load * 1e15:.4g} fF, {reason}")
    print(f"Liberty {liberty}, driver tables {tables}")
    return 0


def reference_command(args):
    import time

    from pare.reference import CHECK_STEP, STEP_LIMIT, kit_references

    for step, roles in ((STEP_LIMIT, ("fit", "unseen")), (CHECK_STEP, ("fit",))):
        start = time.perf_counter()
        _, _, slews, nets = kit_references(args.kit, args.cases, args.folder, args.workers, step, roles,
                                                  progress_counter())
        transients = sum(net.transients for net in nets)
        print(f"{args.kit}: {len(nets)} nets ({', '.join(roles)}) at a {step * 1e12:g} ps step limit, "
              f"slews {', '.join(f'{slew * 1e9:.4g}' for slew in slews)} ns: {transients} transients, "
              f"{time.perf_counter() - start:.1f} s")
    return 0


def design_command(args, argv=None):
    from pare.design import DesignError, Options, report_lines, run_design
    from pare.liberty import LibertyError
    from pare.netlist import NetlistError
    from pare.sdf import SdfError, write_sdf, write_slews

    from pare.design import chosen_nets, read_net_list

    options = Options(args.coupling_factor, args.slew * 1e-9 if args.slew is not None else None,
                      args.port_slew * 1e-9, args.port_load * 1e-15 if args.port_load is not None else None,
                      args.sdc, args.net, args.workers, args.build)
    tables = args.tables or None
    try:
        if args.spice:
            options.spice = read_net_list(args.spice)
        report, spef = run_design(args.spef, args.netlist, args.liberty, args.kit_liberty, tables, options,
                                  Path(args.build) / "design")
        for line in report_lines(report, options):
            print(line)
        if args.choose_spice:
            names = chosen_nets(report.lines, spef, args.spice_count)
            from pare.kits import pdk_root

            command = " ".join(["pare", *(sys.argv[1:] if argv is None else argv)]).replace(str(pdk_root()),
                                                                                            "$PDK_ROOT")
            Path(args.choose_spice).write_text(
                f"# the {len(names)} staged nets of a cell driver with the most wire capacitance, chosen by\n"
                f"# {command}\n" + "".join(f"{name}\n" for name in names))
            print(f"{len(names)} nets listed in {args.choose_spice}")
        if args.sdf:
            write_sdf(spef.design, report.sdf, args.sdf)
            slews = str(Path(args.sdf).with_suffix(".tcl"))
            write_slews(report.sdf, slews)
            iopaths = sum(1 for driver in report.sdf if driver.pin)
            interconnects = sum(len(driver.interconnect) for driver in report.sdf)
            print(f"SDF {args.sdf}: {iopaths} IOPATH and {interconnects} INTERCONNECT, sink slews in {slews}")
    except (DesignError, SdfError, NetlistError, LibertyError) as error:
        print(f"pare design: {error}", file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="pare")
    commands = parser.add_subparsers(dest="command", required=True)

    run = commands.add_parser("check", help="each case against ngspice, a line per net")
    run.add_argument("cases", nargs="+", help="case descriptions (NAME.toml) or folders of them")
    run.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    run.add_argument("--run-root", default="build/runs")
    run.add_argument("--nodes", action="store_true", help="every node of every net, after the summary")
    run.add_argument("--net", help="only this net, with every node")
    run.set_defaults(handler=check)

    delays = commands.add_parser("elmore", help="Elmore and 50%% delays of every net in a SPEF")
    delays.add_argument("spef")
    delays.add_argument("--driver-resistance", type=float, required=True, help="ohm")
    delays.add_argument("--net")
    delays.set_defaults(handler=elmore)

    reduced = commands.add_parser("reduce", help="pi model and load models of every net, as reduced SPEF and "
                                                 "OpenSTA Tcl")
    reduced.add_argument("spef")
    reduced.add_argument("-o", "--output", required=True, help="reduced SPEF (*R_NET) to write")
    reduced.add_argument("--tcl", required=True, help="OpenSTA annotation to write")
    reduced.add_argument("--dnet", help="reduced SPEF of pi networks (*D_NET) to write, which OpenSTA reads with "
                                        "read_spef -pin_cap_included on both edges")
    reduced.add_argument("--port-load", type=float, metavar="FARADS",
                         help="capacitance of every top-level output port that loads a net, as OpenSTA's "
                              "set_load; without it such a net is refused")
    pins = reduced.add_mutually_exclusive_group()
    pins.add_argument("--liberty", help="Liberty giving the capacitance of load pins that have no *L")
    pins.add_argument("--pin-cap-included", action="store_true",
                      help="the SPEF node capacitances already hold the load pin capacitance")
    reduced.set_defaults(handler=reduction)

    generated = commands.add_parser("cases", help="generate the nets of both kits with fixed seeds")
    generated.add_argument("folder", help="where the descriptions, SPEF files and index.csv go")
    generated.add_argument("--liberty-folder", default="lib",
                           help="PARE's own Liberty of each kit, for the drivers' max_capacitance and the "
                                "receivers' pin capacitance")
    generated.set_defaults(handler=cases)

    cells = commands.add_parser("characterise", help="driver tables and the Liberty of a kit's driver cells")
    cells.add_argument("--kit", required=True)
    cells.add_argument("--liberty", help="default lib/pare_KIT_CORNER.lib")
    cells.add_argument("--tables", help="default build/drivers/KIT.pickle")
    cells.add_argument("--folder", help="model header, netlists and run folders; default build/kits/KIT")
    cells.add_argument("--left-out", default="lib/left_out.csv")
    cells.add_argument("--workers", type=int, default=2)
    cells.set_defaults(handler=characterise_command)

    reference = commands.add_parser("reference", help="ngspice runs of each generated net with its driver and "
                                                       "receiver cells, cached for the benches")
    reference.add_argument("--kit", required=True)
    reference.add_argument("--cases", default="tests/cases")
    reference.add_argument("--folder", default="build", help="kits/ and references/ go here")
    reference.add_argument("--workers", type=int, default=2)
    reference.set_defaults(handler=reference_command)

    design = commands.add_parser("design", help="every net of a flow's design: joined, folded, staged at "
                                                "OpenSTA's slews, a line each, and its SDF")
    design.add_argument("spef", help="the flow's final SPEF")
    design.add_argument("netlist", help="the flow's final Verilog netlist")
    design.add_argument("--liberty", required=True, help="PARE's Liberty of the kit")
    design.add_argument("--kit-liberty", required=True, help="the kit's Liberty of the same corner, for the other "
                                                               "cells")
    design.add_argument("--tables", help="driver tables, default build/drivers/KIT.pickle")
    design.add_argument("--coupling-factor", type=float, help="switching factor of every coupling capacitor, "
                                                              "0 to 2, folded to ground at its own node")
    design.add_argument("--slew", type=float, help="ns at every driver input, instead of OpenSTA's slews")
    design.add_argument("--port-slew", type=float, default=0.0, help="ns, the ideal ramp at every input port")
    design.add_argument("--port-load", type=float, help="fF at every output port, as OpenSTA's set_load")
    design.add_argument("--sdc", help="the flow's SDC, read by OpenSTA after the parasitics")
    design.add_argument("--sdf", help="SDF to write, with the sink slews beside it as OpenSTA Tcl (FILE.tcl)")
    design.add_argument("--net", help="only this net")
    design.add_argument("--spice", metavar="LIST", help="play the listed nets in ngspice, every arc of their "
                                                        "drivers, both edges at the gate's slews")
    design.add_argument("--choose-spice", metavar="LIST", help="write the staged nets of a cell driver with the "
                                                               "most wire capacitance to LIST")
    design.add_argument("--spice-count", type=int, default=60, help="nets that --choose-spice lists, at most")
    design.add_argument("--workers", type=int, default=2)
    design.add_argument("--build", default="build", help="OpenSTA's run folder and the receivers' cache go here")
    design.set_defaults(handler=design_command)

    args = parser.parse_args(argv)
    try:
        return args.handler(args)
    except (SpefError, NgspiceError, OSError, ValueError) as error:
        print(f"pare: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
