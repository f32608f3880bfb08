from erdal import tile
from erdal.layout.draw import WIDE_CUTS, WIDE_METAL1, WIDE_METAL2, Cell

SITES = 98
ROW = ("Q_S", "Q_C", "Q1", "Q2", "Q4", "Q_D", "Q5")
PIN_TRACKS = {"A": 39, "Y": 69, "Y_N": 70}

# BAND UNDER THE RAILS
EMITTER_Y = 3.65  # Q_S's emitter to node B on Metal2
QD_E_Y = 3.65  # Q_D's emitter to C_D on Metal1
NODE_B_Y = 4.10  # R_S1 and R_S2 to C_B
NODE_A_Y = 4.55  # the pair's emitters to the bases of Q_S and Q_D
BAND_WIDTH = 0.2  # Metal1 lines of base current or none

# CHANNEL OVER THE CORES
NODE_C_Y = 10.30  # Q1's collector to Q5's base on Metal1
NODE_C_WIDTH = 0.3

# CAPACITORS OVER THE CORES
# The Activ starts where the PCell's ThickGateOx keeps 0.27 um (TGO.b) from the rings' Activ below,
# which leaves the strips' top 0.22 um under VCC.
CAP_Y = 11.58
CAP_BAR_Y = 16.18  # Metal2 joining the source and drain strips
NODE_A_X = 20.0  # R_S1's head under the pair, right of pin A
NODE_B_X = 13.04  # R_S2's head on node B, 0.7 um left of R_S1's
QD_E_X = 14.5  # Q_D's emitter rises to C_D's gate strap here
NODE_B_RISE_X = 35.3  # node B rises to C_B's gate strap here
BUS_WIDTH = 0.9  # emitter bus of the pair on Metal2
Y_X = 32.66  # R_F1's and R_F2's heads on Y and VEE; their other heads clear Q2's emitter Metal2 by 0.275 um


