from erdal import tile
from erdal.layout.draw import VIA1_M2_ENCLOSURE, VIA1_SIZE, WIDE_CUTS, WIDE_METAL1, WIDE_METAL2, Cell

SITES = 98
ROW = ("Q4", "Q3", "Q1", "Q2", "Q5", "Q6", "Q7")
PIN_TRACKS = {"Q_N": 27, "Q": 28, "D": 41, "D_N": 42, "CLK": 69, "CLK_N": 70}

# CHANNELS OVER THE CORES, ON METAL2
HOLD_Y = 8.82  # Q6 collector to the hold pair's emitters
Q_Y = 9.90  # Q from R_L2 to Q4's collector and Q3's base
Q_N_Y = 11.34  # Q_N over the hold pair to Q4's base, far from Q
PIN_TOP = Q_N_Y + 0.85

# WIDTHS FOR THE 1 mA PATHS
CHANNEL_WIDTH = WIDE_METAL2
BUS_WIDTH = 0.9  # emitter buses on Metal2
LINK_HEIGHT = WIDE_METAL1  # Metal1 plate over collector bars and the links between them
RISER_WIDTH = WIDE_METAL1
BASE_RISER_WIDTH = 0.5  # Metal1 to Q3's base, which carries only base current
JOG = 1.6  # from a transistor's centre to a jog in the gap beside it
WIDE_JOG = 1.85  # the same for a riser of RISER_WIDTH, 0.22 um clear of the transistor's bars


def build(netlist):
    cell = Cell("erdal_latch_1", SITES, netlist)
    cell.frame()

    # TRANSISTORS
    q4, q3, q1, q2, q5, q6, q7 = (cell.npn(name, tile.NPN_PITCH * (index + 0.5)) for index, name in enumerate(ROW))
    cell.ring_to_side(q7)

    # RESISTORS
    r_l1 = cell.resistor("R_L1", tile.UPPER_ROW_Y, "R", q1.pin("C").x1 - 0.45)
    r_l2 = cell.resistor("R_L2", tile.UPPER_ROW_Y, "L", q2.pin("C").x0 + 0.45)
    r_e = cell.resistor("R_E", tile.LOWER_ROW_Y, "R", q7.bbox.cx)

    # SUPPLY CONNECTIONS
    cell.to_rail(r_l1.pin("L"), "VCC")
    cell.to_rail(r_l2.pin("R"), "VCC")
    cell.to_rail(r_e.pin("L"), "VEE")

    # TAIL SOURCE
    cell.base_on_rail(q7, "VCS")
    cell.emitter_to(q7, r_e.pin("R"))

    # DATA AND CLOCK INPUTS
    cell.input_pin("D", q1, PIN_TRACKS["D"])
    cell.input_pin("D_N", q2, PIN_TRACKS["D_N"])
    cell.input_pin("CLK", q5, PIN_TRACKS["CLK"])
    cell.input_pin("CLK_N", q6, PIN_TRACKS["CLK_N"])

    # DATA AND TAIL: EMITTER BUS, THEN A JOG UP TO THE NEXT COLLECTOR
    for pair, upper in (((q1, q2), q5), ((q5, q6), q7)):
        x = pair[1].bbox.cx + WIDE_JOG
        bus = cell.emitter_bus(pair, BUS_WIDTH, x1=x + 0.35)
        collector = upper.pin("C")
        cell.via1(x, bus.cy, WIDE_CUTS, WIDE_CUTS)
        cell.rect("Metal1", x - RISER_WIDTH / 2, bus.cy - 0.35, x + RISER_WIDTH / 2, collector.y0)
        cell.rect("Metal1", x - RISER_WIDTH / 2, collector.y0, collector.x1, collector.y0 + LINK_HEIGHT)

    # HOLD: Q6 COLLECTOR BACK OVER THE ROW TO THE HOLD PAIR
    collector = q6.pin("C")
    cell.rect("Metal1", collector.x0, collector.y0, collector.x1, collector.y0 + LINK_HEIGHT)
    x = collector.cx
    cell.via1(x, HOLD_Y, WIDE_CUTS, WIDE_CUTS)
    landing = q3.pin("E", "Metal2")
    cell.wire("Metal2", [(x, HOLD_Y), (landing.cx + 0.45, HOLD_Y), (landing.cx + 0.45, landing.cy)], CHANNEL_WIDTH)
    cell.emitter_bus((q4, q3), BUS_WIDTH)

    # LOADS ON THE DATA PAIR'S COLLECTORS
    # The risers stop at the collector bars, clear of the emitter Metal1 under them.
    for load, side, transistor in ((r_l1, "R", q1), (r_l2, "L", q2)):
        cell.riser(load.pin(side), transistor.pin("C").y0)

    cell.collector_plate(q2)

    # Q_N: Q3 AND Q1 COLLECTORS, ACROSS TO Q4'S BASE
    left, right = q3.pin("C"), q1.pin("C")
    cell.rect("Metal1", left.x0, left.y0, right.x1, left.y0 + LINK_HEIGHT)
    pin_x = tile.pin_track_x(PIN_TRACKS["Q_N"])
    cell.wire("Metal1", [(pin_x, left.cy), (pin_x, Q_N_Y)])
    cell.via1(pin_x, Q_N_Y, metal2_x=(tile.PIN_WIDTH - VIA1_SIZE) / 2)
    base = q4.pin("B")
    x = q4.bbox.cx - JOG
    cell.wire("Metal1", [(base.x0 + 0.1, base.cy), (x, base.cy), (x, Q_N_Y)], base.y1 - base.y0)
    cell.via1(x, Q_N_Y)
    half = tile.PIN_WIDTH / 2
    cell.rect("Metal2", x - VIA1_SIZE / 2 - VIA1_M2_ENCLOSURE, Q_N_Y - half, pin_x, Q_N_Y + half)
    cell.pin("Q_N", PIN_TRACKS["Q_N"], Q_N_Y - half, PIN_TOP)

    # Q: R_L2 BACK TO Q4'S COLLECTOR AND Q3'S BASE
    # Q4's collector current comes down from the channel through a plate; below the plate only
    # Q3's base current flows.
    collector, base = q4.pin("C"), q3.pin("B")
    x = q4.bbox.cx + WIDE_JOG
    cell.rect("Metal1", collector.x0, collector.y0, x + RISER_WIDTH / 2, Q_Y + WIDE_METAL2 / 2)
    cell.rect("Metal1", x - BASE_RISER_WIDTH / 2, base.y0, x + BASE_RISER_WIDTH / 2, collector.y0)
    cell.rect("Metal1", x, base.y0, base.x0 + 0.1, base.y1)
    cell.via1(x, Q_Y, WIDE_CUTS, WIDE_CUTS)
    load = r_l2.pin("L")
    cell.via1(load.cx, Q_Y, WIDE_CUTS, WIDE_CUTS)
    cell.wire("Metal2", [(x, Q_Y), (load.cx, Q_Y)], CHANNEL_WIDTH)
    cell.pin("Q", PIN_TRACKS["Q"], Q_Y - CHANNEL_WIDTH / 2, PIN_TOP)
    return cell
