from erdal import tile
from erdal.layout.draw import WIDE_METAL1, WIDE_METAL2, Cell

SITES = 57
PIN_TRACKS = {"Y": 13, "Y_N": 14, "A": 27, "B": 28}
VBB_DROP_X = 1.2  # Q3 base down to VBB, left of its core
BUS_WIDTH = 0.9  # emitter bus on Metal2


def build(netlist):
    cell = Cell("erdal_or2_1", SITES, netlist)
    cell.frame()

    # TRANSISTORS
    # The 0.56 um left over by the four rings goes between Q2 and Q4.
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
    r_l2 = cell.resistor("R_L2", tile.UPPER_ROW_Y, "R", q3.pin("C").x1 - WIDE_METAL1 / 2)
    r_l1 = cell.resistor("R_L1", tile.UPPER_ROW_Y, "L", round((q1.pin("C").x1 + pin_x["A"]) / 2, 1))

    # SUPPLY CONNECTIONS
    cell.to_rail(r_e.pin("L"), "VEE")
    cell.to_rail(r_l2.pin("L"), "VCC")
    cell.to_rail(r_l1.pin("R"), "VCC")

    # TAIL SOURCE
    cell.base_on_rail(q4, "VCS")
    cell.emitter_to(q4, r_e.pin("R"))
    cell.collector_plate(q4)
    split = r_split.pin("R")
    cell.riser(split, q4.pin("C").cy, split.x1 - WIDE_METAL1 / 2)

    # EMITTERS OF THE SWITCH TO R_SPLIT
    split = r_split.pin("L")
    bus = cell.emitter_bus((q3, q1, q2), BUS_WIDTH, x1=split.cx)
    cell.rect("Metal2", split.cx - WIDE_METAL2 / 2, bus.y0, split.cx + WIDE_METAL2 / 2, split.y1)
    cell.head_vias(split)

    # REFERENCE BASE
    cell.base_on_vbb(q3, VBB_DROP_X)

    # INPUTS
    cell.input_pin("A", q1, PIN_TRACKS["A"])
    cell.input_pin("B", q2, PIN_TRACKS["B"])

    # OUTPUTS AND LOADS
    cell.output_pin("Y", q3, PIN_TRACKS["Y"])
    cell.output_pin("Y_N", q1, PIN_TRACKS["Y_N"])
    left, right = q1.pin("C"), q2.pin("C")
    cell.rect("Metal1", left.x0, left.y0, right.x1, left.y0 + WIDE_METAL1)
    cell.collector_plate(q3)
    cell.riser(r_l2.pin("R"), q3.pin("C").cy)
    cell.riser(r_l1.pin("L"), left.cy)
    return cell
