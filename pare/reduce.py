import copy
import math
from dataclasses import dataclass

import numpy as np

from pare.moments import Ancestry, check_tree_order, tree_moments

KINDS = ("two_pole", "one_pole", "pin")

# y2 counts as zero when the far capacitance y2^2 / y3 is within PIN_RTOL of y1, which is
# |y2| <= 3.2e-5 sqrt(y1 y3) against its Cauchy-Schwarz bound sqrt(y1 y3). y1, y2 and y3 are sums
# of same-sign terms, each off by at most about n eps for n nodes, so y1 - y2^2 / y3 is off by
# about 4 n eps of y1, below 1e-9 up to a million nodes. A near capacitance that far below zero
# is rounding and is set to zero.
PIN_RTOL = 1e-9

# m1 and m2 carry about 4 and 8 log2(depth) eps from the pointer-doubling sums, so m2 - m1^2 is
# known to about 16 log2(depth) eps of m1^2 (7e-14 at a depth of a million).
SINGULAR_RTOL = 1e-12

# The residues grow as the inverse of the gap between the poles and the step response is their
# difference, which loses about eps / gap of the swing. Poles closer than 1e-6 of their sum fall
# back to the single pole, so the loss stays below 2e-10.
POLE_GAP_RTOL = 1e-6

DELAY_RTOL = 1e-13
DELAY_FLOOR = 1e-16     # of the slowest time constant
DOUBLINGS = 200


class ReduceError(ValueError):
    def __init__(self, net, message):
        super().__init__(f"net {net}: {message}" if net else message)
        self.net = net


# PI MODEL

@dataclass(frozen=True)
class PiModel:
    c_near: float    # farad at the driver pin, SPEF's C2
    r_pi: float      # ohm
    c_far: float     # farad, SPEF's C1

    @property
    def total(self):
        return self.c_near + self.c_far


class MomentText:
    """y1, y2 and y3 as an error message prints them, formatted only when one is raised."""

    def __init__(self, y1, y2, y3):
        self.values = (y1, y2, y3)

    def __format__(self, spec):
        return "y1 {:.6g}, y2 {:.6g}, y3 {:.6g}".format(*self.values)


def pi_model(y1, y2, y3, net=""):
    """O'Brien and Savarino's pi model matched to Y(s) = y1 s + y2 s^2 + y3 s^3 at the driver pin."""
    y1, y2, y3 = float(y1), float(y2), float(y3)
    moments = MomentText(y1, y2, y3)
    if not (math.isfinite(y1) and math.isfinite(y2) and math.isfinite(y3)):
        raise ReduceError(net, f"admittance moments {moments} are not all finite")
    if y1 < 0.0:
        raise ReduceError(net, f"admittance moments {moments} give a negative total capacitance")
    if y3 < 0.0:
        raise ReduceError(net, f"admittance moments {moments} give a negative far capacitance")
    if y2 > 0.0:
        raise ReduceError(net, f"admittance moments {moments} give a negative pi resistance")
    if y2 == 0.0:
        return PiModel(y1, 0.0, 0.0)

    try:
        c_far = y2 * (y2 / y3)
        r_pi = (y3 / y2) ** 2 / -y2
    except (ZeroDivisionError, OverflowError):
        with np.errstate(divide="ignore", invalid="ignore", over="ignore"):
            c_far = float(y2 * (np.float64(y2) / y3))
            r_pi = float((np.float64(y3) / y2) ** 2 / -y2)
    if math.isfinite(c_far) and c_far <= PIN_RTOL * y1:
        return PiModel(y1, 0.0, 0.0)

    c_near = y1 - c_far
    if -PIN_RTOL * y1 <= c_near < 0.0:
        c_near = 0.0
    elements = {"far capacitance": c_far, "pi resistance": r_pi, "near capacitance": c_near}
    for name, value in elements.items():
        if not (math.isfinite(value) and value >= 0.0):
            raise ReduceError(net, f"admittance moments {moments} give a {name} of {value:.6g}")
    return PiModel(c_near, r_pi, c_far)


# LOAD MODELS

