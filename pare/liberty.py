import re
from dataclasses import dataclass

from pare.kits import kit, pdk_root

LIBERTY_GLOB = "*.lib"    # in the kit's Liberty folder, so the ccsnoise files are candidates too

UNITS = {    # simple unit attributes and their base units
    "time_unit": "s",
    "voltage_unit": "v",
    "current_unit": "a",
    "leakage_power_unit": "w",
    "pulling_resistance_unit": "ohm",
}
PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}
THRESHOLDS = ("input_threshold_pct_rise", "input_threshold_pct_fall",
              "output_threshold_pct_rise", "output_threshold_pct_fall",
              "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
              "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall")
TEMPLATES = ("lu_table_template", "power_lut_template")
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
VARIABLES = {    # template variable -> unit attribute that scales it
    "input_net_transition": "time_unit",
    "input_transition_time": "time_unit",
    "related_pin_transition": "time_unit",
    "constrained_pin_transition": "time_unit",
    "output_pin_transition": "time_unit",
    "total_output_net_capacitance": "capacitive_load_unit",
    "related_out_total_output_net_capacitance": "capacitive_load_unit",
    "normalized_voltage": None,
}
DROPPED = ("values",)    # complex attributes whose arguments are never kept


class LibertyError(ValueError):
    def __init__(self, path, line, message):
        super().__init__(f"{path}:{line}: {message}" if line else f"{path}: {message}")
        self.path = path
        self.line = line


class Truncated(Exception):    # a partial text ran out, so more of the file is read
    pass


@dataclass
class Group:
    name: str
    args: tuple
    start: int            # offset of the group name in the text
    simple: dict          # name -> (value, offset)
    complex: list         # (name, args, offset)
    groups: list

    def children(self, name):
        return [group for group in self.groups if group.name == name]


# RESULTS

@dataclass(frozen=True)
class OperatingConditions:
    name: str
    process: float
    voltage: float        # V
    temperature: float    # C


@dataclass(frozen=True)
class Corner:
    path: str             # Liberty file of the corner
    library: str
    conditions: OperatingConditions


@dataclass(frozen=True)
class Template:
    name: str
    kind: str             # lu_table_template or power_lut_template
    variables: tuple
    indexes: tuple        # one tuple per variable, SI


@dataclass(frozen=True)
class DriverWaveform:
    template: str
    name: str | None      # driver_waveform_name
    indexes: tuple        # SI


@dataclass(frozen=True)
class Header:
    path: str
    library: str
    delay_model: str
    units: dict           # unit attribute -> SI scale (capacitive_load_unit included)
    operating_conditions: tuple
    default_operating_conditions: str | None
    nom_voltage: float    # V
    nom_temperature: float    # C
    nom_process: float
    thresholds: dict      # threshold attribute -> percent
    slew_derate_from_library: float
    default_max_transition: float | None    # s
    voltage_map: dict     # supply name -> V
    templates: dict       # name -> Template
    driver_waveforms: tuple

    @property
    def conditions(self):
        return applicable_conditions(self.operating_conditions, self.default_operating_conditions, self.path)


@dataclass(frozen=True)
class Grid:
    template: str
    variables: tuple
    indexes: tuple        # index_1, index_2 ... as SI tuples


@dataclass(frozen=True)
class Timing:
    related_pin: str
    timing_sense: str | None
    timing_type: str | None
    when: str | None
    tables: dict          # cell_rise, cell_fall, rise_transition, fall_transition -> Grid
    sdf_cond: str | None = None


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str
    function: str | None
    related_power_pin: str | None
    related_ground_pin: str | None
    max_capacitance: float | None    # F
    max_transition: float | None     # s
    timing: tuple


@dataclass(frozen=True)
class PgPin:
    name: str
    pg_type: str | None
    voltage_name: str | None


@dataclass(frozen=True)
class Cell:
    name: str
    area: float           # as the library gives it, um^2 by convention
    cell_footprint: str | None
    pg_pins: tuple
    pins: dict            # name -> Pin
    leakage_when: tuple   # when of each leakage_power state, in file order
    sequential: object = None     # Sequential, or None for a combinational cell


@dataclass(frozen=True)
class Sequential:
    kind: str             # ff, latch, or clock_gate for an integrated clock gate's statetable
    variables: tuple      # state variables, such as IQ and IQ_N
    clocked_on: str | None = None
    next_state: str | None = None
    enable: str | None = None
    data_in: str | None = None
    clear: str | None = None
    preset: str | None = None


