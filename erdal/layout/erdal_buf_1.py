from erdal import tile
from erdal.layout.draw import WIDE_CUTS, WIDE_METAL1, WIDE_METAL2, WIDE_SPACE, Cell

SITES = 76
PIN_TRACKS = {"A_N": 29, "A": 30, "Y": 31, "Y_N": 32}

# CHANNEL OVER THE CORES
OUTPUT_Y = 8.82  # Y and Y_N on Metal2
TAIL_Y = 10.20  # R_SPLIT to the tail collector on Metal1
SINK_Y = 4.10  # Y_N_SINK under the rails on Metal1
SINK_WIDTH = 1.0  # as much as fits between R_E's heads and VBB; the follower's 0.70 mA is 70 % of its limit


def build(netlist):
    cell = Cell("erdal_buf_1", SITES, netlist)
    cell.frame()

    # TRANSISTORS
    pitch = tile.NPN_PITCH
    gap = SITES * tile.SITE_WIDTH - 5 * pitch
    q4 = cell.npn("Q4", pitch / 2)
    q2 = cell.npn("Q2", pitch * 1.5)
    q1 = cell.npn("Q1", pitch * 2.5 + gap)
    q5 = cell.npn("Q5", pitch * 3.5 + gap)
    q3 = cell.npn("Q3", pitch * 4.5 + gap)
    pin_x = {net: tile.pin_track_x(track) for net, track in PIN_TRACKS.items()}

    # RESISTORS
    r_f1 = cell.resistor("R_F1", tile.MIDDLE_ROW_Y, "L", 0.64)
    r_f2 = cell.resistor("R_F2", tile.LOWER_ROW_Y, "L", 0.64)
    r_split = cell.resistor("R_SPLIT", tile.MIDDLE_ROW_Y, "L", pin_x["A_N"] - 0.26)
    r_f3 = cell.resistor("R_F3", tile.MIDDLE_ROW_Y, "R", q3.bbox.x0 + 1.2)
    r_f4 = cell.resistor("R_F4", tile.LOWER_ROW_Y, "R", q1.pin("B").x0 - 0.3)
    r_e = cell.resistor("R_E", tile.LOWER_ROW_Y, "R", q3.bbox.cx)
    r_l2 = cell.resistor("R_L2", tile.UPPER_ROW_Y, "L", q2.pin("C").x0 + 0.45)
    r_l1 = cell.resistor("R_L1", tile.UPPER_ROW_Y, "R", q1.pin("C").x1 - 0.95)

    # SUPPLY CONNECTIONS
    for head in (r_f2.pin("R"), r_f4.pin("L"), r_e.pin("L")):
        cell.to_rail(head, "VEE")
    for head in (r_l2.pin("R"), r_l1.pin("L")):
        cell.to_rail(head, "VCC")
    cell.collector_to_vcc(q4, q4.pin("C").x0 + WIDE_METAL2 / 2)
    cell.collector_to_vcc(q5, q5.pin("C").x1 - WIDE_METAL2 / 2)

    # TAIL SOURCE
    # The riser from R_SPLIT stands right of its head, and R_L1's riser the wide-line space left of it.
    cell.base_on_rail(q3, "VCS")
    cell.emitter_to(q3, r_e.pin("R"))
    split = r_split.pin("R")
    x = split.x0 + WIDE_METAL1 / 2
    load_x = {"L": None, "R": x - WIDE_METAL1 - WIDE_SPACE}
    plate = cell.collector_plate(q3)
    cell.riser(split, TAIL_Y, x)
    cell.wire("Metal1", [(x, TAIL_Y), (plate.cx, TAIL_Y)], WIDE_METAL1)
    cell.rect("Metal1", plate.cx - WIDE_METAL1 / 2, plate.y0, plate.cx + WIDE_METAL1 / 2, TAIL_Y)

    # EMITTERS OF THE PAIR TO R_SPLIT
    left, right = q2.pin("E"), q1.pin("E")
    cell.wire("Metal1", [(left.cx, left.cy), (right.cx, right.cy)], WIDE_METAL1)
    cell.riser(r_split.pin("L"), left.cy)

    # LOADS AND FOLLOWER BASES
    for pair, follower, load, side in ((q2, q4, r_l2, "L"), (q1, q5, r_l1, "R")):
        collector = pair.pin("C")
        base = follower.pin("B")
        cell.collector_plate(pair)
        cell.riser(load.pin(side), collector.cy, load_x[side])
        if side == "L":
            turn = (follower.bbox.x1 + pair.pin("C").x0) / 2 + 0.3
            end = base.x1 - 0.1
        else:
            turn = (pair.bbox.x1 + follower.pin("C").x0) / 2 - 0.3
            end = base.x0 + 0.1
        start = collector.x0 + 0.1 if side == "L" else collector.x1 - 0.1
        cell.wire("Metal1", [(start, collector.cy), (turn, collector.cy), (turn, base.cy), (end, base.cy)],
                  collector.y1 - collector.y0)

    # INPUTS
    cell.input_pin("A_N", q2, PIN_TRACKS["A_N"])
    cell.input_pin("A", q1, PIN_TRACKS["A"])

    # OUTPUTS, THEIR SINKS AND PINS
    for net, follower, branch, side in (("Y", q4, r_f1.pin("R"), "R"), ("Y_N", q5, r_f3.pin("L"), "L")):
        emitter = follower.pin("E")
        x = emitter.x1 - 0.33 if side == "R" else emitter.x0 + 0.33
        cell.wire("Metal2", [(x, emitter.cy), (x, OUTPUT_Y), (branch.cx, OUTPUT_Y)], WIDE_METAL2)
        cell.wire("Metal2", [(branch.cx, OUTPUT_Y), (pin_x[net], OUTPUT_Y)])
        cell.rect("Metal2", branch.cx - WIDE_METAL2 / 2, OUTPUT_Y, branch.cx + WIDE_METAL2 / 2, branch.y1)
        cell.head_vias(branch, WIDE_CUTS)
        cell.pin(net, PIN_TRACKS[net], tile.TRANSISTOR_Y + 0.45, OUTPUT_Y)

    upper, lower = r_f1.pin("L"), r_f2.pin("L")
    cell.head_vias(upper, WIDE_CUTS)
    cell.head_vias(lower, WIDE_CUTS)
    cell.rect("Metal2", upper.cx - WIDE_METAL2 / 2, lower.y0, upper.cx + WIDE_METAL2 / 2, upper.y1)

    upper, lower = r_f3.pin("R"), r_f4.pin("R")
    cell.head_vias(upper, WIDE_CUTS)
    cell.rect("Metal2", upper.cx - WIDE_METAL2 / 2, SINK_Y, upper.cx + WIDE_METAL2 / 2, upper.y1)
    cell.via1(upper.cx, SINK_Y, WIDE_CUTS, WIDE_CUTS)
    cell.wire("Metal1", [(upper.cx, SINK_Y), (lower.cx, SINK_Y)], SINK_WIDTH)
    half = SINK_WIDTH / 2
    cell.rect("Metal1", lower.cx - half, lower.y0, lower.cx + half, SINK_Y)
    return cell
