import numpy as np


def downstream_capacitance(tree):
    down = tree.capacitance.astype(float).copy()
    for i in range(tree.size - 1, 1, -1):
        down[tree.parent[i]] += down[i]
    return down


def elmore_downstream(tree):
    down = downstream_capacitance(tree)
    delay = np.zeros(tree.size)
    for i in range(1, tree.size):
        delay[i] = delay[tree.parent[i]] + tree.resistance[i] * down[i]
    return delay


def elmore_matrix(tree):
    """Solve G T = c by elimination in tree order, leaves first (an LDL factor with no fill)."""
    n = tree.size
    parent = tree.parent
    conductance = np.zeros(n)
    conductance[1:] = 1.0 / tree.resistance[1:]

    # diagonal of G
    pivot = conductance.copy()
    for i in range(2, n):
        pivot[parent[i]] += conductance[i]
    rhs = tree.capacitance.astype(float).copy()

    # forward elimination
    for i in range(n - 1, 1, -1):
        p = parent[i]
        pivot[p] -= conductance[i] * conductance[i] / pivot[i]
        rhs[p] += conductance[i] * rhs[i] / pivot[i]

    # back substitution
    delay = np.zeros(n)
    for i in range(1, n):
        delay[i] = (rhs[i] + conductance[i] * delay[parent[i]]) / pivot[i]
    return delay


def agreement_tolerance(tree):
    """Relative bound on |T_downstream - T_matrix| / max T from rounding alone.

    Every pivot of the elimination equals its own edge conductance in exact arithmetic, and is
    formed as g_i + sum over children of (g_c - g_c^2 / d_c). Each child term cancels to zero in
    exact arithmetic and leaves a rounding residue of a few eps times g_c, so the pivot carries a
    relative error of about eps times the sum of g_c / g_i over its children, which is bounded by the
    node count times the spread max R / min R. Errors add along the path from the source, at most
    once per node, and the downstream sum itself has only positive terms and adds n eps. A factor
    of 8 covers the few roundings in each step.
    """
    resistance = tree.resistance[1:]
    spread = resistance.max() / resistance.min()
    eps = np.finfo(float).eps
    return 8.0 * eps * tree.size * (1.0 + spread)


def compare_forms(tree, downstream, matrix):
    """Worst |downstream - matrix| over the largest delay, its node, and the rounding tolerance."""
    scale = np.abs(downstream).max()
    difference = np.abs(downstream - matrix) / scale if scale > 0 else np.zeros(tree.size)
    worst = int(np.argmax(difference))
    return float(difference[worst]), tree.names[worst], agreement_tolerance(tree)


def conductance_matrix(tree):
    """G over nodes 1..n-1 (the source grounded), dense."""
    n = tree.size - 1
    matrix = np.zeros((n, n))
    for i in range(1, tree.size):
        g = 1.0 / tree.resistance[i]
        matrix[i - 1, i - 1] += g
        p = tree.parent[i]
        if p > 0:
            matrix[p - 1, p - 1] += g
            matrix[i - 1, p - 1] -= g
            matrix[p - 1, i - 1] -= g
    return matrix


def path_resistance(tree):
    total = np.zeros(tree.size)
    for i in range(1, tree.size):
        total[i] = total[tree.parent[i]] + tree.resistance[i]
    return total


def depth(tree):
    level = np.zeros(tree.size, dtype=int)
    for i in range(1, tree.size):
        level[i] = level[tree.parent[i]] + 1
    return level


def common_path_resistance(tree, i, k, total=None, level=None):
    """Resistance of the part shared by the source paths of nodes i and k."""
    total = path_resistance(tree) if total is None else total
    level = depth(tree) if level is None else level
    while i != k:
        if level[i] >= level[k]:
            i = tree.parent[i]
        else:
            k = tree.parent[k]
    return total[i]


def common_path_matrix(tree, pairs=None):
    """R_ik for all pairs of nodes 1..n-1, or for the given (i, k) pairs."""
    total = path_resistance(tree)
    level = depth(tree)
    if pairs is None:
        n = tree.size - 1
        matrix = np.zeros((n, n))
        for i in range(1, tree.size):
            for k in range(i, tree.size):
                value = common_path_resistance(tree, i, k, total, level)
                matrix[i - 1, k - 1] = matrix[k - 1, i - 1] = value
        return matrix
    return np.array([common_path_resistance(tree, i, k, total, level) for i, k in pairs])
