import dataclasses
import re
from pathlib import Path

from pare.spef import Capacitor, Spef, last_delimiter

ROOT = Path(__file__).resolve().parent.parent
FIXTURES = ROOT / "tests" / "fixtures" / "flow"
PORT_LOAD = 5e-15    # F at every top-level output port, OpenSTA's set_load and PARE's --port-load
FIXTURE_FILES = {
    "sky130A": "gcd_sky130hd_reduce.spef",
    "ihp-sg13g2": "gcd_ihp-sg13g2_reduce.spef",
}


class FlowError(ValueError):
    pass


# COUPLING GROUNDED

def own_node(capacitor, net):
    """The capacitor's node on the net itself, as the reader placed it."""
    if capacitor.coupled == capacitor.node2:
        return capacitor.node1
    if capacitor.coupled == capacitor.node1:
        return capacitor.node2
    raise FlowError(f"net {net.name}: coupling capacitor {capacitor.name} ({capacitor.node1} {capacitor.node2}) "
                    f"has no node that the reader placed on the other net")


def grounded(spef, order=None):
    """Copy of the SPEF with every coupling capacitor grounded at its own net's node, nets in the given order.

    PARE refuses coupling capacitors until Release 3, so this is how the flow's nets reach the
    reduction in the tests and the benches. It is never part of pare itself.
    """
    nets = []
    for net in spef.nets:
        capacitors = [capacitor if capacitor.node2 is None
                      else Capacitor(capacitor.name, own_node(capacitor, net), None, capacitor.value)
                      for capacitor in net.capacitors]
        nets.append(dataclasses.replace(net, pins=list(net.pins), capacitors=capacitors,
                                        resistors=list(net.resistors)))
    if order is not None:
        by_name = {net.name: net for net in nets}
        missing = [name for name in order if name not in by_name]
        if missing or sorted(order) != sorted(by_name):
            raise FlowError(f"order {', '.join(order)} does not name each of the {len(nets)} nets once "
                            f"(not in the file: {', '.join(missing) or 'none'})")
        nets = [by_name[name] for name in order]
    return Spef(spef.design, dict(spef.units), spef.divider, spef.delimiter, spef.bus_delimiter,
                dict(spef.ports), nets, dict(spef.header), spef.source)


# NETLIST

def verilog_name(name):
    """Verilog identifier of a SPEF name with its escapes, escaped where it is not a plain identifier."""
    plain = name.replace("\\", "")
    if plain and (plain[0].isalpha() or plain[0] == "_") and all(c.isalnum() or c in "_$" for c in plain):
        return plain
    return "\\" + plain + " "


def split_pin(name, delimiter):
    cut = last_delimiter(name, delimiter)
    if cut < 0:
        return None, name
    return name[:cut], name[cut + 1:]


def hierarchy(name, divider):
    """Levels of an instance or net name at its unescaped dividers."""
    levels, start, i = [], 0, 0
    while i < len(name):
        if name[i] == "\\":
            i += 1
        elif name[i] == divider:
            levels.append(name[start:i])
            start = i + 1
        i += 1
    return levels + [name[start:]]


def bus_bit(name, bus_delimiter):
    """(bus, bit) of a port name such as resp_msg[6], or None for a scalar."""
    prefix, _, suffix = bus_delimiter.partition(" ")
    if not name.endswith(suffix) or prefix not in name or "\\" in name:
        return None
    base, _, rest = name.rpartition(prefix)
    bit = rest[:len(rest) - len(suffix)] if suffix else rest
    return (base, int(bit)) if base and bit.isdigit() else None


PASS_PREFIX = "pass_"    # ports that carry a net down the hierarchy


@dataclasses.dataclass
class Module:
    instances: dict = dataclasses.field(default_factory=dict)   # name -> [cell, {pin: net}]
    wires: set = dataclasses.field(default_factory=set)
    ports: dict = dataclasses.field(default_factory=dict)       # port -> the net of the module above that it carries


