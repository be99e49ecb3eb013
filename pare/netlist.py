import bisect
import re
from dataclasses import dataclass, field

from pare.liberty import kit_liberty, library_cells


class NetlistError(Exception):
    def __init__(self, path, line, message):
        super().__init__(f"{path}:{line}: {message}" if line else f"{path}: {message}")
        self.path = path
        self.line = line


class JoinError(ValueError):
    def __init__(self, differences):
        shown = "\n".join(differences[:20])
        more = f"\n... and {len(differences) - 20} more" if len(differences) > 20 else ""
        super().__init__(f"{len(differences)} difference(s) between the netlist and the SPEF:\n{shown}{more}")
        self.differences = differences


# PARSED NETLIST

@dataclass
class Declaration:
    name: str
    kind: str             # input, output, inout or wire
    msb: int | None       # None for a scalar
    lsb: int | None
    line: int

    @property
    def indices(self):
        if self.msb is None:
            return [None]
        step = -1 if self.msb >= self.lsb else 1
        return list(range(self.msb, self.lsb + step, step))


@dataclass
class Instance:
    cell: str             # cell or module name
    name: str
    connections: dict     # port -> (expression, line), expression None where left open
    line: int


@dataclass
class Module:
    name: str
    ports: list           # port names in the header order
    declarations: dict = field(default_factory=dict)   # name -> Declaration
    instances: list = field(default_factory=list)
    assigns: list = field(default_factory=list)        # (left, right, line)
    line: int = 0


@dataclass
class Netlist:
    modules: dict         # name -> Module, in file order
    source: str
    divider: str = "/"
    bus_delimiter: str = "[]"

    def cell_names(self):
        """Names that instances take and no module of the file defines, sorted."""
        return sorted({instance.cell for module in self.modules.values() for instance in module.instances
                       if instance.cell not in self.modules})