# TOKENS

TOKEN = re.compile(r"""
    (?:\s|\\[ \t]*\r?\n)*+
    (?:
        (?P<comment>/\*.*?\*/)
      | (?P<string>"[^"\\\n]*+(?:\\.[^"\\\n]*+)*+")
      | (?P<mark>[(){}:;,])
      | (?P<word>(?:[^\s(){}:;,"\\/]|/(?!\*))+)
      | (?P<stray>.)
    )""", re.VERBOSE | re.DOTALL)
SKIP = re.compile(r"""
    [^{}"/\\]*+
    (?:
        (?P<open>\{)
      | (?P<close>\})
      | "[^"\\\n]*+(?:\\.[^"\\\n]*+)*+"
      | /\*.*?\*/
      | /(?!\*)
      | \\[ \t]*\r?\n
      | (?P<stray>.)
    )""", re.VERBOSE | re.DOTALL)
CONTINUATION = re.compile(r"\\[ \t]*\r?\n")


def unquote(token):
    if token[0] != '"':
        return token
    text = token[1:-1]
    return CONTINUATION.sub("", text) if "\\" in text else text


class Parser:
    def __init__(self, text, path, complete=True):
        self.text = text
        self.path = str(path)
        self.complete = complete
        self.matches = TOKEN.finditer(text)
        self.position = 0

    def line(self, offset):
        return self.text.count("\n", 0, offset) + 1

    def fail(self, offset, message):
        raise LibertyError(self.path, self.line(offset), message)

    def next(self):
        for match in self.matches:
            kind = match.lastgroup
            if kind == "comment":
                continue
            value = match.group(kind)
            self.position = match.end()
            if kind == "stray":
                self.stray(match.start(kind), value)
            return kind, value, match.start(kind)
        if not self.complete:
            raise Truncated
        return "end", "", len(self.text)

    def stray(self, offset, value):
        if not self.complete:
            raise Truncated
        if value == '"':
            self.fail(offset, "quoted string is not closed on its line")
        if value == "/":
            self.fail(offset, "comment is not closed")
        self.fail(offset, f"unexpected character {value!r}")

    def describe(self, kind, value):
        return "the end of the file" if kind == "end" else repr(value)

    def library(self, cells=(), header_only=False):
        """Library group up to its first cell for header_only, else with the named cells up to the last of them."""
        kind, value, start = self.next()
        if (kind, value) != ("word", "library"):
            self.fail(start, f"file must begin with a library group, found {self.describe(kind, value)}")
        kind, value, _ = self.next()
        if kind != "mark" or value != "(":
            self.fail(start, "library has no name")
        args = self.arguments("library", start)
        if len(args) != 1:
            self.fail(start, "library takes one name")
        kind, value, _ = self.next()
        if value != "{":
            self.fail(start, f"library ({', '.join(args)}) has no opening brace")
        library = Group("library", args, start, {}, [], [])
        if self.body(library, wanted=set(cells), header_only=header_only):
            kind, value, offset = self.next()
            if kind != "end":
                self.fail(offset, f"{self.describe(kind, value)} follows the end of the library group")
        return library

    def arguments(self, name, start):
        keep = name not in DROPPED
        args = []
        expect_value = True
        while True:
            kind, value, offset = self.next()
            if kind == "mark" and value == ")":
                return tuple(args)
            if kind == "mark" and value == ",":
                expect_value = True
                continue
            if kind not in ("word", "string") or not expect_value:
                if kind == "end":
                    self.fail(start, f"{name} ( is not closed")
                self.fail(offset, f"{name}: unexpected {self.describe(kind, value)} in the argument list")
            if keep:
                args.append(unquote(value))
            expect_value = False

    def body(self, group, wanted=frozenset(), header_only=False):
        """Statements up to the closing brace (True), or up to the first cell or the last wanted one."""
        at_library = group.name == "library"
        while True:
            kind, value, start = self.next()
            if kind == "mark" and value == "}":
                return True
            if kind == "end":
                self.fail(group.start, f"group {title(group)} is not closed")
            if kind != "word":
                self.fail(start, f"expected an attribute or a group, found {self.describe(kind, value)}")
            name = value
            kind, value, offset = self.next()
            if kind == "mark" and value == ":":
                kind, value, offset = self.next()
                if kind not in ("word", "string"):
                    self.fail(start, f"attribute {name} has no value")
                kind, mark, _ = self.next()
                if mark != ";" or kind != "mark":
                    self.fail(start, f"attribute {name} has no semicolon")
                if name in group.simple:
                    self.fail(start, f"attribute {name} is given twice in {title(group)}")
                group.simple[name] = (unquote(value), start)
                continue
            if kind != "mark" or value != "(":
                self.fail(start, f"{name} is neither an attribute nor a group")
            args = self.arguments(name, start)
            kind, value, offset = self.next()
            if kind == "mark" and value == ";":
                group.complex.append((name, args, start))
                continue
            if kind != "mark" or value != "{":
                self.fail(start, f"complex attribute {name} has no semicolon")
            if at_library and name == "cell":
                if header_only:
                    return False
                if not args or args[0] not in wanted:
                    self.skip(start, name)
                    continue
            child = Group(name, args, start, {}, [], [])
            self.body(child)
            group.groups.append(child)
            if at_library and name == "cell":
                wanted.discard(args[0])
                if not wanted:
                    return False

    def skip(self, start, name):
        depth, position, text = 1, self.position, self.text
        while match := SKIP.match(text, position):
            position = match.end()
            kind = match.lastgroup
            if kind == "open":
                depth += 1
            elif kind == "close":
                depth -= 1
                if depth == 0:
                    self.matches = TOKEN.finditer(text, position)
                    self.position = position
                    return
            elif kind == "stray":
                self.stray(match.start(kind), match.group(kind))
        if not self.complete:
            raise Truncated
        self.fail(start, f"group {name} is not closed")


