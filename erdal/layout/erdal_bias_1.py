from erdal import tile
from erdal.layout.draw import STRAP_WIDTH, WIDE_CUTS, WIDE_METAL1, WIDE_METAL2, WIDE_SPACE, Cell

SITES = 57
COLLECTOR_Y = 9.66  # Q2 collector to R_C2 on Metal2
BLEED_Y = 4.20  # Q2 emitter to R_BLEED on Metal2, under the rails


def build(netlist):
    cell = Cell("erdal_bias_1", SITES, netlist)
    cell.frame()
    top = cell.height
    vbb, _ = tile.rail("VBB")
    vcs, _ = tile.rail("VCS")

    # TRANSISTORS
    pitch = tile.NPN_PITCH
    q2 = cell.npn("Q2", pitch / 2)
    q1 = cell.npn("Q1", pitch * 1.5)
    q3 = cell.npn("Q3", cell.width - pitch / 2)
    q4 = cell.npn("Q4", cell.width - pitch * 1.5)

    # RESISTORS
    r_bleed = cell.resistor("R_BLEED", tile.LOWER_ROW_Y, "L", 0.64)
    r_e1 = cell.resistor("R_E1", tile.LOWER_ROW_Y, "L", q1.bbox.cx + 0.15)
    r_e = cell.resistor("R_E", tile.LOWER_ROW_Y, "L", q4.bbox.cx)
    r_c1 = cell.resistor("R_C1", tile.MIDDLE_ROW_Y, "R", q1.pin("C").x1 - 0.375)
    r_split = cell.resistor("R_SPLIT", tile.MIDDLE_ROW_Y, "R", q3.pin("E").x0 + 0.085)
    drive_x = r_c1.pin("L").cx
    r_ref = cell.resistor("R_REF", tile.UPPER_ROW_Y, "L", drive_x)
    r_c2 = cell.resistor("R_C2", tile.UPPER_ROW_Y, "L", r_ref.bbox.x1 + 0.33 + 0.33)
    r_half = cell.resistor("R_HALF", tile.UPPER_ROW_Y, "L", q3.pin("C").x0 + 0.975)

    # SUPPLY CONNECTIONS
    # Straps stand off the centre of a head where a neighbouring head or riser is near.
    half = STRAP_WIDTH / 2
    for head in (r_e1.pin("R"), r_e.pin("R")):
        cell.to_rail(head, "VEE")
    head = r_bleed.pin("R")
    cell.to_rail(head, "VEE", head.x1 - half)
    for head in (r_ref.pin("R"), r_c2.pin("R")):
        cell.to_rail(head, "VCC", head.x1 - half)
    head = r_half.pin("R")
    cell.to_rail(head, "VCC", head.x0 + half)

    # CURRENT SOURCES ON VCS
    for transistor, emitter_resistor in ((q1, r_e1), (q4, r_e)):
        cell.base_on_rail(transistor, "VCS")
        cell.emitter_to(transistor, emitter_resistor.pin("L"))

    # VCS DRIVER AND ITS BLEED RESISTOR
    # The bleed current runs on Metal2 under the rails, not along the thin VCS rail.
    emitter = q2.pin("E")
    head = r_bleed.pin("L")
    cell.wire("Metal2", [(emitter.cx, emitter.cy), (emitter.cx, BLEED_Y), (head.cx, BLEED_Y), (head.cx, head.cy)],
              WIDE_METAL2)
    cell.rail_via(emitter.cx, "VCS", WIDE_CUTS)
    cell.head_vias(head, WIDE_CUTS)

    # DRIVE: R_REF, R_C1 AND THE DRIVER BASE
    upper, lower = r_ref.pin("L"), r_c1.pin("L")
    base = q2.pin("B")
    cell.rect("Metal1", upper.cx - WIDE_METAL1 / 2, lower.y0, upper.cx + WIDE_METAL1 / 2, upper.y1)
    cell.wire("Metal1", [(lower.cx, lower.cy), (lower.cx, base.cy), (base.x1 - 0.1, base.cy)])

    # REFERENCE: Q1 COLLECTOR TO R_C1
    cell.collector_plate(q1)
    cell.riser(r_c1.pin("R"), q1.pin("C").cy)

    # DRIVER COLLECTOR TO R_C2
    head = r_c2.pin("L")
    plate = cell.collector_plate(q2)
    x = plate.x1 - 0.375
    cell.head_vias(head, WIDE_CUTS)
    cell.via1(x, plate.cy, WIDE_CUTS, WIDE_CUTS)
    cell.wire("Metal2", [(head.cx, head.cy), (head.cx, COLLECTOR_Y), (x, COLLECTOR_Y), (x, plate.cy)], WIDE_METAL2)

    # REPLICA: Q3 ON VCC, R_SPLIT, Q4
    cell.emitter_to(q3, r_split.pin("R"))
    cell.collector_plate(q4)
    head = r_split.pin("L")
    cell.riser(head, q4.pin("C").cy, head.x0 + WIDE_METAL1 / 2)
    base = q3.pin("B")
    x = q3.bbox.x1 - 1.1
    cell.wire("Metal1", [(base.x1 - 0.1, base.cy), (x, base.cy), (x, top)], base.y1 - base.y0)

    # VBB: REPLICA COLLECTOR, HALF LOAD AND THE RAIL
    # R_HALF's riser stands the wide-line space left of R_HALF's strap, and 0.24 um right of R_SPLIT's head.
    collector = q3.pin("C")
    cell.collector_plate(q3)
    head = r_half.pin("L")
    cell.riser(head, collector.cy, r_half.pin("R").x0 - WIDE_SPACE - WIDE_METAL1 / 2)
    x = (q4.bbox.x1 + q3.pin("C").x0) / 2 + 0.6
    cell.wire("Metal1", [(collector.x0 + 0.1, collector.cy), (x, collector.cy)], collector.y1 - collector.y0)
    cell.via1(x, collector.cy)
    cell.wire("Metal2", [(x, collector.cy), (x, vbb)])
    cell.rail_via(x, "VBB")
    return cell
