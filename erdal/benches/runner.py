import math
import os
import re
from dataclasses import dataclass

from erdal import netlist, ngspice

RESULT = "RESULT"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Run:
    """One run of a command bench, as signoff sets it up."""
    corner: str
    temp: float
    vdd: float
    folder: str
    header: str
    netlist: str


def _required(environment, name):
    value = environment.get(name)
    if not value:
        raise BenchError(f"{name} is not set; a command bench runs under signoff")
    return value


def _float(environment, name):
    text = _required(environment, name)
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{name} = '{text}' is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{name} = '{text}' is not a finite number")
    return value


def from_environment(environment=None):
    environment = os.environ if environment is None else environment
    run = Run(corner=_required(environment, "SIGNOFF_CORNER"), temp=_float(environment, "SIGNOFF_TEMP"),
              vdd=_float(environment, "SIGNOFF_VDD"), folder=_required(environment, "SIGNOFF_DIR"),
              header=_required(environment, "SIGNOFF_HEADER"), netlist=_required(environment, "SIGNOFF_NETLIST"))
    for path in (run.header, run.netlist):
        if not os.path.isfile(path):
            raise BenchError(f"{path}: no such file")
    return run


# NETLISTS
def subcircuit_ports(path, cell, expected):
    """Port order of a cell's subcircuit in a netlist, which must hold exactly the expected ports."""
    try:
        ports = netlist.read(path, cell, netlist.EXTRACTED).ports
    except netlist.NetlistError as error:
        raise BenchError(str(error)) from None
    if sorted(ports) != sorted(expected):
        raise BenchError(f"{path}: {cell} has ports {' '.join(ports)}, not {' '.join(expected)}")
    return ports


# DECKS
def deck(title, run, body, control):
    """An ngspice deck on the run's header and netlist, with a control block."""
    lines = [f"* {title}", f".include {run.header}", f".include {run.netlist}", *body,
             ".control", "set noaskquit", *control, "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def report(names):
    """Control lines that print each vector as one RESULT line."""
    return [f"echo {RESULT} {name} $&{name}" for name in names]


# NGSPICE
def check_output(text, name):
    """The one output check of every ngspice run, which excuses nothing for a bench."""
    try:
        ngspice.check(text, name)
    except ngspice.NgspiceError as error:
        raise BenchError(str(error)) from None


def simulate(text, folder, name, timeout=ngspice.TIMEOUT):
    """Runs a deck as folder/name.sp with one thread; returns what ngspice printed."""
    try:
        return ngspice.simulate(text, folder, name, timeout)
    except ngspice.NgspiceError as error:
        raise BenchError(str(error)) from None


def results(text, names):
    """The RESULT values of a run, each printed exactly once as a finite number."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != RESULT:
            continue
        if len(words) != 3 or not re.fullmatch(NUMBER, words[2]):
            raise BenchError(f"unreadable result line: '{line.strip()}'")
        if words[1] in found:
            raise BenchError(f"{words[1]} was printed twice")
        value = float(words[2])
        if not math.isfinite(value):
            raise BenchError(f"{words[1]} is not a finite number: '{line.strip()}'")
        found[words[1]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"ngspice printed no {', '.join(missing)}")
    return found


def figure_lines(figures):
    """Figures as signoff reads them, one 'name = number' line each, from a dict or from (name, value)
    pairs, where a name may come more than once."""
    lines = []
    for name, value in figures.items() if isinstance(figures, dict) else figures:
        if not math.isfinite(value):
            raise BenchError(f"figure {name} is {value}")
        lines.append(f"{name} = {value:.6g}")
    return lines
