from dataclasses import dataclass, field

from pare.kits import kit, kit_file

PICOFARAD = 1e-12
BLOCKS = ("UNITS", "LAYER", "SITE", "MACRO", "VIA", "VIARULE", "PROPERTYDEFINITIONS", "NONDEFAULTRULE",
          "SPACING")    # keywords that open a block, in any case, as LEF readers take them


class TechError(ValueError):
    pass


@dataclass(frozen=True)
class Layer:
    name: str
    width: float          # um, minimum
    sheet_resistance: float   # ohm per square
    area_capacitance: float   # F per um^2
    edge_capacitance: float   # F per um of each edge

    def checked_width(self, width):
        width = self.width if width is None else width
        if not width >= self.width:
            raise TechError(f"layer {self.name}: width {width} um is below the minimum {self.width} um")
        return width

    def resistance_per_um(self, width=None):
        return self.sheet_resistance / self.checked_width(width)

    def capacitance_per_um(self, width=None):
        return self.area_capacitance * self.checked_width(width) + 2.0 * self.edge_capacitance


@dataclass(frozen=True)
class Via:
    name: str
    below: str
    above: str
    resistance: float     # ohm per cut


@dataclass
class Technology:
    kit: str
    path: str
    layers: dict = field(default_factory=dict)    # routing layers by name
    vias: dict = field(default_factory=dict)      # (below, above) -> Via
    grid: float | None = None                     # um, MANUFACTURINGGRID

    def layer(self, name):
        if name not in self.layers:
            raise TechError(f"{self.path}: no routing layer {name}")
        return self.layers[name]

    def manufacturing_grid(self):
        if self.grid is None:
            raise TechError(f"{self.path}: no MANUFACTURINGGRID")
        return self.grid

    def via(self, below, above):
        if (below, above) not in self.vias:
            raise TechError(f"{self.path}: no via between {below} and {above}")
        return self.vias[(below, above)]


# LEF STATEMENTS

def statements(text, path):
    """(line, tokens) of each statement, split at semicolons outside quotes, comments dropped."""
    found, tokens, start = [], [], None
    for number, raw in enumerate(text.split("\n"), 1):
        line, quoted, word = raw, False, ""
        for character in line + "\n":
            if quoted:
                word += character
                quoted = character != '"'
                continue
            if character == "#":
                break
            if character == '"':
                word, quoted = word + character, True
            elif character == ";" or character.isspace():
                if word:
                    tokens.append(word)
                    start = start or number
                    word = ""
                if character == ";":
                    found.append((start or number, tokens))
                    tokens, start = [], None
            else:
                word += character
        if quoted:
            raise TechError(f"{path}:{number}: quoted string is not closed on its line")
        if word:
            tokens.append(word)
            start = start or number
        # a block keyword (LAYER name, END name, UNITS) ends without a semicolon
        if tokens and (tokens[0].upper() in BLOCKS + ("END",) or tokens == ["SPACING"]):
            found.append((start, tokens))
            tokens, start = [], None
    if tokens:
        raise TechError(f"{path}:{start}: statement {' '.join(tokens[:3])} has no closing semicolon")
    return found


def number(path, line, token, what):
    try:
        return float(token)
    except ValueError:
        raise TechError(f"{path}:{line}: {what} {token!r} is not a number") from None


# READER