def module_name(path, top):
    return "hier_" + "_".join(level.replace("\\", "") for level in path) if path else top


def netlist(spef, top):
    """Verilog of the SPEF's instances (cells from *D) and ports, with one module per level of hierarchy.

    Only the pins on the SPEF's nets are connected, which is all that OpenSTA needs to read the SPEF
    and the annotations written from it.
    """
    modules = {(): Module()}

    def scope(path):
        for depth in range(1, len(path) + 1):
            modules.setdefault(tuple(path[:depth]), Module())
        return modules[tuple(path)]

    for net in spef.nets:
        levels = hierarchy(net.name, spef.divider)
        home, local = levels[:-1], levels[-1]
        for pin in net.pins:
            instance, port = split_pin(pin.name, spef.delimiter)
            if instance is None:
                continue
            if not pin.cell:
                raise FlowError(f"net {net.name}: pin {pin.name} has no *D cell for the netlist")
            path = hierarchy(instance, spef.divider)
            if path[:len(home)] != home:
                raise FlowError(f"net {net.name} lies in {'/'.join(home)}, but its pin {pin.name} does not")

            # the net passes down through a port of every module between its own and the pin's
            scope(home).wires.add(local)
            inner = local
            for depth in range(len(home) + 1, len(path)):
                upper, inner = inner, PASS_PREFIX + re.sub(r"\W", "_", local)
                scope(path[:depth]).ports[inner] = upper
            cell, pins = scope(path[:-1]).instances.setdefault(path[-1], [pin.cell, {}])
            if cell != pin.cell:
                raise FlowError(f"instance {instance} is {cell} and {pin.cell}")
            pins[port] = inner

    buses, scalars = {}, []
    for name, direction in spef.ports.items():
        found = bus_bit(name, spef.bus_delimiter)
        if found:
            buses.setdefault(found[0], [direction, set()])[1].add(found[1])
        else:
            scalars.append((name, direction))

    words = {"I": "input", "O": "output", "B": "inout"}

    def connect(net, path):
        found = bus_bit(net, spef.bus_delimiter) if not path else None
        if found and found[0] in buses:
            return f"{verilog_name(found[0])}[{found[1]}]"
        return verilog_name(net)

    lines = []
    for path in sorted(modules, key=len, reverse=True):
        body = modules[path]
        if path:
            ports = [verilog_name(port) for port in body.ports]
            declarations = [f"  inout {port};" for port in ports]
        else:
            ports = [verilog_name(bus) for bus in buses] + [verilog_name(port) for port, _ in scalars]
            declarations = [f"  {words[direction]} [{max(bits)}:{min(bits)}] {verilog_name(bus)};"
                            for bus, (direction, bits) in buses.items()]
            declarations += [f"  {words[direction]} {verilog_name(port)};" for port, direction in scalars]
        clash = body.wires & set(body.ports)
        if clash:
            raise FlowError(f"module {module_name(path, top)} has wires and ports both named {', '.join(sorted(clash))}")
        lines.append(f"module {module_name(path, top)} ({', '.join(ports)});")
        lines += declarations
        lines += [f"  wire {verilog_name(wire)};" for wire in sorted(body.wires - (set() if path else set(spef.ports)))]
        for instance, (cell, pins) in body.instances.items():
            connections = ", ".join(f".{pin}({connect(net, path)})" for pin, net in pins.items())
            lines.append(f"  {cell} {verilog_name(instance)} ({connections});")
        for child in sorted(modules):
            if len(child) == len(path) + 1 and child[:-1] == path:
                connections = ", ".join(f".{verilog_name(port)}({connect(upper, path)})"
                                        for port, upper in modules[child].ports.items())
                lines.append(f"  {module_name(child, top)} {verilog_name(child[-1])} ({connections});")
        lines += ["endmodule", ""]
    return "\n".join(lines)
