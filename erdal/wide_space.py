import argparse
import itertools
import json
import math
import sys
from pathlib import Path

import klayout.db as db

from erdal import kit

# The rule values that the kit's run_drc.py reads
RULES_JSON = Path("libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json")
RULE = "M1.e"
KEYS = {"space": "M1_e", "width": "M1_e_w", "run": "M1_e_cr"}
LAYER = "Metal1"
DBU = 0.001
FLIPS = ("R0", "MY")


class WideSpaceError(RuntimeError):
    pass


# RULE
def read_rule(path=None):
    """Space, width and run of M1.e in um, from the kit's rule values."""
    path = Path(kit.kit_root()) / RULES_JSON if path is None else Path(path)
    try:
        rules = json.loads(path.read_text())["drc_rules"]
    except FileNotFoundError:
        raise WideSpaceError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise WideSpaceError(f"{path}: not read ({error})") from None
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise WideSpaceError(f"{path}: no drc_rules table is read ({error})") from None
    if not isinstance(rules, dict):
        raise WideSpaceError(f"{path}: drc_rules is not a table")
    rule = {}
    for name, key in KEYS.items():
        if key not in rules:
            raise WideSpaceError(f"{path}: no rule value {key}")
        value = rules[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise WideSpaceError(f"{path}: {key} = {value!r} is not a positive number")
        rule[name] = float(value)
    return rule


def describe(rule):
    return (f"Min. space beside a line wider than {rule['width']:g} um, over a run of more than "
            f"{rule['run']:g} um, is {rule['space']:g} um")


# CHECK
def violations(metal, rule):
    """Places where Metal1 stands closer than the space to a part wider than the width, over more than the run.

    The kit's deck runs the same separation with shielding, which hides a wide line beside another
    wide line, so shielding is off here. Each place is given once, as the centre of its edge pair
    in dbu, lowest y first."""
    metal = metal.merged()
    half = _dbu(rule["width"]) // 2
    wide = metal.sized(-half).sized(half)
    pairs = metal.separation_check(wide, _dbu(rule["space"]), False, db.Metrics.Projection, None,
                                   _dbu(rule["run"]) + 1, None, False)
    places = set()
    for pair in pairs.each():
        box = pair.bbox()
        places.add(((box.left + box.right) / 2, (box.bottom + box.top) / 2))
    return sorted(places, key=lambda place: (place[1], place[0]))


def where(rule, places):
    return (f"FAIL, {len(places)} of '{describe(rule)}' at "
            + ", ".join(f"({x * DBU:.3f}, {y * DBU:.3f})" for x, y in places))


def _dbu(value):
    return int(round(value / DBU))


def read_layout(path, top):
    """Layout, top cell and Metal1 of a GDS; a missing file, top cell or Metal1 fails."""
    path = Path(path)
    if not path.is_file():
        raise WideSpaceError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise WideSpaceError(f"{path}: not read ({error})") from None
    if abs(layout.dbu - DBU) > 1e-12:
        raise WideSpaceError(f"{path}: database unit {layout.dbu} um, not {DBU}")
    cell = layout.cell(top)
    if cell is None:
        raise WideSpaceError(f"{path}: no cell {top}")
    metal = metal_of(layout, cell)
    if metal.is_empty():
        raise WideSpaceError(f"{path}: {top} has no {LAYER}")
    return layout, cell, metal


def metal_of(layout, cell):
    """A cell's Metal1, flat, copied out of its layout so that it outlives the layout."""
    metal = db.Region()
    index = layout.find_layer(*kit.LAYERS[LAYER])
    if index is not None:
        metal.insert(cell.begin_shapes_rec(index))
    return metal


# ABUTMENT
def frame(layout, cell, path):
    """Width and height of a row cell's prBoundary, in dbu."""
    index = layout.find_layer(*kit.LAYERS["prBoundary"])
    box = db.Box() if index is None else cell.bbox_per_layer(index)
    if box.empty():
        raise WideSpaceError(f"{path}: {cell.name} has no prBoundary")
    if box.left != 0 or box.bottom != 0:
        raise WideSpaceError(f"{path}: the prBoundary of {cell.name} does not start at the origin")
    return box.width(), box.height()


def flipped(metal, flip, width):
    """A cell's Metal1 in a row at the origin, as drawn (R0) or mirrored about its vertical centre (MY)."""
    if flip == "R0":
        return metal.dup()
    if flip == "MY":
        return metal.transformed(db.ICplxTrans(1.0, 180.0, True, width, 0))
    raise WideSpaceError(f"no flip {flip}")


def stacked(row, height):
    """A row with its mirror above, sharing the top rail, and below, sharing the bottom rail."""
    above = row.transformed(db.ICplxTrans(1.0, 0.0, True, 0, 2 * height))
    below = row.transformed(db.ICplxTrans(1.0, 0.0, True, 0, 0))
    return row + above + below


def junctions(cells, rule):
    """Places that every ordered pair of row cells breaks, side by side in every flip and in rows
    stacked on both rails, beyond the places of either cell alone: (left, flip, right, flip, places)."""
    heights = {height for _metal, _width, height in cells.values()}
    if len(heights) != 1:
        raise WideSpaceError(f"the cells are of {len(heights)} heights, not one")
    height = heights.pop()
    alone = {(name, flip): violations(flipped(metal, flip, width), rule)
             for name, (metal, width, _height) in cells.items() for flip in FLIPS}
    results = []
    for (left, left_flip), (right, right_flip) in itertools.product(itertools.product(cells, FLIPS), repeat=2):
        left_metal, left_width, _height = cells[left]
        right_metal, right_width, _height = cells[right]
        row = flipped(left_metal, left_flip, left_width)
        row += flipped(right_metal, right_flip, right_width).transformed(db.ICplxTrans(1.0, 0.0, False, left_width, 0))
        known = alone[left, left_flip] + [(x + left_width, y) for x, y in alone[right, right_flip]]
        known = {image for x, y in known for image in ((x, y), (x, 2 * height - y), (x, -y))}
        places = [place for place in violations(stacked(row, height), rule) if place not in known]
        results.append((left, left_flip, right, right_flip, places))
    return results


# REPORT
def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Metal1 beside wide Metal1 (kit rule M1.e) in each cell, in every abutted pair and in a routed block.")
    parser.add_argument("cells", nargs="+", help="row cells, each read from GDS/CELL.gds")
    parser.add_argument("--gds", required=True, help="folder of the cells' GDS")
    parser.add_argument("--block", action="append", default=[], help="a routed block's GDS, its top cell named as the file")
    args = parser.parse_args(argv)

    failed = False
    try:
        rule = read_rule()
        print(f"{RULE}: {describe(rule)}")
        cells = {}
        for name in args.cells:
            path = Path(args.gds) / f"{name}.gds"
            layout, cell, metal = read_layout(path, name)
            width, height = frame(layout, cell, path)
            cells[name] = (metal, width, height)
            places = violations(metal, rule)
            failed |= bool(places)
            print(f"{name}: {where(rule, places) if places else 'PASS'}")

        results = junctions(cells, rule)
        for left, left_flip, right, right_flip, places in results:
            if places:
                failed = True
                print(f"abutment {left} {left_flip} | {right} {right_flip}: {where(rule, places)}")
        bad = sum(1 for *_names, places in results if places)
        print(f"abutment: {len(results)} junctions of {len(cells)} cells in {' and '.join(FLIPS)}, "
              f"rows stacked on both rails: {'PASS' if not bad else f'FAIL in {bad}'}")

        for block in args.block:
            top = Path(block).stem
            _layout, _cell, metal = read_layout(block, top)
            places = violations(metal, rule)
            failed |= bool(places)
            print(f"{top}: {where(rule, places) if places else 'PASS'}")
    except (WideSpaceError, kit.KitError) as error:
        print(f"wide space: {error}", file=sys.stderr)
        print("WIDE SPACE FAIL")
        return 1
    print("WIDE SPACE FAIL" if failed else "WIDE SPACE PASS")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
