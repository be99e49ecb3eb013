import os
from dataclasses import dataclass, field

import numpy as np

from pare.cases import load_case
from pare.elmore import elmore_downstream, elmore_matrix
from pare.ngspice import Job, run_pool
from pare.playback import playback
from pare.spef import read_spef
from pare.step import check_elmore_bound, check_monotone, step_response
from pare.tree import TreeRefusal, build_tree


@dataclass
class NodeFigures:
    name: str
    elmore_ds: float
    elmore_mx: float
    delay: float
    ngspice_delay: float = float("nan")
    ngspice_moment: float = float("nan")


@dataclass
class CaseFigures:
    case: object
    nodes: list = field(default_factory=list)
    monotone: object = None
    bound: object = None
    refused: str = ""
    size: int = 0          # nodes of the tree, the driver pin included

    def column(self, name):
        return np.array([getattr(node, name) for node in self.nodes])


def pare_figures(case):
    spef = read_spef(case.spef)
    nets = [net for net in spef.nets if net.name == case.name]
    if len(nets) != 1:
        raise ValueError(f"{case.spef}: holds {len(nets)} nets named {case.name}")
    try:
        tree = build_tree(nets[0], case.driver_resistance)
    except TreeRefusal as refusal:
        return CaseFigures(case, refused=str(refusal))
    downstream, matrix = elmore_downstream(tree), elmore_matrix(tree)
    response = step_response(tree)
    delay = response.delay()
    nodes = [NodeFigures(tree.names[i], downstream[i], matrix[i], delay[i]) for i in range(1, tree.size)]
    return CaseFigures(case, nodes, check_monotone(response), check_elmore_bound(tree, downstream, delay),
                       size=tree.size - 1)


def run_cases(paths, workers=2, run_root="build/runs", progress=None):
    """PARE's figures for each case, with ngspice's delay and first moment at every node."""
    cases = [load_case(path) for path in paths]
    results = [pare_figures(case) for case in cases]
    jobs = [Job(c.case.name, playback, (os.path.abspath(c.case.path),)) for c in results if not c.refused]
    measured = iter(run_pool(jobs, workers, run_root, progress)) if jobs else iter(())
    for result in results:
        if result.refused:
            continue
        played = next(measured)
        if not result.case.wires:
            missing = [node.name for node in result.nodes if node.name not in played]
            if missing:
                raise ValueError(f"net {result.case.name}: node {missing[0]} is not in the case description")

        # a generated net is compared at the pins and route points that its description names
        result.nodes = [node for node in result.nodes if node.name in played]
        if len(result.nodes) != len(played):
            absent = sorted(set(played) - {node.name for node in result.nodes})
            raise ValueError(f"net {result.case.name}: node {absent[0]} of the description is not in PARE's tree")
        for node in result.nodes:
            node.ngspice_delay, node.ngspice_moment = played[node.name]
    return results


def disagreement_pct(result):
    """Worst |PARE - ngspice| / ngspice over the net's nodes, 50% delay against ngspice's 50% delay
    and both Elmore forms against ngspice's first moment."""
    delay = result.column("delay") / result.column("ngspice_delay") - 1.0
    moment = result.column("ngspice_moment")
    elmore = np.concatenate([result.column("elmore_ds") / moment, result.column("elmore_mx") / moment]) - 1.0
    return float(np.abs(delay).max() * 100.0), float(np.abs(elmore).max() * 100.0)


SUMMARY = (f"{'net':<16} {'nodes':>6} {'sinks':>5} {'elmore_ns':>11} {'delay_ns':>11} {'delay_err_%':>11} "
           f"{'elmore_err_%':>12} {'monotone':>8} {'bound':>5}")


def summary_line(result):
    """Nodes, sinks, worst Elmore and 50% delay, worst disagreement with ngspice and both proofs of one net."""
    name = result.case.name
    if result.refused:
        return f"{name:<16} refused: {result.refused}"
    delay_pct, elmore_pct = disagreement_pct(result)
    return (f"{name:<16} {result.size:>6} {len(result.case.sinks):>5} {result.column('elmore_ds').max() * 1e9:11.6f} "
            f"{result.column('delay').max() * 1e9:11.6f} {delay_pct:11.2e} {elmore_pct:12.2e} "
            f"{'pass' if result.monotone.passed else 'FAIL':>8} {'pass' if result.bound.passed else 'FAIL':>5}")


def worst_line(results):
    compared = [result for result in results if not result.refused]
    if not compared:
        return "no net was compared with ngspice"
    worst = max(compared, key=lambda result: max(disagreement_pct(result)))
    delay_pct, elmore_pct = disagreement_pct(worst)
    return (f"worst net {worst.case.name}: 50% delay {delay_pct:.2e}% and Elmore {elmore_pct:.2e}% "
            f"from ngspice")


def table(result):
    if result.refused:
        return f"{result.case.name}: refused: {result.refused}\n"
    lines = [f"{result.case.name} (driver resistance {result.case.driver_resistance:g} ohm)",
             f"{'node':<18} {'elmore_ds_ns':>14} {'elmore_mx_ns':>14} {'delay_ns':>14} "
             f"{'ngspice_delay_ns':>17} {'ngspice_moment_ns':>18}"]
    for node in result.nodes:
        lines.append(f"{node.name:<18} {node.elmore_ds * 1e9:14.6f} {node.elmore_mx * 1e9:14.6f} "
                     f"{node.delay * 1e9:14.6f} {node.ngspice_delay * 1e9:17.6f} {node.ngspice_moment * 1e9:18.6f}")
    monotone, bound = result.monotone, result.bound
    lines.append(f"monotone: worst fall {monotone.worst_decrease:.3g} at {monotone.node or '-'}, "
                 f"tolerance {monotone.tolerance:.3g}, {'pass' if monotone.passed else 'FAIL'}")
    lines.append(f"Elmore bound: worst 50%/Elmore {bound.worst_ratio:.4f} at {bound.node}, "
                 f"{'pass' if bound.passed else 'FAIL'}")
    return "\n".join(lines) + "\n"
