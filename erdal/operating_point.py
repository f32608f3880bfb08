import argparse
import os
import re
import shutil
import subprocess
import sys

from erdal import cells, kit

VCE_MAX = 1.6
VCE_MIN = 0.3
VBE_ON = 0.6  # a transistor with less forward Vbe is taken as off
CORNERS = {
    "typ": ("hbt_typ", "res_typ", "cap_typ"),
    "slow": ("hbt_wcs", "res_wcs", "cap_wcs"),
}
CELLS = ("erdal_bias_1", "erdal_buf_1")
INSTANCES = {"erdal_bias_1": "xbias", "erdal_buf_1": "xbuf"}
DEVICE = re.compile(r"^(XQ\w*)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+npn13g2\b", re.IGNORECASE)
RESULT = re.compile(r"^OP\s+(\S+)\s+(\S+)\s+([-+\d.eE]+)\s+([-+\d.eE]+)\s*$")
TIMEOUT = 120  # seconds for one ngspice run


class OperatingPointError(RuntimeError):
    pass


def transistors(path, cell):
    """(device, collector, base, emitter) of each npn13G2 in a cell's extracted netlist."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise OperatingPointError(f"{path}: {error.strerror}") from None
    found, inside = [], False
    for line in lines:
        words = line.split()
        if words[:2] == [".subckt", cell]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            break
        elif inside:
            match = DEVICE.match(line)
            if match:
                found.append(match.groups())
    if not found:
        raise OperatingPointError(f"{path}: no npn13G2 in subcircuit {cell}")
    return found


def _node(instance, ports, net):
    """Top-level name of a net inside instance, whose ports map to top-level nets."""
    if net in ports:
        return ports[net]
    return f"{instance}.{net}"


def deck(netlists, corner, vcc, temp):
    hbt, res, cap = CORNERS[corner]
    # top-level nets are the library's port names, lower case, with VEE as ground
    ports = {cell: {port: "0" if port == "VEE" else port.lower() for port in cells.CELLS[cell]["ports"]}
             for cell in CELLS}
    lines = [
        "* erdal_buf_1 fed by erdal_bias_1, DC operating point",
        f".lib cornerHBT.lib {hbt}",
        f".lib cornerRES.lib {res}",
        f".lib cornerCAP.lib {cap}",
    ]
    lines += [f".include {os.path.abspath(netlists[cell])}" for cell in CELLS]
    lines += [
        f".temp {temp}",
        f"vcc vcc 0 {vcc}",
    ]
    lines += [f"{INSTANCES[cell]} {' '.join(ports[cell].values())} {cell}" for cell in CELLS]
    lines += [
        f"va a 0 {vcc}",
        f"van a_n 0 {vcc - 0.3:.4f}",
        ".control",
        "set noaskquit",
    ]
    prints = []
    for cell in CELLS:
        instance = INSTANCES[cell]
        for device, collector, base, emitter in transistors(netlists[cell], cell):
            c, b, e = (_node(instance, ports[cell], net) for net in (collector, base, emitter))
            name = f"{instance}.{device}"
            prints += [f"let vce = v({c}) - v({e})", f"let vbe = v({b}) - v({e})",
                       f"echo OP $state {name} $&vce $&vbe"]
    for state, (a, a_n) in (("A_high", (vcc, vcc - 0.3)), ("A_low", (vcc - 0.3, vcc))):
        lines += [f"alter va dc={a:.4f}", f"alter van dc={a_n:.4f}", "op", f"set state = {state}"]
        lines += prints
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(text):
    """Rows (state, device, vce, vbe) from ngspice's output; an unreadable OP line fails."""
    rows = []
    for line in text.splitlines():
        if not line.startswith("OP"):
            continue
        match = RESULT.match(line.strip())
        if not match:
            raise OperatingPointError(f"unreadable result line: {line.strip()}")
        state, device, vce, vbe = match.groups()
        rows.append((state, device, float(vce), float(vbe)))
    if not rows:
        raise OperatingPointError("ngspice printed no operating point")
    return rows


