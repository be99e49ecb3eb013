from dataclasses import dataclass

import numpy as np

from pare.elmore import elmore_matrix
from pare.krylov import ProjectionBasis, spectrum_bounds

DENSE_LIMIT = 2000      # nodes; the Krylov projection serves larger nets
DELAY_RTOL = 1e-10      # safeguarded Newton, relative to the crossing time
DELAY_ITERATIONS = 200
DELAY_BLOCK = 2048      # nodes per Newton block, to bound memory at large orders
PWL_BLOCK = 1 << 21     # times, corners and modes per block of a piecewise-linear response
REFINEMENTS = 5         # the shifts double at each, from four
SHIFT_DEPTH = 4         # vectors from each shifted solve
ORDER_RTOL = 1e-6       # largest move of any 50% delay between two refinements
WAVE_TOL = 1e-7         # largest move of any sampled voltage, in units of the swing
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
    projection_error: float = 0.0   # last move of the sampled voltages, for a projected model

    def voltage(self, times):
        times = np.atleast_1d(np.asarray(times, dtype=float))
        return 1.0 - self.weights @ np.exp(-np.outer(self.rates, times))

    def time_span(self):
        return 1e-6 / self.rates.max(), 60.0 / self.rates.min()

    def pwl_voltage(self, corners, values, times, nodes):
        """Response of the given nodes to a piecewise-linear source, 0 before its first corner and held
        after its last, as a sum of ramps, each of which the modes answer in closed form:
        the ramp response of a node is t - sum_j w_j (1 - exp(-rate_j t)) / rate_j."""
        slopes = ramp_slopes(corners, values)
        corners = np.asarray(corners, dtype=float)
        times = np.atleast_1d(np.asarray(times, dtype=float))
        weights = self.weights[np.asarray(nodes)]
        result = np.empty((weights.shape[0], times.size))
        block = max(1, PWL_BLOCK // max(1, corners.size * self.rates.size))
        for start in range(0, times.size, block):
            after = np.maximum(times[start:start + block, None] - corners[None, :], 0.0)   # (times, corners)
            lag = np.einsum("tcm,c->tm", -np.expm1(-after[:, :, None] * self.rates[None, None, :]), slopes)
            result[:, start:start + block] = (after @ slopes)[None, :] - weights @ (lag / self.rates).T
        return result

    def delay(self, level=0.5):
        """Time at which each node first reaches `level` of the swing, 0 for the source."""
        if not 0.0 < level < 1.0:
            raise StepError(f"net {self.tree.net}: level {level} is outside (0, 1)")
        delays = np.zeros(self.tree.size)
        if self.rates.size == 0:
            return delays

        # bracket on the log grid
        start, stop = self.time_span()
        grid = np.concatenate([[0.0], np.geomspace(start, stop, 400)])
        sampled = self.voltage(grid)
        above = sampled >= level
        late = ~above[:, 0]
        late[0] = False
        never = late & ~above.any(axis=1)
        if never.any():
            node = self.tree.names[int(np.argmax(never))]
            raise StepError(f"net {self.tree.net}: node {node} never reaches {level}")
        nodes = np.nonzero(late)[0]
        first = above[nodes].argmax(axis=1)
        low, high = grid[first - 1], grid[first]
        below_level, above_level = sampled[nodes, first - 1], sampled[nodes, first]
        guess = low + (level - below_level) / (above_level - below_level) * (high - low)

        for block in range(0, nodes.size, DELAY_BLOCK):
            part = slice(block, block + DELAY_BLOCK)
            delays[nodes[part]] = self.crossing(nodes[part], guess[part], low[part], high[part], level)
        return delays

    def crossing(self, nodes, time, low, high, level):
        """Newton's method on every node at once, with bisection whenever a step leaves its bracket."""
        weights = self.weights[nodes]
        active = np.arange(nodes.size)
        for _ in range(DELAY_ITERATIONS):
            now = time[active]
            terms = weights[active] * np.exp(-np.outer(now, self.rates))
            error = 1.0 - terms.sum(axis=1) - level
            slope = terms @ self.rates
            low[active] = np.where(error < 0.0, now, low[active])
            high[active] = np.where(error < 0.0, high[active], now)

            with np.errstate(divide="ignore", invalid="ignore"):
                step = now - error / slope
            inside = (slope > 0.0) & (step > low[active]) & (step < high[active])
            step = np.where(inside, step, 0.5 * (low[active] + high[active]))
            step = np.where(error == 0.0, now, step)
            time[active] = step
            active = active[np.abs(step - now) > DELAY_RTOL * step]
            if active.size == 0:
                break
        else:
            node = self.tree.names[int(nodes[active[0]])]
            raise StepError(f"net {self.tree.net}: the crossing of {level} at node {node} has not settled in "
                            f"{DELAY_ITERATIONS} steps")
        return time


def ramp_slopes(corners, values):
    """Slope change at each corner of a piecewise-linear waveform that starts at 0 and is held after its
    last corner, so that the waveform is the sum of slope times (t - corner) past each corner."""
    corners, values = np.asarray(corners, dtype=float), np.asarray(values, dtype=float)
    if corners.ndim != 1 or corners.shape != values.shape or corners.size < 2 or np.any(np.diff(corners) <= 0):
        raise StepError("a piecewise-linear waveform needs two or more corners at increasing times")
    if values[0] != 0.0:
        raise StepError(f"a piecewise-linear waveform must start at 0, not {values[0]:.6g}")
    slopes = np.concatenate([np.diff(values) / np.diff(corners), [0.0]])
    return np.diff(np.concatenate([[0.0], slopes]))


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
        return krylov_response(tree)
    return dense_response(tree)


def dense_response(tree):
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


# KRYLOV PROJECTION

def tree_hypotheses(tree):
    """Hypotheses of the monotone theorem, read from the tree arrays with bare nodes kept.

    G is stamped edge by edge, so it is symmetric when every conductance is finite, and its
    off-diagonal and source entries are -g and +g. Kron reduction of bare nodes keeps all three.
    """
    with np.errstate(divide="ignore"):
        conductance = 1.0 / tree.resistance[1:]
    parent = tree.parent[1:]
    charged = tree.capacitance[1:][tree.capacitance[1:] != 0.0]
    return Hypotheses(
        capacitance_positive=bool(np.all(charged > 0)),
        symmetric=bool(np.all(np.isfinite(conductance))),
        off_diagonal_nonpositive=bool(np.all(conductance[parent > 0] >= 0)),
        source_nonnegative=bool(np.all(conductance[parent == 0] >= 0)),
    )


def largest_move(previous, delays):
    change = np.abs(delays - previous)
    scale = np.maximum(np.abs(delays), np.abs(previous))
    relative = np.divide(change, scale, out=np.zeros_like(change), where=scale > 0)
    worst = int(np.argmax(relative))
    return float(relative[worst]), worst


def projected_response(tree, shifts, depth, hypotheses):
    basis = ProjectionBasis(tree)
    basis.grow(0.0, depth)
    for shift in shifts:
        basis.grow(shift, SHIFT_DEPTH)
    rates, weights = basis.modes()
    if rates.min() <= 0:
        raise StepError(f"net {tree.net}: V^T G V is not positive definite at order {basis.order} "
                        f"(least eigenvalue {rates.min():.3g})")
    return StepResponse(tree, rates, weights, rates.max() / rates.min(), hypotheses, [])


def krylov_response(tree, refinements=REFINEMENTS):
    """Step response of a rational Krylov projection, refined until delays and waveforms settle."""
    hypotheses = tree_hypotheses(tree)
    if not np.any(tree.capacitance[1:] != 0.0):
        return StepResponse(tree, np.zeros(0), np.zeros((tree.size, 0)), 1.0, hypotheses, [])
    low, high = spectrum_bounds(tree, elmore_matrix(tree))
    grid = np.geomspace(1e-3 / high, 60.0 / low, 400)
    previous, moved, node, wave = None, np.inf, 0, np.inf
    for refinement in range(refinements):
        count = 4 * 2 ** refinement
        shifts = np.geomspace(low, high, count)
        response = projected_response(tree, shifts, count, hypotheses)
        delays, sampled = response.delay(), response.voltage(grid)
        if previous is not None:
            moved, node = largest_move(previous[0], delays)
            wave = float(np.abs(sampled - previous[1]).max())
            if moved < ORDER_RTOL and wave < WAVE_TOL:
                response.projection_error = wave
                return response
        previous = delays, sampled
    raise StepError(f"net {tree.net}: the projection did not settle in {refinements} refinements "
                    f"(50% delays moved by {moved:.3g} at {tree.names[node]}, voltages by {wave:.3g})")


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
    """Rounding bound of the modal sum (eps times cond(A) times the node count), and a projection's own error."""
    return EPS * response.condition * response.tree.size + response.projection_error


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
