import math
from dataclasses import dataclass, field

from pare.tree import GROUND_NODES


class SpefError(Exception):
    def __init__(self, path, line, message):
        super().__init__(f"{path}:{line}: {message}")
        self.path = path
        self.line = line


@dataclass(slots=True)
class Pin:
    name: str            # node name, "inst:pin" for *I, the port name for *P
    kind: str            # "I" (instance pin) or "P" (port)
    direction: str       # "I", "O" or "B"
    load: float | None = None    # *L, farad
    cell: str | None = None      # *D


@dataclass(slots=True)
class Resistor:
    name: str
    node1: str
    node2: str
    value: float         # ohm


@dataclass(slots=True)
class Capacitor:
    name: str
    node1: str
    node2: str | None    # None for a capacitor to ground
    value: float         # farad
    coupled: str | None = None     # node on the other net, for a coupling capacitor
    other_net: str | None = None   # its net, None when the file does not tell


@dataclass
class Net:
    name: str
    total_cap: float     # farad, as the *D_NET line states it
    pins: list[Pin] = field(default_factory=list)
    capacitors: list[Capacitor] = field(default_factory=list)
    resistors: list[Resistor] = field(default_factory=list)
    source: str = ""     # file the net was read from
    line: int = 0        # line of its *D_NET


@dataclass
class Spef:
    design: str
    units: dict          # "T", "C", "R", "L" scale to SI
    divider: str = "/"
    delimiter: str = ":"
    bus_delimiter: str = "[ ]"
    ports: dict = field(default_factory=dict)   # port name -> direction
    nets: list[Net] = field(default_factory=list)
    header: dict = field(default_factory=dict)  # *SPEF, *DESIGN, *DATE ... as read
    source: str = ""     # file the SPEF was read from


# UNIT WORDS

UNIT_EXPONENTS = {
    "T": {"NS": -9, "PS": -12},
    "C": {"PF": -12, "FF": -15},
    "R": {"OHM": 0, "KOHM": 3},
    "L": {"HENRY": 0, "MH": -3, "UH": -6},
}
UNIT_KEYWORDS = {"*T_UNIT": "T", "*C_UNIT": "C", "*R_UNIT": "R", "*L_UNIT": "L"}
QUOTED_KEYWORDS = ("*SPEF", "*DESIGN", "*DATE", "*VENDOR", "*PROGRAM", "*VERSION")
HEADER_ORDER = QUOTED_KEYWORDS + ("*DESIGN_FLOW", "*DIVIDER", "*DELIMITER", "*BUS_DELIMITER") + tuple(UNIT_KEYWORDS) \
    + ("*NAME_MAP", "*POWER_NETS", "*GROUND_NETS", "*PORTS")
REQUIRED_HEADER = HEADER_ORDER[:14]
NET_SECTIONS = ("*CONN", "*CAP", "*RES")
NUMBER_CHARACTERS = "0123456789+-.eE"
DIRECTIONS = ("I", "O", "B")
BUS_PREFIXES = "[{(<:."
BUS_SUFFIXES = "]})>"

UNSUPPORTED = {
    "*INDUC": "*INDUC is not read because PARE does not model inductance",
    "*R_NET": "*R_NET is not read because PARE takes only detailed nets",
    "*R_PNET": "*R_PNET is not read because PARE takes only detailed nets",
    "*D_PNET": "*D_PNET is not read because physical nets are not supported",
    "*PHYSICAL_PORTS": "*PHYSICAL_PORTS is not supported",
    "*DEFINE": "*DEFINE is not read because hierarchical SPEF is not supported",
    "*PDEFINE": "*PDEFINE is not read because hierarchical SPEF is not supported",
}


# READER

def read_spef(path) -> Spef:
    source = str(path)
    with open(path, "rb") as stream:
        data = stream.read()
    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError as error:
        line = data.count(b"\n", 0, error.start) + 1
        raise SpefError(source, line, "bytes that are not UTF-8 text") from None
    return parse_spef(text, source)


def parse_spef(text: str, path: str = "<text>") -> Spef:
    return SpefReader(path).read(text)


def unit_scale(multiplier: float, exponent: int) -> float:
    # Divide by the exact power of ten, so 10 FF gives the nearest double to 1e-14.
    if exponent >= 0:
        return multiplier * 10.0 ** exponent
    return multiplier / 10.0 ** -exponent