def judge(rows):
    """Worst Vce of each device over the states, and the rows that break the headroom rule."""
    worst = {}
    for state, device, vce, vbe in rows:
        entry = worst.setdefault(device, {"max": (vce, state), "min": None})
        if vce > entry["max"][0]:
            entry["max"] = (vce, state)
        if vbe >= VBE_ON and (entry["min"] is None or vce < entry["min"][0]):
            entry["min"] = (vce, state)
    faults = []
    for device, entry in sorted(worst.items()):
        if entry["max"][0] > VCE_MAX:
            faults.append(f"{device}: Vce {entry['max'][0]:.3f} V over {VCE_MAX} V ({entry['max'][1]})")
        if entry["min"] is not None and entry["min"][0] < VCE_MIN:
            faults.append(f"{device}: Vce {entry['min'][0]:.3f} V under {VCE_MIN} V while on ({entry['min'][1]})")
    return worst, faults


def cross_check(rows, follower="xbuf.XQ4", swing=(0.25, 0.35)):
    """Hand check on the follower Q4, whose collector is on VCC and whose base is on Q2's load.

    With A high, Q2 is off and Q4's base sits at VCC, so its Vce equals its own Vbe; with A low
    the base drops by the swing, and Vce grows by the same amount."""
    values = {state: (vce, vbe) for state, device, vce, vbe in rows if device.lower() == follower.lower()}
    if set(values) != {"a_high", "a_low"}:
        raise OperatingPointError(f"{follower} lacks a state: found {sorted(values)}")
    high_vce, high_vbe = values["a_high"]
    low_vce, _ = values["a_low"]
    faults = []
    if abs(high_vce - high_vbe) > 0.02:
        faults.append(f"{follower}: Vce {high_vce:.3f} V with A high differs from its Vbe {high_vbe:.3f} V")
    if not swing[0] <= low_vce - high_vce <= swing[1]:
        faults.append(f"{follower}: Vce rises {low_vce - high_vce:.3f} V from A high to A low, "
                      f"not the {swing[0]} to {swing[1]} V swing")
    return faults


def table(worst, title):
    lines = [title, "", "| transistor | lowest Vce while on (V) | highest Vce (V) |", "|---|---|---|"]
    for device, entry in sorted(worst.items()):
        low = f"{entry['min'][0]:.3f} ({entry['min'][1]})" if entry["min"] else "off in both states"
        lines.append(f"| {device} | {low} | {entry['max'][0]:.3f} ({entry['max'][1]}) |")
    return "\n".join(lines) + "\n"


def run(netlists, corner, vcc, temp, folder):
    os.makedirs(folder, exist_ok=True)
    shutil.copy(os.path.join(kit.kit_root(), "libs.tech", "ngspice", ".spiceinit"), folder)
    with open(os.path.join(folder, "op.sp"), "w") as handle:
        handle.write(deck(netlists, corner, vcc, temp))
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, env=environment, capture_output=True,
                                text=True, timeout=TIMEOUT)
    except FileNotFoundError:
        raise OperatingPointError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise OperatingPointError(f"ngspice did not finish within {TIMEOUT} s") from None
    with open(os.path.join(folder, "op.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^Error|error:", result.stdout + result.stderr, re.MULTILINE):
        raise OperatingPointError(f"ngspice failed (exit {result.returncode}); see {folder}/op.log")
    return parse(result.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Operating point and headroom of erdal_buf_1 fed by erdal_bias_1.")
    parser.add_argument("--extracted", default="build/extracted", help="folder of CELL.spice netlists")
    parser.add_argument("--corner", choices=sorted(CORNERS), default="typ")
    parser.add_argument("--vcc", type=float, default=3.3)
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--folder", default="build/op/typ")
    parser.add_argument("-o", "--output", help="write the table here")
    args = parser.parse_args(argv)
    netlists = {cell: os.path.join(args.extracted, f"{cell}.spice") for cell in CELLS}
    try:
        rows = run(netlists, args.corner, args.vcc, args.temp, args.folder)
        expected = sum(len(transistors(netlists[cell], cell)) for cell in CELLS) * 2
        if len(rows) != expected:
            raise OperatingPointError(f"ngspice printed {len(rows)} results, {expected} expected")
        worst, faults = judge(rows)
        faults += cross_check(rows)
    except (OperatingPointError, kit.KitError) as error:
        print(f"operating point: {error}", file=sys.stderr)
        return 1
    text = table(worst, f"Corner {args.corner}, VCC {args.vcc} V, {args.temp} C, extracted netlists")
    if args.output:
        with open(args.output, "w") as handle:
            handle.write(text)
    print(text)
    for fault in faults:
        print(f"operating point: {fault}", file=sys.stderr)
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