def library_head(path, chunk=1 << 18):
    """Parser and library group up to the first cell, from as little of the file as it takes."""
    with open(path, encoding="utf-8", errors="replace") as stream:
        text = ""
        while True:
            piece = stream.read(chunk)
            text += piece
            complete = len(piece) < chunk
            parser = Parser(text if complete else text[:text.rfind("\n") + 1], path, complete)
            try:
                return parser, parser.library(header_only=True)
            except Truncated:
                chunk *= 4


def library_cells(path, cells):
    """Parser and library group holding the named cells only."""
    with open(path, encoding="utf-8", errors="replace") as stream:
        parser = Parser(stream.read(), path)
    return parser, parser.library(cells=cells)


# ATTRIBUTES

def title(group):
    return f"{group.name} ({', '.join(group.args)})"


def attribute(parser, group, name, required=True):
    if name in group.simple:
        return group.simple[name][0]
    if required:
        parser.fail(group.start, f"{title(group)} has no {name}")
    return None


def to_float(parser, offset, what, text):
    try:
        return float(text)
    except ValueError:
        parser.fail(offset, f"{what} {text!r} is not a number")


def number(parser, group, name, required=True):
    value = attribute(parser, group, name, required)
    return None if value is None else to_float(parser, group.simple[name][1], name, value)


def scaled(value, scale):
    return None if value is None else value * scale


def complex_attributes(group, name):
    return [(args, offset) for key, args, offset in group.complex if key == name]


def numbers(parser, offset, what, args):
    words = [word for word in re.split(r"[\s,]+", ",".join(args)) if word]
    try:
        return tuple(float(word) for word in words)
    except ValueError:
        parser.fail(offset, f"{what} ({', '.join(args)}) is not a list of numbers")


UNIT = re.compile(r"(\d+(?:\.\d*)?(?:e[-+]?\d+)?)\s*([a-z]+)")


def unit_scale(parser, offset, name, text, base):
    match = UNIT.fullmatch(text.strip().lower())
    if match and match.group(2).endswith(base) and match.group(2)[:-len(base)] in PREFIXES:
        return float(match.group(1)) * PREFIXES[match.group(2)[:-len(base)]]
    parser.fail(offset, f"{name} {text!r} is not a unit of {base}")


def unit_attribute(parser, library, name):
    text = attribute(parser, library, name)
    return unit_scale(parser, library.simple[name][1], name, text, UNITS[name])


def units(parser, library):
    scales = {name: unit_attribute(parser, library, name) for name in UNITS}
    scales["capacitive_load_unit"] = load_unit(parser, library)
    return scales


def load_unit(parser, library):
    found = complex_attributes(library, "capacitive_load_unit")
    if not found:
        parser.fail(library.start, f"{title(library)} has no capacitive_load_unit")
    if len(found) > 1:
        parser.fail(found[1][1], "capacitive_load_unit is given twice")
    args, offset = found[0]
    if len(args) != 2:
        parser.fail(offset, f"capacitive_load_unit ({', '.join(args)}) takes a number and a unit")
    return unit_scale(parser, offset, "capacitive_load_unit", "".join(args), "f")