def parse_number(token: str) -> float | None:
    if not token or token.strip("0123456789+-.eE"):
        return None
    try:
        value = float(token)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def parse_value(token: str) -> float | None:
    parts = token.split(":")
    if len(parts) not in (1, 3):
        return None
    values = [parse_number(part) for part in parts]
    if None in values:
        return None
    return values[len(values) // 2]


def is_index(text: str) -> bool:
    return text.isascii() and text.isdigit()


def last_delimiter(name: str, delimiter: str) -> int:
    if "\\" not in name:
        return name.rfind(delimiter)
    found = -1
    i = 0
    while i < len(name):
        if name[i] == "\\":
            i += 1
        elif name[i] == delimiter:
            found = i
        i += 1
    return found


def strip_comment(line: str, in_block: bool) -> tuple[str, bool]:
    if not in_block and "//" not in line and "/*" not in line:
        return line, False
    kept = []
    quoted = False
    i = 0
    while i < len(line):
        pair = line[i:i + 2]
        if in_block:
            if pair == "*/":
                in_block = False
                i += 1
        elif line[i] == "\\":
            kept.append(pair)
            i += 1
        elif line[i] == '"':
            quoted = not quoted
            kept.append('"')
        elif not quoted and pair == "//":
            break
        elif not quoted and pair == "/*":
            in_block = True
            kept.append(" ")
            i += 1
        else:
            kept.append(line[i])
        i += 1
    return "".join(kept), in_block


def split_quoted(text: str) -> list[str] | None:
    strings = []
    rest = text.strip()
    while rest:
        if rest[0] != '"':
            return None
        end = 1
        while end < len(rest) and rest[end] != '"':
            end += 2 if rest[end] == "\\" else 1
        if end >= len(rest):
            return None
        strings.append(rest[1:end])
        rest = rest[end + 1:].lstrip()
    return strings


class SpefReader:
    def __init__(self, path):
        self.path = path
        self.spef = Spef(design="", units={}, source=path)
        self.names = {}
        self.scales = {}     # kind -> (multiplier, exponent) as read
        self.section = None
        self.net = None
        self.line_number = 0
        self.owners = {}     # node -> net, from pins, *N, *RES and grounded caps
        self.resolved = {}   # token -> name, once the name map is read
        self.header_seen = {}    # header keyword -> line
        self.net_lines = {}      # net name -> line of its *D_NET
        self.keywords = {
            "*DESIGN_FLOW": self.design_flow,
            "*DIVIDER": self.divider,
            "*DELIMITER": self.delimiter,
            "*BUS_DELIMITER": self.bus_delimiter,
            "*NAME_MAP": self.open_section,
            "*POWER_NETS": self.supply_nets,
            "*GROUND_NETS": self.supply_nets,
            "*PORTS": self.open_section,
            "*D_NET": self.begin_net,
            "*CONN": self.open_net_section,
            "*CAP": self.open_net_section,
            "*RES": self.open_net_section,
            "*END": self.end_net,
        }
        self.keywords.update(dict.fromkeys(QUOTED_KEYWORDS, self.quoted))
        self.keywords.update(dict.fromkeys(UNIT_KEYWORDS, self.unit))
        self.entries = {
            "*NAME_MAP": self.name_map_entry,
            "*PORTS": self.port_entry,
            "*POWER_NETS": self.supply_entry,
            "*GROUND_NETS": self.supply_entry,
            "*CONN": self.conn_entry,
        }

    def error(self, message, line=None):
        return SpefError(self.path, line or self.line_number, message)

    def read(self, text: str) -> Spef:
        lines = text.split("\n")
        if "//" in text or "/*" in text:
            lines = self.without_comments(lines)
        keywords, entries = self.keywords, self.entries
        sections = {"*CAP": self.cap_section, "*RES": self.res_section}
        i = 0
        while i < len(lines):
            line = lines[i]
            i += 1
            tokens = line.split()
            if not tokens:
                continue
            self.line_number = i
            handler = keywords.get(tokens[0])
            if handler is not None:
                handler(tokens, line)
                if self.section in sections:
                    i = sections[self.section](lines, i)
            elif tokens[0] in UNSUPPORTED:
                raise self.error(UNSUPPORTED[tokens[0]])
            elif self.section in entries:
                entries[self.section](tokens)
            else:
                raise self.error(f"line not understood at {tokens[0]!r}")
        last_line = len(lines) - 1 if text.endswith("\n") else len(lines)
        self.finish(max(1, last_line))
        return self.spef

    def without_comments(self, lines):
        kept = []
        in_block = False
        block_line = 0
        for number, raw in enumerate(lines, 1):
            line, still_in_block = strip_comment(raw, in_block)
            if still_in_block and not in_block:
                block_line = number
            in_block = still_in_block
            kept.append(line)
        if in_block:
            raise self.error("/* comment is not closed", block_line)
        return kept

    # HEADER

    def begin_header_item(self, tokens):
        keyword = tokens[0]
        if self.spef.nets:
            raise self.error(f"{keyword} after the first *D_NET")
        if keyword in self.header_seen:
            raise self.error(f"{keyword} is given twice (first at line {self.header_seen[keyword]})")
        rank = HEADER_ORDER.index(keyword)
        later = [seen for seen in self.header_seen if HEADER_ORDER.index(seen) > rank]
        if later:
            raise self.error(f"{keyword} after {later[0]}, so the header is out of the order "
                             f"{' '.join(HEADER_ORDER)}")
        self.header_seen[keyword] = self.line_number
        self.section = None

    def quoted(self, tokens, line):
        self.begin_header_item(tokens)
        strings = split_quoted(line.split(None, 1)[1] if len(tokens) > 1 else "")
        if strings is None or len(strings) != 1:
            raise self.error(f"{tokens[0]} takes one quoted string")
        self.spef.header[tokens[0]] = strings[0]
        if tokens[0] == "*DESIGN":
            self.spef.design = strings[0]

    def design_flow(self, tokens, line):
        self.begin_header_item(tokens)
        strings = split_quoted(line.split(None, 1)[1] if len(tokens) > 1 else "")
        if not strings:
            raise self.error("*DESIGN_FLOW takes one or more quoted strings")
        self.spef.header["*DESIGN_FLOW"] = strings

    def single_character(self, tokens):
        self.begin_header_item(tokens)
        if len(tokens) != 2 or len(tokens[1]) != 1:
            raise self.error(f"{tokens[0]} takes one character")
        self.spef.header[tokens[0]] = tokens[1]
        return tokens[1]

    def divider(self, tokens, line):
        self.spef.divider = self.single_character(tokens)

    def delimiter(self, tokens, line):
        self.spef.delimiter = self.single_character(tokens)

    def bus_delimiter(self, tokens, line):
        # OpenROAD writes the prefix and suffix as one token ("[]"), which the grammar allows
        self.begin_header_item(tokens)
        characters = "".join(tokens[1:])
        if len(tokens) > 3 or not 1 <= len(characters) <= 2 or characters[0] not in BUS_PREFIXES \
                or characters[1:] not in ("",) + tuple(BUS_SUFFIXES):
            raise self.error(f"*BUS_DELIMITER takes a prefix of {BUS_PREFIXES} and an optional suffix "
                             f"of {BUS_SUFFIXES}, not {' '.join(tokens[1:])!r}")
        self.spef.bus_delimiter = " ".join(characters)
        self.spef.header["*BUS_DELIMITER"] = self.spef.bus_delimiter

    def unit(self, tokens, line):
        self.begin_header_item(tokens)
        kind = UNIT_KEYWORDS[tokens[0]]
        if len(tokens) != 3:
            raise self.error(f"{tokens[0]} takes a number and a unit")
        multiplier = parse_number(tokens[1])
        if multiplier is None or multiplier <= 0:
            raise self.error(f"{tokens[0]} needs a positive number, not {tokens[1]!r}")
        exponent = UNIT_EXPONENTS[kind].get(tokens[2].upper())
        if exponent is None:
            words = ", ".join(UNIT_EXPONENTS[kind])
            raise self.error(f"{tokens[0]} unit {tokens[2]!r} is not one of {words}")
        self.spef.units[kind] = unit_scale(multiplier, exponent)
        self.scales[kind] = (multiplier, exponent)
        self.spef.header[tokens[0]] = f"{tokens[1]} {tokens[2]}"

    def scaled(self, value, kind):
        multiplier, exponent = self.scales[kind]
        return unit_scale(value * multiplier, exponent)

    def check_header(self, line):
        for keyword in REQUIRED_HEADER:
            if keyword not in self.header_seen:
                raise self.error(f"{keyword} is missing", line)

    # NAMES

    def lookup(self, index):
        if not is_index(index):
            raise self.error(f"bad name map reference '*{index}'")
        if int(index) not in self.names:
            raise self.error(f"*{index} is not in the *NAME_MAP")
        return self.names[int(index)]

    def resolve(self, token):
        name = self.resolved.get(token)
        if name is not None:
            return name
        if not token.startswith("*"):
            self.resolved[token] = token
            return token
        head, separator, tail = token[1:].partition(self.spef.delimiter)
        if tail.startswith("*"):
            tail = self.lookup(tail[1:])
        name = self.resolved[token] = self.lookup(head) + separator + tail
        return name

    # SECTIONS OUTSIDE NETS

    def open_section(self, tokens, line):
        self.begin_header_item(tokens)
        if len(tokens) != 1:
            raise self.error(f"{tokens[0]} stands alone on its line")
        self.section = tokens[0]

    def name_map_entry(self, tokens):
        if len(tokens) != 2 or not tokens[0].startswith("*") or not is_index(tokens[0][1:]):
            raise self.error("*NAME_MAP entry must be '*index name'")
        index = int(tokens[0][1:])
        if index in self.names:
            raise self.error(f"*{index} is mapped twice")
        self.names[index] = tokens[1]

    def supply_nets(self, tokens, line):
        self.begin_header_item(tokens)
        self.section = tokens[0]
        self.spef.header[tokens[0]] = []
        self.supply_entry(tokens[1:])

    def supply_entry(self, tokens):
        self.spef.header[self.section] += [self.resolve(t) for t in tokens]

    def port_entry(self, tokens):
        if len(tokens) < 2 or tokens[1] not in DIRECTIONS:
            raise self.error("port entry must be 'name I|O|B [attributes]'")
        self.attributes(tokens[2:])
        name = self.resolve(tokens[0])
        if name in self.spef.ports:
            raise self.error(f"port {name} is listed twice in *PORTS")
        self.spef.ports[name] = tokens[1]

    def attributes(self, tokens):
        load = cell = None
        i = 0
        while i < len(tokens):
            key, i = tokens[i], i + 1
            if key == "*C":
                self.numbers(tokens[i:i + 2], 2, plain=True)
                i += 2
            elif key == "*L":
                load = self.numbers(tokens[i:i + 1], 1)[0]
                i += 1
            elif key == "*S":
                i += self.slews(tokens[i:])
            elif key == "*D" and i < len(tokens):
                cell = self.resolve(tokens[i])
                i += 1
            else:
                raise self.error(f"bad connection attribute at {key!r}")
        return load, cell

    def numbers(self, tokens, count, plain=False):
        parse = parse_number if plain else parse_value
        values = [parse(t) for t in tokens]
        if len(values) != count or None in values:
            found = " ".join(tokens)
            raise self.error(f"expected {count} number(s) or triplet(s), found {found!r}")
        return values

    def slews(self, tokens):
        self.numbers(tokens[:2], 2)
        thresholds = tokens[2:4]
        if len(thresholds) == 2 and not any(t.startswith("*") for t in thresholds):
            self.numbers(thresholds, 2)
            return 4
        return 2

    # NETS

    def begin_net(self, tokens, line):
        if self.net is not None:
            raise self.error(f"*D_NET before the *END of {self.net.name}")
        self.check_header(self.line_number)
        routed = len(tokens) == 5 and tokens[3] == "*V" and is_index(tokens[4])
        if len(tokens) != 3 and not routed:
            raise self.error("*D_NET line must be '*D_NET net total_cap [*V conf]'")
        total = self.scaled(self.numbers(tokens[2:3], 1)[0], "C")
        name = self.resolve(tokens[1])
        if name in self.net_lines:
            raise self.error(f"net {name} is read twice (first at line {self.net_lines[name]})")
        self.net_lines[name] = self.line_number
        self.net = Net(name, total, source=self.path, line=self.line_number)
        self.spef.nets.append(self.net)
        self.section = "*D_NET"
        self.net_sections = []
        self.net_nodes = set()     # pins of the *CONN and inner nodes met so far
        self.element_ids = {"*CAP": set(), "*RES": set()}
        self.inner_prefix = name + self.spef.delimiter

    def open_net_section(self, tokens, line):
        keyword = tokens[0]
        if self.net is None:
            raise self.error(f"{keyword} outside a *D_NET")
        if len(tokens) != 1:
            raise self.error(f"{keyword} stands alone on its line")
        if keyword in self.net_sections:
            raise self.error(f"{keyword} is given twice in net {self.net.name}")
        later = [seen for seen in self.net_sections if NET_SECTIONS.index(seen) > NET_SECTIONS.index(keyword)]
        if later:
            raise self.error(f"{keyword} after {later[0]} in net {self.net.name}, where the order is "
                             f"{' '.join(NET_SECTIONS)}")
        self.net_sections.append(keyword)
        self.section = keyword

    def end_net(self, tokens, line):
        if self.net is None or len(tokens) != 1:
            raise self.error("*END without its *D_NET")
        self.net = None
        self.section = None

    def own(self, node, element):
        """The node, which must be a pin of the net's *CONN or one of its inner nodes (NET:INDEX)."""
        if node not in self.net_nodes and node not in GROUND_NODES:
            prefix = self.inner_prefix
            if not (node.startswith(prefix) and is_index(node[len(prefix):])):
                raise self.error(f"node {node} of {element} is neither a pin in the *CONN of net "
                                 f"{self.net.name} nor one of its inner nodes ({prefix}N)")
            self.net_nodes.add(node)
            self.owners.setdefault(node, self.net.name)
        return node

    def conn_entry(self, tokens):
        if tokens[0] == "*N":
            if len(tokens) != 5 or tokens[2] != "*C":
                raise self.error("*N entry must be '*N node *C x y'")
            self.numbers(tokens[3:], 2, plain=True)
            self.own(self.resolve(tokens[1]), "*N")
            return
        if tokens[0] not in ("*P", "*I") or len(tokens) < 3 or tokens[2] not in DIRECTIONS:
            raise self.error("connection must be '*P|*I name I|O|B [attributes]'")
        load, cell = self.attributes(tokens[3:])
        if load is not None:
            load = self.scaled(load, "C")
        name = self.resolve(tokens[1])
        if name in self.net_nodes:
            raise self.error(f"{name} is listed twice in the *CONN of net {self.net.name}")
        self.net_nodes.add(name)
        self.owners.setdefault(name, self.net.name)
        self.net.pins.append(Pin(name, tokens[0][1], tokens[2], load, cell))

    def element_id(self, token, section):
        if not is_index(token):
            raise self.error(f"element id {token!r} is not a positive integer")
        ids = self.element_ids[section]
        if token in ids:
            raise self.error(f"{section} element {token} is given twice in net {self.net.name}")
        ids.add(token)
        return token

    def element_value(self, token, kind, scale):
        """A plain finite number scaled as scaled() would, and any other token through numbers() for its
        triplet or its error."""
        try:
            value = float(token)
        except ValueError:
            value = math.nan
        if token.strip(NUMBER_CHARACTERS) or not math.isfinite(value):
            return self.scaled(self.numbers([token], 1)[0], kind)
        multiplier, power, divide = scale
        return value * multiplier / power if divide else value * multiplier * power

    def scale_of(self, kind):
        """(multiplier, power of ten, divide) with which scaled() turns a value of the file into SI."""
        multiplier, exponent = self.scales[kind]
        return multiplier, 10.0 ** abs(exponent), exponent < 0

    # Each *CAP and *RES section is read in one pass, up to the next line that starts with a keyword.

    def cap_section(self, lines, start):
        capacitors = self.net.capacitors
        ids = self.element_ids["*CAP"]
        nodes = self.net_nodes
        resolved = self.resolved
        scale = self.scale_of("C")
        for i in range(start, len(lines)):
            tokens = lines[i].split()
            if not tokens:
                continue
            name = tokens[0]
            if name[0] == "*":
                return i
            self.line_number = i + 1
            count = len(tokens)
            if count != 3 and count != 4:
                raise self.error("*CAP entry must be 'id node [node] value'")
            if name in ids or not is_index(name):
                self.element_id(name, "*CAP")
            ids.add(name)
            value = self.element_value(tokens[-1], "C", scale)
            node1 = resolved.get(tokens[1]) or self.resolve(tokens[1])
            if count == 3:
                if node1 not in nodes:
                    self.own(node1, f"*CAP {name}")
                capacitors.append(Capacitor(name, node1, None, value))
            else:
                node2 = resolved.get(tokens[2]) or self.resolve(tokens[2])
                capacitors.append(Capacitor(name, node1, node2, value))
        return len(lines)

    def res_section(self, lines, start):
        resistors = self.net.resistors
        ids = self.element_ids["*RES"]
        nodes = self.net_nodes
        resolved = self.resolved
        scale = self.scale_of("R")
        for i in range(start, len(lines)):
            tokens = lines[i].split()
            if not tokens:
                continue
            name = tokens[0]
            if name[0] == "*":
                return i
            self.line_number = i + 1
            if len(tokens) != 4:
                raise self.error("*RES entry must be 'id node node value'")
            if name in ids or not is_index(name):
                self.element_id(name, "*RES")
            ids.add(name)
            value = self.element_value(tokens[3], "R", scale)
            node1 = resolved.get(tokens[1]) or self.resolve(tokens[1])
            node2 = resolved.get(tokens[2]) or self.resolve(tokens[2])
            if node1 not in nodes:
                self.own(node1, f"*RES {name}")
            if node2 not in nodes:
                self.own(node2, f"*RES {name}")
            resistors.append(Resistor(name, node1, node2, value))
        return len(lines)

    def finish(self, last_line):
        if self.net is not None:
            raise self.error(f"*D_NET {self.net.name} has no *END", last_line)
        if not self.spef.nets:
            raise self.error("the file holds no *D_NET", last_line)

        # OpenRCX writes a coupling capacitor into both nets with the same node order
        for net in self.spef.nets:
            for capacitor in net.capacitors:
                if capacitor.node2 is not None:
                    second_is_own = self.net_of(capacitor.node2) == net.name
                    first_is_own = self.net_of(capacitor.node1) == net.name
                    capacitor.coupled = capacitor.node1 if second_is_own and not first_is_own else capacitor.node2
                    capacitor.other_net = self.net_of(capacitor.coupled)

    def net_of(self, node):
        """Net of a node that a *CONN, *RES or grounded *CAP places, of a port, or of an inner node NET:INDEX."""
        if node in self.owners:
            return self.owners[node]
        if node in self.spef.ports:
            return node
        cut = last_delimiter(node, self.spef.delimiter)
        if cut >= 0 and is_index(node[cut + 1:]):
            return node[:cut]
        return None


# WRITER

WRITE_UNITS = {"T": "1 NS", "C": "1 FF", "R": "1 OHM", "L": "1 HENRY"}
WRITE_EXPONENTS = {"T": -9, "C": -15, "R": 0, "L": 0}

# Reduced nets are written to 12 significant digits. OpenSTA reads every SPEF number into a 32-bit
# float, spaced about 1e-7 apart, so a rounding of at most 5e-12 almost never changes the float it holds.
REDUCED_DIGITS = 12


def write_spef(spef: Spef, path) -> None:
    text = format_spef(spef)
    with open(path, "w", encoding="utf-8") as stream:
        stream.write(text)


def format_spef(spef: Spef) -> str:
    lines = header_lines(spef)
    if spef.ports:
        lines += ["", "*PORTS"]
        lines += [f"{checked_name(name)} {direction}" for name, direction in spef.ports.items()]
    for net in spef.nets:
        lines += [""] + net_lines(net)
    return "\n".join(lines) + "\n"


def header_lines(spef):
    # OpenSTA refuses a header without *DESIGN_FLOW. A net that PARE builds holds wire
    # capacitance alone, so that is what an empty flow is taken to say.
    flow = spef.header.get("*DESIGN_FLOW") or ["PIN_CAP NONE"]
    lines = [
        '*SPEF "IEEE 1481-1998"',
        f'*DESIGN "{spef.design}"',
        '*DATE ""',
        '*VENDOR ""',
        '*PROGRAM "PARE"',
        '*VERSION ""',
        "*DESIGN_FLOW " + " ".join(f'"{item}"' for item in flow),
        f"*DIVIDER {spef.divider}",
        f"*DELIMITER {spef.delimiter}",
        f"*BUS_DELIMITER {spef.bus_delimiter}",
    ]
    lines += [f"{keyword} {WRITE_UNITS[kind]}" for keyword, kind in UNIT_KEYWORDS.items()]
    return lines


def net_lines(net, digits=None):
    lines = [f"*D_NET {checked_name(net.name)} {spef_number(net.total_cap, 'C', digits)}"]
    if net.pins:
        lines += ["*CONN"] + [pin_line(pin, digits) for pin in net.pins]
    if net.capacitors:
        labels = element_ids(net.capacitors)
        lines += ["*CAP"] + [cap_line(label, c, digits) for label, c in zip(labels, net.capacitors)]
    if net.resistors:
        labels = element_ids(net.resistors)
        lines += ["*RES"] + [res_line(label, r, digits) for label, r in zip(labels, net.resistors)]
    return lines + ["*END"]


def pin_line(pin, digits=None):
    if pin.kind not in ("P", "I") or pin.direction not in DIRECTIONS:
        raise ValueError(f"pin {pin.name} has kind {pin.kind!r} and direction {pin.direction!r}")
    line = f"*{pin.kind} {checked_name(pin.name)} {pin.direction}"
    if pin.load is not None:
        line += f" *L {spef_number(pin.load, 'C', digits)}"
    if pin.cell:
        line += f" *D {checked_name(pin.cell)}"
    return line


def cap_line(label, capacitor, digits=None):
    nodes = [capacitor.node1] if capacitor.node2 is None else [capacitor.node1, capacitor.node2]
    names = " ".join(checked_name(node) for node in nodes)
    return f"{label} {names} {spef_number(capacitor.value, 'C', digits)}"


def res_line(label, resistor, digits=None):
    names = f"{checked_name(resistor.node1)} {checked_name(resistor.node2)}"
    return f"{label} {names} {spef_number(resistor.value, 'R', digits)}"


def element_ids(elements):
    # Keep the ids as read when they are valid SPEF ids, and number afresh otherwise.
    names = [element.name for element in elements]
    if all(is_index(name) for name in names) and len(set(names)) == len(names):
        return names
    return [str(i) for i in range(1, len(names) + 1)]


def spef_number(value, kind, digits=None):
    """The value in the written unit, exact (shortest round trip) unless a count of digits is given."""
    return written_number(unit_scale(value, -WRITE_EXPONENTS[kind]), value, digits)


def written_number(scaled, value, digits):
    if not math.isfinite(scaled):
        raise ValueError(f"{value!r} cannot be written to SPEF")
    return repr(scaled) if digits is None else f"{scaled:.{digits}g}"


def checked_name(name):
    if not name or name.split() != [name] or name.startswith("*"):
        raise ValueError(f"{name!r} cannot be written as a SPEF name")
    return name


# REDUCED NET WRITER

REDUCED_NOTES = [
    "// OpenSTA 3.1.0 keeps an *R_NET under the rising edge and the max analysis only, so the",
    "// Tcl annotation written beside this file must be sourced for the falling edge and for min.",
    "// Every pi model and *RC holds the receiver pins and output port loads of the rising edge and",
    "// the max analysis, with the top of rise_capacitance_range where the Liberty gives one.",
    "// A net driven from a top-level input port has *CELL PORT.",
    "// *Q poles and *K residues are in 1/ns, for H(s) = sum K / (s - Q) with s in 1/ns.",
]


def write_reduced_spef(design, nets, path, divider="/", delimiter=":", bus_delimiter="[ ]") -> None:
    text = format_reduced_spef(design, nets, divider, delimiter, bus_delimiter)
    with open(path, "w", encoding="utf-8") as stream:
        stream.write(text)


def format_reduced_spef(design, nets, divider="/", delimiter=":", bus_delimiter="[ ]") -> str:
    """*R_NET text of (reduction, driver cell) pairs, C2 being the near capacitance."""
    header = Spef(design, {}, divider, delimiter, bus_delimiter,
                  header={"*DESIGN_FLOW": ["PIN_CAP INPUT_ONLY"]})
    lines = header_lines(header) + [""] + REDUCED_NOTES
    for reduction, cell in nets:
        lines += [""] + reduced_net_lines(reduction, cell)
    return "\n".join(lines) + "\n"


def reduced_net_lines(reduction, cell):
    pi = reduction.pi
    lines = [f"*R_NET {checked_name(reduction.net)} {spef_number(float(pi.total), 'C', REDUCED_DIGITS)}"]

    # *LOADS takes at least one *RC, so a net without loads keeps its total alone
    if reduction.loads:
        if not cell:
            raise ValueError(f"net {reduction.net}: driver {reduction.driver} has no cell (*D) for *CELL")
        near = spef_number(float(pi.c_near), "C", REDUCED_DIGITS)
        far = spef_number(float(pi.c_far), "C", REDUCED_DIGITS)
        lines += [f"*DRIVER {checked_name(reduction.driver)}",
                  f"*CELL {checked_name(cell)}",
                  f"*C2_R1_C1 {near} {spef_number(float(pi.r_pi), 'R', REDUCED_DIGITS)} {far}",
                  "*LOADS"]
        lines += [rc_line(load) for load in reduction.loads]
    return lines + ["*END"]


def rc_line(load):
    line = f"*RC {checked_name(load.name)} {spef_number(float(load.elmore), 'T', REDUCED_DIGITS)}"
    if load.kind in ("two_pole", "one_pole"):
        poles = " ".join(per_time_unit(value) for value in load.poles)
        residues = " ".join(per_time_unit(value) for value in load.residues)
        line += f" *Q {len(load.poles)} {poles} *K {len(load.residues)} {residues}"
    return line


def per_time_unit(value):
    return written_number(unit_scale(float(value), WRITE_EXPONENTS["T"]), value, REDUCED_DIGITS)


# REDUCED NETWORK WRITER

NETWORK_NOTES = [
    "// Each *D_NET is the pi model of its net, C2 at the driver pin and C1 at node NET:1, with a",
    "// resistor to each load pin and a small capacitance there that sets the load's Elmore delay.",
    "// The first three admittance moments at the driver pin are those of the pi model, so OpenSTA's",
    "// own reduction gives back the pi model and every Elmore delay on both edges.",
    "// The capacitances hold the receiver pins and output port loads of the rising edge and the max",
    "// analysis, with the top of rise_capacitance_range where the Liberty gives one, and every edge and",
    "// analysis sees that network, so the Tcl annotation written beside this file must be sourced",
    "// where the pins differ on the falling edge or for min.",
    "// Read the file with read_spef -pin_cap_included, and set no load on an output port that these",
    "// nets reach, because OpenSTA would add either to the pins held here.",
]


def write_reduced_dnet(design, networks, path, divider="/", delimiter=":", bus_delimiter="[ ]") -> None:
    text = format_reduced_dnet(design, networks, divider, delimiter, bus_delimiter)
    with open(path, "w", encoding="utf-8") as stream:
        stream.write(text)


def format_reduced_dnet(design, networks, divider="/", delimiter=":", bus_delimiter="[ ]") -> str:
    """*D_NET text of (PiNetwork, pins) pairs, the pins being the *CONN of each net."""
    header = Spef(design, {}, divider, delimiter, bus_delimiter, header={"*DESIGN_FLOW": ["PIN_CAP INPUT_ONLY"]})
    lines = header_lines(header) + [""] + NETWORK_NOTES
    for network, pins in networks:
        lines += [""] + net_lines(network_net(network, pins, delimiter), REDUCED_DIGITS)
    return "\n".join(lines) + "\n"


def network_net(network, pins, delimiter=":"):
    """Net of a PiNetwork, its far node NET:1 and its *CONN the given pins without *L."""
    names = {pin.name for pin in pins}
    wanted = {network.driver} | {load.name for load in network.loads}
    if names != wanted or len(names) != len(pins):
        listed = ", ".join(pin.name for pin in pins) or "none"
        raise ValueError(f"net {network.net}: the pins {listed} are not its driver {network.driver} and its "
                         f"{len(network.loads)} loads")

    far = f"{network.net}{delimiter}1"
    capacitors = [Capacitor("1", network.driver, None, network.near)]
    resistors = []
    if network.r_pi > 0.0:
        capacitors.append(Capacitor("2", far, None, network.far))
        resistors.append(Resistor("1", network.driver, far, network.r_pi))
    for load in network.loads:
        if load.capacitance > 0.0:
            capacitors.append(Capacitor(str(len(capacitors) + 1), load.name, None, load.capacitance))
        parent = far if load.at_far else network.driver
        resistors.append(Resistor(str(len(resistors) + 1), parent, load.name, load.resistance))
    written = [Pin(pin.name, pin.kind, pin.direction, None, pin.cell) for pin in pins]
    return Net(network.net, sum(capacitor.value for capacitor in capacitors), written, capacitors, resistors)
