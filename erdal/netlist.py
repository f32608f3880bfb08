import re

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?$", re.IGNORECASE)


class NetlistError(ValueError):
    pass


def value(text):
    """A SPICE number with an optional scale suffix, in base units."""
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"'{text}' is not a number")
    number = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return number * SCALE.get(suffix, 1.0)


class Subcircuit:
    def __init__(self, name, ports):
        self.name = name
        self.ports = ports
        self.devices = {}  # instance name without X -> (model, nets, params)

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


def read(path, name):
    """The subcircuit name from a SPICE file."""
    current = None
    found = None
    for line in read_lines(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"{path}: .subckt with no name")
            current = Subcircuit(words[1], [word for word in words[2:] if "=" not in word])
        elif keyword == ".ends":
            if current is not None and current.name == name:
                found = current
            current = None
        elif current is not None and keyword.startswith("x"):
            fields = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            if len(fields) < 2:
                raise NetlistError(f"{path}: cannot read '{line}'")
            current.devices[words[0][1:].upper()] = (fields[-1], fields[:-1], params)
        elif current is not None and not keyword.startswith("."):
            raise NetlistError(f"{path}: {current.name} has a device that is not a subcircuit: '{line}'")
    if found is None:
        raise NetlistError(f"{path}: no subcircuit {name}")
    return found