# OPERATING CONDITIONS

def operating_conditions(parser, library, voltage_scale):
    found = []
    for group in library.children("operating_conditions"):
        if len(group.args) != 1:
            parser.fail(group.start, f"{title(group)} takes one name")
        found.append(OperatingConditions(group.args[0], number(parser, group, "process"),
                                         number(parser, group, "voltage") * voltage_scale,
                                         number(parser, group, "temperature")))
    return tuple(found)


def applicable_conditions(conditions, default, path):
    if default is not None:
        named = [each for each in conditions if each.name == default]
        if not named:
            raise LibertyError(path, None, f"default_operating_conditions {default} names no "
                               f"operating_conditions group")
        return named[0]
    if not conditions:
        raise LibertyError(path, None, "library has no operating_conditions")
    if len(conditions) > 1:
        raise LibertyError(path, None, "library has several operating_conditions and no "
                           "default_operating_conditions")
    return conditions[0]


def file_corner(path):
    parser, library = library_head(path)
    conditions = operating_conditions(parser, library, unit_attribute(parser, library, "voltage_unit"))
    default = attribute(parser, library, "default_operating_conditions", required=False)
    return Corner(str(path), library.args[0], applicable_conditions(conditions, default, str(path)))


def choose_corner(paths):
    """The file whose operating conditions have the lowest voltage."""
    corners = sorted((file_corner(path) for path in paths), key=lambda corner: corner.conditions.voltage)
    if not corners:
        raise ValueError("no Liberty file to choose a corner from")
    if len(corners) > 1 and corners[1].conditions.voltage == corners[0].conditions.voltage:
        raise LibertyError(corners[0].path, None, f"{corners[1].path} has the same lowest voltage "
                           f"({corners[0].conditions.voltage:g} V), so the corner is not unique")
    return corners[0]


# HEADER

def variable_scale(parser, offset, name, scales):
    if name not in VARIABLES:
        parser.fail(offset, f"template variable {name} has no known unit")
    unit = VARIABLES[name]
    return 1.0 if unit is None else scales[unit]


def indexes(parser, group, variables, scales, fallback=None):
    found = []
    for position, variable in enumerate(variables, 1):
        given = complex_attributes(group, f"index_{position}")
        if len(given) > 1:
            parser.fail(given[1][1], f"{title(group)} gives index_{position} twice")
        if not given:
            found.append(fallback[position - 1] if fallback else None)
            continue
        args, offset = given[0]
        scale = variable_scale(parser, offset, variable, scales)
        found.append(tuple(value * scale for value in numbers(parser, offset, f"index_{position}", args)))
    return tuple(found)


def template(parser, group, scales):
    if len(group.args) != 1:
        parser.fail(group.start, f"{title(group)} takes one name")
    variables = []
    while f"variable_{len(variables) + 1}" in group.simple:
        variables.append(group.simple[f"variable_{len(variables) + 1}"][0])
    return Template(group.args[0], group.name, tuple(variables),
                    indexes(parser, group, variables, scales))


def driver_waveform(parser, group, scales, templates):
    name = group.args[0] if group.args else None
    if name not in templates:
        parser.fail(group.start, f"{title(group)} names no known template")
    shape = templates[name]
    return DriverWaveform(name, attribute(parser, group, "driver_waveform_name", required=False),
                          indexes(parser, group, shape.variables, scales, shape.indexes))


