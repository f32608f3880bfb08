import re
from decimal import Decimal

PUNCTUATION = ":;(){},"
NUMBER = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")


class LibertyError(ValueError):
    pass


class Attribute:
    def __init__(self, name, value, line, complex_form):
        self.name = name
        self.value = value  # text, or a list of texts for the complex form
        self.line = line
        self.complex_form = complex_form


class Group:
    def __init__(self, kind, names, path, line):
        self.kind = kind
        self.names = names
        self.path = path
        self.line = line
        self.attributes = []
        self.groups = []

    @property
    def name(self):
        return self.names[0] if self.names else ""

    @property
    def where(self):
        return f"{self.path}:{self.line}"

    def _one(self, name, complex_form):
        found = [attribute for attribute in self.attributes if attribute.name == name]
        if not found:
            return None
        if len(found) > 1:
            raise LibertyError(f"{self.path}:{found[1].line}: {name} is given twice in {self.kind} ({self.name})")
        if found[0].complex_form != complex_form:
            form = "a complex" if found[0].complex_form else "a simple"
            raise LibertyError(f"{self.path}:{found[0].line}: {name} is {form} attribute here")
        return found[0]

    def has(self, name):
        return any(attribute.name == name for attribute in self.attributes)

    def simple(self, name, default=None):
        attribute = self._one(name, complex_form=False)
        if attribute is None:
            if default is not None:
                return default
            raise LibertyError(f"{self.where}: {self.kind} ({self.name}) has no {name}")
        return attribute.value

    def complex(self, name):
        attribute = self._one(name, complex_form=True)
        if attribute is None:
            raise LibertyError(f"{self.where}: {self.kind} ({self.name}) has no {name}")
        return attribute.value

    def line_of(self, name):
        for attribute in self.attributes:
            if attribute.name == name:
                return attribute.line
        return self.line

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def child(self, kind, name):
        found = [group for group in self.groups if group.kind == kind and group.name == name]
        if not found:
            raise LibertyError(f"{self.where}: {self.kind} ({self.name}) has no {kind} ({name})")
        if len(found) > 1:
            raise LibertyError(f"{found[1].where}: {kind} ({name}) is given twice")
        return found[0]


def _tokens(text, path):
    """Words, strings and punctuation, each with its line."""
    tokens = []
    line = 1
    position = 0
    end = len(text)
    while position < end:
        character = text[position]
        if character == "\n":
            line += 1
            position += 1
        elif character.isspace():
            position += 1
        elif character == "\\":
            # A backslash continues the line, with nothing but blanks after it.
            rest = text.find("\n", position)
            if rest < 0 or text[position + 1:rest].strip():
                raise LibertyError(f"{path}:{line}: a backslash that does not end the line")
            line += 1
            position = rest + 1
        elif text.startswith("/*", position):
            close = text.find("*/", position + 2)
            if close < 0:
                raise LibertyError(f"{path}:{line}: a comment that is never closed")
            line += text.count("\n", position, close)
            position = close + 2
        elif character == '"':
            start_line = line
            pieces = []
            position += 1
            while True:
                if position >= end:
                    raise LibertyError(f"{path}:{start_line}: a string that is never closed")
                character = text[position]
                if character == '"':
                    position += 1
                    break
                if character == "\\" and text[position + 1:position + 2] == "\n":
                    line += 1
                    position += 2
                    continue
                if character == "\n":
                    raise LibertyError(f"{path}:{start_line}: a string runs past the end of its line")
                pieces.append(character)
                position += 1
            tokens.append(("string", "".join(pieces), start_line))
        elif character in PUNCTUATION:
            tokens.append((character, character, line))
            position += 1
        else:
            start = position
            while position < end and not text[position].isspace() and text[position] not in PUNCTUATION + '"\\':
                if text.startswith("/*", position):
                    break
                position += 1
            tokens.append(("word", text[start:position], line))
    return tokens


