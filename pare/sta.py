import math
import re
from dataclasses import dataclass

from pare.liberty import pin_loads
from pare.reduce import ReduceError, pin_indices, reduce_trees
from pare.spef import checked_name, last_delimiter
from pare.tree import TreeRefusal, build_tree, find_driver

EDGES = ("rise", "fall")
ANALYSES = ("max", "min")
VIEWS = tuple((edge, analysis) for edge in EDGES for analysis in ANALYSES)
SPEF_VIEW = ("rise", "max")      # the one pi model that a reduced SPEF holds, which OpenSTA keeps there
PORT_CELL = "PORT"               # *CELL of a net driven from a top-level input port
PIN_RESISTANCE = 1.0             # ohm, any positive value, because every reduction is taken at the driver pin


class PinCapacitanceError(ValueError):
    pass


class WriteRefusal(ValueError):
    pass


# LIBERTY PINS

def read_liberty_pins(path, spef):
    """Pin loads from a Liberty for every cell that the SPEF's pins name."""
    cells = {pin.cell for net in spef.nets for pin in net.pins if pin.cell}
    return pin_loads(path, sorted(cells))


# PIN CAPACITANCE

def load_pin_capacitance(net, delimiter=":", liberty=None, pin_cap_included=False, port_load=None):
    """Capacitance (farad) added at each load of the net, as {(edge, analysis): {pin: value}}.

    A *L on the pin wins. A top-level output port takes port_load, as OpenSTA's set_load, and an
    instance pin takes its cell's pin in the Liberty, the top of a capacitance range for max and its
    bottom for min, else rise_capacitance or fall_capacitance, else capacitance.
    """
    driver = find_driver(net)
    values = {view: {} for view in VIEWS}
    if pin_cap_included:
        return values
    for pin in net.pins:
        if pin is driver:
            continue
        if pin.load is not None:
            found = dict.fromkeys(VIEWS, pin.load)
        elif pin.kind == "P":
            if port_load is None:
                raise PinCapacitanceError(f"net {net.name}: load {pin.name} is a top-level port with no *L, "
                                          f"and no port load (set_load) is given")
            found = dict.fromkeys(VIEWS, port_load)
        else:
            found = liberty_capacitance(net, pin, delimiter, liberty)
        for view in VIEWS:
            values[view][pin.name] = found[view]
    return values


def liberty_capacitance(net, pin, delimiter, liberty):
    if liberty is None or pin.cell is None:
        missing = "no *L and no *D cell" if pin.cell is None else f"no *L and no Liberty for its cell {pin.cell}"
        raise PinCapacitanceError(f"net {net.name}: load pin {pin.name} has {missing}, so its "
                                  f"capacitance is unknown")
    port = pin.name[last_delimiter(pin.name, delimiter) + 1:]
    found = liberty.get((pin.cell, port))
    if found is None:
        raise PinCapacitanceError(f"net {net.name}: load pin {pin.name}: the Liberty has no pin {port} "
                                  f"in cell {pin.cell}")
    if found.direction == "output":
        raise PinCapacitanceError(f"net {net.name}: load pin {pin.name} is pin {port} of {pin.cell}, "
                                  f"an output in the Liberty")
    values = {}
    for edge, analysis in VIEWS:
        value = found.analysis_capacitance(edge, analysis)
        if value is None:
            raise PinCapacitanceError(f"net {net.name}: load pin {pin.name}: pin {port} of {pin.cell} "
                                      f"has no capacitance in the Liberty")
        values[(edge, analysis)] = value
    return values


# NET REDUCTIONS

@dataclass
class NetReductions:
    net: str
    cell: str            # *CELL of the driver, PORT_CELL for a top-level input port
    models: dict         # {(edge, analysis): Reduction with that view's pin capacitance}
    pins: dict           # {(edge, analysis): {load pin: farad}} as added

    def model(self, edge, analysis="max"):
        return self.models[(edge, analysis)]

    @property
    def spef_model(self):
        return self.models[SPEF_VIEW]

    @property
    def uniform(self):
        """True when every edge and analysis sees the same pin capacitance, so one model serves all."""
        return all(self.pins[view] == self.pins[SPEF_VIEW] for view in VIEWS)

    def distinct(self):
        """(views, Reduction) of every distinct model, with the views (edge, analysis) that it serves."""
        found = []
        for view in VIEWS:
            model = self.models[view]
            served = next((views for views, other in found if other is model), None)
            if served is None:
                found.append(([view], model))
            else:
                served.append(view)
        return found


def driver_cell(net):
    driver = find_driver(net)
    if driver.kind == "P":
        return PORT_CELL
    if not driver.cell and len(net.pins) > 1:
        raise WriteRefusal(f"net {net.name}: driver {driver.name} has no cell (*D) for *CELL")
    return driver.cell


def prepare_net(net, delimiter=":", liberty=None, pin_cap_included=False, port_load=None, divider="/"):
    """Tree, driver cell and pin capacitances of a net, or the refusal that names what is missing."""
    tree = build_tree(net, PIN_RESISTANCE)
    cell = driver_cell(net)
    try:
        for pin in net.pins:
            sta_path(pin.name, delimiter, divider)
    except WriteRefusal as error:
        raise WriteRefusal(f"net {net.name}: {error}") from None
    return tree, cell, load_pin_capacitance(net, delimiter, liberty, pin_cap_included, port_load)


REFUSALS = (TreeRefusal, ReduceError, PinCapacitanceError, WriteRefusal)