def read_header(path):
    parser, library = library_head(path)
    path = str(path)
    scales = units(parser, library)
    conditions = operating_conditions(parser, library, scales["voltage_unit"])
    default = attribute(parser, library, "default_operating_conditions", required=False)
    applicable_conditions(conditions, default, path)

    voltage_map = {}
    for args, offset in complex_attributes(library, "voltage_map"):
        if len(args) != 2:
            parser.fail(offset, f"voltage_map ({', '.join(args)}) takes a name and a voltage")
        voltage = to_float(parser, offset, f"voltage_map {args[0]}", args[1])
        voltage_map[args[0]] = voltage * scales["voltage_unit"]

    templates = {}
    for group in library.groups:
        if group.name in TEMPLATES:
            shape = template(parser, group, scales)
            if shape.name in templates:
                parser.fail(group.start, f"template {shape.name} is defined twice")
            templates[shape.name] = shape
    waveforms = tuple(driver_waveform(parser, group, scales, templates)
                      for group in library.children("normalized_driver_waveform"))

    return Header(
        path=path,
        library=library.args[0],
        delay_model=attribute(parser, library, "delay_model"),
        units=scales,
        operating_conditions=conditions,
        default_operating_conditions=default,
        nom_voltage=number(parser, library, "nom_voltage") * scales["voltage_unit"],
        nom_temperature=number(parser, library, "nom_temperature"),
        nom_process=number(parser, library, "nom_process"),
        thresholds={name: number(parser, library, name) for name in THRESHOLDS},
        slew_derate_from_library=number(parser, library, "slew_derate_from_library"),
        default_max_transition=scaled(number(parser, library, "default_max_transition", required=False),
                                      scales["time_unit"]),
        voltage_map=voltage_map,
        templates=templates,
        driver_waveforms=waveforms,
    )


# CELLS

def grid(parser, group, header):
    if len(group.args) != 1:
        parser.fail(group.start, f"{title(group)} takes one template name")
    name = group.args[0]
    if name == "scalar":
        return Grid(name, (), ())
    if name not in header.templates:
        parser.fail(group.start, f"{title(group)} names no template of the header")
    shape = header.templates[name]
    found = indexes(parser, group, shape.variables, header.units, shape.indexes)
    if None in found:
        parser.fail(group.start, f"{title(group)} has no index_{found.index(None) + 1} and neither has "
                    f"its template")
    return Grid(name, shape.variables, found)


def timing(parser, group, header):
    tables = {}
    for kind in TABLES:
        found = group.children(kind)
        if len(found) > 1:
            parser.fail(found[1].start, f"timing group gives {kind} twice")
        if found:
            tables[kind] = grid(parser, found[0], header)
    return Timing(attribute(parser, group, "related_pin"),
                  attribute(parser, group, "timing_sense", required=False),
                  attribute(parser, group, "timing_type", required=False),
                  attribute(parser, group, "when", required=False), tables,
                  attribute(parser, group, "sdf_cond", required=False))


def pins(parser, group, header):
    direction = attribute(parser, group, "direction")
    limits = {}
    for name, unit in (("max_capacitance", "capacitive_load_unit"), ("max_transition", "time_unit")):
        value = number(parser, group, name, required=False)
        limits[name] = None if value is None else value * header.units[unit]
    arcs = ()
    if direction in ("output", "inout"):
        arcs = tuple(timing(parser, child, header) for child in group.children("timing"))
    return [Pin(name, direction, attribute(parser, group, "function", required=False),
                attribute(parser, group, "related_power_pin", required=False),
                attribute(parser, group, "related_ground_pin", required=False),
                limits["max_capacitance"], limits["max_transition"], arcs)
            for name in group.args]


def cell(parser, group, header):
    found = {}
    for child in group.children("pin"):
        for pin in pins(parser, child, header):
            if pin.name in found:
                parser.fail(child.start, f"pin {pin.name} is defined twice")
            found[pin.name] = pin
    return Cell(
        name=group.args[0],
        area=number(parser, group, "area"),
        cell_footprint=attribute(parser, group, "cell_footprint", required=False),
        pg_pins=tuple(PgPin(child.args[0], attribute(parser, child, "pg_type", required=False),
                            attribute(parser, child, "voltage_name", required=False))
                      for child in group.children("pg_pin")),
        pins=found,
        leakage_when=tuple(child.simple["when"][0] for child in group.children("leakage_power")
                           if "when" in child.simple),
        sequential=sequential(parser, group),
    )


GATE_PINS = ("clock_gate_enable_pin", "clock_gate_test_pin")


