import numpy as np


# TREE ORDER

def check_tree_order(tree):
    parent = np.asarray(tree.parent)
    if parent.ndim != 1 or not np.issubdtype(parent.dtype, np.integer):
        raise ValueError(f"net {tree.net}: parent array of shape {parent.shape} and type {parent.dtype} "
                         f"is not a list of node indices")
    n = len(parent)
    for name in ("resistance", "capacitance"):
        shape = np.shape(getattr(tree, name))
        if shape != (n,):
            raise ValueError(f"net {tree.net}: {name} has shape {shape} but the parent array has ({n},)")
    if len(tree.names) != n:
        raise ValueError(f"net {tree.net}: {len(tree.names)} names for the {n} nodes of the parent array")
    if n < 2 or parent[0] != -1 or parent[1] != 0:
        raise ValueError(f"net {tree.net}: node 0 must be the source (parent -1) and node 1 the driver pin "
                         f"(parent 0)")

    misplaced = np.flatnonzero((parent[2:] < 1) | (parent[2:] >= np.arange(2, n))) + 2
    if len(misplaced):
        i = int(misplaced[0])
        raise ValueError(f"net {tree.net}: node {i} has parent {int(parent[i])}, not a net node before it")
    return parent


# POINTER DOUBLING

class Ancestry:
    """Ancestor tables of a tree at distances 1, 2, 4 ... up to its depth.

    Every sum adds terms of one sign in a balanced order, so a node's sum carries at most about
    2 log2(depth) eps of relative error. Prefix sums over a preorder would take one pass per sum, but
    they subtract large running totals and lose the small subtrees, so they are not used.
    """

    def __init__(self, tree):
        self.build(check_tree_order(tree))

    @classmethod
    def of_forest(cls, parent):
        """Ancestry of trees side by side, each root with parent -1 and every other node after its parent."""
        ancestry = cls.__new__(cls)
        ancestry.build(np.asarray(parent))
        return ancestry

    def build(self, parent):
        self.size = n = len(parent)
        step = parent.astype(np.intp)
        step[step < 0] = n    # slot n is the missing ancestor, and it is its own ancestor
        self.jumps = []
        while (step < n).any():
            self.jumps.append(step)
            step = np.append(step, n)[step]

    def subtree_sum(self, values):
        n = self.size
        total = np.array(values, dtype=float)
        for jump in self.jumps:
            total += np.bincount(jump, weights=total, minlength=n + 1)[:n]
        return total

    def path_sum(self, values):
        n = self.size
        total = np.append(np.asarray(values, dtype=float), 0.0)
        for jump in self.jumps:
            total[:n] += total[jump]
        return total[:n]


# MOMENTS

def tree_moments(ancestry, resistance, capacitance, order):
    moments = np.zeros((order + 1, ancestry.size))
    moments[0] = 1.0
    edge = np.array(resistance, dtype=float)
    edge[0] = 0.0
    for k in range(1, order + 1):
        downstream = ancestry.subtree_sum(capacitance * moments[k - 1])
        moments[k] = -ancestry.path_sum(edge * downstream)
    return moments


def transfer_moments(tree, order=3, ancestry=None):
    """m[k, i] for k = 0..order at every node, from the ideal source through the driver resistance."""
    ancestry = Ancestry(tree) if ancestry is None else ancestry
    return tree_moments(ancestry, tree.resistance, np.asarray(tree.capacitance, dtype=float), order)


def elmore_delay(tree, ancestry=None):
    return -transfer_moments(tree, 1, ancestry)[1]


def admittance_moments(tree, ancestry=None):
    """y1, y2, y3 of Y(s) = y1 s + y2 s^2 + y3 s^3 seen at the driver pin, the driver resistance left out.

    The net is driven at the pin by an ideal source, so its own transfer moments are taken with the
    driver resistance set to zero.
    """
    ancestry = Ancestry(tree) if ancestry is None else ancestry
    capacitance = np.asarray(tree.capacitance, dtype=float).copy()
    capacitance[0] = 0.0
    resistance = np.array(tree.resistance, dtype=float)
    resistance[1] = 0.0

    own = tree_moments(ancestry, resistance, capacitance, 2)
    return own @ capacitance