def build(netlist):
    cell = Cell("erdal_dbuf_1", SITES, netlist)
    cell.frame()

    # TRANSISTORS
    q_s, q_c, q1, q2, q4, q_d, q5 = (cell.npn(name, tile.NPN_PITCH * (index + 0.5)) for index, name in enumerate(ROW))
    cell.ring_to_side(q5)
    pin_x = {net: tile.pin_track_x(track) for net, track in PIN_TRACKS.items()}

    # RESISTORS
    r_s1 = cell.resistor("R_S1", tile.LOWER_ROW_Y, "R", NODE_A_X)
    r_s2 = cell.resistor("R_S2", tile.LOWER_ROW_Y, "R", NODE_B_X)
    r_f2 = cell.resistor("R_F2", tile.LOWER_ROW_Y, "R", Y_X)
    r_d = cell.resistor("R_D", tile.LOWER_ROW_Y, "L", q_d.bbox.cx)
    r_f1 = cell.resistor("R_F1", tile.MIDDLE_ROW_Y, "R", Y_X)
    r_l1 = cell.resistor("R_L1", tile.UPPER_ROW_Y, "L", q1.pin("C").x1 - WIDE_METAL1 / 2)
    r_l2 = cell.resistor("R_L2", tile.UPPER_ROW_Y, "L", q2.pin("C").x0 + WIDE_METAL2 / 2 + 0.125)

    # CAPACITORS
    c_d = cell.mos_capacitor("C_D", 1.0, CAP_Y, "L", CAP_BAR_Y)
    c_b = cell.mos_capacitor("C_B", q_d.bbox.cx - 2.91, CAP_Y, "R", CAP_BAR_Y)

    # SUPPLY CONNECTIONS
    for head in (r_s2.pin("L"), r_f2.pin("R")):
        cell.to_rail(head, "VEE")
    # R_D's strap stands left of its head, clear of the mirrored neighbour's by the Metal1 space.
    head = r_d.pin("R")
    cell.to_rail(head, "VEE", head.x1 + 0.15 - WIDE_METAL1 / 2)
    for head in (r_l1.pin("R"), r_l2.pin("R")):
        cell.to_rail(head, "VCC")
    cell.collector_to_vcc(q4, q4.pin("C").x0 + WIDE_METAL2 / 2)
    cell.collector_to_vcc(q5, q5.pin("C").x1 - WIDE_METAL2 / 2)

    # SWITCH PAIR: EMITTERS TO R_S1, R_S1 TO R_S2
    bus = cell.emitter_bus((q1, q2), BUS_WIDTH)
    head = r_s1.pin("R")
    cell.rect("Metal2", head.cx - WIDE_METAL2 / 2, head.y0, head.cx + WIDE_METAL2 / 2, bus.y1)
    cell.head_vias(head)
    upper, lower = r_s1.pin("L"), r_s2.pin("R")
    junction = cell.rect("Metal1", lower.x0, lower.y0, upper.x1, upper.y1)
    cell.net_label("NODE_A", "Metal2", bus.cx, bus.cy)
    cell.net_label("NODE_B", "Metal1", junction.cx, junction.cy)

    # REFERENCE BASES
    cell.base_on_vbb(q_c, q_c.pin("B").x0 - 0.575)
    cell.base_on_vbb(q2, q2.pin("B").x0 - 0.675)

    # INPUT
    cell.input_pin("A", q1, PIN_TRACKS["A"])

    # LOADS, NODE C AND Y_U
    collector = q1.pin("C")
    link = cell.rect("Metal1", q_c.pin("C").x0, collector.y0, collector.x1, collector.y0 + WIDE_METAL1)
    cell.net_label("NODE_C", "Metal1", link.cx, link.cy)
    cell.riser(r_l1.pin("L"), collector.y0)
    head = r_l2.pin("L")
    plate = cell.collector_plate(q2)
    cell.head_vias(head, WIDE_CUTS)
    cell.via1(head.cx, plate.cy, WIDE_CUTS, WIDE_CUTS)
    riser = cell.rect("Metal2", head.cx - WIDE_METAL2 / 2, plate.cy, head.cx + WIDE_METAL2 / 2, head.y1)
    # the dbuf bench finds R_L2 by this net, also under a layout fault
    cell.net_label("Y_U", "Metal2", riser.cx, riser.cy)
    collector, base = q2.pin("C"), q4.pin("B")
    turn = (q2.bbox.x1 + q4.bbox.x0) / 2 + 0.3
    cell.wire("Metal1", [(collector.x1 - 0.1, collector.cy), (turn, collector.cy), (turn, base.cy),
                         (base.x0 + 0.1, base.cy)], collector.y1 - collector.y0)

    # Q_S UNDER ITS CASCODE
    plate = cell.collector_plate(q_s)
    x = q_s.bbox.x1 - 0.45
    cell.rect("Metal1", plate.x1 - 0.1, plate.y0, x + 0.35, plate.y1)
    cell.via1(x, plate.cy, WIDE_CUTS, WIDE_CUTS)
    emitter = q_c.pin("E", "Metal2")
    cell.wire("Metal2", [(x, plate.cy), (x, emitter.cy), (emitter.cx, emitter.cy)], WIDE_METAL2)

    # Q_S EMITTER TO NODE B
    emitter = q_s.pin("E", "Metal2")
    cell.wire("Metal2", [(emitter.cx, emitter.cy), (emitter.cx, EMITTER_Y), (junction.cx, EMITTER_Y),
                         (junction.cx, junction.cy)], WIDE_METAL2)
    cell.via1(junction.cx, junction.cy, WIDE_CUTS, WIDE_CUTS)

    # NODE A TO THE BASES OF Q_S AND Q_D
    left = q_s.pin("B").x1 + 0.675
    right = q_d.pin("B").x1 + 0.575
    cell.wire("Metal1", [(left, NODE_A_Y), (right, NODE_A_Y)], BAND_WIDTH)
    cell.via1(r_s1.pin("R").cx, NODE_A_Y)
    _base_to_node_a(cell, q_s, left)
    _base_to_node_a(cell, q_d, right)

    # NODE B TO C_B
    cell.wire("Metal1", [(junction.cx, junction.y1), (junction.cx, NODE_B_Y), (NODE_B_RISE_X, NODE_B_Y)],
              BAND_WIDTH)
    strap = c_b.pin("G")
    cell.via1(NODE_B_RISE_X, NODE_B_Y)
    cell.wire("Metal2", [(NODE_B_RISE_X, NODE_B_Y), (NODE_B_RISE_X, strap.cy)])
    cell.via1(NODE_B_RISE_X, strap.cy)

    # PULL-DOWN: Q_D EMITTER TO R_D AND C_D
    emitter, head = q_d.pin("E", "Metal2"), r_d.pin("L")
    cell.rect("Metal2", head.cx - WIDE_METAL2 / 2, head.y0, head.cx + WIDE_METAL2 / 2, emitter.cy)
    cell.head_vias(head, WIDE_CUTS)
    cell.wire("Metal1", [(QD_E_X, QD_E_Y), (q_d.bbox.cx, QD_E_Y)], BAND_WIDTH)
    cell.via1(q_d.bbox.cx, QD_E_Y)
    strap = c_d.pin("G")
    cell.rect("Metal1", strap.x1 - 0.1, strap.y0, QD_E_X + 0.3, strap.y1)
    cell.via1(QD_E_X, QD_E_Y)
    cell.wire("Metal2", [(QD_E_X, QD_E_Y), (QD_E_X, strap.cy)])
    cell.via1(QD_E_X, strap.cy)

    # Y_N: Q5 EMITTER TO Q_D COLLECTOR, AND ITS PIN
    # The link covers the whole plate, so that Q_D's current leaves the bar across its length.
    plate = cell.collector_plate(q_d)
    x = q5.bbox.x0 + 0.5
    cell.rect("Metal1", plate.x0, plate.y0, x + 0.35, plate.y0 + WIDE_METAL1)
    y = plate.y0 + 0.7
    cell.via1(x, y, WIDE_CUTS, WIDE_CUTS)
    emitter = q5.pin("E", "Metal2")
    cell.wire("Metal2", [(x, y), (x, emitter.cy), (emitter.cx, emitter.cy)], WIDE_METAL2)
    cell.output_pin("Y_N", q_d, PIN_TRACKS["Y_N"])

    # NODE C TO Q5'S BASE
    base = q5.pin("B")
    x = base.x0 - 0.675
    cell.wire("Metal1", [(r_l1.pin("L").cx, NODE_C_Y), (x, NODE_C_Y), (x, base.cy)], NODE_C_WIDTH)
    cell._sideways(base, x)

    # Y: Q4 EMITTER TO R_F1, R_F1 TO R_F2, AND ITS PIN
    emitter = q4.pin("E", "Metal2")
    head = r_f1.pin("R")
    cell.wire("Metal2", [(emitter.cx, emitter.cy), (head.cx, emitter.cy), (head.cx, head.y1)], WIDE_METAL2)
    cell.head_vias(head, WIDE_CUTS)
    cell.wire("Metal2", [(head.cx, emitter.cy), (pin_x["Y"], emitter.cy)])
    cell.pin("Y", PIN_TRACKS["Y"], emitter.cy - 0.4, emitter.cy + 0.4)
    upper, lower = r_f1.pin("L"), r_f2.pin("L")
    cell.head_vias(upper, WIDE_CUTS)
    cell.head_vias(lower, WIDE_CUTS)
    cell.rect("Metal2", upper.cx - WIDE_METAL2 / 2, lower.y0, upper.cx + WIDE_METAL2 / 2, upper.y1)
    return cell


def _base_to_node_a(cell, transistor, x):
    """Metal1 from a base out to x, then Metal2 down across the rails to node A's band."""
    base = transistor.pin("B")
    cell._sideways(base, x)
    cell.via1(x, base.cy)
    cell.wire("Metal2", [(x, base.cy), (x, NODE_A_Y)])
    cell.via1(x, NODE_A_Y)
