import re
from dataclasses import dataclass, field

from pare.drivers import CharacteriseError, evaluate
from pare.sta import TCL_SPECIAL

EDGES = ("rise", "fall")
TIMESCALE = 1e-12         # s, written as 1ps
DIVIDER = "/"
SPECIAL = re.compile(r"([^A-Za-z0-9_])")
BUS_BIT = re.compile(r"(?<!\\)\[\d+\]$")
TCL_UNITS = "set_cmd_units -time ps"


class SdfError(ValueError):
    pass


@dataclass
class DriverDelays:
    """One driver cell of a design and the delays that PARE's stage gives it and its net, or an input port
    (no instance, cell or pin, the port as output) and the delays of its net."""
    instance: str
    cell: str
    pin: str              # the arc's input pin
    output: str
    condition: str = ""   # the timing library's sdf_cond of the arc, where it has one
    iopath: dict = field(default_factory=dict)        # output edge -> s, driver input to driver pin
    interconnect: dict = field(default_factory=dict)  # load pin (instance/pin) -> {edge: s}, pin to load
    slews: dict = field(default_factory=dict)         # load pin -> {edge: s}, the stage's sink slew


# NAMES

def identifier(name):
    """An SDF identifier of one level, special characters escaped."""
    if not name:
        raise SdfError("an SDF identifier can't be empty")
    return SPECIAL.sub(r"\\\1", name)


def levels(path, what="name"):
    """The levels of a hierarchical name, split at each divider.

    A backslash takes the character after it into the level, so a divider escaped in SPEF (a\\/b) stays
    inside its instance name.
    """
    found, level, escaped = [], [], False
    for character in path:
        if escaped:
            level.append(character)
            escaped = False
        elif character == "\\":
            escaped = True
        elif character == DIVIDER:
            found.append("".join(level))
            level = []
        else:
            level.append(character)
    if not path:
        raise SdfError(f"{what} is empty")
    if escaped:
        raise SdfError(f"{what} {path!r} ends in a backslash")
    found.append("".join(level))
    if not all(found):
        raise SdfError(f"{what} {path!r} has an empty level")
    return found


def sdf_path(path, what="name"):
    """An SDF path of an instance or pin: each level escaped and the divider between levels kept. A name
    of one level is a port, whose bit of a bus ([3] not escaped, as SPEF writes it) stays a bus bit."""
    found = levels(path, what)
    bit = BUS_BIT.search(path)
    if len(found) == 1 and bit:
        return identifier("".join(levels(path[:bit.start()], what))) + bit.group(0)
    return DIVIDER.join(identifier(level) for level in found)


def sta_pin(path, what="pin"):
    """OpenSTA's name of a pin in Tcl, a divider inside a level escaped and the whole braced where Tcl
    would read it otherwise."""
    found = levels(path, what)
    if any(character in level for level in found for character in "{}"):
        raise SdfError(f"{what} {path!r} cannot be written inside Tcl braces")
    name = DIVIDER.join(level.replace(DIVIDER, "\\" + DIVIDER) for level in found)
    return "{" + name + "}" if TCL_SPECIAL.search(name) else name


# CONDITIONS

def arc_condition(cells, arc):
    """The sdf_cond of a driver arc in a library's cells: that of the arc's timing group whose when
    holds at the side state, or "" where no such group has one."""
    cell = cells.get(arc.cell)
    if cell is None:
        raise SdfError(f"{arc.name}: the library has no cell {arc.cell}")
    output = cell.pins.get(arc.output)
    if output is None:
        raise SdfError(f"{arc.name}: cell {arc.cell} has no pin {arc.output}")
    side = dict(arc.side)
    found = set()
    for timing in output.timing:
        if arc.pin not in timing.related_pin.split() or not timing.sdf_cond:
            continue
        try:
            holds = timing.when is None or evaluate(timing.when, side)
        except CharacteriseError as error:
            raise SdfError(f"{arc.name}: when {timing.when!r} of {arc.cell} {arc.output}: {error}") from None
        if holds:
            found.add(timing.sdf_cond)
    if len(found) > 1:
        raise SdfError(f"{arc.name}: the side state holds the when of more than one sdf_cond "
                       f"({'; '.join(sorted(found))})")
    return found.pop() if found else ""


