import tomllib
from dataclasses import dataclass, field
from pathlib import Path


class CaseError(ValueError):
    pass


@dataclass
class Case:
    name: str
    path: Path               # the description
    spef: Path
    driver: str
    driver_resistance: float  # ohm
    sinks: list
    resistors: list          # [name, node1, node2, ohm], for the playback decks only
    capacitors: list         # [name, node, farad], for the playback decks only
    reference: dict = field(default_factory=dict)


REQUIRED = ("net", "spef", "driver", "driver_resistance", "sinks", "resistors", "capacitors")


def load_case(path):
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise CaseError(f"{path}: {error}") from None
    missing = [key for key in REQUIRED if key not in data]
    if missing:
        raise CaseError(f"{path}: missing {', '.join(missing)}")
    for row in data["resistors"]:
        if len(row) != 4:
            raise CaseError(f"{path}: resistor {row} is not [name, node1, node2, ohm]")
    for row in data["capacitors"]:
        if len(row) != 3:
            raise CaseError(f"{path}: capacitor {row} is not [name, node, farad]")
    return Case(data["net"], path, path.parent / data["spef"], data["driver"], float(data["driver_resistance"]),
                list(data["sinks"]), data["resistors"], data["capacitors"], data.get("reference", {}))


def find_cases(folder):
    return sorted(Path(folder).glob("*.toml"))