def sequential(parser, group):
    """The cell's ff or latch group, or an integrated clock gate's latch as its attributes give it."""
    found = group.children("ff") + group.children("latch")
    if len(found) > 1:
        parser.fail(found[1].start, f"{title(group)} has more than one ff or latch group")
    if found:
        state = found[0]
        if len(state.args) != 2:
            parser.fail(state.start, f"{title(state)} takes two state variables")
        names = ("clocked_on", "next_state") if state.name == "ff" else ("enable", "data_in")
        values = {name: attribute(parser, state, name) for name in names}
        values |= {name: attribute(parser, state, name, required=False) for name in ("clear", "preset")}
        return Sequential(state.name, state.args, **values)

    gating = attribute(parser, group, "clock_gating_integrated_cell", required=False)
    if gating is None:
        return None
    pins = [(name, child) for child in group.children("pin") for name in child.args]
    clocks = [name for name, child in pins if attribute(parser, child, "clock_gate_clock_pin", False) == "true"]
    gates = [name for name, child in pins if any(attribute(parser, child, key, False) == "true" for key in GATE_PINS)]
    tables = group.children("statetable")
    if len(clocks) != 1 or not gates or len(tables) != 1 or not gating.startswith(("latch_posedge", "latch_negedge")):
        parser.fail(group.start, f"{title(group)}: clock gate {gating} needs one clock pin, an enable pin and "
                    f"one statetable")
    # the latch is open while the clock is low on a posedge gate
    enable = f"!{clocks[0]}" if gating.startswith("latch_posedge") else clocks[0]
    variables = tuple(tables[0].args[1].split()) if len(tables[0].args) == 2 else ()
    return Sequential("clock_gate", variables, enable=enable, data_in="+".join(gates))


def read_cells(path, names, header):
    """Cells by name, in the order asked, each with its facts and the index grids of its delay tables."""
    parser, library = library_cells(path, names)
    found = {}
    for group in library.children("cell"):
        found[group.args[0]] = cell(parser, group, header)
    missing = [name for name in names if name not in found]
    if missing:
        raise LibertyError(str(path), None, f"library has no cell {', '.join(missing)}")
    return {name: found[name] for name in names}


# KITS

def liberty_files(name):
    folder = pdk_root() / kit(name).liberty
    files = sorted(folder.glob(LIBERTY_GLOB))
    if not files:
        raise LibertyError(str(folder), None, f"kit {name} has no Liberty file matching {LIBERTY_GLOB}")
    return files


def kit_liberty(name):
    """Corner of the kit's lowest-voltage Liberty file and that file's header."""
    corner = choose_corner(liberty_files(name))
    return corner, read_header(corner.path)


def kit_cells(name, names):
    corner, header = kit_liberty(name)
    return read_cells(corner.path, names, header)


# PIN LOADS FOR A TIMER

@dataclass(frozen=True)
class PinLoad:
    cell: str
    name: str
    direction: str | None
    capacitance: float | None        # F
    rise_capacitance: float | None
    fall_capacitance: float | None
    rise_capacitance_range: tuple | None = None    # (low, high), F
    fall_capacitance_range: tuple | None = None

    def edge_capacitance(self, edge):
        value = getattr(self, f"{edge}_capacitance")
        return self.capacitance if value is None else value

    def analysis_capacitance(self, edge, analysis):
        """The top of the edge's capacitance range for max and its bottom for min, as OpenSTA takes them,
        and the edge's capacitance where the pin has no range."""
        found = getattr(self, f"{edge}_capacitance_range")
        if found is None:
            return self.edge_capacitance(edge)
        return found[1] if analysis == "max" else found[0]


CAPACITANCE_RANGES = ("rise_capacitance_range", "fall_capacitance_range")


def capacitance_range(parser, group, name, scale):
    found = complex_attributes(group, name)
    if not found:
        return None
    if len(found) > 1:
        parser.fail(found[1][1], f"{name} is given twice in {title(group)}")
    args, offset = found[0]
    values = numbers(parser, offset, name, args)
    if len(values) != 2 or not 0.0 <= values[0] <= values[1]:
        parser.fail(offset, f"{name} ({', '.join(args)}) must be a low and a high capacitance, "
                            f"0 <= low <= high")
    return (values[0] * scale, values[1] * scale)


def pin_loads(path, cells):
    """Pin capacitance of the named cells, {(cell, pin): PinLoad}.

    A reduction written for a timer must hold the receiver pins that the timer takes from this same
    library, so they are read for that alone. No figure of PARE's own comes from them.
    """
    parser, library = library_cells(path, cells)
    scale = load_unit(parser, library)
    found = {}
    for group in library.children("cell"):
        for child in group.children("pin"):
            values = {key: number(parser, child, key, required=False)
                      for key in ("capacitance", "rise_capacitance", "fall_capacitance")}
            values = {key: None if value is None else value * scale for key, value in values.items()}
            values.update({key: capacitance_range(parser, child, key, scale) for key in CAPACITANCE_RANGES})
            for name in child.args:
                found[(group.args[0], name)] = PinLoad(
                    group.args[0], name, attribute(parser, child, "direction", required=False), **values)
    return found
