from pathlib import Path

import numpy as np
import pytest

from pare.tree import RCTree

CASES = Path(__file__).parent / "cases"


def make_tree(parent, resistance, capacitance, net="t"):
    """Tree from parent indices (node 0 is the source) and per-node R to the parent and C."""
    names = ["<source>"] + [f"{net}:{i}" for i in range(1, len(parent))]
    parent = np.array(parent)
    children = set(parent[1:])
    sinks = [i for i in range(1, len(parent)) if i not in children]
    return RCTree(net, names, parent, np.array(resistance, dtype=float), np.array(capacitance, dtype=float),
                  [""] + [f"R{i}" for i in range(1, len(parent))], sinks)


def random_tree(nodes, seed, r_low=1.0, r_high=1e4, c_low=1e-16, c_high=1e-13, uncharged=0.0):
    """Random tree, each node hanging from an earlier one; R and C log-uniform, a share of nodes bare."""
    rng = np.random.default_rng(seed)
    parent = [-1, 0] + [int(rng.integers(1, i)) for i in range(2, nodes)]
    resistance = np.exp(rng.uniform(np.log(r_low), np.log(r_high), nodes))
    capacitance = np.exp(rng.uniform(np.log(c_low), np.log(c_high), nodes))
    capacitance[rng.random(nodes) < uncharged] = 0.0
    resistance[0] = capacitance[0] = 0.0
    return make_tree(parent, resistance, capacitance, net=f"random{seed}")


@pytest.fixture
def ladder():
    return make_tree([-1, 0, 1, 2], [0, 1.0, 1.0, 1.0], [0, 1.0, 1.0, 1.0], net="ladder")


@pytest.fixture
def branch():
    return make_tree([-1, 0, 1, 1], [0, 1.0, 2.0, 3.0], [0, 1.0, 2.0, 3.0], net="branch")