# TOKENS

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<comment>//[^\n]*|/\*.*?\*/)
  | (?P<attribute>\(\*.*?\*\))
  | (?P<escaped>\\\S+)
  | (?P<identifier>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<based>[0-9]*\s*'[sS]?[bBoOdDhH]\s*[0-9a-fA-FxXzZ?_]+)
  | (?P<number>[0-9][0-9_]*)
  | (?P<open>/\*|\(\*)
  | (?P<mark>[()\[\]{},;:.=#])
  | (?P<stray>.)
""", re.VERBOSE | re.DOTALL)
KEYWORDS = {"module", "endmodule", "input", "output", "inout", "wire", "assign"}
DIRECTIONS = ("input", "output", "inout")
UNSUPPORTED = {"reg", "tri", "wand", "wor", "supply0", "supply1", "parameter", "localparam", "defparam",
               "always", "initial", "generate", "function", "task", "specify", "primitive", "macromodule"}
BASES = {"b": 1, "o": 3, "h": 4}


@dataclass(slots=True)
class Token:
    kind: str
    text: str
    line: int


def tokens_of(text, path):
    breaks = [match.start() for match in re.finditer("\n", text)]
    found = []
    for match in TOKEN.finditer(text):
        kind = match.lastgroup
        if kind in ("space", "comment", "attribute"):
            continue
        line = bisect.bisect_left(breaks, match.start()) + 1
        if kind == "open":
            closing = "*/" if match.group() == "/*" else "*)"
            what = "comment" if closing == "*/" else "attribute"
            raise NetlistError(path, line, f"{match.group()} {what} is not closed")
        if kind == "stray":
            raise NetlistError(path, line, f"unexpected character {match.group()!r}")
        value = match.group()
        if kind == "escaped":
            value = value[1:]
        elif kind == "based":
            value = "".join(value.split())
        found.append(Token(kind, value, line))
    return found


# READER

def read_netlist(path, divider="/", bus_delimiter="[]") -> Netlist:
    source = str(path)
    try:
        with open(path, encoding="utf-8") as stream:
            text = stream.read()
    except UnicodeDecodeError:
        raise NetlistError(source, None, "bytes that are not UTF-8 text") from None
    return parse_netlist(text, source, divider, bus_delimiter)


def parse_netlist(text, path="<text>", divider="/", bus_delimiter="[]") -> Netlist:
    bus_delimiter = bus_delimiter.replace(" ", "")
    if len(divider) != 1 or len(bus_delimiter) not in (1, 2):
        raise ValueError(f"divider {divider!r} and bus delimiter {bus_delimiter!r} must be one character and "
                         f"one or two")
    modules = VerilogReader(path, tokens_of(text, path)).read()
    return Netlist(modules, path, divider, bus_delimiter)


class VerilogReader:
    def __init__(self, path, tokens):
        self.path = path
        self.tokens = tokens
        self.position = 0

    def error(self, message, line=None):
        if line is None:
            line = self.peek().line if self.position < len(self.tokens) else self.last_line()
        return NetlistError(self.path, line, message)

    def last_line(self):
        return self.tokens[-1].line if self.tokens else 1

    def peek(self):
        if self.position >= len(self.tokens):
            return Token("end", "", self.last_line())
        return self.tokens[self.position]

    def take(self):
        token = self.peek()
        self.position += 1
        return token

    def describe(self, token):
        return "the end of the file" if token.kind == "end" else repr(token.text)

    def expect(self, text, context):
        token = self.take()
        if token.kind != "mark" or token.text != text:
            raise self.error(f"expected {text!r} {context}, found {self.describe(token)}", token.line)
        return token

    def name(self, context):
        token = self.take()
        if token.kind == "escaped" or token.kind == "identifier" and token.text not in KEYWORDS:
            return token.text
        raise self.error(f"expected a name {context}, found {self.describe(token)}", token.line)

    def is_mark(self, text):
        token = self.peek()
        return token.kind == "mark" and token.text == text

    def read(self):
        modules = {}
        while self.peek().kind != "end":
            token = self.take()
            if token.kind != "identifier" or token.text != "module":
                raise self.error(f"expected module, found {self.describe(token)}", token.line)
            module = self.module(token.line)
            if module.name in modules:
                raise self.error(f"module {module.name} is defined twice (first at line "
                                 f"{modules[module.name].line})", token.line)
            modules[module.name] = module
        if not modules:
            raise self.error("the file holds no module", 1)
        return modules

    # MODULES

    def module(self, line):
        module = Module(self.name("after module"), [], line=line)
        if self.is_mark("#"):
            raise self.error(f"module {module.name} has parameters, which a netlist does not take")
        if self.is_mark("("):
            self.take()
            while not self.is_mark(")"):
                if self.peek().text in DIRECTIONS and self.peek().kind == "identifier":
                    raise self.error(f"module {module.name} declares its ports in the header, which is not read")
                module.ports.append(self.name(f"in the port list of {module.name}"))
                if not self.is_mark(")"):
                    self.expect(",", f"between the ports of {module.name}")
            self.take()
        self.expect(";", f"after the port list of {module.name}")
        repeated = {port for port in module.ports if module.ports.count(port) > 1}
        if repeated:
            raise self.error(f"module {module.name} lists port {sorted(repeated)[0]} twice", line)

        while True:
            token = self.peek()
            if token.kind == "end":
                raise self.error(f"module {module.name} has no endmodule", line)
            if token.kind == "identifier" and token.text == "endmodule":
                self.take()
                break
            if token.kind == "identifier" and token.text in DIRECTIONS + ("wire",):
                self.declaration(module)
            elif token.kind == "identifier" and token.text == "assign":
                self.assign(module)
            elif token.kind == "identifier" and token.text == "module":
                raise self.error(f"module {module.name} has no endmodule before the next module", line)
            elif token.kind == "identifier" and token.text in UNSUPPORTED:
                raise self.error(f"{token.text} is not read in a structural netlist", token.line)
            elif token.kind in ("identifier", "escaped"):
                self.instance(module)
            else:
                raise self.error(f"expected a declaration, an assign or an instance, found {self.describe(token)}",
                                 token.line)

        lines = {}
        for instance in module.instances:
            if instance.name in lines:
                raise self.error(f"instance {instance.name} is placed twice in module {module.name} (first at line "
                                 f"{lines[instance.name]})", instance.line)
            lines[instance.name] = instance.line

        undeclared = [port for port in module.ports if port not in module.declarations
                      or module.declarations[port].kind == "wire"]
        if undeclared:
            raise self.error(f"port {undeclared[0]} of module {module.name} has no direction", line)
        strays = [name for name, declaration in module.declarations.items()
                  if declaration.kind in DIRECTIONS and name not in module.ports]
        if strays:
            declaration = module.declarations[strays[0]]
            raise self.error(f"{declaration.kind} {strays[0]} is not in the port list of {module.name}",
                             declaration.line)
        return module

    def declaration(self, module):
        keyword = self.take()
        if keyword.text in DIRECTIONS and self.peek().kind == "identifier" and self.peek().text == "wire":
            self.take()
        if self.peek().kind == "identifier" and self.peek().text == "signed":
            raise self.error(f"{keyword.text} signed is not read in a structural netlist")
        msb = lsb = None
        if self.is_mark("["):
            self.take()
            msb = self.integer("in the range")
            self.expect(":", "in the range")
            lsb = self.integer("in the range")
            self.expect("]", "after the range")
        while True:
            token = self.peek()
            name = self.name(f"in the {keyword.text} declaration")
            declared = Declaration(name, keyword.text, msb, lsb, token.line)
            self.declare(module, declared)
            if self.is_mark(";"):
                self.take()
                return
            self.expect(",", f"between the names of the {keyword.text} declaration")

    def declare(self, module, declared):
        earlier = module.declarations.get(declared.name)
        if earlier is None:
            module.declarations[declared.name] = declared
            return

        # a port may be declared again as a wire of the same range
        kinds = {earlier.kind, declared.kind}
        if len(kinds) == 2 and "wire" in kinds and (earlier.msb, earlier.lsb) == (declared.msb, declared.lsb):
            if earlier.kind == "wire":
                module.declarations[declared.name] = Declaration(declared.name, declared.kind, declared.msb,
                                                                 declared.lsb, earlier.line)
            return
        raise self.error(f"{declared.name} is declared twice in module {module.name} (first at line "
                         f"{earlier.line})", declared.line)

    def integer(self, context):
        token = self.take()
        if token.kind != "number":
            raise self.error(f"expected a number {context}, found {self.describe(token)}", token.line)
        return int(token.text.replace("_", ""))

    def assign(self, module):
        self.take()
        while True:
            line = self.peek().line
            left = self.expression("on the left of an assign")
            self.expect("=", "in the assign")
            right = self.expression("on the right of an assign")
            module.assigns.append((left, right, line))
            if self.is_mark(";"):
                self.take()
                return
            self.expect(",", "between assignments")

    def instance(self, module):
        cell_token = self.take()
        cell = cell_token.text
        if self.is_mark("#"):
            raise self.error(f"instance of {cell} has parameters, which a netlist does not take")
        name = self.name(f"for an instance of {cell}")
        self.expect("(", f"after instance {name}")
        connections = {}
        while not self.is_mark(")"):
            token = self.peek()
            if not self.is_mark("."):
                raise self.error(f"instance {name} of {cell} must connect its pins by name (.PIN(net)), "
                                 f"found {self.describe(token)}", token.line)
            self.take()
            pin = self.name(f"for a pin of instance {name}")
            self.expect("(", f"after pin {pin} of instance {name}")
            expression = None if self.is_mark(")") else self.expression(f"on pin {pin} of instance {name}")
            self.expect(")", f"after the net on pin {pin} of instance {name}")
            if pin in connections:
                raise self.error(f"pin {pin} of instance {name} is connected twice", token.line)
            connections[pin] = (expression, token.line)
            if not self.is_mark(")"):
                self.expect(",", f"between the pins of instance {name}")
        self.take()
        self.expect(";", f"after instance {name}")
        module.instances.append(Instance(cell, name, connections, cell_token.line))

    # EXPRESSIONS

    def expression(self, context):
        token = self.take()
        if token.kind == "mark" and token.text == "{":
            if self.peek().kind == "number":
                count = self.integer("in the replication")
                self.expect("{", "in the replication")
                inner = self.expression(context)
                self.expect("}", "after the replicated part")
                self.expect("}", "after the replication")
                return ("repeat", count, inner, token.line)
            parts = [self.expression(context)]
            while self.is_mark(","):
                self.take()
                parts.append(self.expression(context))
            self.expect("}", "after the concatenation")
            return ("concat", parts, token.line)
        if token.kind == "based":
            return ("constant", constant_bits(token, self.path), token.line)
        if token.kind == "escaped" or token.kind == "identifier" and token.text not in KEYWORDS:
            if not self.is_mark("["):
                return ("ref", token.text, None, None, token.line)
            self.take()
            high = self.integer(f"in the select of {token.text}")
            low = high
            if self.is_mark(":"):
                self.take()
                low = self.integer(f"in the select of {token.text}")
            self.expect("]", f"after the select of {token.text}")
            return ("ref", token.text, high, low, token.line)
        raise self.error(f"expected a net {context}, found {self.describe(token)}", token.line)


def constant_bits(token, path):
    """Bits of a sized constant, most significant first, each '0', '1', 'x' or 'z'."""
    size, _, rest = token.text.partition("'")
    base = rest.lstrip("sS")[0].lower()
    digits = rest.lstrip("sS")[1:].replace("_", "").lower().replace("?", "z")
    if not size:
        raise NetlistError(path, token.line, f"constant {token.text} has no width")
    width = int(size)
    if base == "d":
        if not digits.isdigit():
            raise NetlistError(path, token.line, f"constant {token.text} is not a decimal number")
        bits = format(int(digits), "b")
    else:
        bits = ""
        for digit in digits:
            if digit in "xz":
                bits += digit * BASES[base]
            elif int(digit, 16) >= 1 << BASES[base]:
                raise NetlistError(path, token.line, f"constant {token.text} has digit {digit} out of its base")
            else:
                bits += format(int(digit, 16), f"0{BASES[base]}b")
    if width == 0 or len(bits.lstrip("0")) > width:
        raise NetlistError(path, token.line, f"constant {token.text} does not fit its width")
    fill = bits[0] if bits and bits[0] in "xz" else "0"
    return list(bits.rjust(width, fill)[-width:])


# LIBERTY PINS

@dataclass(frozen=True)
class LeafCell:
    name: str
    pins: dict            # pin -> Liberty direction
    pg_pins: tuple        # supply pins, which no SPEF net holds


def leaf_cells(path, names):
    """Pin directions and supply pins of those named cells that the Liberty holds. A name it lacks is left out."""
    parser, library = library_cells(path, set(names))
    found = {}
    for group in library.children("cell"):
        pins = {}
        for child in group.children("pin"):
            direction = child.simple.get("direction", ("",))[0]
            for name in child.args:
                pins[name] = direction
        pg_pins = tuple(child.args[0] for child in group.children("pg_pin") if child.args)
        found[group.args[0]] = LeafCell(group.args[0], pins, pg_pins)
    return found


def kit_leaf_cells(kit, names):
    corner, _ = kit_liberty(kit)
    return leaf_cells(corner.path, names)


def pin_directions(cell):
    return {name: getattr(pin, "direction", pin) for name, pin in cell.pins.items()}


def supply_pins(cell):
    return {getattr(pin, "name", pin) for pin in getattr(cell, "pg_pins", ())}


# FLAT NAMES

SPECIAL = re.compile(r"([^A-Za-z0-9_])")


def spef_name(name, index=None, bus_delimiter="[]"):
    """One level of a name as SPEF writes it, every special character escaped, a bit index outside."""
    escaped = SPECIAL.sub(r"\\\1", name)
    if index is None:
        return escaped
    return f"{escaped}{bus_delimiter[0]}{index}{bus_delimiter[1:]}"


def connection_name(connection, delimiter=":"):
    """SPEF name of a connection, inst:pin for an instance pin and the bit itself for a port."""
    if isinstance(connection, tuple):
        return f"{connection[0]}{delimiter}{connection[1]}"
    return connection


# FLAT DESIGN

@dataclass
class Leaf:
    cell: str
    pins: dict            # pin -> flat net, or the constant (1'b0, 1'b1, 1'bx, 1'bz) that it is tied to
    line: int             # of the instance in the netlist


@dataclass
class Design:
    name: str
    ports: dict           # bit -> input, output or inout
    instances: dict       # flat name -> Leaf
    nets: dict            # flat net -> [(instance, pin) or port bit]
    constants: dict = field(default_factory=dict)   # 1'b0 ... -> connections tied to it
    aliases: dict = field(default_factory=dict)     # other flat name of a net -> the name kept
    supplies: dict = field(default_factory=dict)    # (instance, pg pin) -> flat net, left out of nets
    cells: dict = field(default_factory=dict)       # cell -> {pin: Liberty direction}
    source: str = ""


CONSTANT_PREFIX = "1'b"


class Flattener:
    def __init__(self, netlist, cells):
        self.netlist = netlist
        self.cells = cells
        self.path = netlist.source
        self.parent = []      # union-find over flat net nodes
        self.names = []       # flat name of each node, or the constant
        self.ranks = []       # (depth, order) that picks the name a joined net keeps
        self.constants = {}   # bit value -> node
        self.instances = {}
        self.connections = []     # (node, connection)
        self.supplies = {}

    def error(self, message, line):
        return NetlistError(self.path, line, message)

    def node(self, name, depth):
        self.parent.append(len(self.parent))
        self.names.append(name)
        self.ranks.append((depth, len(self.ranks)))
        return len(self.parent) - 1

    def constant(self, value):
        if value not in self.constants:
            self.constants[value] = self.node(CONSTANT_PREFIX + value, -1)
        return self.constants[value]

    def find(self, node):
        root = node
        while self.parent[root] != root:
            root = self.parent[root]
        while self.parent[node] != root:
            self.parent[node], node = root, self.parent[node]
        return root

    def union(self, first, second, line):
        first, second = self.find(first), self.find(second)
        if first == second:
            return
        if self.ranks[first][0] < 0 and self.ranks[second][0] < 0:
            raise self.error(f"assign ties {self.names[first]} to {self.names[second]}", line)
        if self.ranks[second] < self.ranks[first]:
            first, second = second, first
        self.parent[second] = first

    # MODULES

    def module(self, module, prefix, bindings, depth):
        """Nodes of every net bit of the module, ports bound to the nets above them, then its instances."""
        nets = dict(bindings)
        bus = self.netlist.bus_delimiter
        for declaration in module.declarations.values():
            for index in declaration.indices:
                key = (declaration.name, index)
                if key not in nets:
                    nets[key] = self.node(prefix + spef_name(declaration.name, index, bus), depth)

        for left, right, line in module.assigns:
            left_bits = self.bits(module, left, nets)
            right_bits = self.bits(module, right, nets)
            if len(left_bits) != len(right_bits):
                raise self.error(f"assign of {len(right_bits)} bit(s) to {len(left_bits)} bit(s)", line)
            for first, second in zip(left_bits, right_bits):
                self.union(first, second, line)

        for instance in module.instances:
            name = prefix + spef_name(instance.name)
            if instance.cell in self.netlist.modules:
                self.submodule(module, instance, name, nets, depth)
            else:
                self.leaf(module, instance, name, nets)
        return nets

    def submodule(self, module, instance, name, nets, depth):
        child = self.netlist.modules[instance.cell]
        bindings = {}
        for port, (expression, line) in instance.connections.items():
            declaration = child.declarations.get(port)
            if port not in child.ports or declaration is None:
                raise self.error(f"module {child.name} has no port {port} (instance {instance.name})", line)
            if expression is None:
                continue
            bits = self.bits(module, expression, nets)
            if len(bits) != len(declaration.indices):
                raise self.error(f"port {port} of module {child.name} takes {len(declaration.indices)} bit(s), "
                                 f"but instance {instance.name} connects {len(bits)}", line)
            for index, node in zip(declaration.indices, bits):
                bindings[(port, index)] = node
        self.module(child, name + self.netlist.divider, bindings, depth + 1)

    def leaf(self, module, instance, name, nets):
        cell = self.cells.get(instance.cell)
        if cell is None:
            raise self.error(f"instance {instance.name} is of cell {instance.cell}, which is neither a module of "
                             f"the file nor a cell of the Liberty", instance.line)
        if name in self.instances:
            raise self.error(f"instance {name} is placed twice", instance.line)
        directions = pin_directions(cell)
        supplies = supply_pins(cell)
        pins = {}
        for pin, (expression, line) in instance.connections.items():
            if pin not in directions and pin not in supplies:
                raise self.error(f"cell {instance.cell} has no pin {pin} (instance {instance.name})", line)
            if expression is None:
                continue
            bits = self.bits(module, expression, nets)
            if len(bits) != 1:
                raise self.error(f"pin {pin} of instance {instance.name} takes one bit, not {len(bits)}", line)
            if pin in supplies:
                self.supplies[(name, pin)] = bits[0]
            else:
                pins[pin] = bits[0]
                self.connections.append((bits[0], (name, pin)))
        self.instances[name] = Leaf(instance.cell, pins, instance.line)

    def bits(self, module, expression, nets):
        """Nodes of an expression's bits, most significant first."""
        kind = expression[0]
        if kind == "constant":
            return [self.constant(value) for value in expression[1]]
        if kind == "concat":
            return [node for part in expression[1] for node in self.bits(module, part, nets)]
        if kind == "repeat":
            return self.bits(module, expression[2], nets) * expression[1]
        _, net, high, low, line = expression
        declaration = module.declarations.get(net)
        if declaration is None:
            raise self.error(f"net {net} is not declared in module {module.name}", line)
        indices = declaration.indices
        if high is None:
            return [nets[(net, index)] for index in indices]
        if declaration.msb is None:
            raise self.error(f"{net} is a scalar in module {module.name}, so it takes no select", line)
        if high not in indices or low not in indices:
            raise self.error(f"select [{high}:{low}] is outside {net} [{declaration.msb}:{declaration.lsb}]", line)
        first, last = indices.index(high), indices.index(low)
        if first > last:
            raise self.error(f"select [{high}:{low}] runs against {net} [{declaration.msb}:{declaration.lsb}]",
                             line)
        return [nets[(net, index)] for index in indices[first:last + 1]]


def flatten(netlist, cells, top=None) -> Design:
    """The netlist flattened from its top module, every name in the SPEF's form.

    cells maps each leaf cell to its pins (leaf_cells, or pare.liberty's Cell), from which the
    directions are taken.
    """
    top = top or top_module(netlist)
    if top not in netlist.modules:
        raise NetlistError(netlist.source, None, f"the netlist has no module {top}")
    clashes = sorted(set(cells) & set(netlist.modules))
    if clashes:
        module = netlist.modules[clashes[0]]
        raise NetlistError(netlist.source, module.line, f"module {module.name} is also a cell of the Liberty")
    check_recursion(netlist, top)

    flattener = Flattener(netlist, cells)
    module = netlist.modules[top]
    nets = flattener.module(module, "", {}, 0)

    # top ports
    ports = {}
    for port in module.ports:
        declaration = module.declarations[port]
        for index in declaration.indices:
            bit = spef_name(port, index, netlist.bus_delimiter)
            ports[bit] = declaration.kind
            flattener.connections.append((nets[(port, index)], bit))

    # nets by the name each one keeps
    found, constants, aliases = {}, {}, {}
    for node, connection in flattener.connections:
        root = flattener.find(node)
        name = flattener.names[root]
        target = constants if flattener.ranks[root][0] < 0 else found
        target.setdefault(name, []).append(connection)
    for node, name in enumerate(flattener.names):
        root = flattener.find(node)
        if root != node and flattener.ranks[node][0] >= 0 and flattener.names[root] in found:
            aliases[name] = flattener.names[root]
    for leaf in flattener.instances.values():
        for pin, node in leaf.pins.items():
            leaf.pins[pin] = flattener.names[flattener.find(node)]
    supplies = {key: flattener.names[flattener.find(node)] for key, node in flattener.supplies.items()}

    used = {leaf.cell for leaf in flattener.instances.values()}
    directions = {cell: pin_directions(cells[cell]) for cell in sorted(used)}
    return Design(top, ports, flattener.instances, found, constants, aliases, supplies, directions, netlist.source)


def top_module(netlist):
    placed = {instance.cell for module in netlist.modules.values() for instance in module.instances}
    tops = [name for name in netlist.modules if name not in placed]
    if len(tops) != 1:
        listed = ", ".join(tops) or "none"
        raise NetlistError(netlist.source, None, f"the top module is not clear (modules that no other places: "
                                                 f"{listed}), so it must be named")
    return tops[0]


def check_recursion(netlist, top):
    def visit(name, stack):
        if name in stack:
            module = netlist.modules[name]
            raise NetlistError(netlist.source, module.line, f"module {name} places itself "
                                                            f"({' > '.join(stack + [name])})")
        for instance in netlist.modules[name].instances:
            if instance.cell in netlist.modules:
                visit(instance.cell, stack + [name])
    visit(top, [])


# JOIN

SPEF_DIRECTIONS = {"input": "I", "output": "O", "inout": "B"}


def join(design, spef) -> dict:
    """Every SPEF net's design net, {SPEF net: design net}, once each *CONN holds exactly the netlist's pins
    of its net with the same cells and directions and the *PORTS holds the netlist's ports. Any difference
    raises JoinError naming the net and the pin, or the port."""
    joined, differences = join_differences(design, spef)
    if differences:
        raise JoinError([text for _, text in differences])
    return joined


def join_differences(design, spef):
    """The join of every net that joins, and each difference as (SPEF net, or None for the *PORTS, text)."""
    delimiter = spef.delimiter
    places = {}           # connection name -> design net
    for net, connections in design.nets.items():
        for connection in connections:
            places[connection_name(connection, delimiter)] = net
    for value, connections in design.constants.items():
        for connection in connections:
            places[connection_name(connection, delimiter)] = value

    differences, joined = [], {}
    for port, direction in spef.ports.items():
        if port not in design.ports:
            differences.append((None, f"{spef.source}: port {port} of the *PORTS is not a port of the netlist"))
        elif SPEF_DIRECTIONS[design.ports[port]] != direction:
            differences.append((None, f"{spef.source}: port {port} is {design.ports[port]} in the netlist but "
                                      f"{direction} in the *PORTS"))
    if spef.ports:
        differences += [(None, f"{spef.source}: port {port} of the netlist is missing from the *PORTS")
                        for port in design.ports if port not in spef.ports]

    for net in spef.nets:
        where = f"{net.source or spef.source}:{net.line}: net {net.name}"
        found = design.aliases.get(net.name, net.name)
        if found not in design.nets:
            differences.append((net.name, f"{where} is not a net of the netlist"))
            continue
        if found in joined.values():
            first = next(name for name, other in joined.items() if other == found)
            differences.append((net.name, f"{where} is net {found} of the netlist, which SPEF net {first} is already"))
            continue
        joined[net.name] = found
        expected = {connection_name(connection, delimiter): connection for connection in design.nets[found]}
        for pin in net.pins:
            connection = expected.pop(pin.name, None)
            if connection is None:
                elsewhere = places.get(pin.name)
                note = f", where the netlist has it on {elsewhere}" if elsewhere else ", which the netlist lacks"
                differences.append((net.name, f"{where}: pin {pin.name} of the *CONN is not on this net in the "
                                              f"netlist{note}"))
                continue
            differences += [(net.name, text) for text in pin_differences(design, where, pin, connection)]
        for name in expected:
            differences.append((net.name, f"{where}: pin {name} of the netlist is missing from the *CONN"))
    return joined, differences


def pin_differences(design, where, pin, connection):
    if isinstance(connection, str):
        direction = SPEF_DIRECTIONS.get(design.ports[connection])
        if pin.kind != "P":
            return [f"{where}: {pin.name} is a port of the netlist but *{pin.kind} in the *CONN"]
        if pin.direction != direction:
            return [f"{where}: port {pin.name} is {design.ports[connection]} in the netlist but {pin.direction} "
                    f"in the *CONN"]
        return []
    leaf = design.instances[connection[0]]
    found = []
    if pin.kind != "I":
        found.append(f"{where}: {pin.name} is an instance pin of the netlist but *{pin.kind} in the *CONN")
    if pin.cell is not None and pin.cell != leaf.cell:
        found.append(f"{where}: pin {pin.name} is of cell {leaf.cell} in the netlist but *D {pin.cell}")
    liberty = design.cells[leaf.cell].get(connection[1])
    if SPEF_DIRECTIONS.get(liberty) != pin.direction:
        found.append(f"{where}: pin {pin.name} is {liberty} in the Liberty but {pin.direction} in the *CONN")
    return found