def reduce_nets(spef, liberty=None, pin_cap_included=False, port_load=None):
    """Reductions of every net that can be reduced, and the refusal of each other net, naming it."""
    if port_load is not None and not (math.isfinite(port_load) and port_load >= 0.0):
        raise ValueError(f"port load {port_load!r} F is not a finite, non-negative capacitance")
    refused = {}     # index of the net in the file -> refusal
    prepared = []
    for index, net in enumerate(spef.nets):
        try:
            prepared.append((index, net.name) + prepare_net(net, spef.delimiter, liberty, pin_cap_included,
                                                             port_load, spef.divider))
        except REFUSALS as refusal:
            refused[index] = str(refusal)

    # one forest per view, of the nets whose pins there differ from those of every earlier view
    models = {index: {} for index, *_ in prepared}
    for view in VIEWS:
        batch = []
        for index, _, tree, _, pins in prepared:
            if index in refused:
                continue
            same = next((other for other in models[index] if pins[other] == pins[view]), None)
            if same:
                models[index][view] = models[index][same]
                continue
            try:
                batch.append((index, tree, pin_indices(tree, pins[view])))
            except ReduceError as refusal:
                refused[index] = str(refusal)
        found_models = reduce_trees([tree for _, tree, _ in batch], pins=[added for _, _, added in batch])
        for (index, _, _), found in zip(batch, found_models):
            if isinstance(found, ReduceError):
                refused[index] = str(found)
            else:
                models[index][view] = found

    reductions = [NetReductions(name, cell, models[index], pins)
                  for index, name, _, cell, pins in prepared if index not in refused]
    return reductions, [refused[index] for index in sorted(refused)]


# OPENSTA NAMES

TCL_UNITS = "set_cmd_units -capacitance fF -resistance ohm -time ps"
TCL_SPECIAL = re.compile(r'[\s"{}\[\]$\\;]')


def sta_path(name, delimiter=":", divider="/"):
    """OpenSTA's path of a SPEF pin or port: inst:pin becomes inst/pin, the SPEF divider becomes /,
    and every SPEF escape is dropped but that of a slash inside a name, which OpenSTA keeps."""
    try:
        checked_name(name)
    except ValueError as error:
        raise WriteRefusal(str(error)) from None
    if "\\" not in name and divider == "/":
        cut = name.rfind(delimiter)
        path = name if cut < 0 else name[:cut] + "/" + name[cut + 1:]
    else:
        path = escaped_path(name, delimiter, divider)
    if "{" in path or "}" in path or path.endswith("\\"):
        raise WriteRefusal(f"{name} cannot be written as an OpenSTA path inside Tcl braces")
    return "{" + path + "}" if TCL_SPECIAL.search(path) else path


def escaped_path(name, delimiter, divider):
    cut = last_delimiter(name, delimiter)
    path = []
    i = 0
    while i < len(name):
        character = name[i]
        if i == cut or character == divider:
            path.append("/")
        elif character == "\\" and i + 1 < len(name):
            i += 1
            path.append("\\/" if name[i] == "/" else name[i])
        elif character == "/":
            path.append("\\/")
        else:
            path.append(character)
        i += 1
    return "".join(path)


# TCL ANNOTATION

def tcl_number(value, scale=1.0):
    return repr(float(value) * scale)


def format_tcl(reductions, delimiter=":", divider="/"):
    lines = [TCL_UNITS,
             "# Command units stay at fF, ohm and ps after this file is sourced.",
             "# sta::set_pi_model_cmd and sta::set_elmore_cmd take farad, ohm and second."]
    for item in reductions:
        lines += [""] + net_tcl(item, delimiter, divider)
    return "\n".join(lines) + "\n"


def net_tcl(item, delimiter, divider):
    def path(name):
        return sta_path(name, delimiter, divider)

    spef = item.spef_model
    driver = path(spef.driver)
    lines = [f"# {item.net}"]
    if item.uniform:
        pi = spef.pi
        lines.append(f"sta::set_pi_model {driver} {tcl_number(pi.c_near, 1e15)} {tcl_number(pi.r_pi)} "
                     f"{tcl_number(pi.c_far, 1e15)}")
        for load in spef.loads:
            lines.append(f"sta::set_elmore {driver} {path(load.name)} {tcl_number(load.elmore, 1e12)}")
        return lines

    # set_pi_model_cmd drops the Elmore delays stored under its edge and analysis, so they follow it
    pin = f"[sta::get_port_pin_error drvr_pin {driver}]"
    for edge in EDGES:
        same = item.pins[(edge, "max")] == item.pins[(edge, "min")]
        for analysis in ("min_max",) if same else ANALYSES:
            reduction = item.model(edge, "max" if same else analysis)
            pi = reduction.pi
            lines.append(f"sta::set_pi_model_cmd {pin} {edge} {analysis} {tcl_number(pi.c_near)} "
                         f"{tcl_number(pi.r_pi)} {tcl_number(pi.c_far)}")
            for load in reduction.loads:
                load_pin = f"[sta::get_port_pin_error load_pin {path(load.name)}]"
                lines.append(f"sta::set_elmore_cmd {pin} {load_pin} {edge} {analysis} {tcl_number(load.elmore)}")
    return lines


def write_tcl(reductions, path, delimiter=":", divider="/"):
    text = format_tcl(reductions, delimiter, divider)
    with open(path, "w", encoding="utf-8") as stream:
        stream.write(text)