class _Parser:
    def __init__(self, tokens, path):
        self.tokens = tokens
        self.path = path
        self.position = 0

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self, kind, what):
        token = self.peek()
        if token is None:
            last = self.tokens[-1][2] if self.tokens else 1
            raise LibertyError(f"{self.path}:{last}: the file ends where {what} is expected")
        if token[0] != kind:
            raise LibertyError(f"{self.path}:{token[2]}: '{token[1]}' where {what} is expected")
        self.position += 1
        return token

    def value(self):
        return self.take_any(("word", "string"), "a value")[1]

    def arguments(self):
        self.take("(", "'('")
        values = []
        if self.peek() is not None and self.peek()[0] == ")":
            self.position += 1
            return values
        while True:
            values.append(self.value())
            token = self.take_any((",", ")"), "',' or ')'")
            if token[0] == ")":
                return values

    def take_any(self, kinds, what):
        token = self.peek()
        if token is None or token[0] not in kinds:
            return self.take(kinds[0], what)
        self.position += 1
        return token

    def statement(self, parent):
        name = self.take("word", "an attribute or a group")
        token = self.peek()
        if token is not None and token[0] == ":":
            self.position += 1
            value = self.value()
            self.take(";", f"';' after {name[1]}")
            parent.attributes.append(Attribute(name[1], value, name[2], complex_form=False))
            return
        arguments = self.arguments()
        token = self.take_any((";", "{"), f"';' or '{{' after {name[1]} (...)")
        if token[0] == ";":
            parent.attributes.append(Attribute(name[1], arguments, name[2], complex_form=True))
            return
        group = Group(name[1], arguments, self.path, name[2])
        self.body(group)
        parent.groups.append(group)

    def body(self, group):
        while True:
            token = self.peek()
            if token is None:
                raise LibertyError(f"{self.path}:{group.line}: {group.kind} ({group.name}) is never closed")
            if token[0] == "}":
                self.position += 1
                return
            self.statement(group)


def parse(text, path="<text>"):
    """The library group of a Liberty text."""
    parser = _Parser(_tokens(text, path), path)
    top = Group("", [], path, 1)
    parser.statement(top)
    if not top.groups or top.groups[0].kind != "library":
        raise LibertyError(f"{path}:1: the file does not start with a library group")
    leftover = parser.peek()
    if leftover is not None:
        raise LibertyError(f"{path}:{leftover[2]}: '{leftover[1]}' after the end of the library")
    return top.groups[0]


def read(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise LibertyError(f"{path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise LibertyError(f"{path}: not a text file") from None
    return parse(text, str(path))


def numbers(text, where):
    """The numbers of a comma-separated list such as "5, 12, 30"."""
    items = [item.strip() for item in text.split(",")]
    if not all(NUMBER.match(item) for item in items):
        raise LibertyError(f"{where}: '{text}' is not a list of numbers")
    return [Decimal(item) for item in items]


# UNITS

PREFIXES = {"f": Decimal("1e-15"), "p": Decimal("1e-12"), "n": Decimal("1e-9"), "u": Decimal("1e-6"),
            "m": Decimal("1e-3"), "": Decimal(1), "k": Decimal("1e3")}
SYMBOLS = {"time": "s", "capacitance": "f", "power": "w", "voltage": "v"}
UNIT = re.compile(r"^\s*(\d+(?:\.\d*)?)\s*([fpnumk]?)([a-zA-Z]+)\s*$")


def scale(text, quantity, where="unit"):
    """Seconds, farads, watts or volts in one unit such as "1ns", "1pW" or "1 pf"."""
    match = UNIT.match(text)
    # the prefix keeps its case (m is milli), the symbol may take either
    if not match or match.group(3).lower() != SYMBOLS[quantity] or Decimal(match.group(1)) == 0:
        raise LibertyError(f"{where}: '{text}' is not a unit of {quantity} that is read")
    return float(Decimal(match.group(1)) * PREFIXES[match.group(2)])


def units(library):
    """SI scale of the library's time, capacitance, leakage power and internal energy.

    Liberty gives internal power as energy in the capacitive load unit times the voltage unit squared."""
    def where(name):
        return f"{library.path}:{library.line_of(name)}"

    load = library.complex("capacitive_load_unit")
    if len(load) != 2:
        raise LibertyError(f"{where('capacitive_load_unit')}: capacitive_load_unit must be (number, ff or pf)")
    capacitance = scale(f"{load[0]}{load[1].strip()}", "capacitance", where("capacitive_load_unit"))
    volts = scale(library.simple("voltage_unit"), "voltage", where("voltage_unit"))
    return {
        "time": scale(library.simple("time_unit"), "time", where("time_unit")),
        "capacitance": capacitance,
        "leakage": scale(library.simple("leakage_power_unit"), "power", where("leakage_power_unit")),
        "energy": capacitance * volts * volts,
    }
