import re
from dataclasses import dataclass, field

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?$", re.IGNORECASE)

# ELEMENT KINDS
# A schematic holds kit subcircuits only, because the layout draws nothing else. An extraction adds
# its wiring capacitors and the resistors that tie floating nets down.
SCHEMATIC = "X"
EXTRACTED = "XRC"
KINDS = {"X": "a subcircuit", "R": "a resistor", "C": "a capacitor", "L": "an inductor"}
TWO_TERMINAL = "RCL"
TIE_DOWN = 1e12  # ohm; signoff's ties of floating nets are 1e15


class NetlistError(ValueError):
    def __init__(self, message, line=None):
        super().__init__(message)
        self.line = line  # the element line that could not be read, if any


def value(text):
    """A SPICE number with an optional scale suffix, in base units."""
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"'{text}' is not a number")
    number = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return number * SCALE.get(suffix, 1.0)


@dataclass(frozen=True)
class Element:
    name: str  # as written, with its letter
    nets: tuple
    model: str = None  # subcircuit of an X instance
    value: float = None  # of a two-terminal element, in base units
    params: dict = field(default_factory=dict)  # as written, in order
    line: str = field(default="", compare=False, repr=False)

    @property
    def kind(self):
        return self.name[0].upper()


class Subcircuit:
    def __init__(self, name, ports):
        self.name = name
        self.ports = ports
        self.elements = []  # in netlist order
        self.devices = {}  # X instances by name without X -> (model, nets, params)

    def add(self, element):
        if element.name.upper() in (other.name.upper() for other in self.elements):
            raise NetlistError(f"{self.name} has two elements named {element.name}")
        self.elements.append(element)
        if element.kind == "X":
            self.devices[element.name[1:].upper()] = (element.model, list(element.nets), dict(element.params))

    def net_nodes(self, port):
        """A net's nodes: the port and every node that its wire resistors join to it.

        signoff ties a floating net to ground through TIE_DOWN ohm or more, which joins no net."""
        nodes, frontier = {port}, [port]
        wires = [element for element in self.elements if element.kind == "R" and element.value < TIE_DOWN]
        while frontier:
            node = frontier.pop()
            for element in wires:
                if node in element.nets:
                    for other in element.nets:
                        if other not in nodes:
                            nodes.add(other)
                            frontier.append(other)
        return nodes

    def instances(self, model):
        """X instances of a model, in netlist order, the model's name in any case."""
        return [element for element in self.elements if element.kind == "X" and element.model.lower() == model.lower()]

    def device(self, name):
        if name not in self.devices:
            raise NetlistError(f"{self.name} has no device {name}")
        return self.devices[name]

    def size_um(self, name, param):
        """A device parameter in um (w, l) or as a plain number (Nx)."""
        model, _nets, params = self.device(name)
        if param not in params:
            raise NetlistError(f"{self.name}: {name} ({model}) has no parameter {param}")
        number = value(params[param])
        return round(number * 1e6, 4) if param in ("w", "l") else number


def _logical_lines(text):
    """Lines with comments dropped and continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line comes first")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_lines(path):
    """Logical lines of a SPICE file."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"{path}: {error.strerror}") from None
    try:
        return _logical_lines(text)
    except NetlistError as error:
        raise NetlistError(f"{path}: {error}") from None


def element(line):
    """An element line: nets, then the model of an X instance or the value of a two-terminal element,
    then key=value parameters only."""
    words = line.split()
    kind = words[0][0].upper()
    positional = []
    for index, word in enumerate(words[1:], 1):
        if "=" in word:
            break
        positional.append(word)
    else:
        index = len(words)
    params = words[index:]
    if any("=" not in word or word.startswith("=") or word.endswith("=") for word in params):
        raise NetlistError(f"cannot read '{line}'", line)
    params = dict(word.split("=", 1) for word in params)
    if kind == "X":
        if len(positional) < 2:
            raise NetlistError(f"cannot read '{line}'", line)
        return Element(words[0], tuple(positional[:-1]), model=positional[-1], params=params, line=line)
    if kind in TWO_TERMINAL:
        if len(positional) != 3:
            raise NetlistError(f"cannot read '{line}'", line)
        try:
            number = value(positional[2])
        except NetlistError:
            raise NetlistError(f"cannot read '{line}'", line) from None
        return Element(words[0], tuple(positional[:2]), value=number, params=params, line=line)
    raise NetlistError(f"cannot read '{line}'", line)


def read(path, name, kinds=SCHEMATIC):
    """The subcircuit name from a SPICE file, which must define it once; an element of a kind other
    than kinds fails."""
    found, current, closed = [], None, False
    for line in read_lines(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"{path}: .subckt with no name")
            if current is not None:
                raise NetlistError(f"{path}: .subckt {words[1]} inside subcircuit {current.name}")
            if words[1] == name:
                current = Subcircuit(name, [word for word in words[2:] if "=" not in word])
                found.append(current)
        elif keyword == ".ends":
            closed = closed or current is not None
            current = None
        elif current is None or keyword.startswith("."):
            continue
        elif keyword[0].upper() not in kinds:
            names = [KINDS[kind] for kind in kinds]
            described = " or ".join([", ".join(names[:-1]), names[-1]] if len(names) > 1 else names)
            raise NetlistError(f"{path}: {name} has a device that is not {described}: '{line}'", line)
        else:
            try:
                current.add(element(line))
            except NetlistError as error:
                raise NetlistError(f"{path}: {error}", error.line) from None
    if not found:
        raise NetlistError(f"{path}: no subcircuit {name}")
    if len(found) > 1:
        raise NetlistError(f"{path}: {len(found)} subcircuits {name}, not one")
    if current is not None or not closed:
        raise NetlistError(f"{path}: subcircuit {name} has no .ends")
    return found[0]