@dataclass(frozen=True)
class LoadModel:
    name: str
    elmore: float    # second
    kind: str        # two_pole, one_pole, or pin (H = 1, no poles)
    poles: tuple     # 1/s, real and negative
    residues: tuple  # H(s) = sum residues[i] / (s - poles[i])

    def step(self, times):
        """Unit-step response at the given times, 0 before the step."""
        times = np.asarray(times, dtype=float)
        after = np.maximum(times, 0.0)
        if self.kind == "pin":
            response = np.ones_like(after)
        else:
            response = np.zeros_like(after)
            for pole, residue in zip(self.poles, self.residues):
                response += residue / pole * np.expm1(pole * after)
        return np.where(times >= 0.0, response, 0.0)

    def delay(self, level=0.5):
        """Time at which the step response first reaches `level`."""
        if not 0.0 < level < 1.0:
            raise ReduceError("", f"load {self.name}: level {level} is outside (0, 1)")
        if self.kind == "pin":
            return 0.0
        if self.kind == "one_pole":
            return -self.elmore * math.log1p(-level)

        # scipy.optimize is imported here, because loading it takes longer than pare reduce
        # spends on a whole design, and only a two-pole delay needs it.
        from scipy.optimize import brentq

        # The step response of two real poles has at most one extremum, so it crosses any
        # level inside (0, 1) exactly once and a bracket from 0 holds that crossing.
        slowest = max(-1.0 / pole for pole in self.poles)
        high = slowest
        for _ in range(DOUBLINGS):
            if float(self.step(high)) >= level:
                break
            high *= 2.0
        else:
            raise ReduceError("", f"load {self.name}: the step response never reaches {level}")
        return brentq(lambda t: float(self.step(t)) - level, 0.0, high,
                      xtol=DELAY_FLOOR * slowest, rtol=DELAY_RTOL)


def one_pole_model(name, elmore):
    return LoadModel(name, elmore, "one_pole", (-1.0 / elmore,), (1.0 / elmore,))


def load_model(name, m1, m2, m3, net=""):
    """Pade [1/2] model (1 + a1 s) / (1 + b1 s + b2 s^2) matched to the transfer moments of a load."""
    m1, m2, m3 = float(m1), float(m2), float(m3)
    if not (math.isfinite(m1) and math.isfinite(m2) and math.isfinite(m3)):
        raise ReduceError(net, f"load {name}: moments {m1:.6g}, {m2:.6g}, {m3:.6g} are not all finite")
    elmore = -m1
    if elmore < 0.0:
        raise ReduceError(net, f"load {name}: first moment {m1:.6g} gives a negative Elmore delay")
    if elmore == 0.0:
        return LoadModel(name, 0.0, "pin", (), ())

    # singular denominator
    spread = m2 - m1 * m1
    if abs(spread) <= SINGULAR_RTOL * m1 * m1:
        return one_pole_model(name, elmore)

    b1 = (m1 * m2 - m3) / spread
    b2 = -m2 - b1 * m1
    a1 = m1 + b1
    discriminant = b1 * b1 - 4.0 * b2
    if not (b1 > 0.0 and b2 > 0.0 and discriminant > 0.0):
        return one_pole_model(name, elmore)
    root = math.sqrt(discriminant)
    if root <= POLE_GAP_RTOL * b1:
        return one_pole_model(name, elmore)

    # roots of b2 s^2 + b1 s + 1 without cancellation
    q = -0.5 * (b1 + root)
    fast, slow = q / b2, 1.0 / q
    residues = ((1.0 + a1 * slow) / (b2 * (slow - fast)), (1.0 + a1 * fast) / (b2 * (fast - slow)))
    if not (math.isfinite(slow) and math.isfinite(fast) and math.isfinite(residues[0])
            and math.isfinite(residues[1])):
        return one_pole_model(name, elmore)
    return LoadModel(name, elmore, "two_pole", (slow, fast), residues)


# NET REDUCTION

@dataclass
class Reduction:
    net: str
    driver: str
    pi: PiModel
    loads: list      # LoadModel, in the order of the tree's sinks

    def counts(self):
        totals = dict.fromkeys(KINDS, 0)
        for load in self.loads:
            totals[load.kind] += 1
        return totals


def reduce_tree(tree, include_driver=False):
    """Pi model at the driver pin and a model at every load.

    The pi model always leaves the driver resistance out. The load models are taken from the
    driver pin driven by an ideal source, or through the driver resistance with include_driver.
    """
    found = reduce_trees([tree], include_driver)[0]
    if isinstance(found, ReduceError):
        raise found
    return found


