import argparse
import os
import re
import sys
import tomllib

from erdal import cells, kit, netlist, ngspice

BIAS = "erdal_bias_1"
CLOCK_BUFFER = ("erdal_buf_1", "A", "Y")  # cell, true input, true output
RAILS = {"VCC": "vcc", "VEE": "0", "VCS": "vcs", "VBB": "vbb"}
MODELS = (("hbt", "cornerHBT.lib"), ("res", "cornerRES.lib"), ("cap", "cornerCAP.lib"))
VBE_ON = 0.6  # a transistor with less forward Vbe is taken as off
U_LOW = 0.3  # a U input is driven at VCC or this far below it
FOLLOWER_TOLERANCE = 0.02

# STIMULUS TIMING (ns)
# A step is long because the npn13G2 self-heating settles with a time constant near 10 ns; steps
# of 3 ns left up to 4 mV of Vce unsettled.
STEP = 50.0
EDGE = 0.2
SAMPLE = 0.1  # before the end of a step
TIMESTEP = 0.1

# With the default trapezoidal rule and charge tolerance, the self-heating npn13G2 stopped the
# transient with "timestep too small" when a latch switched, at typ and at slow.
OPTIONS = "method=gear chgtol=1e-18"

TIMEOUT = 300  # seconds for one ngspice run
TRANSISTOR = re.compile(r"^OP\s+(\d+)\s+(\S+)\s+(\S+)\s+(\S+)$")
OUTPUT = re.compile(r"^OUT\s+(\d+)\s+(\S+)\s+(\S+)$")


class OperatingPointError(RuntimeError):
    pass


