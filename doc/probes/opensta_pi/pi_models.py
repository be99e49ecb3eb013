#!/usr/bin/env python3
import argparse
from collections import defaultdict


def read_dnet(path):
    caps = defaultdict(float)
    edges = defaultdict(list)
    driver = None
    loads = []
    section = None
    with open(path) as spef:
        for line in spef:
            fields = line.split()
            if not fields:
                continue
            if fields[0] in ("*CONN", "*CAP", "*RES", "*END"):
                section = fields[0]
            elif section == "*CONN" and fields[0] == "*I":
                if fields[2] == "O":
                    driver = fields[1]
                else:
                    loads.append(fields[1])
            elif section == "*CAP" and len(fields) == 3:
                caps[fields[1]] += float(fields[2])
            elif section == "*RES":
                _, a, b, ohms = fields
                edges[a].append((b, float(ohms)))
                edges[b].append((a, float(ohms)))
    return driver, loads, caps, edges


def pi_model(driver, caps, edges):
    # Tree order from the driver
    parent = {driver: (None, 0.0)}
    order = [driver]
    for node in order:
        for other, ohms in edges[node]:
            if other not in parent:
                parent[other] = (node, ohms)
                order.append(other)

    def downstream(weights):
        total = {node: weights.get(node, 0.0) for node in order}
        for node in reversed(order[1:]):
            total[parent[node][0]] += total[node]
        return total

    def path_sum(load_weights):
        below = downstream(load_weights)
        value = {driver: 0.0}
        for node in order[1:]:
            up, ohms = parent[node]
            value[node] = value[up] + ohms * below[node]
        return value

    # Admittance moments at the driver
    elmore = path_sum(caps)
    second = path_sum({node: caps.get(node, 0.0) * elmore[node] for node in order})
    y1 = sum(caps.get(node, 0.0) for node in order)
    y2 = -sum(caps.get(node, 0.0) * elmore[node] for node in order)
    y3 = sum(caps.get(node, 0.0) * second[node] for node in order)

    c1 = y2 * y2 / y3
    return y1 - c1, -y3 * y3 / y2 ** 3, c1, elmore


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("spef")
    parser.add_argument("--pin-cap", type=float, default=0.0, help="fF added at every load pin")
    args = parser.parse_args()

    driver, loads, caps, edges = read_dnet(args.spef)
    for load in loads:
        caps[load] += args.pin_cap
    c2, rpi, c1, elmore = pi_model(driver, caps, edges)

    print(f"SPEF  *C2_R1_C1 {c2:.6g} {rpi:.6g} {c1:.6g}   (fF ohm fF)")
    print(f"Tcl   set_pi_model {c2 * 1e-3:.6g} {rpi * 1e-3:.6g} {c1 * 1e-3:.6g}   (pF kohm pF)")
    for load in loads:
        print(f"*RC {load} {elmore[load] * 1e-6:.6g}   (ns)")


if __name__ == "__main__":
    main()
