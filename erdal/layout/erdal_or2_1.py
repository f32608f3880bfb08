from erdal import tile
from erdal.layout.draw import Cell

SITES = 57
PIN_TRACKS = {"Y": 13, "Y_N": 14, "A": 27, "B": 28}
VBB_DROP_X = 1.2  # Q3 base down to VBB, left of its core


def build(netlist):
    cell = Cell("erdal_or2_1", SITES, netlist)
    cell.frame()

    # TRANSISTORS
    # The 0.56 um left over by the four rings goes between Q2 and Q4. With one head of R_SPLIT
    # over Q4's collector, the riser from the other head then keeps the Metal1 space to Q2's collector.
    pitch = tile.NPN_PITCH
    q3 = cell.npn("Q3", pitch / 2)
    q1 = cell.npn("Q1", pitch * 1.5)
    q2 = cell.npn("Q2", pitch * 2.5)
    q4 = cell.npn("Q4", cell.width - pitch / 2)
    pin_x = {net: tile.pin_track_x(track) for net, track in PIN_TRACKS.items()}

    # RESISTORS
    tail = q4.pin("C").x1 - 0.1
    r_split = cell.resistor("R_SPLIT", tile.MIDDLE_ROW_Y, "R", tail)
    r_e = cell.resistor("R_E", tile.LOWER_ROW_Y, "R", q4.bbox.cx)
    r_l2 = cell.resistor("R_L2", tile.UPPER_ROW_Y, "R", round((q3.pin("C").x1 + pin_x["Y"]) / 2, 1))
    r_l1 = cell.resistor("R_L1", tile.UPPER_ROW_Y, "L", round((q1.pin("C").x1 + pin_x["A"]) / 2, 1))

    # SUPPLY CONNECTIONS
    cell.to_rail(r_e.pin("L"), "VEE")
    cell.to_rail(r_l2.pin("L"), "VCC")
    cell.to_rail(r_l1.pin("R"), "VCC")

    # TAIL SOURCE
    cell.base_on_rail(q4, "VCS")
    cell.emitter_to(q4, r_e.pin("R"))
    cell.riser(r_split.pin("R"), q4.pin("C").cy)

    # EMITTERS OF THE SWITCH TO R_SPLIT
    emitter = q3.pin("E")
    split = r_split.pin("L")
    cell.wire("Metal1", [(emitter.cx, emitter.cy), (split.cx, emitter.cy)], 0.3)
    cell.riser(split, emitter.cy)

    # REFERENCE BASE
    cell.base_on_vbb(q3, VBB_DROP_X)

    # INPUTS
    cell.input_pin("A", q1, PIN_TRACKS["A"])
    cell.input_pin("B", q2, PIN_TRACKS["B"])

    # OUTPUTS AND LOADS
    cell.output_pin("Y", q3, PIN_TRACKS["Y"])
    cell.output_pin("Y_N", q1, PIN_TRACKS["Y_N"])
    left, right = q1.pin("C"), q2.pin("C")
    cell.wire("Metal1", [(left.x1 - 0.1, left.cy), (right.x0 + 0.1, right.cy)], left.y1 - left.y0)
    cell.riser(r_l2.pin("R"), q3.pin("C").cy)
    cell.riser(r_l1.pin("L"), left.cy)
    return cell