def forest(trees):
    """Parent array of the trees side by side (each source a root) and the first node of each tree."""
    for tree in trees:
        n = len(tree.parent)
        if len(tree.names) != n or np.shape(tree.resistance) != (n,) or np.shape(tree.capacitance) != (n,) \
                or n < 2:
            check_tree_order(tree)
    sizes = np.array([len(tree.parent) for tree in trees], dtype=np.intp)
    starts = np.concatenate(([0], np.cumsum(sizes)[:-1]))
    local = np.concatenate([np.asarray(tree.parent) for tree in trees])
    if local.ndim != 1 or not np.issubdtype(local.dtype, np.integer):
        for tree in trees:
            check_tree_order(tree)
    base = np.repeat(starts, sizes)
    index = np.arange(len(local)) - base
    placed = np.where(index == 0, local == -1, np.where(index == 1, local == 0, (local >= 1) & (local < index)))
    if not placed.all():
        check_tree_order(trees[int(np.searchsorted(starts, np.flatnonzero(~placed)[0], side="right")) - 1])
    return np.where(index == 0, -1, local + base), starts


def reduce_trees(trees, include_driver=False, pins=None):
    """reduce_tree of every tree, with the moments of all of them summed at once over one forest.

    pins holds for each tree a list of (node, farad) added to it, as pin_indices gives them. A tree
    whose reduction fails has its ReduceError in its place, so one net never stops the others.
    """
    if not trees:
        return []
    parent, starts = forest(trees)
    ancestry = Ancestry.of_forest(parent)
    resistance = np.concatenate([np.asarray(tree.resistance, dtype=float) for tree in trees])
    capacitance = np.concatenate([np.asarray(tree.capacitance, dtype=float) for tree in trees])
    if pins is not None:
        added = [(start + i, value) for start, found in zip(starts.tolist(), pins) for i, value in found]
        if added:
            nodes, values = zip(*added)
            np.add.at(capacitance, np.array(nodes, dtype=np.intp), np.array(values, dtype=float))
    capacitance[starts] = 0.0

    # moments from the driver pin, and through the driver resistance where the loads ask for it
    at_pin = resistance.copy()
    at_pin[starts + 1] = 0.0
    moments = tree_moments(ancestry, at_pin, capacitance, 3)
    owner = np.repeat(np.arange(len(trees)), [len(tree.parent) for tree in trees])
    admittance = [np.bincount(owner, weights=capacitance * moments[k], minlength=len(trees)).tolist()
                  for k in range(3)]
    if include_driver:
        moments = tree_moments(ancestry, resistance, capacitance, 3)
    sinks = np.concatenate([np.asarray(tree.sinks, dtype=np.intp) + start for tree, start in zip(trees, starts)])
    load_moments = moments[1:, sinks].tolist()

    results = []
    y1, y2, y3 = admittance
    m1, m2, m3 = load_moments
    first = 0
    for k, tree in enumerate(trees):
        try:
            pi = pi_model(y1[k], y2[k], y3[k], net=tree.net)
            loads = [load_model(tree.names[i], m1[j], m2[j], m3[j], tree.net)
                     for j, i in enumerate(tree.sinks, first)]
            results.append(Reduction(tree.net, tree.names[1], pi, loads))
        except ReduceError as error:
            results.append(error)
        first += len(tree.sinks)
    return results


def pin_indices(tree, values):
    """(node, farad) of the given capacitance by load pin name, each checked against the tree's loads."""
    sinks = {tree.names[i]: i for i in tree.sinks}
    found = []
    for name, value in values.items():
        if name not in sinks:
            raise ReduceError(tree.net, f"{name} is not a load pin of the net "
                                        f"(loads: {', '.join(sinks) or 'none'})")
        if not (math.isfinite(value) and value >= 0.0):
            raise ReduceError(tree.net, f"pin capacitance {value!r} F at {name} is not a finite, "
                                        f"non-negative value")
        found.append((sinks[name], value))
    return found


def with_pin_capacitance(tree, values):
    """Copy of the tree with the given capacitance (farad, by load pin name) added at those loads."""
    loaded = copy.copy(tree)
    loaded.capacitance = np.array(tree.capacitance, dtype=float)
    for i, value in pin_indices(tree, values):
        loaded.capacitance[i] += value
    return loaded


# PI NETWORK

