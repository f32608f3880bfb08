import importlib
import os
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import CASES, DRAWN, ROOT
from erdal import kit, lef, netlist, tile
from erdal.cells import CELLS, directions
from erdal.layout.__main__ import main
from erdal.layout import draw
from erdal.layout.draw import Cell, LayoutError


def labelled_pins(path, layer):
    """net -> pin box in um, for each label on layer (Metal1, Metal2)."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    shapes = list(db.Region(top.begin_shapes_rec(layout.layer(*kit.LAYERS[f"{layer}.pin"]))).merged().each())
    pins = {}
    for text in top.shapes(layout.layer(*kit.LAYERS[f"{layer}.text"])).each():
        point = text.text.trans.disp
        boxes = [shape.bbox() for shape in shapes if shape.inside(db.Point(point.x, point.y))]
        assert len(boxes) == 1, f"label {text.text.string} on {len(boxes)} pin shapes"
        pins[text.text.string] = boxes[0].to_dtype(layout.dbu)
    return pins


def track(box):
    return round((box.center().x - tile.PIN_OFFSET) / tile.SITE_WIDTH)


@pytest.fixture(scope="module", params=DRAWN)
def drawn(request, drawn_gds):
    return request.param, drawn_gds(request.param)


def test_drawn_cells_include_the_first_two():
    assert {"erdal_bias_1", "erdal_buf_1"} <= set(DRAWN)


def test_signal_pins_on_metal2_and_rails_on_metal1(drawn):
    cell, gds = drawn
    assert set(labelled_pins(gds, "Metal2")) == set(CELLS[cell]["pins"])
    assert set(labelled_pins(gds, "Metal1")) == {"VCC", "VEE", "VCS", "VBB"}


def test_signal_pins_on_tracks(drawn):
    _cell, gds = drawn
    for net, box in labelled_pins(gds, "Metal2").items():
        assert tile.on_pin_track(box.center().x), f"{net} at x {box.center().x} is off its track"
        assert box.width() == pytest.approx(tile.PIN_WIDTH), net


def test_complements_on_adjacent_tracks(drawn):
    cell, gds = drawn
    pins = labelled_pins(gds, "Metal2")
    pairs = [(net, f"{net}_N") for net in CELLS[cell]["pins"] if f"{net}_N" in CELLS[cell]["pins"]]
    for true, complement in pairs:
        assert abs(track(pins[true]) - track(pins[complement])) == 1, (true, complement)


def test_buf_pins_on_their_tracks(drawn_gds):
    pins = labelled_pins(drawn_gds("erdal_buf_1"), "Metal2")
    assert {net: track(box) for net, box in pins.items()} == {"A_N": 29, "A": 30, "Y": 31, "Y_N": 32}


def test_or2_pins_on_their_tracks(drawn_gds):
    pins = labelled_pins(drawn_gds("erdal_or2_1"), "Metal2")
    assert {net: track(box) for net, box in pins.items()} == {"Y": 13, "Y_N": 14, "A": 27, "B": 28}


def test_dbuf_pins_on_their_tracks(drawn_gds):
    pins = labelled_pins(drawn_gds("erdal_dbuf_1"), "Metal2")
    assert {net: track(box) for net, box in pins.items()} == {"A": 39, "Y": 69, "Y_N": 70}


def test_latch_pins_on_their_tracks(drawn_gds):
    pins = labelled_pins(drawn_gds("erdal_latch_1"), "Metal2")
    assert {net: track(box) for net, box in pins.items()} == {
        "Q_N": 27, "Q": 28, "D": 41, "D_N": 42, "CLK": 69, "CLK_N": 70}


@pytest.mark.parametrize("cell, sites", [
    ("erdal_bias_1", 57), ("erdal_buf_1", 76), ("erdal_or2_1", 57), ("erdal_latch_1", 98), ("erdal_dbuf_1", 98)])
def test_width_whole_sites(drawn_gds, cell, sites):
    layout = db.Layout()
    layout.read(str(drawn_gds(cell)))
    top = layout.top_cell()
    boundary = db.Region(top.begin_shapes_rec(layout.layer(*kit.LAYERS["prBoundary"]))).bbox().to_dtype(layout.dbu)
    assert (boundary.left, boundary.bottom) == (0, 0)
    assert boundary.height() == pytest.approx(tile.HEIGHT)
    assert tile.width_in_sites(round(boundary.width(), 3)) == sites


# REFERENCE BASE ON VBB
@pytest.fixture
def reference(pcells):
    cell = Cell("probe", 28, netlist.read(ROOT / "cells" / "erdal_or2_1.spice", "erdal_or2_1"))
    return cell, cell.npn("Q3", tile.NPN_PITCH * 1.5)


def metal2_at(cell, x, y):
    region = db.Region(cell.top.begin_shapes_rec(cell.layer("Metal2")))
    return not region.interacting(db.Region(db.Box(round(x * 1000), round(y * 1000), round(x * 1000) + 1,
                                                   round(y * 1000) + 1))).is_empty()


@pytest.mark.parametrize("side", ["left", "right"])
def test_vbb_drop_clear_of_the_core_reaches_the_rail(reference, side):
    cell, transistor = reference
    base = transistor.pin("B")
    x = base.x0 - 0.305 if side == "left" else base.x1 + 0.305
    cell.base_on_vbb(transistor, x)
    vbb, _width = tile.rail("VBB")
    assert metal2_at(cell, x, vbb) and metal2_at(cell, x, base.cy)


@pytest.mark.parametrize("side", ["left", "right"])
def test_vbb_drop_under_the_core_is_refused(reference, side):
    cell, transistor = reference
    base = transistor.pin("B")
    x = base.x0 - 0.295 if side == "left" else base.x1 + 0.295
    with pytest.raises(LayoutError, match="under its core"):
        cell.base_on_vbb(transistor, x)


# CLI
def run(netlist, output, capsys):
    code = main(["erdal_buf_1", "--netlist", str(netlist), "-o", str(output)])
    return code, capsys.readouterr().err


def test_cli_writes_the_buf_of_the_committed_lef(pcells, tmp_path, capsys):
    code, err = run(ROOT / "cells" / "erdal_buf_1.spice", tmp_path / "erdal_buf_1.gds", capsys)
    assert (code, err) == (0, "")
    text = lef.cell_lef(str(tmp_path / "erdal_buf_1.gds"), directions("erdal_buf_1"), "erdal_buf_1")
    assert text == (ROOT / "lef" / "erdal_buf_1.lef").read_text()


@pytest.mark.parametrize("case, message", [
    ("erdal_buf_1_ports_swapped.spice", "ports A_N A Y Y_N VCC VEE VCS VBB are not the library's A A_N Y Y_N"),
    ("erdal_buf_1_no_re.spice", "erdal_buf_1 has no device R_E"),
    ("erdal_buf_1_garbled_width.spice", "'2x' is not a number"),
])
def test_cli_rejects_a_bad_netlist(pcells, tmp_path, capsys, case, message):
    code, err = run(CASES / case, tmp_path / "out.gds", capsys)
    assert code == 1
    assert err.startswith("layout: ")
    assert message in err
    assert not (tmp_path / "out.gds").exists()


def test_cli_rejects_missing_netlist(tmp_path, capsys):
    code, err = run(tmp_path / "absent.spice", tmp_path / "out.gds", capsys)
    assert code == 1
    assert "absent.spice: No such file" in err


# SHARED ROUTINES
def psd_box(cell):
    return db.Region(cell.top.begin_shapes_rec(cell.layer("pSD"))).merged().bbox().to_dtype(cell.layout.dbu)


@pytest.mark.parametrize("x, left, right", [(10.9, 7.55, 14.4), (3.5, 0.0, 6.85)])
def test_ring_to_side_fills_the_gap_to_the_nearer_side(pcells, x, left, right):
    cell = Cell("erdal_rings", 30)
    transistor = cell.device("Q", "npn13G2", {"Nx": 1}, x, tile.TRANSISTOR_Y)
    cell.ring_to_side(transistor)
    box = psd_box(cell)
    assert (box.left, box.right) == (pytest.approx(left), pytest.approx(right))
    assert (box.bottom, box.top) == (pytest.approx(transistor.bbox.y0), pytest.approx(transistor.bbox.y1))


def test_ring_to_side_leaves_a_ring_on_the_side_alone(pcells):
    cell = Cell("erdal_rings", 14)
    transistor = cell.device("Q", "npn13G2", {"Nx": 1}, 3.35, tile.TRANSISTOR_Y)
    before = cell.top.shapes(cell.layer("pSD")).size()
    cell.ring_to_side(transistor)
    assert cell.top.shapes(cell.layer("pSD")).size() == before


def test_emitter_bus_spans_the_pads_and_runs_on(pcells):
    cell = Cell("erdal_bus", 30)
    left = cell.device("Q1", "npn13G2", {"Nx": 1}, 3.35, tile.TRANSISTOR_Y)
    right = cell.device("Q2", "npn13G2", {"Nx": 1}, 10.05, tile.TRANSISTOR_Y)
    bus = cell.emitter_bus((right, left), 0.9, x1=12.0)
    assert (bus.x0, bus.x1) == (pytest.approx(3.35), pytest.approx(12.0))
    assert bus.cy == pytest.approx(left.pin("E", "Metal2").cy)


def test_emitter_bus_refuses_emitters_off_one_line(pcells):
    cell = Cell("erdal_bus", 30)
    left = cell.device("Q1", "npn13G2", {"Nx": 1}, 3.35, tile.TRANSISTOR_Y)
    right = cell.device("Q2", "npn13G2", {"Nx": 1}, 10.05, tile.TRANSISTOR_Y + 0.42)
    with pytest.raises(LayoutError, match="not on one line"):
        cell.emitter_bus((left, right), 0.9)


# WIRES FOR A STAGE'S CURRENT
def metal1(cell):
    return db.Region(cell.top.begin_shapes_rec(cell.layer("Metal1"))).merged()


def covered(region, box):
    """Whether a box in um lies wholly under a region."""
    target = db.Region(db.Box(round(box.x0 * 1000), round(box.y0 * 1000), round(box.x1 * 1000), round(box.y1 * 1000)))
    return (target - region).is_empty()


@pytest.mark.parametrize("cell", DRAWN)
def test_every_collector_bar_lies_under_a_plate(pcells, cell):
    circuit = netlist.read(ROOT / "cells" / f"{cell}.spice", cell)
    built = importlib.import_module(f"erdal.layout.{cell}").build(circuit)
    region = metal1(built)
    transistors = [device for name, device in built.devices.items() if name.startswith("Q")]
    assert transistors
    for transistor in transistors:
        bar = transistor.pin("C")
        plate = draw.Box(bar.x0, bar.y0, bar.x1, bar.y1 + draw.PLATE_RISE)
        assert covered(region, plate), f"{cell} {transistor.name}: collector bar {bar} has no plate over it"


@pytest.fixture
def load(pcells):
    cell = Cell("probe", 20, netlist.read(ROOT / "cells" / "erdal_buf_1.spice", "erdal_buf_1"))
    return cell, cell.resistor("R_L1", tile.UPPER_ROW_Y, "L", 5.0)


@pytest.mark.parametrize("net", ["VCC", "VEE"])
def test_a_strap_carries_a_stage_current_from_its_whole_head(load, net):
    # 1.19 mA is the largest tail current of the headroom runs on the schematics (typ, 3.465 V, 125 C).
    cell, resistor = load
    head = resistor.pin("L")
    cell.to_rail(head, net)
    rail_y, _width = tile.rail(net)
    half = 1.19 / tile.METAL1_MA_PER_UM / 2
    assert covered(metal1(cell), draw.Box(head.cx - half, min(head.y0, rail_y), head.cx + half, max(head.y1, rail_y)))


@pytest.mark.parametrize("offset", [-0.56, 0.56])
def test_a_riser_that_leaves_part_of_its_head_bare_is_refused(load, offset):
    # A 1.4 um riser covers a 0.3 um head from 0.55 um off its centre; 0.56 um leaves 0.01 um bare.
    cell, resistor = load
    head = resistor.pin("L")
    with pytest.raises(LayoutError, match="does not cover the head"):
        cell.riser(head, tile.TRANSISTOR_Y, head.cx + offset)
    cell.riser(head, tile.TRANSISTOR_Y, head.cx + offset * 0.55 / 0.56)


@pytest.mark.parametrize("width, columns, cuts", [("2u", 1, 5), ("1u", 1, 2), ("1u", 2, 4)])
def test_head_vias_fill_the_head(pcells, width, columns, cuts):
    # Hand count: a head of the PCell is the resistor's width less 0.04 um long. With 0.05 um of
    # Metal1 beyond the end cuts and a 0.41 um pitch, 1.96 um holds 5 cuts and 0.96 um holds 2.
    cell = Cell("probe", 20)
    resistor = cell.device("R", "rppd", {"w": width, "l": "4u"}, 10.0, tile.UPPER_ROW_Y, 90)
    head = max((box for shapes in resistor.pins.values() for _layer, box in shapes), key=lambda box: box.cx)
    before = cell.top.shapes(cell.layer("Via1")).size()
    cell.head_vias(head, columns)
    cut_boxes = [shape.bbox() for shape in cell.top.shapes(cell.layer("Via1")).each()]
    assert len(cut_boxes) - before == cuts
    assert all(covered(metal1(cell), draw.Box(box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000))
               for box in cut_boxes)
    span = db.Region(cut_boxes).bbox()
    assert (head.y0 * 1000 < span.bottom, span.top < head.y1 * 1000) == (True, True)


def test_the_pcell_import_keeps_off_the_shared_temporary_folder(tmp_path):
    # The kit writes its preprocessed modules under fixed names there; a folder in the way of one
    # stands for another process's file, which made a parallel build fail.
    (tmp_path / "bondpad_code_pre.py").mkdir()
    environment = dict(os.environ, TMPDIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-c", "from erdal import kit; kit.pcell_library()"], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    assert sorted(path.name for path in tmp_path.iterdir()) == ["bondpad_code_pre.py"]


# DARLINGTON BUFFER
from erdal.layout import erdal_dbuf_1  # noqa: E402

DBUF_NETLIST = ROOT / "cells" / "erdal_dbuf_1.spice"
M2_SPACE = 0.21  # kit rule M2.b
DBUF_EDGES = {"A": "bottom", "Y": "bottom", "Y_N": "bottom"}  # the edge each pin is reached from


def read_top(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def texts_on(layout, top, layer):
    """net -> point in dbu of each text on a layer named in kit.LAYERS."""
    found = {}
    for shape in top.shapes(layout.layer(*kit.LAYERS[layer])).each():
        if shape.is_text():
            found[shape.text.string] = db.Point(shape.text.trans.disp.x, shape.text.trans.disp.y)
    return found


def test_dbuf_inner_nets_labelled_on_their_metal_and_no_pin(drawn_gds):
    layout, top = read_top(drawn_gds("erdal_dbuf_1"))
    wanted = {"NODE_A": "Metal2", "NODE_B": "Metal1", "NODE_C": "Metal1", "Y_U": "Metal2"}
    for net, layer in wanted.items():
        point = texts_on(layout, top, layer).get(net)
        assert point is not None, f"no {net} text on {layer}"
        metal = db.Region(top.begin_shapes_rec(layout.layer(*kit.LAYERS[layer]))).merged()
        assert any(polygon.inside(point) for polygon in metal.each()), f"{net} is off its {layer}"
        pins = db.Region(top.begin_shapes_rec(layout.layer(*kit.LAYERS[f"{layer}.pin"])))
        assert not any(polygon.inside(point) for polygon in pins.each()), f"{net} sits on a pin shape"
    for layer in ("Metal1.text", "Metal2.text"):
        assert not set(texts_on(layout, top, layer)) & set(wanted), f"an inner net is labelled on {layer}"


def column_intruders(layout, top, edges, extra=None):
    """Pins whose column, widened by the Metal2 space on each side, holds other Metal2 between
    the pin and the cell edge it is reached from."""
    metal = db.Region(top.begin_shapes_rec(layout.layer(*kit.LAYERS["Metal2"])))
    if extra is not None:
        metal.insert(extra)
    space = round(M2_SPACE / layout.dbu)
    height = round(tile.HEIGHT / layout.dbu)
    pins = labelled_pins_of(layout, top)
    intruders = []
    for net, edge in edges.items():
        box = pins[net]
        # one dbu inside on every side, so that metal exactly one space away is not counted
        y0, y1 = (0, box.bottom - 1) if edge == "bottom" else (box.top + 1, height)
        column = db.Region(db.Box(box.left - space + 1, y0, box.right + space - 1, y1))
        if not (metal & column).is_empty():
            intruders.append(net)
    return intruders


def labelled_pins_of(layout, top):
    shapes = list(db.Region(top.begin_shapes_rec(layout.layer(*kit.LAYERS["Metal2.pin"]))).merged().each())
    pins = {}
    for net, point in texts_on(layout, top, "Metal2.text").items():
        pins[net] = [shape.bbox() for shape in shapes if shape.inside(point)][0]
    return pins


def test_dbuf_pin_columns_are_clear_to_their_edge(drawn_gds):
    layout, top = read_top(drawn_gds("erdal_dbuf_1"))
    assert set(DBUF_EDGES) == set(CELLS["erdal_dbuf_1"]["pins"])
    assert column_intruders(layout, top, DBUF_EDGES) == []


@pytest.mark.parametrize("gap, caught", [(0.20, True), (0.22, False)])
def test_a_wire_beside_a_pin_column_is_caught_within_the_metal2_space(drawn_gds, gap, caught):
    layout, top = read_top(drawn_gds("erdal_dbuf_1"))
    pin = labelled_pins_of(layout, top)["A"]
    left = pin.right + round(gap / layout.dbu)
    wire = db.Box(left, 1000, left + 260, 2000)  # a Metal2 stub under pin A
    assert column_intruders(layout, top, {"A": "bottom"}, wire) == (["A"] if caught else [])


@pytest.mark.parametrize("edge, caught", [("bottom", True), ("top", False)])
def test_a_wire_counts_only_between_the_pin_and_its_edge(drawn_gds, edge, caught):
    # Y's column is clear both ways, so only the stub under it counts
    layout, top = read_top(drawn_gds("erdal_dbuf_1"))
    pin = labelled_pins_of(layout, top)["Y"]
    assert column_intruders(layout, top, {"Y": edge}) == []
    wire = db.Box(pin.left, 1000, pin.right, 2000)
    assert column_intruders(layout, top, {"Y": edge}, wire) == (["Y"] if caught else [])


@pytest.fixture(scope="module")
def dbuf(pcells):
    return erdal_dbuf_1.build(netlist.read(DBUF_NETLIST, "erdal_dbuf_1"))


def via_cuts(cell, box):
    """Via1 cuts wholly on a box in um."""
    cuts = db.Region(cell.top.begin_shapes_rec(cell.layer("Via1")))
    target = db.Region(db.Box(round(box.x0 * 1000), round(box.y0 * 1000), round(box.x1 * 1000), round(box.y1 * 1000)))
    return sum(1 for cut in cuts.each() if (db.Region(cut) - target).is_empty())


@pytest.mark.parametrize("resistor, head, net", [
    ("R_S2", "L", "VEE"), ("R_F2", "R", "VEE"), ("R_D", "R", "VEE"), ("R_L1", "R", "VCC"), ("R_L2", "R", "VCC")])
def test_dbuf_heads_strapped_to_their_rail_for_a_stage_current(dbuf, resistor, head, net):
    box = dbuf.devices[resistor].pin(head)
    rail_y, _width = tile.rail(net)
    half = 1.19 / tile.METAL1_MA_PER_UM / 2
    strap = draw.Box(box.cx - half, min(box.y0, rail_y), box.cx + half, max(box.y1, rail_y))
    region = metal1(dbuf)
    # a strap may stand off the head's centre, as long as it covers the head
    assert any(covered(region, draw.Box(strap.x0 + shift, strap.y0, strap.x1 + shift, strap.y1))
               for shift in (-0.55, -0.3, 0.0, 0.3, 0.55)), f"{resistor} {head} has no strap to {net}"


@pytest.mark.parametrize("resistor, head", [
    ("R_S1", "R"), ("R_L2", "L"), ("R_F1", "L"), ("R_F1", "R"), ("R_F2", "L"), ("R_D", "L")])
def test_dbuf_heads_reached_on_metal2_hold_enough_cuts(dbuf, resistor, head):
    # 1.19 mA at 0.4 mA a cut needs three cuts
    box = dbuf.devices[resistor].pin(head)
    assert via_cuts(dbuf, draw.Box(box.x0 - 0.5, box.y0, box.x1 + 0.5, box.y1)) >= 3


def test_dbuf_r_s1_meets_r_s2_on_one_plate(dbuf):
    upper, lower = dbuf.devices["R_S1"].pin("L"), dbuf.devices["R_S2"].pin("R")
    assert covered(metal1(dbuf), draw.Box(lower.x0, min(lower.y0, upper.y0), upper.x1, max(lower.y1, upper.y1)))


def test_dbuf_load_riser_covers_node_c(dbuf):
    head = dbuf.devices["R_L1"].pin("L")
    collector = dbuf.devices["Q1"].pin("C")
    half = draw.WIDE_METAL1 / 2
    assert covered(metal1(dbuf), draw.Box(head.cx - half, collector.y0, head.cx + half, head.y1))


@pytest.mark.parametrize("transistor", ["Q2", "Q_S", "Q_D", "Q4", "Q5"])
def test_dbuf_collector_currents_leave_through_a_via_array(dbuf, transistor):
    # Q2 takes its load on Metal2, Q_S feeds its cascode and Q_D takes Y_N's current from Q5,
    # and Q4 and Q5 go up to VCC, each through 2 x 2 cuts on Metal1 joined to the collector plate
    bar = dbuf.devices[transistor].pin("C")
    reach = draw.Box(bar.x0 - 4.0, bar.y0, bar.x1 + 4.0, bar.y1 + 1.5)
    region = metal1(dbuf)
    cuts = db.Region(dbuf.top.begin_shapes_rec(dbuf.layer("Via1")))
    plate = region.interacting(db.Region(db.Box(round(bar.x0 * 1000), round(bar.y0 * 1000),
                                                round(bar.x1 * 1000), round(bar.y1 * 1000))))
    target = db.Box(round(reach.x0 * 1000), round(reach.y0 * 1000), round(reach.x1 * 1000), round(reach.y1 * 1000))
    on_plate = [cut for cut in cuts.each() if cut.bbox().inside(target) and not (plate & db.Region(cut)).is_empty()]
    assert len(on_plate) >= draw.WIDE_CUTS ** 2, f"{transistor}: {len(on_plate)} cuts on its collector's plate"


# MOS CAPACITORS
@pytest.fixture
def probe(pcells):
    return Cell("probe", 40, netlist.read(DBUF_NETLIST, "erdal_dbuf_1"))


@pytest.mark.parametrize("name, fingers", [("C_B", 4), ("C_D", 8)])
def test_mos_capacitor_straps_every_finger_and_strip(probe, name, fingers):
    before = probe.top.shapes(probe.layer("Via1")).size()
    capacitor = probe.mos_capacitor(name, 5.0, erdal_dbuf_1.CAP_Y, "R", erdal_dbuf_1.CAP_BAR_Y)
    strips = capacitor.pins["SD"]
    strap = capacitor.pin("G")
    assert len(strips) == fingers + 1
    variant, _trans = capacitor.placed
    gates = [shape.bbox() for shape in variant.shapes(probe.layer("GatPoly")).each()]
    assert len(gates) == fingers
    contacts = probe.top.shapes(probe.layer("Cont")).size()
    assert contacts == 2 * fingers
    assert strap.x1 - strap.x0 == pytest.approx(fingers * 1.38 - 0.38, abs=0.01)
    assert probe.top.shapes(probe.layer("Via1")).size() - before == fingers + 2  # one a strip, one on VEE
    for _layer, strip in strips:
        assert metal2_at(probe, strip.cx, erdal_dbuf_1.CAP_BAR_Y)
    vee, _width = tile.rail("VEE")
    assert metal2_at(probe, strips[-1][1].cx, vee + 0.3)


@pytest.mark.parametrize("offset, refused", [(0.14, True), (0.15, False)])
def test_mos_capacitor_bar_must_land_on_the_strips(probe, offset, refused):
    # a cut's Metal1 pad reaches 0.145 um from the bar's centre
    y = erdal_dbuf_1.CAP_Y
    if refused:
        with pytest.raises(LayoutError, match="misses its strips"):
            probe.mos_capacitor("C_B", 5.0, y, "L", y + offset)
    else:
        probe.mos_capacitor("C_B", 5.0, y, "L", y + offset)


def test_mos_capacitor_refuses_an_unknown_side(probe):
    with pytest.raises(LayoutError, match="not L or R"):
        probe.mos_capacitor("C_B", 5.0, erdal_dbuf_1.CAP_Y, "X", erdal_dbuf_1.CAP_BAR_Y)


@pytest.mark.parametrize("case, error, message", [
    ("erdal_dbuf_1_no_ng.spice", netlist.NetlistError, "C_B (sg13_hv_nmos) has no parameter ng"),
    ("erdal_dbuf_1_garbled_ng.spice", netlist.NetlistError, "'8x' is not a number"),
    ("erdal_dbuf_1_half_finger.spice", LayoutError, "C_B has ng=2.5"),
])
def test_dbuf_refuses_a_bad_capacitor_size(pcells, case, error, message):
    with pytest.raises(error, match=message.replace("(", r"\(").replace(")", r"\)")):
        erdal_dbuf_1.build(netlist.read(CASES / case, "erdal_dbuf_1"))


# NET LABELS
def test_a_net_label_off_its_metal_is_refused(pcells, tmp_path):
    cell = Cell("probe", 20)
    cell.rect("Metal1", 1.0, 1.0, 2.0, 2.0)
    cell.net_label("NODE_X", "Metal1", 2.1, 1.5)
    with pytest.raises(LayoutError, match="lies on no Metal1"):
        cell.write(str(tmp_path / "probe.gds"))


def test_a_net_label_on_its_metal_is_written_as_text_alone(pcells, tmp_path):
    cell = Cell("probe", 20)
    cell.rect("Metal2", 1.0, 1.0, 2.0, 2.0)
    cell.net_label("NODE_X", "Metal2", 1.99, 1.5)
    cell.write(str(tmp_path / "probe.gds"))
    layout, top = read_top(tmp_path / "probe.gds")
    assert texts_on(layout, top, "Metal2") == {"NODE_X": db.Point(1990, 1500)}
    assert top.shapes(layout.layer(*kit.LAYERS["Metal2.pin"])).is_empty()


def test_a_net_label_above_metal2_is_refused(pcells):
    with pytest.raises(LayoutError, match="on Metal3"):
        Cell("probe", 20).net_label("NODE_X", "Metal3", 1.0, 1.0)
