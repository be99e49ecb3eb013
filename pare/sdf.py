import re
from dataclasses import dataclass, field

EDGES = ("rise", "fall")
TIMESCALE = 1e-12         # s, written as 1ps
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


def identifier(name):
    """An SDF identifier, special characters escaped."""
    if not name:
        raise SdfError("an SDF identifier can't be empty")
    return SPECIAL.sub(r"\\\1", name)


def pin_path(path):
    """instance/pin with each part escaped and the divider kept."""
    instance, divider, pin = path.rpartition("/")
    if not divider:
        return identifier(path)
    return f"{identifier(instance)}/{identifier(pin)}"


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
             f' (PROGRAM "{program}")', ' (VERSION "1")', " (DIVIDER /)", " (TIMESCALE 1ps)",
             " (CELL", f'  (CELLTYPE "{design}")', "  (INSTANCE)", "  (DELAY", "   (ABSOLUTE"]
    for driver in drivers:
        source = pin_path(f"{driver.instance}/{driver.output}")
        for load, delays in driver.interconnect.items():
            lines.append(f"    (INTERCONNECT {source} {pin_path(load)} "
                         f"{pair(delays, f'interconnect {driver.instance}/{driver.output} to {load}')})")
    lines += ["   )", "  )", " )"]
    for driver in drivers:
        path = f"(IOPATH {identifier(driver.pin)} {identifier(driver.output)} " \
               f"{pair(driver.iopath, f'iopath of {driver.instance}')})"
        lines += [" (CELL", f'  (CELLTYPE "{driver.cell}")', f"  (INSTANCE {identifier(driver.instance)})",
                  "  (DELAY", "   (ABSOLUTE",
                  f"    (COND {driver.condition} {path})" if driver.condition else f"    {path}",
                  "   )", "  )", " )"]
    return "\n".join(lines + [")"]) + "\n"


def write_sdf(design, drivers, path):
    with open(path, "w", encoding="utf-8") as stream:
        stream.write(format_sdf(design, drivers))