def read_tech_lef(path, kit_name=""):
    path = str(path)
    with open(path, encoding="utf-8") as stream:
        text = stream.read()
    technology = Technology(kit_name, path)
    block, layer, routing, pending_cut = None, None, [], None
    capacitance_unit, resistance_unit = PICOFARAD, 1.0

    for line, tokens in statements(text, path):
        keyword = tokens[0].upper()
        if keyword in BLOCKS and block is None:
            block = keyword
            if keyword == "LAYER":
                if len(tokens) != 2:
                    raise TechError(f"{path}:{line}: LAYER takes one name")
                layer = {"name": tokens[1], "line": line}
            continue
        if keyword == "END" and block is not None:
            if block == "LAYER" and (len(tokens) != 2 or tokens[1] != layer["name"]):
                raise TechError(f"{path}:{line}: END {' '.join(tokens[1:])} closes LAYER {layer['name']}")
            if block == "LAYER":
                pending_cut = finish_layer(technology, path, layer, routing, pending_cut,
                                           capacitance_unit, resistance_unit)
            block = layer = None
            continue
        if block is None and keyword == "MANUFACTURINGGRID":
            if len(tokens) != 2 or technology.grid is not None:
                raise TechError(f"{path}:{line}: MANUFACTURINGGRID takes one value, given once")
            technology.grid = number(path, line, tokens[1], "MANUFACTURINGGRID")
            if not technology.grid > 0:
                raise TechError(f"{path}:{line}: MANUFACTURINGGRID {tokens[1]} is not positive")
            continue
        if block == "UNITS":
            if keyword in ("CAPACITANCE", "RESISTANCE"):
                unit = {"CAPACITANCE": "PICOFARADS", "RESISTANCE": "OHMS"}[keyword]
                if len(tokens) != 3 or tokens[1] != unit or number(path, line, tokens[2], keyword) != 1.0:
                    raise TechError(f"{path}:{line}: {keyword} must be given as {unit} 1, not {' '.join(tokens[1:])}")
        elif block == "LAYER":
            read_layer_statement(path, line, tokens, layer)
    if block is not None:
        raise TechError(f"{path}: {block} block is not closed at the end of the file")
    if not technology.layers:
        raise TechError(f"{path}: no routing layer with RESISTANCE RPERSQ, CAPACITANCE CPERSQDIST "
                        f"and EDGECAPACITANCE")
    return technology


def read_layer_statement(path, line, tokens, layer):
    keyword = tokens[0].upper()
    if keyword == "TYPE" and len(tokens) == 2:
        layer["type"] = tokens[1]
    elif keyword == "WIDTH" and len(tokens) == 2:
        layer.setdefault("width", number(path, line, tokens[1], "WIDTH"))
    elif keyword in ("RESISTANCE", "CAPACITANCE", "EDGECAPACITANCE"):
        form = {"RESISTANCE": ("RPERSQ", "rpersq") if len(tokens) > 2 else (None, "resistance"),
                "CAPACITANCE": ("CPERSQDIST", "cpersqdist"), "EDGECAPACITANCE": (None, "edge")}[keyword]
        words = [keyword] + ([form[0]] if form[0] else [])
        if tokens[:-1] != words:
            raise TechError(f"{path}:{line}: {' '.join(tokens)} is not '{' '.join(words)} value'")
        layer[form[1]] = number(path, line, tokens[-1], " ".join(words[1:]) or keyword)


def finish_layer(technology, path, layer, routing, pending_cut, capacitance_unit, resistance_unit):
    kind = layer.get("type")
    name = layer["name"]
    if kind == "CUT":
        if routing and "resistance" in layer:
            return (name, routing[-1], layer["resistance"] * resistance_unit)
        return None
    if kind != "ROUTING":
        return pending_cut
    needed = ("width", "rpersq", "cpersqdist", "edge")
    missing = [key for key in needed if key not in layer]
    if missing:
        words = {"width": "WIDTH", "rpersq": "RESISTANCE RPERSQ", "cpersqdist": "CAPACITANCE CPERSQDIST",
                 "edge": "EDGECAPACITANCE"}
        raise TechError(f"{path}:{layer['line']}: routing layer {name} has no "
                        f"{', '.join(words[key] for key in missing)}")
    technology.layers[name] = Layer(name, layer["width"], layer["rpersq"] * resistance_unit,
                                    layer["cpersqdist"] * capacitance_unit,
                                    layer["edge"] * capacitance_unit)
    if pending_cut is not None:
        cut, below, resistance = pending_cut
        technology.vias[(below, name)] = Via(cut, below, name, resistance)
    routing.append(name)
    return None


def kit_technology(name):
    info = kit(name)
    technology = read_tech_lef(kit_file(name, info.tech_lef), name)
    for layer in info.layers:
        technology.layer(layer)
    return technology