# SDF

def triple(seconds):
    """One value in all three fields, since OpenSTA reads a typ-only (:v:) as no value at all."""
    value = f"{seconds / TIMESCALE:.4f}"
    return f"({value}:{value}:{value})"


def pair(delays, what):
    missing = [edge for edge in EDGES if edge not in delays]
    if missing:
        raise SdfError(f"{what} has no {' or '.join(missing)} delay")
    return " ".join(triple(delays[edge]) for edge in EDGES)


def is_port(driver):
    return not (driver.instance or driver.cell or driver.pin)


def source_name(driver):
    return driver.output if is_port(driver) else f"{driver.instance}/{driver.output}"


def format_sdf(design, drivers, program="PARE"):
    """SDF of the drivers: an IOPATH of each driver arc and an INTERCONNECT from each driver pin to each
    of its loads, rise first and fall second as the transition at the arc's output or at the load."""
    lines = ["(DELAYFILE", ' (SDFVERSION "3.0")', f' (DESIGN "{design}")', f' (VENDOR "{program}")',
             f' (PROGRAM "{program}")', ' (VERSION "1")', f" (DIVIDER {DIVIDER})", " (TIMESCALE 1ps)",
             " (CELL", f'  (CELLTYPE "{design}")', "  (INSTANCE)", "  (DELAY", "   (ABSOLUTE"]
    for driver in drivers:
        source = sdf_path(source_name(driver), "driver pin")
        for load, delays in driver.interconnect.items():
            what = f"interconnect {source_name(driver)} to {load}"
            lines.append(f"    (INTERCONNECT {source} {sdf_path(load, f'load of {driver.instance}')} "
                         f"{pair(delays, what)})")
    lines += ["   )", "  )", " )"]
    for driver in drivers:
        if is_port(driver):
            continue
        instance = sdf_path(driver.instance, f"instance of cell {driver.cell}")
        path = f"(IOPATH {identifier(driver.pin)} {identifier(driver.output)} " \
               f"{pair(driver.iopath, f'iopath of {driver.instance}')})"
        lines += [" (CELL", f'  (CELLTYPE "{driver.cell}")', f"  (INSTANCE {instance})",
                  "  (DELAY", "   (ABSOLUTE",
                  f"    (COND {driver.condition} {path})" if driver.condition else f"    {path}",
                  "   )", "  )", " )"]
    return "\n".join(lines + [")"]) + "\n"


def write_sdf(design, drivers, path):
    with open(path, "w", encoding="utf-8") as stream:
        stream.write(format_sdf(design, drivers))


# SINK SLEWS

def format_slews(drivers):
    """OpenSTA Tcl that sets the stage's sink slew at every load of the drivers, rise and fall."""
    lines = [TCL_UNITS, "# Command units stay at ps after this file is sourced."]
    for driver in drivers:
        source = source_name(driver)
        strays = [load for load in driver.slews if load not in driver.interconnect]
        if strays:
            raise SdfError(f"{source} has slews for {', '.join(strays)}, which are none of its loads")
        for load in driver.interconnect:
            slews = driver.slews.get(load, {})
            missing = [edge for edge in EDGES if edge not in slews]
            if missing:
                raise SdfError(f"load {load} of {source} has no {' or '.join(missing)} slew")
            pin = sta_pin(load, f"load of {driver.instance}")
            for edge in EDGES:
                value = slews[edge]
                if not (isinstance(value, float | int) and value > 0.0):
                    raise SdfError(f"load {load} of {source} has a {edge} slew of {value!r} s")
                lines.append(f"set_assigned_transition -{edge} {value / TIMESCALE:.4f} {pin}")
    return "\n".join(lines) + "\n"


def write_slews(drivers, path):
    text = format_slews(drivers)
    with open(path, "w", encoding="utf-8") as stream:
        stream.write(text)
