from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

DENSE_LIMIT = 2000      # nodes; the Krylov projection serves larger nets
DELAY_RTOL = 1e-10      # Brent's method, relative to the crossing time
EPS = np.finfo(float).eps


class StepError(ValueError):
    pass


@dataclass
class Hypotheses:
    capacitance_positive: bool
    symmetric: bool
    off_diagonal_nonpositive: bool
    source_nonnegative: bool

    @property
    def hold(self):
        return all(vars(self).values())


@dataclass
class StepResponse:
    tree: object
    rates: np.ndarray       # eigenvalues of A, 1/s
    weights: np.ndarray     # v_i(t) = 1 - weights[i] . exp(-rates t), one row per tree node
    condition: float        # of A
    hypotheses: Hypotheses
    eliminated: list        # nodes with no capacitance, removed exactly

    def voltage(self, times):
        times = np.atleast_1d(np.asarray(times, dtype=float))
        return 1.0 - self.weights @ np.exp(-np.outer(self.rates, times))

    def time_span(self):
        return 1e-6 / self.rates.max(), 60.0 / self.rates.min()

    def delay(self, level=0.5):
        """Time at which each node first reaches `level` of the swing, 0 for the source."""
        if not 0.0 < level < 1.0:
            raise StepError(f"net {self.tree.net}: level {level} is outside (0, 1)")
        delays = np.zeros(self.tree.size)
        if self.rates.size == 0:
            return delays
        start, stop = self.time_span()
        grid = np.geomspace(start, stop, 400)
        sampled = self.voltage(grid)
        initial = 1.0 - self.weights.sum(axis=1)
        for i in range(1, self.tree.size):
            if initial[i] >= level:
                continue
            above = np.nonzero(sampled[i] >= level)[0]
            if above.size == 0:
                raise StepError(f"net {self.tree.net}: node {self.tree.names[i]} never reaches {level}")
            k = above[0]
            low = grid[k - 1] if k > 0 else 0.0
            row = self.weights[i]
            delays[i] = brentq(lambda t: 1.0 - row @ np.exp(-self.rates * t) - level,
                               low, grid[k], xtol=1e-300, rtol=DELAY_RTOL)
        return delays


# EXACT REMOVAL OF UNCHARGED NODES

def conductance_graph(tree):
    graph = [dict() for _ in range(tree.size)]
    for i in range(1, tree.size):
        p = tree.parent[i]
        g = 1.0 / tree.resistance[i]
        graph[i][p] = graph[i].get(p, 0.0) + g
        graph[p][i] = graph[p].get(i, 0.0) + g
    return graph


def eliminate(graph, node):
    """Star-mesh step: node's neighbours are joined pairwise by g_j g_k / S."""
    star = graph[node]
    total = sum(star.values())
    neighbours = list(star.items())
    for j, g_j in neighbours:
        del graph[j][node]
    for a, (j, g_j) in enumerate(neighbours):
        for k, g_k in neighbours[a + 1:]:
            g = g_j * g_k / total
            graph[j][k] = graph[j].get(k, 0.0) + g
            graph[k][j] = graph[k].get(j, 0.0) + g
    graph[node] = {}
    return neighbours, total


def step_response(tree):
    if tree.size - 1 > DENSE_LIMIT:
        raise StepError(f"net {tree.net}: {tree.size - 1} nodes is above the dense limit of {DENSE_LIMIT}")

    # leaves first, so a chain of vias merges in series before any junction fills in
    graph = conductance_graph(tree)
    eliminated = []
    for i in range(tree.size - 1, 0, -1):
        if tree.capacitance[i] == 0.0:
            eliminated.append((i, *eliminate(graph, i)))

    # reduced G, C and source column
    charged = [i for i in range(1, tree.size) if tree.capacitance[i] != 0.0]
    position = {node: k for k, node in enumerate(charged)}
    m = len(charged)
    conductance = np.zeros((m, m))
    source = np.zeros(m)
    for node in charged:
        r = position[node]
        for other, g in graph[node].items():
            conductance[r, r] += g
            if other == 0:
                source[r] += g
            else:
                conductance[r, position[other]] -= g
    capacitance = tree.capacitance[charged]

    off = conductance[~np.eye(m, dtype=bool)]
    hypotheses = Hypotheses(
        capacitance_positive=bool(np.all(capacitance > 0)),
        symmetric=bool(np.array_equal(conductance, conductance.T)),
        off_diagonal_nonpositive=bool(np.all(off <= 0)),
        source_nonnegative=bool(np.all(source >= 0)),
    )

    # modes of A = C^-1/2 G C^-1/2
    weights = np.zeros((tree.size, m))
    rates = np.zeros(0)
    condition = 1.0
    if m:
        scale = 1.0 / np.sqrt(capacitance)
        rates, modes = np.linalg.eigh(scale[:, None] * conductance * scale[None, :])
        if rates.min() <= 0:
            raise StepError(f"net {tree.net}: A is not positive definite (least eigenvalue {rates.min():.3g})")
        condition = rates.max() / rates.min()
        amplitude = modes.T @ np.sqrt(capacitance)
        weights[charged] = scale[:, None] * modes * amplitude[None, :]

    # uncharged nodes from their neighbours, in reverse order of removal
    for node, neighbours, total in reversed(eliminated):
        for other, g in neighbours:
            weights[node] += g * weights[other]
        weights[node] /= total

    return StepResponse(tree, rates, weights, condition, hypotheses, [e[0] for e in eliminated])


# PROOFS

@dataclass
class MonotoneReport:
    worst_decrease: float
    node: str
    tolerance: float
    hypotheses: Hypotheses

    @property
    def passed(self):
        return self.hypotheses.hold and self.worst_decrease <= self.tolerance


def monotone_tolerance(response):
    """Rounding bound of the modal sum: eps times cond(A) times the node count."""
    return EPS * response.condition * response.tree.size


def worst_fall(sampled, names):
    """Largest decrease between consecutive samples, over rows of sampled voltages."""
    fall = sampled[:, :-1] - sampled[:, 1:]
    per_node = np.maximum(fall.max(axis=1), 0.0)
    worst = int(np.argmax(per_node))
    return float(per_node[worst]), names[worst]


def check_monotone(response, samples=400):
    tree = response.tree
    tolerance = monotone_tolerance(response)
    if response.rates.size == 0:
        return MonotoneReport(0.0, "", tolerance, response.hypotheses)
    start, stop = response.time_span()
    sampled = response.voltage(np.geomspace(start * 1e3, stop, samples))
    worst, node = worst_fall(sampled[1:], tree.names[1:])
    return MonotoneReport(worst, node, tolerance, response.hypotheses)


@dataclass
class BoundReport:
    worst_ratio: float      # exact 50% delay over Elmore, at most 1 for every node
    node: str
    failures: list          # (node name, elmore, delay)

    @property
    def passed(self):
        return not self.failures


def check_elmore_bound(tree, elmore, delays, rtol=1e-9):
    """Every node's Elmore delay is not below its exact 50% delay."""
    failures = []
    worst_ratio, worst_node = 0.0, ""
    for i in range(1, tree.size):
        if elmore[i] == 0.0 and delays[i] == 0.0:
            continue
        ratio = delays[i] / elmore[i] if elmore[i] > 0 else np.inf
        if ratio > worst_ratio:
            worst_ratio, worst_node = ratio, tree.names[i]
        if delays[i] > elmore[i] * (1.0 + rtol):
            failures.append((tree.names[i], float(elmore[i]), float(delays[i])))
    return BoundReport(float(worst_ratio), worst_node, failures)
