import re
from dataclasses import dataclass, field

EDGES = ("rise", "fall")
TIMESCALE = 1e-12         # s, written as 1ps
DIVIDER = "/"
SPECIAL = re.compile(r"([^A-Za-z0-9_])")


class SdfError(ValueError):
    pass


@dataclass
class DriverDelays:
    """One driver cell of a design and the delays that PARE's stage gives it and its net."""
    instance: str
    cell: str
    pin: str              # the arc's input pin
    output: str
    condition: str = ""   # SDF condition of the arc's side state, where the cell has more than one
    iopath: dict = field(default_factory=dict)        # output edge -> s, driver input to driver pin
    interconnect: dict = field(default_factory=dict)  # load pin (instance/pin) -> {edge: s}, pin to load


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
    """An SDF path of an instance or pin: each level escaped and the divider between levels kept."""
    return DIVIDER.join(identifier(level) for level in levels(path, what))


def triple(seconds):
    """One value in all three fields, since OpenSTA reads a typ-only (:v:) as no value at all."""
    value = f"{seconds / TIMESCALE:.4f}"
    return f"({value}:{value}:{value})"


def pair(delays, what):
    missing = [edge for edge in EDGES if edge not in delays]
    if missing:
        raise SdfError(f"{what} has no {' or '.join(missing)} delay")
    return " ".join(triple(delays[edge]) for edge in EDGES)


def format_sdf(design, drivers, program="PARE"):
    """SDF of the drivers: an IOPATH of each driver arc and an INTERCONNECT from each driver pin to each
    of its loads, rise first and fall second as the transition at the arc's output or at the load."""
    lines = ["(DELAYFILE", ' (SDFVERSION "3.0")', f' (DESIGN "{design}")', f' (VENDOR "{program}")',
             f' (PROGRAM "{program}")', ' (VERSION "1")', f" (DIVIDER {DIVIDER})", " (TIMESCALE 1ps)",
             " (CELL", f'  (CELLTYPE "{design}")', "  (INSTANCE)", "  (DELAY", "   (ABSOLUTE"]
    for driver in drivers:
        source = sdf_path(f"{driver.instance}/{driver.output}", "driver pin")
        for load, delays in driver.interconnect.items():
            lines.append(f"    (INTERCONNECT {source} {sdf_path(load, f'load of {driver.instance}')} "
                         f"{pair(delays, f'interconnect {driver.instance}/{driver.output} to {load}')})")
    lines += ["   )", "  )", " )"]
    for driver in drivers:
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
