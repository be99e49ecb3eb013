from collections import defaultdict, deque
from dataclasses import dataclass

import numpy as np

GROUND_NODES = {"0"}    # the SPICE ground name, as extractors write a resistor to ground


class TreeRefusal(ValueError):
    def __init__(self, net, element, message, loop=False):
        super().__init__(f"net {net}: {message}")
        self.net = net
        self.element = element
        self.loop = loop


@dataclass
class RCTree:
    net: str
    names: list            # names[0] is the source, names[1] the driver pin
    parent: np.ndarray     # parent[0] = -1, and every parent comes before its child
    resistance: np.ndarray # ohm, edge to the parent; resistance[1] is the driver resistance
    capacitance: np.ndarray  # farad to ground
    edges: list            # resistor name of each edge, "" for the source
    sinks: list            # node indices of the load pins

    @property
    def size(self):
        return len(self.names)


def is_driver(pin):
    return (pin.kind == "I" and pin.direction == "O") or (pin.kind == "P" and pin.direction == "I")


def find_driver(net):
    drivers = [pin for pin in net.pins if is_driver(pin)]
    if not drivers:
        listed = ", ".join(f"{pin.name} ({pin.kind} {pin.direction})" for pin in net.pins) or "none"
        raise TreeRefusal(net.name, [pin.name for pin in net.pins], f"no driver among the pins {listed}")
    if len(drivers) > 1:
        listed = ", ".join(pin.name for pin in drivers)
        raise TreeRefusal(net.name, [pin.name for pin in drivers], f"two or more drivers: {listed}")
    return drivers[0]


def check_elements(net, driver_resistance):
    if not driver_resistance > 0:
        raise TreeRefusal(net.name, "driver", f"driver resistance {driver_resistance} ohm is not positive")
    for res in net.resistors:
        if res.node1 in GROUND_NODES or res.node2 in GROUND_NODES:
            raise TreeRefusal(net.name, res.name, f"resistor {res.name} ({res.node1} {res.node2}) runs to ground")
        if not res.value > 0:
            raise TreeRefusal(net.name, res.name, f"resistor {res.name} ({res.node1} {res.node2}) has resistance "
                                                    f"{res.value} ohm, not positive")
    for cap in net.capacitors:
        if cap.node2 is not None:
            own = cap.node2 if cap.coupled == cap.node1 else cap.node1
            other = f"net {cap.other_net}" if cap.other_net else f"a net that {net.source or 'the file'} does not hold"
            raise TreeRefusal(net.name, cap.name,
                              f"coupling capacitor {cap.name} joins {own} of net {net.name} "
                              f"to {cap.coupled} of {other}")
        if not cap.value >= 0:
            raise TreeRefusal(net.name, cap.name,
                              f"capacitor {cap.name} ({cap.node1}) has capacitance {cap.value} F, negative")


def build_tree(net, driver_resistance):
    check_elements(net, driver_resistance)
    driver = find_driver(net)

    # adjacency by resistor
    touching = defaultdict(list)
    for k, res in enumerate(net.resistors):
        touching[res.node1].append(k)
        touching[res.node2].append(k)

    # breadth first from the driver pin
    names = ["<source>", driver.name]
    parent = [-1, 0]
    resistance = [0.0, float(driver_resistance)]
    edges = ["", "driver"]
    index = {driver.name: 1}
    used = set()
    queue = deque([driver.name])
    while queue:
        node = queue.popleft()
        for k in touching[node]:
            if k in used:
                continue
            used.add(k)
            res = net.resistors[k]
            other = res.node2 if res.node1 == node else res.node1
            if other in index:
                raise TreeRefusal(net.name, res.name,
                                  f"resistor {res.name} ({res.node1} {res.node2}) closes a loop at {other}", loop=True)
            index[other] = len(names)
            names.append(other)
            parent.append(index[node])
            resistance.append(float(res.value))
            edges.append(res.name)
            queue.append(other)

    # every element reached
    mentioned = [pin.name for pin in net.pins] + [cap.node1 for cap in net.capacitors]
    mentioned += [node for res in net.resistors for node in (res.node1, res.node2)]
    for node in mentioned:
        if node not in index:
            raise TreeRefusal(net.name, node, f"node {node} is not reached from the driver {driver.name}")

    capacitance = np.zeros(len(names))
    for cap in net.capacitors:
        capacitance[index[cap.node1]] += cap.value

    sinks = [index[pin.name] for pin in net.pins if pin is not driver]
    return RCTree(net.name, names, np.array(parent), np.array(resistance), capacitance, edges, sinks)