LOAD_SHARE = 0.01            # of the pi model's slack, spread over the loads as their capacitance
BARE_LOAD_RESISTANCE = 1.0   # ohm, to a load at zero Elmore delay, which carries no capacitance


@dataclass(frozen=True)
class NetworkLoad:
    name: str
    at_far: bool         # hangs from the far node, else from the driver pin
    resistance: float    # ohm
    capacitance: float   # farad at the load pin


@dataclass(frozen=True)
class PiNetwork:
    net: str
    driver: str
    near: float          # farad at the driver pin
    r_pi: float          # ohm, driver pin to the far node
    far: float           # farad at the far node, none without r_pi
    loads: tuple         # NetworkLoad, in the order of the reduction's loads


def pi_network(reduction):
    """RC tree of the pi model with a branch to every load, with the pi model's y1, y2 and y3 at the
    driver pin and the reduction's Elmore delay at each load.

    A node at Elmore delay T adds C, C T and C T^2 to y1, -y2 and y3, so the far node's delay and the
    near and far capacitances are solved from what the loads' own capacitances leave of the moments.
    """
    pi, net = reduction.pi, reduction.net
    for load in reduction.loads:
        if not (math.isfinite(load.elmore) and load.elmore >= 0.0):
            raise ReduceError(net, f"load {load.name} has an Elmore delay of {load.elmore!r} s")
    lumped = pi.r_pi == 0.0 or pi.c_far == 0.0
    if lumped or pi.c_near <= PIN_RTOL * pi.total:
        return bare_network(reduction, lumped)

    # The loads' capacitances take LOAD_SHARE of the slack c_near c_far X^2 of the Cauchy-Schwarz bound
    # y2^2 <= y1 y3 to first order, so at least 1 - LOAD_SHARE of the near capacitance is left.
    delay = pi.r_pi * pi.c_far
    slack = pi.c_near * pi.c_far * delay * delay
    count = len(reduction.loads)
    caps = []
    for load in reduction.loads:
        weight = pi.c_far * (delay - load.elmore) ** 2 + pi.c_near * load.elmore ** 2
        caps.append(0.0 if load.elmore == 0.0 else LOAD_SHARE * min(slack / weight, pi.c_far) / count)

    # far node from what the loads leave
    first = pi.c_far * delay - sum(c * load.elmore for c, load in zip(caps, reduction.loads))
    second = pi.c_far * delay * delay - sum(c * load.elmore ** 2 for c, load in zip(caps, reduction.loads))
    far_delay = second / first
    far = first * first / second

    loads = []
    for c, load in zip(caps, reduction.loads):
        if load.elmore == 0.0:
            loads.append(NetworkLoad(load.name, False, BARE_LOAD_RESISTANCE, 0.0))
        elif load.elmore > far_delay:
            loads.append(NetworkLoad(load.name, True, (load.elmore - far_delay) / c, c))
        else:
            loads.append(NetworkLoad(load.name, False, load.elmore / c, c))
    far_total = far + sum(load.capacitance for load in loads if load.at_far)
    return PiNetwork(net, reduction.driver, pi.total - sum(caps) - far, far_delay / far_total, far, tuple(loads))


def bare_network(reduction, lumped):
    """Network of a pi model whose capacitance all sits at one Elmore delay, the driver pin's or the far
    node's, with every load on a branch without capacitance at that same delay."""
    pi, net = reduction.pi, reduction.net
    delay = 0.0 if lumped else pi.r_pi * pi.c_far
    loads = []
    for load in reduction.loads:
        at_far = delay > 0.0 and abs(load.elmore - delay) <= PIN_RTOL * delay
        if not (at_far or load.elmore == 0.0):
            raise ReduceError(net, f"load {load.name} has an Elmore delay of {load.elmore:.6g} s, while the pi "
                                   f"model ({pi.c_near:.6g} F, {pi.r_pi:.6g} ohm, {pi.c_far:.6g} F) holds all its "
                                   f"capacitance at {delay:.6g} s, so no branch to the load can give that delay")
        loads.append(NetworkLoad(load.name, at_far, BARE_LOAD_RESISTANCE, 0.0))
    if lumped:
        return PiNetwork(net, reduction.driver, pi.total, 0.0, 0.0, tuple(loads))
    return PiNetwork(net, reduction.driver, pi.c_near, pi.r_pi, pi.c_far, tuple(loads))