# LIMITS FILE
def load_limits(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise OperatingPointError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise OperatingPointError(f"{path}: not readable as TOML ({error})") from None


def _tables(limits, key):
    tables = limits.get(key, [])
    if not isinstance(tables, list) or not all(isinstance(table, dict) for table in tables):
        raise OperatingPointError(f"the limits' {key} entries are not tables")
    return tables


def _number(table, key, where):
    if key not in table:
        raise OperatingPointError(f"{where} has no {key}")
    number = table[key]
    if isinstance(number, bool) or not isinstance(number, (int, float)):
        raise OperatingPointError(f"{where}: {key} = {number!r} is not a number")
    return float(number)


def corner_names(limits):
    names = [table.get("name") for table in _tables(limits, "corner")]
    if not names:
        raise OperatingPointError("the limits name no corner")
    if not all(isinstance(name, str) and re.fullmatch(r"\w+", name) for name in names):
        raise OperatingPointError(f"the limits have a corner without a name: {names}")
    return names


def corner(limits, name):
    """Supply, temperature and model sections of a corner; a model the corner does not name is typ."""
    found = [table for table in _tables(limits, "corner") if table.get("name") == name]
    if len(found) != 1:
        raise OperatingPointError(f"the limits have {len(found)} corners named {name}")
    table = found[0]
    where = f"corner {name}"
    settings = {"name": name, "vdd": _number(table, "vdd", where), "temp": _number(table, "temp", where)}
    for model, _library in MODELS:
        section = table.get(model, "typ")
        if not isinstance(section, str) or not re.fullmatch(r"\w+", section):
            raise OperatingPointError(f"{where}: {model} = {section!r} is not a model section")
        settings[model] = f"{model}_{section}"
    return settings


def _spec_row(limits, cell, figure):
    pattern = re.escape(figure).replace(r"\*", r"\w+")
    rows = [row for row in _tables(limits, "spec")
            if row.get("cell") == cell and not row.get("stretch") and re.fullmatch(pattern, str(row.get("figure")))]
    if len(rows) != 1:
        raise OperatingPointError(f"the limits have {len(rows)} rows of {cell} with figure {figure}, not one")
    return rows[0]


def vce_limits(limits, cell):
    """Lowest Vce while on and highest Vce, in V."""
    low = _spec_row(limits, cell, "headroom.*_vce_min_v")
    high = _spec_row(limits, cell, "headroom.*_vce_max_v")
    return _number(low, "min", f"spec {low.get('name')}"), _number(high, "max", f"spec {high.get('name')}")


def swing_window(limits, cell):
    """Single-ended output swing, least and greatest, in V."""
    row = _spec_row(limits, cell, "*.swing_mv")
    where = f"spec {row.get('name')}"
    return _number(row, "min", where) / 1000, _number(row, "max", where) / 1000


# NETLISTS
def read_extracted(path, cell):
    """Port order of a cell's subcircuit and (name, collector, base, emitter) of each npn13G2 in it."""
    try:
        lines = netlist.read_lines(path)
    except netlist.NetlistError as error:
        raise OperatingPointError(str(error)) from None
    ports, found, names, closed = None, [], set(), False
    for line in lines:
        words = line.split()
        if ports is None:
            if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
                ports = [word for word in words[2:] if "=" not in word]
            continue
        if words[0].lower() == ".ends":
            closed = True
            break
        if "npn13g2" not in line.lower():
            continue
        # every line that names the model must be an instance of it, or the check fails
        nodes = words[1:5]
        if (len(words) < 6 or not words[0].upper().startswith("X") or words[5].lower() != "npn13g2"
                or any("=" in word for word in nodes) or any("=" not in word for word in words[6:])):
            raise OperatingPointError(f"{path}: cannot read the npn13G2 line '{line}'")
        name = words[0].upper()
        if name in names:
            raise OperatingPointError(f"{path}: {cell} has two transistors named {name}")
        names.add(name)
        found.append((name, *nodes[:3]))
    if ports is None:
        raise OperatingPointError(f"{path}: no subcircuit {cell}")
    if not closed:
        raise OperatingPointError(f"{path}: subcircuit {cell} has no .ends")
    if not found:
        raise OperatingPointError(f"{path}: no npn13G2 in subcircuit {cell}")
    return ports, found


def schematic_transistors(path, cell):
    """Names of the npn13G2 instances in a cell's schematic netlist, without the X."""
    try:
        circuit = netlist.read(path, cell)
    except netlist.NetlistError as error:
        raise OperatingPointError(str(error)) from None
    names = {name for name, (model, _nets, _params) in circuit.devices.items() if model.lower() == "npn13g2"}
    if not names:
        raise OperatingPointError(f"{path}: no npn13G2 in subcircuit {cell}")
    return names


def match_schematic(cell, transistors, schematic):
    extracted = {name.removeprefix("X") for name, *_nodes in transistors}
    missing, extra = sorted(schematic - extracted), sorted(extracted - schematic)
    if missing or extra:
        raise OperatingPointError(
            f"{cell}: the extracted npn13G2 differ from the schematic's: "
            f"missing {' '.join(missing) or 'none'}, not in the schematic {' '.join(extra) or 'none'}")


# BENCH
def states(cell):
    """A logic cell's static states, checked against its pins."""
    entry = cells.CELLS[cell]
    if not entry.get("states"):
        raise OperatingPointError(f"{cell} has no static states to check")
    inputs, outputs = cells.true_pins(cell, "INPUT"), cells.true_pins(cell, "OUTPUT")
    for name, driven, expected in entry["states"]:
        if sorted(driven) != sorted(inputs) or sorted(expected) != sorted(outputs):
            raise OperatingPointError(f"{cell} state '{name}' must set inputs {' '.join(inputs)} "
                                      f"and outputs {' '.join(outputs)}")
        if any(value not in (0, 1) for value in (*driven.values(), *expected.values())):
            raise OperatingPointError(f"{cell} state '{name}' has a value other than 0 or 1")
        for pin in expected:
            if cells.complement(cell, pin) is None:
                raise OperatingPointError(f"{cell}: output {pin} has no complement to be judged against")
    return entry["states"]


def _instance(cell, name, nets, extracted):
    ports, transistors = extracted[cell]
    if sorted(ports) != sorted(cells.CELLS[cell]["ports"]):
        raise OperatingPointError(f"{cell}: extracted ports {' '.join(ports)} are not the library's "
                                  f"{' '.join(cells.CELLS[cell]['ports'])}")
    nets = {port: RAILS.get(port, nets.get(port)) for port in ports}
    return {"name": name, "cell": cell, "nets": nets, "transistors": transistors,
            "line": f"{name} {' '.join(nets[port] for port in ports)} {cell}"}


def plan(listed, netlists, schematics, limits):
    """Instances, sources and probes of the bench that checks the listed cells.

    netlists and schematics map each cell to its extracted and schematic netlist."""
    unknown = [cell for cell in listed if cell not in cells.CELLS]
    if unknown:
        raise OperatingPointError(f"no cell {' '.join(unknown)} in the library")
    logic = [cell for cell in dict.fromkeys(listed) if cell != BIAS]
    if not logic:
        raise OperatingPointError("no logic cell to check")
    sequences = {cell: states(cell) for cell in logic}
    steps = max(len(sequence) for sequence in sequences.values())

    needed = [BIAS, *logic]
    clocked = [cell for cell in logic
               if any(level == "L" and direction == "INPUT" for direction, level in cells.CELLS[cell]["pins"].values())]
    if clocked and CLOCK_BUFFER[0] not in needed:
        needed.append(CLOCK_BUFFER[0])
    extracted = {}
    for cell in needed:
        extracted[cell] = read_extracted(netlists[cell], cell)
        match_schematic(cell, extracted[cell][1], schematic_transistors(schematics[cell], cell))

    bench = {"steps": steps, "instances": [], "sources": [], "probes": [], "outputs": [],
             "netlists": [os.path.abspath(netlists[cell]) for cell in needed],
             "vce": {cell: vce_limits(limits, cell) for cell in dict.fromkeys(listed)},
             "swing": {cell: swing_window(limits, cell) for cell in logic},
             "legend": {cell: [sequences[cell][step][0] if step < len(sequences[cell]) else None
                               for step in range(steps)] for cell in logic}}

    bias = _instance(BIAS, "xbias", {}, extracted)
    bench["instances"].append(bias)
    if BIAS in listed:
        _probe_transistors(bench, bias, [(step, f"step {step + 1}") for step in range(steps)])

    for cell in logic:
        name = "x" + cell.removeprefix("erdal_")
        pins = cells.CELLS[cell]["pins"]
        nets = {pin: f"{name[1:]}_{pin.lower()}" for pin in pins}
        instance = _instance(cell, name, nets, extracted)
        bench["instances"].append(instance)
        sequence = sequences[cell]
        held = [sequence[min(step, len(sequence) - 1)] for step in range(steps)]
        for pin in cells.true_pins(cell, "INPUT"):
            bits = [driven[pin] for _name, driven, _expected in held]
            complement = cells.complement(cell, pin)
            if pins[pin][1] == "U":
                _drive(bench, nets[pin], nets.get(complement), bits)
                continue
            if complement is None:
                raise OperatingPointError(f"{cell}: L input {pin} has no complement for its buffer to drive")
            buffer, buffer_in, buffer_out = CLOCK_BUFFER
            buffer_pins = cells.CELLS[buffer]["pins"]
            buffer_name = f"{name}_{pin.lower()}_buffer"
            buffer_nets = {buffer_in: f"{buffer_name[1:]}_{buffer_in.lower()}",
                           cells.complement(buffer, buffer_in): f"{buffer_name[1:]}_{buffer_in.lower()}_n",
                           buffer_out: nets[pin], cells.complement(buffer, buffer_out): nets[complement]}
            buffer_nets.update({other: f"{buffer_name[1:]}_{other.lower()}"
                                for other in buffer_pins if other not in buffer_nets})
            bench["instances"].append(_instance(buffer, buffer_name, buffer_nets, extracted))
            _drive(bench, buffer_nets[buffer_in], buffer_nets[cells.complement(buffer, buffer_in)], bits)

        sampled = [(step, state[0]) for step, state in enumerate(sequence)]
        _probe_transistors(bench, instance, sampled)
        for pin in cells.true_pins(cell, "OUTPUT"):
            for step, (state, _driven, expected) in enumerate(sequence):
                bench["outputs"].append({"step": step, "probe": f"{name}.{pin}", "cell": cell, "state": state,
                                         "pin": pin, "complement": cells.complement(cell, pin), "expected": expected[pin],
                                         "nodes": (nets[pin], nets[cells.complement(cell, pin)])})
    return bench


def _drive(bench, net, complement_net, bits):
    bench["sources"].append((f"v{net}", net, bits))
    if complement_net is not None:
        bench["sources"].append((f"v{complement_net}", complement_net, [1 - bit for bit in bits]))


def _node(instance, net):
    """Top-level name of a net of an instance."""
    for port, top in instance["nets"].items():
        if port.lower() == net.lower():
            return top
    return f"{instance['name']}.{net.lower()}"


def _probe_transistors(bench, instance, sampled):
    for device, collector, base, emitter in instance["transistors"]:
        nodes = tuple(_node(instance, net) for net in (collector, base, emitter))
        for step, state in sampled:
            bench["probes"].append({"step": step, "probe": f"{instance['name']}.{device}", "cell": instance["cell"],
                                    "state": state, "device": device.removeprefix("X"), "nodes": nodes})


def _difference(a, b):
    return " - ".join(f"v({node})" if node != "0" else "0" for node in (a, b))


def _pwl(bits, vdd):
    levels = [vdd if bit else vdd - U_LOW for bit in bits]
    points = [(0.0, levels[0])]
    for step in range(1, len(levels)):
        if levels[step] != levels[step - 1]:
            points += [(step * STEP, levels[step - 1]), (step * STEP + EDGE, levels[step])]
    return "pwl(" + " ".join(f"{time:g}n {level:.4f}" for time, level in points) + ")"


def deck(bench, settings):
    lines = [f"* Erdal cells fed by {BIAS}, static states in one transient"]
    lines += [f".lib {library} {settings[model]}" for model, library in MODELS]
    lines += [f".include {path}" for path in bench["netlists"]]
    lines += [f".temp {settings['temp']:g}", f"vcc vcc 0 {settings['vdd']:g}"]
    lines += [instance["line"] for instance in bench["instances"]]
    lines += [f"{name} {net} 0 {_pwl(bits, settings['vdd'])}" for name, net, bits in bench["sources"]]
    lines += [f".options {OPTIONS}", ".control", "set noaskquit", f"tran {TIMESTEP:g}n {bench['steps'] * STEP:g}n"]

    def at(step):
        return f"at={(step + 1) * STEP - SAMPLE:g}n"

    current = None
    for probe in bench["probes"]:
        collector, base, emitter = probe["nodes"]
        if probe["probe"] != current:
            current = probe["probe"]
            lines += [f"let vce = {_difference(collector, emitter)}", f"let vbe = {_difference(base, emitter)}"]
        lines += [f"meas tran vce_at find vce {at(probe['step'])}", f"meas tran vbe_at find vbe {at(probe['step'])}",
                  f"echo OP {probe['step']} {probe['probe']} $&vce_at $&vbe_at"]
    current = None
    for output in bench["outputs"]:
        if output["probe"] != current:
            current = output["probe"]
            lines.append(f"let out = {_difference(*output['nodes'])}")
        lines += [f"meas tran out_at find out {at(output['step'])}",
                  f"echo OUT {output['step']} {output['probe']} $&out_at"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# RESULTS
def _value(text, line):
    try:
        return float(text)
    except ValueError:
        raise OperatingPointError(f"unreadable result line: {line}") from None


def parse(text, bench):
    """Transistor rows (cell, state, device, vce, vbe) and output rows (probe entry, V(true) - V(complement))."""
    printed = {}
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith(("OP", "OUT")) or line.split()[0] not in ("OP", "OUT"):
            continue
        match = TRANSISTOR.match(line) or OUTPUT.match(line)
        if not match:
            raise OperatingPointError(f"unreadable result line: {line}")
        key = (line.split()[0], int(match.group(1)), match.group(2).lower())
        if key in printed:
            raise OperatingPointError(f"ngspice printed {key[2]} twice for step {key[1] + 1}")
        printed[key] = [_value(number, line) for number in match.groups()[2:]]
    if not printed:
        raise OperatingPointError("ngspice printed no operating point")

    expected = {("OP", probe["step"], probe["probe"].lower()) for probe in bench["probes"]}
    expected |= {("OUT", output["step"], output["probe"].lower()) for output in bench["outputs"]}
    missing, extra = sorted(expected - set(printed)), sorted(set(printed) - expected)
    if missing or extra:
        first = (missing or extra)[0]
        raise OperatingPointError(f"ngspice printed {len(printed)} results, {len(expected)} expected "
                                  f"({'no' if missing else 'an unexpected'} {first[2]} at step {first[1] + 1})")
    rows = [(probe["cell"], probe["state"], probe["device"],
             *printed[("OP", probe["step"], probe["probe"].lower())]) for probe in bench["probes"]]
    outputs = [(output, printed[("OUT", output["step"], output["probe"].lower())][0]) for output in bench["outputs"]]
    return rows, outputs


def judge(rows, limits):
    """Worst Vce of each transistor over the states, and the rows that break the headroom rule.

    limits maps each cell to its lowest Vce while on and highest Vce."""
    worst = {}
    for cell, state, device, vce, vbe in rows:
        entry = worst.setdefault((cell, device), {"max": (vce, state), "min": None})
        if vce > entry["max"][0]:
            entry["max"] = (vce, state)
        if vbe >= VBE_ON and (entry["min"] is None or vce < entry["min"][0]):
            entry["min"] = (vce, state)
    faults = []
    for (cell, device), entry in worst.items():
        low, high = limits[cell]
        if entry["max"][0] > high:
            faults.append(f"{cell} {device}: Vce {entry['max'][0]:.3f} V over {high:g} V ({entry['max'][1]})")
        if entry["min"] is not None and entry["min"][0] < low:
            faults.append(f"{cell} {device}: Vce {entry['min'][0]:.3f} V under {low:g} V while on "
                          f"({entry['min'][1]})")
    return worst, faults


def check_outputs(outputs, windows):
    """Each output must be on the side its function gives, by a single-ended swing inside the window."""
    faults = []
    for output, difference in outputs:
        low, high = windows[output["cell"]]
        sign = 1 if output["expected"] else -1
        if not low <= sign * difference <= high:
            faults.append(f"{output['cell']} {output['state']}: V({output['pin']}) - V({output['complement']}) "
                          f"is {difference * 1000:.1f} mV, where {output['pin']} = {output['expected']} needs "
                          f"{sign * low * 1000:+.0f} to {sign * high * 1000:+.0f} mV")
    return faults


def cross_check(rows, swing, cell="erdal_buf_1", follower="Q4"):
    """Hand check on the follower Q4, whose collector is on VCC and whose base is on Q2's load.

    With A high, Q2 is off and Q4's base sits at VCC, so its Vce equals its own Vbe; with A low
    the base drops by the swing, and Vce grows by the same amount."""
    values = {state: (vce, vbe) for row_cell, state, device, vce, vbe in rows
              if row_cell == cell and device == follower}
    if set(values) != {"A=1", "A=0"}:
        raise OperatingPointError(f"{cell} {follower} lacks a state: found {sorted(values)}")
    high_vce, high_vbe = values["A=1"]
    low_vce, _ = values["A=0"]
    faults = []
    if abs(high_vce - high_vbe) > FOLLOWER_TOLERANCE:
        faults.append(f"{cell} {follower}: Vce {high_vce:.3f} V with A high differs from its Vbe {high_vbe:.3f} V")
    if not swing[0] <= low_vce - high_vce <= swing[1]:
        faults.append(f"{cell} {follower}: Vce rises {low_vce - high_vce:.3f} V from A high to A low, "
                      f"not the {swing[0]:g} to {swing[1]:g} V swing")
    return faults


def _natural(text):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", text)]


def table(worst, bench, settings):
    models = ", ".join(settings[model] for model, _library in MODELS)
    lines = [f"Corner {settings['name']}: VCC {settings['vdd']:g} V, {settings['temp']:g} °C, "
             f"models {models}, extracted netlists", "",
             "| cell | transistor | lowest Vce while on (V) | highest Vce (V) |", "|---|---|---|---|"]
    order = list(bench["vce"])
    for (cell, device), entry in sorted(worst.items(), key=lambda item: (order.index(item[0][0]),
                                                                          _natural(item[0][1]))):
        low = f"{entry['min'][0]:.3f} ({entry['min'][1]})" if entry["min"] else "off in every state"
        lines.append(f"| {cell} | {device} | {low} | {entry['max'][0]:.3f} ({entry['max'][1]}) |")
    legend = bench["legend"]
    lines += ["", "| step | " + " | ".join(legend) + " |", "|---" * (len(legend) + 1) + "|"]
    for step in range(bench["steps"]):
        lines.append(f"| {step + 1} | " + " | ".join(legend[cell][step] or "held" for cell in legend) + " |")
    return "\n".join(lines) + "\n"


# NGSPICE
def run(text, folder):
    try:
        code, output = ngspice.run(text, folder, "op", TIMEOUT)
    except ngspice.NgspiceError as error:
        raise OperatingPointError(str(error)) from None
    if code != 0 or re.search(r"^Error|error:|failed!", output, re.MULTILINE):
        raise OperatingPointError(f"ngspice failed (exit {code}); see {folder}/op.log")
    return output


def check_corner(bench, settings, folder):
    """Table text and faults of one corner."""
    rows, outputs = parse(run(deck(bench, settings), os.path.join(folder, settings["name"])), bench)
    worst, faults = judge(rows, bench["vce"])
    faults += check_outputs(outputs, bench["swing"])
    if "erdal_buf_1" in bench["swing"]:
        faults += cross_check(rows, bench["swing"]["erdal_buf_1"])
    return table(worst, bench, settings), faults


def main(argv=None):
    parser = argparse.ArgumentParser(description="Operating point and headroom of logic cells fed by erdal_bias_1.")
    parser.add_argument("cells", nargs="+", help="cells to check; erdal_bias_1 feeds them in any case")
    parser.add_argument("--limits", default="signoff/erdal.limits.toml", help="corners and spec rows")
    parser.add_argument("--corner", action="append", help="one corner of the limits (default: every corner)")
    parser.add_argument("--extracted", default="build/extracted", help="folder of extracted CELL.spice netlists")
    parser.add_argument("--schematics", default="cells", help="folder of schematic CELL.spice netlists")
    parser.add_argument("--folder", default="build/op", help="writes CORNER.md here and runs in CORNER/")
    args = parser.parse_args(argv)
    names = set(args.cells) | {BIAS, CLOCK_BUFFER[0]}
    netlists = {cell: os.path.join(args.extracted, f"{cell}.spice") for cell in names}
    schematics = {cell: os.path.join(args.schematics, f"{cell}.spice") for cell in names}
    faults = []
    try:
        limits = load_limits(args.limits)
        bench = plan(args.cells, netlists, schematics, limits)
        for name in args.corner or corner_names(limits):
            text, found = check_corner(bench, corner(limits, name), args.folder)
            with open(os.path.join(args.folder, f"{name}.md"), "w") as handle:
                handle.write(text)
            print(text)
            faults += [f"{name}: {fault}" for fault in found]
    except (OperatingPointError, kit.KitError) as error:
        print(f"operating point: {error}", file=sys.stderr)
        return 1
    for fault in faults:
        print(f"operating point: {fault}", file=sys.stderr)
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
